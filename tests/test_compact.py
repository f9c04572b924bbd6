# Compact primitive tests

import pytest

from pawtile import primitives, sizes, testcells
from pawtile.cell import Apart, Cell, Device, Finger, LayoutError, Port, Row, Wire
from pawtile.compiler import compile_cell, stack
from pawtile.primitives import extent, place, ring
from tests.test_primitives import levels


def height(cell):
    left, bottom, right, top = extent(cell)
    return top - bottom


def chain_levels(cell, inputs, nets):
    """Levels at switch level through a chain, feeding each stage's output to the next one's gates."""
    held = dict(inputs)
    for _ in nets:
        found = levels(cell, held)
        held |= {net: found[net] for net in nets if net in found and found[net] != "X"}
    return levels(cell, held) | held


# Starved stage and delay

def test_delay_inverts_through_three_stages():
    cell = primitives.delay()
    for value in (0, 1):
        found = chain_levels(cell, {"IN": value, "IBIAS": 1, "VBP": 0}, ["Y1", "Y2"])
        print(f"IN = {value}: Y1 = {found.get('Y1')}, Y2 = {found.get('Y2')}, OUT = {found.get('OUT')}")
        assert (found.get("Y1"), found.get("Y2"), found.get("OUT")) == (1 - value, value, 1 - value)


def test_delay_floats_without_bias():
    cell = primitives.delay()
    for value in (0, 1):
        assert "Y1" not in levels(cell, {"IN": value, "IBIAS": 0, "VBP": 1})


def test_delay_bias_devices_copy_the_diodes():
    devices = primitives.delay().devices
    for stage in (1, 2, 3):
        assert (devices[f"MNS{stage}"].w, devices[f"MNS{stage}"].l) == (devices["MB1"].w, devices["MB1"].l)
        assert (devices[f"MPS{stage}"].w, devices[f"MPS{stage}"].l) == (devices["MB3"].w, devices["MB3"].l)
    assert (devices["MB2"].w, devices["MB2"].l) == (devices["MB1"].w, devices["MB1"].l)


@pytest.mark.parametrize("maker", [primitives.starved, primitives.delay])
def test_starved_fits_the_logic_row(maker):
    tallest = max(height(gate()) for gate in (primitives.inv, primitives.nand2, primitives.nor2))
    found = height(maker())
    print(f"{maker.__name__}: {found} nm tall, the tallest logic gate {tallest} nm")
    assert found <= tallest


def test_starved_has_two_rows():
    assert len(primitives.starved().rows) == 2


# Rows of mixed length

def mixed_row(lengths, widths=None):
    cell = Cell("mixed")
    widths = widths or [1000] * len(lengths)
    nets = [f"N{index}" for index in range(len(lengths) + 1)]
    for index, (length, width) in enumerate(zip(lengths, widths)):
        cell.add_device(Device(f"M{index}", "sg13_hv_nmos", width, length, d=nets[index + 1], g=f"G{index}", s=nets[index], b="VSS"))
    stack(cell, [Row([Finger(f"M{index}", f"G{index}", nets[index], nets[index + 1]) for index in range(len(lengths))])])
    return compile_cell(cell)


def test_row_of_mixed_lengths_draws_each_length():
    cell = mixed_row([2000, 450, 2000])
    plan = cell.rows[0].plan
    drawn = [plan.poly_box(gate)[2] - plan.poly_box(gate)[0] for gate in plan.gates]
    print(f"gate lengths drawn: {drawn}")
    assert drawn == [2000, 450, 2000]
    assert plan.gates[1] - plan.gates[0] > 2000 and plan.gates[2] - plan.gates[1] < 2000


def test_row_of_mixed_widths_is_refused():
    with pytest.raises(LayoutError, match="different model or width"):
        mixed_row([450, 450], [1000, 2000])


def test_aligned_rows_start_together():
    cell = Cell("aligned")
    cell.add_device(Device("MA", "sg13_hv_nmos", 1000, 2000, d="A", g="G", s="VSS", b="VSS"))
    cell.add_device(Device("MB", "sg13_hv_nmos", 1000, 450, d="B", g="G", s="VSS", b="VSS"))
    rows = [Row([Finger("MA", "G", "VSS", "A"), Finger("MA", "G", "A", "VSS")]), Row([Finger("MB", "G", "VSS", "B")])]
    stack(cell, rows, aligned=True)
    assert rows[0].x == rows[1].x
    centred = Cell("centred", devices=cell.devices)
    rows = [Row(list(row.fingers)) for row in rows]
    stack(centred, rows)
    assert rows[0].x < rows[1].x


# Ring straps

def strapped(blocked):
    """A ring around a cell whose VDD track has other nets' Metal2 on its line at the sides in blocked."""
    child = Cell("child")
    child.wires.append(Wire("Metal2", "VDD", (-1000, -100, 1000, 100)))
    for side in blocked:
        x = -2000 if side == "left" else 1500
        child.wires.append(Wire("Metal2", "OTHER", (x, -100, x + 500, 100)))
    child.ports += [Port("VDD", "Metal2", 0, 0)] + [Port("OTHER", "Metal2", -1750 if side == "left" else 1750, 0) for side in blocked]
    cell = Cell("strapped")
    inner = place(cell, child, name="X1")
    guard = place(cell, ring("strapped_ring", "n", "VDD", (-4000, -2000, 4000, 2000)), name="XRING")
    testcells.strap_to_ring(cell, inner, "VDD", guard)
    return [wire.box for wire in cell.wires if wire.layer == "Metal2"]


def test_ring_strap_goes_left_when_free():
    (box,) = strapped([])
    assert box[0] < -4000 < box[2]


def test_ring_strap_goes_right_past_a_net_on_the_left():
    (box,) = strapped(["left"])
    print(f"strap {box}")
    assert box[0] <= 1000 and box[2] > 4000


def test_ring_strap_with_both_sides_taken_fails():
    with pytest.raises(LayoutError, match="reaches the ring"):
        strapped(["left", "right"])


# Pairs kept apart

def apart_row(order):
    cell = Cell("apart")
    row = primitives.pair_row(cell, ("MA", "MB"), "sg13_hv_nmos", 1000, 500, (("DA", "GA", "S"), ("DB", "GB", "S")), 4, "VSS", "VSS",
                              body="BULK", diffusion_tracks=order)
    cell.rows.append(row)
    return compile_cell(cell), row


def test_apart_pair_keeps_each_net_on_its_side():
    cell, row = apart_row(["S", Apart("DA", "DB")])
    lines = sorted({(y, left, right, over) for y, left, right, over in row.plan.lines["diffusion"] if "DA" in (left, right)})
    print(f"lines of the pair: {lines}")
    assert [(left, right, over) for _, left, right, over in lines] in ([("DB", "DA", None), ("DA", "DB", None)],
                                                                      [("DA", "DB", None), ("DB", "DA", None)])
    middle = (row.plan.activ_box[0] + row.plan.activ_box[2]) / 2
    for wire in cell.wires:
        if wire.layer == "Metal2" and wire.net in ("DA", "DB"):
            assert wire.box[2] < middle or wire.box[0] > middle, wire
    assert not [wire for wire in cell.wires if wire.layer in ("Metal3", "Via2") and wire.net in ("DA", "DB")]


def test_crossing_pair_climbs_at_the_axis():
    cell, row = apart_row(["S", "VSS", ("DA", "DB"), "VSS"])
    assert [wire for wire in cell.wires if wire.layer == "Metal3" and wire.net in ("DA", "DB")]


def test_apart_pair_that_the_reflection_does_not_swap_is_refused():
    cell = Cell("unswapped")
    cell.add_device(Device("MA", "sg13_hv_nmos", 1000, 500, d="DA", g="G", s="S", b="VSS"))
    cell.add_device(Device("MB", "sg13_hv_nmos", 1000, 500, d="DB", g="G", s="S", b="VSS"))
    fingers = [Finger("MA", "G", "S", "DA"), Finger("MA", "G", "DA", "S"), Finger("MB", "G", "S", "DB"), Finger("MB", "G", "DB", "S"),
               Finger("MA", "G", "S", "DA"), Finger("MA", "G", "DA", "S")]
    cell.rows.append(Row(fingers, diffusion_tracks=[Apart("DA", "DB")]))
    with pytest.raises(LayoutError, match="does not swap"):
        compile_cell(cell)
