# Test cells of the primitives

from . import patterns, rules, sizes
from .cell import Cell, Device, Finger, LayoutError, Port, Row, Wire, bounds, enlarged, ring_outer
from .compiler import compile_cell, polarity_extent, stack
from .primitives import (cc_pair, delay, extent, inv, join_shield, label_tracks, latch, mirror, mirrored_pair, nand2, nor2, pair_row,
                         place, placed_extent, relabel, ring, snap, starved, taps, tgate)
from .router import Router, pin


def strap_to_ring(cell, instance, port, ring_instance, both=False):
    """Run a Metal2 track of a placed cell's port sideways onto the left side of a placed ring, with a Via1 there,
    and onto the right side too where both is set, so that a symmetric cell stays symmetric.

    The widest track goes first. A run that would cross another net's Metal2 on its line takes the right side,
    or else the next track of the port, and a cell where no track has a free run fails.
    """
    net = instance.nets[port]
    guard = ring_instance.cell.rings[0]
    outer = ring_outer(guard)
    ends = (outer[0] + guard.width // 2 + ring_instance.x, outer[2] - guard.width // 2 + ring_instance.x)
    via = rules.value("V1.a")
    space = rules.value("Mn.b")
    metal = [wire for wire in instance.cell.wires if wire.layer == "Metal2"]
    others = [instance.box(wire.box) for wire in metal if wire.net != port]
    tracks = sorted((instance.box(wire.box) for wire in metal if wire.net == port), key=lambda box: box[0] - box[2])

    def run(track, x):
        end = track[0] if x == ends[0] else track[2]
        return (min(x - sizes.TRACK_END, end), track[1], max(x + sizes.TRACK_END, end), track[3])

    def clear(box):
        box = enlarged(box, space)
        return not any(box[0] < other[2] and other[0] < box[2] and box[1] < other[3] and other[1] < box[3] for other in others)

    # Take the first track with free runs
    for track in tracks:
        choices = [list(ends)] if both else [[ends[0]], [ends[1]]]
        sides = next((xs for xs in choices if all(clear(run(track, x)) for x in xs)), None)
        if sides:
            break
    else:
        raise LayoutError(f"{cell.name}: no {port} track of {instance.name} reaches the ring without crossing another net's Metal2")
    y = (track[1] + track[3]) // 2
    for x in sides:
        cell.wires.append(Wire("Metal2", net, run(track, x)))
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


def pair_test(name, pair):
    """An input pair inside its n+ ring on VDD, which ties the pair's well."""
    cell = Cell(name)
    placed = place(cell, pair, nets={"BULK": "VDD"}, name="XPAIR")
    guard = place(cell, ring(f"{name}_ring", "n", "VDD", enlarged(placed_extent(placed), sizes.RING_MARGIN)), name="XRING")
    strap_to_ring(cell, placed, "VDD", guard, both=True)
    relabel(cell, placed)
    cell.matched.append(["XPAIR/MA", "XPAIR/MB"])
    return compile_cell(cell)


def cc_pair_test():
    return pair_test("cc_pair_test", cc_pair())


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


def tapped(name, child, sides=("below", "above"), nets=None, placed=()):
    """An NMOS cell with a substrate tap row on VSS along each of sides, one ThickGateOx over all.

    placed lists more cells to place beside child, each as (cell, x, y)."""
    cell = Cell(name)
    inner = [place(cell, child, nets=nets, name="X1")]
    inner += [place(cell, other, x, y, nets=nets, name=f"X{index + 2}") for index, (other, x, y) in enumerate(placed)]
    box = bounds(placed_extent(instance) for instance in inner)
    width = sizes.TAP_WIDTH
    rows = {"below": box[1] - sizes.RING_MARGIN - width, "above": box[3] + sizes.RING_MARGIN}
    instances = list(inner)
    for side in sides:
        instances.append(place(cell, taps(f"{name}_{side}", "p", "VSS", box[0], rows[side], box[2] - box[0], width)))
    activ = bounds(placed_extent(instance, ("Activ",)) for instance in instances)
    cell.cover("ThickGateOx", enlarged(activ, rules.value("TGO.c")))
    for instance in instances:
        relabel(cell, instance)
    return compile_cell(cell)


def guarded(name, child, supplies=("VDD", "VSS"), both=False):
    """A two-polarity cell with an n ring on VDD around its PMOS rows and a p ring on VSS around everything.

    The cell's bodies VPB and VNB go to the rings' nets, and its VDD and VSS tracks are strapped to the rings,
    on both sides where both is set.
    """
    vdd, vss = supplies
    cell = Cell(name)
    inner = place(cell, child, nets={"VPB": vdd, "VNB": vss}, name="X1")
    well_ring = place(cell, ring(f"{name}_nring", "n", vdd, enlarged(inner.box(polarity_extent(child, "p")), sizes.RING_MARGIN)),
                      name="XNRING")
    well = placed_extent(well_ring, ("Activ",), well=True)
    hole = enlarged(bounds([well, placed_extent(inner)]), sizes.WELL_SPACE)
    substrate_ring = place(cell, ring(f"{name}_pring", "p", vss, hole), name="XPRING")
    for net, guard in ((vdd, well_ring), (vss, substrate_ring)):
        if net in child.labelled():
            strap_to_ring(cell, inner, net, guard, both)
    for instance in (inner, well_ring, substrate_ring):
        relabel(cell, instance)
    return compile_cell(cell)


def in_ring(name, child, kind, net, source="S", both=False):
    """A one-polarity cell in a ring of kind on net, which ties its body, and its source too unless source is None.
    both straps the source to both sides of the ring."""
    cell = Cell(name)
    inner = place(cell, child, nets={"BULK": net} | ({source: net} if source else {}), name="X1")
    guard = place(cell, ring(f"{name}_ring", kind, net, enlarged(placed_extent(inner), sizes.RING_MARGIN)), name="XRING")
    if source:
        strap_to_ring(cell, inner, source, guard, both)
    relabel(cell, inner)
    relabel(cell, guard)
    return compile_cell(cell)


def mirror_p_test():
    """The comparator's 1:8 tail mirror in sg13_hv_pmos, in two rows whose reflections share a centroid, in its
    n ring on VDD."""
    return in_ring("mirror_p_test", mirror("mirror_p", "sg13_hv_pmos", 2000, 2000, (1, 8), rows=2), "n", "VDD")


def mirror_n_test():
    """An NMOS mirror, ABBA, in a p ring on VSS."""
    return in_ring("mirror_n_test", mirror("mirror_n", "sg13_hv_nmos", 2000, 2000, (2, 2)), "p", "VSS")


def crossover_test():
    """An NMOS pair in one swapped row, whose gate and drain lines cross at the axis, in a p ring on VSS."""
    cell = Cell("crossover_test_row")
    row = pair_row(cell, ("MA", "MB"), "sg13_hv_nmos", 1000, 500, (("DA", "GA", "S"), ("DB", "GB", "S")), 4, "VSS", "VSS",
                   body="BULK", diffusion_tracks=["S", "VSS", ("DA", "DB"), "VSS"])
    cell.rows.append(row)
    compile_cell(cell)
    join_shield(cell, row, "VSS")
    for first, second in (("GA", "GB"), ("DA", "DB")):
        cell.pair(first, second, "latch_node")
    cell.supplies.append("VSS")
    label_tracks(cell, ["GA", "GB", "DA", "DB", "S", "VSS"])
    return in_ring("crossover_test", cell, "p", "VSS", source="VSS", both=True)


def latch_test():
    return guarded("latch_test", latch(), both=True)


def inv_test():
    return guarded("inv_test", inv())


def nand2_test():
    return guarded("nand2_test", nand2())


def nor2_test():
    return guarded("nor2_test", nor2())


def starved_test():
    return guarded("starved_test", starved())


def delay_test():
    """The comparator's t_p delay: three starved stages with their bias mirrors, in one row pair."""
    return guarded("delay_test", delay())


def tgate_test():
    """The comparator's series switches: a transmission gate from INP to GP and its mirror image from INN to GN.

    EN and ENB are shared. GP and GN run as a mirrored pair on one channel, between shield tracks on VSS.
    """
    cell = Cell("tgate_test")
    cell.pair("GP", "GN", "gate")
    cell.swap("INP", "INN")
    cell.supplies += ["VDD", "VSS"]
    switch = tgate()
    left, right = mirrored_pair(cell, switch, 2 * sizes.TRACK_PITCH, {"A": "INP", "B": "GP", "VPB": "VDD", "VNB": "VSS"},
                                {"A": "INN", "B": "GN", "VPB": "VDD", "VNB": "VSS"})
    router = Router(cell)

    # Route the controls and the pair below the switches
    floor = min(placed_extent(left)[1], placed_extent(right)[1]) - sizes.TRACK_PITCH
    for index, net in enumerate(("EN", "ENB")):
        router.route(net, [pin(left, net), pin(right, net)], floor - index * sizes.TRACK_PITCH)
    channel = floor - 3 * sizes.TRACK_PITCH
    inner = placed_extent(left)
    router.route_mirrored(("GP", "GN"), [pin(left, "B")], 0, channel, span=[-2 * sizes.TRACK_PITCH],
                          shield=("VSS", inner[0], -inner[0]))

    # Ring the wells and the whole
    wells = bounds([left.box(polarity_extent(switch, "p")), right.box(polarity_extent(switch, "p"))])
    well_ring = place(cell, ring("tgate_test_nring", "n", "VDD", enlarged(wells, sizes.RING_MARGIN)), name="XNRING")
    well = placed_extent(well_ring, ("Activ",), well=True)
    wires = bounds(wire.box for wire in cell.wires)
    hole = enlarged(bounds([well, placed_extent(left), placed_extent(right), wires]), sizes.WELL_SPACE)
    hole = (min(hole[0], -hole[2]), hole[1], max(hole[2], -hole[0]), hole[3])
    substrate_ring = place(cell, ring("tgate_test_pring", "p", "VSS", hole), name="XPRING")

    # Tie the shields to the p ring on both sides
    guard = substrate_ring.cell.rings[0]
    sides = [ring_outer(guard)[0] + guard.width // 2, ring_outer(guard)[2] - guard.width // 2]
    via = rules.value("V1.a")
    for shield in [wire for wire in cell.wires if wire.net == "VSS" and wire.layer == "Metal2"]:
        box, y = shield.box, (shield.box[1] + shield.box[3]) // 2
        cell.wires.append(Wire("Metal2", "VSS", (sides[0] - sizes.TRACK_END, box[1], sides[1] + sizes.TRACK_END, box[3])))
        for x in sides:
            cell.wires.append(Wire("Via1", "VSS", (x - via // 2, y - via // 2, x + via // 2, y + via // 2)))
    for instance in (left, right, well_ring, substrate_ring):
        relabel(cell, instance)
    cell.ports.append(Port("GP", "Metal2", -2 * sizes.TRACK_PITCH, channel))
    cell.ports.append(Port("GN", "Metal2", 2 * sizes.TRACK_PITCH, channel))
    return compile_cell(cell)


# Dense rows

def nmos_row(name, devices, fingers, width, length, tracks=None):
    """A cell of one NMOS row: devices as (name, drain, gate, source), fingers as (device, gate, left, right)."""
    cell = Cell(name)
    for device, drain, gate, source in devices:
        cell.add_device(Device(device, "sg13_hv_nmos", width, length, d=drain, g=gate, s=source, b="VSS"))
    cell.rows.append(Row([Finger(*finger) for finger in fingers], diffusion_tracks=tracks or []))
    compile_cell(cell)
    label_tracks(cell, sorted({net for _, *nets in devices for net in nets}))
    return cell


def interleaved(drains, units):
    """Fingers of one device per drain, in units of two around the drain, the drains taking turns, on source S."""
    fingers = []
    for index in range(units):
        device, drain = drains[index % len(drains)]
        fingers += [(device, "G", "S", drain), (device, "G", drain, "S")]
    return fingers


def dense_fit_test():
    """Three diffusion nets over 2 um fingers, every one of them on a line over the row's own Activ."""
    drains = [("MA", "DA"), ("MB", "DB")]
    row = nmos_row("dense_fit_test_row", [(device, drain, "G", "S") for device, drain in drains], interleaved(drains, 4), 2000, 450)
    return tapped("dense_fit_test", row)


def dense_channel_test():
    """Five diffusion nets over 1 um fingers: two lines fit over the row and the rest go to the channel below it."""
    drains = [("MA", "DA"), ("MB", "DB"), ("MC", "DC"), ("MD", "DD")]
    row = nmos_row("dense_channel_test_row", [(device, drain, "G", "S") for device, drain in drains], interleaved(drains, 8),
                   1000, 450)
    return tapped("dense_channel_test", row)


def dense_narrow_test():
    """The narrowest finger (Cnt.a inside Cnt.c, 0.3 um), with three diffusion nets."""
    drains = [("MA", "DA"), ("MB", "DB")]
    width = rules.min_finger_width("sg13_hv_nmos")
    row = nmos_row("dense_narrow_test_row", [(device, drain, "G", "S") for device, drain in drains], interleaved(drains, 4),
                   width, 450)
    return tapped("dense_narrow_test", row)


def dense_shared_test():
    """Two stacked NMOS rows that share three nets: the gates A, B and C of the lower row are the diffusions of
    the narrower upper row, each column right above its gate, so the three lines between the rows serve both."""
    cell = Cell("dense_shared_test_rows")
    for device, drain, gate, source, width in (("MA", "X", "A", "S", 1000), ("MB", "X", "B", "S", 1000), ("MC", "X", "C", "S", 1000),
                                               ("MD", "B", "EN", "A", 500), ("ME", "C", "EN", "B", 500)):
        cell.add_device(Device(device, "sg13_hv_nmos", width, 450, d=drain, g=gate, s=source, b="BULK"))
    lower = Row([Finger("MA", "A", "S", "X"), Finger("MB", "B", "X", "S"), Finger("MC", "C", "S", "X")])
    upper = Row([Finger("MD", "EN", "A", "B"), Finger("ME", "EN", "B", "C")])
    stack(cell, [lower, upper])
    compile_cell(cell)
    label_tracks(cell, ["A", "B", "C", "X", "EN", "S"])
    return tapped("dense_shared_test", cell, nets={"BULK": "VSS"})


def dense_space_test():
    """A gate track of one row and a diffusion track of the row above, on neighbouring lines at exactly Mn.b, with
    their Via1 cuts in one column at exactly V1.b. The library keeps VIA_SPACE between cuts instead, so this cell
    places two compiled rows by hand."""
    lower = nmos_row("dense_space_test_lower", [("MA", "D", "G1", "S"), ("MB", "D", "G2", "S")],
                     [("MA", "G1", "S", "D"), ("MB", "G2", "D", "S")], 1000, 450)
    upper = nmos_row("dense_space_test_upper", [("MC", "E", "H", "T")], [("MC", "H", "T", "E"), ("MC", "H", "E", "T")], 500, 450,
                     tracks=["T", "E"])

    # Line the top gate strap of the lower row up under the lowest diffusion strap of the upper one
    low_plan, high_plan = lower.rows[0].plan, upper.rows[0].plan
    gate_y, gate_net, *_ = max(low_plan.lines["gate"])
    diffusion_y, diffusion_net, *_ = min(high_plan.lines["diffusion"])
    gate_x = next(low_plan.gate_centre(at) for at, finger in zip(low_plan.gates, lower.rows[0].fingers) if finger.gate == gate_net)
    column = next(x for x, net in high_plan.straps if net == diffusion_net)
    shift = (gate_x - column, gate_y + rules.value("Mn.b") + sizes.TRACK - diffusion_y)
    return tapped("dense_space_test", lower, placed=[(upper, *shift)])


# Edge sizes

def least(model):
    return rules.min_length(model)


def least_and_a_step(model):
    return rules.min_length(model) + rules.GRID


# Total width (None for the narrowest finger), length, finger counts of a single row and of the pair
EDGE_SIZES = {
    "narrow": (None, least, (2, 8), (4, 8)),
    "w40l4": (40000, 4000, (2, 8), (4, 8)),
    "w40lmin": (40000, least, (2, 8), (4, 8)),
    "w2l1005": (2000, 1005, (2,), (4,)),
    "w2lmin5": (2000, least_and_a_step, (2,), (4,)),
}


def edge_size(model, size, fingers):
    """Total width and length of an edge size, in nm."""
    width, length = EDGE_SIZES[size][:2]
    return width or rules.min_finger_width(model) * fingers, length(model) if callable(length) else length


def edge_name(kind, size, fingers):
    """The name of an edge cell: kind is pair, p or n."""
    return f"edge_{kind}_{size}_f{fingers}_test"


def edge_pair(size, fingers):
    name = edge_name("pair", size, fingers)
    width, length = edge_size("sg13_hv_pmos", size, fingers)
    pattern = patterns.swapped if fingers % 8 == 0 else patterns.abba
    return pair_test(name, cc_pair(f"{name}_pair", width, length, fingers, pattern=pattern))


def edge_row(model, size, fingers):
    """One device at an edge size: a PMOS in its n+ ring on VDD, an NMOS between tap rows on VSS."""
    polarity = rules.MODELS[model][1]
    name = edge_name(polarity, size, fingers)
    width, length = edge_size(model, size, fingers)
    if polarity == "n":
        return tapped(name, simple_row(f"{name}_row", model, dict(d="D", g="G", s="S", b="VSS"), width, length, fingers))
    row = simple_row(f"{name}_row", model, dict(d="D", g="G", s="S", b="BULK"), width, length, fingers)
    return in_ring(name, row, "n", "VDD", source=None)


def edge_cells():
    cells = {}
    for size, (_, _, row_counts, pair_counts) in EDGE_SIZES.items():
        for fingers in pair_counts:
            cells[edge_name("pair", size, fingers)] = lambda size=size, fingers=fingers: edge_pair(size, fingers)
        for model in ("sg13_hv_pmos", "sg13_hv_nmos"):
            for fingers in row_counts:
                cells[edge_name(rules.MODELS[model][1], size, fingers)] = lambda model=model, size=size, fingers=fingers: edge_row(model, size, fingers)
    return cells


TEST_CELLS = {"cc_pair_test": cc_pair_test, "crossover_test": crossover_test, "ring_test": ring_test, "taps_test": taps_test,
              "mirror_p_test": mirror_p_test, "mirror_n_test": mirror_n_test, "latch_test": latch_test,
              "tgate_test": tgate_test, "inv_test": inv_test, "nand2_test": nand2_test, "nor2_test": nor2_test,
              "starved_test": starved_test, "delay_test": delay_test, "dense_fit_test": dense_fit_test, "dense_channel_test": dense_channel_test,
              "dense_narrow_test": dense_narrow_test, "dense_shared_test": dense_shared_test,
              "dense_space_test": dense_space_test} | edge_cells()
