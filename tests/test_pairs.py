# Swapped rows, crossovers and declared pairs

import json

import klayout.db as db
import pytest

from pawtile import compiler, description, patterns, primitives, rules, testcells
from pawtile.cell import Cell, Device, Finger, LayoutError, Row, validate
from pawtile.description import DescriptionError
from pawtile.router import Router
from pawtile.sizes import TRACK, TRACK_END, TRACK_PITCH
from tests.cases import pair_cases as cases


def centroid(sequence, label):
    places = [index for index, one in enumerate(sequence) if one == label]
    return sum(places) / len(places)


# Draw the pattern

@pytest.mark.parametrize("units, expected", [(4, "ABBABAAB"), (8, "ABBAABBABAABBAAB"), (12, "ABBAABBAABBABAABBAABBAAB")])
def test_swapped_keeps_the_centroid_and_swaps_under_reflection(units, expected):
    sequence = patterns.swapped(units, units)
    print(f"{units} units: {''.join(sequence)}, centroids {centroid(sequence, 'A')} and {centroid(sequence, 'B')}")
    assert "".join(sequence) == expected
    assert centroid(sequence, "A") == centroid(sequence, "B")
    assert patterns.swaps(sequence) and patterns.swaps(patterns.with_dummies(sequence))


@pytest.mark.parametrize("units_a, units_b, message", [
    (2, 2, "multiple of 4 units of each device, got 2"), (3, 3, "multiple of 4 units of each device, got 3"),
    (6, 6, "multiple of 4 units of each device, got 6"), (4, 8, "equal units of A and B, got 4 and 8"),
    (8, 4, "equal units of A and B, got 8 and 4"),
])
def test_swapped_refuses_counts_that_cannot_form_it(units_a, units_b, message):
    with pytest.raises(LayoutError, match=message):
        patterns.swapped(units_a, units_b)


def test_abba_maps_each_device_onto_itself():
    assert not patterns.swaps(patterns.abba(2, 2))
    assert not patterns.swaps(patterns.abba(4, 4))


def test_cc_pair_refuses_a_count_that_its_pattern_cannot_draw():
    with pytest.raises(LayoutError, match=r"cc_pair: 4 fingers per device cannot be drawn in this pattern.*ABBABAAB"):
        primitives.cc_pair(fingers=4)
    with pytest.raises(LayoutError, match=r"cc_pair: 12 fingers per device cannot be drawn in this pattern"):
        primitives.cc_pair(fingers=12, width=12000)


# Swap the lines at the axis

def test_pair_lines_swap_at_the_axis():
    cell = cases.swapped_row()
    plan = cell.rows[0].plan
    for side, lines in plan.lines.items():
        print(side, [(y, left, right, over) for y, left, right, over in lines])
    gates = [line[1:] for line in plan.lines["gate"]]
    assert gates == [("VSS", "VSS", None), ("GA", "GB", "GB"), ("GB", "GA", None), ("VSS", "VSS", None)]
    diffusions = [line[1:] for line in plan.lines["diffusion"]]
    assert diffusions == [("S", "S", None), ("DA", "DB", "DB"), ("DB", "DA", None), ("S", "S", None)]


def test_pair_on_one_side_each_shares_a_line():
    plan = cases.one_side_each().rows[0].plan
    print(plan.lines)
    assert [line[1:] for line in plan.lines["gate"]] == [("GA", "GB", None)]
    assert [line[1:] for line in plan.lines["diffusion"]] == [("S", "S", None), ("DA", "DB", None)]


@pytest.mark.parametrize("make, message", [
    (cases.abba_named_as_pair, "reflecting the row about its middle does not swap the gate terminals of GA and GB"),
    (cases.pair_of_unknown_net, "the pair DA, DX has no diffusion terminal of DX in the row"),
])
def test_pair_lines_refused(make, message):
    with pytest.raises(LayoutError, match=message):
        make()


def test_shield_without_straps_spans_the_row():
    cell = cases.swapped_row("gate_shield", diffusion_tracks=["S", "VSS", ("DA", "DB"), "VSS"])
    plan = cell.rows[0].plan
    straps = [x for x, _ in plan.straps]
    lines = {y for y, *_ in plan.lines["diffusion"]}
    shields = [wire.box for wire in cell.wires if wire.net == "VSS" and wire.layer == "Metal2" and wire.box[1] + TRACK // 2 in lines]
    print(f"straps from {min(straps)} to {max(straps)}, diffusion shields {shields}")
    assert len(shields) == 2
    assert all((box[0], box[2]) == (min(straps) - TRACK_END, max(straps) + TRACK_END) for box in shields)


def test_crossover_jogs_one_net_and_lifts_the_other():
    cell = cases.swapped_row()
    plan = cell.rows[0].plan
    middle = compiler.axis2(plan)
    (near, *_), (far, *_) = plan.lines["diffusion"][1:3]
    jogs = [wire.box for wire in cell.wires if wire.layer == "Metal2" and wire.box[3] - wire.box[1] == TRACK_PITCH + TRACK]
    lifted = {wire.net for wire in cell.wires if wire.layer == "Metal3" and wire.box[1] <= far <= wire.box[3] and wire.net != "S"}
    print(f"axis {middle / 2}, jogs {jogs}, Metal3 nets at the far line {lifted}")
    assert {wire.net for wire in cell.wires if wire.box in jogs} == {"DA", "GA"}
    assert "DB" in lifted
    # Bring the near pieces to the least Metal2 space either side of the axis
    da = [wire.box for wire in cell.wires if wire.layer == "Metal2" and wire.net == "DA" and wire.box[1] + TRACK // 2 == near]
    db_ = [wire.box for wire in cell.wires if wire.layer == "Metal2" and wire.net == "DB" and wire.box[1] + TRACK // 2 == near]
    assert min(box[0] for box in db_) - max(box[2] for box in da) == rules.value("Mn.b")


def test_crossover_covers_its_shield_lines():
    cell = cases.swapped_row()
    plan = cell.rows[0].plan
    middle = compiler.axis2(plan)
    (near_shield, *_), (near, *_), (far, *_), (far_shield, *_) = plan.lines["diffusion"]
    covers = {(wire.box[1] + wire.box[3]) // 2: wire.box for wire in cell.wires if wire.layer == "Metal3" and wire.net == "S"}
    print(f"covers {covers}")
    assert set(covers) == {near_shield, far_shield}
    for box in covers.values():
        assert box[0] + box[2] == middle
    least = -(-rules.value("Mn.d") // TRACK)
    assert covers[far_shield][2] - covers[far_shield][0] in (least, least + rules.GRID)
    assert covers[near_shield][2] - covers[near_shield][0] > 2 * (TRACK_PITCH + TRACK_END)


def test_crossover_without_room_is_refused():
    cell = Cell("tight")
    xs = {("diffusion", "DA", 0): [-2000, -300], ("diffusion", "DB", -600): [-2000, -500], ("diffusion", "DA", -600): [600],
          ("diffusion", "DB", 0): [300, 2000]}
    spans = {key: (min(value) - TRACK_END, max(value) + TRACK_END) for key, value in xs.items()}
    with pytest.raises(LayoutError, match="tight: the diffusion tracks of DA and DB leave no room for a crossover at the axis"):
        compiler.crossover(cell, "diffusion", "DA", "DB", 0, -600, xs, spans, 0, "DB", [], {})


@pytest.mark.parametrize("span", [(-500, 3000), (-3000, 500)])
def test_cover_longer_than_its_shield_line_is_refused(span):
    cell = Cell("short_shield")
    with pytest.raises(LayoutError, match="short_shield: the shield line of VSS at y = 600 is shorter than the crossover cover"):
        compiler.draw_cover(cell, "diffusion", "VSS", 600, [(-1000, 1000)], {("diffusion", "VSS", 600): span}, 0)


def test_cover_within_its_shield_line_is_drawn():
    cell = Cell("long_shield")
    compiler.draw_cover(cell, "diffusion", "VSS", 600, [(-1000, 1000)], {("diffusion", "VSS", 600): (-1000, 1000)}, 0)
    assert [wire.layer for wire in cell.wires] == ["Metal3", "Via2", "Via2"]


# Mirror each net onto its partner

def mirrored_difference(cell, images, axis2, window):
    """Drawn area of each net that its partner's reflection does not cover, outside window of the axis."""
    regions = {}
    for wire in cell.wires:
        regions.setdefault((wire.layer, wire.net), db.Region()).insert(db.Box(*wire.box))
    outside = db.Region(db.Box(-10 ** 7, -10 ** 7, 10 ** 7, 10 ** 7)) - db.Region(db.Box((axis2 - window) // 2, -10 ** 7, (axis2 + window) // 2, 10 ** 7))
    found = {}
    for (layer, net), region in regions.items():
        image = regions.get((layer, images.get(net, net)), db.Region())
        reflected = region.transformed(db.Trans(db.Trans.M90)).moved(axis2, 0)
        left = ((reflected ^ image) & outside).merged()
        if not left.is_empty():
            found[layer, net] = left.area()
    return found


@pytest.mark.parametrize("make", [primitives.latch, primitives.cc_pair, lambda: testcells.crossover_test().instances[0].cell])
def test_reflection_maps_each_net_onto_its_partner_outside_the_crossovers(make):
    cell = make()
    axis2 = compiler.axis2(cell.rows[0].plan)
    assert {compiler.axis2(row.plan) for row in cell.rows} == {axis2}
    # Reach past the far end of a crossover's landing Metal3, which lies 4 endcaps and 1.5 spaces from the axis
    window = 2 * (4 * TRACK_END + 3 * rules.value("Mn.b") // 2) + 2 * rules.GRID
    found = mirrored_difference(cell, cell.images, axis2, window)
    print(f"{cell.name}: outside {window / 2} nm of the axis, unmatched {found}")
    assert not found
    inside = mirrored_difference(cell, cell.images, axis2, 0)
    assert inside, "the crossovers break the reflection, so a window of 0 must leave something"


# Declare pairs

def test_latch_declares_its_pairs():
    latch = primitives.latch()
    print(latch.pairs, latch.images, latch.supplies)
    assert latch.pairs == [("DIP", "DIN", "latch_node"), ("LP", "LN", "latch_node"), ("INP", "INN", "latch_input")]
    for first, second, _ in latch.pairs:
        assert latch.images[first] == second and latch.images[second] == first


def test_pairs_reach_the_test_cell_on_its_nets():
    found = description.describe(testcells.latch_test())
    print(json.dumps({key: found[key] for key in ("pairs", "map", "supplies")}))
    assert [(pair["first"], pair["second"], pair["kind"]) for pair in found["pairs"]] == [
        ("DIP", "DIN", "latch_node"), ("LP", "LN", "latch_node"), ("INP", "INN", "latch_input")]
    assert found["map"] == {"DIP": "DIN", "DIN": "DIP", "LP": "LN", "LN": "LP", "INP": "INN", "INN": "INP"}
    assert found["supplies"] == ["VDD", "VSS"]


def test_abba_pair_declares_nothing():
    pair = primitives.cc_pair(fingers=4, pattern=patterns.abba)
    assert not pair.pairs and not pair.images


def test_pair_on_an_inner_net_cannot_be_described():
    top = Cell("inner_top")
    child = cases.swapped_row()
    child.pairs.append(("S", "S", "gate"))
    primitives.place(top, child, nets={"S": "S", "DA": "DA", "DB": "DB", "GA": "GA", "GB": "GB", "VSS": "VSS", "BULK": "VSS"})
    placed = top.instances[0]
    del placed.nets["S"]
    with pytest.raises(DescriptionError, match="inner_top: X1/S of swapped is no port there"):
        description.symmetry(top)


@pytest.mark.parametrize("declare, message", [
    (lambda cell: cell.pair("DA", "DX", "gate"), "the net map takes DA to DX, and the cell has no net DX"),
    (lambda cell: (cell.swap("DA", "DB"), cell.pairs.append(("DA", "GA", "gate"))), "the pair DA and GA is not swapped by the net map"),
    (lambda cell: cell.images.update({"DA": "DB"}), "the net map takes DA to DB but DB to None"),
    (lambda cell: cell.supplies.append("VXX"), "supply VXX is no net of the cell"),
])
def test_bad_declarations_are_refused(declare, message):
    cell = Cell("declared")
    cell.add_device(Device("MA", "sg13_hv_nmos", 1000, 500, d="DA", g="GA", s="S", b="VSS"))
    cell.add_device(Device("MB", "sg13_hv_nmos", 1000, 500, d="DB", g="GB", s="S", b="VSS"))
    cell.rows.append(Row([Finger("MA", "GA", "DA", "S"), Finger("MB", "GB", "S", "DB")]))
    declare(cell)
    with pytest.raises(LayoutError, match=message):
        validate(cell)


# Join the outer pieces

def test_outermost_pieces_of_a_pair():
    pair = primitives.cc_pair()
    router = Router(pair)
    plan = pair.rows[0].plan
    pairs = [(y, left) for y, left, right, _ in plan.lines["diffusion"] if {left, right} == {"DP", "DN"}]
    print(f"DP lines {sorted(router.tracks('DP'))}, pair lines {pairs}")
    assert sorted(router.tracks("DP")) == sorted(y for y, _ in pairs)
    assert sorted(router.outermost("DP", router.tracks("DP"), left=True)) == sorted(y for y, left in pairs if left == "DP")
    assert sorted(router.outermost("DN", router.tracks("DN"), left=False)) == sorted(y for y, left in pairs if left == "DP")
    assert sorted(router.outermost("DN", router.tracks("DN"), left=True)) == sorted(y for y, left in pairs if left == "DN")


@pytest.mark.parametrize("tail_fingers", [2, 3, 6])
def test_latch_refuses_a_tail_that_cannot_end_its_row(tail_fingers):
    with pytest.raises(LayoutError, match=f"{tail_fingers}"):
        primitives.latch(tail_fingers=tail_fingers)
