# Comparator decks outside signoff

import math
import os
import re
import subprocess
from pathlib import Path

from kit_spice import ERROR_LINE, BenchError, kit_environment

BENCHES = Path(__file__).resolve().parent
CORNERS = {"tt": ("mos_tt", 27), "ss_hot": ("mos_ss", 125), "ff_cold": ("mos_ff", -40), "sf": ("mos_sf", 27), "fs": ("mos_fs", 27)}
VALUE_LINE = re.compile(r"^([A-Za-z_]\w*)\s*=\s*(\S+)\s*$", re.MULTILINE)
INCLUDE_LINE = re.compile(r"^(\.include\s+)(\S+)\s*$", re.IGNORECASE | re.MULTILINE)


def body(deck):
    """The deck without its title line and .end, its own includes made absolute."""
    deck = Path(deck)
    try:
        lines = deck.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise BenchError(f"cannot read deck {deck}: {error}") from error
    if not lines or not lines[0].startswith("*"):
        raise BenchError(f"deck {deck} has no title line")
    text = "\n".join(line for line in lines[1:] if line.strip().lower() != ".end")
    return INCLUDE_LINE.sub(lambda match: match[1] + str((deck.parent / match[2].strip("\"'")).resolve()), text)


def run(deck, netlist, folder, corner="tt", params=None, vdd=3.3):
    """Run a deck on the comparator in netlist at a corner, as signoff would. Returns (values, log).

    values maps each name that the deck prints as 'name = number' to its last value.
    """
    if corner not in CORNERS:
        raise BenchError(f"unknown corner {corner}; the decks know {', '.join(CORNERS)}")
    netlist = Path(netlist)
    if not netlist.is_file():
        raise BenchError(f"netlist {netlist} does not exist")
    section, temp = CORNERS[corner]
    models = Path(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.tech", "ngspice", "models", "cornerMOShv.lib")
    environment = kit_environment()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    # Write the run deck: models, corner, the comparator, the deck and its parameters last
    lines = [f"* {Path(deck).stem} at {corner}", f".lib {models} {section}", f".temp {temp}", ".option seed=1 num_threads=1",
             f".param vdd={vdd}", f'.include "{netlist.resolve()}"', body(deck), f".param vdd={vdd}"]
    lines += [f".param {name}={value}" for name, value in (params or {}).items()]
    (folder / "run.sp").write_text("\n".join(lines) + "\n.end\n")

    # Run it in its folder, where the deck writes its data files
    return simulate(folder, environment)


def simulate(folder, environment=None):
    """Run folder/run.sp in ngspice. Returns (values, log), or raises BenchError on any error or stall."""
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    errors = [match.group(0).strip() for match in ERROR_LINE.finditer(log)]
    errors += re.findall(r"Timestep too small[^\r\n]*", log)
    if done.returncode != 0 or errors:
        raise BenchError(f"ngspice exited with {done.returncode} ({'; '.join(errors[:2]) or 'no reason given'}), "
                         f"see {folder / 'run.log'}")
    values = {}
    for name, word in VALUE_LINE.findall(log):
        try:
            values[name.lower()] = float(word)
        except ValueError:
            continue
    return values, log


def printed(values, names, where, log):
    """The named values of a run, each present and finite, or BenchError naming the first that is not."""
    for name in names:
        if name not in values:
            raise BenchError(f"{where}: the deck printed no {name}, see {log}")
        if not math.isfinite(values[name]):
            raise BenchError(f"{where}: the deck printed {name} = {values[name]}, see {log}")
    return {name: values[name] for name in names}
