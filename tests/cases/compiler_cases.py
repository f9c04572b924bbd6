# Compiler test cells

from pawtile import patterns, primitives
from pawtile.cell import Cell, Device, Finger, Row, TapRow, Wire
from pawtile.compiler import compile_rows

BODY = {"sg13_hv_pmos": "VDD", "sg13_hv_nmos": "VSS"}


def single(name="single", model="sg13_hv_nmos", w=1000, l=1000, units=1, fingers_per_unit=2):
    """One device in units of fingers around its drain."""
    cell = Cell(name)
    device = cell.add_device(Device("M1", model, w, l, d="D", g="G", s="S", b=BODY.get(model, "VSS")))
    fingers, _ = patterns.unit_fingers(["A"] * units, {"A": device}, fingers_per_unit)
    cell.rows.append(Row(fingers))
    compile_rows(cell)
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
    compile_rows(cell)
    return cell


def pair(units_a, units_b, pattern=patterns.abba):
    """Two PMOS in a row of two-finger units, with the unit counts given separately."""
    cell = Cell("pair")
    a = cell.add_device(Device("MA", "sg13_hv_pmos", 2000, 1000, d="DP", g="INP", s="TAIL", b="VDD"))
    b = cell.add_device(Device("MB", "sg13_hv_pmos", 2000, 1000, d="DN", g="INN", s="TAIL", b="VDD"))
    fingers, _ = patterns.unit_fingers(pattern(units_a, units_b), {"A": a, "B": b})
    cell.rows.append(Row(fingers))
    compile_rows(cell)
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
    primitives.place(top, middle, 0, 5000)
    return top


def twins():
    """Two different cells under one name."""
    top = Cell("twins")
    primitives.place(top, single("twin", w=1000))
    primitives.place(top, single("twin", w=2000), 0, 5000)
    return top
