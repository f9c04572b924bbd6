# SAR input table tests

import os
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
REFERENCE = ROOT / "netlist" / "comparator_reference.spice"
PLATE_FF = 2000.0
COLUMNS = ("corner", "mode", "residue_v", "alpha")
ROWS = [{"corner": "tt", "mode": 1, "residue_v": -0.001, "alpha": 0.0461667},
        {"corner": "ff_cold", "mode": 2, "residue_v": 1.65, "alpha": 0.02747}]

sys.path.insert(0, str(BENCHES))
from comparator_deck import run  # noqa: E402
import sar_inputs  # noqa: E402
from sar_inputs import TableError, read_table, table_text  # noqa: E402


@pytest.fixture(scope="module")
def simulator():
    """Fail, never skip, when ngspice or the kit is missing."""
    assert shutil.which("ngspice"), "the SAR input tests need ngspice on PATH"
    assert os.environ.get("PDK_ROOT"), "the SAR input tests need PDK_ROOT, with the IHP SG13G2 kit in it"


def test_alpha_matches_gate_node_capacitance(simulator, tmp_path):
    node, _ = run(BENCHES / "gate_node_capacitance.sp", REFERENCE, tmp_path / "gate", params={"vcm": 1.65})
    loss, _ = run(BENCHES / "kickback.sp", REFERENCE, tmp_path / "kickback",
                  params={"vcm": 1.65, "mode": 1, "vid": 0.001})
    missing = [name for name in ("cg_ff", "cgg_ff", "preamp_gain") if name not in node]
    assert not missing, f"the gate node deck printed no {', '.join(missing)}"
    assert "alpha" in loss, "the kickback bench printed no alpha"

    # Compare the bench's loss with charge sharing between 2 pF plates and the gate node
    shared = node["cg_ff"] / (node["cg_ff"] + PLATE_FF)
    print(f"gate node {node['cg_ff']:.2f} fF per side, input device cgg {node['cgg_ff']:.2f} fF, "
          f"preamplifier gain {node['preamp_gain']:.2f}", flush=True)
    print(f"alpha at 1 mV {loss['alpha']:.5f}, Cg/(Cg + 2 pF) {shared:.5f}", flush=True)
    assert node["cg_ff"] > node["cgg_ff"], "the gate node should carry more than the input device's own cgg"
    assert 1 / 1.1 < loss["alpha"] / shared < 1.1


def test_table_round_trips(tmp_path):
    path = tmp_path / "alpha.csv"
    path.write_text(table_text(COLUMNS, ROWS, ["Generated for a test."]))
    print(path.read_text(), flush=True)
    assert path.read_text().startswith("# Generated for a test.\ncorner,mode,residue_v,alpha\n")
    assert read_table(path, COLUMNS) == ROWS


def test_table_reads_a_subset_of_columns(tmp_path):
    path = tmp_path / "alpha.csv"
    path.write_text(table_text(COLUMNS, ROWS, []))
    assert read_table(path, ("corner", "alpha")) == [{"corner": "tt", "alpha": 0.0461667},
                                                      {"corner": "ff_cold", "alpha": 0.02747}]


@pytest.mark.parametrize("alpha, message", [(None, "no value for alpha"), ("", "no value for alpha"),
                                            (float("nan"), "not a finite number"), (float("inf"), "not a finite number"),
                                            (float("-inf"), "not a finite number"), ("0.04x", "not a number"),
                                            (True, "not a number")])
def test_writer_refuses_a_bad_value(alpha, message):
    rows = [dict(ROWS[0]), dict(ROWS[1], alpha=alpha)]
    with pytest.raises(TableError, match=f"row 2: .*{message}"):
        table_text(COLUMNS, rows, [])


def test_writer_refuses_a_missing_column():
    rows = [{key: value for key, value in ROWS[0].items() if key != "residue_v"}]
    with pytest.raises(TableError, match="row 1: no value for residue_v"):
        table_text(COLUMNS, rows, [])


def test_writer_refuses_a_corner_with_a_comma():
    with pytest.raises(TableError, match="holds a comma"):
        table_text(COLUMNS, [dict(ROWS[0], corner="tt,ss")], [])


def test_writer_refuses_an_empty_table():
    with pytest.raises(TableError, match="no rows"):
        table_text(COLUMNS, [], [])


@pytest.mark.parametrize("line, message", [("tt,1,0.001,", "no value for alpha"),
                                           ("tt,1,0.001,nan", "not a finite number"),
                                           ("tt,1,0.001,inf", "not a finite number"),
                                           ("tt,1,0.001,-inf", "not a finite number"),
                                           ("tt,1,0.0O1,0.046", "residue_v is '0.0O1', not a number"),
                                           ("tt,1,0.001", "3 fields, not 4"),
                                           (",1,0.001,0.046", "no text for corner")])
def test_reader_refuses_a_bad_line(tmp_path, line, message):
    path = tmp_path / "alpha.csv"
    path.write_text(f"# Generated for a test.\ncorner,mode,residue_v,alpha\ntt,1,-0.001,0.0461667\n{line}\n")
    with pytest.raises(TableError, match=f"line 4.*{message}"):
        read_table(path, COLUMNS)


def test_reader_refuses_a_missing_column(tmp_path):
    path = tmp_path / "alpha.csv"
    path.write_text("corner,mode,alpha\ntt,1,0.046\n")
    with pytest.raises(TableError, match="no column residue_v"):
        read_table(path, COLUMNS)


def test_reader_refuses_a_missing_file(tmp_path):
    with pytest.raises(TableError, match="does not exist"):
        read_table(tmp_path / "alpha.csv", COLUMNS)


def test_reader_refuses_a_table_without_rows(tmp_path):
    path = tmp_path / "alpha.csv"
    path.write_text("# Generated for a test.\ncorner,mode,residue_v,alpha\n")
    with pytest.raises(TableError, match="holds no rows"):
        read_table(path, COLUMNS)


@pytest.mark.parametrize("name, columns, count", [("sar_alpha.csv", COLUMNS, 60),
                                                  ("sar_tail.csv", ("corner", "vd_v", "tail_v"), 399),
                                                  ("sar_timing.csv", ("corner", "mode", "tp_ns", "tdec_ns"), 9)])
def test_committed_tables_read(name, columns, count):
    rows = read_table(BENCHES / name, columns)
    print(f"{name}: {len(rows)} rows", flush=True)
    assert len(rows) == count
    assert {row["corner"] for row in rows} == {"tt", "ss_hot", "ff_cold"}


@pytest.mark.parametrize("name, deck", [("sar_alpha.csv", "kickback.sp"), ("sar_tail.csv", "tail_voltage.sp"),
                                        ("sar_timing.csv", "tdec.sp")])
def test_committed_tables_belong_to_the_reference(name, deck):
    found = sar_inputs.stale(BENCHES / name, BENCHES / deck)
    print(f"{name}: {found or 'made from the current netlist and deck'}", flush=True)
    assert not found


def test_a_table_of_another_netlist_is_stale(tmp_path):
    path = tmp_path / "sar_alpha.csv"
    path.write_text((BENCHES / "sar_alpha.csv").read_text().replace("# Inputs: netlist/comparator_reference.spice ", "# Inputs: netlist/comparator_reference.spice 0", 1))
    assert "run make sar-inputs" in sar_inputs.stale(path, BENCHES / "kickback.sp")
    path.write_text("# Generated for a test.\ncorner,mode,residue_v,alpha\ntt,1,0.001,0.046\n")
    assert "unnamed inputs" in sar_inputs.stale(path, BENCHES / "kickback.sp")
    assert "cannot read" in sar_inputs.stale(tmp_path / "none.csv", BENCHES / "kickback.sp")
