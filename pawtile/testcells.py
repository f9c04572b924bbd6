# Test cells of the primitives

from . import patterns, rules, sizes
from .cell import Cell, Device, Row, Wire, bounds, enlarged, ring_outer
from .compiler import compile_cell
from .primitives import cc_pair, extent, label_tracks, place, placed_extent, relabel, ring, snap, taps


def strap_to_ring(cell, instance, net, ring_instance):
    """Run net's Metal2 track of a placed cell sideways onto the left side of a placed ring, with a Via1 there."""
    track = instance.cell.wire_of(net, "Metal2").box
    track = (track[0] + instance.x, track[1] + instance.y, track[2] + instance.x, track[3] + instance.y)
    guard = ring_instance.cell.rings[0]
    x = ring_outer(guard)[0] + guard.width // 2 + ring_instance.x
    y = (track[1] + track[3]) // 2
    via = rules.value("V1.a")
    cell.wires.append(Wire("Metal2", net, (x - sizes.TRACK_END, track[1], track[0], track[3])))
    cell.wires.append(Wire("Via1", net, (x - via // 2, y - via // 2, x + via // 2, y + via // 2)))


def simple_row(name, model, nets, width=2000, length=1000, fingers=2):
    """One device of a few fingers with shared drains, its body a port of its own."""
    cell = Cell(name)
    device = cell.add_device(Device("M1", model, width // fingers, length, **nets))
    fingers_of, _ = patterns.unit_fingers(["A"] * (fingers // 2), {"A": device}, 2)
    cell.rows.append(Row(fingers_of))
    compile_cell(cell)
    label_tracks(cell, [nets["g"], nets["d"], nets["s"]])
    return cell


def cc_pair_test():
    """The input pair inside its n+ ring on VDD, which ties the pair's well."""
    cell = Cell("cc_pair_test")
    pair = place(cell, cc_pair(), nets={"BULK": "VDD"}, name="XPAIR")
    guard = place(cell, ring("cc_pair_test_ring", "n", "VDD", enlarged(placed_extent(pair), sizes.RING_MARGIN)), name="XRING")
    strap_to_ring(cell, pair, "VDD", guard)
    relabel(cell, pair)
    cell.matched.append(["XPAIR/MA", "XPAIR/MB"])
    return compile_cell(cell)


def ring_test():
    """A PMOS in its n+ ring on VDD and an NMOS beside it, both inside a p+ ring on VSS."""
    cell = Cell("ring_test")
    pmos = place(cell, simple_row("ring_test_p", "sg13_hv_pmos", dict(d="PD", g="PG", s="PS", b="VDD")))
    well_ring = place(cell, ring("ring_test_nring", "n", "VDD", enlarged(placed_extent(pmos), sizes.RING_MARGIN)))
    well = placed_extent(well_ring, ("Activ",), well=True)

    # Centre the NMOS beside the well
    nmos_cell = simple_row("ring_test_n", "sg13_hv_nmos", dict(d="ND", g="NG", s="NS", b="VSS"))
    inner = extent(nmos_cell)
    shift_x = well[2] + sizes.WELL_SPACE - inner[0]
    shift_y = snap((well[1] + well[3]) // 2 - (inner[1] + inner[3]) // 2)
    nmos = place(cell, nmos_cell, shift_x, shift_y)

    hole = enlarged(bounds([well, placed_extent(nmos)]), sizes.WELL_SPACE)
    substrate_ring = place(cell, ring("ring_test_pring", "p", "VSS", hole))
    for instance in (pmos, nmos, well_ring, substrate_ring):
        relabel(cell, instance)
    return compile_cell(cell)


def taps_test():
    """An NMOS with a row of substrate taps below it, one ThickGateOx over both."""
    cell = Cell("taps_test")
    nmos = place(cell, simple_row("taps_test_n", "sg13_hv_nmos", dict(d="D", g="G", s="S", b="VSS"), fingers=4))
    inner = placed_extent(nmos)
    width = sizes.TAP_WIDTH
    tap = place(cell, taps("taps_test_row", "p", "VSS", inner[0], inner[1] - sizes.RING_MARGIN - width, inner[2] - inner[0], width))
    activ = bounds(placed_extent(instance, ("Activ",)) for instance in (nmos, tap))
    cell.cover("ThickGateOx", enlarged(activ, rules.value("TGO.c")))
    relabel(cell, nmos)
    relabel(cell, tap)
    return compile_cell(cell)


TEST_CELLS = {"cc_pair_test": cc_pair_test, "ring_test": ring_test, "taps_test": taps_test}
