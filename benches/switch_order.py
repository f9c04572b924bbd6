# Switch-order judge

import argparse
import math
import os
import sys
from pathlib import Path

COLUMNS = ("time", "series_p", "vcm_p", "vdd_p", "series_n", "vcm_n", "vdd_n", "rdy")
THRESHOLD_A = 1e-6
SIDES = {"GP": "_p", "GN": "_n"}
# Pairs of switches of one gate that must never conduct together
PAIRS = (("series", "vcm"), ("series", "vdd"), ("vcm", "vdd"))
NAMES = {"series": "series switch", "vcm": "VCM tie", "vdd": "VDD tie"}


class JudgeError(Exception):
    pass


def read(path):
    """Columns of the bench's data file by name, each a list of floats."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise JudgeError(f"cannot read {path}: {error}") from error
    if not lines:
        raise JudgeError(f"{path} is empty")
    header = tuple(lines[0].split())
    if header != COLUMNS:
        raise JudgeError(f"{path} has the columns {' '.join(header) or '(none)'}, not {' '.join(COLUMNS)}")
    columns = {name: [] for name in COLUMNS}
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(COLUMNS):
            raise JudgeError(f"{path} line {number} has {len(words)} values, not {len(COLUMNS)}")
        try:
            values = [float(word) for word in words]
        except ValueError as error:
            raise JudgeError(f"{path} line {number} does not parse: {error}") from error
        if not all(math.isfinite(value) for value in values):
            raise JudgeError(f"{path} line {number} holds a value that is not finite")
        for name, value in zip(COLUMNS, values):
            columns[name].append(value)
    time = columns["time"]
    if len(time) < 2:
        raise JudgeError(f"{path} holds {len(time)} time points, too few to judge")
    if any(later < earlier for earlier, later in zip(time, time[1:])):
        raise JudgeError(f"{path} has time running backwards")
    return columns


def crossing(time, values, index, level):
    """Time at which the segment from index - 1 to index crosses level, by linear interpolation."""
    before, after = values[index - 1], values[index]
    if after == before:
        return time[index]
    return time[index - 1] + (level - before) * (time[index] - time[index - 1]) / (after - before)


def intervals(time, values, level):
    """(start, end) of every stretch in which values lie above level."""
    found, start = [], time[0] if values[0] > level else None
    for index in range(1, len(time)):
        above, was = values[index] > level, values[index - 1] > level
        if above and not was:
            start = crossing(time, values, index, level)
        elif was and not above:
            found.append((start, crossing(time, values, index, level)))
            start = None
    if start is not None:
        found.append((start, time[-1]))
    return found


def overlaps(first, second):
    """(start, length) of every stretch in which both lists of intervals hold."""
    found = []
    for start_a, end_a in first:
        for start_b, end_b in second:
            start, end = max(start_a, start_b), min(end_a, end_b)
            if end > start:
                found.append((start, end - start))
    return found


def rises(values, level):
    return sum(1 for before, after in zip(values, values[1:]) if before <= level < after)


def judge(columns, decisions, vdd):
    """The longest time in seconds for which two switches of one gate conduct together, and where."""
    time = columns["time"]
    found = rises(columns["rdy"], vdd / 2)
    if found != decisions:
        raise JudgeError(f"RDY rose {found} times, not {decisions}, so the comparator did not decide in every cycle")

    worst = (0.0, None, None)
    for side, suffix in SIDES.items():
        stretches = {}
        for switch in NAMES:
            current = columns[switch + suffix]
            stretches[switch] = intervals(time, current, THRESHOLD_A)
            if not stretches[switch]:
                raise JudgeError(f"the {NAMES[switch]} of {side} never carried {THRESHOLD_A * 1e6:g} uA, "
                                 "so the stimulus did not exercise it")
        for first, second in PAIRS:
            both = overlaps(stretches[first], stretches[second])
            longest = max(both, key=lambda item: item[1], default=(None, 0.0))
            print(f"switch_order: {side} {NAMES[first]} with {NAMES[second]}: {len(both)} overlaps, "
                  f"longest {longest[1] * 1e12:.1f} ps" + (f" at {longest[0] * 1e9:.3f} ns" if longest[0] is not None else ""))
            if longest[1] > worst[0]:
                worst = (longest[1], f"{side} {NAMES[first]} with {NAMES[second]}", longest[0])
    return worst


def main(argv=None):
    parser = argparse.ArgumentParser(description="Judge the switch-order bench's currents")
    parser.add_argument("data", nargs="?", help="the bench's data file (default: switch_order.dat in $SIGNOFF_DIR)")
    parser.add_argument("--decisions", type=int, required=True, help="the number of decisions that the stimulus asks for")
    parser.add_argument("--vdd", type=float, default=None, help="the supply in volts (default: $SIGNOFF_VDD)")
    args = parser.parse_args(argv)

    data = args.data or (Path(os.environ["SIGNOFF_DIR"]) / "switch_order.dat" if os.environ.get("SIGNOFF_DIR") else None)
    vdd = args.vdd if args.vdd is not None else float(os.environ.get("SIGNOFF_VDD", "nan"))
    try:
        if data is None:
            raise JudgeError("no data file given and SIGNOFF_DIR is not set")
        if not math.isfinite(vdd) or vdd <= 0:
            raise JudgeError("no supply given and SIGNOFF_VDD is not set")
        length, where, start = judge(read(data), args.decisions, vdd)
    except JudgeError as error:
        print(f"switch_order failed: {error}")
        return 1
    if where:
        print(f"switch_order: longest overlap {length * 1e12:.1f} ps, {where} at {start * 1e9:.3f} ns")
    print(f"overlap_ps = {length * 1e12:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
