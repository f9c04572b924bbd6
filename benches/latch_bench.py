# Latch trip-point bench

import argparse
import csv
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from kit_spice import ERROR_LINE, BenchError, kit_environment

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "latch_trip.sp"
COMMON_MODES = (1.0, 1.5, 2.0)
LOAD_NODES = ("DIP", "DIN", "LP", "LN")
LOAD_FF = 0.5
TRIP_LINE = re.compile(r"^trip_mv\s*=\s*(\S+)\s*$", re.MULTILINE)
MAX_JOBS = 3


def checked_netlist(path):
    """The absolute path of a readable netlist that defines latch_test."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise BenchError(f"cannot read netlist {path}: {error}") from error
    if not re.search(r"^\s*\.subckt\s+latch_test\s", text, re.IGNORECASE | re.MULTILINE):
        raise BenchError(f"netlist {path} defines no latch_test subcircuit")
    return path.resolve()


def find_trip(netlist, vcm, folder, load=None, ck_rise=None, environment=None, progress=None):
    """Trip point in mV of latch_test in netlist at common mode vcm, with load = (node, fF) or None.

    progress, when given, is called with every line of the deck's own output as it comes.
    """
    netlist = checked_netlist(netlist)
    environment = environment or kit_environment()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    # Write the run folder
    shutil.copy(DECK, folder / DECK.name)
    lines = [f"* latch_test from {netlist.name}", f'.include "{netlist}"']
    if load:
        node, farads = load
        lines.append(f"Cload {node} VSS {farads}f")
    (folder / "dut.spice").write_text("\n".join(lines) + "\n")

    # Run the search
    command = ["ngspice", "-b", "-D", f"vcm={vcm}"]
    if ck_rise:
        command += ["-D", f"ck_rise={ck_rise}"]
    command.append(DECK.name)
    log = []
    with subprocess.Popen(command, cwd=folder, env=environment, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                          text=True) as process:
        for line in process.stdout:
            log.append(line)
            if progress and line.startswith("latch_trip"):
                progress(line.rstrip())
    where = folder / "ngspice.log"
    where.write_text("".join(log))
    log = "".join(log)

    # Read the result
    errors = [match.group(0).strip() for match in ERROR_LINE.finditer(log)]
    errors += [line for line in log.splitlines() if line.startswith("latch_trip failed:")]
    found = TRIP_LINE.findall(log)
    if process.returncode != 0:
        raise BenchError(f"ngspice exited with {process.returncode} ({'; '.join(errors) or 'no reason given'}), see {where}")
    if errors:
        raise BenchError(f"ngspice reported {'; '.join(errors)}, see {where}")
    if len(found) != 1:
        raise BenchError(f"ngspice printed {len(found)} trip_mv lines instead of one, see {where}")
    return float(found[0])


def describe(role, vcm, load):
    return f"{role} at {vcm:.1f} V" + (f" with {load[1]} fF on {load[0]}" if load else "")


def sweep(extracted, schematic, build, jobs):
    """Every run of the table, printed as each ends. Returns the rows, or None when a run failed."""
    extracted, schematic = checked_netlist(extracted), checked_netlist(schematic)
    environment = kit_environment()
    runs = [("extracted", extracted, vcm, None) for vcm in COMMON_MODES]
    for vcm in COMMON_MODES:
        runs.append(("schematic", schematic, vcm, None))
        runs += [("schematic", schematic, vcm, (node, LOAD_FF)) for node in LOAD_NODES]

    def one(run):
        role, netlist, vcm, load = run
        name = f"{role}_{vcm:.1f}V" + (f"_{load[0]}" if load else "")
        try:
            trip = find_trip(netlist, vcm, build / name, load, environment=environment)
        except BenchError as error:
            print(f"{describe(role, vcm, load)}: failed: {error}", flush=True)
            return None
        print(f"{describe(role, vcm, load)}: trip_mv = {trip:+.4f}", flush=True)
        return trip

    print(f"extracted: {extracted}\nschematic: {schematic}\n{len(runs)} searches, {jobs} at a time", flush=True)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        trips = list(pool.map(one, runs))
    if None in trips:
        return None

    # Work out the sensitivities
    plain = {(role, vcm): trip for (role, _, vcm, load), trip in zip(runs, trips) if load is None}
    rows = []
    for (role, _, vcm, load), trip in zip(runs, trips):
        node, farads = load or ("", 0.0)
        shift = trip - plain[(role, vcm)] if load else None
        rows.append({"netlist": role, "vcm_v": f"{vcm:.1f}", "load_node": node, "load_ff": f"{farads:g}" if load else "",
                     "trip_mv": f"{trip:+.4f}", "shift_mv": f"{shift:+.4f}" if load else "",
                     "sensitivity_mv_per_ff": f"{shift / farads:+.3f}" if load else ""})
    return rows


def print_table(rows):
    columns = list(rows[0])
    widths = [max(len(column), *(len(row[column]) for row in rows)) for column in columns]
    print("  ".join(column.ljust(width) for column, width in zip(columns, widths)))
    for row in rows:
        print("  ".join(row[column].ljust(width) for column, width in zip(columns, widths)))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="latch_bench.py", description="Find the trip point of latch_test by binary search.")
    commands = parser.add_subparsers(dest="command", required=True)
    trip = commands.add_parser("trip", help="one search on one netlist")
    trip.add_argument("netlist", help="a netlist that defines latch_test")
    trip.add_argument("--vcm", type=float, default=1.5, help="input common mode in V; default 1.5")
    trip.add_argument("--load", metavar="NODE", choices=LOAD_NODES, help=f"add {LOAD_FF} fF from NODE to VSS")
    trip.add_argument("--ck-rise", metavar="TIME", help="CK rise time, for example 100p; default that of the deck")
    trip.add_argument("--build", type=Path, required=True, help="run folder")
    table = commands.add_parser("sweep", help="the extracted and schematic netlists at every common mode and load")
    table.add_argument("--netlist", type=Path, required=True, help="the extracted netlist of latch_test")
    table.add_argument("--schematic", type=Path, default=ROOT / "netlist" / "latch_test.spice",
                       help="the schematic netlist; default netlist/latch_test.spice")
    table.add_argument("--build", type=Path, required=True, help="build folder for the runs and the table")
    table.add_argument("--jobs", type=int, choices=range(1, MAX_JOBS + 1), default=MAX_JOBS,
                       help=f"ngspice runs at a time; default {MAX_JOBS}")
    arguments = parser.parse_args(argv)

    if arguments.command == "trip":
        load = (arguments.load, LOAD_FF) if arguments.load else None
        print(f"latch bench: {arguments.netlist} at {arguments.vcm} V", flush=True)
        try:
            value = find_trip(arguments.netlist, arguments.vcm, arguments.build, load, arguments.ck_rise,
                               progress=lambda line: print(line, flush=True))
        except BenchError as error:
            print(f"latch bench failed: {error}")
            return 1
        print(f"trip_mv = {value:.4f}")
        return 0

    # Remove the old table first, so that a failed sweep leaves none behind
    arguments.build.mkdir(parents=True, exist_ok=True)
    table_path = arguments.build / "latch_trip.csv"
    table_path.unlink(missing_ok=True)
    try:
        rows = sweep(arguments.netlist, arguments.schematic, arguments.build, arguments.jobs)
    except BenchError as error:
        print(f"latch bench failed: {error}")
        return 1
    if rows is None:
        print("latch bench failed: a search gave no trip point")
        return 1
    with open(table_path, "w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    print_table(rows)
    print(f"latch bench passed: {len(rows)} trip points in {table_path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
