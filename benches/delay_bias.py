# t_p against the tail's swing, by mode and corner

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from comparator_deck import BenchError, run

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "delay_bias.sp"
REFERENCE = ROOT / "netlist" / "comparator_reference.spice"
CORNERS = ("tt", "ss_hot", "ff_cold")
MODES = {0: "idle", 1: "equalization", 2: "removal"}
# Residue before and after the second rising CLK, in volts
STEPS = {"1 mV": (0.0, 0.001), "1 mV to 1.65 V": (0.001, 1.65), "1.65 V to 1 mV": (1.65, 0.001)}
FIGURES = ("tp_ns", "tail_move_mv", "ibias_move_mv")
MAX_JOBS = 4


def spread(values):
    """Largest minus least of a list of t_p figures."""
    if not values:
        raise BenchError("no t_p to compare")
    return max(values) - min(values)


def measure(netlist, build, corner, mode, step):
    first, second = STEPS[step]
    folder = Path(build) / f"{corner}_mode{mode}_{first:g}_{second:g}"
    values, _ = run(DECK, netlist, folder, corner=corner, params={"mode": mode, "first": first, "second": second})
    missing = [name for name in FIGURES if name not in values]
    if missing:
        raise BenchError(f"{corner}, mode {mode}, {step}: the deck printed no {', '.join(missing)}, see {folder / 'run.log'}")
    print(f"delay_bias: {corner} mode {mode} {step}: t_p {values['tp_ns']:.3f} ns", flush=True)
    return values


def table(results):
    lines = ["| Corner | Mode | Residue | t_p (ns) | TAIL moves (mV) | IBIAS moves (mV) |", "|---|---|---|---|---|---|"]
    for (corner, mode, step), values in results.items():
        lines.append(f"| {corner} | {mode} ({MODES[mode]}) | {step} | {values['tp_ns']:.2f} | "
                     f"{values['tail_move_mv']:.0f} | {values['ibias_move_mv']:.1f} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure t_p in every stress mode against the tail's swing")
    parser.add_argument("--netlist", default=str(REFERENCE), help="netlist that defines comparator")
    parser.add_argument("--build", default=str(ROOT / "build" / "delay_bias"), help="folder for the runs and the table")
    args = parser.parse_args(argv)

    jobs = [(corner, mode, step) for corner in CORNERS for mode in MODES for step in STEPS]
    try:
        with ThreadPoolExecutor(MAX_JOBS) as pool:
            found = list(pool.map(lambda job: measure(args.netlist, args.build, *job), jobs))
        results = dict(zip(jobs, found))
        text = table(results)
        for corner in CORNERS:
            modes = [results[(corner, mode, "1 mV")]["tp_ns"] for mode in MODES]
            text += f"\n\nAt {corner}, t_p differs by {spread(modes):.3f} ns between the modes on a 1 mV residue."
    except BenchError as error:
        print(f"delay_bias failed: {error}")
        return 1
    Path(args.build).mkdir(parents=True, exist_ok=True)
    (Path(args.build) / "table.md").write_text(text + "\n")
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
