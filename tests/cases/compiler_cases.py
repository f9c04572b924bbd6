# Compiler test cells

from pawtile import patterns, primitives
from pawtile.cell import Cell, Device, Finger, Port, Row, TapRow, Wire
from pawtile.compiler import compile_cell

BODY = {"sg13_hv_pmos": "VDD", "sg13_hv_nmos": "VSS"}


def single(name="single", model="sg13_hv_nmos", w=1000, l=1000, units=1, fingers_per_unit=2):
    """One device in units of fingers around its drain."""
    cell = Cell(name)
    device = cell.add_device(Device("M1", model, w, l, d="D", g="G", s="S", b=BODY.get(model, "VSS")))
    fingers, _ = patterns.unit_fingers(["A"] * units, {"A": device}, fingers_per_unit)
    cell.rows.append(Row(fingers))
    compile_cell(cell)
    return cell


def row(name, fingers, model="sg13_hv_nmos", w=1000, l=1000):
    """A row from (device, left net, right net) per finger, each device gated by G and its name."""
    cell = Cell(name)
    placed = []
    for device_name, left, right in fingers:
        if device_name not in cell.devices:
            cell.add_device(Device(device_name, model, w, l, d=right, g=f"G{device_name}", s=left, b=BODY[model]))
        placed.append(Finger(device_name, f"G{device_name}", left, right))
    cell.rows.append(Row(placed))
    compile_cell(cell)
    return cell


def pair(units_a, units_b, pattern=patterns.abba):
    """Two PMOS in a row of two-finger units, with the unit counts given separately."""
    cell = Cell("pair")
    a = cell.add_device(Device("MA", "sg13_hv_pmos", 2000, 1000, d="DP", g="INP", s="TAIL", b="VDD"))
    b = cell.add_device(Device("MB", "sg13_hv_pmos", 2000, 1000, d="DN", g="INN", s="TAIL", b="VDD"))
    fingers, _ = patterns.unit_fingers(pattern(units_a, units_b), {"A": a, "B": b})
    cell.rows.append(Row(fingers))
    compile_cell(cell)
    return cell


# Change good cells after compiling, so that only the writer sees the fault

def altered(**changes):
    cell = single("altered")
    for key, value in changes.items():
        setattr(cell.devices["M1"], key, value)
    return cell


def crossed_finger():
    cell = single("crossed")
    cell.rows[0].fingers[0].gate = "D"
    return cell


def stray_wire(name="stray_wire"):
    cell = single(name)
    cell.wires.append(Wire("Metal2", "STRAY", (0, -2000, 1000, -1700)))
    return cell


def stray_ring():
    cell = primitives.ring("stray_ring", "n", "VDD", (0, 0, 3000, 3000))
    cell.rings[0].net = "STRAY"
    return cell


def stray_tap():
    cell = primitives.taps("stray_tap", "p", "VSS", 0, 0, 2000)
    cell.taps[0].net = "STRAY"
    return cell


def bare_tap():
    cell = Cell("bare_tap")
    cell.taps.append(TapRow("p", "STRAY", 0, 0, 2000))
    return cell


def nested_fault():
    """A good device beside a middle cell that places a bad one."""
    top = Cell("nested_top")
    primitives.place(top, single("nested_good"))
    middle = Cell("nested_middle")
    primitives.place(middle, stray_wire("nested_bad"))
    primitives.place(top, compile_cell(middle), 0, 5000)
    return compile_cell(top)


def twins():
    """Two different cells under one name."""
    top = Cell("twins")
    primitives.place(top, single("twin", w=1000))
    primitives.place(top, single("twin", w=2000), 0, 5000)
    return compile_cell(top)


# Write the foundation repairs' cases as they were run on main

def uncompiled():
    """A row that was never compiled, so it has no plan."""
    cell = Cell("uncompiled")
    device = cell.add_device(Device("M1", "sg13_hv_nmos", 1000, 1000, d="D", g="G", s="S", b="VSS"))
    fingers, _ = patterns.unit_fingers(["A"], {"A": device})
    cell.rows.append(Row(fingers))
    return cell


def compiled_twice():
    return compile_cell(single("twice"))


def ring_changed(**changes):
    """A ring cell whose ring is changed after it was made."""
    cell = primitives.ring("changed_ring", "p", "VSS", (0, 0, 3000, 3000))
    for key, value in changes.items():
        setattr(cell.rings[0], key, value)
    return cell


def tap_changed(**changes):
    cell = primitives.taps("changed_tap", "p", "VSS", 0, 0, 2000)
    for key, value in changes.items():
        setattr(cell.taps[0], key, value)
    return cell


def port_without_text():
    cell = single("port_layer")
    cell.ports.append(Port("G", "GatPoly", 0, 0))
    return cell


def matched_missing_device():
    cell = primitives.cc_pair()
    cell.matched.append(["MA", "MX"])
    return cell


def matched_missing_instance():
    top = Cell("matched_top")
    primitives.place(top, primitives.cc_pair(), nets={"BULK": "VDD"}, name="XPAIR")
    primitives.place(top, primitives.ring("matched_ring", "n", "VDD", (-1000, -5000, 16000, 10000)), name="XRING")
    top.matched.append(["XPAIR/MA", "XOTHER/MB"])
    return top


def body_on_wired_net():
    """The input pair as it was first written: the bodies on VDD, the dummies' gate net, with no tie in the cell."""
    cell = Cell("body_on_vdd")
    a = cell.add_device(Device("MA", "sg13_hv_pmos", 7000, 1000, d="DP", g="INP", s="TAIL", b="VDD"))
    b = cell.add_device(Device("MB", "sg13_hv_pmos", 7000, 1000, d="DN", g="INN", s="TAIL", b="VDD"))

    def dummy(index):
        return cell.add_device(Device(f"MD{index + 1}", "sg13_hv_pmos", 7000, 1000, d="TAIL", g="VDD", s="TAIL", b="VDD", dummy=True))

    fingers, _ = patterns.unit_fingers(patterns.with_dummies(patterns.abba(2, 2)), {"A": a, "B": b}, 2, dummy)
    cell.rows.append(Row(fingers))
    return compile_cell(cell)


def instance_named(name):
    top = Cell("named_top")
    primitives.place(top, single("named_child"), name=name)
    return top


def fewer_fingers():
    """A row that loses a unit after it was compiled."""
    cell = single("fewer", units=2)
    del cell.rows[0].fingers[2:]
    return cell
