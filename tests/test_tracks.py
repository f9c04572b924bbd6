# Track routing tests

import pytest

from pawtile import patterns, primitives
from pawtile.cell import Cell, Device, LayoutError, Row
from pawtile.compiler import compile_cell


def tracks(cell, net):
    return sorted((wire.box for wire in cell.wires if wire.layer == "Metal2" and wire.net == net), key=lambda box: box[1])


def vias_at(cell, net, y):
    return [wire.box for wire in cell.wires if wire.layer == "Via1" and wire.net == net and wire.box[1] < y < wire.box[3]]


def test_shield_tracks_on_both_sides_of_the_gates():
    pair = primitives.cc_pair(fingers=4, pattern=patterns.abba)
    supply, inputs = tracks(pair, "VDD"), tracks(pair, "INP") + tracks(pair, "INN")
    print(f"VDD tracks at y = {[box[1] for box in supply]}, gate tracks at y = {[box[1] for box in inputs]}")
    assert len(supply) == 2
    assert supply[0][3] < min(box[1] for box in inputs) and supply[1][1] > max(box[3] for box in inputs)


@pytest.mark.parametrize("net, straps", [("VDD", 2), ("TAIL", 7)])
def test_shield_straps_land_on_every_track_of_their_net(net, straps):
    pair = primitives.cc_pair(fingers=4, pattern=patterns.abba)
    found = tracks(pair, net)
    assert len(found) == 2
    for box in found:
        y = (box[1] + box[3]) // 2
        print(f"{net} track at y = {y}: {len(vias_at(pair, net, y))} vias")
        assert len(vias_at(pair, net, y)) == straps


@pytest.mark.parametrize("first, second", [("INP", "INN"), ("DP", "DN")])
def test_balanced_tracks_span_the_same_length(first, second):
    pair = primitives.cc_pair(fingers=4, pattern=patterns.abba)
    (one,), (other,) = tracks(pair, first), tracks(pair, second)
    assert (one[0], one[2]) == (other[0], other[2])


def test_balanced_names_a_net_that_the_row_lacks():
    cell = Cell("stray_balance")
    a = cell.add_device(Device("MA", "sg13_hv_pmos", 2000, 1000, d="DA", g="GA", s="S", b="VDD"))
    b = cell.add_device(Device("MB", "sg13_hv_pmos", 2000, 1000, d="DB", g="GB", s="S", b="VDD"))
    fingers, _ = patterns.unit_fingers(patterns.abba(2, 2), {"A": a, "B": b})
    cell.rows.append(Row(fingers, balanced=[["GA", "GC"]]))
    with pytest.raises(LayoutError, match="balanced tracks GA, GC"):
        compile_cell(cell)
