# Dense row tests

import klayout.db as db
import pytest

from pawtile import compiler, rules, sizes, testcells
from pawtile.cell import Cell, Device, Finger, LayoutError, Row
from pawtile.compiler import compile_cell, stack
from pawtile.router import drawn_wires
from pawtile.tiler import layout_of
from tests.cases.dense_cases import CASES

PENDING = "signoff/pending"


def inner_cell(name):
    """The routed cell that a dense test cell places between its tap rows."""
    return testcells.TEST_CELLS[name]().instances[0].cell


def rows_of(cell):
    """The rows of a cell, or of the cells that it places."""
    return cell.rows or [row for instance in cell.instances for row in instance.cell.rows]


# Check every case as drawn

@pytest.mark.parametrize("case", CASES, ids=[case.cell for case in CASES])
def test_lines_over_and_under_the_row(case):
    row = rows_of(inner_cell(case.cell))[0]
    bottom, top = row.plan.y, row.plan.y + row.plan.w
    ys = sorted({y for y, *_ in row.plan.lines["diffusion"]}, reverse=True)
    over = [y for y in ys if bottom <= y - sizes.TRACK // 2 and y + sizes.TRACK // 2 <= top]
    under = [y for y in ys if y + sizes.TRACK // 2 <= bottom]
    print(f"{case.cell}: Activ {bottom} to {top}, diffusion lines {ys}, {len(over)} over it and {len(under)} under it")
    assert (len(over), len(under)) == (case.over, case.under)


@pytest.mark.parametrize("case", [case for case in CASES if case.shared], ids=lambda case: case.cell)
def test_stacked_rows_share_their_lines(case):
    lower, upper = inner_cell(case.cell).rows
    gate = {net: y for y, net, *_ in lower.plan.lines["gate"]}
    diffusion = {net: y for y, net, *_ in upper.plan.lines["diffusion"]}
    print(f"{case.cell}: lower gate lines {gate}, upper diffusion lines {diffusion}")
    assert tuple(lower.shared_above) == case.shared
    assert all(gate[net] == diffusion[net] for net in case.shared)


@pytest.mark.parametrize("case", [case for case in CASES if case.spaces], ids=lambda case: case.cell)
def test_cuts_and_tracks_at_exactly_their_spaces(case):
    """Two Via1 cuts of different nets in one column, and their tracks on neighbouring lines."""
    wires = drawn_wires(testcells.TEST_CELLS[case.cell]())
    cuts = [wire for wire in wires if wire.layer == "Via1"]
    facing = [(low, high) for low in cuts for high in cuts if low.net != high.net and low.box[0] == high.box[0]
              and high.box[1] > low.box[3]]
    gaps = {high.box[1] - low.box[3] for low, high in facing}
    print(f"{case.cell}: cuts of different nets in one column, {len(facing)} pairs, gaps {sorted(gaps)}")
    via_rule, metal_rule = case.spaces
    assert min(gaps) == rules.value(via_rule)
    low, high = min(facing, key=lambda pair: pair[1].box[1] - pair[0].box[3])
    tracks = {net: [wire.box for wire in wires if wire.layer == "Metal2" and wire.net == net] for net in (low.net, high.net)}
    under = next(box for box in tracks[low.net] if box[1] < low.box[1] and low.box[3] < box[3])
    over = next(box for box in tracks[high.net] if box[1] < high.box[1] and high.box[3] < box[3])
    assert over[1] - under[3] == rules.value(metal_rule)


@pytest.mark.parametrize("case", [case for case in CASES if case.tool_fails], ids=lambda case: case.cell)
def test_tool_misses_are_pending(case):
    with open(PENDING) as handle:
        keys = {line.split()[0]: line for line in handle if line.strip() and not line.startswith("#")}
    for check in case.tool_fails:
        key = f"comparator:{check}:{case.cell}"
        assert key in keys, key
        assert keys[key].split(None, 1)[1].startswith("tool:")


def test_library_cells_keep_cuts_of_different_nets_apart():
    """Every test cell but the exact-space case keeps VIA_SPACE between Via1 cuts, and between Via2 cuts, of two nets."""
    for name, make in testcells.TEST_CELLS.items():
        if name == "dense_space_test" or name.startswith("edge_"):
            continue
        wires = drawn_wires(make())
        for layer in ("Via1", "Via2"):
            cuts = [wire for wire in wires if wire.layer == layer]
            for index, one in enumerate(cuts):
                for other in cuts[index + 1:]:
                    if one.net == other.net:
                        continue
                    dx = max(0, other.box[0] - one.box[2], one.box[0] - other.box[2])
                    dy = max(0, other.box[1] - one.box[3], one.box[1] - other.box[3])
                    assert dx >= sizes.VIA_SPACE or dy >= sizes.VIA_SPACE, (name, layer, one, other)


# Left-edge assignment

def straps_row(name, nets, length=450):
    """A compiled NMOS row with one device per (drain, source) pair, each of two fingers around its drain."""
    cell = Cell(name)
    fingers = []
    for index, (drain, source) in enumerate(nets):
        cell.add_device(Device(f"M{index}", "sg13_hv_nmos", 2000, length, d=drain, g="G", s=source, b="VSS"))
        fingers += [Finger(f"M{index}", "G", source, drain), Finger(f"M{index}", "G", drain, source)]
    cell.rows.append(Row(fingers))
    return compile_cell(cell)


def line_of(cell, net):
    return {y for y, left, right, _ in cell.rows[0].plan.lines["diffusion"] if net in (left, right)}


def test_nets_apart_share_a_line():
    cell = straps_row("apart", [("DA", "SA"), ("DB", "SB")])
    print({net: line_of(cell, net) for net in ("DA", "SA", "DB", "SB")})
    assert line_of(cell, "DA") == line_of(cell, "DB") != line_of(cell, "SA") == line_of(cell, "SB")
    assert len({y for y, *_ in cell.rows[0].plan.lines["diffusion"]}) == 2


def test_overlapping_nets_take_lines_of_their_own():
    drains = [("MA", "DA"), ("MB", "DB")]
    cell = testcells.nmos_row("overlap", [(device, drain, "G", "S") for device, drain in drains],
                              testcells.interleaved(drains, 4), 1000, 450)
    assert len({line_of(cell, net).pop() for net in ("S", "DA", "DB")}) == 3


def test_pack_at_exactly_the_metal_space():
    plan = compiler.RowPlan("n", "hv", 1000, 450, 0, 0)
    shortest = compiler.least_track(plan)
    first = shortest // 2 - sizes.TRACK_END
    ends = [(first, "A"), (first + shortest + rules.value("Mn.b"), "B")]
    assert compiler.pack(plan, ["A", "B"], ends) == [["A", "B"]]
    closer = [(first, "A"), (first + shortest + rules.value("Mn.b") - rules.GRID, "B")]
    assert compiler.pack(plan, ["A", "B"], closer) == [["A"], ["B"]]
    assert compiler.pack(plan, ["B", "A"], closer[::-1]) == [["A"], ["B"]]


# Shifts that keep the spaces

@pytest.mark.parametrize("dx, expected", [(-1000, [(-410, 410)]), (100, [(-385, 385)]), (210, [])])
def test_forbidden_shifts_of_two_tracks(dx, expected):
    """Two tracks of different nets, dx apart sideways (-1000 puts one over the other): the open ranges of the
    upper one's shift within Mn.b, the diagonal one from a hand sum, sqrt(210^2 - 100^2) rounded up to 185."""
    lower = (0, -100, 1000, 100)
    upper = (1000 + dx, -100, 2000 + dx, 100)
    assert compiler.forbidden(lower, upper, 210, False) == expected


def test_tracks_of_one_net_merge_only_on_one_line():
    box = (0, -100, 1000, 100)
    assert compiler.forbidden(box, box, 210, "line") == [(-410, 0), (0, 410)]
    assert compiler.forbidden(box, (0, -105, 1000, 105), 210, "line") == [(-415, 415)]


def test_straps_of_one_net_merge_wherever_they_touch():
    assert compiler.forbidden((0, 0, 210, 1000), (0, 0, 210, 500), 180, "strap") == [(-680, -500), (1000, 1180)]


@pytest.mark.parametrize("order", [1, -1])
def test_least_shift_clears_every_range(order):
    below = {"Metal2": [((0, 0, 1000, 200), "A"), ((0, 1000, 1000, 1200), "B")][::order]}
    shapes = {"Metal2": [((0, 0, 1000, 200), "C")]}
    shift = compiler.least_shift(below, shapes, 0)
    print(f"order {order}: shift {shift}")
    assert shift == 410
    assert compiler.least_shift(below, shapes, 600) == 1410


def test_least_shift_keeps_a_free_start():
    below = {"Metal2": [((0, 0, 1000, 200), "A")]}
    assert compiler.least_shift(below, {"Metal2": [((5000, 0, 6000, 200), "C")]}, 0) == 0


@pytest.mark.parametrize("lower, upper, count", [
    ([[(0, "A", "A", None)], [(0, "B", "B", None)]], [[(0, "C", "C", None)], [(0, "B", "B", None)]], 1),
    ([[(0, "A", "A", None)], [(0, "B", "B", None)]], [[(0, "B", "B", None)], [(0, "A", "A", None)]], 2),
    ([[(0, "A", "A", None)], [(0, "B", "B", None)]], [[(0, "B", "B", None)], [(0, "A", "A", None)], [(0, "C", "C", None)]], 0),
    ([[(0, "B", "B", None)], [(0, "A", "A", None)]], [[(0, "A", "A", None)], [(0, "B", "B", None)]], 2),
    ([[(0, "P", "N", "N")]], [[(0, "P", "N", "N")]], 0),
])
def test_shared_lines_match_from_the_outside_in(lower, upper, count):
    assert compiler.shared_lines(lower, upper) == count


def test_stack_shares_no_line_that_would_break_a_space():
    """Rows whose shared line would bring their Metal1 straps within M1.b of each other stack apart instead."""
    cell = Cell("apart_rows")
    cell.add_device(Device("MA", "sg13_hv_nmos", 1000, 450, d="X", g="A", s="S", b="VSS"))
    cell.add_device(Device("MB", "sg13_hv_nmos", 1000, 450, d="A", g="EN", s="T", b="VSS"))
    lower = Row([Finger("MA", "A", "S", "X")])
    upper = Row([Finger("MB", "EN", "T", "A")])
    stack(cell, [lower, upper])
    compile_cell(cell)
    gate = {net: y for y, net, *_ in lower.plan.lines["gate"]}
    diffusion = {net: y for y, net, *_ in upper.plan.lines["diffusion"]}
    print(f"lower gate lines {gate}, upper diffusion lines {diffusion}, shared {lower.shared_above}")
    assert lower.shared_above == [] and gate["A"] != diffusion["A"]


# Straps

def strap_boxes(cell, net):
    return [wire.box for wire in cell.wires if wire.layer == "Metal1" and wire.net == net]


def test_strap_ends_on_a_pad_past_its_contacts():
    cell = inner_cell("dense_channel_test")
    plan = cell.rows[0].plan
    lowest = min(y for y, *_ in plan.lines["diffusion"])
    pads = [box for box in strap_boxes(cell, plan.lines["diffusion"][-1][1]) if box[2] - box[0] == sizes.VIA_PAD]
    print(f"pads on the lowest line {lowest}: {pads}")
    assert pads and all(box[1] == lowest - sizes.PAD_END for box in pads)


def test_strap_within_its_contacts_needs_no_pad():
    cell = inner_cell("dense_fit_test")
    assert not [wire for wire in cell.wires if wire.layer == "Metal1" and wire.box[2] - wire.box[0] == sizes.VIA_PAD]


def test_every_strap_meets_the_least_metal1_area():
    for name in ("dense_narrow_test", "dense_channel_test"):
        layout, top = layout_of(inner_cell(name))
        metal = db.Region(top.begin_shapes_rec(layout.layer(*rules.LAYERS["Metal1"]))).merged()
        smallest = min(polygon.area() for polygon in metal.each())
        print(f"{name}: smallest Metal1 {smallest} nm2")
        assert smallest >= rules.value("M1.d")


def test_stacked_row_of_unknown_device_is_refused():
    cell = Cell("stray")
    with pytest.raises(LayoutError, match="names a device that the cell lacks"):
        stack(cell, [Row([Finger("MX", "G", "S", "D")])])
