# Primitives

import klayout.db as db

from . import patterns, rules, sizes
from .cell import Apart, Cell, Device, Finger, Instance, LayoutError, Port, Ring, Row, TapRow, ring_outer
from .compiler import compile_cell, join_wells, stack
from .router import Router
from .tiler import layout_of

EXTENT_LAYERS = ("Activ", "GatPoly", "Metal1", "Metal2", "pSD")


def extent(cell, layers=EXTENT_LAYERS, well=False):
    """Bounding box of the drawn shapes on layers, in nm, with NWell too where well is set."""
    layout, top = layout_of(cell)
    box = db.Box()
    for name in layers + (("NWell",) if well else ()):
        box += top.bbox(layout.layer(*rules.LAYERS[name]))
    return (box.left, box.bottom, box.right, box.top)


def placed_extent(instance, layers=EXTENT_LAYERS, well=False):
    """The extent of a placed cell, in the coordinates of the cell that places it."""
    return instance.box(extent(instance.cell, layers, well))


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


def cc_pair(name="cc_pair", width=28000, length=1000, fingers=8, dummies=1, pattern=patterns.swapped):
    """The input pair: two sg13_hv_pmos of width/length each, in units of two fingers around a shared drain.

    The units are placed in a common-centroid row with dummy fingers at both ends. The default ABBABAAB, at 8
    fingers per device (a multiple of 8), is swapped by its reflection, so DP and DN see the same wiring and
    the pair declares them. ABBA (patterns.abba) draws 4, 8, 12 and so on, and keeps only the gates balanced.
    The dummies' gates are tied to VDD and their diffusions to the common source. The NWell is left to the
    level above, which ties it with a ring, so the body is a port of its own (BULK).
    """
    if fingers < 4 or fingers % 4:
        raise LayoutError(f"{name}: {fingers} fingers per device cannot be drawn. The pair is drawn in units of two "
                          "fingers, and its ABBA row needs an even number of units of each device, so the count "
                          "must be a multiple of 4 (4, 8, 12 and so on)")
    w = finger_width(width, fingers)
    cell = Cell(name)
    a = cell.add_device(Device("MA", "sg13_hv_pmos", w, length, d="DP", g="INP", s="TAIL", b="BULK"))
    b = cell.add_device(Device("MB", "sg13_hv_pmos", w, length, d="DN", g="INN", s="TAIL", b="BULK"))
    units = fingers // 2
    try:
        sequence = patterns.with_dummies(pattern(units, units), dummies)
    except LayoutError as error:
        raise LayoutError(f"{name}: {fingers} fingers per device cannot be drawn in this pattern: {error}. "
                          "ABBABAAB needs a multiple of 8 fingers, and patterns.abba draws 4, 12 and so on") from None
    dummy = dummy_maker(cell, "sg13_hv_pmos", w, length, "VDD", "TAIL", "BULK")
    fingers_of, _ = patterns.unit_fingers(sequence, {"A": a, "B": b}, 2, dummy)

    # Shield the gate and drain tracks on both sides. A swapped row crosses each pair's lines at the axis, and
    # only then are the pairs declared, because ABBA maps each device onto itself. The drains cross twice, each
    # climbing once, because the TAIL strap at the axis runs under their crossovers, and a single one left DP
    # 0.014 fF more to TAIL than DN.
    swapped = patterns.swaps(sequence)
    if swapped:
        row = Row(fingers_of, gate_tracks=["VDD", ("INP", "INN"), "VDD"],
                  diffusion_tracks=["TAIL", "VDD", ("DP", "DN"), "VDD", ("DN", "DP"), "VDD"])
        cell.pair("DP", "DN", "latch_input")
        cell.pair("INP", "INN", "gate")
        cell.supplies.append("VDD")
    else:
        row = Row(fingers_of, gate_tracks=["VDD", "INP", "INN", "VDD"], diffusion_tracks=["TAIL", "DP", "DN", "TAIL"],
                  balanced=[["INP", "INN"], ["DP", "DN"]])
    cell.rows.append(row)
    cell.matched.append(["MA", "MB"])
    compile_cell(cell)
    if swapped:
        join_shield(cell, row, "VDD")
    label_tracks(cell, ["INP", "INN", "VDD", "TAIL", "DP", "DN"])
    return cell


def join_shield(cell, row, net):
    """Join the lines of a shield net in row with a vertical just outside each end of the row, at mirrored places."""
    left, _, right, _ = row.plan.activ_box
    return Router(cell).join_mirrored(net, net, axis=(left + right) / 2, beyond=left - sizes.TRACK_PITCH)


def ring(name, kind, net, hole, width=sizes.TAP_WIDTH):
    """A closed guard ring: p+ on the substrate, or n+ in an NWell that it fills."""
    cell = Cell(name)
    cell.rings.append(Ring(kind, net, tuple(hole), width))
    outer = ring_outer(cell.rings[0])
    cell.ports.append(Port(net, "Metal1", snap(outer[0] + width // 2), snap((outer[1] + outer[3]) // 2)))
    return compile_cell(cell)


def taps(name, kind, net, x, y, length, width=sizes.TAP_WIDTH, pitch=0):
    """A row of substrate (p) or well (n) contacts, at pitch or else the least pitch."""
    cell = Cell(name)
    cell.taps.append(TapRow(kind, net, x, y, length, width, pitch))
    cell.ports.append(Port(net, "Metal1", snap(x + length // 2), snap(y + width // 2)))
    return compile_cell(cell)


def place(cell, child, x=0, y=0, nets=None, name=None, mirrored=False):
    """Place child in cell, its ports on nets of the same names unless nets maps them, and return the instance.

    A mirrored child is reflected about its own y axis, then shifted by x and y.
    """
    mapping = {port: port for port in child.port_names()} | (nets or {})
    instance = Instance(child, x, y, mapping, name or f"X{len(cell.instances) + 1}", mirrored)
    cell.instances.append(instance)
    return instance


def relabel(cell, instance):
    """Copy a placed cell's port labels into cell, under the nets that they meet there."""
    for port in instance.cell.ports:
        cell.ports.append(Port(instance.nets[port.name], port.layer, *instance.point(port.x, port.y)))


def dummy_maker(cell, model, w, length, gate, diffusion, body, prefix="MD"):
    """A function that adds the index-th dummy finger: gate tied off, both diffusions on one net."""
    def make(index):
        return cell.add_device(Device(f"{prefix}{index + 1}", model, w, length, d=diffusion, g=gate, s=diffusion, b=body, dummy=True))
    return make


def mirror(name="mirror", model="sg13_hv_pmos", width=4000, length=2000, ratio=(1, 8), dummies=1, pattern=patterns.centred,
           rows=1):
    """A current mirror: the diode MA (IN on gate and drain) and MB (OUT) at ratio, in units of two fingers
    of width each, every unit ending on the common source S.

    In one row each unit's fingers sit around a shared drain, in a centred sequence (BBBBABBBB for 1:8, ABBA
    for 2:2). In two rows each unit puts one finger in each row, the lower row holds the centred sequence of
    single fingers and the upper row its reflection, so the devices share a centroid in x and in y at a little
    over half the length. There the diffusion breaks after the diode's finger, because its drain meets the
    next output finger. Each row ends in dummies, their gates on S, which turns them off. The body is a port
    of its own, BULK.
    """
    if rows not in (1, 2):
        raise LayoutError(f"{name}: a mirror is drawn in one or two rows, not {rows}")
    cell = Cell(name)
    a = cell.add_device(Device("MA", model, width, length, d="IN", g="IN", s="S", b="BULK"))
    b = cell.add_device(Device("MB", model, width, length, d="OUT", g="IN", s="S", b="BULK"))
    maker = dummy_maker(cell, model, width, length, "S", "S", "BULK")
    sequence = patterns.with_dummies(pattern(*ratio), dummies)
    if rows == 1:
        fingers, _ = patterns.unit_fingers(sequence, {"A": a, "B": b}, 2, maker)
        cell.rows.append(Row(fingers, gate_tracks=["IN"], diffusion_tracks=["S", "IN", "OUT"]))
        cell.matched.append(["MA", "MB"])
        compile_cell(cell)
    else:
        lower = single_fingers(sequence, {"A": a, "B": b}, maker)
        upper = [Finger(finger.device, finger.gate, finger.right, finger.left) for finger in reversed(lower)]
        cell.matched.append(["MA", "MB"])
        stack(cell, [Row(lower), Row(upper)])
        compile_cell(cell)
        join_wells(cell)

    # Join the diode's gate to its drain, and the dummy gates to the source
    join_all(cell, ["IN", "S", "OUT"] if rows == 2 else ["IN", "S"])
    label_tracks(cell, ["IN", "OUT", "S"])
    return cell


def single_fingers(sequence, devices, maker):
    """Fingers for a sequence of one finger per label, alternating about S. Where one device's drain meets
    the next finger of another device, the row breaks its diffusion and starts again on S."""
    fingers, right, ends = [], "S", 0
    for label in sequence:
        if label == patterns.DUMMY:
            device = maker(ends)
            ends += 1
            fingers.append(Finger(device.name, device.g, device.s, device.d))
            continue
        device = devices[label]
        left = right if right in ("S", device.d) else "S"
        right = device.d if left == "S" else "S"
        fingers.append(Finger(device.name, device.g, left, right))
    return fingers


def pair_row(cell, names, model, width, length, nets, units=4, dummy_gate=None, dummy_diffusion=None, body="VNB",
             gate_tracks=None, diffusion_tracks=None, ends=(), image=None, dummies=1):
    """A row of two devices, swapped by its reflection (ABBABAAB and repeats), with nets (drain, gate, source)
    for A and B, in units of two fingers around the drain, with as many dummy fingers at each end as dummies asks for.

    ends are fingers placed outside the dummies on the left, and drawn in mirror image on the right, where
    image renames their devices and nets (for example a switch on one node of a pair to its twin on the other).
    The track orders run from the row outward and name the pairs as (first, second), whose lines cross at the axis.
    """
    (drain_a, gate_a, source_a), (drain_b, gate_b, source_b) = nets
    a = cell.add_device(Device(names[0], model, width, length, d=drain_a, g=gate_a, s=source_a, b=body))
    b = cell.add_device(Device(names[1], model, width, length, d=drain_b, g=gate_b, s=source_b, b=body))
    sequence = patterns.with_dummies(patterns.swapped(units, units), dummies)
    maker = dummy_maker(cell, model, width, length, dummy_gate, dummy_diffusion, body, prefix=f"{names[0]}D")
    fingers, _ = patterns.unit_fingers(sequence, {"A": a, "B": b}, 2, maker)
    image = image or {}
    mirrored = [Finger(*(image.get(name, name) for name in (finger.device, finger.gate, finger.right, finger.left)))
                for finger in reversed(ends)]
    fingers = list(ends) + fingers + mirrored
    cell.matched.append(list(names))
    return Row(fingers, gate_tracks=gate_tracks or [dummy_gate, (gate_a, gate_b), dummy_gate], diffusion_tracks=diffusion_tracks or [])


def single_row(cell, devices, model, width, length, body):
    """A row of devices in order, each (name, drain, gate, source, fingers). A device's fingers
    alternate from its source, so an even count ends on the source again."""
    fingers = []
    for name, drain, gate, source, count in devices:
        cell.add_device(Device(name, model, width, length, d=drain, g=gate, s=source, b=body))
        for index in range(count):
            fingers.append(Finger(name, gate, *((source, drain) if index % 2 == 0 else (drain, source))))
    return Row(fingers)


def join_all(cell, nets):
    """Join the tracks of each net across rows, the net with the shortest common run first."""
    router = Router(cell)
    for net in sorted(nets, key=router.span):
        router.join(net)


def latch(name="latch", input_size=(1000, 500), cross_n=(500, 500), cross_p=(500, 500), reset=(1000, 400), tail_fingers=4):
    """The regenerative latch: an NMOS input pair on a clocked tail, cross-coupled NMOS and PMOS pairs, and
    PMOS switches that pull both latch nodes and both input-pair drains to VDD while CK is low.

    Each size is (finger width, length) in nm, and each pair has 8 fingers a device, so the defaults draw
    the input pair at 8/0.5 um, the cross-coupled pairs at 4/0.5 um and the tail at 4/0.5 um. The lengths sit
    near the least that the kit allows (Gat.a3, 0.45 um for an NMOS; Gat.a4, 0.4 um for a PMOS), with 50 nm
    more on the pairs, because the latch must regenerate fast and its offset is divided by the preamplifier's
    gain. The tail shares the input pair's row and fingers, half of it at each end.

    The latch is three rows: the input pair, the cross-coupled NMOS pair, and the cross-coupled PMOS pair with
    the reset switches at its ends. The switches take that row's finger width, so each is drawn in as many
    fingers of it as its own size needs (2 fingers of 1 um become 4 of 0.5 um), and they stand in for the
    pair's dummies. LP and LN are high in reset, and LP falls first when INP is above INN. Bodies are ports
    of their own (VPB, VNB).
    """
    if tail_fingers < 4 or tail_fingers % 4:
        raise LayoutError(f"{name}: {tail_fingers} tail fingers cannot be drawn. Half of the tail ends each side of the input "
                          "row, and each half must end on LT beside the input pair's dummy, so the count is a multiple of 4")
    if reset[0] % cross_p[0]:
        raise LayoutError(f"{name}: a reset switch of {reset[0]} nm fingers cannot be drawn in fingers of {cross_p[0]} nm")
    cell = Cell(name)
    nmos, pmos = "sg13_hv_nmos", "sg13_hv_pmos"

    # Split the tail between the row's ends, sharing LT with the dummies
    cell.add_device(Device("MT", nmos, *input_size, d="LT", g="CK", s="VSS", b="VNB"))
    tail = [Finger("MT", "CK", *(("LT", "VSS") if index % 2 == 0 else ("VSS", "LT"))) for index in range(tail_fingers // 2)]

    # Draw the reset switches in the PMOS pair's fingers, DIP's and LP's at the left end and their twins at the right
    scale = reset[0] // cross_p[0]
    for device, drain in (("MR1", "LP"), ("MR2", "LN"), ("MR3", "DIP"), ("MR4", "DIN")):
        cell.add_device(Device(device, pmos, cross_p[0], reset[1], d=drain, g="CK", s="VDD", b="VPB"))
    switches = []
    for device, drain, count in (("MR3", "DIP", scale), ("MR1", "LP", 2 * scale)):
        switches += [Finger(device, "CK", *(("VDD", drain) if index % 2 == 0 else (drain, "VDD"))) for index in range(count)]
    twins = {"MR1": "MR2", "MR3": "MR4", "LP": "LN", "DIP": "DIN"}

    # Stack rows whose reflection swaps every pair. A crossover gives the net that climbs about 0.05 fF more,
    # so DIP and DIN cross twice, under each NMOS row, and LP and LN twice, above the NMOS pair and the PMOS
    # pair, each net climbing once. INP and INN cross once, within their looser limit. Shield lines flank
    # every crossover. Elsewhere a pair keeps its halves apart, each net on its own side of the axis, and
    # verticals beside the rows join each net's halves.
    rows = [
        pair_row(cell, ("MIA", "MIB"), nmos, *input_size, (("DIP", "INP", "LT"), ("DIN", "INN", "LT")), 4, "VSS", "LT",
                 gate_tracks=["CK", "VSS", ("INP", "INN"), "VSS"], diffusion_tracks=["LT", "VSS", ("DIP", "DIN"), "VSS"], ends=tail),
        pair_row(cell, ("MNA", "MNB"), nmos, *cross_n, (("LP", "LN", "DIP"), ("LN", "LP", "DIN")), 4, "VSS", "VSS",
                 gate_tracks=["VSS", ("LP", "LN"), "VSS"], diffusion_tracks=[Apart("LN", "LP"), "VSS", ("DIN", "DIP"), "VSS"]),
        pair_row(cell, ("MPA", "MPB"), pmos, *cross_p, (("LP", "LN", "VDD"), ("LN", "LP", "VDD")), 4, "VDD", "VDD", body="VPB",
                 gate_tracks=["CK", "VDD", ("LN", "LP"), "VDD"], diffusion_tracks=[Apart("LP", "LN"), ("DIP", "DIN"), "VDD"],
                 ends=switches, image=twins, dummies=0),
    ]
    stack(cell, rows)
    compile_cell(cell)
    join_wells(cell)

    # Join the supplies at mirrored places clear of the crossovers
    router = Router(cell)
    for net in ("VSS", "VDD"):
        router.join_mirrored(net, net, clear=4 * sizes.TRACK_PITCH)

    # Join each half of the pairs, and the clock, with verticals beside the NMOS rows, each side the mirror image of
    # the other. They may run over the ends of the wider PMOS row, where only the switches' own nets need vias.
    edge = min(row.plan.activ_box[0] for row in cell.rows[:2]) - sizes.TRACK_PITCH
    for first, second in (("DIP", "DIN"), ("DIN", "DIP"), ("LP", "LN"), ("LN", "LP"), ("CK", "CK")):
        router.join_mirrored(first, second, beyond=edge)

    for first, second, kind in (("DIP", "DIN", "latch_node"), ("LP", "LN", "latch_node"), ("INP", "INN", "latch_input")):
        cell.pair(first, second, kind)
    cell.supplies += ["VDD", "VSS", "VPB", "VNB"]

    # Label the input pair's drains too, so that the centroid check can name the pair's devices
    label_tracks(cell, ["INP", "INN", "LP", "LN", "DIP", "DIN", "CK", "VDD", "VSS"])
    return cell


def two_rows(name, devices, rows, joined, labels, aligned=False, orders=None):
    """A cell of stacked rows from the bottom up, with nets joined across rows and tracks labelled.

    devices are Device records; rows are lists of (device, gate, left, right) fingers. aligned starts
    every row at one left edge, and orders gives each row its (gate, diffusion) track orders.
    """
    cell = Cell(name)
    for device in devices:
        cell.add_device(device)
    orders = orders or [([], [])] * len(rows)
    stack(cell, [Row([Finger(*finger) for finger in row], gate_tracks=list(gate), diffusion_tracks=list(diffusion))
                 for row, (gate, diffusion) in zip(rows, orders)], aligned=aligned)
    compile_cell(cell)
    join_wells(cell)
    join_all(cell, joined)
    label_tracks(cell, labels)
    return cell


def tgate(name="tgate", n_size=(1000, 500), p_size=(2000, 500), fingers=2):
    """A transmission gate between A and B: an NMOS on EN below a PMOS on ENB, each of fingers around B.

    Sizes are (finger width, length) in nm. Bodies are ports of their own (VPB, VNB).
    """
    if fingers % 2:
        raise LayoutError(f"{name}: {fingers} fingers is odd, and each device starts and ends on A")
    n = Device("MN", "sg13_hv_nmos", *n_size, d="B", g="EN", s="A", b="VNB")
    p = Device("MP", "sg13_hv_pmos", *p_size, d="B", g="ENB", s="A", b="VPB")
    rows = [[(device.name, device.g, *(("A", "B") if index % 2 == 0 else ("B", "A"))) for index in range(fingers)] for device in (n, p)]
    return two_rows(name, [n, p], rows, ["A", "B"], ["A", "B", "EN", "ENB"])


LOGIC_N = (1000, 450)
LOGIC_P = (2000, 400)


def inv(name="inv", n_size=LOGIC_N, p_size=LOGIC_P):
    devices = [Device("MN", "sg13_hv_nmos", *n_size, d="Y", g="A", s="VSS", b="VNB"),
               Device("MP", "sg13_hv_pmos", *p_size, d="Y", g="A", s="VDD", b="VPB")]
    rows = [[("MN", "A", "VSS", "Y")], [("MP", "A", "VDD", "Y")]]
    return two_rows(name, devices, rows, ["A", "Y"], ["A", "Y", "VDD", "VSS"])


def nand2(name="nand2", n_size=LOGIC_N, p_size=LOGIC_P):
    """Y = NAND(A, B): NMOS in series from VSS through X, PMOS in parallel sharing Y."""
    devices = [Device("MNA", "sg13_hv_nmos", *n_size, d="X", g="A", s="VSS", b="VNB"),
               Device("MNB", "sg13_hv_nmos", *n_size, d="Y", g="B", s="X", b="VNB"),
               Device("MPA", "sg13_hv_pmos", *p_size, d="Y", g="A", s="VDD", b="VPB"),
               Device("MPB", "sg13_hv_pmos", *p_size, d="Y", g="B", s="VDD", b="VPB")]
    rows = [[("MNA", "A", "VSS", "X"), ("MNB", "B", "X", "Y")], [("MPA", "A", "VDD", "Y"), ("MPB", "B", "Y", "VDD")]]
    return two_rows(name, devices, rows, ["A", "B", "Y"], ["A", "B", "Y", "VDD", "VSS"])


def nor2(name="nor2", n_size=LOGIC_N, p_size=LOGIC_P):
    """Y = NOR(A, B): NMOS in parallel sharing Y, PMOS in series from VDD through X."""
    devices = [Device("MNA", "sg13_hv_nmos", *n_size, d="Y", g="A", s="VSS", b="VNB"),
               Device("MNB", "sg13_hv_nmos", *n_size, d="Y", g="B", s="VSS", b="VNB"),
               Device("MPA", "sg13_hv_pmos", *p_size, d="X", g="A", s="VDD", b="VPB"),
               Device("MPB", "sg13_hv_pmos", *p_size, d="Y", g="B", s="X", b="VPB")]
    rows = [[("MNA", "A", "VSS", "Y"), ("MNB", "B", "Y", "VSS")], [("MPA", "A", "VDD", "X"), ("MPB", "B", "X", "Y")]]
    return two_rows(name, devices, rows, ["A", "B", "Y"], ["A", "B", "Y", "VDD", "VSS"])


def starved(name="starved", n_size=LOGIC_N, p_size=LOGIC_P, n_bias=(1000, 2000), p_bias=(2000, 2000)):
    """A current-starved inverter from A to Y, in one NMOS and one PMOS row like the logic gates.

    MNS on VBN sets the pull-down current and MPS on VBP the pull-up. Each shares its row with the switch
    beside it, so its finger width must be the switch's, and the PMOS bias device is 2/2 um, the size of the
    PMOS diode that sets VBP.
    """
    devices = [Device("MNS", "sg13_hv_nmos", *n_bias, d="XN", g="VBN", s="VSS", b="VNB"),
               Device("MN", "sg13_hv_nmos", *n_size, d="Y", g="A", s="XN", b="VNB"),
               Device("MP", "sg13_hv_pmos", *p_size, d="Y", g="A", s="XP", b="VPB"),
               Device("MPS", "sg13_hv_pmos", *p_bias, d="XP", g="VBP", s="VDD", b="VPB")]
    rows = [[("MNS", "VBN", "VSS", "XN"), ("MN", "A", "XN", "Y")], [("MPS", "VBP", "VDD", "XP"), ("MP", "A", "XP", "Y")]]
    return two_rows(name, devices, rows, ["A", "Y"], ["A", "Y", "VBN", "VBP", "VDD", "VSS"])


def delay(name="delay", stages=3, n_size=LOGIC_N, p_size=LOGIC_P, n_bias=(1000, 2000), p_bias=(2000, 2000)):
    """A chain of current-starved inverters from IN to OUT with its bias, in one NMOS and one PMOS row.

    The current into IBIAS sets every stage's. MB1 is the NMOS diode on IBIAS, MB2 copies its current out of
    the PMOS diode MB3 on VBP, and every stage's MNS and MPS copy IBIAS and VBP. Every stage but the last
    starts on its supply, so that its output lies beside the next stage across a diffusion break. Two stages
    sharing a supply diffusion put the first one's output on the far side of both current sources, and gave
    Y1 5.9 fF of wiring against 3.6 fF now. The last stage turns round and shares its supply with the bias.
    """
    nmos, pmos = "sg13_hv_nmos", "sg13_hv_pmos"
    devices = [Device("MB1", nmos, *n_bias, d="IBIAS", g="IBIAS", s="VSS", b="VNB"),
               Device("MB2", nmos, *n_bias, d="VBP", g="IBIAS", s="VSS", b="VNB"),
               Device("MB3", pmos, *p_bias, d="VBP", g="VBP", s="VDD", b="VPB")]
    nets = ["IN"] + [f"Y{index}" for index in range(1, stages)] + ["OUT"]
    n_row, p_row = [], []
    for index in range(stages):
        stage, a, y = index + 1, nets[index], nets[index + 1]
        devices += [Device(f"MNS{stage}", nmos, *n_bias, d=f"XN{stage}", g="IBIAS", s="VSS", b="VNB"),
                    Device(f"MN{stage}", nmos, *n_size, d=y, g=a, s=f"XN{stage}", b="VNB"),
                    Device(f"MP{stage}", pmos, *p_size, d=y, g=a, s=f"XP{stage}", b="VPB"),
                    Device(f"MPS{stage}", pmos, *p_bias, d=f"XP{stage}", g="VBP", s="VDD", b="VPB")]
        n_stage = [(f"MN{stage}", a, y, f"XN{stage}"), (f"MNS{stage}", "IBIAS", f"XN{stage}", "VSS")]
        p_stage = [(f"MP{stage}", a, y, f"XP{stage}"), (f"MPS{stage}", "VBP", f"XP{stage}", "VDD")]

        # Turn every stage but the last round, so that its output meets the next stage's input
        if index < stages - 1:
            n_stage = [(device, gate, right, left) for device, gate, left, right in reversed(n_stage)]
            p_stage = [(device, gate, right, left) for device, gate, left, right in reversed(p_stage)]
        n_row += n_stage
        p_row += p_stage

    # End on the bias devices, MB1 sharing the supply where an odd chain ends on it
    n_row += [("MB1", "IBIAS", "VSS", "IBIAS"), ("MB2", "IBIAS", "VSS", "VBP")]
    p_row += [("MB3", "VBP", "VDD", "VBP")]

    # Give each supply a line of its own, which a ring strap can run along
    return two_rows(name, devices, [n_row, p_row], ["IBIAS", "VBP"] + nets, ["IN", "OUT", "IBIAS", "VDD", "VSS"], aligned=True,
                    orders=[([], ["VSS"]), ([], ["VDD"])])


def mirrored_pair(cell, child, gap, left_nets, right_nets, names=("XL", "XR")):
    """Place child left of x = 0 and its mirror image right of it, gap apart, and return both instances."""
    right_edge = extent(child, well=True)[2]
    shift = snap(right_edge + gap // 2 + rules.GRID)
    left = place(cell, child, -shift, 0, left_nets, names[0])
    right = place(cell, child, shift, 0, right_nets, names[1], mirrored=True)
    return left, right
