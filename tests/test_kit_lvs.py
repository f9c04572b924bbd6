# Kit LVS stand-in tests

import pytest

from pawtile import testcells
from pawtile.checks import kit_lvs
from pawtile.netlister import write_cdl
from pawtile.tiler import write_gds

CELL = "dense_space_test"


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("kit_lvs")
    cell = testcells.TEST_CELLS[CELL]()
    write_gds(cell, folder / f"{CELL}.gds")
    write_cdl(cell, folder / f"{CELL}.cdl", source="tests.test_kit_lvs")
    return folder


def test_matching_cell_passes(built):
    finding = kit_lvs.check_cell(CELL, built, built)
    print(finding.reason)
    assert finding.passed


def test_wrong_width_fails(built, tmp_path):
    text = (built / f"{CELL}.cdl").read_text()
    assert " w=1u " in text
    (tmp_path / f"{CELL}.cdl").write_text(text.replace(" w=1u ", " w=1.1u ", 1))
    finding = kit_lvs.check_cell(CELL, built, tmp_path)
    print(finding.reason)
    assert not finding.passed
    assert "no match" in finding.reason


def test_missing_netlist_fails(built, tmp_path):
    finding = kit_lvs.check_cell(CELL, built, tmp_path)
    assert not finding.passed and "missing" in finding.reason


def test_missing_kit_fails(built, monkeypatch, capsys):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert kit_lvs.main([str(built), str(built), CELL]) == 1
    assert "kit LVS check failed" in capsys.readouterr().out


def test_kit_without_the_deck_fails(built, monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    assert kit_lvs.main([str(built), str(built), CELL]) == 1
    assert "no LVS deck" in capsys.readouterr().out
