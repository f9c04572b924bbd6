# Datasheet tables from a sign-off run

import argparse
import csv
import re
import statistics
import sys
from pathlib import Path

from comparator_deck import CORNERS as DECK_CORNERS
from comparator_deck import VALUE_LINE

ROOT = Path(__file__).resolve().parents[1]
CORNERS = tuple(DECK_CORNERS)
CORNER_PATTERN = "|".join(CORNERS)
KICKBACK_RUN = re.compile(rf"^({CORNER_PATTERN})_mode_([012])_vcm_[\d.]+_vid_(-?[\d.e-]+)$")


class TableError(Exception):
    pass


def rows(spec):
    """Rows of values.csv as (row, where, value, unit), in their order."""
    path = Path(spec) / "values.csv"
    if not path.is_file():
        raise TableError(f"{path} does not exist; run the sign-off first")
    found = []
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise TableError(f"{path} lacks the columns row, where, value and unit")
        for line in reader:
            try:
                found.append((line["row"], line["where"], float(line["value"]), line["unit"]))
            except (TypeError, ValueError) as error:
                raise TableError(f"{path}: unreadable line {line}: {error}") from error
    if not found:
        raise TableError(f"{path} holds no value")
    return found


def printed(spec, bench):
    """The figures that each run of a bench printed, by run folder name."""
    folder = Path(spec) / bench
    if not folder.is_dir():
        raise TableError(f"{folder} does not exist")
    runs = {}
    for run in sorted(folder.iterdir()):
        log = run / "run.log"
        if not log.is_file():
            raise TableError(f"{log} does not exist")
        values = {}
        for name, word in VALUE_LINE.findall(log.read_text(errors="replace")):
            try:
                values[name.lower()] = float(word)
            except ValueError as error:
                raise TableError(f"{log}: {name} = {word} is not a number") from error
        runs[run.name] = values
    if not runs:
        raise TableError(f"{folder} holds no run")
    return runs


def figure(runs, name, where):
    if name not in runs[where]:
        raise TableError(f"the run {where} printed no {name}")
    return runs[where][name]


def span(values, digits):
    least, most = min(values), max(values)
    if f"{least:.{digits}f}" == f"{most:.{digits}f}":
        return f"{least:.{digits}f}"
    return f"{least:.{digits}f} to {most:.{digits}f}"


def results(spec):
    """Each row's values at each corner, least to greatest, and the sampled rows' mean plus and minus 3 sigma."""
    by_row = {}
    for row, where, value, unit in rows(spec):
        corner = where.split()[0]
        if corner not in CORNERS:
            raise TableError(f"values.csv: row {row} at '{where}' names no corner")
        entry = by_row.setdefault(row, {"unit": unit, "corners": {}})
        entry["corners"].setdefault(corner, []).append(value)
    lines = ["| Row | Unit | " + " | ".join(CORNERS) + " |", "|---|---|" + "---|" * len(CORNERS)]
    for row, entry in by_row.items():
        cells = [span(entry["corners"][corner], 4) if corner in entry["corners"] else "" for corner in CORNERS]
        lines.append(f"| {row} | {entry['unit']} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def samples(spec):
    """Mean and sigma of the offset over the mismatch samples, by mode and common mode."""
    runs = printed(spec, "offset")
    groups = {}
    for name, values in runs.items():
        if "_sample_" not in name:
            continue
        key = name.split("_sample_")[0]
        groups.setdefault(key, []).append(figure(runs, "vos_mv", name))
    if not groups:
        raise TableError("the offset bench has no mismatch sample")
    lines = ["| Point | Samples | Mean (mV) | Sigma (mV) | Mean - 3 sigma (mV) | Mean + 3 sigma (mV) |", "|---|---|---|---|---|---|"]
    for key, values in sorted(groups.items()):
        mean, sigma = statistics.mean(values), statistics.stdev(values)
        lines.append(f"| {key} | {len(values)} | {mean:.3f} | {sigma:.3f} | {mean - 3 * sigma:.3f} | {mean + 3 * sigma:.3f} |")
    return "\n".join(lines)


def timing(spec):
    """t_p, decision time and settling by corner, from the tdec runs."""
    runs = printed(spec, "tdec")
    lines = ["| Corner | t_p (ns) | Decision time (ns) | Distance at the latch's start (mV) | Settling margin, modes 1 and 2 (ns) |",
             "|---|---|---|---|---|"]
    for corner in CORNERS:
        names = [name for name in runs if name.startswith(corner + "_mode_")]
        if not names:
            raise TableError(f"the tdec bench has no run at {corner}")
        tp = [figure(runs, "tp_ns", name) for name in names]
        tdec = [figure(runs, "tdec_ns", name) for name in names]
        settle = [figure(runs, "settle_mv", name) for name in names]
        margin = [figure(runs, "settle_margin_ns", name) for name in names if "_mode_0_" not in name]
        lines.append(f"| {corner} | {span(tp, 2)} | {span(tdec, 2)} | {max(settle):.4f} at most | {min(margin):.2f} at least |")
    return "\n".join(lines)


def loss(spec):
    """alpha, the fraction of the held difference lost at reconnection, by residue, corner and mode."""
    runs = printed(spec, "kickback")
    found = {}
    for name in runs:
        match = KICKBACK_RUN.match(name)
        if not match:
            raise TableError(f"kickback run folder {name} is not named by corner, mode, vcm and vid")
        corner, mode, residue = match[1], int(match[2]), abs(float(match[3]))
        if mode:
            found.setdefault((residue, corner), []).append(figure(runs, "alpha", name))
    lines = ["| Residue (V) | Corner | alpha, modes 1 and 2 |", "|---|---|---|"]
    for (residue, corner), values in sorted(found.items(), key=lambda item: (item[0][0], CORNERS.index(item[0][1]))):
        lines.append(f"| {residue:g} | {corner} | {span(values, 4)} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the datasheet's tables from a sign-off run's spec folder")
    parser.add_argument("--spec", default=str(ROOT / "build" / "signoff" / "comparator" / "spec"), help="spec folder of a sign-off run")
    args = parser.parse_args(argv)
    try:
        text = "\n\n".join([results(args.spec), samples(args.spec), timing(args.spec), loss(args.spec)])
    except TableError as error:
        print(f"datasheet_tables failed: {error}")
        return 1
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
