# Area cross-check tests

import json

import pytest

from pawtile import area


def write(tmp_path, rows, figures):
    table = tmp_path / "area.csv"
    table.write_text("cell,kind,width_um,height_um,area_um2\n" + "".join(f"{row}\n" for row in rows))
    report = tmp_path / "report.json"
    report.write_text(json.dumps({"figures": figures}))
    return [str(table), str(report)]


def test_equal_areas_pass(tmp_path, capsys):
    arguments = write(tmp_path, ["pair_test,test cell,10,20,200", "pair,primitive,10,10,100"], {"pair_test.area_um2": 200.0})
    assert area.main(arguments) == 0
    assert "area cross-check passed" in capsys.readouterr().out


@pytest.mark.parametrize("ours, theirs, good", [
    (200.0, 200.02, True), (200.02, 200.0, True),
    (200.0, 200.025, False), (200.025, 200.0, False),
    (100.0, 200.0, False), (200.0, 100.0, False),
])
def test_tolerance_both_ways(ours, theirs, good):
    print(f"ours {ours}, signoff {theirs}")
    lines, agreed = area.compare({"pair_test": ("test cell", ours)}, {"pair_test.area_um2": theirs})
    assert agreed is good, lines


def test_one_cell_off_fails_the_whole(tmp_path):
    arguments = write(tmp_path, ["a_test,test cell,1,1,1", "b_test,test cell,1,2,2"], {"a_test.area_um2": 1.0, "b_test.area_um2": 4.0})
    assert area.main(arguments) == 1


def test_missing_figure_fails(tmp_path, capsys):
    arguments = write(tmp_path, ["pair_test,test cell,10,20,200"], {"other_test.area_um2": 200.0})
    assert area.main(arguments) == 1
    assert "signoff reports no number for pair_test.area_um2" in capsys.readouterr().out


def test_garbled_inputs_fail(tmp_path, capsys):
    arguments = write(tmp_path, ["pair_test,test cell,10,20,wide"], {"pair_test.area_um2": 200.0})
    assert area.main(arguments) == 1
    (tmp_path / "report.json").write_text("{not json")
    arguments = write(tmp_path, ["pair_test,test cell,10,20,200"], {})
    (tmp_path / "report.json").write_text("{not json")
    assert area.main(arguments) == 1
    assert area.main([str(tmp_path / "missing.csv"), arguments[1]]) == 1
    assert "area cross-check failed" in capsys.readouterr().out


def test_no_test_cell_fails(tmp_path):
    arguments = write(tmp_path, ["pair,primitive,10,10,100"], {"pair.area_um2": 100.0})
    assert area.main(arguments) == 1


# Fail the cases that passed on main

FIGURES = {"cc_pair_test.area_um2": 247.42, "ring_test.area_um2": 99.469, "taps_test.area_um2": 23.66}
ROWS = ["cc_pair,primitive,13.8,13.561,187.148", "cc_pair_test,test cell,14.4,17.182,247.416",
        "ring_test,test cell,12.11,8.214,99.469", "taps_test,test cell,5.2,4.55,23.66"]


def test_build_rows_pass(tmp_path):
    assert area.main(write(tmp_path, ROWS, FIGURES)) == 0


@pytest.mark.parametrize("line", ["taps_test;test cell;5.2;4.55;23.66", "taps_test,test cell,5.2,4.55", "taps_test,test cell,5.2,4.55,23.66,1",
                                  "taps_test,test cel,5.2,4.55,23.66", ",test cell,5.2,4.55,23.66", "taps_test,test cell,5.2,4.55,-23.66", ""])
def test_unparsed_row_fails(tmp_path, capsys, line):
    rows = ROWS[:-1] + [line]
    assert area.main(write(tmp_path, rows, FIGURES)) == 1
    out = capsys.readouterr().out
    print(out)
    assert "area cross-check failed: " in out and "line 5" in out


def test_row_missing_from_area_csv_fails(tmp_path, capsys):
    rows = [row for row in ROWS if not row.startswith("ring_test,")]
    assert area.main(write(tmp_path, rows, FIGURES)) == 1
    out = capsys.readouterr().out
    print(out)
    assert "ring_test: signoff reports 99.469 um2, and build/area.csv has no row for it" in out


def test_cell_missing_from_signoff_fails(tmp_path, capsys):
    figures = {name: value for name, value in FIGURES.items() if not name.startswith("ring_test")}
    assert area.main(write(tmp_path, ROWS, figures)) == 1
    assert "ring_test: signoff reports no number for ring_test.area_um2" in capsys.readouterr().out


def test_twice_listed_cell_fails(tmp_path, capsys):
    assert area.main(write(tmp_path, ROWS + [ROWS[-1]], FIGURES)) == 1
    assert "taps_test is listed twice" in capsys.readouterr().out


def test_wrong_header_fails(tmp_path, capsys):
    arguments = write(tmp_path, ROWS, FIGURES)
    path = tmp_path / "area.csv"
    path.write_text(path.read_text().replace("area_um2", "area", 1))
    assert area.main(arguments) == 1
    assert "the header is not" in capsys.readouterr().out
