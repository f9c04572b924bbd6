# Pair symmetry check tests

import json
import subprocess
import sys
from decimal import Decimal
from pathlib import Path

import pytest

from pawtile.checks import symmetry
from pawtile.checks.symmetry import LIMITS
from tests.cases.symmetry_cases import HAND_DECK, HAND_DESCRIPTION, HAND_NAME, NMOS, PMOS, SMALL, Case, write_all, write_pending

ROOT = Path(__file__).resolve().parents[1]
FAILED = "pair symmetry check failed: "
KEY = "pawtile:pair-symmetry"
REASON = "the pair is not balanced yet"


def run(capsys, folder, *cases, rows=()):
    """Run the check's main on cases written into folder, and return its exit code and output."""
    arguments = write_all(folder, *cases, rows=rows)
    print("running the check on", ", ".join(case.name for case in cases), "with rows", list(rows))
    code = symmetry.main([str(argument) for argument in arguments])
    out = capsys.readouterr().out
    print(out)
    return code, out


def results(folder, *cases):
    gds, netlists, pending = write_all(folder, *cases)
    outcome = symmetry.check(gds, netlists, pending, print)
    assert not outcome.errors, outcome.errors
    return outcome.results


def only(folder, case):
    found = results(folder, case)
    assert len(found) == 1
    return found[0]


def assert_fails(code, out, message):
    assert code == 1
    assert any(line.startswith(FAILED) and message in line for line in out.splitlines())
    assert "check passed" not in out and "check open" not in out


def plus(value, step):
    return str(Decimal(value) + Decimal(str(step)))


# Read SPICE numbers

@pytest.mark.parametrize("text, value, unit", [
    ("0.34p", 0.34e-12, 0.01e-12), ("13.89885p", 13.89885e-12, 1e-17), ("0.20412m", 0.20412e-3, 1e-8), ("95f", 95e-15, 1e-15),
    ("2.2348e-16", 2.2348e-16, 1e-20), ("1e15", 1e15, 1e15), ("1MEG", 1e6, 1e6), ("1.5K", 1500, 100), ("2.68U", 2.68e-6, 1e-8),
    ("0", 0, 0), ("0.0", 0, 0), ("-3.5n", -3.5e-9, 1e-10), (".5u", 0.5e-6, 1e-7),
])
def test_number_is_read_with_its_last_digit(text, value, unit):
    found = symmetry.quantity(text)
    print(text, found)
    assert found.value == pytest.approx(value, rel=1e-12, abs=0)
    assert found.unit == pytest.approx(unit, rel=1e-12, abs=0)


@pytest.mark.parametrize("text", ["", "abc", "1.2x", "1e", "p", ".", "1..2", "1pf", "0.3q"])
def test_garbled_number_is_refused(text):
    print(repr(text))
    with pytest.raises(ValueError):
        symmetry.quantity(text)


# Pass a matched pair

def test_matched_pair_passes(tmp_path, capsys):
    code, out = run(capsys, tmp_path, Case())
    assert code == 0
    assert out.splitlines()[-1] == "pair symmetry check passed: 1 pair"
    assert "pair_test:DIP/DIN (latch_node): total 3.900 and 3.900 fF, 0.000 fF apart" in out


# Hold each limit exactly and fail just past it

@pytest.mark.parametrize("kind", LIMITS)
@pytest.mark.parametrize("past", [0, 1])
def test_total_at_and_past_limit(tmp_path, kind, past):
    extra = LIMITS[kind].total + 0.001 * past
    case = Case(pairs=[("DIP", "DIN", kind)]).capacitor("DIP", "VSS", plus("2", extra) + "f")
    result = only(tmp_path, case)
    print(result.line())
    assert result.total_difference == pytest.approx(extra, abs=1e-9)
    assert result.passed == (not past)
    if past:
        assert result.reason.startswith(f"the totals differ by {extra:.3f} fF")


@pytest.mark.parametrize("kind", LIMITS)
@pytest.mark.parametrize("past", [0, 1])
def test_term_at_and_past_limit(tmp_path, kind, past):
    extra = LIMITS[kind].term + 0.001 * past
    case = Case(pairs=[("DIP", "DIN", kind)]).capacitor("CK", "DIP", plus("0.2", extra) + "f")
    result = only(tmp_path, case)
    print(result.line())
    assert (result.worst_term.net, result.worst_term.image) == ("CK", "CK")
    assert result.worst_term.difference / symmetry.FEMTO == pytest.approx(extra, abs=1e-9)
    assert result.passed == (not past)
    if past:
        assert result.reason == (f"1 coupling term over the {LIMITS[kind].term} fF limit, the worst DIP to CK "
                                 f"{0.2 + extra:.3f} fF against DIN to CK 0.200 fF, {extra:.3f} fF apart")


@pytest.mark.parametrize("printed, changed, past", [
    ("ad=0.34p", "ad=0.35p", False), ("ad=0.34p", "ad=0.36p", True), ("ps=1.38u", "ps=1.39u", False), ("ps=1.38u", "ps=1.40u", True),
    ("as=0.19p", "as=0.191p", False), ("pd=2.68u", "pd=2.681u", False),
])
def test_junction_at_and_past_last_digit(tmp_path, printed, changed, past):
    """The unit is that of the coarsest value summed, so 0.191p against 0.19p is within 0.01p."""
    case = Case()
    parameter = printed.split("=")[0]
    figure = "area" if parameter.startswith("a") else "perimeter"
    if parameter.endswith("d"):
        case.devices[0] = f"DIP CK VSS VSS {NMOS} {SMALL.replace(printed, changed)}"
    else:
        case.devices[2] = f"VDD CK DIP VDD {PMOS} {SMALL.replace(printed, changed)}"
    result = only(tmp_path, case)
    print(result.line(), result.reason)
    assert result.passed == (not past)
    if past:
        assert result.reason.startswith(f"the {figure} sums differ by ")
        assert "over the last-digit unit of 0.01 " in result.reason


def test_junction_of_printed_zeros_has_no_tolerance(tmp_path):
    case = Case()
    case.devices[0] = f"DIP CK VSS VSS {NMOS} ad=0 pd=0 as=0 ps=0 w=1u l=0.5u pre_layout=0"
    case.devices[1] = f"DIN CK VSS VSS {NMOS} ad=0 pd=0 as=0 ps=0 w=1u l=0.5u pre_layout=0"
    case.devices[2] = f"VDD CK DIP VDD {PMOS} ad=0 pd=0 as=0 ps=0 w=1u l=0.5u pre_layout=0"
    case.devices[3] = f"VDD CK DIN VDD {PMOS} ad=0 pd=0 as=0 ps=0 w=1u l=0.5u pre_layout=0"
    assert only(tmp_path / "zeros", case).passed
    case.devices[1] = f"DIN CK VSS VSS {NMOS} ad=2f pd=0 as=0 ps=0 w=1u l=0.5u pre_layout=0"
    result = only(tmp_path / "two", case)
    print(result.reason)
    assert not result.passed and "the area sums differ by 0.002 um2" in result.reason
    assert "over the last-digit unit of 0.001 um2" in result.reason


def test_device_with_drain_and_source_on_the_net_counts_both(tmp_path):
    case = Case()
    case.devices[0] = f"DIP CK DIP VSS {NMOS} {SMALL}"
    case.devices[1] = f"DIN CK DIN VSS {NMOS} {SMALL}"
    result = only(tmp_path, case)
    sums = {junction.parameter: junction.first for junction in result.junctions}
    print(sums)
    assert sums["area"] == pytest.approx(0.34e-12 + 0.38e-12)
    assert sums["perimeter"] == pytest.approx(2.68e-6 + 2.76e-6)


def test_drain_and_source_named_the_other_way_pass(tmp_path):
    """Magic may name the shared diffusion of DIN a source where DIP's is a drain. The sums per net still agree."""
    case = Case()
    case.devices[1] = f"VSS CK DIN VSS {NMOS} ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=0.5u pre_layout=0"
    case.devices[3] = f"DIN CK VDD VDD {PMOS} ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=0.5u pre_layout=0"
    result = only(tmp_path, case)
    print(result.line())
    assert result.passed


# Fail in both orders

@pytest.mark.parametrize("heavier, lighter", [("DIP", "DIN"), ("DIN", "DIP")])
def test_unequal_total_fails_either_way(tmp_path, heavier, lighter):
    result = only(tmp_path, Case().capacitor(heavier, "VSS", "2.3f"))
    print(result.reason)
    assert not result.passed
    totals = {"DIP": "3.900", "DIN": "3.900", heavier: "4.200"}
    assert f"({totals['DIP']} fF on DIP, {totals['DIN']} fF on DIN)" in result.reason
    values = dict(zip(("DIP", "DIN"), result.totals))
    assert values[heavier] > values[lighter]


@pytest.mark.parametrize("heavier, lighter", [("DIP", "DIN"), ("DIN", "DIP")])
def test_unequal_term_fails_either_way(tmp_path, heavier, lighter):
    result = only(tmp_path, Case().capacitor("CK", heavier, "0.25f"))
    print(result.reason)
    assert not result.passed
    values = {"DIP": result.worst_term.first, "DIN": result.worst_term.second}
    assert values[heavier] == pytest.approx(0.25e-15) and values[lighter] == pytest.approx(0.2e-15)
    assert "0.050 fF apart" in result.reason


@pytest.mark.parametrize("heavier, lighter", [("DIP", "DIN"), ("DIN", "DIP")])
def test_unequal_junction_fails_either_way(tmp_path, heavier, lighter):
    case = Case()
    case.devices[0 if heavier == "DIP" else 1] = f"{heavier} CK VSS VSS {NMOS} {SMALL.replace('pd=2.68u', 'pd=2.88u')}"
    result = only(tmp_path, case)
    print(result.reason)
    assert not result.passed
    first, second = ("4.26", "4.06") if heavier == "DIP" else ("4.06", "4.26")
    assert result.reason == (f"the perimeter sums differ by 0.20 um ({first} um on DIP, {second} um on DIN), "
                             "over the last-digit unit of 0.01 um")


@pytest.mark.parametrize("kind", LIMITS)
def test_coupling_moved_from_clock_to_supply_fails(tmp_path, kind):
    case = Case(pairs=[("DIP", "DIN", kind)]).capacitor("CK", "DIP", "0.5f").capacitor("DIN", "VSS", "2.3f")
    result = only(tmp_path, case)
    print(result.line())
    assert result.total_difference == pytest.approx(0, abs=1e-9)
    assert not result.passed
    assert "the worst DIP to CK 0.500 fF against DIN to CK 0.200 fF, 0.300 fF apart" in result.reason


def test_supplies_and_substrate_count_only_in_the_total(tmp_path):
    case = Case().capacitor("DIP", "VDD", "0.504f").capacitor("DIN", "untied_substrate", "0.004f")
    case.lines = ["Rfloat0 untied_substrate 0 1e15", "Rsubstrate untied_substrate 0 1m"]
    result = only(tmp_path, case)
    print(result.line())
    assert [term.net for term in result.terms] == ["CK"]
    assert result.passed


def test_mapped_third_net_is_compared_with_its_image(tmp_path):
    case = Case(ports=["DIP", "DIN", "LP", "LN", "VDD", "VSS", "CK"], images={"DIP": "DIN", "DIN": "DIP", "LP": "LN", "LN": "LP"})
    case.capacitor("DIP", "LP", "4.7f").capacitor("DIN", "LN", "4.7f").capacitor("DIP", "LN", "0.2f").capacitor("DIN", "LP", "0.2f")
    assert only(tmp_path / "mirrored", case).passed
    case.capacitor("DIN", "LN", "4.75f")
    result = only(tmp_path / "off", case)
    print(result.reason)
    assert "the worst DIP to LP 4.700 fF against DIN to LN 4.750 fF, 0.050 fF apart" in result.reason


# Fail where the check cannot run

def test_missing_netlist_fails(tmp_path, capsys):
    arguments = write_all(tmp_path, Case())
    (arguments[1] / "pair_test.spice").unlink()
    code = symmetry.main([str(argument) for argument in arguments])
    out = capsys.readouterr().out
    print(out)
    assert_fails(code, out, f"pair_test.spice is missing from {arguments[1]}")


def test_missing_netlist_folder_fails(tmp_path, capsys):
    gds, netlists, pending = write_all(tmp_path, Case())
    code = symmetry.main([str(gds), str(tmp_path / "nothing"), str(pending)])
    out = capsys.readouterr().out
    print(out)
    assert_fails(code, out, f"the netlist folder {tmp_path / 'nothing'} does not exist")


def test_net_missing_from_netlist_fails(tmp_path, capsys):
    case = Case(netlist_ports=["DIP", "CK", "VDD", "VSS"])
    case.capacitors = [one for one in case.capacitors if "DIN" not in one[:2]]
    case.devices = [one for one in case.devices if "DIN" not in one.split()[:4]]
    code, out = run(capsys, tmp_path, case)
    assert_fails(code, out, "the extracted netlist of pair_test has no net DIN")


@pytest.mark.parametrize("change, message", [
    (dict(pairs=[("DIP", "DIX", "latch_node")], images={"DIP": "DIX", "DIX": "DIP"}),
     "pair_test: the pair DIP/DIX names the unknown net DIX, which is no port of pair_test"),
    (dict(images={"DIP": "DIN", "DIN": "DIP", "x1_lt": "x2_lt", "x2_lt": "x1_lt"}),
     "pair_test: the net map names the unknown net x1_lt, which is no port of pair_test"),
    (dict(pairs=[("DIP", "DIN", "latch")]), "pair_test: the pair DIP/DIN is of the unknown kind 'latch'"),
    (dict(images={}), "pair_test: the net map does not swap DIP and DIN"),
])
def test_bad_pair_fails(tmp_path, capsys, change, message):
    code, out = run(capsys, tmp_path, Case(**change))
    assert_fails(code, out, message)


@pytest.mark.parametrize("line, message", [
    ("Cw9 DIP DIN", "a capacitor line needs a name, two nets and a value, got 'Cw9 DIP DIN'"),
    ("Cw9 DIP DIN 1.2e-16 1.3e-16", "a capacitor line needs a name, two nets and a value"),
    ("Cw9 DIP DIN 1.2x", "the capacitor value '1.2x' is not a number"),
    ("Cw9 DIP DIN -1f", "the capacitor Cw9 has a negative value"),
])
def test_garbled_capacitor_line_fails(tmp_path, capsys, line, message):
    case = Case(lines=[line])
    number = case.deck().splitlines().index(line) + 1
    code, out = run(capsys, tmp_path, case)
    assert_fails(code, out, f"pair_test.spice line {number}: {message}")


@pytest.mark.parametrize("device, message", [
    (f"DIP CK VSS {NMOS} {SMALL}", "a device line needs four nets, a model and name=value parameters"),
    (f"DIP CK VSS VSS {NMOS} w=1u l=0.5u 0.34p", "a device line needs four nets, a model and name=value parameters"),
    (f"DIP CK VSS VSS {NMOS} {SMALL.replace('ad=0.34p', 'ad=0.3q')}", "the ad '0.3q' is not a number"),
    (f"DIP CK VSS VSS sg13_lv_nmos {SMALL}", "sg13_lv_nmos is not one of the models"),
    (f"DIP CK VSS VSS {NMOS} {SMALL.replace('as=0.19p ', '')}", "the device X0 lacks as"),
    (f"DIP CK VSS VSS {NMOS} {SMALL} ad=0.34p", "ad is given twice"),
])
def test_garbled_device_line_fails(tmp_path, capsys, device, message):
    case = Case()
    case.devices[0] = device
    code, out = run(capsys, tmp_path, case)
    assert_fails(code, out, f"pair_test.spice line 3: {message}")


@pytest.mark.parametrize("lines, message", [
    (["L1 DIP DIN 1n"], "line 15: 'L1 DIP DIN 1n' is not understood"),
    (["R1 DIP DIN 10"], "line 15: the resistor R1 joins DIP and DIN, and the check only reads resistors to ground"),
    ([".subckt other A B"], "line 15: a second .subckt"),
    ([".ends other"], "line 15: .ends other closes no open subcircuit"),
])
def test_line_not_understood_fails(tmp_path, capsys, lines, message):
    code, out = run(capsys, tmp_path, Case(lines=lines))
    assert_fails(code, out, f"pair_test.spice {message}")


@pytest.mark.parametrize("old, new, message", [
    ("pair_test", "other_test", "pair_test.spice holds the subcircuit other_test, not pair_test"),
    (".ends pair_test\n", "", "pair_test.spice: the subcircuit pair_test has no .ends"),
])
def test_netlist_of_the_wrong_frame_fails(tmp_path, capsys, old, new, message):
    case = Case()
    gds, netlists, pending = write_all(tmp_path, case)
    (netlists / "pair_test.spice").write_text(case.deck().replace(old, new))
    code = symmetry.main([str(gds), str(netlists), str(pending)])
    out = capsys.readouterr().out
    print(out)
    assert_fails(code, out, message)


def test_continuation_lines_are_joined(tmp_path):
    case = Case()
    case.devices[0] = f"DIP CK VSS VSS {NMOS}\n+ ad=0.34p pd=2.68u\n* a comment between\n+ as=0.19p ps=1.38u w=1u l=0.5u pre_layout=0"
    result = only(tmp_path, case)
    print(result.line())
    assert result.passed


def test_continuation_of_nothing_fails(tmp_path):
    with pytest.raises(symmetry.SymmetryError, match="line 2: a continuation line continues nothing") as raised:
        symmetry.parse_netlist(tmp_path / "lone.spice", "* lone\n+ ad=1p\n", "lone")
    print(raised.value)


def test_nothing_declared_fails(tmp_path, capsys):
    code, out = run(capsys, tmp_path, Case(pairs=[], images={}))
    assert "pair_test: declares no pair, not checked" in out
    assert_fails(code, out, "declares a pair, so nothing was checked")


def test_missing_pending_list_fails(tmp_path, capsys):
    gds, netlists, pending = write_all(tmp_path, Case())
    pending.unlink()
    code = symmetry.main([str(gds), str(netlists), str(pending)])
    out = capsys.readouterr().out
    print(out)
    assert_fails(code, out, f"the pending list {pending} does not exist")


def test_crash_fails(tmp_path, capsys, monkeypatch):
    def broken(netlist):
        raise RuntimeError("planted")

    monkeypatch.setattr(symmetry, "sums", broken)
    code, out = run(capsys, tmp_path, Case())
    assert_fails(code, out, "the check crashed: RuntimeError: planted")


def test_usage_error_fails(capsys):
    code = symmetry.main(["only-one"])
    out = capsys.readouterr().out
    print(out)
    assert_fails(code, out, "the command line needs")


# Judge failures against the pending list

def failing():
    return Case().capacitor("DIP", "VSS", "2.3f")


def test_failing_pair_not_listed_fails(tmp_path, capsys):
    code, out = run(capsys, tmp_path, failing())
    assert_fails(code, out, "pair_test:DIP/DIN: the totals differ by 0.300 fF (4.200 fF on DIP, 3.900 fF on DIN), over the 0.05 fF limit")


def test_listed_failure_is_open(tmp_path, capsys):
    key = f"{KEY}:pair_test:DIP/DIN"
    code, out = run(capsys, tmp_path, failing(), rows=[f"{key}  {REASON}"])
    assert code == 0
    assert f"pair_test:DIP/DIN: the totals differ by 0.300 fF" in out and f"(open under {key})" in out
    assert "worst total: pair_test:DIP/DIN, 0.300 fF apart (limit 0.05 fF)" in out
    assert out.splitlines()[-1] == f"pair symmetry check open: 1 of 1 pairs fail, all listed in {tmp_path / 'pending'}"
    assert FAILED not in out


def test_listed_pair_that_passes_fails(tmp_path, capsys):
    key = f"{KEY}:pair_test:DIP/DIN"
    code, out = run(capsys, tmp_path, Case(), rows=[f"{key}  {REASON}"])
    assert_fails(code, out, f"nothing fails under the pending row {key}, so the row must be removed")


@pytest.mark.parametrize("key", [KEY, f"{KEY}:pair_*", f"{KEY}:*:DIP/*", f"{KEY}:pair_test:*", f"{KEY}:*_test:*/DIN"])
def test_glob_row_covers(tmp_path, capsys, key):
    code, out = run(capsys, tmp_path, failing(), rows=[f"{key}\t{REASON}"])
    assert code == 0
    assert out.splitlines()[-1].startswith("pair symmetry check open: 1 of 1 pairs fail")


@pytest.mark.parametrize("key", [f"{KEY}:other_*", f"{KEY}:pair_test:LP/LN", f"{KEY}:pair_test:DIN/DIP"])
def test_glob_row_that_misses_fails(tmp_path, capsys, key):
    code, out = run(capsys, tmp_path, failing(), rows=[f"{key}  {REASON}"])
    assert_fails(code, out, "pair_test:DIP/DIN: the totals differ by 0.300 fF")
    assert f"nothing fails under the pending row {key}" in out


def test_row_covering_one_of_two_failures_fails(tmp_path, capsys):
    other = failing()
    other.name = "other_test"
    code, out = run(capsys, tmp_path, failing(), other, rows=[f"{KEY}:pair_test  {REASON}"])
    assert "pair_test:DIP/DIN: the totals differ by 0.300 fF" in out and "(open under pawtile:pair-symmetry:pair_test)" in out
    assert_fails(code, out, "other_test:DIP/DIN: the totals differ by 0.300 fF")


@pytest.mark.parametrize("row", ["pawtile:gate-symmetry  the extracted capacitances are not compared yet",
                                 "pawtile:pair-symmetry-old  a row of another check altogether"])
def test_rows_of_other_checks_are_ignored(tmp_path, capsys, row):
    code, out = run(capsys, tmp_path, Case(), rows=[row])
    assert code == 0 and out.splitlines()[-1] == "pair symmetry check passed: 1 pair"


@pytest.mark.parametrize("row, message", [
    (f"{KEY}:pair_test", "pawtile:pair-symmetry:pair_test needs its reason, in three words or more"),
    (f"{KEY}:pair_test:DIP  {REASON}", "pawtile:pair-symmetry:pair_test:DIP must name its pair as FIRST/SECOND"),
])
def test_bad_row_fails(tmp_path, capsys, row, message):
    code, out = run(capsys, tmp_path, failing(), rows=[row])
    assert_fails(code, out, f"pending line 4: {message}")


# Compare with a hand sum

def test_hand_sum(tmp_path):
    """Figures of HAND_DECK worked out by hand, in fF, um2 and um.

    DP/DN (latch_input, map DP<->DN and INP<->INN, supplies VDD, VSS and untied_substrate):
      total DP = Cw1 0.034 + Cw4 0.82 + Cw8 0.405 + Cw9 1.19 + Cw10 0.62 = 3.069
      total DN = Cw0 0.021 + Cw4 0.82 + Cw5 0.41 + Cw6 1.234 + Cw7 0.6 = 3.085, 0.016 apart, within 0.1
      terms: CK 0.034 against CK 0.021 (0.013), INP 0.405 against INN 0.41 (0.005),
             x1_tail 0.62 against x1_tail 0.6 (0.020, the worst), VSS left to the totals
      junctions: area ad X0 0.34 + as X4 0.195 = 0.535 against ad X1 0.34 + as X2 0.19 = 0.53,
                 perimeter pd X0 2.68 + ps X4 1.385 = 4.065 against pd X1 2.68 + ps X2 1.38 = 4.06,
                 each 0.005 apart within 0.01
    INP/INN (gate):
      total INP = Cw3 0.045 + Cw8 0.405 + Cw11 0.91 + Cw13 2.25 + Cw14 0.049 = 3.659
      total INN = Cw2 0.012 + Cw5 0.41 + Cw11 0.91 + Cw12 2.3 = 3.632, 0.027 apart
      terms: CK 0.045 against CK 0.012 (0.033, the worst), DP 0.405 against DN 0.41 (0.005),
             VDD and untied_substrate left to the totals; no diffusion on either net
    """
    netlists, gds = tmp_path / "netlists", tmp_path / "gds"
    netlists.mkdir()
    gds.mkdir()
    (netlists / f"{HAND_NAME}.spice").write_text(HAND_DECK)
    (gds / f"{HAND_NAME}.json").write_text(json.dumps(HAND_DESCRIPTION))
    (gds / f"{HAND_NAME}.gds").write_bytes(b"")
    outcome = symmetry.check(gds, netlists, write_pending(tmp_path), print)
    assert not outcome.errors
    drains, inputs = outcome.results
    femto = symmetry.FEMTO

    assert [value / femto for value in drains.totals] == pytest.approx([3.069, 3.085], abs=1e-9)
    terms = {term.net: (term.image, term.first / femto, term.second / femto) for term in drains.terms}
    assert terms.keys() == {"CK", "INP", "x1_tail"}
    assert terms["CK"] == ("CK", pytest.approx(0.034, abs=1e-9), pytest.approx(0.021, abs=1e-9))
    assert terms["INP"] == ("INN", pytest.approx(0.405, abs=1e-9), pytest.approx(0.41, abs=1e-9))
    assert drains.worst_term.net == "x1_tail" and drains.worst_term.difference / femto == pytest.approx(0.020, abs=1e-9)
    junctions = {one.parameter: (one.first, one.second, one.unit) for one in drains.junctions}
    assert junctions["area"] == pytest.approx((0.535e-12, 0.53e-12, 0.01e-12))
    assert junctions["perimeter"] == pytest.approx((4.065e-6, 4.06e-6, 0.01e-6))
    assert drains.reason == ("2 coupling terms over the 0.01 fF limit, the worst DP to x1_tail 0.620 fF against DN to x1_tail "
                             "0.600 fF, 0.020 fF apart")

    assert [value / femto for value in inputs.totals] == pytest.approx([3.659, 3.632], abs=1e-9)
    assert {term.net for term in inputs.terms} == {"CK", "DP"}
    assert inputs.worst_term.net == "CK" and inputs.worst_term.difference / femto == pytest.approx(0.033, abs=1e-9)
    assert all(one.first == one.second == 0 for one in inputs.junctions)
    assert inputs.passed


# Run the command end to end

def run_cli(*arguments):
    result = subprocess.run([sys.executable, "-m", "pawtile.checks.symmetry", *map(str, arguments)],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    print(result.stdout, result.stderr)
    return result


def test_cli_passes_and_fails(tmp_path):
    result = run_cli(*write_all(tmp_path / "good", Case()))
    assert result.returncode == 0 and result.stdout.splitlines()[-1] == "pair symmetry check passed: 1 pair"
    result = run_cli(*write_all(tmp_path / "bad", failing()))
    assert result.returncode == 1 and result.stdout.splitlines()[-1].startswith(FAILED + "pair_test:DIP/DIN: the totals differ")
    result = run_cli(tmp_path / "good" / "gds")
    assert result.returncode == 1 and FAILED in result.stdout
