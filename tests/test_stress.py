# Stress model, netlist rewrite and stress bench

import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
REFERENCE = ROOT / "netlist" / "comparator_reference.spice"
CASES = ROOT / "tests" / "cases"
OPEN_EQ_SWITCH = ROOT / "tests" / "faults" / "open_eq_switch.patch"

sys.path.insert(0, str(BENCHES))
import stress  # noqa: E402
import stress_model  # noqa: E402
from comparator_deck import BenchError, printed, run  # noqa: E402
from stress_rewrite import RewriteError, rewrite  # noqa: E402

MODEL = stress_model.load()


# Model file

def test_model_gives_the_paper_shift():
    shift = MODEL.pulse(1.1, 1e-6)
    print(f"shift after 1 us at 1.1 V: {shift * 1e3:.4f} mV", flush=True)
    assert shift * 1e3 == pytest.approx(3.5, abs=0.01)


def test_model_clamps_a_negative_stress():
    assert MODEL.stress([2.0, 1.0], [1.0, 2.0]).tolist() == [1.0, 0.0]


def test_model_relaxes_toward_the_new_stress():
    held = MODEL.settle(3e-3, 0.0, MODEL.tau)
    assert held == pytest.approx(3e-3 / math.e)


@pytest.mark.parametrize("text, says", [
    ("gain_mv_per_v = 3.241\ntau_us = 0.25\n", "step_us must be a number"),
    ("gain_mv_per_v = '3.241'\ntau_us = 0.25\nstep_us = 1.0\n", "gain_mv_per_v must be a number"),
    ("gain_mv_per_v = nan\ntau_us = 0.25\nstep_us = 1.0\n", "must be finite"),
    ("gain_mv_per_v = 3.241\ntau_us = 0.0\nstep_us = 1.0\n", "above zero"),
    ("gain_mv_per_v = 3.241\ntau_us = -0.25\nstep_us = 1.0\n", "above zero"),
    ("gain_mv_per_v = true\ntau_us = 0.25\nstep_us = 1.0\n", "must be a number"),
    ("gain_mv_per_v = 3.241\ntau_us = [0.25\n", "cannot read"),
])
def test_model_refuses_a_garbled_file(tmp_path, text, says):
    path = tmp_path / "bti.toml"
    path.write_text(text)
    with pytest.raises(stress_model.ModelError, match=says):
        stress_model.load(path)


def test_model_refuses_a_missing_file(tmp_path):
    with pytest.raises(stress_model.ModelError, match="cannot read"):
        stress_model.load(tmp_path / "none.toml")


# Netlist rewrite

def test_rewrite_moves_the_input_gates_of_the_reference():
    text, stressed = rewrite(REFERENCE.read_text(), "comparator", MODEL)
    print("stressed:", [(one.instance, one.net, one.source) for one in stressed], flush=True)
    assert [(one.net, one.gate, one.source) for one in stressed] == [("GP", "GP", "TAIL"), ("GN", "GN", "TAIL")]
    assert "XXPAIR_XMA DP pawtile_gate_gp1 TAIL VDD sg13_hv_pmos" in text
    assert "Bshift_gp1 pawtile_gate_gp1 GP V = v(pawtile_shift_gp1)" in text
    assert "max(v(TAIL) - v(GN), 0)" in text

    # The dummies, the removal switches and the other definitions stay as they were
    assert "XXPAIR_XMD1 TAIL VDD TAIL VDD sg13_hv_pmos" in text
    assert "XXSWP_XMV GP VP VDD VDD sg13_hv_pmos" in text
    assert text.count(".subckt comparator ") == 1 and ".subckt latch " in text


def test_rewrite_reads_a_flat_extracted_netlist():
    text, stressed = rewrite((CASES / "stress_flat.spice").read_text(), "comparator", MODEL)
    assert sorted((one.instance, one.gate) for one in stressed) == [("M4", "GN__1"), ("X1", "GP__1"), ("X2", "GP__2"), ("X3", "GN")]
    assert "X9 DP VDD TAIL VDD sg13_hv_pmos" in text
    assert "M4 DN pawtile_gate_gn2 TAIL VDD sg13_hv_pmos w=10u l=1u ng=4" in text


@pytest.mark.parametrize("old, new, says", [
    (" GP ", " GX ", "has no net GP"),
    (" GN ", " GX ", "has no net GN"),
    ("XPAIR GP GN", "XPAIR GX GN", "no sg13_hv_pmos of comparator has its gate on GP"),
    ("XPAIR GP GN", "XPAIR GP GX", "no sg13_hv_pmos of comparator has its gate on GN"),
])
def test_rewrite_fails_without_its_nets_or_devices(old, new, says):
    with pytest.raises(RewriteError, match=says):
        rewrite(REFERENCE.read_text().replace(old, new), "comparator", MODEL)


@pytest.mark.parametrize("text, says", [
    ("* nothing\n", "holds no .subckt comparator"),
    (".subckt comparator A\nX1 A sub\n", "has no .ends"),
    ("+ A\n.subckt comparator A\n.ends\n", "continuation line opens"),
    (".subckt sub A B\n.ends\n.subckt comparator GP GN\nX1 GP sub\n.ends\n", "gives 1 nodes to sub"),
    (".subckt comparator GP GN\nQ1 GP GN 0 npn\n.ends\n", "does not read"),
    (".subckt sub A\nR1 A 0 1\n.ends\n.subckt comparator GP GN\nX1 GP sub w=1\n.ends\n", "passes parameters"),
    (".subckt comparator GP GN\nR1 GP\n.ends\n", "too few nodes"),
    (".subckt comparator GP GN\nM1 GP GN 0\n.ends\n", "too few fields"),
    (".global VSUBS\n.subckt comparator GP GN\nR1 GP GN 1\n.ends\n", "global nets"),
    (".subckt sub A\nR1 A B 1\n.ends\n.subckt comparator GP X1_B\nX1 GP sub\nR2 X1_B GN 1\n.ends\n", "clash"),
])
def test_rewrite_refuses_a_garbled_netlist(text, says):
    with pytest.raises(RewriteError, match=says):
        rewrite(text, "comparator", MODEL)


def test_open_eq_switch_fault_applies(tmp_path):
    (tmp_path / "netlist").mkdir()
    shutil.copy(REFERENCE, tmp_path / "netlist" / REFERENCE.name)
    subprocess.run(["patch", "-p1", "-i", str(OPEN_EQ_SWITCH)], cwd=tmp_path, check=True, capture_output=True)
    patched = (tmp_path / "netlist" / REFERENCE.name).read_text()
    assert "XSWP INP GP GP SN" in patched and "XSWN INN GN VCM SN" in patched
    assert OPEN_EQ_SWITCH.read_text().startswith("Deliberate test bug")


# Second opinion: the ngspice form against the numpy form

def test_ngspice_shift_after_a_pulse_matches_numpy(tmp_path):
    assert shutil.which("ngspice"), "the stress tests need ngspice on PATH"
    assert os.environ.get("PDK_ROOT"), "the stress tests need PDK_ROOT, with the IHP SG13G2 kit in it"
    text, stressed = rewrite((CASES / "stress_pulse.spice").read_text(), "stress_pulse", MODEL)
    netlist = tmp_path / "cells.spice"
    netlist.write_text(text)
    values, _ = run(CASES / "stress_pulse.sp", netlist, tmp_path / "run", corner="tt")
    expected = MODEL.pulse(values["stress_start"], 1e-6 - 0.05e-9)
    print(f"ngspice {values['shift_gp'] * 1e3:.4f} mV, numpy {expected * 1e3:.4f} mV, lift {values['lift_gp'] * 1e3:.4f} mV, "
          f"off device {values['shift_gn'] * 1e3:.4f} mV", flush=True)
    assert values["stress_start"] == pytest.approx(1.1, abs=1e-6)
    assert values["shift_gp"] == pytest.approx(expected, rel=0.02)
    assert values["lift_gp"] == pytest.approx(values["shift_gp"], rel=1e-6)
    assert abs(values["shift_gn"]) < 1e-9


# Bench logic on a stand-in simulator

class StandIn(stress.Bench):
    """Decides on the second step against a fixed trip point, with COMP_CLK at fixed delays."""

    def __init__(self, trip, comp=(20.0, 21.0), plate_error=0.0):
        super().__init__("/nonexistent", "header", "cells", [], 3.3, 1.65)
        self.trip_v, self.comp, self.plate_error, self.calls = trip, comp, plate_error, []

    def simulate(self, mode, first, second, comp):
        self.calls.append((second, comp))
        sign = 1 if second > self.trip_v else -1
        return stress.Trial(3.3, 3.3 * sign, self.comp, second + self.plate_error, 0.0)


@pytest.mark.parametrize("trip", [-0.43e-3, 0.0, 2.71e-3, -15.9e-3, 15.9e-3])
def test_search_finds_the_trip_point(trip):
    bench = StandIn(trip)
    found, comp = bench.trip(1, (20.0, 21.0))
    print(f"trip {trip * 1e3:+.3f} mV found at {found * 1e3:+.4f} mV in {len(bench.calls)} runs", flush=True)
    assert abs(found - trip) <= 2 * stress.SEARCH_V / 2 ** stress.HALVINGS / 2 + 1e-12
    assert len(bench.calls) == stress.HALVINGS


@pytest.mark.parametrize("trip", [-16.5e-3, 16.5e-3])
def test_search_fails_when_the_decision_never_turns(trip):
    with pytest.raises(stress.StressError, match="never turned"):
        StandIn(trip).trip(0, (20.0, 21.0))


def test_release_follows_comp_clk():
    bench = StandIn(0.0, comp=(20.1, 23.9))
    found, comp = bench.trial(2, 1.65, 1e-3, (20.0, 21.0))
    assert comp == (20.1, 23.9) and [call[1] for call in bench.calls] == [(20.0, 21.0), (20.1, 23.9)]


@pytest.mark.parametrize("comp, runs", [((20.24, 21.0), 1), ((20.0, 20.76), 1), ((20.26, 21.0), 2), ((20.0, 20.74), 2)])
def test_release_tolerance(comp, runs):
    bench = StandIn(0.0, comp=comp)
    bench.trial(2, 1.65, 1e-3, (20.0, 21.0))
    assert len(bench.calls) == runs


def test_release_that_never_settles_fails():
    class Drifting(StandIn):
        def simulate(self, mode, first, second, comp):
            self.comp = (comp[0] + 1.0, comp[1])
            return super().simulate(mode, first, second, comp)

    with pytest.raises(stress.StressError, match="kept moving"):
        Drifting(0.0).trial(1, 1.65, 1e-3, (20.0, 21.0))


@pytest.mark.parametrize("error", [21e-6, -21e-6])
def test_plates_off_their_level_fail(error):
    with pytest.raises(stress.StressError, match="plates stood"):
        StandIn(0.0, plate_error=error).trial(0, 1.65, 1e-3, (20.0, 21.0))


@pytest.mark.parametrize("error", [19e-6, -19e-6])
def test_plates_within_tolerance_pass(error):
    StandIn(0.0, plate_error=error).trial(0, 1.65, 1e-3, (20.0, 21.0))


def test_undecided_output_fails():
    bench = StandIn(0.0)
    with pytest.raises(stress.StressError, match="no decision"):
        bench.decision(1.6, "case")
    assert bench.decision(-1.7, "case") == -1 and bench.decision(1.7, "case") == 1
    with pytest.raises(stress.StressError, match="no decision"):
        bench.decision(math.nan, "case")


@pytest.mark.parametrize("values, says", [({"comp1": 1.0}, "printed no second"), ({"comp1": 1.0, "second": math.nan}, "second = nan")])
def test_run_values_must_be_present_and_finite(values, says):
    with pytest.raises(BenchError, match=says):
        printed(values, ("comp1", "second"), "mode 0", "run.log")


def test_deck_releases_the_plates_before_comp_clk():
    bench = stress.Bench("/nonexistent", "header.spice", "cells.spice", [], 3.3, 1.65)
    deck = bench.deck(0, 1.65, 1e-3, (20.5, 22.0))
    assert "Vhold HOLD 0 PWL(0.0000n 3.3 29.5000n 3.3 29.6000n 0 1010.0000n 0 1010.1000n 3.3 1031.0000n 3.3 1031.1000n 0)" in deck
    assert "Vsip SIP 0 PWL(0.0000n 1.65 10.0000n 1.65 10.1000n 2.475 1010.0000n 2.475 1010.1000n 1.6505)" in deck
    assert "Vsin SIN 0 PWL(0.0000n 1.65 10.0000n 1.65 10.1000n 0.825 1010.0000n 0.825 1010.1000n 1.6495)" in deck


# Command outside signoff

def command(tmp_path, **changes):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(tmp_path / "header.spice"),
                       SIGNOFF_NETLIST=str(tmp_path / "cells.spice"), SIGNOFF_VDD="3.3", SIGNOFF_VCM="1.65")
    environment.update(changes)
    for name in [name for name, value in environment.items() if value is None]:
        del environment[name]
    return subprocess.run([sys.executable, str(BENCHES / "stress.py")], cwd=ROOT, env=environment, capture_output=True, text=True)


@pytest.mark.parametrize("changes, says", [
    ({"SIGNOFF_VCM": None}, "SIGNOFF_VCM is not set"),
    ({"SIGNOFF_VCM": "mid"}, "not a number"),
    ({"SIGNOFF_VCM": "3.4"}, "outside the supply"),
    ({"SIGNOFF_NETLIST": "/nonexistent/cells.spice"}, "cannot read"),
])
def test_command_fails_on_a_bad_environment(tmp_path, changes, says):
    (tmp_path / "cells.spice").write_text(REFERENCE.read_text())
    done = command(tmp_path, **changes)
    print(done.stdout, flush=True)
    assert done.returncode != 0 and says in done.stdout


def test_command_fails_on_a_netlist_without_gn(tmp_path):
    (tmp_path / "cells.spice").write_text(REFERENCE.read_text().replace(" GN ", " GX "))
    done = command(tmp_path)
    assert done.returncode != 0 and "has no net GN" in done.stdout and " = " not in done.stdout


def test_command_needs_no_numpy():
    script = ("import sys; sys.modules['numpy'] = None; sys.path.insert(0, 'benches'); import stress, stress_model; "
              "print(stress_model.load().spice_lines('gp1', 'TAIL', 'GP', 'G1')[0])")
    done = subprocess.run([sys.executable, "-c", script], cwd=ROOT, capture_output=True, text=True)
    print(done.stdout + done.stderr, end="", flush=True)
    assert done.returncode == 0 and done.stdout.startswith("Bshift_gp1 G1 GP")
