# Centroid check tests

import json
import shutil
import subprocess
import sys
from fractions import Fraction
from pathlib import Path

import pytest

from tests import planted
from tests.cases import centroid_cases as cases
from pawtile import patterns, primitives, rules, testcells
from pawtile.checks import centroid

ROOT = Path(__file__).resolve().parents[1]
FAILED = "centroid check failed"
LENGTH = 1000  # gate length of cc_pair, nm
FINGER_WIDTH = 28000 // 4  # the width of cc_pair over its four fingers, nm


def run_check(folder, capsys):
    """Run the CLI in process and return its status and its own output, which is echoed for the log."""
    earlier = capsys.readouterr().out
    status = centroid.main([str(folder)])
    output = capsys.readouterr().out
    print(earlier + output, end="")
    return status, output


def pair_results(folder, pattern):
    gds = cases.write_case(cases.pair(pattern), folder)
    return centroid.check_layout(gds, "cc_pair", json.loads(gds.with_suffix(".json").read_text())["matched"])


def hand_centres():
    """Channel centres of the ten gates of the DxxxxD row, from the rules as the compiler spaces them."""
    rule = rules.value
    first = rule("Cnt.c") + rule("Cnt.a") + rule("Cnt.f")
    pitch = LENGTH + 2 * rule("Cnt.f") + rule("Cnt.a")
    return [first + index * pitch + LENGTH // 2 for index in range(10)], pitch


def by_device(results):
    assert len(results) == 1
    return {one.device: one for one in results[0].centroids}


# Compare with a hand calculation

def test_abba_matches_hand_calculation(tmp_path):
    centres, _ = hand_centres()
    results = pair_results(tmp_path, patterns.abba)
    found = by_device(results)

    # Average the gates of MA (1, 2, 7 and 8) and of MB (3 to 6) in DAABBBBAAD
    expected = {"MA": sum(centres[i] for i in (1, 2, 7, 8)) / 4, "MB": sum(centres[i] for i in (3, 4, 5, 6)) / 4}
    for name, x in expected.items():
        print(f"{name}: x = {float(found[name].x)} nm, by hand {x} nm")
        assert abs(found[name].x - Fraction(x)) <= 1
        assert abs(found[name].y - FINGER_WIDTH // 2) <= 1
        assert found[name].fingers == 4
    assert results[0].dx == 0 and results[0].dy == 0
    assert results[0].passed


def test_aabb_matches_hand_calculation(tmp_path):
    centres, pitch = hand_centres()
    results = pair_results(tmp_path, patterns.aabb)
    found = by_device(results)

    # Average the gates of MA (1 to 4) and of MB (5 to 8), which lie exactly four pitches apart
    expected = {"MA": sum(centres[1:5]) / 4, "MB": sum(centres[5:9]) / 4}
    for name, x in expected.items():
        print(f"{name}: x = {float(found[name].x)} nm, by hand {x} nm")
        assert abs(found[name].x - Fraction(x)) <= 1
    assert abs(results[0].dx - 4 * pitch) <= 1
    assert results[0].dy == 0
    assert not results[0].passed


# Judge at the limit

@pytest.mark.parametrize("offset, passed", [(centroid.LIMIT_NM, True), (centroid.LIMIT_NM + rules.GRID, False)])
@pytest.mark.parametrize("axis", ["x", "y"])
def test_limit_through_gds(tmp_path, capsys, axis, offset, passed):
    gds = cases.write_case(cases.shifted_pair(offset), tmp_path)
    if axis == "y":
        cases.turn(gds, "cc_pair")
    status, output = run_check(tmp_path, capsys)
    result = centroid.check_folder(tmp_path)[0]
    moved, still = (result.dx, result.dy) if axis == "x" else (result.dy, result.dx)
    assert moved == offset and still == 0
    assert (status == 0) is passed
    assert (FAILED in output) is not passed


def test_limit_on_given_centroids():
    def group(dx, dy):
        return centroid.judge("given", [centroid.Centroid("MA", "GA", "DA", 2, Fraction(0), Fraction(0)),
                                        centroid.Centroid("MB", "GB", "DB", 2, Fraction(dx), Fraction(dy))])

    assert group(centroid.LIMIT_NM, -centroid.LIMIT_NM).passed
    assert not group(Fraction(centroid.LIMIT_NM) + Fraction(1, 1000), 0).passed
    assert not group(0, -centroid.LIMIT_NM - rules.GRID).passed


# Pick the worst pair of three

@pytest.mark.parametrize("order", [("MA", "MB", "MC"), ("MC", "MB", "MA")])
def test_worst_pair_of_three(order):
    places = {"MA": (0, 0), "MB": (6, 12), "MC": (10, 3)}
    members = [centroid.Centroid(name, "G" + name, "D" + name, 2, Fraction(x), Fraction(y))
               for name, (x, y) in ((name, places[name]) for name in order)]
    result = centroid.judge("three", members)
    print(result.line())
    assert result.dx == 10 and set(result.dx_pair) == {"MA", "MC"}
    assert result.dy == 12 and set(result.dy_pair) == {"MA", "MB"}
    assert not result.passed


# Tell a mirror's devices apart on one gate net

def test_mirror_abab_fails_and_abba_passes(tmp_path, capsys):
    _, pitch = hand_centres()
    for pattern, passed in ((patterns.interleave, False), (patterns.abba, True)):
        folder = tmp_path / pattern.__name__
        folder.mkdir()
        cases.write_case(cases.mirror(pattern), folder)
        status, output = run_check(folder, capsys)
        result = centroid.check_folder(folder)[0]
        assert [one.fingers for one in result.centroids] == [4, 4]
        assert (status == 0) is passed and (FAILED in output) is not passed

        # Expect two pitches between the centroids of ABAB units of two fingers
        assert result.dx == (0 if passed else 2 * pitch)


@pytest.mark.parametrize("model, ratio, pattern, passed", [
    ("sg13_hv_pmos", (1, 8), patterns.centred, True),
    ("sg13_hv_nmos", (1, 8), patterns.centred, True),
    ("sg13_hv_pmos", (2, 2), patterns.centred, True),
    ("sg13_hv_nmos", (2, 2), patterns.centred, True),
    ("sg13_hv_pmos", (2, 2), patterns.interleave, False),
    ("sg13_hv_nmos", (2, 2), patterns.interleave, False),
])
def test_mirror_primitive(tmp_path, capsys, model, ratio, pattern, passed):
    cell = primitives.mirror("mirror", model, 2000, 1000, ratio, pattern=pattern)
    cases.write_case(cell, tmp_path)
    status, output = run_check(tmp_path, capsys)
    result = centroid.check_folder(tmp_path)[0]
    assert [one.fingers for one in result.centroids] == [2 * ratio[0], 2 * ratio[1]]
    assert (status == 0) is passed and (FAILED in output) is not passed
    assert result.passed is passed
    if not passed:
        # DAABBAABBD puts the diode's centroid two pitches left of the output's
        _, pitch = hand_centres()
        assert result.dx == 2 * pitch


def test_latch_primitive_passes(tmp_path, capsys):
    cases.write_case(primitives.latch(), tmp_path)
    status, output = run_check(tmp_path, capsys)
    assert status == 0, output
    assert output.splitlines()[-1] == "centroid check passed: 3 groups"
    names = {tuple(sorted(one.device for one in result.centroids)) for result in centroid.check_folder(tmp_path)}
    assert names == {("MIA", "MIB"), ("MNA", "MNB"), ("MPA", "MPB")}


def test_latch_in_aabb_rows_fails(tmp_path, capsys, monkeypatch):
    """The latch's pairs drawn AABB instead of ABBA, by replacing the pattern for this test only."""
    monkeypatch.setattr(patterns, "abba", patterns.aabb)
    cases.write_case(primitives.latch(), tmp_path)
    status, output = run_check(tmp_path, capsys)
    assert status == 1
    assert f"{FAILED}: 3 groups off centre" in output


def test_diode_is_found_by_gate_and_drain():
    fingers = [centroid.Finger(1, "BIAS", ("VDD", "BIAS"), Fraction(1), Fraction(0), Fraction(0), "p"),
               centroid.Finger(2, "BIAS", ("OUTB", "VDD"), Fraction(1), Fraction(1), Fraction(0), "p")]
    assert [one.device for one in centroid.member_fingers(fingers, {"polarity": "p", "gate": "BIAS", "drain": "BIAS"})] == [1]
    assert [one.device for one in centroid.member_fingers(fingers, {"polarity": "p", "gate": "BIAS", "drain": "OUTB"})] == [2]
    assert centroid.member_fingers(fingers, {"polarity": "n", "gate": "BIAS", "drain": "OUTB"}) == []


# Tell the two pairs of a latch apart, which share their gate and drain nets

@pytest.mark.parametrize("order", [("n", "p"), ("p", "n")])
def test_polarity_parts_the_latch_pairs(order):
    fingers = [centroid.Finger(index, "LN", ("VDD" if polarity == "p" else "DIP", "LP"), Fraction(1), Fraction(index), Fraction(0), polarity)
               for index, polarity in enumerate(order)]
    for polarity in ("n", "p"):
        found = centroid.member_fingers(fingers, {"polarity": polarity, "gate": "LN", "drain": "LP"})
        assert [one.polarity for one in found] == [polarity]


def test_poly_over_well_tie_is_no_nmos(tmp_path):
    fingers, _ = centroid.extract_fingers(cases.poly_over_well_tie(tmp_path), "well_tie")
    print(f"{len(fingers)} transistors at x = {[float(finger.x) for finger in fingers]} nm")
    assert [finger.x for finger in fingers] == [1000]


def test_shorted_or_split_net_fails():
    names = {"DP,OTHER": 1, "DN": 2, "INP": 1}
    centroid.check_net("given", names, "INP")
    with pytest.raises(centroid.CentroidError, match="net DP is shorted to OTHER"):
        centroid.check_net("given", names, "DP")
    with pytest.raises(centroid.CentroidError, match="net DN falls apart into 2 unconnected pieces"):
        centroid.check_net("given", names, "DN")


def test_members_that_share_fingers_fail():
    fingers = [centroid.Finger(1, "BIAS", ("VDD", "OUTA"), Fraction(1), Fraction(0), Fraction(0), "p")]
    group = [{"device": "MA", "polarity": "p", "gate": "BIAS", "drain": "OUTA"},
             {"device": "MB", "polarity": "p", "gate": "BIAS", "drain": "VDD"}]
    names = {"BIAS": 1, "VDD": 1, "OUTA": 1}
    with pytest.raises(centroid.CentroidError, match="claim the same fingers"):
        centroid.check_group("shared", fingers, names, group)


# Fail where the check cannot run

def edit_description(folder, change):
    path = folder / "cc_pair.json"
    description = json.loads(path.read_text())
    change(description)
    path.write_text(json.dumps(description))


def unmatched_drain(description):
    description["matched"][0][0]["drain"] = "DN"


def unknown_gate(description):
    description["matched"][0][1]["gate"] = "NONET"


def single_member(description):
    del description["matched"][0][1]


def wrong_finger_count(description):
    description["matched"][0][1]["fingers"] = 5


def no_finger_count(description):
    del description["matched"][0][0]["fingers"]


def no_matched_key(description):
    del description["matched"]


@pytest.mark.parametrize("change, message", [
    (unmatched_drain, "MA matches no p-channel finger with gate INP and a diffusion on DN"),
    (unknown_gate, "net NONET is missing from the layout"),
    (single_member, "at least two members"),
    (no_matched_key, "no list of matched groups"),
    (wrong_finger_count, "MB has 4 fingers on gate INN and drain DN in the layout, and 5 in its description"),
    (no_finger_count, "a member needs its count of fingers"),
])
def test_bad_description_fails(tmp_path, capsys, change, message):
    cases.write_case(cases.pair(patterns.abba), tmp_path)
    edit_description(tmp_path, change)
    status, output = run_check(tmp_path, capsys)
    assert status == 1
    assert f"{FAILED}: " in output and message in output


def test_missing_gds_fails(tmp_path, capsys):
    cases.write_case(cases.pair(patterns.abba), tmp_path).unlink()
    status, output = run_check(tmp_path, capsys)
    assert status == 1 and f"{FAILED}: cc_pair: cc_pair.gds is missing beside its description" in output


def test_unreadable_gds_fails(tmp_path, capsys):
    cases.write_case(cases.pair(patterns.abba), tmp_path).write_bytes(b"not a layout\n")
    status, output = run_check(tmp_path, capsys)
    assert status == 1 and "is not a readable layout" in output


def test_garbled_json_fails(tmp_path, capsys):
    cases.write_case(cases.pair(patterns.abba), tmp_path)
    (tmp_path / "cc_pair.json").write_text('{"top": "cc_pair", "matched": [[{"device": ')
    status, output = run_check(tmp_path, capsys)
    assert status == 1 and "cc_pair.json is not valid JSON" in output


def test_empty_folder_fails(tmp_path, capsys):
    status, output = run_check(tmp_path, capsys)
    assert status == 1 and f"{tmp_path} holds no description" in output


def test_folder_without_matched_group_fails(tmp_path, capsys):
    cases.write_case(cases.ring_only(), tmp_path)
    status, output = run_check(tmp_path, capsys)
    assert status == 1 and "holds no cell description with a matched group" in output


def test_gds_without_description_fails(tmp_path, capsys):
    cases.write_case(cases.pair(patterns.abba), tmp_path)
    cases.write_case(cases.ring_only(), tmp_path).with_suffix(".json").unlink()
    status, output = run_check(tmp_path, capsys)
    assert status == 1 and "ring_only.gds in" in output and "has no description" in output


def test_missing_folder_fails(tmp_path, capsys):
    status, output = run_check(tmp_path / "gds", capsys)
    assert status == 1 and "is not a folder" in output


def test_usage_error_fails(capsys):
    assert centroid.main([]) == 1
    assert f"{FAILED}: the command line names no single folder" in capsys.readouterr().out


# Check the real build and the planted fault

def run_centroid(root, gds):
    check = subprocess.run([sys.executable, "-m", "pawtile.checks.centroid", str(gds)], cwd=root, capture_output=True, text=True)
    print(check.stdout + check.stderr, end="")
    return check


def test_cli_passes_on_build(built):
    check = run_centroid(ROOT, built)
    assert check.returncode == 0
    assert FAILED not in check.stdout + check.stderr
    assert "cc_pair_test: XPAIR/MA (INP, DP, 8 fingers)" in check.stdout
    pairs = sum(name.startswith("edge_pair_") for name in testcells.TEST_CELLS)
    assert pairs == 8
    assert check.stdout.splitlines()[-1] == f"centroid check passed: {7 + pairs} groups"


@pytest.mark.parametrize("fault, cell, first", [("aabb_pattern", "cc_pair_test", "XPAIR/MA"), ("abab_mirror", "mirror_n_test", "X1/MA"),
                                                ("unreflected_mirror", "mirror_p_test", "X1/MA")])
def test_fault_is_caught(tmp_path, fault, cell, first):
    copy = planted.patched_copy(fault, tmp_path / "repo")
    check = run_centroid(copy, planted.build(copy, copy / "build"))
    assert check.returncode == 1
    # The planted AABB reaches every input pair, the edge pairs too
    off = 1 + sum(name.startswith("edge_pair_") for name in testcells.TEST_CELLS) if fault == "aabb_pattern" else 1
    assert f"{FAILED}: {off} group{'s' if off > 1 else ''} off centre: {cell}: {first} and" in check.stdout
