# Comparator tables for the SAR study

import argparse
import csv
import hashlib
import math
import sys
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

from comparator_deck import BenchError, printed, run

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
REFERENCE = ROOT / "netlist" / "comparator_reference.spice"
KICKBACK = BENCHES / "kickback.sp"
TAIL = BENCHES / "tail_voltage.sp"
TDEC = BENCHES / "tdec.sp"
ALPHA_TABLE = BENCHES / "sar_alpha.csv"
TAIL_TABLE = BENCHES / "sar_tail.csv"
TIMING_TABLE = BENCHES / "sar_timing.csv"
ALPHA_COLUMNS = ("corner", "mode", "residue_v", "alpha")
TAIL_COLUMNS = ("corner", "vd_v", "tail_v")
TIMING_COLUMNS = ("corner", "mode", "tp_ns", "tdec_ns")
TEXT_COLUMNS = ("corner",)

CORNERS = ("tt", "ss_hot", "ff_cold")
VCM = 1.65
RESIDUES_V = (-1.65, -0.4, -0.1, -0.01, -0.001, 0.001, 0.01, 0.1, 0.4, 1.65)
RECONNECTING_MODES = (1, 2)
TIMING_MODES = (0, 1, 2)
VOD = 0.001
# The sweep of tail_voltage.sp, whose point 82 is the gate check at +0.4 V
SWEEP_V = tuple(round(-1.65 + 0.025 * k, 3) for k in range(133))
GATE_CHECK_V = 0.4
GATE_TOLERANCE_MV = 1.0
DEFAULT_JOBS = 3
# Other work shares the machine's eight cores, so allow no more than three ngspice runs at once
MAX_JOBS = 3


class TableError(Exception):
    pass


def number(value, column, where):
    """A finite float from a number or its text, or TableError naming the cell."""
    if value is None or (isinstance(value, str) and not value.strip()):
        raise TableError(f"{where}: no value for {column}")
    if isinstance(value, bool):
        raise TableError(f"{where}: {column} is {value!r}, not a number")
    try:
        found = float(value)
    except (TypeError, ValueError):
        raise TableError(f"{where}: {column} is {value!r}, not a number") from None
    if not math.isfinite(found):
        raise TableError(f"{where}: {column} is {value!r}, not a finite number")
    return found


def text(value, column, where):
    if value is None or not isinstance(value, str) or not value.strip():
        raise TableError(f"{where}: no text for {column}")
    if any(mark in value for mark in ',"\n\r'):
        raise TableError(f"{where}: {column} {value!r} holds a comma, quote or line break")
    return value.strip()


def cell(value, column, where):
    return text(value, column, where) if column in TEXT_COLUMNS else number(value, column, where)


def written(value):
    """A float as text that reads back to the same float, whole numbers without a point."""
    if value.is_integer() and abs(value) < 1e15:
        return str(int(value))
    return repr(value)


def table_text(columns, rows, notes):
    """The CSV text of rows (dicts by column) under comment lines of notes, or TableError for a bad cell."""
    if not rows:
        raise TableError("the table has no rows")
    lines = [f"# {note}" for note in notes]
    lines.append(",".join(columns))
    for index, row in enumerate(rows, start=1):
        where = f"row {index}"
        extra = sorted(set(row) - set(columns))
        if extra:
            raise TableError(f"{where}: columns {', '.join(extra)} are not in the table")
        values = [cell(row.get(column), column, where) for column in columns]
        lines.append(",".join(value if isinstance(value, str) else written(value) for value in values))
    return "\n".join(lines) + "\n"


def read_table(path, columns):
    """Rows of a table that table_text wrote, as dicts of columns: corner as text, every other column a float."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path} does not exist")
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise TableError(f"cannot read {path}: {error}") from error
    kept = [(number, line) for number, line in enumerate(lines, start=1) if line.strip() and not line.startswith("#")]
    if not kept:
        raise TableError(f"{path} has no header line")

    # Check the header
    header_number, header = kept[0]
    names = [name.strip() for name in next(csv.reader([header]))]
    missing = [column for column in columns if column not in names]
    if missing:
        raise TableError(f"{path} line {header_number} has no column {', '.join(missing)}; it has {', '.join(names)}")

    # Read the rows
    rows = []
    for number, line in kept[1:]:
        words = next(csv.reader([line]))
        where = f"{path} line {number}"
        if len(words) != len(names):
            raise TableError(f"{where} has {len(words)} fields, not {len(names)}")
        rows.append({column: cell(words[names.index(column)], column, where) for column in columns})
    if not rows:
        raise TableError(f"{path} holds no rows")
    return rows


def measured(label, deck, folder, corner, params):
    """The values that a run printed, with the run named in any failure."""
    try:
        values, _ = run(deck, REFERENCE, folder, corner, params)
    except BenchError as error:
        raise BenchError(f"{label}: {error}") from error
    return values


def alpha_run(build, corner, mode, residue):
    label = f"kickback {corner} mode {mode} vid {residue:+g} V"
    folder = Path(build) / "kickback" / f"{corner}_mode_{mode}_vid_{residue:+g}"
    values = measured(label, KICKBACK, folder, corner, {"vcm": VCM, "mode": mode, "vid": residue})
    alpha = printed(values, ("alpha",), label, folder / "run.log")["alpha"]
    return [{"corner": corner, "mode": mode, "residue_v": residue, "alpha": alpha}], f"{label}: alpha {alpha:.5f}"


def tail_run(build, corner):
    label = f"tail_voltage {corner}"
    folder = Path(build) / "tail_voltage" / corner

    # Remove the last sweep first, so that a run that writes none cannot pass on an old one
    data = folder / "tail_voltage.dat"
    data.unlink(missing_ok=True)
    values = measured(label, TAIL, folder, corner, {"vcm": VCM})
    checks = printed(values, ("points", "gate_v", "input_v", "gate_error_mv"), label, folder / "run.log")
    if round(checks["points"]) != len(SWEEP_V):
        raise BenchError(f"{label}: the sweep has {checks['points']:g} points, not {len(SWEEP_V)}")
    if abs(checks["input_v"] - (VCM + GATE_CHECK_V / 2)) > 1e-6:
        raise BenchError(f"{label}: INP is {checks['input_v']} V at the check point, not {VCM + GATE_CHECK_V / 2} V")
    stray_mv = max(1000 * abs(checks["gate_v"] - checks["input_v"]), checks["gate_error_mv"])
    if stray_mv > GATE_TOLERANCE_MV:
        raise BenchError(f"{label}: the gates stray {stray_mv:.3f} mV from the inputs, more than {GATE_TOLERANCE_MV:g} mV")

    # Read the sweep: a header, then the difference and the tail voltage on each line
    if not data.is_file():
        raise BenchError(f"{label}: the deck wrote no {data.name} in {folder}")
    lines = data.read_text().splitlines()
    if len(lines) != len(SWEEP_V) + 1:
        raise BenchError(f"{label}: {data} has {len(lines) - 1} points, not {len(SWEEP_V)}")
    rows = []
    for index, (line, vd) in enumerate(zip(lines[1:], SWEEP_V), start=2):
        words = line.split()
        where = f"{data} line {index}"
        try:
            if len(words) != 2:
                raise TableError(f"{where} has {len(words)} fields, not 2")
            swept, tail = number(words[0], "vd_v", where), number(words[1], "tail_v", where)
        except TableError as error:
            raise BenchError(f"{label}: {error}") from None
        if abs(swept - vd) > 1e-6:
            raise BenchError(f"{label}: {where} is at {swept} V, not {vd} V")
        rows.append({"corner": corner, "vd_v": vd, "tail_v": tail})
    middle = rows[SWEEP_V.index(0.0)]["tail_v"]
    return rows, f"{label}: tail {middle:.4f} V at vd = 0, gates within {stray_mv:.2g} mV"


def timing_run(build, corner, mode):
    label = f"tdec {corner} mode {mode}"
    folder = Path(build) / "tdec" / f"{corner}_mode_{mode}"
    values = measured(label, TDEC, folder, corner, {"vcm": VCM, "mode": mode, "vod": VOD})
    found = printed(values, ("tp_ns", "tdec_ns"), label, folder / "run.log")
    row = {"corner": corner, "mode": mode, "tp_ns": found["tp_ns"], "tdec_ns": found["tdec_ns"]}
    return [row], f"{label}: t_p {found['tp_ns']:.3f} ns, decision {found['tdec_ns']:.3f} ns"


def fingerprint(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()[:16]


def inputs_line(deck):
    return f"Inputs: {REFERENCE.relative_to(ROOT)} {fingerprint(REFERENCE)}, {deck.relative_to(ROOT)} {fingerprint(deck)}"


def stale(path, deck):
    """Why a committed table no longer belongs to the netlist and deck it was made from, or ""."""
    wanted = inputs_line(deck)
    try:
        lines = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        return f"cannot read {path}: {error}"
    recorded = [line[2:] for line in lines if line.startswith("# Inputs: ")]
    if recorded != [wanted]:
        return f"{path} was made from {recorded[0] if recorded else 'unnamed inputs'}, not from {wanted}; run make sar-inputs"
    return ""


def notes(deck, parameters, meaning):
    return ["Generated by benches/sar_inputs.py; do not edit by hand, run the script again.",
            f"Bench {deck.relative_to(ROOT)} on {REFERENCE.relative_to(ROOT)} at the corners {', '.join(CORNERS)}, "
            f"{parameters}.",
            meaning, inputs_line(deck)]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure the comparator's reconnection loss, tail voltage and timing "
                                                 "for the behavioural SAR study")
    parser.add_argument("--build", default=str(ROOT / "build" / "sar_inputs"), help="folder for the runs")
    parser.add_argument("--jobs", type=int, default=DEFAULT_JOBS, help=f"ngspice runs at once, 1 to {MAX_JOBS}")
    args = parser.parse_args(argv)
    if not 1 <= args.jobs <= MAX_JOBS:
        parser.error(f"--jobs must lie between 1 and {MAX_JOBS}")

    # List the runs, each with its table
    runs = [("alpha", alpha_run, (corner, mode, residue))
            for corner in CORNERS for mode in RECONNECTING_MODES for residue in RESIDUES_V]
    runs += [("tail", tail_run, (corner,)) for corner in CORNERS]
    runs += [("timing", timing_run, (corner, mode)) for corner in CORNERS for mode in TIMING_MODES]
    print(f"sar_inputs: {len(runs)} runs, {args.jobs} at once, in {args.build}", flush=True)

    # Run them, and stop starting new ones after the first failure
    results, failures = {}, []
    with ThreadPoolExecutor(args.jobs) as pool:
        futures = {pool.submit(task, args.build, *job): index for index, (_, task, job) in enumerate(runs)}
        for future in as_completed(futures):
            if future.cancelled():
                continue
            try:
                rows, summary = future.result()
            except (BenchError, OSError, UnicodeDecodeError) as error:
                failures.append(str(error))
                print(f"sar_inputs: run failed: {error}", flush=True)
                for other in futures:
                    other.cancel()
                continue
            results[futures[future]] = rows
            print(f"sar_inputs: [{len(results)}/{len(runs)}] {summary}", flush=True)
    if failures or len(results) != len(runs):
        print(f"sar_inputs failed: {len(runs) - len(results)} of {len(runs)} runs gave no values; no table written")
        return 1

    # Format all three tables before writing any
    rows = {name: [row for index, (table, _, _) in enumerate(runs) if table == name for row in results[index]]
            for name in ("alpha", "tail", "timing")}
    residues = ", ".join(f"{residue:+g}" for residue in RESIDUES_V)
    try:
        texts = {
            ALPHA_TABLE: table_text(ALPHA_COLUMNS, rows["alpha"], notes(
                KICKBACK, f"vcm = {VCM} V, modes 1 and 2, vid = {residues} V",
                "alpha is the fraction of the top plates' held difference gone when COMP_CLK reaches 10% of VDD.")),
            TAIL_TABLE: table_text(TAIL_COLUMNS, rows["tail"], notes(
                TAIL, f"idle mode with CLK low, gates at {VCM} +- vd/2, vd in 25 mV steps",
                f"tail_v is v(xdut.tail); the gates matched the inputs within {GATE_TOLERANCE_MV:g} mV in every run.")),
            TIMING_TABLE: table_text(TIMING_COLUMNS, rows["timing"], notes(
                TDEC, f"vcm = {VCM} V, modes 0, 1 and 2, vod = {VOD} V",
                "tp_ns is CLK to COMP_CLK at VDD/2, tdec_ns is CLK to the decided output at VDD/2.")),
        }
    except TableError as error:
        print(f"sar_inputs failed: {error}; no table written")
        return 1
    for path, content in texts.items():
        path.write_text(content)
        print(f"sar_inputs: wrote {path.relative_to(ROOT)}", flush=True)
    print("sar_inputs passed")
    return 0


if __name__ == "__main__":
    sys.exit(main())
