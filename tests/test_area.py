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
    lines, agreed = area.compare({"pair_test": ours}, {"pair_test.area_um2": theirs})
    assert agreed is good, lines


def test_one_cell_off_fails_the_whole(tmp_path):
    arguments = write(tmp_path, ["a_test,test cell,1,1,1", "b_test,test cell,1,2,2"], {"a_test.area_um2": 1.0, "b_test.area_um2": 4.0})
    assert area.main(arguments) == 1


def test_missing_figure_fails(tmp_path, capsys):
    arguments = write(tmp_path, ["pair_test,test cell,10,20,200"], {"other_test.area_um2": 200.0})
    assert area.main(arguments) == 1
    assert "reports no pair_test.area_um2" in capsys.readouterr().out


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
