# Kit set-up for the ngspice benches

import os
import re
import shutil
from pathlib import Path

KIT = "ihp-sg13g2"
ERROR_LINE = re.compile(r"^\s*(error|fatal)\b.*$", re.IGNORECASE | re.MULTILINE)


class BenchError(Exception):
    pass


def kit_environment():
    """The environment in which ngspice loads the kit's .spiceinit, and with it the OSDI models."""
    if shutil.which("ngspice") is None:
        raise BenchError("ngspice is not on PATH")
    if not os.environ.get("PDK_ROOT"):
        raise BenchError("PDK_ROOT is not set, so the IHP SG13G2 kit cannot be found")
    init = Path(os.environ["PDK_ROOT"], KIT, "libs.tech", "ngspice")
    if not (init / ".spiceinit").is_file():
        raise BenchError(f"the kit has no ngspice set-up in {init}")

    # Set PDK as well, because the kit's .spiceinit builds its OSDI paths from it
    return dict(os.environ, SPICE_USERINIT_DIR=str(init), PDK=KIT, OMP_NUM_THREADS="1")
