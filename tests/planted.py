# Planted faults for the tests

import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def patched_copy(name, folder):
    """A copy of the pawtile package in folder with the deliberate test bug tests/faults/NAME.patch applied."""
    assert shutil.which("patch"), "the fault tests need patch on PATH"
    shutil.copytree(ROOT / "pawtile", folder / "pawtile", ignore=shutil.ignore_patterns("__pycache__"))
    with open(ROOT / "tests" / "faults" / f"{name}.patch") as patch:
        applied = subprocess.run(["patch", "-p1"], cwd=folder, stdin=patch, capture_output=True, text=True, timeout=60)
    print(applied.stdout + applied.stderr, end="")
    assert applied.returncode == 0
    return folder


def build(root, folder):
    """Build every test cell of the package in root into folder, and return folder / "gds"."""
    result = subprocess.run([sys.executable, "-m", "pawtile.build", str(folder)], cwd=root, capture_output=True, text=True, timeout=300)
    print(result.stdout + result.stderr, end="")
    assert result.returncode == 0
    return Path(folder) / "gds"
