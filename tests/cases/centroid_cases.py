# Test cells for the centroid check

from pathlib import Path

import klayout.db as db

from pawtile import description, patterns, primitives, rules
from pawtile.cell import Cell, Device, Row
from pawtile.compiler import compile_cell
from pawtile.tiler import write_gds


def write_case(cell, folder):
    """Write the GDS and the JSON description of cell into folder, named as the build names them."""
    folder = Path(folder)
    gds = folder / f"{cell.name}.gds"
    write_gds(cell, gds)
    description.write(cell, folder)
    return gds


def pair(pattern):
    """The input pair at four fingers a device, two units each, in the given pattern."""
    return primitives.cc_pair(fingers=4, pattern=pattern)


def shifted_pair(offset):
    """The ABBA pair with every gate of MA moved right by offset nm.

    The gates are moved after routing, so the Metal1 straps stay where they were. Each moved gate
    contact still lands on its strap for the few nm used here, so the nets do not change.
    """
    cell = pair(patterns.abba)
    row = cell.rows[0]
    for index, finger in enumerate(row.fingers):
        if finger.device == "MA":
            row.plan.gates[index] += offset
    return cell


def turn(gds, top):
    """Rotate the top cell of a GDS by 90 degrees in place, so that offsets along x become offsets along y."""
    layout = db.Layout()
    layout.read(str(gds))
    layout.cell(top).transform(db.Trans(db.Trans.R90))
    layout.write(str(gds))
    return gds


def mirror(pattern):
    """Two sg13_hv_pmos on one gate net and one source that differ only in their drains.

    Each device has two units of two fingers, so the row reads ABAB or ABBA in units.
    """
    cell = Cell("mirror")
    a = cell.add_device(Device("MA", "sg13_hv_pmos", 2000, 1000, d="OUTA", g="BIAS", s="VDD", b="BULK"))
    b = cell.add_device(Device("MB", "sg13_hv_pmos", 2000, 1000, d="OUTB", g="BIAS", s="VDD", b="BULK"))
    fingers, _ = patterns.unit_fingers(pattern(2, 2), {"A": a, "B": b}, 2)
    cell.rows.append(Row(fingers, gate_tracks=["BIAS"], diffusion_tracks=["VDD", "OUTA", "OUTB"]))
    cell.matched.append(["MA", "MB"])
    compile_cell(cell)
    primitives.label_tracks(cell, ["BIAS", "VDD", "OUTA", "OUTB"])
    return cell


def ring_only():
    """A cell with a ring and no matched group."""
    return primitives.ring("ring_only", "p", "VSS", (0, 0, 3000, 3000))


def poly_over_well_tie(folder):
    """An NMOS in the substrate, and GatPoly across an n+ well tie inside an NWell. Only the first is a transistor."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("well_tie")
    shapes = {
        "Activ": [(0, 0, 2000, 1000), (6000, 0, 8000, 1000)],
        "GatPoly": [(750, -180, 1250, 1180), (6750, -180, 7250, 1180)],
        "NWell": [(5000, -1000, 9000, 2000)],
    }
    for name, boxes in shapes.items():
        for box in boxes:
            top.shapes(layout.layer(*rules.LAYERS[name])).insert(db.Box(*box))
    path = Path(folder) / "well_tie.gds"
    layout.write(str(path))
    return path
