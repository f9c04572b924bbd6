# Build every layout and netlist

import argparse
import csv
import sys
from pathlib import Path

from . import area, description, testcells
from .cell import LayoutError
from .netlister import write_cdl, write_spice
from .tiler import layout_of, write_gds


def areas(cell):
    layout, top = layout_of(cell)
    rows = {}
    for index in [top.cell_index(), *top.called_cells()]:
        one = layout.cell(index)
        box = one.dbbox()
        rows[one.name] = (round(box.width(), 3), round(box.height(), 3), round(box.area(), 3))
    return rows


def build(folder):
    folder = Path(folder)
    table = {}
    for name, make in testcells.TEST_CELLS.items():
        cell = make()
        write_gds(cell, folder / "gds" / f"{name}.gds")
        write_spice(cell, folder / "netlist" / f"{name}.spice", source="pawtile.testcells")
        write_cdl(cell, folder / "netlist" / f"{name}.cdl", source="pawtile.testcells")
        description.write(cell, folder / "gds")
        for cell_name, row in areas(cell).items():
            table[cell_name] = ("test cell" if cell_name == name else "primitive", *row)
        print(f"built {name}: {table[name][3]:g} um2")
    with open(folder / "area.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(area.COLUMNS)
        for cell_name in sorted(table):
            writer.writerow([cell_name, *table[cell_name]])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m pawtile.build")
    parser.add_argument("folder", nargs="?", default="build")
    arguments = parser.parse_args(argv)
    try:
        build(arguments.folder)
    except LayoutError as error:
        print(f"pawtile: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
