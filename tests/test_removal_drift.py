# Removal-drift bench tests

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "removal_drift.sp"
GATE_DECK = ROOT / "benches" / "gate_capacitance.sp"
REFERENCE = ROOT / "netlist" / "comparator_reference.spice"
NO_VCM_PHASE = ROOT / "tests" / "faults" / "no_vcm_phase.patch"
INVERTED_LATCH = ROOT / "tests" / "cases" / "inverted_latch.patch"
PLATE_F = 2e-12
VDD = 3.3
DRIFT_LINE = re.compile(r"after decision (\d+) the common mode has moved by (\S+) mV")

sys.path.insert(0, str(ROOT / "benches"))
from comparator_deck import BenchError, body, run  # noqa: E402


@pytest.fixture(scope="module")
def simulator():
    """Fail, never skip, when ngspice or the kit is missing."""
    assert shutil.which("ngspice"), "the removal-drift tests need ngspice on PATH"
    assert os.environ.get("PDK_ROOT"), "the removal-drift tests need PDK_ROOT, with the IHP SG13G2 kit in it"


def patched(patch, folder):
    """A copy of the reference netlist with a deliberate test bug applied by patch -p1."""
    (folder / "netlist").mkdir(parents=True)
    shutil.copy(REFERENCE, folder / "netlist" / REFERENCE.name)
    print("applying", patch.name, flush=True)
    subprocess.run(["patch", "-p1", "--batch", "-i", str(patch)], cwd=folder, check=True, capture_output=True)
    return folder / "netlist" / REFERENCE.name


def drifts(log):
    """The common-mode move in mV after each decision, from the deck's progress lines."""
    found = {int(step): float(value) for step, value in DRIFT_LINE.findall(log)}
    assert sorted(found) == list(range(1, 11)), f"the deck reported the decisions {sorted(found)}"
    return found


def test_drift_without_vcm_phase_follows_gate_capacitance(simulator, tmp_path):
    netlist = patched(NO_VCM_PHASE, tmp_path / "copy")

    # Gate capacitance of one input device at VCM and at VDD, from ngspice's operating points
    capacitances = []
    for level in (VDD / 2, VDD):
        values, _ = run(GATE_DECK, netlist, tmp_path / f"gate_{level:g}", params={"vgate": level})
        assert values["gate_v"] == pytest.approx(level, abs=1e-3)
        capacitances.append(values["cgg_ff"] * 1e-15)
        print(f"Cgg at {level:g} V: {values['cgg_ff']:.2f} fF", flush=True)
    gate_f = sum(capacitances) / len(capacitances)
    expected_mv = 1000 * gate_f * (VDD - VDD / 2) / PLATE_F

    # The first reconnection meets plates at VCM with both gates at VDD
    values, log = run(DECK, netlist, tmp_path / "drift")
    first = drifts(log)[1]
    print(f"first decision moves the common mode by {first:.2f} mV against {expected_mv:.2f} mV by hand", flush=True)
    assert first == pytest.approx(expected_mv, rel=0.2)
    assert values["drift_mv"] > 50


def test_inverted_decisions_print_no_drift(simulator, tmp_path):
    netlist = patched(INVERTED_LATCH, tmp_path / "copy")
    values, log = run(DECK, netlist, tmp_path / "drift")
    print(f"last residue {values['residue_mv']:.3f} mV", flush=True)
    assert "drift_mv" not in values
    assert abs(values["residue_mv"]) > 2
    assert "no drift is printed" in log


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(BenchError, match="does not exist"):
        run(DECK, tmp_path / "absent.spice", tmp_path / "run")


def test_deck_without_title_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text(".param vdd=3.3\n")
    with pytest.raises(BenchError, match="no title line"):
        body(deck)


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(BenchError, match="unknown corner"):
        run(DECK, REFERENCE, tmp_path / "run", corner="nokit")


def test_ngspice_error_fails(simulator, tmp_path):
    netlist = tmp_path / "garbled.spice"
    netlist.write_text("* garbled\n.subckt comparator VDD VSS\nXM1 VDD VSS nothing_here\n.ends comparator\n")
    with pytest.raises(BenchError, match="ngspice"):
        run(GATE_DECK, netlist, tmp_path / "run")


@pytest.mark.parametrize("patch", [NO_VCM_PHASE, INVERTED_LATCH, ROOT / "tests" / "faults" / "tie_from_gate_ctrl.patch"],
                         ids=lambda path: path.stem)
def test_planted_patch_applies_to_the_reference(patch, tmp_path):
    netlist = patched(patch, tmp_path)
    assert netlist.read_text() != REFERENCE.read_text()
