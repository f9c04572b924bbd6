# Behavioural 10-bit SAR

import argparse
import io
import math
import sys
from dataclasses import dataclass, fields
from pathlib import Path

import numpy

from sar_inputs import CORNERS, RESIDUES_V, VCM, TableError, read_table
from stress_model import ModelError, load

ROOT = Path(__file__).resolve().parents[1]
TABLES = ROOT / "benches"
VDD = 3.3
RANGE = 1.65
BITS = 10
CODES = 2 ** BITS
LSB = 2 * RANGE / CODES
MODES = {0: "idle", 1: "equalization", 2: "removal"}
RESIDUES = tuple(residue for residue in RESIDUES_V if residue > 0)
VARIANTS = ((0, False), (1, True), (2, True), (1, False), (2, False))
SWEEP_PER_LSB = 64
RESOLUTION_LSB = 1e-6
LARGEST = 12


# Tables

def read_rows(path, numbers):
    """The data lines of a generated table as dicts, with corner as text and the named columns as floats."""
    return read_table(path, ("corner",) + tuple(numbers))


def mode_of(path, row):
    mode = row["mode"]
    if mode not in MODES:
        raise TableError(f"{path}: mode {mode:g} at {row['corner']} is not one of {', '.join(map(str, MODES))}")
    return int(mode)


def tail_table(path):
    """Tail voltage against differential gate voltage, by corner, as (vd, tail) arrays sorted by vd."""
    rows = read_rows(path, ("vd_v", "tail_v"))
    found = {}
    for corner in CORNERS:
        points = sorted((row["vd_v"], row["tail_v"]) for row in rows if row["corner"] == corner)
        if len(points) < 2:
            raise TableError(f"{path} has fewer than two lines for {corner}")
        vd, tail = numpy.array(points).T
        if numpy.any(numpy.diff(vd) <= 0):
            raise TableError(f"{path}: {corner} lists one vd_v twice")
        if vd[0] > -RANGE + 1e-9 or vd[-1] < RANGE - 1e-9:
            raise TableError(f"{path}: {corner} covers {vd[0]:g} to {vd[-1]:g} V, not the whole range of +-{RANGE} V")
        if numpy.any(tail <= 0) or numpy.any(tail > VDD):
            raise TableError(f"{path}: {corner} has a tail voltage outside 0 to {VDD} V")
        found[corner] = (vd, tail)
    return found


def timing_table(path, step):
    """t_p and t_dec in seconds by (corner, mode)."""
    rows = read_rows(path, ("mode", "tp_ns", "tdec_ns"))
    found = {}
    for row in rows:
        key = (row["corner"], mode_of(path, row))
        if key in found:
            raise TableError(f"{path}: {key[0]} mode {key[1]} appears twice")
        tp, tdec = row["tp_ns"] * 1e-9, row["tdec_ns"] * 1e-9
        if not 0 < tp < tdec < step / 2:
            raise TableError(f"{path}: {key[0]} mode {key[1]} needs 0 < t_p < t_dec < half a step, "
                             f"not t_p {row['tp_ns']:g} ns and t_dec {row['tdec_ns']:g} ns")
        found[key] = (tp, tdec)
    for corner in CORNERS:
        for mode in MODES:
            if (corner, mode) not in found:
                raise TableError(f"{path} has no line for {corner} mode {mode}")
    return found


def alpha_table(path):
    """Reconnection loss by (corner, mode) and sign, as (log10 |residue|, alpha) arrays rising in |residue|."""
    rows = read_rows(path, ("mode", "residue_v", "alpha"))
    for row in rows:
        mode_of(path, row)
        if row["residue_v"] == 0:
            raise TableError(f"{path}: {row['corner']} has a residue of zero, which has no sign")
    found = {}
    for corner in CORNERS:
        for mode in (1, 2):
            lines = [row for row in rows if row["corner"] == corner and mode_of(path, row) == mode]
            found[(corner, mode)] = {}
            for sign in (1, -1):
                points = sorted((abs(row["residue_v"]), row["alpha"]) for row in lines if row["residue_v"] * sign > 0)
                magnitudes = [magnitude for magnitude, _ in points]
                for residue in RESIDUES:
                    if not any(math.isclose(magnitude, residue, rel_tol=1e-9) for magnitude in magnitudes):
                        raise TableError(f"{path} has no alpha for {corner} mode {mode} at {sign * residue:g} V")
                if len(set(magnitudes)) < len(magnitudes):
                    raise TableError(f"{path}: {corner} mode {mode} lists one residue twice")
                alphas = numpy.array([alpha for _, alpha in points])
                if numpy.any(alphas < 0) or numpy.any(alphas >= 1):
                    raise TableError(f"{path}: {corner} mode {mode} has an alpha outside 0 to 1")
                found[(corner, mode)][sign] = (numpy.log10(magnitudes), alphas)
    return found


@dataclass(frozen=True)
class Corner:
    name: str
    tail_vd: numpy.ndarray
    tail_v: numpy.ndarray
    timing: dict
    alpha: dict

    def tail(self, vd):
        return numpy.interp(vd, self.tail_vd, self.tail_v)

    def loss(self, mode, residue):
        """The fraction of each residue that the plates lose when the gates reconnect in mode 1 or 2."""
        residue = numpy.asarray(residue, dtype=float)
        magnitude = numpy.log10(numpy.maximum(numpy.abs(residue), 1e-15))
        positive = numpy.interp(magnitude, *self.alpha[mode][1])
        negative = numpy.interp(magnitude, *self.alpha[mode][-1])
        return numpy.where(residue < 0, negative, positive)


def load_tables(folder=TABLES, step=1e-6):
    """The three tables of the study in a folder, by corner."""
    folder = Path(folder)
    tails = tail_table(folder / "sar_tail.csv")
    timing = timing_table(folder / "sar_timing.csv", step)
    alpha = alpha_table(folder / "sar_alpha.csv")
    return {corner: Corner(corner, *tails[corner], {mode: timing[(corner, mode)] for mode in MODES},
                           {mode: alpha[(corner, mode)] for mode in (1, 2)}) for corner in CORNERS}


# Conversion

@dataclass
class Trace:
    before: numpy.ndarray
    after: numpy.ndarray
    shift_p: numpy.ndarray
    shift_n: numpy.ndarray
    decision: numpy.ndarray


def gate_stress(model, corner, residue):
    """Stress of the devices whose gates sit at VCM + residue/2 (P) and VCM - residue/2 (N)."""
    tail = corner.tail(residue)
    return model.stress(tail, VCM + residue / 2), model.stress(tail, VCM - residue / 2)


def convert(vin, corner, model, mode, loss=True, trace=False):
    """Codes of the inputs (V, differential) in a mode, and with trace=True the steps' Trace as well."""
    if mode not in MODES:
        raise ValueError(f"mode {mode} is not one of {', '.join(map(str, MODES))}")
    vin = numpy.atleast_1d(numpy.asarray(vin, dtype=float))
    tp, tdec = corner.timing[mode]
    falling = model.step / 2
    balanced = float(model.stress(corner.tail(0.0), VCM))

    # Start from the balanced resting state
    shift_p = numpy.full(vin.shape, model.gain * balanced)
    shift_n = shift_p.copy()

    # Sample for one step
    if mode == 0:
        stress_p, stress_n = gate_stress(model, corner, vin)
    else:
        stress_p = stress_n = balanced
    shift_p = model.settle(shift_p, stress_p, model.step)
    shift_n = model.settle(shift_n, stress_n, model.step)

    residue = vin.copy()
    code = numpy.zeros(vin.shape, dtype=int)
    names = [field.name for field in fields(Trace)]
    record = {name: numpy.empty((BITS,) + vin.shape) for name in names}
    for k in range(BITS):
        before = residue

        # Reconnect the gates from VCM
        if mode and loss:
            residue = residue * (1 - corner.loss(mode, residue))

        # Decide at t_p
        stress_p, stress_n = gate_stress(model, corner, residue)
        shift_p = model.settle(shift_p, stress_p, tp)
        shift_n = model.settle(shift_n, stress_n, tp)
        decision = numpy.where(residue + shift_p - shift_n > 0, 1, -1)
        for name, value in zip(names, (before, residue, shift_p, shift_n, decision)):
            record[name][k] = value

        # Hold the gates through the rest of the step
        if mode == 0:
            shift_p = model.settle(shift_p, stress_p, model.step - tp)
            shift_n = model.settle(shift_n, stress_n, model.step - tp)
        else:
            shift_p = model.settle(shift_p, stress_p, tdec - tp)
            shift_n = model.settle(shift_n, stress_n, tdec - tp)
            if mode == 2:
                shift_p = model.settle(shift_p, 0.0, falling - tdec)
                shift_n = model.settle(shift_n, 0.0, falling - tdec)
            start = falling if mode == 2 else tdec
            shift_p = model.settle(shift_p, balanced, model.step - start)
            shift_n = model.settle(shift_n, balanced, model.step - start)

        # Apply the bit to the CDAC
        code += (decision > 0) << (BITS - 1 - k)
        residue = residue - decision * RANGE / 2 ** (k + 1)

    if trace:
        record["decision"] = record["decision"].astype(int)
        return code, Trace(**record)
    return code


# Metrics

def ideal_codes(vin):
    return numpy.clip(numpy.floor((numpy.asarray(vin, dtype=float) + RANGE) / LSB), 0, CODES - 1).astype(int)


def ideal_levels():
    """Ideal transition levels of edges 1 to CODES - 1."""
    return -RANGE + numpy.arange(1, CODES) * LSB


def dnl_of(levels):
    """DNL in LSB of codes 1 to len(levels) - 1, from the transition levels of edges 1 to len(levels)."""
    return numpy.diff(numpy.asarray(levels, dtype=float)) / LSB - 1


def inl_of(levels):
    """INL in LSB of edges 1 to CODES - 1, against the ideal transition levels."""
    return (numpy.asarray(levels, dtype=float) - ideal_levels()) / LSB


def missing_codes(codes, count=CODES):
    return numpy.setdiff1d(numpy.arange(count), codes)


def monotonic(codes):
    """Whether codes, taken in the order of rising input, never decrease."""
    return bool(numpy.all(numpy.diff(codes) >= 0))


def worst(values, first=1):
    """(code, value) of the largest magnitude, where values[0] belongs to code first."""
    index = int(numpy.argmax(numpy.abs(values)))
    return index + first, float(values[index])


def largest(values, count=LARGEST, first=1):
    """Codes of the count largest magnitudes, largest first."""
    order = numpy.argsort(-numpy.abs(numpy.asarray(values)), kind="stable")[:count]
    return [int(index) + first for index in order]


def code_error(vin, codes):
    """(worst code error against the ideal converter, the input where it occurs)."""
    errors = numpy.abs(numpy.asarray(codes) - ideal_codes(vin))
    index = int(numpy.argmax(errors))
    return int(errors[index]), float(numpy.asarray(vin)[index])


# Study

def transitions(corner, model, mode, loss=True):
    """Transition levels of edges 1 to CODES - 1, by bisection on all edges at once.

    An edge that the input range never reaches is placed at the end of the range, so the codes beyond it
    come out with a DNL of -1.
    """
    edges = numpy.arange(1, CODES)
    low = numpy.full(edges.shape, -RANGE)
    high = numpy.full(edges.shape, RANGE)
    below_range = convert(low, corner, model, mode, loss) >= edges
    beyond_range = convert(high, corner, model, mode, loss) < edges
    for _ in range(math.ceil(math.log2(2 * RANGE / (RESOLUTION_LSB * LSB)))):
        middle = (low + high) / 2
        above = convert(middle, corner, model, mode, loss) >= edges
        high = numpy.where(above, middle, high)
        low = numpy.where(above, low, middle)
    levels = (low + high) / 2
    levels[below_range] = -RANGE
    levels[beyond_range] = RANGE
    return levels


def sweep_inputs(per_lsb=SWEEP_PER_LSB):
    """Inputs across the whole range, placed between ideal edges so that none sits on one."""
    return -RANGE + (numpy.arange(CODES * per_lsb) + 0.5) * LSB / per_lsb


@dataclass
class Result:
    corner: str
    mode: int
    loss: bool
    levels: numpy.ndarray
    dnl: numpy.ndarray
    inl: numpy.ndarray
    missing: numpy.ndarray
    monotonic: bool
    error: int
    error_at: float

    @property
    def label(self):
        suffix = ", no loss" if self.mode and not self.loss else ""
        return f"{self.mode} ({MODES[self.mode]}{suffix})"


def study(corner, model, mode, loss=True, per_lsb=SWEEP_PER_LSB):
    levels = transitions(corner, model, mode, loss)
    inputs = sweep_inputs(per_lsb)
    codes = convert(inputs, corner, model, mode, loss)
    error, error_at = code_error(inputs, codes)
    return Result(corner.name, mode, loss, levels, dnl_of(levels), inl_of(levels), missing_codes(codes),
                  monotonic(codes), error, error_at)


def worse_than_idle(result, idle):
    """The figures on which result is worse than idle mode at its corner."""
    figures = []
    if len(result.missing) > len(idle.missing):
        figures.append("missing codes")
    if abs(worst(result.dnl)[1]) > abs(worst(idle.dnl)[1]):
        figures.append("worst DNL")
    if result.error > idle.error:
        figures.append("worst code error")
    if idle.monotonic and not result.monotonic:
        figures.append("monotonicity")
    return figures


# Report

def table(results):
    lines = ["| Mode | Corner | Missing codes | Worst DNL (LSB) | at code | Worst INL (LSB) | at edge | "
             "Worst code error | at vin (V) | Monotonic |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for result in results:
        dnl_code, dnl = worst(result.dnl)
        inl_edge, inl = worst(result.inl)
        lines.append(f"| {result.label} | {result.corner} | {len(result.missing)} | {dnl:+.3f} | {dnl_code} | "
                     f"{inl:+.3f} | {inl_edge} | {result.error} | {result.error_at:+.5f} | "
                     f"{'yes' if result.monotonic else 'no'} |")
    return "\n".join(lines)


def verdict(results, loss=True):
    """One line on whether each mitigation mode is worse than idle at each corner."""
    idle = {result.corner: result for result in results if result.mode == 0}
    clauses = []
    for result in results:
        if result.mode == 0 or result.loss != loss:
            continue
        figures = worse_than_idle(result, idle[result.corner])
        where = f"mode {result.mode} at {result.corner}"
        clauses.append(f"{where} is worse than idle on {', '.join(figures)}" if figures else f"{where} is not worse than idle")
    if not loss:
        return "Without the reconnection loss: " + "; ".join(clauses)
    if any("is worse" in clause for clause in clauses):
        return "pawtile:sar-mitigation stays open: " + "; ".join(clauses)
    return "pawtile:sar-mitigation can close: " + "; ".join(clauses)


def plot(results, path):
    """DNL against code in the three modes at tt, one panel each."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    from PIL import Image

    chosen = [result for result in results if result.corner == "tt" and (result.mode == 0 or result.loss)]
    figure, axes = pyplot.subplots(len(chosen), 1, figsize=(8, 7), sharex=True)
    codes = numpy.arange(1, CODES - 1)
    for axis, result in zip(axes, chosen):
        code, value = worst(result.dnl)
        axis.plot(codes, result.dnl, linewidth=0.6, color="tab:blue", label="with the reconnection loss" if result.mode else "idle")
        lossless = [other for other in results if other.corner == "tt" and other.mode == result.mode and result.mode and not other.loss]
        for other in lossless:
            axis.plot(codes, other.dnl, linewidth=0.8, color="tab:orange", label="stress alone, no loss")
        if lossless:
            axis.legend(loc="lower right", fontsize=7)
        axis.axhline(0, color="grey", linewidth=0.5)
        axis.set_title(f"Mode {result.label}: worst {value:+.3f} LSB at code {code}, "
                       f"{len(result.missing)} missing codes", fontsize=9)
        axis.set_ylabel("DNL (LSB)")
        axis.grid(linewidth=0.3)
    axes[-1].set_xlabel("Code")
    axes[-1].set_xlim(0, CODES - 1)
    figure.suptitle("Behavioural 10-bit SAR at tt: DNL by stress mode")
    figure.tight_layout()
    # Save through a small palette, since the antialiased traces alone take over 100 kB in full colour
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=80)
    pyplot.close(figure)
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Image.open(buffer).convert("RGB").quantize(colors=32).save(path, optimize=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the behavioural SAR in every stress mode and corner")
    parser.add_argument("--plot", help="PNG to draw the DNL at tt into")
    parser.add_argument("--report", help="markdown file for the table")
    parser.add_argument("--tables", default=str(TABLES), help="folder holding sar_tail.csv, sar_timing.csv and sar_alpha.csv")
    args = parser.parse_args(argv)

    try:
        model = load()
        corners = load_tables(args.tables, model.step)
        results = []
        for corner in CORNERS:
            for mode, loss in VARIANTS:
                results.append(study(corners[corner], model, mode, loss))
                result = results[-1]
                print(f"sar: {corner} mode {result.label}: {len(result.missing)} missing codes, "
                      f"worst DNL {worst(result.dnl)[1]:+.3f} LSB", flush=True)
    except (TableError, ModelError) as error:
        print(f"sar failed: {error}")
        return 1

    # Order the table by mode, then corner
    results.sort(key=lambda result: (VARIANTS.index((result.mode, result.loss)), CORNERS.index(result.corner)))
    idle = next(result for result in results if result.mode == 0 and result.corner == "tt")
    codes = largest(idle.dnl)
    lines = ["# Behavioural SAR study", "",
             "Generated by benches/sar.py (make sar-study) from the stress model in benches/bti.toml and the tables "
             "that benches/sar_inputs.py measured on the reference. Do not edit it by hand.", "",
             table(results), "",
             f"DNL and INL are in LSB of {LSB * 1000:.4f} mV against the ideal transition levels, from a bisection "
             f"of every edge; missing codes, monotonicity and code error come from {SWEEP_PER_LSB} inputs per LSB.", "",
             "Largest |DNL| in idle mode at tt: "
             + ", ".join(f"{code} ({idle.dnl[code - 1]:+.3f})" for code in codes), "",
             verdict(results), "", verdict(results, loss=False)]
    text = "\n".join(lines)
    print(text)

    if args.report:
        Path(args.report).parent.mkdir(parents=True, exist_ok=True)
        Path(args.report).write_text(text + "\n")
    if args.plot:
        plot(results, args.plot)
        print(f"sar: DNL plot written to {args.plot}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
