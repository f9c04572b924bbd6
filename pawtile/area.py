# Area cross-check

import argparse
import csv
import json
import math
import sys
from typing import NamedTuple

# signoff prints five significant digits, so a test cell of 100 to 1000 um2 can differ by 0.005 um2
TOLERANCE = 1e-4
COLUMNS = ["cell", "kind", "width_um", "height_um", "area_um2"]
KINDS = ("test cell", "primitive")
SUFFIX = ".area_um2"


class AreaError(ValueError):
    pass


class Size(NamedTuple):
    kind: str
    width: float
    height: float
    area: float


def read_sizes(path):
    """{cell: Size} from build/area.csv. Any row that does not parse fails the whole file."""
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
    except (OSError, UnicodeDecodeError) as error:
        raise AreaError(f"cannot read {path}: {error}") from None
    if not lines or lines[0] != COLUMNS:
        raise AreaError(f"{path}: the header is not {','.join(COLUMNS)}")
    sizes = {}
    for number, row in enumerate(lines[1:], 2):
        try:
            cell, kind, *numbers = row
            width, height, area = (float(value) for value in numbers)
        except ValueError:
            raise AreaError(f"{path}, line {number}: cannot read {row} as {len(COLUMNS)} comma-separated columns") from None
        if not cell or kind not in KINDS or not all(math.isfinite(value) and value > 0 for value in (width, height, area)):
            raise AreaError(f"{path}, line {number}: {row} needs a cell, a kind of {' or '.join(KINDS)} and positive sizes")
        if cell in sizes:
            raise AreaError(f"{path}, line {number}: {cell} is listed twice")
        sizes[cell] = Size(kind, width, height, area)
    return sizes


def read_areas(path):
    """{cell: (kind, area_um2)} from build/area.csv, which must list a test cell."""
    areas = {cell: (size.kind, size.area) for cell, size in read_sizes(path).items()}
    if not any(kind == "test cell" for kind, _ in areas.values()):
        raise AreaError(f"{path} lists no test cell")
    return areas


def read_figures(path):
    try:
        with open(path) as handle:
            figures = json.load(handle)["figures"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise AreaError(f"no figures in the sign-off report {path}: {error}") from None
    if not isinstance(figures, dict):
        raise AreaError(f"the figures of {path} are not a table")
    return figures


def compare(areas, figures):
    """Lines on each test cell and each cell that signoff measured, and whether all agree within TOLERANCE."""
    lines, good = [], True
    reported = {name[:-len(SUFFIX)]: value for name, value in figures.items() if name.endswith(SUFFIX)}
    cells = sorted({cell for cell, (kind, _) in areas.items() if kind == "test cell"} | set(reported))
    for cell in cells:
        theirs = reported.get(cell)
        if cell not in areas:
            lines.append(f"{cell}: signoff reports {theirs} um2, and build/area.csv has no row for it")
            good = False
            continue
        ours = areas[cell][1]
        if not isinstance(theirs, (int, float)) or isinstance(theirs, bool):
            lines.append(f"{cell}: signoff reports no number for {cell}{SUFFIX}")
            good = False
            continue
        agree = abs(ours - theirs) <= TOLERANCE * max(abs(ours), abs(theirs))
        good &= agree
        lines.append(f"{cell}: build/area.csv {ours:g} um2, signoff {theirs:g} um2, {'agree' if agree else 'DIFFER'}")
    return lines, good


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m pawtile.area")
    parser.add_argument("areas")
    parser.add_argument("report")
    arguments = parser.parse_args(argv)
    try:
        lines, good = compare(read_areas(arguments.areas), read_figures(arguments.report))
    except AreaError as error:
        print(f"area cross-check failed: {error}")
        return 1
    print("\n".join(lines))
    print("area cross-check passed" if good else "area cross-check failed: the areas differ")
    return 0 if good else 1


if __name__ == "__main__":
    sys.exit(main())
