# Latch-up and wide-line check tests

import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from pawtile import rules
from pawtile.checks import own_rules
from tests import planted
from tests.cases.own_rules_cases import (GRID, MARGIN, TIE, WIDE_CASES, Case, latchup_case, narrow_width, nplus_diagonal,
                                         nplus_left, nplus_right, tie, wide_nmos_taps, wide_pair, wide_rule)

ROOT = Path(__file__).resolve().parents[1]
LIMIT = rules.value("LU.b")


def judged(case, folder):
    finding = own_rules.check_file(case.write(folder), print)
    print(f"{'passed' if finding.passed else 'failed'}: {finding.reason}")
    return finding


def failed_rules(finding):
    return {result.rule for result in finding.wide if not result.passed}


def wide_result(finding, rule):
    return next(result for result in finding.wide if result.rule == rule)


def run_cli(*arguments):
    result = subprocess.run([sys.executable, "-m", "pawtile.checks.own_rules", *map(str, arguments)],
                            cwd=ROOT, capture_output=True, text=True, timeout=120)
    print(result.stdout, result.stderr)
    return result


def assert_cli_fails(capsys, arguments, reason):
    code = own_rules.main([str(argument) for argument in arguments])
    out = capsys.readouterr().out
    print(out)
    assert code == 1
    assert out.splitlines()[-1].startswith("own rules check failed: ")
    assert reason in out.splitlines()[-1]
    assert "own rules check passed" not in out


# Check the real build

def test_real_build_passes(built):
    result = run_cli(built)
    assert result.returncode == 0
    lines = result.stdout.splitlines()
    count = len(list(built.glob("*.gds")))
    assert count > 0
    assert lines[-1] == f"own rules check passed: {count} layout{'' if count == 1 else 's'}"
    assert len(lines) == count + 1
    assert "fail" not in "\n".join(lines[:-1])


# Hold LU.b at 20 um, straight along x and y

@pytest.mark.parametrize("rotation", [0, 1, 2, 3])
@pytest.mark.parametrize("distance, passed", [(LIMIT, True), (LIMIT + GRID, False)])
def test_latchup_limit(tmp_path, rotation, distance, passed):
    finding = judged(latchup_case(distance, rotation), tmp_path)
    assert finding.passed == passed
    assert finding.latchup.areas == 1
    assert finding.latchup.ties == 1
    assert finding.latchup.worst == distance
    if not passed:
        assert finding.reason == f"LU.b: N+ area near {own_rules.point(finding.latchup.where)} lies 20.005 um from the nearest tie, over 20.000 um"


def test_latchup_distance_is_euclidean(tmp_path):
    case = Case()
    tie(case)
    nplus_diagonal(case, 14000, 14000)
    near = judged(case, tmp_path / "near")
    assert near.passed, near.reason
    assert 19799 <= near.latchup.worst <= 19802

    case = Case()
    tie(case)
    nplus_diagonal(case, 14200, 14200)
    far = judged(case, tmp_path / "far")
    assert not far.passed
    assert 20082 <= far.latchup.worst <= 20085


def test_latchup_diagonal_errs_high_by_less_than_3_nm(tmp_path):
    case = Case()
    tie(case)
    nplus_diagonal(case, 12000, 16000)
    finding = judged(case, tmp_path)
    assert LIMIT <= finding.latchup.worst < LIMIT + 3


@pytest.mark.parametrize("left, right", [(12000, 17000), (17000, 12000)])
def test_latchup_worst_of_two(tmp_path, left, right):
    case = Case()
    tie(case)
    nplus_left(case, left)
    nplus_right(case, right)
    finding = judged(case, tmp_path)
    assert finding.passed
    assert finding.latchup.areas == 2
    assert finding.latchup.worst == 17000


@pytest.mark.parametrize("left, right", [(21000, 23000), (23000, 21000)])
def test_latchup_worst_of_two_failing(tmp_path, left, right):
    case = Case()
    tie(case)
    nplus_left(case, left)
    nplus_right(case, right)
    finding = judged(case, tmp_path)
    assert not finding.passed
    assert finding.latchup.worst == 23000
    far_x = (TIE[2] + right if right > left else TIE[0] - left) / 1000
    assert finding.latchup.where[0] == pytest.approx(far_x, abs=0.01)


def test_nearest_of_two_ties_counts(tmp_path):
    case = Case()
    tie(case)
    tie(case, (TIE[0] + 30000, TIE[1], TIE[2] + 30000, TIE[3]))
    nplus_right(case, 18000)
    finding = judged(case, tmp_path)
    assert finding.latchup.ties == 2
    assert finding.latchup.worst == 11000


# Hold a taps cell with wide NMOS fingers to LU.b

def straight_distance(path):
    """From the top of the N+ area straight down to the top of the tie below it, in nm."""
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    activ, psd = (own_rules.flat(layout, top, name) for name in ("Activ", "pSD"))
    nplus, tie = (activ - psd).bbox(), (activ & psd).bbox()
    assert tie.left <= nplus.left and nplus.right <= tie.right and tie.top < nplus.bottom
    return (nplus.top - tie.top) * layout.dbu * 1000


@pytest.mark.parametrize("finger_width", [20000, 19525])
def test_wide_nmos_fingers_with_one_tap_row_fail(tmp_path, finger_width):
    path = wide_nmos_taps(finger_width, tmp_path)
    finding = own_rules.check_file(path, print)
    expected = straight_distance(path)
    print(f"{finger_width} nm fingers: worst {finding.latchup.worst} nm, straight down {expected} nm")
    assert not finding.passed
    assert finding.latchup.worst == pytest.approx(expected, abs=GRID)
    assert finding.reason.startswith("LU.b: N+ area near")


def test_wide_nmos_fingers_at_the_limit_pass(tmp_path):
    path = wide_nmos_taps(19520, tmp_path)
    finding = own_rules.check_file(path, print)
    assert straight_distance(path) == LIMIT
    assert finding.passed


# Fail N+ area without a tie

def test_nplus_without_tie_fails(tmp_path):
    case = Case()
    nplus_right(case, 1000)
    finding = judged(case, tmp_path)
    assert not finding.passed
    assert finding.reason == "LU.b: 1 N+ area and no substrate tie"
    assert "LU.b 1 N+ area, 0 ties, fail" in finding.line()


def test_tie_without_contact_is_no_tie(tmp_path):
    case = Case()
    tie(case, contact=False)
    nplus_right(case, 1000)
    assert judged(case, tmp_path).reason == "LU.b: 1 N+ area and no substrate tie"


def test_tie_in_well_is_no_tie(tmp_path):
    case = Case()
    tie(case)
    case.add("NWell", (-1000, -1000, 3000, 3000))
    nplus_right(case, 5000)
    assert judged(case, tmp_path).reason == "LU.b: 1 N+ area and no substrate tie"


# Pass layouts without N+ area

def test_no_nplus_passes(tmp_path):
    case = Case()
    tie(case)
    finding = judged(case, tmp_path)
    assert finding.passed
    assert finding.latchup.areas == 0
    assert "LU.b no N+ area, pass" in finding.line()


def test_nplus_in_well_is_no_nplus_area(tmp_path):
    case = Case()
    nplus_right(case, 1000)
    case.add("NWell", (0, 0, 6000, 3000))
    finding = judged(case, tmp_path)
    assert finding.passed, finding.reason
    assert "LU.b no N+ area, pass" in finding.line()


# Hold each wide-line rule at its space, width and run

@pytest.mark.parametrize("rule, layer", WIDE_CASES)
@pytest.mark.parametrize("limit", ["space", "width", "run"])
@pytest.mark.parametrize("past", [False, True])
def test_wide_limit(tmp_path, rule, layer, limit, past):
    space, width, run = wide_rule(rule)
    values = {"space": space - GRID if past else space,
              "width": width + GRID if past else width,
              "run": run + GRID if past else run}
    finding = judged(wide_pair(rule, layer, **{limit: values[limit]}), tmp_path)
    if not past:
        assert finding.passed, finding.reason
        return
    assert failed_rules(finding) == {rule}
    facings = wide_result(finding, rule).facings
    assert len(facings) == 1
    assert facings[0].layer == layer
    assert facings[0].space == space - GRID
    assert facings[0].run == run + GRID


@pytest.mark.parametrize("rotation", [1, 2, 3])
@pytest.mark.parametrize("rule", ["M1.e", "TM2.bR"])
@pytest.mark.parametrize("limit", ["space", "width", "run"])
def test_wide_limit_turned(tmp_path, rotation, rule, limit):
    layer = dict(WIDE_CASES)[rule]
    space, width, run = wide_rule(rule)
    at = {"space": space, "width": width, "run": run}
    assert judged(wide_pair(rule, layer, rotation=rotation, **{limit: at[limit]}), tmp_path / "at").passed
    past = judged(wide_pair(rule, layer, rotation=rotation), tmp_path / "past")
    assert failed_rules(past) == {rule}
    assert wide_result(past, rule).facings[0].space == space - GRID


def test_wide_reason(tmp_path):
    finding = judged(wide_pair("Mn.e", "Metal2"), tmp_path)
    assert finding.reason == ("Mn.e: 1 space under 240 nm over a run above 1000 nm, the closest 235 nm on Metal2 "
                              "over a run of 1005 nm near (2.5025, 0.5125) um")


# Measure runs across jogs

def test_run_continues_across_a_jog_in_the_wide_line(tmp_path):
    case = Case()
    case.add("Metal1", (0, 0, 2500, 310))
    case.add("Metal1", (2500, 0, 5000, 305))
    case.add("Metal1", (2000, 520, 3005, 820))
    facings = wide_result(judged(case, tmp_path), "M1.e").facings
    assert [(facing.space, facing.run) for facing in facings] == [(210, 1005)]


def test_run_continues_across_a_jog_in_the_other_line(tmp_path):
    case = Case()
    case.add("Metal3", (0, 0, 5000, 395))
    case.add("Metal3", (2000, 630, 2500, 1030))
    case.add("Metal3", (2500, 625, 3005, 1030))
    facings = wide_result(judged(case, tmp_path), "Mn.e").facings
    assert [(facing.space, facing.run) for facing in facings] == [(230, 1005)]


def test_run_counts_only_under_the_space(tmp_path):
    case = Case()
    case.add("Metal1", (0, 0, 3000, 305))
    case.add("Metal1", (0, 520, 800, 1525))
    case.add("Metal1", (0, 1525, 3000, 1825))
    finding = judged(case, tmp_path)
    assert finding.passed, finding.reason


# Leave out notches and short wide parts

def test_notch_within_one_polygon_is_left_out(tmp_path):
    case = Case()
    case.add("Metal1", (0, 0, 5000, 305))
    case.add("Metal1", (0, 520, 3005, 820))
    case.add("Metal1", (0, 0, 300, 820))
    finding = judged(case, tmp_path)
    assert finding.passed, finding.reason
    assert wide_result(finding, "M1.e").parts == 1


def test_narrow_part_of_a_wide_polygon_is_not_wide(tmp_path):
    space, width, run = wide_rule("M1.e")
    case = Case()
    case.add("Metal1", (0, 0, 2000, 2000))
    case.add("Metal1", (2000, 0, 2000 + run + 2 * MARGIN, width))
    case.add("Metal1", (2000 + MARGIN, width + space - GRID, 2000 + MARGIN + run + GRID, width + space - GRID + 300))
    finding = judged(case, tmp_path)
    assert finding.passed, finding.reason
    assert wide_result(finding, "M1.e").parts == 1


# Report the closest of several spaces

@pytest.mark.parametrize("above, below", [(200, 210), (210, 200)])
def test_closest_of_two_spaces(tmp_path, above, below):
    space, width, run = wide_rule("M1.e")
    case = Case()
    case.add("Metal1", (0, 0, run + 2 * MARGIN, 400))
    case.add("Metal1", (MARGIN, 400 + above, MARGIN + run + GRID, 700 + above))
    case.add("Metal1", (MARGIN, -below - 300, MARGIN + run + GRID, -below))
    finding = judged(case, tmp_path)
    result = wide_result(finding, "M1.e")
    assert len(result.facings) == 2
    assert result.closest.space == 200
    expected_y = 0.4 + above / 2000 if above < below else -below / 2000
    assert result.closest.where[1] == pytest.approx(expected_y)
    assert "2 spaces under 220 nm over a run above 1000 nm, the closest 200 nm on Metal1" in finding.reason


def test_two_wide_lines_report_their_gap_once(tmp_path):
    space, width, run = wide_rule("Mn.e")
    case = Case()
    case.add("Metal4", (0, 0, run + GRID, width + GRID))
    case.add("Metal4", (0, width + GRID + space - GRID, run + GRID, 2 * width + space + GRID))
    result = wide_result(judged(case, tmp_path), "Mn.e")
    assert result.parts == 2
    assert len(result.facings) == 1


# Fail layouts that the check does not judge

def test_non_manhattan_metal_fails(tmp_path):
    case = Case()
    case.add_polygon("Metal2", [(0, 0), (1000, 1000), (2000, 1000), (1000, 0)])
    finding = judged(case, tmp_path)
    assert not finding.passed
    assert "Metal2 holds a non-Manhattan polygon near (1, 0.5) um, which the wide-line check does not judge" in finding.reason


def test_coarse_database_unit_fails(tmp_path):
    case = Case(dbu=0.01)
    case.add("Metal1", (0, 0, 100, 100))
    finding = judged(case, tmp_path)
    assert not finding.passed
    assert "the database unit of 0.01 um does not resolve half the Mn.e width of 195 nm" in finding.reason


def test_several_top_cells_fail(tmp_path):
    case = latchup_case(1000)
    case.layout.create_cell("other")
    finding = judged(case, tmp_path)
    assert finding.reason == "case.gds holds 2 top cells (case, other), not one"


def test_no_top_cell_fails(tmp_path):
    layout = db.Layout()
    layout.write(str(tmp_path / "empty.gds"))
    finding = own_rules.check_file(tmp_path / "empty.gds", print)
    assert finding.reason == "empty.gds holds no top cell"


# Fail through the command line

def broken(kind, folder):
    """A path for the command line that the check cannot use, and the reason that it must give."""
    if kind == "missing file":
        return folder / "case.gds", "case.gds does not exist"
    if kind == "missing file in a folder":
        (folder / "case.gds").symlink_to(folder / "nothing.gds")
        return folder, "case.gds is missing"
    if kind == "unreadable file":
        (folder / "case.gds").write_bytes(b"not a layout\n" * 8)
        return folder, "case.gds cannot be read as a layout"
    if kind == "empty folder":
        return folder, "holds no GDS file"
    return folder / "nothing", "nothing does not exist"


KINDS = ["missing file", "missing file in a folder", "unreadable file", "empty folder", "missing folder"]


@pytest.mark.parametrize("kind", KINDS)
def test_unusable_path_fails_through_main(tmp_path, capsys, kind):
    path, reason = broken(kind, tmp_path)
    assert_cli_fails(capsys, [path], reason)


@pytest.mark.parametrize("kind", KINDS)
def test_unusable_path_fails_through_module(tmp_path, kind):
    path, reason = broken(kind, tmp_path)
    result = run_cli(path)
    assert result.returncode == 1
    assert result.stdout.splitlines()[-1].startswith("own rules check failed: ")
    assert reason in result.stdout.splitlines()[-1]


def test_one_bad_file_fails_the_folder(tmp_path, capsys):
    latchup_case(1000, name="good").write(tmp_path)
    (tmp_path / "bad.gds").write_bytes(b"\0" * 64)
    assert_cli_fails(capsys, [tmp_path], "bad.gds cannot be read as a layout")


def test_usage_error_fails(capsys):
    assert own_rules.main([]) == 1
    assert capsys.readouterr().out.splitlines()[-1] == "own rules check failed: the command line names no folder"


def test_violations_fail_through_module(tmp_path):
    latchup_case(LIMIT + GRID, name="latchup").write(tmp_path)
    wide_pair("Mn.f", "Metal5", name="wide").write(tmp_path)
    result = run_cli(tmp_path)
    assert result.returncode == 1
    lines = result.stdout.splitlines()
    assert lines[-2].startswith("own rules check failed: latchup.gds: latchup: LU.b: N+ area near ")
    assert lines[-1].startswith("own rules check failed: wide.gds: wide: Mn.f: 1 space under 600 nm")


def test_clean_cases_pass_through_module(tmp_path):
    latchup_case(LIMIT, name="latchup").write(tmp_path)
    wide_pair("M1.f", "Metal1", space=rules.value("M1.f"), name="wide").write(tmp_path)
    result = run_cli(tmp_path)
    assert result.returncode == 0
    assert result.stdout.splitlines()[-1] == "own rules check passed: 2 layouts"


# Catch the planted fault in a real build

def test_far_taps_fault_is_caught(tmp_path):
    copy = planted.patched_copy("far_taps", tmp_path / "repo")
    gds = planted.build(copy, copy / "build")
    check = subprocess.run([sys.executable, "-m", "pawtile.checks.own_rules", str(gds)], cwd=copy, capture_output=True, text=True)
    print(check.stdout + check.stderr, end="")
    assert check.returncode == 1
    failed = [line for line in check.stdout.splitlines() if line.startswith("own rules check failed: ")]
    assert len(failed) == 1 and failed[0].startswith("own rules check failed: taps_test.gds: taps_test: LU.b: N+ area near")
