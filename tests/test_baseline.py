# Kit PCell baseline tests

import csv
import shutil

import klayout.db as db
import pytest

from pawtile import baseline, primitives, rules, testcells
from pawtile.baseline import BaselineError, Part
from tests.cases.baseline_cases import CASES, ladder, stacked

rule = rules.value
INV_N = Part("MN", "sg13_hv_nmos", 1000, 450, 1, False)
INV_P = Part("MP", "sg13_hv_pmos", 2000, 400, 1, False)


@pytest.fixture(scope="module")
def library():
    return baseline.pcell_library(baseline.kit_folder())


@pytest.fixture
def layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


# Read the primitives

def test_every_listed_primitive_is_found():
    cells = baseline.find_primitives(baseline.PRIMITIVES)
    assert [cell.name for cell in cells] == list(baseline.PRIMITIVES)
    for cell in cells:
        rows = baseline.parts_of(cell)
        print(f"{cell.name}: {[[(part.device, part.fingers) for part in row] for row in rows]}")
        assert sum(part.fingers for row in rows for part in row) == sum(len(row.fingers) for row in cell.rows)


def test_missing_primitive_fails():
    with pytest.raises(BaselineError, match="no test cell places no_such_primitive"):
        baseline.find_primitives(("inv", "no_such_primitive"), {"inv_test": testcells.inv_test})


def test_two_different_cells_of_one_name_fail():
    test_cells = {"first": primitives.inv, "second": lambda: primitives.inv(n_size=(2000, 450))}
    with pytest.raises(BaselineError, match="different cells named inv"):
        baseline.find_primitives(("inv",), test_cells)


def test_rows_are_read_from_the_description():
    cell = stacked("split", [[("MA", "sg13_hv_nmos", 1000, 450, 2), ("MB", "sg13_hv_nmos", 1000, 450, 1)],
                             [("MC", "sg13_hv_nmos", 1000, 450, 1)]])
    cell.rows[1].fingers.append(cell.rows[0].fingers[0])
    cell.devices["MB"].dummy = True
    rows = baseline.parts_of(cell)
    assert [[(part.device, part.fingers, part.dummy) for part in row] for row in rows] == [
        [("MA", 2, False), ("MB", 1, True)], [("MC", 1, False), ("MA", 1, False)]]


def test_unknown_model_and_device_fail():
    cell = stacked("odd", [[("MA", "sg13_hv_nmos", 1000, 450, 1)]])
    cell.devices["MA"].model = "nokit_nmos"
    with pytest.raises(BaselineError, match="no PCell for model nokit_nmos"):
        baseline.parts_of(cell)
    cell = stacked("odd", [[("MA", "sg13_hv_nmos", 1000, 450, 1)]])
    del cell.devices["MA"]
    with pytest.raises(BaselineError, match="which the cell lacks"):
        baseline.parts_of(cell)
    with pytest.raises(BaselineError, match="no row"):
        baseline.parts_of(stacked("empty", []))


# Read build/area.csv

def area_csv(folder, rows):
    path = folder / "area.csv"
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["cell", "kind", "width_um", "height_um", "area_um2"])
        writer.writerows(rows)
    return path


def test_drawn_sizes_are_read(tmp_path):
    path = area_csv(tmp_path, [["inv_test", "test cell", 8, 8, 64], ["inv", "primitive", 2.32, 6.2, 14.384]])
    assert baseline.read_drawn(path, ("inv",)) == {"inv": (2.32, 6.2, 14.384)}


def test_missing_or_garbled_area_csv_fails(tmp_path):
    with pytest.raises(BaselineError, match="cannot read"):
        baseline.read_drawn(tmp_path / "area.csv", ("inv",))
    path = area_csv(tmp_path, [["inv_test", "test cell", 8, 8, 64]])
    with pytest.raises(BaselineError, match="no primitive row for inv"):
        baseline.read_drawn(path, ("inv",))
    path = area_csv(tmp_path, [["inv_test", "test cell", 8, 8, 64], ["inv", "primitive", "wide", 6.2, 14.384]])
    with pytest.raises(BaselineError, match="line 3"):
        baseline.read_drawn(path, ("inv",))


def test_stale_area_csv_fails(tmp_path, capsys):
    area_csv(tmp_path, [["inv_test", "test cell", 8, 8, 64], ["inv", "primitive", 2.33, 6.2, 14.446]])
    assert baseline.main([str(tmp_path), "--primitive", "inv"]) == 1
    assert "run make layouts" in capsys.readouterr().out


def test_drawn_size_matches_the_build(built):
    sizes = baseline.read_drawn(built.parent / "area.csv", baseline.PRIMITIVES)
    for cell in baseline.find_primitives(baseline.PRIMITIVES):
        assert baseline.drawn_size(cell) == sizes[cell.name]


# Make the kit's PCells

def test_inv_nmos_matches_the_hand_sizes(library, layout):
    """One finger of 1/0.45 um: contact, Cnt.f and the gate across, TGO.a beyond the Activ, and Gat.c plus
    TGO.c beyond the finger's ends."""
    cell = baseline.make_pcell(layout, library, INV_N)
    box = cell.bbox()
    width = 2 * (rule("Cnt.c") + rule("Cnt.a") + rule("Cnt.f")) + INV_N.l + 2 * rule("TGO.a")
    height = INV_N.w + 2 * (rule("Gat.c") + rule("TGO.c"))
    print(f"nmosHV 1/0.45: {box.width()} x {box.height()} nm, by hand {width} x {height} nm")
    assert (width, height) == (1670, 2040)
    assert (box.width(), box.height()) == (width, height)


def test_inv_pmos_matches_the_hand_sizes(library, layout):
    """The PMOS's NWell (NW.c1 around the Activ) sets its box."""
    cell = baseline.make_pcell(layout, library, INV_P)
    box = cell.bbox()
    width = 2 * (rule("Cnt.c") + rule("Cnt.a") + rule("Cnt.f")) + INV_P.l + 2 * rule("NW.c1")
    height = INV_P.w + 2 * rule("NW.c1")
    print(f"pmosHV 2/0.4: {box.width()} x {box.height()} nm, by hand {width} x {height} nm")
    assert (box.width(), box.height()) == (width, height) == (2320, 3240)


def test_refused_parameters_fail(library, layout):
    """The kit returns an empty cell for no fingers, and pmosHV draws a width of its own for a negative one."""
    with pytest.raises(BaselineError, match="empty cell"):
        baseline.make_pcell(layout, library, Part("MP", "sg13_hv_pmos", 2000, 400, 0, False))
    with pytest.raises(BaselineError, match="drew 1 gates of 400 x "):
        baseline.make_pcell(layout, library, Part("MP", "sg13_hv_pmos", -2000, 400, 1, False))


def test_wrong_gate_count_and_empty_cells_fail(library, layout):
    cell = baseline.make_pcell(layout, library, Part("MN", "sg13_hv_nmos", 1000, 450, 2, False))
    with pytest.raises(BaselineError, match="drew 2 gates"):
        baseline.check_pcell(layout, cell, Part("MN", "sg13_hv_nmos", 1000, 450, 3, False))
    with pytest.raises(BaselineError, match="empty cell"):
        baseline.check_pcell(layout, layout.create_cell("empty"), INV_N)
    with pytest.raises(BaselineError, match="no cell"):
        baseline.check_pcell(layout, None, INV_N)


def test_missing_pcell_fails(library, layout, monkeypatch):
    monkeypatch.setitem(baseline.PCELLS, "sg13_hv_nmos", "nokit_nmos")
    with pytest.raises(BaselineError, match="has no PCell nokit_nmos"):
        baseline.make_pcell(layout, library, INV_N)


def test_missing_kit_fails(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(BaselineError, match="PDK_ROOT is not set"):
        baseline.kit_folder()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(BaselineError, match="no IHP SG13G2 kit"):
        baseline.kit_folder()


def test_missing_library_fails(tmp_path):
    with pytest.raises(BaselineError, match="no KLayout Python folder"):
        baseline.pcell_library(tmp_path, "nokit")
    with pytest.raises(BaselineError, match="registered no library nokit"):
        baseline.pcell_library(baseline.kit_folder(), "nokit")


def test_narrow_straps_get_metal1_up_to_m1d(library, layout):
    """A 0.16 um strap needs 562.5 nm of length for 0.09 um2, so 565 nm on the grid and 560 nm one step short."""
    part = Part("MN", "sg13_hv_nmos", 500, 450, 1, False)
    cell = baseline.make_pcell(layout, library, part)
    for short, length in ((False, 565), (True, 560)):
        added = baseline.additions(layout, cell, part, baseline.boxes_of(layout, cell), short)
        assert [name for name, _ in added] == ["Metal1", "Metal1"]
        for _, box in added:
            assert (box.width(), box.height()) == (160, length)
            assert (box.width() * box.height() >= rule("M1.d")) is not short
    wide = baseline.make_pcell(layout, library, INV_N)
    assert baseline.additions(layout, wide, INV_N, baseline.boxes_of(layout, wide)) == []


def without(layout, pcell, name):
    """A flat copy of pcell with every layer but name."""
    stripped = layout.create_cell("stripped")
    leave_out = layout.layer(*rules.LAYERS[name])
    for index in layout.layer_indexes():
        if index != leave_out:
            stripped.shapes(index).insert(pcell.begin_shapes_rec(index))
    return stripped


def test_missing_nwell_is_added(library, layout):
    pmos = baseline.make_pcell(layout, library, INV_P)
    stripped = without(layout, pmos, "NWell")
    boxes = baseline.boxes_of(layout, stripped)
    added = baseline.additions(layout, stripped, INV_P, boxes)
    assert added == [("NWell", boxes["Activ"].enlarged(rule("NW.c1"), rule("NW.c1")))]


# Set the gaps

def test_greatest_rule_sets_the_gap_in_either_order():
    inside = {"Activ": 0, "GatPoly": -340}
    beyond = {"Activ": 0, "GatPoly": 180}
    assert baseline.least_gap(inside, inside, ("n", "n")) == (rule("Act.b"), "Act.b")
    assert baseline.least_gap(inside, beyond, ("n", "n")) == (rule("Gat.d") + 180, "Gat.d")
    assert baseline.least_gap(beyond, inside, ("n", "n")) == (rule("Gat.d") + 180, "Gat.d")
    assert baseline.least_gap(beyond, beyond, ("n", "n")) == (rule("Gat.b") + 360, "Gat.b")


def test_well_rule_applies_from_the_pmos_side_in_either_order():
    pmos = {"Activ": 0, "NWell": 620}
    nmos = {"Activ": 0}
    assert baseline.least_gap(pmos, nmos, ("p", "n")) == (1240, "NW.d1")
    assert baseline.least_gap(nmos, pmos, ("n", "p")) == (1240, "NW.d1")
    assert baseline.least_gap(pmos, pmos, ("p", "p")) == (rule("Act.b"), "Act.b")


def test_oxide_apart_by_less_than_tgoe_is_moved_to_it():
    """ThickGateOx 520 and 620 nm beyond the facing Activ edges, as the kit's NMOS and PMOS draw it."""
    nmos = {"Activ": 0, "ThickGateOx": 520}
    pmos = {"Activ": 0, "ThickGateOx": 620, "NWell": 620}
    assert baseline.least_gap(nmos, pmos, ("n", "p")) == (520 + 620 + rule("TGO.e"), "TGO.e")
    assert baseline.least_gap(pmos, nmos, ("p", "n")) == (2000, "TGO.e")

    # Oxide that overlaps, touches or keeps TGO.e at the NW.d1 gap stays there, and 5 nm less than TGO.e moves
    edge = {"Activ": 0, "ThickGateOx": 0}
    for oxide, expected in ((1340, (1240, "NW.d1")), (1240, (1240, "NW.d1")), (1240 - rule("TGO.e"), (1240, "NW.d1")),
                            (1240 - rule("TGO.e") + 5, (1245, "TGO.e"))):
        assert baseline.least_gap({"Activ": 0, "ThickGateOx": oxide, "NWell": 620}, edge, ("p", "n")) == expected


def test_rows_leave_the_oxide_out_in_either_order():
    """Between rows NW.d1 sets the NMOS/PMOS gap, and NWell and pSD still merge or keep their space."""
    nmos = {"Activ": 0, "GatPoly": 180, "ThickGateOx": 520}
    pmos = {"Activ": 0, "GatPoly": 180, "ThickGateOx": 620, "NWell": 620, "pSD": 400}
    assert baseline.least_gap(nmos, pmos, ("n", "p"), baseline.ROW_MERGED) == (rule("NW.d1") + 620, "NW.d1")
    assert baseline.least_gap(pmos, nmos, ("p", "n"), baseline.ROW_MERGED) == (1240, "NW.d1")

    # Shapes 10 nm apart at Act.b: the oxide stays, and NWell moves to NW.b
    near = {"Activ": 0, "ThickGateOx": 100}
    assert baseline.least_gap(near, near, ("n", "n"), baseline.ROW_MERGED) == (rule("Act.b"), "Act.b")
    assert baseline.least_gap(near, near, ("n", "n")) == (200 + rule("TGO.e"), "TGO.e")
    wells = {"Activ": 0, "NWell": 100}
    assert baseline.least_gap(wells, wells, ("p", "p"), baseline.ROW_MERGED) == (200 + rule("NW.b"), "NW.b")


def test_inv_baseline_matches_the_hand_sizes(library, layout):
    """NMOS row at the bottom with its oxide Gat.c plus TGO.c below the Activ, NW.d1 from its Activ to the
    PMOS's NWell, which reaches NW.c1 beyond the PMOS's Activ, and one oxide over both rows."""
    placement = baseline.place(layout, library, "inv", [[INV_N], [INV_P]])
    box = placement.cell.bbox()
    gap = rule("NW.d1") + rule("NW.c1")
    height = rule("Gat.c") + rule("TGO.c") + INV_N.w + gap + INV_P.w + rule("NW.c1")
    width = 2 * (rule("Cnt.c") + rule("Cnt.a") + rule("Cnt.f")) + INV_P.l + 2 * rule("NW.c1")
    print(f"inv baseline: {box.width()} x {box.height()} nm, by hand {width} x {height} nm")
    assert [(one.kind, one.rule, one.value) for one in placement.gaps] == [("rows n/p", "NW.d1", gap)]
    assert (box.width(), box.height()) == (width, height) == (2320, 5380)

    # Check the one oxide rectangle, which covers the whole box here
    oxide = list(placement.cell.shapes(layout.layer(*rules.LAYERS["ThickGateOx"])).each())
    assert [shape.box for shape in oxide] == [box]
    assert placement.added == {"NWell": 0, "Metal1": 0, "ThickGateOx": 1}


def test_shared_oxide_covers_rows_of_unequal_width(library, layout):
    """A narrow NMOS row above a wide PMOS row: the oxide spans the PMOS's width and both rows' height."""
    placement = baseline.place(layout, library, "flipped", [[INV_P], [INV_N]])
    pmos, nmos = sorted((instance.bbox() for instance in placement.cell.each_inst()), key=lambda box: box.bottom)
    expected = db.Box(pmos.left, pmos.bottom, pmos.right, nmos.top)
    assert nmos.width() < pmos.width()
    assert baseline.shared_oxide(layout, placement.cell) == expected == placement.cell.bbox()


def test_pcell_without_oxide_fails(library, layout):
    pmos = baseline.make_pcell(layout, library, INV_P)
    stripped = without(layout, pmos, "ThickGateOx")
    top = layout.create_cell("two")
    top.insert(db.CellInstArray(pmos.cell_index(), db.Trans()))
    top.insert(db.CellInstArray(stripped.cell_index(), db.Trans(0, 5000)))
    with pytest.raises(BaselineError, match="stripped in two draws no ThickGateOx"):
        baseline.shared_oxide(layout, top)
    with pytest.raises(BaselineError, match="places no PCell"):
        baseline.shared_oxide(layout, layout.create_cell("none"))


def test_closing_a_gap_that_does_not_exist_fails(library, layout):
    with pytest.raises(BaselineError, match="cannot be closed"):
        baseline.place(layout, library, "inv", [[INV_N], [INV_P]], shrink=1)


# Read the deck's reports

REPORT = """<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <categories>
  <category><name>'Act.b'</name><description>5.5 Act.b</description><categories/></category>
  <category><name>'Gat.b'</name><description>5.8 Gat.b</description><categories/></category>
 </categories>
 <cells><cell><name>TOP</name></cell></cells>
 <items>{items}</items>
</report-database>
"""
ITEM = "<item><category>{rule}</category><cell>TOP</cell><values><value>edge-pair: (0.5,1.25;0.5,0)|(0.71,0;0.71,1.25)</value></values></item>"


def test_report_is_read(tmp_path):
    path = tmp_path / "report.lyrdb"
    path.write_text(REPORT.format(items=ITEM.format(rule="'Act.b'")))
    checked, markers = baseline.read_report(path)
    assert checked == {"Act.b", "Gat.b"}
    assert [(marker.rule, marker.cell) for marker in markers] == [("Act.b", "TOP")]
    assert markers[0].points == [(0.5, 1.25), (0.5, 0.0), (0.71, 0.0), (0.71, 1.25)]
    path.write_text(REPORT.format(items=""))
    assert baseline.read_report(path) == ({"Act.b", "Gat.b"}, [])


@pytest.mark.parametrize("text, message", [
    (None, "wrote no report"),
    ("Rule Act.b: 0 error(s)\n", "cannot read"),
    (REPORT.format(items=ITEM.format(rule="'Act.b'"))[:300], "cannot read"),
    ("<report-database><items/></report-database>", "no KLayout report database"),
    ("<report-database><categories/><items/></report-database>", "names no rule"),
    (REPORT.format(items=ITEM.format(rule="'LU.b'")), "rule 'LU.b', which the report does not list"),
])
def test_missing_or_garbled_report_fails(tmp_path, text, message):
    path = tmp_path / "report.lyrdb"
    if text is not None:
        path.write_text(text)
    with pytest.raises(BaselineError, match=message):
        baseline.read_report(path)


def test_deck_tables_leave_out_latchup_only():
    tables = baseline.deck_tables(baseline.deck_folder(baseline.kit_folder()))
    assert "latchup" not in tables
    assert {"activ", "gatpoly", "thickgateox", "nwell", "psd", "metal1", "offgrid"} <= set(tables)
    groups = baseline.table_groups(tables)
    assert [name for group in groups for name in group] == tables
    assert all(len("_".join(group)) <= baseline.NAME_BUDGET for group in groups)


def test_deck_without_latchup_table_fails(tmp_path):
    (tmp_path / "rule_decks" / "feol").mkdir(parents=True)
    (tmp_path / "rule_decks" / "feol" / "5_5_activ.drc").write_text("")
    with pytest.raises(BaselineError, match="no latchup table"):
        baseline.deck_tables(tmp_path)


def test_table_groups_split_at_the_budget():
    assert baseline.table_groups(["abc", "de", "f"], budget=6) == [["abc", "de"], ["f"]]
    assert baseline.table_groups(["abcdefgh", "de"], budget=6) == [["abcdefgh"], ["de"]]


# Run the deck where it cannot run

def test_kit_without_deck_fails(tmp_path):
    (tmp_path / "ihp-sg13g2").mkdir()
    with pytest.raises(BaselineError, match="DRC deck lacks"):
        baseline.drc(tmp_path / "x.gds", "x", tmp_path / "drc", kit=tmp_path / "ihp-sg13g2")


def test_klayout_missing_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(BaselineError, match="klayout is not on PATH"):
        baseline.drc(tmp_path / "x.gds", "x", tmp_path / "drc")


def test_unreadable_layout_fails(tmp_path):
    gds = tmp_path / "garbled.gds"
    gds.write_text("no layout here\n")
    with pytest.raises(BaselineError, match="wrote no report"):
        baseline.drc(gds, "garbled", tmp_path / "drc")


def test_deck_time_out_fails(tmp_path, monkeypatch):
    gds = tmp_path / "garbled.gds"
    gds.write_text("no layout here\n")
    monkeypatch.setattr(baseline, "TIME_LIMIT", 0.01)
    with pytest.raises(BaselineError, match="took more than 0.01 s"):
        baseline.drc(gds, "garbled", tmp_path / "drc")


# Run the deck on the gap cases

@pytest.fixture(scope="module")
def gap_run(library, tmp_path_factory):
    """Every case closed by one grid step, and each cell as the baseline places it, in one flat layout."""
    folder = tmp_path_factory.mktemp("gaps")
    layout = db.Layout()
    layout.dbu = 0.001
    placements, expected = [], {}
    for make in dict.fromkeys(case.cell for case in CASES):
        cell = make()
        placements.append(baseline.place(layout, library, cell.name, baseline.parts_of(cell)))
        expected[placements[-1].cell.name] = None
    for index, case in enumerate(CASES):
        cell = case.cell()
        placement = baseline.place(layout, library, f"{cell.name}_{index}", baseline.parts_of(cell), shrink=case.shrink)
        if case.kind:
            assert placement.gaps[case.shrink].kind == case.kind
            assert placement.gaps[case.shrink].rule == case.rule
        placements.append(placement)
        expected[placement.cell.name] = case
    top = baseline.arrange(layout, placements)
    places = {instance.cell.name: instance.bbox() for instance in top.each_inst()}
    layout.flatten(top.cell_index(), -1, True)
    gds = folder / "gaps.gds"
    layout.write(str(gds))
    checked, markers = baseline.drc(gds, top.name, folder / "drc")
    return places, expected, checked, markers


def test_each_closed_gap_is_flagged_by_its_rule(gap_run):
    places, expected, checked, markers = gap_run
    flagged = {name: set() for name in places}
    for marker in markers:
        xs = [round(x * 1000) for x, _ in marker.points]
        ys = [round(y * 1000) for _, y in marker.points]
        centre = db.Point((min(xs) + max(xs)) // 2, (min(ys) + max(ys)) // 2)
        owners = [name for name, box in places.items() if box.contains(centre)]
        assert len(owners) == 1, f"marker {marker} lies in {owners}"
        flagged[owners[0]].add(marker.rule)
    for name, case in expected.items():
        print(f"{name}: {case.kind or case.rule if case else 'as placed'}: flagged {sorted(flagged[name]) or 'nothing'}")
    for name, case in expected.items():
        if case is None:
            assert not flagged[name], f"{name} as placed is flagged for {flagged[name]}"
        else:
            assert case.rule in checked
            assert case.rule in flagged[name], f"{name}: closing {case.kind or case.rule} by 5 nm is not flagged as {case.rule}"


def test_ladder_gaps_are_the_rules():
    """The gaps of the ladder, worked out from the rules and the kit's extents beyond the Activ."""
    expected = {"in row n": rule("Act.b"), "in row p": rule("Act.b"), "rows n/n": 2 * rule("Gat.c") + rule("Gat.b"),
                "rows n/p": rule("NW.d1") + rule("NW.c1"), "rows p/p": 2 * rule("Gat.c") + rule("Gat.b")}
    layout = db.Layout()
    layout.dbu = 0.001
    cell = ladder()
    placement = baseline.place(layout, baseline.pcell_library(baseline.kit_folder()), cell.name, baseline.parts_of(cell))
    assert {gap.kind: gap.value for gap in placement.gaps} == expected == {
        "in row n": 210, "in row p": 210, "rows n/n": 540, "rows n/p": 1240, "rows p/p": 540}


# Run the whole script

def test_inv_end_to_end(built, tmp_path, capsys):
    shutil.copy(built.parent / "area.csv", tmp_path / "area.csv")
    assert baseline.main([str(tmp_path), "--primitive", "inv"]) == 0
    out = capsys.readouterr().out
    print(out)
    assert "the latchup rules are left out" in out and "passed on 1 placements" in out
    with open(tmp_path / "baseline" / "baseline.csv", newline="") as handle:
        lines = list(csv.DictReader(handle))
    assert [line["primitive"] for line in lines] == ["inv"]
    line = lines[0]
    assert list(line) == baseline.COLUMNS
    assert (line["baseline_width_um"], line["baseline_height_um"], line["baseline_area_um2"]) == ("2.32", "5.38", "12.482")
    assert (line["drawn_width_um"], line["drawn_height_um"]) == ("2.32", "6.2")
    assert float(line["ratio"]) == pytest.approx(14.384 / 12.482, abs=1e-3)
    assert line["gaps"] == "rows n/p 1.24 um NW.d1" and "gaps rows n/p 1.24 um NW.d1" in out
    assert line["polarities"] == "n/p" and line["pcells"] == "2" and line["dummy_pcells"] == "0"
    assert (line["added_wells"], line["added_metal1"], line["added_thickgateox"]) == ("0", "0", "1")
    table = (tmp_path / "baseline" / "table.md").read_text().splitlines()
    assert table[0].startswith("Generated by `make baseline`")
    assert (tmp_path / "baseline" / "baseline.gds").is_file()
