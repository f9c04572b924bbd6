# Area cross-check

import argparse
import csv
import json
import sys

# signoff prints five significant digits, so a test cell of 100 to 1000 um2 can differ by 0.005 um2
TOLERANCE = 1e-4


class AreaError(ValueError):
    pass


def read_areas(path):
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise AreaError(f"cannot read {path}: {error}") from None
    areas = {}
    for number, row in enumerate(rows, 2):
        try:
            if row["kind"] == "test cell":
                areas[row["cell"]] = float(row["area_um2"])
        except (KeyError, TypeError, ValueError):
            raise AreaError(f"{path}, line {number}: no cell, kind and area_um2 in {row}") from None
    if not areas:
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
    """Lines on each test cell, and whether all agree within TOLERANCE."""
    lines, good = [], True
    for cell, ours in sorted(areas.items()):
        theirs = figures.get(f"{cell}.area_um2")
        if not isinstance(theirs, (int, float)):
            lines.append(f"{cell}: signoff reports no {cell}.area_um2")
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
