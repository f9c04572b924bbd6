# Kit LVS deck on cells that the sign-off extraction cannot judge

import argparse
import os
import subprocess
import sys
import tempfile
from pathlib import Path

from . import Outcome, conclude

MATCH = "Congratulations! Netlists match."
DECK = "ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py"
TIME_LIMIT = 600


class Finding(Outcome):
    def __init__(self, source, cell, problems):
        self.source, self.cell, self.problems = source, cell, problems


def deck():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise FileNotFoundError("PDK_ROOT is not set, so the kit's LVS deck cannot be found")
    path = Path(root) / DECK
    if not path.is_file():
        raise FileNotFoundError(f"no LVS deck at {path}")
    return path


def python():
    """The interpreter that has the klayout module, which the deck imports."""
    return os.environ.get("PYTHON_EXE") or sys.executable


def check_cell(cell, layouts, netlists):
    """Run the deck in deep mode on one cell. Only its match line passes, because the deck exits 0 on a mismatch."""
    layout, netlist = Path(layouts) / f"{cell}.gds", Path(netlists) / f"{cell}.cdl"
    missing = [str(path) for path in (layout, netlist) if not path.is_file()]
    if missing:
        return Finding(cell, None, [f"missing {', '.join(missing)}"])
    with tempfile.TemporaryDirectory(prefix=f"kit_lvs_{cell}_") as folder:
        command = [python(), str(deck()), f"--layout={layout}", f"--netlist={netlist}", f"--topcell={cell}",
                   f"--run_dir={folder}", "--run_mode=deep"]
        try:
            run = subprocess.run(command, capture_output=True, text=True, timeout=TIME_LIMIT)
        except subprocess.TimeoutExpired:
            return Finding(cell, None, [f"the deck took more than {TIME_LIMIT} s"])
    log = run.stdout + run.stderr
    if MATCH not in log:
        last = [line for line in log.splitlines() if line.strip()][-3:]
        return Finding(cell, None, [f"the deck printed no match (exit {run.returncode}): {' / '.join(last)}"])
    return Finding(cell, None, [])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m pawtile.checks.kit_lvs")
    parser.add_argument("layouts")
    parser.add_argument("netlists")
    parser.add_argument("cells", nargs="+")
    arguments = parser.parse_args(argv)

    def run(cells):
        findings = []
        for cell in cells:
            print(f"running the kit's LVS deck on {cell}", flush=True)
            findings.append(check_cell(cell, arguments.layouts, arguments.netlists))
        return findings

    return conclude("kit LVS", "cell", arguments.cells, run)


if __name__ == "__main__":
    sys.exit(main())
