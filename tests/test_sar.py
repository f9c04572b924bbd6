# Behavioural SAR tests

import dataclasses
import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
TABLE_NAMES = ("sar_tail.csv", "sar_timing.csv", "sar_alpha.csv")

sys.path.insert(0, str(ROOT / "benches"))
import sar  # noqa: E402
import stress_model  # noqa: E402
from sar import LSB, TableError  # noqa: E402

# The stand-in tables in tests/cases are invented, in the format of the real ones; these are their tt lines
TAIL_TT = [(-1.65, 2.05), (-1.2, 2.12), (-0.8, 2.27), (-0.4, 2.56), (-0.1, 2.73), (0.0, 2.75),
           (0.1, 2.73), (0.4, 2.56), (0.8, 2.27), (1.2, 2.12), (1.65, 2.05)]
TP_TT, TDEC_TT = 21.2e-9, 22.0e-9
ALPHA_TT = {
    1: {-0.001: 0.0460, -0.01: 0.0455, -0.1: 0.0436, -0.4: 0.0381, -1.65: 0.0266,
        0.001: 0.0460, 0.01: 0.0455, 0.1: 0.0446, 0.4: 0.0391, 1.65: 0.0276},
    2: {-0.001: 0.0465, -0.01: 0.0460, -0.1: 0.0441, -0.4: 0.0386, -1.65: 0.0271,
        0.001: 0.0465, 0.01: 0.0460, 0.1: 0.0451, 0.4: 0.0396, 1.65: 0.0281},
}
IDLE_LARGEST = {127, 128, 255, 256, 383, 384, 639, 640, 767, 768, 895, 896}


@pytest.fixture(scope="module")
def model():
    return stress_model.load()


@pytest.fixture(scope="module")
def standin(model):
    return sar.load_tables(CASES, model.step)


# Idle mode on the real tables

def test_idle_tt_largest_dnl_codes(model):
    for name in TABLE_NAMES:
        assert (ROOT / "benches" / name).is_file(), f"benches/{name} is not written yet"
    corners = sar.load_tables(sar.TABLES, model.step)
    result = sar.study(corners["tt"], model, 0)
    codes = sar.largest(result.dnl)
    print("largest |DNL| in idle mode at tt:", ", ".join(f"{code} {result.dnl[code - 1]:+.3f}" for code in codes), flush=True)
    assert set(codes) == IDLE_LARGEST


# Without stress or loss

@pytest.mark.parametrize("mode", [0, 1, 2])
def test_without_stress_or_loss_the_sar_is_ideal(model, standin, mode):
    unstressed = dataclasses.replace(model, gain=0.0)
    result = sar.study(standin["tt"], unstressed, mode, loss=False)
    code, dnl = sar.worst(result.dnl)
    print(f"mode {mode} without stress: worst DNL {dnl:+.2e} LSB at {code}, code error {result.error}", flush=True)
    assert numpy.max(numpy.abs(result.levels - sar.ideal_levels())) < 1e-4 * LSB
    assert abs(dnl) < 1e-4
    assert result.error == 0
    assert len(result.missing) == 0
    assert result.monotonic


# One input by hand

def tail_by_hand(vd):
    for (x0, y0), (x1, y1) in zip(TAIL_TT, TAIL_TT[1:]):
        if x0 <= vd <= x1:
            return y0 + (y1 - y0) * (vd - x0) / (x1 - x0)
    raise AssertionError(f"{vd} V lies outside the stand-in tail table")


def alpha_by_hand(mode, residue):
    sign = 1 if residue > 0 else -1
    points = sorted((abs(r), alpha) for r, alpha in ALPHA_TT[mode].items() if r * sign > 0)
    x = math.log10(abs(residue))
    for (r0, a0), (r1, a1) in zip(points, points[1:]):
        if r0 <= abs(residue) <= r1:
            return a0 + (a1 - a0) * (x - math.log10(r0)) / (math.log10(r1) - math.log10(r0))
    raise AssertionError(f"{residue} V lies outside the stand-in alpha table")


@pytest.mark.parametrize("mode", [0, 1, 2])
def test_three_steps_by_hand(model, standin, mode):
    gain, tau, step = model.gain, model.tau, model.step
    vin = -0.825 - 0.0005

    def relax(shift, stress, seconds):
        return gain * stress + (shift - gain * stress) * math.exp(-seconds / tau)

    def stresses(residue):
        tail = tail_by_hand(residue)
        return max(tail - (1.65 + residue / 2), 0.0), max(tail - (1.65 - residue / 2), 0.0)

    # Rest balanced, then sample
    balanced = tail_by_hand(0.0) - 1.65
    shift_p = shift_n = gain * balanced
    if mode == 0:
        stress_p, stress_n = stresses(vin)
        shift_p, shift_n = relax(shift_p, stress_p, step), relax(shift_n, stress_n, step)

    # Run three steps
    residue = vin
    expected = []
    for k in range(3):
        before = residue
        if mode:
            residue = residue * (1 - alpha_by_hand(mode, residue))
        stress_p, stress_n = stresses(residue)
        shift_p, shift_n = relax(shift_p, stress_p, TP_TT), relax(shift_n, stress_n, TP_TT)
        decision = 1 if residue + shift_p - shift_n > 0 else -1
        expected.append((before, residue, shift_p, shift_n, decision))
        if mode == 0:
            shift_p, shift_n = relax(shift_p, stress_p, step - TP_TT), relax(shift_n, stress_n, step - TP_TT)
        elif mode == 1:
            shift_p, shift_n = relax(shift_p, stress_p, TDEC_TT - TP_TT), relax(shift_n, stress_n, TDEC_TT - TP_TT)
            shift_p, shift_n = relax(shift_p, balanced, step - TDEC_TT), relax(shift_n, balanced, step - TDEC_TT)
        else:
            shift_p, shift_n = relax(shift_p, stress_p, TDEC_TT - TP_TT), relax(shift_n, stress_n, TDEC_TT - TP_TT)
            shift_p, shift_n = relax(shift_p, 0.0, 500e-9 - TDEC_TT), relax(shift_n, 0.0, 500e-9 - TDEC_TT)
            shift_p, shift_n = relax(shift_p, balanced, 500e-9), relax(shift_n, balanced, 500e-9)
        residue = residue - decision * 1.65 / 2 ** (k + 1)

    # Compare with the loop's trace
    _, trace = sar.convert([vin], standin["tt"], model, mode, trace=True)
    for k, (before, after, shift_p, shift_n, decision) in enumerate(expected):
        print(f"mode {mode} step {k}: residue {before:+.6f} -> {after:+.6f} V, tail {tail_by_hand(after):.6f} V, "
              f"shifts {shift_p * 1000:.4f} and {shift_n * 1000:.4f} mV, decision {decision:+d}", flush=True)
        assert trace.before[k, 0] == pytest.approx(before, abs=1e-9)
        assert trace.after[k, 0] == pytest.approx(after, abs=1e-9)
        assert trace.shift_p[k, 0] == pytest.approx(shift_p, abs=1e-9)
        assert trace.shift_n[k, 0] == pytest.approx(shift_n, abs=1e-9)
        assert trace.decision[k, 0] == decision

    # Check that the idle stress overturns the second decision
    if mode == 0:
        assert expected[1][1] < 0 and expected[1][4] == 1


def test_idle_step_after_the_msb_by_hand(model, standin):
    """vin = -0.8255 V at tt on the stand-in tables, worked out on paper.

    Neither device is clamped at this residue, so the difference of the stresses, stress_p - stress_n, is -r:
    0.8255 V through the sampling step and step 0, 2 us in all, then 0.0005 V for t_p = 21.2 ns of step 1.
    shift_p - shift_n = 3.241 mV/V * (0.0005 + (0.8255 * (1 - e^-8) - 0.0005) * e^-0.0848)
                      = 3.241 mV/V * (0.0005 + 0.8247231 * 0.9186964) = 3.241 mV/V * 0.7581722 = 2.4572 mV,
    so step 1 sees -0.5 mV + 2.457 mV = +1.957 mV and decides +1, against the sign of its residue.
    """
    _, trace = sar.convert([-0.8255], standin["tt"], model, 0, trace=True)
    print(f"step 1: residue {trace.after[1, 0] * 1e3:+.4f} mV, shift difference "
          f"{(trace.shift_p[1, 0] - trace.shift_n[1, 0]) * 1e3:.4f} mV, decision {trace.decision[1, 0]:+d}", flush=True)
    assert trace.decision[0, 0] == -1
    assert trace.after[1, 0] == pytest.approx(-0.0005, abs=1e-12)
    assert trace.shift_p[1, 0] - trace.shift_n[1, 0] == pytest.approx(2.4572e-3, abs=0.0002e-3)
    assert trace.decision[1, 0] == 1


# Metrics on synthetic transfers

@pytest.mark.parametrize("codes, expected", [
    (list(range(16)), []),
    ([0, 1, 2, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15], [3]),
    (list(range(1, 16)), [0]),
    (list(range(15)), [15]),
    ([0, 0, 1, 1, 2, 3, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 15], []),
])
def test_missing_codes(codes, expected):
    print("missing codes of", codes, flush=True)
    assert list(sar.missing_codes(codes, count=16)) == expected


@pytest.mark.parametrize("codes, expected", [
    ([0, 1, 1, 2, 3, 3, 4], True),
    ([0, 1, 2, 1, 3, 4], False),
    ([0, 1, 2, 3, 4, 3], False),
    ([5, 5, 5], True),
])
def test_monotonic(codes, expected):
    assert sar.monotonic(codes) is expected


@pytest.mark.parametrize("values, expected", [
    ([0.1, -0.5, 0.4], (2, -0.5)),
    ([0.1, 0.4, -0.5], (3, -0.5)),
    ([0.5, -0.4, 0.1], (1, 0.5)),
    ([-0.4, 0.5, 0.1], (2, 0.5)),
])
def test_worst_takes_largest_magnitude(values, expected):
    assert sar.worst(numpy.array(values)) == expected


def test_largest_orders_by_magnitude():
    values = numpy.array([0.1, -0.9, 0.3, 0.8, -0.2])
    assert sar.largest(values, count=3) == [2, 4, 3]
    assert sar.largest(values[::-1], count=3) == [4, 2, 3]


def test_dnl_and_inl_of_one_moved_edge():
    levels = sar.ideal_levels().copy()
    levels[255] -= 0.3 * LSB
    dnl, inl = sar.dnl_of(levels), sar.inl_of(levels)
    print(f"edge 256 moved down by 0.3 LSB: DNL {dnl[254]:+.3f} at 255, {dnl[255]:+.3f} at 256", flush=True)
    assert dnl[254] == pytest.approx(-0.3) and dnl[255] == pytest.approx(0.3)
    assert numpy.count_nonzero(numpy.abs(dnl) > 1e-9) == 2
    assert sar.worst(inl) == (256, pytest.approx(-0.3))

    # Merge two edges into a missing code
    levels[256] = levels[255]
    assert sar.dnl_of(levels)[255] == pytest.approx(-1)


def test_code_error_against_the_ideal_converter():
    vin = sar.sweep_inputs(per_lsb=4)
    codes = sar.ideal_codes(vin)
    assert sar.code_error(vin, codes) == (0, vin[0])

    # Put unequal errors in both orders
    first, second = codes.copy(), codes.copy()
    first[100], first[3000] = codes[100] + 1, codes[3000] - 2
    second[100], second[3000] = codes[100] - 2, codes[3000] + 1
    assert sar.code_error(vin, first) == (2, vin[3000])
    assert sar.code_error(vin, second) == (2, vin[100])


def result_like(idle, **changes):
    return dataclasses.replace(idle, mode=1, loss=True, **changes)


def test_worse_than_idle_just_past_each_figure():
    dnl = numpy.zeros(sar.CODES - 2)
    dnl[10] = 0.5
    idle = sar.Result("tt", 0, False, sar.ideal_levels(), dnl, numpy.zeros(sar.CODES - 1), numpy.array([], dtype=int),
                      True, 1, 0.0)
    assert sar.worse_than_idle(result_like(idle), idle) == []

    # Worsen one figure at a time by the least step
    more_dnl = dnl.copy()
    more_dnl[20] = -0.5001
    assert sar.worse_than_idle(result_like(idle, missing=numpy.array([7])), idle) == ["missing codes"]
    assert sar.worse_than_idle(result_like(idle, dnl=more_dnl), idle) == ["worst DNL"]
    assert sar.worse_than_idle(result_like(idle, error=2), idle) == ["worst code error"]
    assert sar.worse_than_idle(result_like(idle, monotonic=False), idle) == ["monotonicity"]
    assert sar.worse_than_idle(idle, result_like(idle, error=2, monotonic=False)) == []

    # State the row from the mitigated results
    line = sar.verdict([idle, result_like(idle, error=2), dataclasses.replace(idle, mode=2, loss=True)])
    print(line, flush=True)
    assert line == ("pawtile:sar-mitigation stays open: mode 1 at tt is worse than idle on worst code error; "
                    "mode 2 at tt is not worse than idle")


# Loss and tail lookup

def test_loss_holds_the_ends_and_follows_the_sign(standin):
    corner = standin["tt"]
    residues = numpy.array([-3.0, -1.65, -0.2, -0.0001, 0.0001, 0.2, 1.65, 3.0])
    found = corner.loss(1, residues)
    expected = [0.0266, 0.0266, alpha_by_hand(1, -0.2), 0.0460, 0.0460, alpha_by_hand(1, 0.2), 0.0276, 0.0276]
    assert found == pytest.approx(expected, abs=1e-12)
    assert corner.loss(2, 0.2) == pytest.approx(alpha_by_hand(2, 0.2), abs=1e-12)


# Garbled and missing tables

def edit(text, old, new):
    assert old in text, f"the stand-in table lacks {old!r}"
    return text.replace(old, new, 1)


def keep_only(text, starts):
    return "".join(line + "\n" for line in text.splitlines() if line.startswith(starts))


GARBLED = {
    "no tail table": ("sar_tail.csv", None, "does not exist"),
    "tail column renamed": ("sar_tail.csv", lambda text: edit(text, "tail_v", "tail"), "has no column tail_v"),
    "tail not a number": ("sar_tail.csv", lambda text: edit(text, "tt,-0.4,2.56", "tt,-0.4,2.56 V"), "not a number"),
    "tail short line": ("sar_tail.csv", lambda text: edit(text, "tt,-0.4,2.56", "tt,-0.4"), "has 2 fields, not 3"),
    "tail corner missing": ("sar_tail.csv", lambda text: text.replace("ss_hot", "sf"), "fewer than two lines for ss_hot"),
    "tail vd twice": ("sar_tail.csv", lambda text: edit(text, "tt,-0.1,2.73", "tt,-0.4,2.73"), "twice"),
    "tail range short": ("sar_tail.csv", lambda text: edit(text, "tt,1.65,2.05\n", ""), "not the whole range"),
    "tail above VDD": ("sar_tail.csv", lambda text: edit(text, "tt,0,2.75", "tt,0,3.75"), "outside 0 to 3.3"),
    "timing header only": ("sar_timing.csv", lambda text: keep_only(text, ("#", "corner,")), "holds no rows"),
    "tail notes only": ("sar_tail.csv", lambda text: keep_only(text, ("#",)), "has no header line"),
    "timing t_p after t_dec": ("sar_timing.csv", lambda text: edit(text, "tt,1,21.2,22.0", "tt,1,22.0,21.2"), "t_p < t_dec"),
    "timing mode missing": ("sar_timing.csv", lambda text: edit(text, "ff_cold,2,22.3,23.0\n", ""), "no line for ff_cold mode 2"),
    "timing unknown mode": ("sar_timing.csv", lambda text: edit(text, "tt,2,", "tt,3,"), "is not one of"),
    "timing line twice": ("sar_timing.csv", lambda text: text + "tt,0,21.2,22.0\n", "appears twice"),
    "alpha residue missing": ("sar_alpha.csv", lambda text: edit(text, "tt,1,-0.4,0.0381\n", ""), "at -0.4 V"),
    "alpha above one": ("sar_alpha.csv", lambda text: edit(text, "tt,2,0.1,0.0451", "tt,2,0.1,1.2"), "outside 0 to 1"),
    "alpha not finite": ("sar_alpha.csv", lambda text: edit(text, "tt,2,0.1,0.0451", "tt,2,0.1,nan"), "not a finite number"),
    "alpha residue zero": ("sar_alpha.csv", lambda text: text + "tt,1,0,0.046\n", "residue of zero"),
    "alpha residue twice": ("sar_alpha.csv", lambda text: text + "tt,1,0.4,0.039\n", "twice"),
}


def garbled_folder(folder, name, change):
    for table in TABLE_NAMES:
        shutil.copy(CASES / table, folder / table)
    if change is None:
        (folder / name).unlink()
    else:
        (folder / name).write_text(change((CASES / name).read_text()))
    return folder


@pytest.mark.parametrize("case", GARBLED)
def test_garbled_table_fails(tmp_path, model, case):
    name, change, reason = GARBLED[case]
    folder = garbled_folder(tmp_path, name, change)
    with pytest.raises(TableError, match=reason) as caught:
        sar.load_tables(folder, model.step)
    print(f"{case}: {caught.value}", flush=True)


@pytest.mark.parametrize("case", ["no tail table", "alpha residue missing"])
def test_cli_fails_on_a_bad_table(tmp_path, capsys, case):
    name, change, reason = GARBLED[case]
    folder = garbled_folder(tmp_path, name, change)
    assert sar.main(["--tables", str(folder), "--report", str(tmp_path / "report.md")]) == 1
    out = capsys.readouterr().out
    print(out, end="", flush=True)
    assert "sar failed: " in out and reason in out
    assert not (tmp_path / "report.md").exists()


# Command line

def test_cli_writes_table_report_and_plot(tmp_path, capsys):
    report, picture = tmp_path / "report.md", tmp_path / "dnl.png"
    assert sar.main(["--tables", str(CASES), "--report", str(report), "--plot", str(picture)]) == 0
    out = capsys.readouterr().out
    print(out, end="", flush=True)
    text = report.read_text()
    assert sum(line.startswith("| ") for line in text.splitlines()) == 1 + len(sar.VARIANTS) * len(sar.CORNERS)
    assert "Largest |DNL| in idle mode at tt: " in text
    assert "pawtile:sar-mitigation " in text and text in out + "\n"
    assert picture.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert picture.stat().st_size < 100_000


def test_loop_runs_without_matplotlib(model, standin):
    script = ("import sys; sys.modules['matplotlib'] = None; sys.path.insert(0, 'benches'); import sar, stress_model; "
              "model = stress_model.load(); corners = sar.load_tables('tests/cases', model.step); "
              "print(sar.convert([0.1], corners['tt'], model, 2)[0])")
    done = subprocess.run([sys.executable, "-c", script], cwd=ROOT, capture_output=True, text=True)
    print(done.stdout + done.stderr, end="", flush=True)
    assert done.returncode == 0
    assert int(done.stdout) == sar.convert([0.1], standin["tt"], model, 2)[0]
