# Primitive tests: sequences, device tables and the logic of the gates

import itertools

import klayout.db as db
import pytest

from pawtile import patterns, primitives, rules
from pawtile.cell import Cell, Device, Finger, LayoutError, Row
from pawtile.compiler import compile_cell, stack
from pawtile.tiler import write_gds


def sequence_of(cell, row=0):
    """The row's fingers as letters: A and B for the matched pair in order, D for a dummy."""
    first, second = cell.matched[0]
    letters = {first: "A", second: "B"}
    return "".join("D" if cell.devices[finger.device].dummy else letters.get(finger.device, "?")
                   for finger in cell.rows[row].fingers)


# Centred sequences

@pytest.mark.parametrize("units, expected", [
    ((1, 8), "BBBBABBBB"),
    ((2, 2), "ABBA"),
    ((2, 4), "ABBBBA"),
    ((4, 4), "ABABBABA"),
    ((3, 4), "ABBABBA"),
])
def test_centred_sequence(units, expected):
    sequence = "".join(patterns.centred(*units))
    assert sequence == expected
    assert sequence == sequence[::-1]


@pytest.mark.parametrize("units", [(1, 3), (3, 1), (0, 2), (2, 0)])
def test_centred_sequence_refuses(units):
    with pytest.raises(LayoutError):
        patterns.centred(*units)


# Input pair finger counts

@pytest.mark.parametrize("fingers, pattern, expected", [
    (4, patterns.abba, "DAABBBBAAD"),
    (8, patterns.abba, "DAABBBBAAAABBBBAAD"),
    (12, patterns.abba, "D" + "AABBBBAA" * 3 + "D"),
    (8, patterns.swapped, "DAABBBBAABBAAAABBD"),
    (16, patterns.swapped, "DAABBBBAAAABBBBAABBAAAABBBBAAAABBD"),
])
def test_pair_counts_drawn(fingers, pattern, expected):
    cell = primitives.cc_pair(width=1200 * fingers, fingers=fingers, pattern=pattern)
    print(f"{fingers} fingers: {sequence_of(cell)}")
    assert sequence_of(cell) == expected
    assert cell.devices["MA"].fingers == cell.devices["MB"].fingers == fingers


# Mirror

@pytest.mark.parametrize("model", ["sg13_hv_pmos", "sg13_hv_nmos"])
def test_mirror_one_to_eight(model):
    cell = primitives.mirror("m", model, 2000, 2000, (1, 8))

    # Units of two fingers: D AA BB.. one dummy finger at each end
    assert sequence_of(cell) == "D" + "BB" * 4 + "AA" + "BB" * 4 + "D"
    devices = cell.devices
    assert devices["MA"].fingers == 2 and devices["MB"].fingers == 16
    assert (devices["MA"].d, devices["MA"].g, devices["MA"].s) == ("IN", "IN", "S")
    assert (devices["MB"].d, devices["MB"].g, devices["MB"].s) == ("OUT", "IN", "S")
    dummies = [device for device in devices.values() if device.dummy]
    assert len(dummies) == 2
    assert all(device.g == device.d == device.s == "S" for device in dummies)
    assert {device.b for device in devices.values()} == {"BULK"}
    assert sorted(cell.labelled()) == ["IN", "OUT", "S"]


def test_mirror_in_two_rows_reflects_the_lower_row():
    cell = primitives.mirror("m", "sg13_hv_pmos", 2000, 2000, (1, 8), rows=2)

    # One finger of each unit in each row, a break after the diode, and the upper row reflected
    assert [sequence_of(cell, row) for row in (0, 1)] == ["DBBBBABBBBD", "DBBBBABBBBD"]
    assert [len(row.plan.segments) for row in cell.rows] == [2, 2]
    lower, upper = (row.fingers for row in cell.rows)
    assert [(finger.device, finger.right, finger.left) for finger in reversed(lower)] == [(finger.device, finger.left, finger.right) for finger in upper]
    devices = cell.devices
    assert devices["MA"].fingers == 2 and devices["MB"].fingers == 16
    assert len([device for device in devices.values() if device.dummy]) == 2
    assert sorted(cell.labelled()) == ["IN", "OUT", "S"]


@pytest.mark.parametrize("rows", [0, 3])
def test_mirror_in_other_row_counts_is_refused(rows):
    with pytest.raises(LayoutError, match="one or two rows"):
        primitives.mirror("m", "sg13_hv_pmos", 2000, 2000, (1, 8), rows=rows)


def test_mirror_in_two_rows_is_half_as_long():
    one, two = (primitives.extent(primitives.mirror("m", "sg13_hv_pmos", 2000, 2000, (1, 8), rows=rows)) for rows in (1, 2))
    ratio = (two[2] - two[0]) / (one[2] - one[0])
    print(f"two rows are {ratio:.3f} of one row's length")
    assert ratio < 0.6


def test_mirror_two_to_two_is_abba():
    cell = primitives.mirror("m", "sg13_hv_nmos", 2000, 2000, (2, 2))
    assert sequence_of(cell) == "DAABBBBAAD"


def test_mirror_with_both_counts_odd_is_refused():
    with pytest.raises(LayoutError, match="both odd"):
        primitives.mirror("m", "sg13_hv_pmos", 2000, 2000, (1, 3))


# Latch

LATCH = {
    # device: (model polarity, drain, gate, source)
    "MT": ("n", "LT", "CK", "VSS"),
    "MIA": ("n", "DIP", "INP", "LT"), "MIB": ("n", "DIN", "INN", "LT"),
    "MNA": ("n", "LP", "LN", "DIP"), "MNB": ("n", "LN", "LP", "DIN"),
    "MPA": ("p", "LP", "LN", "VDD"), "MPB": ("p", "LN", "LP", "VDD"),
    "MR1": ("p", "LP", "CK", "VDD"), "MR2": ("p", "LN", "CK", "VDD"),
    "MR3": ("p", "DIP", "CK", "VDD"), "MR4": ("p", "DIN", "CK", "VDD"),
}


def test_latch_devices():
    cell = primitives.latch()
    found = {name: (rules.MODELS[device.model][1], device.d, device.g, device.s)
             for name, device in cell.devices.items() if not device.dummy}
    assert found == LATCH
    for name, device in cell.devices.items():
        assert device.b == ("VPB" if rules.MODELS[device.model][1] == "p" else "VNB"), name

    # Three rows and three matched pairs, each swapped by its row's reflection. The NMOS pairs have a dummy at
    # each end, and the tail's fingers end the input row. The PMOS pair's row ends in the reset switches,
    # MR3 and MR1 on the left and their twins MR4 and MR2 on the right, at the pair's finger width.
    assert len(cell.rows) == 3
    assert sorted(map(tuple, cell.matched)) == [("MIA", "MIB"), ("MNA", "MNB"), ("MPA", "MPB")]
    for row, ends in ((0, "TT"), (1, "")):
        letters = "".join("D" if cell.devices[finger.device].dummy else finger.device[-1] for finger in cell.rows[row].fingers)
        print(f"row {row}: {letters}")
        assert letters == ends + "DAABBBBAABBAAAABBD" + ends
    names = [finger.device for finger in cell.rows[2].fingers]
    print(f"row 2: {' '.join(names)}")
    assert names == ["MR3"] * 2 + ["MR1"] * 4 + [f"MP{letter}" for letter in "AABBBBAABBAAAABB"] + ["MR2"] * 4 + ["MR4"] * 2
    for index in (1, 2, 3, 4):
        device = cell.devices[f"MR{index}"]
        assert (device.w, device.l) == (500, 400)
    assert cell.devices["MR1"].fingers == 4 and cell.devices["MR3"].fingers == 2


def test_latch_switches_keep_their_size():
    """A reset switch of 2 fingers of 1 um is drawn as 4 of 0.5 um, so its width in the netlist stays 2 um."""
    cell = primitives.latch()
    widths = {name: cell.devices[name].w * cell.devices[name].fingers for name in ("MR1", "MR2", "MR3", "MR4")}
    assert widths == {"MR1": 2000, "MR2": 2000, "MR3": 1000, "MR4": 1000}


def test_latch_switch_width_must_divide():
    with pytest.raises(LayoutError, match="cannot be drawn in fingers of"):
        primitives.latch(reset=(750, 400))


def test_latch_dummies_are_off():
    cell = primitives.latch()
    for device in cell.devices.values():
        if device.dummy:
            off = "VDD" if rules.MODELS[device.model][1] == "p" else "VSS"
            assert device.g == off, device


# Transmission gate

def test_tgate_devices():
    cell = primitives.tgate(fingers=4)
    assert {name: (device.d, device.g, device.s, device.fingers) for name, device in cell.devices.items()} == {
        "MN": ("B", "EN", "A", 4), "MP": ("B", "ENB", "A", 4)}
    for row in cell.rows:
        assert row.fingers[0].left == "A" and row.fingers[-1].right == "A"


@pytest.mark.parametrize("fingers", [1, 3])
def test_tgate_odd_fingers_are_refused(fingers):
    with pytest.raises(LayoutError, match="odd"):
        primitives.tgate(fingers=fingers)


# Logic, judged at switch level from the device table

def levels(cell, inputs):
    """The level of every net that a conducting path joins to VDD or VSS, with inputs held.

    An NMOS conducts with its gate at 1 and a PMOS with its gate at 0. A net reached from both
    supplies is a fight, which the caller sees as the level 'X'.
    """
    held = {"VDD": 1, "VSS": 0, **inputs}
    found = {}
    for supply in ("VDD", "VSS"):
        reached, frontier = {supply}, [supply]
        while frontier:
            net = frontier.pop()
            for device in cell.devices.values():
                polarity = rules.MODELS[device.model][1]
                gate = held.get(device.g)
                if gate is None or gate != (1 if polarity == "n" else 0):
                    continue
                for here, there in ((device.d, device.s), (device.s, device.d)):
                    if here == net and there not in reached and there not in inputs:
                        reached.add(there)
                        frontier.append(there)
        for net in reached:
            found[net] = "X" if net in found and found[net] != held[supply] else held[supply]
    return found


@pytest.mark.parametrize("maker, function", [
    (primitives.inv, lambda a: 1 - a),
    (primitives.nand2, lambda a, b: 1 - (a & b)),
    (primitives.nor2, lambda a, b: 1 - (a | b)),
])
def test_logic_truth_table(maker, function):
    cell = maker()
    names = ["A", "B"][:function.__code__.co_argcount]
    for values in itertools.product((0, 1), repeat=len(names)):
        found = levels(cell, dict(zip(names, values)))
        assert found.get("Y") == function(*values), (values, found.get("Y"))


def test_logic_is_thick_oxide():
    for maker in (primitives.inv, primitives.nand2, primitives.nor2, primitives.starved):
        assert {device.model for device in maker().devices.values()} == {"sg13_hv_nmos", "sg13_hv_pmos"}


def test_starved_inverts_when_biased_and_floats_when_not():
    cell = primitives.starved()
    for a in (0, 1):
        assert levels(cell, {"A": a, "VBN": 1, "VBP": 0}).get("Y") == 1 - a

    # With both bias devices off, nothing drives Y: the current comes only through the bias inputs
    for a in (0, 1):
        assert "Y" not in levels(cell, {"A": a, "VBN": 0, "VBP": 1})


def test_switch_level_model_sees_a_fight():
    """The model itself: a cell with Y pulled both ways reads X, in either device order."""
    for order in ((0, 1), (1, 0)):
        cell = Cell("fight")
        devices = [Device("MN", "sg13_hv_nmos", 1000, 450, d="Y", g="A", s="VSS", b="VSS"),
                   Device("MP", "sg13_hv_pmos", 1000, 450, d="Y", g="B", s="VDD", b="VDD")]
        for index in order:
            cell.add_device(devices[index])
        assert levels(cell, {"A": 1, "B": 0})["Y"] == "X"


# Wells: the kit's LVS deck compares cell by cell, so a primitive's own layout must join its body net

def own_shapes(cell, tmp_path, layer):
    """The merged polygons on layer that the cell draws itself, without what it places."""
    path = tmp_path / f"{cell.name}.gds"
    write_gds(cell, path)
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell(cell.name)
    return db.Region(top.shapes(layout.layer(*rules.LAYERS[layer]))).merged()


def own_wells(cell, tmp_path):
    return own_shapes(cell, tmp_path, "NWell").count()


def mirror_in_two_rows():
    return primitives.mirror("m", "sg13_hv_pmos", 2000, 2000, (1, 8), rows=2)


@pytest.mark.parametrize("maker", [primitives.latch, primitives.starved, primitives.inv, primitives.nand2,
                                   primitives.nor2, primitives.tgate, primitives.delay, mirror_in_two_rows])
def test_pmos_rows_share_one_well(tmp_path, maker):
    assert own_wells(maker(), tmp_path) == 1


def test_two_pmos_rows_without_joined_wells_draw_two(tmp_path, monkeypatch):
    """The test above can see two wells: two PMOS rows held more than NW.b apart by shield lines, with the join
    replaced by nothing for this test only, and with it."""
    def apart(join):
        cell = Cell("apart")
        for name in ("MA", "MB"):
            cell.add_device(Device(name, "sg13_hv_pmos", 1000, 450, d=f"D{name[-1]}", g="G", s="VDD", b="VPB"))
        shields = ["G"] + ["VDD"] * 6
        rows = [Row([Finger("MA", "G", "VDD", "DA")], gate_tracks=shields), Row([Finger("MB", "G", "VDD", "DB")], diffusion_tracks=["VDD"] * 6)]
        stack(cell, rows)
        compile_cell(cell)
        if join:
            primitives.join_wells(cell)
        return cell

    assert own_wells(apart(True), tmp_path) == 1
    monkeypatch.setattr(primitives, "join_wells", lambda cell: [])
    assert own_wells(apart(False), tmp_path) == 2


# Oxide: two rows may lie closer than TGO.e, so a primitive of several rows draws one ThickGateOx over all

@pytest.mark.parametrize("maker", [primitives.latch, primitives.starved, primitives.inv, primitives.nand2, primitives.nor2,
                                   primitives.tgate, primitives.delay, mirror_in_two_rows])
def test_rows_share_one_oxide(tmp_path, maker):
    oxide = own_shapes(maker(), tmp_path, "ThickGateOx")
    print(f"{maker.__name__}: {oxide.count()} ThickGateOx polygon(s)")
    assert oxide.count() == 1
    assert oxide.space_check(rules.value("TGO.e")).is_empty()
