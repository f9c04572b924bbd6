# Latch bench tests

import csv
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "latch_bench.py"
CASES = ROOT / "tests" / "cases"
RESOLUTION_MV = 120 / 2**15


@pytest.fixture(scope="module")
def simulator():
    """Fail, never skip, when ngspice or the kit is missing."""
    assert shutil.which("ngspice"), "the latch bench tests need ngspice on PATH"
    assert os.environ.get("PDK_ROOT"), "the latch bench tests need PDK_ROOT, with the IHP SG13G2 kit in it"
    kit = Path(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")
    assert kit.is_file(), "the latch bench tests need the IHP SG13G2 kit in $PDK_ROOT/ihp-sg13g2"


def run_bench(*arguments):
    print("latch_bench.py", *arguments, flush=True)
    result = subprocess.run([sys.executable, str(BENCH), *map(str, arguments)], cwd=ROOT, capture_output=True, text=True)
    print(result.stdout + result.stderr, end="", flush=True)
    return result


def trip_of(result):
    found = re.findall(r"^trip_mv = (\S+)$", result.stdout, re.MULTILINE)
    assert len(found) == 1, "expected exactly one trip_mv line"
    return float(found[0])


def assert_fails(result, reason):
    assert result.returncode != 0
    assert "trip_mv" not in result.stdout
    assert "latch bench failed: " in result.stdout
    assert reason in result.stdout


# Find a known offset

@pytest.mark.parametrize("case, offset_mv", [("latch_offset_plus", 23.4), ("latch_offset_minus", -41.7),
                                              ("latch_devices_offset", 12.5)])
def test_finds_known_offset(simulator, tmp_path, case, offset_mv):
    result = run_bench("trip", CASES / f"{case}.spice", "--build", tmp_path)
    assert result.returncode == 0
    assert abs(trip_of(result) - offset_mv) <= RESOLUTION_MV


def test_sweep_writes_table(simulator, tmp_path):
    stand_in = CASES / "latch_offset_plus.spice"
    result = run_bench("sweep", "--netlist", stand_in, "--schematic", stand_in, "--build", tmp_path)
    assert result.returncode == 0
    with open(tmp_path / "latch_trip.csv") as stream:
        rows = list(csv.DictReader(stream))
    assert len(rows) == 18
    assert {row["netlist"] for row in rows} == {"extracted", "schematic"}
    assert all(abs(float(row["trip_mv"]) - 23.4) <= RESOLUTION_MV for row in rows)

    # Check the sensitivities, which are zero because the stand-in ignores its loads
    loaded = [row for row in rows if row["load_node"]]
    assert sorted({row["load_node"] for row in loaded}) == ["DIN", "DIP", "LN", "LP"]
    assert all(abs(float(row["sensitivity_mv_per_ff"])) <= 2 * RESOLUTION_MV / 0.5 for row in loaded)


# Refuse what gives no trip point

def test_offset_outside_range_fails(simulator, tmp_path):
    result = run_bench("trip", CASES / "latch_offset_outside.spice", "--build", tmp_path)
    assert_fails(result, "the trip point lies above the range")


def test_failed_simulation_fails(simulator, tmp_path):
    result = run_bench("trip", CASES / "latch_singular.spice", "--build", tmp_path)
    assert_fails(result, "transient stopped")


def test_garbled_netlist_fails(simulator, tmp_path):
    result = run_bench("trip", CASES / "latch_garbled.spice", "--build", tmp_path)
    assert_fails(result, "ngspice exited with 1")


@pytest.mark.parametrize("name, reason", [("latch_absent.spice", "cannot read netlist"),
                                          ("latch_behavioural.spice", "defines no latch_test subcircuit")])
def test_missing_netlist_fails(tmp_path, name, reason):
    assert_fails(run_bench("trip", CASES / name, "--build", tmp_path / "trip"), reason)

    # Check that the sweep leaves no table behind
    (tmp_path / "sweep").mkdir()
    (tmp_path / "sweep" / "latch_trip.csv").write_text("stale\n")
    assert_fails(run_bench("sweep", "--netlist", CASES / name, "--build", tmp_path / "sweep"), reason)
    assert not (tmp_path / "sweep" / "latch_trip.csv").exists()
