# Primitives and their test cells

import klayout.db as db

from . import patterns, rules
from .cell import Cell, Device, Instance, LayoutError, Port, Ring, Row, TapRow, Wire
from .compiler import compile_rows
from .tiler import bounds, enlarged, layout_of, ring_outer

RING_MARGIN = 300  # from the guarded shapes to the inner edge of a ring
WELL_SPACE = 700  # between an NWell edge and N+ or P+ Activ outside it, above NW.d1 and NW.f1
EXTENT_LAYERS = ("Activ", "GatPoly", "Metal1", "Metal2", "pSD")


def extent(cell, layers=EXTENT_LAYERS, well=False):
    """Bounding box of the drawn shapes on layers, in nm, with NWell too where well is set."""
    layout, top = layout_of(cell)
    box = db.Box()
    for name in layers + (("NWell",) if well else ()):
        box += top.bbox(layout.layer(*rules.LAYERS[name]))
    return (box.left, box.bottom, box.right, box.top)


def snap(value):
    return value // rules.GRID * rules.GRID


def finger_width(width, fingers):
    if fingers < 1:
        raise LayoutError(f"a device needs at least one finger, got {fingers}")
    if width % fingers:
        raise LayoutError(f"{width} nm does not split into {fingers} equal fingers")
    return width // fingers


def label_tracks(cell, nets):
    """Port labels at the middle of each net's Metal2 track."""
    for net in nets:
        box = cell.wire_of(net, "Metal2").box
        cell.ports.append(Port(net, "Metal2", snap((box[0] + box[2]) // 2), snap((box[1] + box[3]) // 2)))


def cc_pair(name="cc_pair", width=28000, length=1000, fingers=4, dummies=1, pattern=patterns.abba):
    """The input pair: two sg13_hv_pmos of width/length each, in units of two fingers around a shared drain.

    The units are placed in a common-centroid row (ABBA and its repeats) with dummy fingers at both ends.
    The dummies' gates are tied to VDD, the body, and their diffusions to the common source.
    """
    if fingers % 2:
        raise LayoutError(f"{name}: {fingers} fingers per device is odd, and the pair is drawn in units of two fingers")
    w = finger_width(width, fingers)
    cell = Cell(name)
    a = cell.add_device(Device("MA", "sg13_hv_pmos", w, length, d="DP", g="INP", s="TAIL", b="VDD"))
    b = cell.add_device(Device("MB", "sg13_hv_pmos", w, length, d="DN", g="INN", s="TAIL", b="VDD"))
    units = fingers // 2
    sequence = patterns.with_dummies(pattern(units, units), dummies)

    def dummy(index):
        return cell.add_device(Device(f"MD{index + 1}", "sg13_hv_pmos", w, length, d="TAIL", g="VDD", s="TAIL", b="VDD", dummy=True))

    fingers_of, _ = patterns.unit_fingers(sequence, {"A": a, "B": b}, 2, dummy)
    # Shield the gate and drain tracks on both sides, so that INP and INN (and DP and DN) see the same neighbours.
    cell.rows.append(Row(fingers_of, gate_tracks=["VDD", "INP", "INN", "VDD"], diffusion_tracks=["TAIL", "DP", "DN", "TAIL"],
                         balanced=[["INP", "INN"], ["DP", "DN"]]))
    cell.matched.append(["MA", "MB"])
    compile_rows(cell)
    label_tracks(cell, ["INP", "INN", "VDD", "TAIL", "DP", "DN"])
    return cell


def ring(name, kind, net, hole, width=300):
    """A closed guard ring: p+ on the substrate, or n+ in an NWell that it fills."""
    if kind not in ("p", "n"):
        raise LayoutError(f"{name}: a ring is p or n, not {kind!r}")
    cell = Cell(name)
    cell.rings.append(Ring(kind, net, tuple(hole), width))
    outer = ring_outer(cell.rings[0])
    cell.ports.append(Port(net, "Metal1", snap(outer[0] + width // 2), snap((outer[1] + outer[3]) // 2)))
    return cell


def taps(name, kind, net, x, y, length, width=300, pitch=0):
    """A row of substrate (p) or well (n) contacts, at pitch or else the least pitch."""
    if kind not in ("p", "n"):
        raise LayoutError(f"{name}: a tap row is p or n, not {kind!r}")
    cell = Cell(name)
    cell.taps.append(TapRow(kind, net, x, y, length, width, pitch))
    cell.ports.append(Port(net, "Metal1", snap(x + length // 2), snap(y + width // 2)))
    return cell


def place(cell, child, x=0, y=0):
    cell.instances.append(Instance(child, x, y, {port: port for port in child.port_names()}))
    return child


def relabel(cell, child, x=0, y=0):
    """Copy a placed cell's port labels into cell, where the top cell holds them."""
    for port in child.ports:
        cell.ports.append(Port(port.name, port.layer, port.x + x, port.y + y))


def strap_to_ring(cell, source, net, ring_cell):
    """Run net's Metal2 track of source sideways onto the left side of the ring, with a Via1 there."""
    track = source.wire_of(net, "Metal2").box
    ring_box = ring_outer(ring_cell.rings[0])
    x = ring_box[0] + ring_cell.rings[0].width // 2
    y = (track[1] + track[3]) // 2
    via = rules.value("V1.a")
    cell.wires.append(Wire("Metal2", net, (x - 150, track[1], track[0], track[3])))
    cell.wires.append(Wire("Via1", net, (x - via // 2, y - via // 2, x + via // 2, y + via // 2)))


def cc_pair_test():
    """The input pair inside its n+ ring on VDD, with its own NWell and ThickGateOx."""
    cell = Cell("cc_pair_test")
    pair = place(cell, cc_pair())
    guard = place(cell, ring("cc_pair_test_ring", "n", "VDD", enlarged(extent(pair), RING_MARGIN)))
    strap_to_ring(cell, pair, "VDD", guard)
    relabel(cell, pair)
    cell.matched = [["MA", "MB"]]
    return cell


def simple_row(name, model, nets, width=2000, length=1000, fingers=2):
    """One device of a few fingers with shared drains, for test cells."""
    cell = Cell(name)
    device = cell.add_device(Device("M1", model, width // fingers, length, **nets))
    fingers_of, _ = patterns.unit_fingers(["A"] * (fingers // 2), {"A": device}, 2)
    cell.rows.append(Row(fingers_of))
    compile_rows(cell)
    label_tracks(cell, [nets["g"], nets["d"], nets["s"]])
    return cell


def ring_test():
    """A PMOS in its n+ ring on VDD and an NMOS beside it, both inside a p+ ring on VSS."""
    cell = Cell("ring_test")
    pmos = place(cell, simple_row("ring_test_p", "sg13_hv_pmos", dict(d="PD", g="PG", s="PS", b="VDD")))
    well_ring = place(cell, ring("ring_test_nring", "n", "VDD", enlarged(extent(pmos), RING_MARGIN)))
    well = extent(well_ring, ("Activ",), well=True)
    nmos_cell = simple_row("ring_test_n", "sg13_hv_nmos", dict(d="ND", g="NG", s="NS", b="VSS"))
    inner = extent(nmos_cell)
    shift_x = well[2] + WELL_SPACE - inner[0]
    shift_y = (well[1] + well[3]) // 2 - (inner[1] + inner[3]) // 2
    shift_y = snap(shift_y)
    place(cell, nmos_cell, shift_x, shift_y)
    moved = (inner[0] + shift_x, inner[1] + shift_y, inner[2] + shift_x, inner[3] + shift_y)
    hole = enlarged(bounds([well, moved]), WELL_SPACE)
    substrate_ring = place(cell, ring("ring_test_pring", "p", "VSS", hole))
    relabel(cell, pmos)
    relabel(cell, nmos_cell, shift_x, shift_y)
    relabel(cell, well_ring)
    relabel(cell, substrate_ring)
    return cell


def taps_test():
    """An NMOS with a row of substrate taps below it, one ThickGateOx over both."""
    cell = Cell("taps_test")
    nmos = place(cell, simple_row("taps_test_n", "sg13_hv_nmos", dict(d="D", g="G", s="S", b="VSS"), fingers=4))
    inner = extent(nmos)
    width = 300
    tap = place(cell, taps("taps_test_row", "p", "VSS", inner[0], inner[1] - RING_MARGIN - width, inner[2] - inner[0], width))
    activ = extent(cell, ("Activ",))
    cell.cover("ThickGateOx", enlarged(activ, rules.value("TGO.c")))
    relabel(cell, nmos)
    relabel(cell, tap)
    return cell


TEST_CELLS = {"cc_pair_test": cc_pair_test, "ring_test": ring_test, "taps_test": taps_test}
PRIMITIVES = {"cc_pair": "cc_pair_test", "ring": "ring_test", "taps": "taps_test"}
