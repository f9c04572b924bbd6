# Specification bench tests

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
REFERENCE = ROOT / "netlist" / "comparator_reference.spice"
NARROW_INPUT = ROOT / "tests" / "cases" / "narrow_input.patch"
HALF_INPUT = ROOT / "tests" / "faults" / "half_input.patch"
RAMP = ROOT / "tests" / "cases" / "offset_ramp.sp"
RAMP_LINE = re.compile(r"ramp: decision (\d+) at (\S+) mV gives (\S+)")
MODE_DECKS = ("offset", "tdec", "supply", "kickback", "memory")
ROW_PARAMETERS = {"offset": {"vcm": 1.65, "mode": 0}, "tdec": {"vcm": 1.65, "mode": 0, "vod": 0.001},
                  "supply": {"vcm": 1.65, "mode": 0}, "kickback": {"vcm": 1.65, "mode": 0, "vid": 0.001},
                  "memory": {"vcm": 1.65, "mode": 0}, "noise": {"vcm": 1.65}}

sys.path.insert(0, str(BENCHES))
from comparator_deck import BenchError, run  # noqa: E402


@pytest.fixture(scope="module")
def simulator():
    """Fail, never skip, when ngspice or the kit is missing."""
    assert shutil.which("ngspice"), "the bench tests need ngspice on PATH"
    assert os.environ.get("PDK_ROOT"), "the bench tests need PDK_ROOT, with the IHP SG13G2 kit in it"


@pytest.fixture(scope="module")
def narrow(simulator, tmp_path_factory):
    """A copy of the reference whose input pair is 18 against 20 um, so that it has an offset of some mV."""
    folder = tmp_path_factory.mktemp("narrow")
    (folder / "netlist").mkdir()
    shutil.copy(REFERENCE, folder / "netlist" / REFERENCE.name)
    print("applying", NARROW_INPUT.name, flush=True)
    subprocess.run(["patch", "-p1", "--batch", "-i", str(NARROW_INPUT)], cwd=folder, check=True, capture_output=True)
    return folder / "netlist" / REFERENCE.name


def deck(name):
    return BENCHES / f"{name}.sp"


def ramp_trip(log):
    """The trip point in mV of a slow ramp: the middle of the one step where the decisions turn positive."""
    decisions = sorted((int(k), float(seen), float(sign)) for k, seen, sign in RAMP_LINE.findall(log))
    assert decisions, "the ramp deck reported no decision"
    assert [k for k, _, _ in decisions] == list(range(1, len(decisions) + 1)), "the ramp deck skipped a decision"
    signs = [sign for _, _, sign in decisions]
    assert 0 not in signs, "a decision of the ramp is missing"
    turns = [i for i in range(1, len(signs)) if signs[i] != signs[i - 1]]
    assert len(turns) == 1 and signs[0] < 0, f"the ramp's decisions do not turn once from negative to positive: {signs}"
    turn = turns[0]
    return (decisions[turn - 1][1] + decisions[turn][1]) / 2


def test_ramp_trip_reads_one_turn():
    log = "\n".join(f"ramp: decision {k} at {v} mV gives {s}" for k, v, s in [(1, -1.0, -1), (2, -0.5, -1), (3, 0.0, 1)])
    assert ramp_trip(log) == pytest.approx(-0.25)


@pytest.mark.parametrize("signs", [(1, -1, 1), (-1, 1, -1), (1, 1, 1), (-1, 0, 1)])
def test_ramp_trip_refuses_other_patterns(signs):
    log = "\n".join(f"ramp: decision {k + 1} at {k * 0.5} mV gives {s}" for k, s in enumerate(signs))
    with pytest.raises(AssertionError):
        ramp_trip(log)


def test_offset_search_matches_slow_ramp(narrow, tmp_path):
    values, _ = run(deck("offset"), narrow, tmp_path / "search", params={"vcm": 1.65, "mode": 0})
    searched = values["vos_mv"]
    print(f"binary search: {searched:.4f} mV", flush=True)
    assert abs(searched) > 2, "the narrow input device should give an offset of some millivolts"

    # A ramp of 4 mV over 32 decisions around the searched trip point
    _, log = run(RAMP, narrow, tmp_path / "ramp", params={"vcm": 1.65, "center": searched / 1000})
    ramped = ramp_trip(log)
    print(f"slow ramp: {ramped:.4f} mV", flush=True)
    assert ramped == pytest.approx(searched, abs=0.2)


def test_tdec_prints_no_value_for_a_wrong_decision(narrow, tmp_path):
    # The narrow device moves the trip point to about -11 mV, so -1 mV decides positive
    values, log = run(deck("tdec"), narrow, tmp_path / "minus", params={"vcm": 1.65, "mode": 0, "vod": -0.001})
    assert "tdec_ns" not in values
    assert "the decision is wrong or missing" in log
    values, _ = run(deck("tdec"), narrow, tmp_path / "plus", params={"vcm": 1.65, "mode": 0, "vod": 0.001})
    print(f"tdec at +1 mV: {values['tdec_ns']:.3f} ns", flush=True)
    assert 10 < values["tdec_ns"] < 30


@pytest.mark.parametrize("name", list(ROW_PARAMETERS))
def test_missing_parameter_fails(simulator, tmp_path, name):
    parameters = dict(ROW_PARAMETERS[name])
    dropped = "mode" if "mode" in parameters else "vcm"
    del parameters[dropped]
    print(f"{name} without {dropped}", flush=True)
    with pytest.raises(BenchError):
        run(deck(name), REFERENCE, tmp_path / name, params=parameters)


@pytest.mark.parametrize("name", MODE_DECKS)
@pytest.mark.parametrize("mode", [3, -1, 0.5])
def test_garbled_mode_fails(simulator, tmp_path, name, mode):
    parameters = dict(ROW_PARAMETERS[name], mode=mode)
    with pytest.raises(BenchError, match="mode is"):
        run(deck(name), REFERENCE, tmp_path / name, params=parameters)


def test_text_parameter_fails(simulator, tmp_path):
    with pytest.raises(BenchError):
        run(deck("noise"), REFERENCE, tmp_path / "noise", params={"vcm": "middle"})


def test_tdec_refuses_zero_overdrive(simulator, tmp_path):
    with pytest.raises(BenchError, match="too small"):
        run(deck("tdec"), REFERENCE, tmp_path / "zero", params={"vcm": 1.65, "mode": 0, "vod": 0})


def test_half_input_fault_applies(tmp_path):
    (tmp_path / "netlist").mkdir()
    shutil.copy(REFERENCE, tmp_path / "netlist" / REFERENCE.name)
    text = HALF_INPUT.read_text()
    assert text.splitlines()[0].startswith("Deliberate test bug")
    subprocess.run(["patch", "-p1", "--batch", "-i", str(HALF_INPUT)], cwd=tmp_path, check=True, capture_output=True)
    patched = (tmp_path / "netlist" / REFERENCE.name).read_text()
    assert "XMA DP INP TAIL BULK sg13_hv_pmos w=10u l=1u ng=4" in patched
    assert "XMB DN INN TAIL BULK sg13_hv_pmos w=20u l=1u ng=8" in patched


def test_pair_resize_changes_both_devices_and_dummies():
    from pair_size import resized
    text = resized(REFERENCE.read_text(), 12)
    assert "XMA DP INP TAIL BULK sg13_hv_pmos w=12u l=1u ng=8" in text
    assert "XMB DN INN TAIL BULK sg13_hv_pmos w=12u l=1u ng=8" in text
    assert text.count("TAIL VDD TAIL BULK sg13_hv_pmos w=1.5u l=1u ng=1") == 2


def test_pair_resize_refuses_a_netlist_without_the_pair():
    from pair_size import resized
    text = REFERENCE.read_text().replace("XMB DN INN TAIL", "XMB DN INN TAILX")
    with pytest.raises(BenchError, match="1 input devices"):
        resized(text, 12)


def test_bench_times_needs_a_signoff_run(tmp_path):
    from bench_times import tt_runs
    with pytest.raises(SystemExit, match="does not exist"):
        tt_runs(tmp_path, "offset")
    (tmp_path / "offset" / "ss_hot_mode_0_vcm_1.65").mkdir(parents=True)
    (tmp_path / "offset" / "ss_hot_mode_0_vcm_1.65" / "run.sp").write_text("* run\n")
    (tmp_path / "offset" / "tt_mode_0_vcm_1.65_sample_1").mkdir()
    (tmp_path / "offset" / "tt_mode_0_vcm_1.65_sample_1" / "run.sp").write_text("* run\n")
    with pytest.raises(SystemExit, match="no run at tt"):
        tt_runs(tmp_path, "offset")
    (tmp_path / "offset" / "tt_mode_0_vcm_1.65").mkdir()
    (tmp_path / "offset" / "tt_mode_0_vcm_1.65" / "run.sp").write_text("* run\n")
    assert [run.name for run in tt_runs(tmp_path, "offset")] == ["tt_mode_0_vcm_1.65"]


def spec_folder(tmp_path, values):
    spec = tmp_path / "spec"
    spec.mkdir()
    shutil.copy(ROOT / "tests" / "cases" / values, spec / "values.csv")
    return spec


def test_results_table_spans_each_corner(tmp_path):
    from datasheet_tables import results
    text = results(spec_folder(tmp_path, "datasheet_values.csv"))
    assert "| noise | mV | 0.2500 | 0.3200 |  |  |  |" in text
    assert "| decision_time | ns | 16.7000 to 16.9000 |" in text


@pytest.mark.parametrize("values, message", [("datasheet_values_garbled.csv", "unreadable line"),
                                             ("datasheet_values_no_corner.csv", "names no corner")])
def test_results_table_refuses_garbled_values(tmp_path, values, message):
    from datasheet_tables import TableError, results
    with pytest.raises(TableError, match=message):
        results(spec_folder(tmp_path, values))


def test_results_table_needs_values(tmp_path):
    from datasheet_tables import TableError, results
    with pytest.raises(TableError, match="does not exist"):
        results(tmp_path)


def tdec_runs(tmp_path, margins):
    spec = tmp_path / "spec"
    for corner in ("tt", "ss_hot", "ff_cold", "sf", "fs"):
        for mode, margin in zip((0, 1), margins):
            run = spec / "tdec" / f"{corner}_mode_{mode}_vcm_1.65_vod_0.001"
            run.mkdir(parents=True)
            run.joinpath("run.log").write_text(f"tp_ns = 16.0\ntdec_ns = 16.8\nsettle_mv = 0.001\nsettle_margin_ns = {margin}\n")
    return spec


@pytest.mark.parametrize("margins, least", [((17.0, 9.5), "9.50"), ((9.5, 17.0), "17.00")])
def test_timing_table_takes_the_least_margin_of_modes_1_and_2(tmp_path, margins, least):
    from datasheet_tables import timing
    assert f"| {least} at least |" in timing(tdec_runs(tmp_path, margins))


def test_timing_table_refuses_a_run_without_t_p(tmp_path):
    from datasheet_tables import TableError, timing
    spec = tdec_runs(tmp_path, (17.0, 9.5))
    (spec / "tdec" / "tt_mode_1_vcm_1.65_vod_0.001" / "run.log").write_text("tdec_ns = 16.8\n")
    with pytest.raises(TableError, match="printed no tp_ns"):
        timing(spec)


def test_timing_table_refuses_a_garbled_figure(tmp_path):
    from datasheet_tables import TableError, timing
    spec = tdec_runs(tmp_path, (17.0, 9.5))
    (spec / "tdec" / "fs_mode_1_vcm_1.65_vod_0.001" / "run.log").write_text("tp_ns = fast\n")
    with pytest.raises(TableError, match="is not a number"):
        timing(spec)
