# Compiler, tiler and pattern tests

import klayout.db as db
import pytest

from pawtile import patterns, primitives, rules, testcells, tiler
from pawtile.cell import Device, LayoutError
from pawtile.netlister import write_netlist
from pawtile.tiler import layout_of, write_gds
from tests.cases import compiler_cases as cases

GRID = rules.GRID
PMOS, NMOS = "sg13_hv_pmos", "sg13_hv_nmos"


def rule(name):
    return rules.value(name)


def files_under(folder):
    return sorted(path.relative_to(folder).as_posix() for path in folder.rglob("*"))


# List bad descriptions, each with its id and the message it must raise
FAULTS = [
    ("abba_2_3", lambda: cases.pair(2, 3), r"ABBA needs equal units of A and B, got 2 and 3"),
    ("abba_3_2", lambda: cases.pair(3, 2), r"ABBA needs equal units of A and B, got 3 and 2"),
    ("cc_pair_2_fingers", lambda: primitives.cc_pair(fingers=2, width=2000), r"2 fingers per device cannot be drawn.*multiple of 4"),
    ("cc_pair_3_fingers", lambda: primitives.cc_pair(fingers=3, width=3000), r"3 fingers per device cannot be drawn.*multiple of 4"),
    ("cc_pair_6_fingers", lambda: primitives.cc_pair(fingers=6, width=6000), r"6 fingers per device cannot be drawn.*multiple of 4"),
    ("unit_of_3_fingers", lambda: cases.single(fingers_per_unit=3), r"even number of fingers.*got 3"),
    ("width_off_grid", lambda: cases.single(w=7002), r"finger width 7002 nm is off the 5 nm grid"),
    ("length_off_grid", lambda: cases.single(l=1003), r"finger length 1003 nm is off the 5 nm grid"),
    ("pmos_short", lambda: cases.single(model=PMOS, l=rule("Gat.a4") - GRID), r"length 395 nm is below the rule minimum 400 nm"),
    ("nmos_short", lambda: cases.single(model=NMOS, l=rule("Gat.a3") - GRID), r"length 445 nm is below the rule minimum 450 nm"),
    ("narrow", lambda: cases.single(w=rules.min_finger_width(NMOS) - GRID), r"finger width 295 nm is below 300 nm"),
    ("unknown_model", lambda: cases.single(model="nokit_nmos"), r"model nokit_nmos is not one of"),
    ("crossed_finger", cases.crossed_finger, r"finger nets .* differ from the device"),
    ("altered_width", lambda: cases.altered(w=7002), r"finger width 7002 nm is off the 5 nm grid"),
    ("altered_length", lambda: cases.altered(l=1003), r"finger length 1003 nm is off the 5 nm grid"),
    ("altered_short", lambda: cases.altered(l=rule("Gat.a3") - GRID), r"below the rule minimum"),
    ("altered_narrow", lambda: cases.altered(w=rules.min_finger_width(NMOS) - GRID), r"below 300 nm"),
    ("altered_model", lambda: cases.altered(model="nokit_nmos"), r"model nokit_nmos is not one of"),
    ("stray_wire", cases.stray_wire, r"net STRAY of a Metal2 wire is named by no port or device"),
    ("stray_ring", cases.stray_ring, r"net STRAY of a n\+ ring or tap is named by no port or device"),
    ("stray_tap", cases.stray_tap, r"net STRAY of a p\+ ring or tap is named by no port or device"),
    ("bare_tap", cases.bare_tap, r"net STRAY of a p\+ ring or tap is named by no port or device"),
    ("nested_fault", cases.nested_fault, r"nested_bad: net STRAY"),
    ("twins", cases.twins, r"two different cells are named twin"),
    ("uncompiled", cases.uncompiled, r"uncompiled is not compiled"),
    ("stale_width", lambda: cases.altered(w=2000), r"altered was changed after it was compiled"),
    ("stale_fingers", cases.fewer_fingers, r"fewer was changed after it was compiled"),
    ("compiled_twice", cases.compiled_twice, r"twice is compiled already"),
    ("ring_width_100", lambda: cases.ring_changed(width=100), r"a ring 100 nm wide holds no contact"),
    ("ring_width_0", lambda: cases.ring_changed(width=0), r"a ring 0 nm wide holds no contact"),
    ("ring_inverted", lambda: cases.ring_changed(hole=(3000, 0, 0, 3000)), r"hole \(3000, 0, 0, 3000\) is inverted"),
    ("ring_empty", lambda: cases.ring_changed(hole=(0, 0, 0, 3000)), r"hole \(0, 0, 0, 3000\) is inverted or narrower"),
    ("ring_kind_x", lambda: cases.ring_changed(kind="x"), r"a ring is p or n, not 'x'"),
    ("tap_kind_x", lambda: cases.tap_changed(kind="x"), r"a tap row is p or n, not 'x'"),
    ("ring_made_kind_x", lambda: primitives.ring("x_ring", "x", "VSS", (0, 0, 3000, 3000)), r"a ring is p or n, not 'x'"),
    ("ring_made_narrow", lambda: primitives.ring("thin_ring", "p", "VSS", (0, 0, 3000, 3000), 100), r"a ring 100 nm wide"),
    ("port_without_text", cases.port_without_text, r"port G is on GatPoly, which has no text layer"),
    ("matched_missing_device", cases.matched_missing_device, r"cc_pair: MX names device MX, which cc_pair lacks"),
    ("matched_missing_instance", cases.matched_missing_instance, r"XOTHER/MB names instance XOTHER, which matched_top lacks"),
    ("body_on_wired_net", cases.body_on_wired_net, r"body_on_vdd: the body net VDD is also wired in this cell"),
    ("instance_without_x", lambda: cases.instance_named("Y1"), r"instance name 'Y1' must begin with X"),
]

# These builders succeed, so the writer alone must refuse them.
LATE = {"crossed_finger", "altered_width", "altered_length", "altered_short", "altered_narrow", "altered_model",
        "stray_wire", "stray_ring", "stray_tap", "bare_tap", "nested_fault", "twins", "uncompiled", "stale_width",
        "stale_fingers", "ring_width_100", "ring_width_0", "ring_inverted", "ring_empty", "ring_kind_x", "tap_kind_x",
        "port_without_text", "matched_missing_device", "matched_missing_instance", "instance_without_x"}

fault_cases = pytest.mark.parametrize("build, message", [case[1:] for case in FAULTS], ids=[case[0] for case in FAULTS])


@fault_cases
def test_fault_writes_nothing(build, message, tmp_path):
    target = tmp_path / "gds" / "fault.gds"
    with pytest.raises(LayoutError, match=message) as raised:
        write_gds(build(), target)
    print(f"refused: {raised.value}")
    assert not target.exists()
    assert files_under(tmp_path) == []


@fault_cases
def test_fault_keeps_good_file(build, message, tmp_path):
    target = tmp_path / "fault.gds"
    write_gds(cases.single("good"), target)
    before = target.read_bytes()
    with pytest.raises(LayoutError, match=message):
        write_gds(build(), target)
    assert target.read_bytes() == before
    assert files_under(tmp_path) == ["fault.gds"]


@pytest.mark.parametrize("name", sorted(LATE))
def test_late_fault_passes_builder(name):
    build = {case[0]: case[1] for case in FAULTS}[name]
    build()


@pytest.mark.parametrize("view", ["spice", "cdl"])
@pytest.mark.parametrize("name", sorted(LATE))
def test_late_fault_writes_no_netlist(name, view, tmp_path):
    build, message = {case[0]: case[1:] for case in FAULTS}[name]
    target = tmp_path / f"fault.{view}"
    with pytest.raises(LayoutError, match=message) as raised:
        write_netlist(build(), target, view)
    print(f"{view} refused: {raised.value}")
    assert files_under(tmp_path) == []


def test_validation_precedes_drawing(monkeypatch, tmp_path):
    def draw(*arguments):
        raise AssertionError("drawing began before every cell was validated")

    monkeypatch.setattr(tiler, "draw_cell", draw)
    with pytest.raises(LayoutError, match="nested_bad"):
        write_gds(cases.nested_fault(), tmp_path / "nested.gds")
    assert files_under(tmp_path) == []


def test_failed_replace_keeps_good_file(monkeypatch, tmp_path):
    target = tmp_path / "good.gds"
    write_gds(cases.single("good"), target)
    before = target.read_bytes()

    def refuse(source, destination):
        raise OSError("disk full")

    monkeypatch.setattr(tiler.os, "replace", refuse)
    with pytest.raises(OSError, match="disk full"):
        write_gds(cases.single("other", w=2000), target)
    assert target.read_bytes() == before
    assert files_under(tmp_path) == ["good.gds"]


def test_unit_fingers_refuses_dummy_without_device():
    device = Device("M1", NMOS, 1000, 1000, d="D", g="G", s="S", b="VSS")
    with pytest.raises(LayoutError, match="no dummy device"):
        patterns.unit_fingers(["D", "A", "D"], {"A": device})


# Pass rule minimums exactly at the limit

def gate_lengths(cell):
    layout, top = layout_of(cell)
    poly = db.Region(top.begin_shapes_rec(layout.layer(*rules.LAYERS["GatPoly"])))
    return {polygon.bbox().width() for polygon in poly.each()}


@pytest.mark.parametrize("model, name", [(PMOS, "Gat.a4"), (NMOS, "Gat.a3")])
def test_length_at_minimum(model, name, tmp_path):
    length = rule(name)
    assert rules.min_length(model) == length
    cell = cases.single(model=model, l=length)
    write_gds(cell, tmp_path / "short.gds")
    assert (tmp_path / "short.gds").stat().st_size > 0
    assert gate_lengths(cell) == {length}


# Draw lengths that are odd multiples of the grid

@pytest.mark.parametrize("model, length", [(PMOS, 405), (PMOS, 1005), (NMOS, 455), (NMOS, 1005)])
def test_odd_grid_length_draws(model, length, tmp_path):
    cell = testcells.simple_row("odd", model, dict(d="D", g="G", s="S", b="VSS"), 2000, length, 2)
    write_gds(cell, tmp_path / "odd.gds")
    assert gate_lengths(cell) == {length}

    # Find each gate contact in its poly, off centre by half a grid step at most
    layout, top = layout_of(cell)
    poly = [polygon.bbox() for polygon in db.Region(top.begin_shapes_rec(layout.layer(*rules.LAYERS["GatPoly"]))).each()]
    contacts = [polygon.bbox() for polygon in db.Region(top.begin_shapes_rec(layout.layer(*rules.LAYERS["Cont"]))).each()]
    margins = []
    for gate in poly:
        inside = [contact for contact in contacts if gate.contains(contact.p1) and gate.contains(contact.p2)]
        assert len(inside) == 1
        margins.append((inside[0].left - gate.left, gate.right - inside[0].right))
    print(f"{model} l={length}: contact margins {margins}")
    assert len(margins) == 2
    for left, right in margins:
        assert min(left, right) >= rule("Cnt.d")
        assert abs(left - right) == length % (2 * GRID)

    # Mirror the contacts of the right half, so that the row stays its own mirror image
    assert margins[1] == margins[0][::-1]


def test_pmos_length_is_not_held_to_nmos_minimum():
    cases.single(model=PMOS, l=rule("Gat.a3") - GRID)


@pytest.mark.parametrize("model", [PMOS, NMOS])
def test_width_at_minimum(model, tmp_path):
    width = rules.min_finger_width(model)
    assert width == rule("Cnt.a") + 2 * rule("Cnt.c")
    cell = cases.single(model=model, w=width)
    write_gds(cell, tmp_path / "narrow.gds")
    layout, top = layout_of(cell)
    activ = db.Region(top.begin_shapes_rec(layout.layer(*rules.LAYERS["Activ"])))
    assert {polygon.bbox().height() for polygon in activ.each()} == {width}


# Share or break diffusion

def pitch(length):
    return length + 2 * rule("Cnt.f") + rule("Cnt.a")


def end_diffusion():
    return rule("Cnt.c") + rule("Cnt.a") + rule("Cnt.f")


def drawn(cell):
    """Merged Activ pieces and gate left edges as drawn."""
    layout, top = layout_of(cell)
    activ = db.Region(top.begin_shapes_rec(layout.layer(*rules.LAYERS["Activ"]))).merged()
    poly = db.Region(top.begin_shapes_rec(layout.layer(*rules.LAYERS["GatPoly"])))
    pieces = sorted((polygon.bbox().left, polygon.bbox().right) for polygon in activ.each())
    return pieces, sorted(polygon.bbox().left for polygon in poly.each())


def test_shared_drain():
    cell = cases.row("shared", [("M1", "S", "D"), ("M1", "D", "S")])
    plan = cell.rows[0].plan
    start = plan.x + end_diffusion()
    assert plan.gates == [start, start + pitch(plan.l)]
    assert plan.segments == [(plan.x, start + pitch(plan.l) + plan.l + end_diffusion())]
    assert drawn(cell) == (plan.segments, plan.gates)
    assert len(plan.straps) == 3


def test_break_between_unlike_nets():
    cell = cases.row("broken", [("MA", "SA", "DA"), ("MB", "SB", "DB")])
    plan = cell.rows[0].plan
    first, second = plan.gates
    assert first == plan.x + end_diffusion()
    assert second - (first + plan.l) == 2 * end_diffusion() + rule("Act.b")
    assert plan.segments == [(plan.x, first + plan.l + end_diffusion()),
                             (second - end_diffusion(), second + plan.l + end_diffusion())]
    assert plan.segments[1][0] - plan.segments[0][1] == rule("Act.b")
    assert drawn(cell) == (plan.segments, plan.gates)
    assert len(plan.straps) == 4


def test_share_then_break():
    fingers = [("MA", "S", "DA"), ("MA", "DA", "S"), ("MB", "S", "DB"), ("MB", "DB", "S"), ("MC", "X", "Y")]
    cell = cases.row("mixed", fingers, w=2000, l=500)
    plan = cell.rows[0].plan
    steps = [right - left for left, right in zip(plan.gates, plan.gates[1:])]
    assert steps == [pitch(500)] * 3 + [500 + 2 * end_diffusion() + rule("Act.b")]
    assert len(plan.segments) == 2
    assert drawn(cell) == (plan.segments, plan.gates)


@pytest.mark.parametrize("fingers, pattern, expected", [(4, patterns.abba, "DABBAD"), (8, patterns.swapped, "DABBABAABD")])
def test_pair_row_is_one_piece(fingers, pattern, expected):
    cell = primitives.cc_pair(fingers=fingers, pattern=pattern)
    plan = cell.rows[0].plan
    sequence = patterns.with_dummies(pattern(fingers // 2, fingers // 2))
    print(f"{''.join(sequence)}: {len(plan.gates)} gates, {len(plan.segments)} Activ piece")
    assert sequence == list(expected)
    assert len(plan.gates) == 2 * fingers + 2
    assert len(plan.segments) == 1
    assert {right - left for left, right in zip(plan.gates, plan.gates[1:])} == {pitch(plan.l)}
    assert plan.segments[0] == (plan.gates[0] - end_diffusion(), plan.gates[-1] + plan.l + end_diffusion())
    assert drawn(cell) == (plan.segments, plan.gates)


# Build the patterns

def test_abba():
    assert patterns.abba(2, 2) == list("ABBA")
    assert patterns.abba(4, 4) == list("ABBAABBA")


def test_abba_needs_even_units():
    with pytest.raises(LayoutError, match="multiple of 2 units"):
        patterns.abba(3, 3)


def test_interleave():
    assert patterns.interleave(2, 2) == list("ABAB")
    with pytest.raises(LayoutError, match="equal units"):
        patterns.interleave(2, 3)


def test_with_dummies():
    assert patterns.with_dummies(list("ABBA")) == list("DABBAD")
    assert patterns.with_dummies(list("AB"), 2) == list("DDABDD")
    with pytest.raises(LayoutError, match="negative"):
        patterns.with_dummies(list("AB"), -1)


def test_unit_fingers_share_source():
    a = Device("MA", PMOS, 1000, 1000, d="DA", g="GA", s="S", b="VDD")
    b = Device("MB", PMOS, 1000, 1000, d="DB", g="GB", s="S", b="VDD")
    fingers, dummies = patterns.unit_fingers(list("ABBA"), {"A": a, "B": b})
    assert dummies == []
    assert [(finger.device, finger.left, finger.right) for finger in fingers[:4]] == [
        ("MA", "S", "DA"), ("MA", "DA", "S"), ("MB", "S", "DB"), ("MB", "DB", "S")]

    # Check that each unit has its drain in the middle and meets the next on the source
    for index in range(0, len(fingers), 2):
        left, right = fingers[index], fingers[index + 1]
        device = a if left.device == "MA" else b
        assert left.device == right.device
        assert left.right == right.left == device.d
        assert left.left == right.right == "S"
    for index in range(1, len(fingers) - 1, 2):
        assert fingers[index].right == fingers[index + 1].left == "S"


# Keep every drawn point on the grid

@pytest.mark.parametrize("name", list(testcells.TEST_CELLS))
def test_drawn_on_grid(name, tmp_path):
    target = tmp_path / f"{name}.gds"
    write_gds(testcells.TEST_CELLS[name](), target)
    layout = db.Layout()
    layout.read(str(target))
    off = []
    for cell in layout.each_cell():
        for index in layout.layer_indexes():
            for shape in cell.shapes(index).each():
                if shape.is_text():
                    points = [db.Point(shape.text.x, shape.text.y)]
                else:
                    points = list(shape.polygon.each_point_hull())
                off += [(cell.name, str(layout.get_info(index)), point.x, point.y)
                        for point in points if point.x % GRID or point.y % GRID]
        for instance in cell.each_inst():
            shift = instance.trans.disp
            if shift.x % GRID or shift.y % GRID:
                off.append((cell.name, "instance", shift.x, shift.y))
    print(f"{name}: {len(off)} points off the grid")
    assert off == []
