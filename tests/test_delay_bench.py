# Delay bench tests

import csv
import inspect
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from pawtile import primitives

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "delay_bench.py"
CASES = ROOT / "tests" / "cases"
FLAT = CASES / "delay_flat.spice"
HIERARCHICAL = CASES / "delay_hierarchical.spice"
SCHEMATIC = ROOT / "netlist" / "delay_test.spice"

sys.path.insert(0, str(ROOT / "benches"))
import delay_bench  # noqa: E402
import delay_estimate  # noqa: E402
from delay_spice import BenchError, Netlist, kit_environment, printed  # noqa: E402


@pytest.fixture(scope="module")
def simulator():
    """Fail, never skip, when ngspice or the kit is missing."""
    assert shutil.which("ngspice"), "the delay bench tests need ngspice on PATH"
    assert os.environ.get("PDK_ROOT"), "the delay bench tests need PDK_ROOT, with the IHP SG13G2 kit in it"
    kit = Path(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")
    assert kit.is_file(), "the delay bench tests need the IHP SG13G2 kit in $PDK_ROOT/ihp-sg13g2"


def run_bench(*arguments):
    print("delay_bench.py", *arguments, flush=True)
    result = subprocess.run([sys.executable, str(BENCH), *map(str, arguments)], cwd=ROOT, capture_output=True, text=True)
    print(result.stdout + result.stderr, end="", flush=True)
    return result


def values_of(result):
    return {name: float(value) for name, value in re.findall(r"^(\w+_ns) = (\S+)$", result.stdout, re.MULTILINE)}


def assert_fails(result, reason):
    assert result.returncode != 0
    assert not re.search(r"^delay_(rise|fall)_ns", result.stdout, re.MULTILINE)
    assert "delay bench failed: " in result.stdout
    assert reason in result.stdout


def lines_netlist(folder, rise_ns, fall_ns, header="OUT IN VSS VDD IBIAS"):
    """A delay_test of ideal lines with the given delays, its ports in another order than the testbench's."""
    path = Path(folder) / "delay_lines_test.spice"
    path.write_text(f"* delay_test of ideal lines\n.include \"{CASES / 'delay_lines.spice'}\"\n"
                    f".subckt delay_test {header}\nX1 IN OUT IBIAS VDD VSS delay_lines rise={rise_ns}n fall={fall_ns}n\n"
                    ".ends delay_test\n")
    return path


# Measure known delays

@pytest.mark.parametrize("rise_ns, fall_ns, slower", [(40, 25, "rise"), (25, 40, "fall")])
def test_measures_known_delays(simulator, tmp_path, rise_ns, fall_ns, slower):
    result = run_bench("one", lines_netlist(tmp_path, rise_ns, fall_ns), "--build", tmp_path / "run")
    assert result.returncode == 0
    values = values_of(result)
    assert values["delay_rise_ns"] == pytest.approx(rise_ns, abs=0.002)
    assert values["delay_fall_ns"] == pytest.approx(fall_ns, abs=0.002)
    assert values["per_stage_rise_ns"] == pytest.approx(rise_ns / 3, abs=0.001)
    assert values["per_stage_fall_ns"] == pytest.approx(fall_ns / 3, abs=0.001)

    # Check OUT's edges, which repeat the 13 ns input edge
    assert values["out_10_90_after_rise_ns"] == pytest.approx(0.8 * 13, abs=0.002)
    assert values["out_10_90_after_fall_ns"] == pytest.approx(0.8 * 13, abs=0.002)
    assert f"worst = {slower}" in result.stdout


@pytest.mark.parametrize("delays", [(40, 25), (25, 40), (30, 30)])
def test_worst_is_the_longer_edge(delays):
    measured = dict(zip(("rise", "fall"), delays))
    expected = "fall" if delays[1] > delays[0] else "rise"
    assert delay_bench.worst(measured) == expected


# Refuse delays past the limit

@pytest.mark.parametrize("rise_ns, fall_ns, reason", [
    (59.9, 30, None),
    (60.1, 30, "delay after the rise of IN is 60.100 ns, longer than the limit of 60 ns"),
    (30, 60.1, "delay after the fall of IN is 60.100 ns, longer than the limit of 60 ns")])
def test_limit(simulator, tmp_path, rise_ns, fall_ns, reason):
    assert delay_bench.LIMIT_NS == 60
    result = run_bench("one", lines_netlist(tmp_path, rise_ns, fall_ns), "--build", tmp_path / "run")
    if reason is None:
        assert result.returncode == 0
        assert values_of(result)["delay_rise_ns"] == pytest.approx(59.9, abs=0.002)
    else:
        assert_fails(result, reason)


@pytest.mark.parametrize("edge", ["0", "-1"])
def test_edge_must_be_positive(tmp_path, edge):
    result = run_bench("one", FLAT, "--edge", edge, "--build", tmp_path)
    assert result.returncode != 0
    assert "the edge must be a positive time" in result.stderr


# Refuse what gives no delay

def test_output_that_never_moves_fails(simulator, tmp_path):
    assert_fails(run_bench("one", CASES / "delay_stuck.spice", "--build", tmp_path), "OUT does not fall after IN rises")


def test_garbled_netlist_fails(simulator, tmp_path):
    assert_fails(run_bench("one", CASES / "delay_garbled.spice", "--build", tmp_path), "ngspice exited with 1")


@pytest.mark.parametrize("name, reason", [("delay_absent.spice", "cannot read netlist"),
                                          ("delay_lines.spice", "defines no delay_test subcircuit")])
def test_missing_netlist_fails(tmp_path, name, reason):
    assert_fails(run_bench("one", CASES / name, "--build", tmp_path / "one"), reason)

    # Check that the sweep leaves no table behind
    (tmp_path / "sweep").mkdir()
    for table in ("delay.csv", "delay.md"):
        (tmp_path / "sweep" / table).write_text("stale\n")
    assert_fails(run_bench("sweep", "--netlist", CASES / name, "--schematic", HIERARCHICAL, "--build", tmp_path / "sweep"),
                 reason)
    assert not any((tmp_path / "sweep" / table).exists() for table in ("delay.csv", "delay.md"))


@pytest.mark.parametrize("header, reason", [
    ("OUT IN VSS VDD", "has no port IBIAS"),
    ("OUT IN VSS VDD IBIAS VBN", "has a port VBN, which the testbench does not drive"),
    ("OUT IN VSS VDD IBIAS IN", "lists a port twice")])
def test_ports_must_match(tmp_path, header, reason):
    with pytest.raises(BenchError, match=reason):
        Netlist(lines_netlist(tmp_path, 40, 25, header))


@pytest.mark.parametrize("log, reason", [("rise_ns = 2.1e+01\n", "printed 0 fall_ns lines instead of one"),
                                         ("rise_ns = 2.1e+01\nfall_ns = 2.2e+01\nfall_ns = 2.2e+01\n", "printed 2 fall_ns"),
                                         ("rise_ns = 2.1e+01\nfall_ns = nan-ish\n", "which is not a number")])
def test_printed_values_must_be_there_once(log, reason):
    with pytest.raises(BenchError, match=reason):
        printed(log, ("rise_ns", "fall_ns"), "ngspice.log")
    assert printed("rise_ns = 2.1e+01\nfall_ns = 2.2e+01\n", ("rise_ns", "fall_ns"), "ngspice.log") == {
        "rise_ns": 21.0, "fall_ns": 22.0}


def test_ports_are_read_from_the_subckt_line():
    assert Netlist(FLAT).instance() == "XDUT VDD VSS OUT IBIAS IN delay_test"
    assert Netlist(HIERARCHICAL).instance() == "XDUT IN OUT IBIAS VDD VSS delay_test"


def test_kit_must_be_there(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(BenchError, match="PDK_ROOT is not set"):
        kit_environment()
    (tmp_path / "nokit").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(BenchError, match="the kit has no ngspice set-up"):
        kit_environment()


# Trace the stages for the estimate

def test_sizes_follow_the_primitive():
    defaults = inspect.signature(primitives.delay).parameters
    n_bias, p_bias = defaults["n_bias"].default, defaults["p_bias"].default
    drawn = {"MN": defaults["n_size"].default, "MP": defaults["p_size"].default, "MNS": n_bias, "MPS": p_bias,
             "MB1": n_bias, "MB2": n_bias, "MB3": p_bias}
    estimated = {role: (round(width * 1e9), round(length * 1e9)) for role, (width, length) in delay_estimate.SIZES.items()}
    assert estimated == drawn

    # Check that the testbench's stage and mirror are drawn at the same sizes
    text = (ROOT / "benches" / "starved_stage.spice").read_text()
    names = {"MN": "XMN", "MP": "XMP", "MNS": "XMNS", "MPS": "XMPS", "MB1": "XMD", "MB2": "XMM", "MB3": "XMP"}
    for role, (width, length) in delay_estimate.SIZES.items():
        block = "starved_bias" if role.startswith("MB") else "starved_stage"
        body = text[text.index(f".subckt {block}"):text.index(f".ends {block}")]
        assert re.search(rf"^{names[role]} .* w={width * 1e6:g}u l={length * 1e6:g}u ", body, re.MULTILINE), role


@pytest.mark.parametrize("path, wiring_ff", [(FLAT, [1.5, 1.5, 1.0]), (HIERARCHICAL, [0, 0, 0]), (SCHEMATIC, [0, 0, 0])])
def test_traces_three_stages(path, wiring_ff):
    devices, capacitors = delay_estimate.circuit(path.read_text())
    outputs = delay_estimate.stages(devices)
    assert [output.split("/")[-1] for output in outputs] == ["Y1", "Y2", "OUT"]
    assert [delay_estimate.wiring(capacitors, output) * 1e15 for output in outputs] == pytest.approx(wiring_ff)


@pytest.mark.parametrize("old, new, reason", [
    ("XMP2 Y2 Y1 XP2 VDD sg13_hv_pmos w=2u l=0.4u", "XMP2 Y2 Y1 XP2 VDD sg13_hv_pmos w=2u l=0.5u",
     "the MP of stage 2 (input Y1) is 2/0.5 um, but the estimate assumes 2/0.4 um"),
    ("XMB VBP VBP VDD VDD sg13_hv_pmos w=2u", "XMB VBP VBP VDD VDD sg13_hv_pmos w=1u",
     "the MB3 of the bias is 1/2 um, but the estimate assumes 2/2 um"),
    ("XMNS2 XN2 IBIAS", "XMNS2 XN2 VBP", "the stages' MNS take their gates from 2 nets (IBIAS, VBP) instead of one"),
    ("XMN3 OUT Y2", "XMN3 Y3 Y2", "stage 3 (input Y2) has 0 nets shared by its NMOS and PMOS"),
    ("XMP3 OUT Y2 XP3 VDD", "XMP3 Y3 Y2 XP3 VDD", "stage 3 (input Y2) has 0 nets shared"),
    ("XMNS1 XN1 IBIAS VSS", "XMNS1 XN1 IBIAS VDD", "stage 1 (input IN) has no MNS"),
    ("Cw4 Y1 Y2 0.5f", "Cw4 Y1 Y2 half", "cannot read half as a number"),
    ("Cw4 Y1 Y2 0.5f", "Rw4 Y1 Y2 10", "Rw4 is an element that the estimate does not read"),
    (".ends delay_test", "", ".subckt delay_test has no .ends")])
def test_trace_refuses(old, new, reason):
    text = FLAT.read_text()
    assert old in text
    with pytest.raises(BenchError, match=re.escape(reason)):
        delay_estimate.stages(delay_estimate.circuit(text.replace(old, new))[0])


@pytest.mark.parametrize("width, fits", [("2u", True), ("2000n", True), ("2e-6", True), ("2.001u", False), ("1.999u", False)])
def test_sizes_must_be_equal(width, fits):
    text = FLAT.read_text().replace("XMP2 Y2 Y1 XP2 VDD sg13_hv_pmos w=2u", f"XMP2 Y2 Y1 XP2 VDD sg13_hv_pmos w={width}")
    devices = delay_estimate.circuit(text)[0]
    if fits:
        assert delay_estimate.stages(devices)[-1] == "OUT"
    else:
        with pytest.raises(BenchError, match="the MP of stage 2"):
            delay_estimate.stages(devices)


@pytest.mark.parametrize("depth, fits", [(10, True), (11, False)])
def test_nesting_depth(depth, fits):
    """Subcircuits L1 to L<depth> below delay_test, each placing the next, with one device in the last."""
    lines = [".subckt delay_test IN OUT IBIAS VDD VSS", "X1 IN OUT VSS L1", ".ends delay_test"]
    for level in range(1, depth + 1):
        inner = f"X1 A B C L{level + 1}" if level < depth else "XM B A C C sg13_hv_nmos w=1u l=0.45u"
        lines += [f".subckt L{level} A B C", inner, f".ends L{level}"]
    if fits:
        devices, _ = delay_estimate.circuit("\n".join(lines))
        assert [(device.drain, device.gate, device.source) for device in devices] == [("OUT", "IN", "VSS")]
    else:
        with pytest.raises(BenchError, match="nest more than 10 deep"):
            delay_estimate.circuit("\n".join(lines))


def test_trace_refuses_a_chain_that_ends_elsewhere():
    text = HIERARCHICAL.read_text().replace("X3 Y2 OUT IBIAS", "X3 Y2 Y3 IBIAS")
    text = text.replace(".ends delay_test", "X4 Y3 OUT IBIAS VBP VDD VSS VSS VDD starved\n.ends delay_test")
    with pytest.raises(BenchError, match="the third stage drives Y3, not OUT"):
        delay_estimate.stages(delay_estimate.circuit(text)[0])


# Compare the estimate with the simulation

@pytest.mark.parametrize("path, extracted", [(SCHEMATIC, False), (FLAT, True)])
def test_estimate_agrees_with_simulation(simulator, tmp_path, path, extracted):
    simulated = values_of(run_bench("one", path, "--build", tmp_path / "delay"))
    estimated = values_of(run_bench("estimate", path, "--build", tmp_path / "estimate", *(["--extracted"] if extracted else [])))
    low, high = delay_bench.AGREEMENT
    for edge in ("rise", "fall"):
        ratio = estimated[f"estimate_per_stage_{edge}_ns"] / simulated[f"per_stage_{edge}_ns"]
        print(f"{path.name} {edge}: estimate / simulation = {ratio:.3f}")
        assert low <= ratio <= high


def canned_log(low, high):
    return (f"current_p = 2.6e-06\ncurrent_n = 2.5e-06\nthreshold_up = 2.5\nthreshold_down = 0.75\n"
            f"y = {low}\ngate_next = 3e-15\ngate_load = 5e-15\ndrain = 1e-15\n"
            f"y = {high}\ngate_next = 3e-15\ngate_load = 5e-15\ndrain = 1e-15\n")


@pytest.mark.parametrize("low, high, inverts", [(0.329, 2.971, True), (0.331, 2.971, False), (0.329, 2.969, False)])
def test_estimate_stage_must_invert(monkeypatch, tmp_path, low, high, inverts):
    monkeypatch.setattr(delay_estimate, "run_deck", lambda *arguments: canned_log(low, high))
    if inverts:
        values = delay_estimate.operating_points("tt", 1, tmp_path, {})
        assert values["y"] == [low, high] and values["drain"] == [1e-15, 1e-15]
    else:
        with pytest.raises(BenchError, match="the estimate's stage does not invert"):
            delay_estimate.operating_points("tt", 1, tmp_path, {})


def test_estimate_needs_both_operating_points(monkeypatch, tmp_path):
    log = canned_log(0.0, 3.3)
    monkeypatch.setattr(delay_estimate, "run_deck", lambda *arguments: log[:log.rindex("y = ")])
    with pytest.raises(BenchError, match="printed 1 y lines instead of two"):
        delay_estimate.operating_points("tt", 1, tmp_path, {})


@pytest.mark.parametrize("ratio, agrees", [(0.799, False), (0.8, True), (1.0, True), (1.25, True), (1.251, False)])
def test_agreement_limits(ratio, agrees):
    assert delay_bench.AGREEMENT == (0.8, 1.25)
    row = {"netlist": "extracted", "corner": "tt", "input_edge": "rise", "per_stage_ns": "8.000",
           "estimate_ns": f"{8 * ratio:.4f}"}
    assert (delay_bench.disagreements([row]) == []) == agrees


def test_sweep_fails_on_disagreement(monkeypatch, tmp_path, capsys):
    row = {"netlist": "extracted", "corner": "tt", "temp_c": "27", "input_edge": "rise", "total_ns": "30.000",
           "per_stage_ns": "10.000", "estimate_ns": "5.000", "out_10_90_ns": "10.000", "worst": "yes"}
    rows = [row, dict(row, input_edge="fall", estimate_ns="10.000", worst="")]
    monkeypatch.setattr(delay_bench, "sweep", lambda *arguments: rows)
    assert delay_bench.main(["sweep", "--netlist", str(FLAT), "--schematic", str(HIERARCHICAL), "--build", str(tmp_path)]) == 1
    assert "extracted tt rise: the estimate is 0.500 times the simulated delay" in capsys.readouterr().out
    assert not (tmp_path / "delay.csv").exists()
    assert not (tmp_path / "delay.md").exists()


# Run the whole table

def test_sweep_writes_tables(simulator, tmp_path):
    result = run_bench("sweep", "--netlist", FLAT, "--schematic", SCHEMATIC, "--build", tmp_path)
    assert result.returncode == 0
    with open(tmp_path / "delay.csv") as stream:
        rows = list(csv.DictReader(stream))
    assert [(row["netlist"], row["corner"], row["input_edge"]) for row in rows] == [
        (netlist, corner, edge) for netlist in ("extracted", "schematic") for corner in ("tt", "ss_hot", "ff_cold")
        for edge in ("rise", "fall")]
    for row in rows:
        assert float(row["per_stage_ns"]) == pytest.approx(float(row["total_ns"]) / 3, abs=0.001)
        assert 5 < float(row["per_stage_ns"]) < 10
    summary = (tmp_path / "delay.md").read_text()
    assert summary.count("| extracted |") == 3 and summary.count("| schematic |") == 3
