# Build every layout and netlist

import argparse
import csv
import json
import sys
from pathlib import Path

from . import primitives
from .cell import LayoutError
from .netlister import write_spice
from .tiler import all_cells, layout_of, write_gds


def matched_nets(cell):
    """Each matched group as (gate net, drain net) pairs in the nets of cell's top level."""
    groups = []

    def walk(one, nets):
        for group in one.matched:
            if all(name in one.devices for name in group):
                groups.append([{"device": name, "gate": nets.get(one.devices[name].g, one.devices[name].g),
                                "drain": nets.get(one.devices[name].d, one.devices[name].d),
                                "fingers": one.devices[name].fingers} for name in group])
        for instance in one.instances:
            walk(instance.cell, {port: nets.get(net, net) for port, net in instance.nets.items()})

    walk(cell, {})
    return groups


def description(cell):
    rings = [{"cell": one.name, "kind": one.rings[0].kind, "net": one.rings[0].net} for one in all_cells(cell) if one.rings]
    return {"top": cell.name, "rings": rings, "matched": matched_nets(cell)}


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
    for name, make in primitives.TEST_CELLS.items():
        cell = make()
        write_gds(cell, folder / "gds" / f"{name}.gds")
        write_spice(cell, folder / "netlist" / f"{name}.spice")
        (folder / "gds" / f"{name}.json").write_text(json.dumps(description(cell), indent=1) + "\n")
        for cell_name, row in areas(cell).items():
            table[cell_name] = ("test cell" if cell_name == name else "primitive", *row)
        print(f"built {name}: {table[name][3]:g} um2")
    with open(folder / "area.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["cell", "kind", "width_um", "height_um", "area_um2"])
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
