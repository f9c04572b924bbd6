# Delay bench for three current-starved stages

import argparse
import csv
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from delay_estimate import estimate
from delay_spice import CORNERS, BenchError, Netlist, kit_environment, printed, run_deck, write_run

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "delay.sp"
STAGES = 3
EDGES = ("rise", "fall")
MAX_JOBS = 2

# IN ramps linearly in EDGE_NS from rail to rail. Its 10-90 % time of 10.4 ns lies between a stage's own
# falling and rising output at tt (8.5 and 10.4 ns on the schematic), so the first stage is driven about as
# the other two are.
EDGE_NS = 13.0

# A three-stage delay above LIMIT_NS, over twice what the bias gives at any corner, is refused. IN holds each
# level for 100 ns, so a later crossing could belong to the next input edge.
LIMIT_NS = 60.0

# The estimate must lie within these ratios of the simulated delay at every corner
AGREEMENT = (0.8, 1.25)


def measure(netlist, corner, folder, edge_ns=EDGE_NS, environment=None, progress=None):
    """The delay in ns from IN to OUT of delay_test in netlist at corner, and the 10-90 % time of OUT that follows,
    each for the rising and the falling input."""
    if not isinstance(netlist, Netlist):
        netlist = Netlist(netlist)
    environment = environment or kit_environment()
    dut = [f"* delay_test from {netlist.path.name}", f'.include "{netlist.path}"', netlist.instance()]
    write_run(folder, DECK, corner, {"edge": f"{edge_ns}n"}, dut)
    log = run_deck(Path(folder), DECK, environment, progress)
    values = printed(log, ("rise_ns", "fall_ns", "out_fall_ns", "out_rise_ns"), Path(folder) / "ngspice.log")

    # Refuse a delay that is no delay, or longer than a biased chain gives
    delays = {"rise": values["rise_ns"], "fall": values["fall_ns"]}
    for edge, delay in delays.items():
        if not delay > 0:
            raise BenchError(f"the delay after the {edge} of IN is {delay:g} ns, not a positive time")
        if delay > LIMIT_NS:
            raise BenchError(f"the delay after the {edge} of IN is {delay:.3f} ns, longer than the limit of {LIMIT_NS:g} ns")
    return delays, {"rise": values["out_fall_ns"], "fall": values["out_rise_ns"]}


def worst(delays):
    """The input edge with the longer delay; the rising one on a tie."""
    return max(EDGES, key=lambda edge: (delays[edge], edge == "rise"))


def disagreements(rows):
    """A line for every row whose estimate lies outside AGREEMENT times the simulated delay."""
    low, high = AGREEMENT
    lines = []
    for row in rows:
        ratio = float(row["estimate_ns"]) / float(row["per_stage_ns"])
        if not low <= ratio <= high:
            lines.append(f"{row['netlist']} {row['corner']} {row['input_edge']}: the estimate is {ratio:.3f} times the "
                         f"simulated delay, outside {low:g} to {high:g}")
    return lines


def sweep(extracted, schematic, build, jobs, edge_ns=EDGE_NS):
    """Every run of the table, printed as each ends. Returns the rows, or None when a run failed."""
    netlists = {"extracted": Netlist(extracted), "schematic": Netlist(schematic)}
    environment = kit_environment()
    runs = [(kind, role, corner) for role in netlists for corner in CORNERS for kind in ("delay", "estimate")]

    def one(run):
        kind, role, corner = run
        folder = build / f"{role}_{corner}_{kind}"
        try:
            if kind == "delay":
                result, slews = measure(netlists[role], corner, folder, edge_ns, environment)
                result = dict(result, slew_rise=slews["rise"], slew_fall=slews["fall"])
            else:
                result, _ = estimate(netlists[role], corner, folder, edge_ns, environment, role == "extracted")
        except BenchError as error:
            print(f"{kind} of {role} at {corner}: failed: {error}", flush=True)
            return None
        print(f"{kind} of {role} at {corner}: rise {result['rise']:.3f} ns, fall {result['fall']:.3f} ns", flush=True)
        return result

    print(f"extracted: {netlists['extracted'].path}\nschematic: {netlists['schematic'].path}\n"
          f"{len(runs)} runs, {jobs} at a time", flush=True)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = dict(zip(runs, pool.map(one, runs)))
    if None in results.values():
        return None

    # Divide by the stage count
    rows = []
    for role in netlists:
        for corner, (_, temperature) in CORNERS.items():
            delays, estimates = results[("delay", role, corner)], results[("estimate", role, corner)]
            for edge in EDGES:
                rows.append({"netlist": role, "corner": corner, "temp_c": str(temperature), "input_edge": edge,
                             "total_ns": f"{delays[edge]:.3f}", "per_stage_ns": f"{delays[edge] / STAGES:.3f}",
                             "estimate_ns": f"{estimates[edge] / STAGES:.3f}", "out_10_90_ns": f"{delays['slew_' + edge]:.3f}",
                             "worst": "yes" if worst(delays) == edge else ""})
    return rows


def markdown(rows, edge_ns):
    """The per-stage delays as a markdown table, one line per netlist and corner."""
    lines = [f"Per-stage delay of delay_test in ns (three-stage delay / 3), IN edge {edge_ns:g} ns, 2.5 uA bias, "
             "VDD 3.3 V", "",
             "| Netlist | Corner | Rising IN | Falling IN | Worst | Estimate, rising | Estimate, falling |",
             "|---|---|---|---|---|---|---|"]
    for index in range(0, len(rows), 2):
        rise, fall = rows[index], rows[index + 1]
        worse = rise if rise["worst"] else fall
        lines.append(f"| {rise['netlist']} | {rise['corner']} ({rise['temp_c']} C) | {rise['per_stage_ns']} | "
                     f"{fall['per_stage_ns']} | {worse['per_stage_ns']} ({worse['input_edge']}) | "
                     f"{rise['estimate_ns']} | {fall['estimate_ns']} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="delay_bench.py", description="Measure the delay of delay_test, three "
                                     "current-starved stages, and compare it with a hand estimate.")
    commands = parser.add_subparsers(dest="command", required=True)
    single = commands.add_parser("one", help="the delay of one netlist at one corner")
    single.add_argument("netlist", type=Path, help="a netlist that defines delay_test")
    single.add_argument("--corner", choices=CORNERS, default="tt", help="default tt")
    single.add_argument("--edge", type=float, default=EDGE_NS, help=f"IN edge, 0 to 100 %%, in ns; default {EDGE_NS:g}")
    single.add_argument("--build", type=Path, required=True, help="run folder")
    guess = commands.add_parser("estimate", help="the hand estimate for one netlist at one corner")
    guess.add_argument("netlist", type=Path, help="a netlist that defines delay_test in kit devices")
    guess.add_argument("--corner", choices=CORNERS, default="tt", help="default tt")
    guess.add_argument("--edge", type=float, default=EDGE_NS, help=f"IN edge, 0 to 100 %%, in ns; default {EDGE_NS:g}")
    guess.add_argument("--extracted", action="store_true", help="the devices carry pre_layout=0")
    guess.add_argument("--build", type=Path, required=True, help="run folder")
    table = commands.add_parser("sweep", help="the extracted and schematic netlists at every corner, with estimates")
    table.add_argument("--netlist", type=Path, required=True, help="the extracted netlist of delay_test")
    table.add_argument("--schematic", type=Path, required=True, help="the schematic netlist of delay_test")
    table.add_argument("--edge", type=float, default=EDGE_NS, help=f"IN edge, 0 to 100 %%, in ns; default {EDGE_NS:g}")
    table.add_argument("--build", type=Path, required=True, help="build folder for the runs and the tables")
    table.add_argument("--jobs", type=int, choices=range(1, MAX_JOBS + 1), default=MAX_JOBS,
                       help=f"ngspice runs at a time; default {MAX_JOBS}")
    arguments = parser.parse_args(argv)
    if not arguments.edge > 0:
        parser.error(f"the edge must be a positive time, not {arguments.edge:g} ns")

    if arguments.command == "one":
        print(f"delay bench: {arguments.netlist} at {arguments.corner}, IN edge {arguments.edge:g} ns", flush=True)
        try:
            delays, slews = measure(arguments.netlist, arguments.corner, arguments.build, arguments.edge,
                                    progress=lambda line: print(line, flush=True))
        except BenchError as error:
            print(f"delay bench failed: {error}")
            return 1
        for edge in EDGES:
            print(f"delay_{edge}_ns = {delays[edge]:.4f}")
            print(f"per_stage_{edge}_ns = {delays[edge] / STAGES:.4f}")
            print(f"out_10_90_after_{edge}_ns = {slews[edge]:.4f}")
        print(f"worst = {worst(delays)}")
        return 0

    if arguments.command == "estimate":
        print(f"delay estimate: {arguments.netlist} at {arguments.corner}", flush=True)
        try:
            estimates, details = estimate(Netlist(arguments.netlist), arguments.corner, arguments.build, arguments.edge,
                                          kit_environment(), arguments.extracted)
        except BenchError as error:
            print(f"delay bench failed: {error}")
            return 1
        for name, value in details.items():
            print(f"{name} = {value}")
        for edge in EDGES:
            print(f"estimate_{edge}_ns = {estimates[edge]:.4f}")
            print(f"estimate_per_stage_{edge}_ns = {estimates[edge] / STAGES:.4f}")
        return 0

    # Remove the old tables first, so that a failed sweep leaves none behind
    arguments.build.mkdir(parents=True, exist_ok=True)
    table_path, summary_path = arguments.build / "delay.csv", arguments.build / "delay.md"
    table_path.unlink(missing_ok=True)
    summary_path.unlink(missing_ok=True)
    try:
        rows = sweep(arguments.netlist, arguments.schematic, arguments.build, arguments.jobs, arguments.edge)
    except BenchError as error:
        print(f"delay bench failed: {error}")
        return 1
    if rows is None:
        print("delay bench failed: a run gave no delay")
        return 1
    summary = markdown(rows, arguments.edge)
    print(summary, end="")
    problems = disagreements(rows)
    if problems:
        print("\n".join(problems))
        print("delay bench failed: the estimate and the simulation disagree")
        return 1
    with open(table_path, "w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    summary_path.write_text(summary)
    print(f"delay bench passed: {len(rows)} delays in {table_path} and {summary_path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
