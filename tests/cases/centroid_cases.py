# Test cells for the centroid check

import json
from pathlib import Path

import klayout.db as db

from pawtile import patterns, primitives
from pawtile.build import description
from pawtile.cell import Cell, Device, Row
from pawtile.compiler import compile_rows
from pawtile.tiler import write_gds


def write_case(cell, folder):
    """Write the GDS and the JSON description of cell into folder, named as the build names them."""
    folder = Path(folder)
    gds = folder / f"{cell.name}.gds"
    write_gds(cell, gds)
    (folder / f"{cell.name}.json").write_text(json.dumps(description(cell), indent=1) + "\n")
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
    a = cell.add_device(Device("MA", "sg13_hv_pmos", 2000, 1000, d="OUTA", g="BIAS", s="VDD", b="VDD"))
    b = cell.add_device(Device("MB", "sg13_hv_pmos", 2000, 1000, d="OUTB", g="BIAS", s="VDD", b="VDD"))
    fingers, _ = patterns.unit_fingers(pattern(2, 2), {"A": a, "B": b}, 2)
    cell.rows.append(Row(fingers, gate_tracks=["BIAS"], diffusion_tracks=["VDD", "OUTA", "OUTB"]))
    cell.matched.append(["MA", "MB"])
    compile_rows(cell)
    primitives.label_tracks(cell, ["BIAS", "VDD", "OUTA", "OUTB"])
    return cell
