# Switch-order judge tests

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
VDD = 3.3
PEAK_A = 10e-6
END_NS = 60

sys.path.insert(0, str(ROOT / "benches"))
import switch_order  # noqa: E402
from switch_order import COLUMNS, THRESHOLD_A, JudgeError  # noqa: E402


def lone_pulses():
    """One 10 uA pulse for each switch, apart from the other switches of its gate, and two RDY pulses."""
    return {
        "series_p": [(2, 4)], "vcm_p": [(8, 10)], "vdd_p": [(14, 16)],
        "series_n": [(2, 4)], "vcm_n": [(8, 10)], "vdd_n": [(14, 16)],
        "rdy": [(1, 3, VDD), (31, 33, VDD)],
    }


def level(pulses, time_ns):
    """A pulse (start, end[, peak]) rises over 1 ns from start, holds its peak and falls over 1 ns from end."""
    for start, end, *peak in pulses:
        if start + 1 <= time_ns <= end:
            return peak[0] if peak else PEAK_A
    return 0.0


def rows(pulses):
    """One row a nanosecond, so that every corner of a pulse is a time point."""
    return [[time_ns * 1e-9] + [level(pulses[name], time_ns) for name in COLUMNS[1:]] for time_ns in range(END_NS + 1)]


def above(start, end, peak=PEAK_A):
    """Where a pulse lies above 1 uA, in nanoseconds."""
    share = THRESHOLD_A / peak
    return start + share, end + 1 - share


def write(path, table, header=" ".join(COLUMNS)):
    words = [" ".join(value if isinstance(value, str) else f"{value:.12g}" for value in row) for row in table]
    path.write_text("\n".join([header] + words) + "\n")
    return path


def judged(capsys, *arguments):
    code = switch_order.main([str(argument) for argument in arguments])
    return code, capsys.readouterr().out


def overlap_of(output):
    found = re.findall(r"^overlap_ps = (\S+)$", output, re.MULTILINE)
    assert len(found) == 1, "expected exactly one overlap_ps line"
    return float(found[0])


def assert_fails(code, output, reason):
    assert code == 1
    assert "overlap_ps" not in output
    assert re.search(r"^switch_order failed: ", output, re.MULTILINE)
    assert reason in output


def judge_pulses(capsys, tmp_path, pulses, *arguments):
    path = write(tmp_path / "switch_order.dat", rows(pulses))
    return judged(capsys, path, "--decisions", 2, "--vdd", VDD, *arguments)


# Measure a known overlap

def test_hand_worked_overlap(capsys, tmp_path):
    # Cross 1 uA at 24.1 and 34.9 ns on the series switch, at 32.25 and 44.75 ns on the VCM tie
    pulses = lone_pulses()
    pulses["series_p"].append((24, 34, 10e-6))
    pulses["vcm_p"].append((32, 44, 4e-6))
    code, output = judge_pulses(capsys, tmp_path, pulses)
    assert code == 0
    assert overlap_of(output) == pytest.approx((34.9 - 32.25) * 1e3, abs=0.01)
    assert "GP series switch with VCM tie at 32.250 ns" in output


def test_no_overlap_gives_zero(capsys, tmp_path):
    code, output = judge_pulses(capsys, tmp_path, lone_pulses())
    assert code == 0
    assert overlap_of(output) == 0
    assert "longest overlap" not in output


def test_crossings_interpolate_between_uneven_steps():
    time = [0.0, 1e-9, 4e-9, 5e-9, 9e-9]
    current = [0.0, 0.5e-6, 3.5e-6, 3.5e-6, 0.0]
    start, end = switch_order.intervals(time, current, THRESHOLD_A)[0]
    assert start == pytest.approx(1.5e-9, abs=1e-17)
    assert end == pytest.approx(5e-9 + 4e-9 * 2.5 / 3.5, abs=1e-17)


def test_stretches_open_at_either_end():
    time = [0.0, 1e-9, 2e-9, 3e-9]
    found = switch_order.intervals(time, [2e-6, 0.0, 0.0, 2e-6], THRESHOLD_A)
    assert found == [(0.0, pytest.approx(0.5e-9)), (pytest.approx(2.5e-9), 3e-9)]


def test_touching_stretches_do_not_overlap():
    assert switch_order.overlaps([(1.0, 2.0)], [(2.0, 3.0)]) == []
    assert switch_order.overlaps([(1.0, 2.5), (4.0, 6.0)], [(2.0, 5.0)]) == [(2.0, 0.5), (4.0, 1.0)]


# Count only currents above 1 uA

@pytest.mark.parametrize("peak, counted", [(1.001e-6, True), (1e-6, False), (0.999e-6, False)],
                         ids=["1.001uA", "1uA", "0.999uA"])
def test_threshold(capsys, tmp_path, peak, counted):
    pulses = lone_pulses()
    pulses["series_p"].append((24, 34))
    pulses["vcm_p"].append((28, 30, peak))
    code, output = judge_pulses(capsys, tmp_path, pulses)
    assert code == 0
    start, end = above(28, 30, peak)
    assert overlap_of(output) == pytest.approx((end - start) * 1e3 if counted else 0.0, abs=0.01)


# Pick the longest overlap

@pytest.mark.parametrize("vcm_pulses", [[(26, 35), (40, 43)], [(26, 29), (36, 45)]],
                         ids=["longer first", "longer second"])
def test_longest_of_one_pair(capsys, tmp_path, vcm_pulses):
    pulses = lone_pulses()
    pulses["series_p"].append((24, 50))
    pulses["vcm_p"] += vcm_pulses
    code, output = judge_pulses(capsys, tmp_path, pulses)
    assert code == 0
    assert overlap_of(output) == pytest.approx(9800, abs=0.01)
    assert "GP series switch with VCM tie: 2 overlaps, longest 9800.0 ps" in output


@pytest.mark.parametrize("series, vdd, where", [((24, 34), (38, 50), "GP series switch with VCM tie at 28.100 ns"),
                                                ((24, 30), (34, 50), "GP VCM tie with VDD tie at 34.100 ns")],
                         ids=["longer first", "longer second"])
def test_longest_of_the_pairs(capsys, tmp_path, series, vdd, where):
    pulses = lone_pulses()
    pulses["series_p"].append(series)
    pulses["vcm_p"].append((28, 40))
    pulses["vdd_p"].append(vdd)
    code, output = judge_pulses(capsys, tmp_path, pulses)
    assert code == 0
    assert overlap_of(output) == pytest.approx(6800, abs=0.01)
    assert f"longest overlap 6800.0 ps, {where}" in output


@pytest.mark.parametrize("series_p, series_n, where", [((24, 34), (24, 30), "GP"), ((24, 30), (24, 34), "GN")],
                         ids=["GP longer", "GN longer"])
def test_longest_of_the_gates(capsys, tmp_path, series_p, series_n, where):
    pulses = lone_pulses()
    pulses["series_p"].append(series_p)
    pulses["series_n"].append(series_n)
    pulses["vcm_p"].append((28, 40))
    pulses["vcm_n"].append((28, 40))
    code, output = judge_pulses(capsys, tmp_path, pulses)
    assert code == 0
    assert overlap_of(output) == pytest.approx(6800, abs=0.01)
    assert f"longest overlap 6800.0 ps, {where} series switch with VCM tie" in output


# Refuse a file that cannot be judged

def test_missing_file_fails(capsys, tmp_path):
    assert_fails(*judged(capsys, tmp_path / "absent.dat", "--decisions", 2, "--vdd", VDD), "cannot read")


def test_empty_file_fails(capsys, tmp_path):
    (tmp_path / "switch_order.dat").write_text("")
    assert_fails(*judged(capsys, tmp_path / "switch_order.dat", "--decisions", 2, "--vdd", VDD), "is empty")


def test_binary_file_fails(capsys, tmp_path):
    (tmp_path / "switch_order.dat").write_bytes(b"\xff\xfe\x00\x81 time\n")
    assert_fails(*judged(capsys, tmp_path / "switch_order.dat", "--decisions", 2, "--vdd", VDD), "cannot read")


@pytest.mark.parametrize("header", [
    "time vcm_p series_p vdd_p series_n vcm_n vdd_n rdy",
    "time series_p vcm_p vdd_p series_n vcm_n vdd_n",
    "time series_p vcm_p vdd_p series_n vcm_n vdd_n rdy rdy",
    "v(rdy) series_p vcm_p vdd_p series_n vcm_n vdd_n rdy",
], ids=["swapped", "short", "long", "renamed"])
def test_wrong_header_fails(capsys, tmp_path, header):
    path = write(tmp_path / "switch_order.dat", rows(lone_pulses()), header)
    assert_fails(*judged(capsys, path, "--decisions", 2, "--vdd", VDD), "has the columns")


def test_missing_header_fails(capsys, tmp_path):
    table = rows(lone_pulses())
    path = write(tmp_path / "switch_order.dat", table[1:], " ".join(f"{value:.12g}" for value in table[0]))
    assert_fails(*judged(capsys, path, "--decisions", 2, "--vdd", VDD), "has the columns")


@pytest.mark.parametrize("word", ["10u", "1.0e-6x", "-"])
def test_value_that_does_not_parse_fails(capsys, tmp_path, word):
    table = rows(lone_pulses())
    table[5][3] = word
    path = write(tmp_path / "switch_order.dat", table)
    assert_fails(*judged(capsys, path, "--decisions", 2, "--vdd", VDD), "line 7 does not parse")


@pytest.mark.parametrize("count", [7, 9, 0])
def test_row_of_the_wrong_length_fails(capsys, tmp_path, count):
    table = rows(lone_pulses())
    table[5] = (table[5] + [0.0])[:count]
    path = write(tmp_path / "switch_order.dat", table)
    assert_fails(*judged(capsys, path, "--decisions", 2, "--vdd", VDD), f"line 7 has {count} values, not 8")


@pytest.mark.parametrize("word", ["nan", "inf", "-inf", "NaN"])
@pytest.mark.parametrize("column", [0, 2, 7], ids=["time", "vcm_p", "rdy"])
def test_value_that_is_not_finite_fails(capsys, tmp_path, word, column):
    table = rows(lone_pulses())
    table[20][column] = word
    path = write(tmp_path / "switch_order.dat", table)
    assert_fails(*judged(capsys, path, "--decisions", 2, "--vdd", VDD), "line 22 holds a value that is not finite")


def test_time_running_backwards_fails(capsys, tmp_path):
    table = rows(lone_pulses())
    table[10][0], table[11][0] = table[11][0], table[10][0]
    path = write(tmp_path / "switch_order.dat", table)
    assert_fails(*judged(capsys, path, "--decisions", 2, "--vdd", VDD), "time running backwards")


def test_repeated_time_point_is_accepted(capsys, tmp_path):
    table = rows(lone_pulses())
    table[10][0] = table[11][0]
    path = write(tmp_path / "switch_order.dat", table)
    code, output = judged(capsys, path, "--decisions", 2, "--vdd", VDD)
    assert code == 0
    assert overlap_of(output) == 0


@pytest.mark.parametrize("kept", [0, 1])
def test_too_few_rows_fail(capsys, tmp_path, kept):
    path = write(tmp_path / "switch_order.dat", rows(lone_pulses())[:kept])
    assert_fails(*judged(capsys, path, "--decisions", 2, "--vdd", VDD), f"holds {kept} time points, too few")


def test_read_gives_columns_by_name(tmp_path):
    columns = switch_order.read(write(tmp_path / "switch_order.dat", rows(lone_pulses())))
    assert list(columns) == list(COLUMNS)
    assert all(len(values) == END_NS + 1 for values in columns.values())
    assert columns["time"][3] == pytest.approx(3e-9)
    assert columns["vcm_p"][9] == PEAK_A
    assert columns["rdy"][2] == VDD


# Refuse a run that did not exercise the switches

@pytest.mark.parametrize("rdy, decisions, found", [
    ([(1, 3, VDD), (31, 33, VDD)], 1, 2),
    ([(1, 3, VDD), (31, 33, VDD)], 3, 2),
    ([(1, 3, VDD)], 2, 1),
    ([(1, 3, 1.6), (31, 33, 1.6)], 2, 0),
    ([], 2, 0),
], ids=["too many", "too few", "one pulse", "below half supply", "stuck low"])
def test_wrong_count_of_decisions_fails(capsys, tmp_path, rdy, decisions, found):
    pulses = lone_pulses()
    pulses["rdy"] = rdy
    path = write(tmp_path / "switch_order.dat", rows(pulses))
    assert_fails(*judged(capsys, path, "--decisions", decisions, "--vdd", VDD),
                 f"RDY rose {found} times, not {decisions}")


def test_rdy_high_from_the_start_is_no_decision():
    pulses = lone_pulses()
    table = rows(pulses)
    for row in table[:3]:
        row[7] = VDD
    columns = {name: [row[index] for row in table] for index, name in enumerate(COLUMNS)}
    with pytest.raises(JudgeError, match="RDY rose 1 times, not 2"):
        switch_order.judge(columns, 2, VDD)


@pytest.mark.parametrize("switch, side, name", [
    ("series_p", "GP", "series switch"), ("vcm_p", "GP", "VCM tie"), ("vdd_p", "GP", "VDD tie"),
    ("series_n", "GN", "series switch"), ("vcm_n", "GN", "VCM tie"), ("vdd_n", "GN", "VDD tie"),
])
@pytest.mark.parametrize("peak", [0.0, 0.999e-6], ids=["off", "0.999uA"])
def test_switch_that_never_conducts_fails(capsys, tmp_path, switch, side, name, peak):
    pulses = lone_pulses()
    pulses[switch] = [(start, end, peak) for start, end in pulses[switch]]
    path = write(tmp_path / "switch_order.dat", rows(pulses))
    assert_fails(*judged(capsys, path, "--decisions", 2, "--vdd", VDD), f"the {name} of {side} never carried 1 uA")


# Fall back on the sign-off environment

def test_reads_the_signoff_folder(capsys, tmp_path, monkeypatch):
    pulses = lone_pulses()
    pulses["series_p"].append((24, 34, 10e-6))
    pulses["vcm_p"].append((32, 44, 4e-6))
    write(tmp_path / "switch_order.dat", rows(pulses))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    code, output = judged(capsys, "--decisions", 2)
    assert code == 0
    assert overlap_of(output) == pytest.approx(2650, abs=0.01)


def test_supply_comes_from_the_environment(capsys, tmp_path, monkeypatch):
    # Set a supply whose half lies above RDY's 3.3 V, so that only the environment's value can fail the run
    write(tmp_path / "switch_order.dat", rows(lone_pulses()))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "7")
    assert_fails(*judged(capsys, "--decisions", 2), "RDY rose 0 times, not 2")

    # Let the arguments win over the environment
    other = tmp_path / "other"
    other.mkdir()
    pulses = lone_pulses()
    pulses["series_n"].append((24, 30))
    pulses["vdd_n"].append((28, 40))
    code, output = judged(capsys, write(other / "bench.dat", rows(pulses)), "--decisions", 2, "--vdd", VDD)
    assert code == 0
    assert overlap_of(output) == pytest.approx(2800, abs=0.01)


def test_missing_environment_fails(capsys, tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert_fails(*judged(capsys, "--decisions", 2), "no data file given and SIGNOFF_DIR is not set")

    # Refuse a supply that is missing or not positive
    path = write(tmp_path / "switch_order.dat", rows(lone_pulses()))
    monkeypatch.delenv("SIGNOFF_VDD")
    assert_fails(*judged(capsys, path, "--decisions", 2), "no supply given and SIGNOFF_VDD is not set")
    monkeypatch.setenv("SIGNOFF_VDD", "0")
    assert_fails(*judged(capsys, path, "--decisions", 2), "no supply given")
