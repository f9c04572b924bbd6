# Guard ring check tests

import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from pawtile import testcells
from pawtile.checks import ring
from tests import planted
from tests.cases.ring_cases import GATE_LENGTH, GRID, RingCase, bridge, corner_cut, side_gap

ROOT = Path(__file__).resolve().parents[1]

# Every ring of the build: one around each one-polarity test cell, two around the others
RING_CELLS = {"cc_pair_test_ring", "crossover_test_ring", "ring_test_nring", "ring_test_pring", "mirror_p_test_ring", "mirror_n_test_ring"}
RING_CELLS |= {f"{name}_test_{kind}ring" for name in ("latch", "tgate", "inv", "nand2", "nor2", "starved", "delay") for kind in "np"}
RING_CELLS |= {f"{name}_ring" for name in testcells.TEST_CELLS if name.startswith(("edge_pair_", "edge_p_"))}


def findings_of(case, folder):
    path = case.write(folder)
    findings = ring.check_description(path, print)
    assert findings, "the check returned no finding"
    return findings


def only(case, folder):
    findings = findings_of(case, folder)
    assert len(findings) == 1
    return findings[0]


def run_cli(*arguments):
    result = subprocess.run([sys.executable, "-m", "pawtile.checks.ring", *map(str, arguments)],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    print(result.stdout, result.stderr)
    return result


def assert_cli_fails(capsys, arguments, reason):
    code = ring.main([str(argument) for argument in arguments])
    out = capsys.readouterr().out
    print(out)
    assert code == 1
    assert "ring check failed: " in out
    assert reason in out.splitlines()[-1]
    assert "ring check passed" not in out


# Check the real build

def test_real_build_passes(built):
    result = run_cli(built)
    assert result.returncode == 0
    assert "ring check failed" not in result.stdout + result.stderr
    lines = result.stdout.splitlines()
    assert lines[-1] == f"ring check passed: {len(RING_CELLS)} rings"
    for name in ("cc_pair_test_ring", "ring_test_nring", "ring_test_pring"):
        assert any(line.endswith(", pass") and f": {name} (" in line for line in lines), name


def test_real_build_findings(built):
    findings = ring.check_folder(built, print)
    assert all(finding.passed for finding in findings)
    by_cell = {finding.cell: finding for finding in findings}
    assert set(by_cell) == RING_CELLS
    for finding in findings:
        assert finding.shapes == {"Activ": (1, 1), "Metal1": (1, 1)}
    assert by_cell["ring_test_nring"].gates == 2
    assert by_cell["ring_test_pring"].gates == 4
    assert by_cell["cc_pair_test_ring"].gates == 18


def test_open_ring_fault_is_caught(tmp_path):
    copy = planted.patched_copy("open_ring", tmp_path)
    gds = planted.build(copy, copy / "build")
    result = subprocess.run([sys.executable, "-m", "pawtile.checks.ring", str(gds)], cwd=copy,
                            capture_output=True, text=True, timeout=60)
    print(result.stdout, result.stderr)
    assert result.returncode == 1
    failures = [line for line in result.stdout.splitlines() if line.startswith("ring check failed: ")]
    assert len(failures) == len(RING_CELLS)
    assert all("has no hole, so the ring is open" in line for line in failures)


# Pass closed rings

@pytest.mark.parametrize("kind, net", [("p", "VSS"), ("n", "VDD")])
def test_closed_ring_passes(tmp_path, kind, net):
    case = RingCase(kind, net)
    case.middle_gate()
    finding = only(case, tmp_path)
    assert finding.passed, finding.reason
    assert finding.gates == 1


# Fail open, bridged and split rings

@pytest.mark.parametrize("layers", [("Activ",), ("Metal1",), ("Activ", "Metal1")])
def test_one_grid_step_gap_fails(tmp_path, layers):
    case = RingCase()
    case.middle_gate()
    for name in layers:
        side_gap(case, name)
    finding = only(case, tmp_path)
    assert not finding.passed
    for name in ("Activ", "Metal1"):
        if name in layers:
            assert finding.shapes[name] == (1, 0)
            assert f"{name} has no hole, so the ring is open" in finding.reason
        else:
            assert finding.shapes[name] == (1, 1)
            assert name not in finding.reason


@pytest.mark.parametrize("name", ["Activ", "Metal1"])
def test_missing_corner_fails(tmp_path, name):
    case = RingCase()
    case.middle_gate()
    corner_cut(case, name)
    finding = only(case, tmp_path)
    assert not finding.passed
    assert f"{name} has no hole, so the ring is open" in finding.reason


def test_bridge_fails(tmp_path):
    case = RingCase()
    case.middle_gate()
    bridge(case, "Activ")
    finding = only(case, tmp_path)
    assert finding.shapes["Activ"] == (1, 2)
    assert "Activ has 2 holes, so a shape bridges the ring" in finding.reason


def test_split_ring_fails(tmp_path):
    case = RingCase()
    case.middle_gate()
    side_gap(case, "Metal1", "left")
    side_gap(case, "Metal1", "right")
    finding = only(case, tmp_path)
    assert finding.shapes["Metal1"] == (2, 0)
    assert "Metal1 is split into 2 polygons" in finding.reason


def test_missing_metal_fails(tmp_path):
    case = RingCase()
    case.middle_gate()
    case.cut("Metal1", case.outer_local)
    finding = only(case, tmp_path)
    assert "the cell draws no Metal1" in finding.reason


# Place gates inside and outside the hole

@pytest.mark.parametrize("offset, inside", [
    (GRID, True),
    (0, False),
    (-GRID, False),
    (-GATE_LENGTH // 2, False),
    (-2000, False),
])
def test_gate_position_p_ring(tmp_path, offset, inside):
    case = RingCase("p", "VSS")
    case.middle_gate()
    case.gate(case.hole[0] + offset)
    finding = only(case, tmp_path)
    assert finding.passed == inside, finding.reason
    if not inside:
        assert "1 of 2 gates lie outside the Activ hole" in finding.reason
        assert "1 of 2 gates lie outside the Metal1 hole" in finding.reason
        assert finding.gates == 1


def test_gate_in_well_margin_fails_n_ring(tmp_path):
    case = RingCase("n", "VDD")
    case.middle_gate()
    case.gate(case.outer[0] - 600, case.hole[1])
    finding = only(case, tmp_path)
    assert "1 of 2 gates lie outside the Activ hole" in finding.reason


def test_gate_one_step_inside_passes_n_ring(tmp_path):
    case = RingCase("n", "VDD")
    case.gate(case.hole[0] + GRID)
    finding = only(case, tmp_path)
    assert finding.passed, finding.reason
    assert finding.gates == 1


def test_poly_over_the_ring_fails(tmp_path):
    case = RingCase("n", "VDD")
    case.middle_gate()
    case.gate(case.hole[0] + 1000, case.hole[1] + GRID)
    finding = only(case, tmp_path)
    assert "1 of 3 gates lie outside the Activ hole" in finding.reason


def test_gate_outside_the_well_is_not_guarded_by_n_ring(tmp_path):
    case = RingCase("n", "VDD")
    case.middle_gate()
    case.gate(case.outer[2] + 5000)
    finding = only(case, tmp_path)
    assert finding.passed, finding.reason
    assert finding.gates == 1


def test_gate_under_widened_metal_fails(tmp_path):
    case = RingCase()
    case.middle_gate()
    hole = case.hole_local
    case.add("Metal1", (hole[0], hole[1], hole[0] + 100, hole[3]))
    case.gate(case.hole[0] + GRID)
    finding = only(case, tmp_path)
    assert finding.shapes["Metal1"] == (1, 1)
    assert "1 of 2 gates lie outside the Metal1 hole" in finding.reason
    assert "Activ hole" not in finding.reason


# Fail rings that guard nothing

def test_p_ring_without_gates_fails(tmp_path):
    finding = only(RingCase("p", "VSS"), tmp_path)
    assert "the ring guards nothing: the layout holds no gate" in finding.reason


def test_n_ring_without_pmos_fails(tmp_path):
    case = RingCase("n", "VDD")
    case.gate(case.outer[2] + 5000)
    finding = only(case, tmp_path)
    assert "the ring guards nothing: no gate lies in the NWell that holds the n ring" in finding.reason


def test_p_ring_in_nwell_fails(tmp_path):
    case = RingCase("p", "VSS")
    case.middle_gate()
    case.add("NWell", case.outer, case.top)
    finding = only(case, tmp_path)
    assert "the p ring overlaps NWell" in finding.reason


# Place the ring under a transformation

def test_transformed_placement(tmp_path):
    case = RingCase(trans=db.Trans(1, True, 20000, 3000), holder=db.Trans(2, False, -5000, 40000))
    assert case.hole[0] > 6000 or case.hole[3] < 0 or case.hole[1] > 4000, "the placed hole overlaps the cell's own"
    case.gate(case.hole[0] + GRID)
    assert only(case, tmp_path / "placed").passed

    case.gate(2000, 1000)
    finding = only(case, tmp_path / "local")
    assert "1 of 2 gates lie outside the Activ hole" in finding.reason


def test_every_placement_is_checked(tmp_path):
    case = RingCase()
    case.middle_gate()
    case.top.insert(db.CellInstArray(case.ring.cell_index(), db.Trans(50000, 0)))
    findings = findings_of(case, tmp_path)
    assert len(findings) == 2
    assert [finding.passed for finding in findings].count(True) == 1


# Fail on files that the check cannot use

def test_missing_gds_fails(tmp_path):
    case = RingCase()
    case.middle_gate()
    case.write(tmp_path).with_suffix(".gds").unlink()
    result = run_cli(tmp_path)
    assert result.returncode == 1
    assert result.stdout.splitlines()[-1].endswith("case: case.gds is missing beside its description case.json")


def test_garbled_json_fails(tmp_path, capsys):
    (tmp_path / "case.json").write_text('{"top": "case", "rings": [')
    assert_cli_fails(capsys, [tmp_path], "case.json is not valid JSON")


@pytest.mark.parametrize("text, reason", [
    ('{"rings": [], "matched": []}', "names no top cell"),
    ('{"top": "case", "matched": []}', "has no list of rings"),
    ('{"top": "case", "rings": []}', "has no list of matched groups"),
    ('{"top": "case", "rings": [{"cell": "case_ring", "kind": "x", "net": "VSS"}], "matched": []}', "is of kind 'x', not p or n"),
    ('{"top": "case", "rings": [{"cell": "case_ring"}], "matched": []}', "lacks a cell, kind or net"),
])
def test_incomplete_description_fails(tmp_path, capsys, text, reason):
    (tmp_path / "case.json").write_text(text)
    assert_cli_fails(capsys, [tmp_path], reason)


def test_unreadable_gds_fails(tmp_path, capsys):
    path = RingCase().write(tmp_path)
    path.with_suffix(".gds").write_bytes(b"not a layout\n" * 8)
    assert_cli_fails(capsys, [tmp_path], "case.gds cannot be read as a layout")


def test_ring_cell_missing_from_gds_fails(tmp_path, capsys):
    case = RingCase()
    case.middle_gate()
    path = case.write(tmp_path)
    path.write_text(path.read_text().replace('"case_ring"', '"case_other_ring"'))
    assert_cli_fails(capsys, [tmp_path], "the GDS holds no cell case_other_ring")


def test_ring_cell_not_placed_fails(tmp_path, capsys):
    case = RingCase()
    case.middle_gate()
    for instance in list(case.top.each_inst()):
        instance.delete()
    assert_cli_fails(capsys, [case.write(tmp_path)], "case does not place case_ring")


def test_top_cell_missing_from_gds_fails(tmp_path, capsys):
    case = RingCase()
    case.middle_gate()
    path = case.write(tmp_path)
    path.write_text(path.read_text().replace('"top": "case"', '"top": "other"'))
    path.with_suffix(".gds").rename(tmp_path / "other.gds")
    assert_cli_fails(capsys, [tmp_path], "the GDS holds no top cell other")


def test_empty_folder_fails(tmp_path, capsys):
    assert_cli_fails(capsys, [tmp_path], f"{tmp_path} holds no description")


def test_folder_without_rings_fails(tmp_path, capsys):
    path = RingCase(name="taps").write(tmp_path)
    path.write_text('{"top": "taps", "ports": [], "rings": [], "matched": [], "pairs": [], "map": {}, "supplies": []}')
    assert_cli_fails(capsys, [tmp_path], f"no description in {tmp_path} lists a ring")


def test_gds_without_description_fails(built, tmp_path, capsys):
    shutil.copytree(built, tmp_path / "gds")
    (tmp_path / "gds" / "ring_test.json").unlink()
    assert_cli_fails(capsys, [tmp_path / "gds"], "ring_test.gds in")


def test_description_without_rings_fails(tmp_path, capsys):
    path = tmp_path / "taps.json"
    path.write_text('{"top": "taps", "ports": [], "rings": [], "matched": [], "pairs": [], "map": {}, "supplies": []}')
    assert_cli_fails(capsys, [path], "taps.json lists no ring")


def test_missing_folder_fails(tmp_path, capsys):
    assert_cli_fails(capsys, [tmp_path / "nothing"], "does not exist")


def test_failing_ring_through_cli(tmp_path, capsys):
    case = RingCase()
    case.middle_gate()
    side_gap(case, "Activ")
    case.write(tmp_path)
    assert_cli_fails(capsys, [tmp_path], "case: case_ring: Activ has no hole, so the ring is open")
