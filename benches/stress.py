# Stress bench: a second decision after a large first step

import os
import sys
from dataclasses import dataclass
from pathlib import Path

import stress_model
from comparator_deck import BenchError, printed, simulate
from stress_rewrite import RewriteError, rewrite

CELL = "comparator"
MODES = {0: "idle", 1: "equalize", 2: "remove"}
FIRST_V = 1.65
WINDOW_V = 1.25e-3
SEARCH_V = 16e-3
HALVINGS = 9
STEP_NS = 1000.0
FIRST_CLK_NS = 10.0
LEAD_NS = 1.0
LEAD_TOLERANCE_NS = 0.25
SETTLE_TRIES = 3
SAMPLE_NS = 60.0
PLATE_TOLERANCE_V = 20e-6

DECK = """\
* stress trial: mode {mode}, first step {first:.6g} V, second step {second:.6g} V
.include "{header}"
.include "{cells}"
* Give every node 1e12 ohm to ground, so that a gate node left floating at rest by an open tie still has an
* operating point at ff_cold. A gate node would take about 0.1 s to discharge through it
.option method=gear noopiter trtol=1 rshunt=1e12

Vdd VDD 0 {vdd}
Vss VSS 0 0
Vcm VCM 0 {half}
Ibias IBIAS 0 2.5u
Veq EQ 0 {equalize}
Vrm RM 0 {remove}
Vclk CLK 0 PULSE(0 {vdd} {clk1}n 0.1n 0.1n 499.9n {period}n)
XDUT VDD VSS INP INN VCM IBIAS CLK EQ RM OUTP OUTN RDY {cell}
Coutp OUTP 0 5f
Coutn OUTN 0 5f
Crdy RDY 0 5f

* Plates of 2 pF, each held at its step's level through 100 ohm until 1 ns before COMP_CLK rises
Cplp INP 0 2p
Cpln INN 0 2p
Vsip SIP 0 PWL({plate_p})
Vsin SIN 0 PWL({plate_n})
Vhold HOLD 0 PWL({hold})
Ssp INP SIP HOLD 0 hold
Ssn INN SIN HOLD 0 hold
.model hold sw vt={half} vh=0 ron=100 roff=1e15

.control
set noinit
tran 1n {stop}n
let reached = time[length(time) - 1]
if reached < {reached}n
  echo Error: the transient stopped at $&reached s
  quit 1
end
let tenth = v(vdd)[0]/10
meas tran comp1 when v(xdut.comp_clk)=$&tenth rise=1
meas tran comp2 when v(xdut.comp_clk)=$&tenth rise=2
let decided = v(outp) - v(outn)
let plates = v(inp) - v(inn)
meas tran first find decided at={sample1}n
meas tran second find decided at={sample2}n
meas tran plate find plates at=$&comp2
{shifts}
quit 0
.endc
.end
"""


class StressError(Exception):
    pass


@dataclass
class Trial:
    first_v: float  # OUTP - OUTN at the first decision
    second_v: float  # and at the second
    comp_ns: tuple  # COMP_CLK rising, from each rising CLK
    plate_v: float  # plate difference when the second decision starts
    shift_v: float  # shift of the GN devices less that of the GP devices at that moment


def piecewise(points):
    return " ".join(f"{time:.4f}n {value:.9g}" for time, value in points)


class Bench:
    def __init__(self, folder, header, cells, stressed, vdd, vcm):
        self.folder, self.header, self.cells = Path(folder), header, cells
        self.stressed, self.vdd, self.vcm = stressed, vdd, vcm
        self.runs = 0

    def deck(self, mode, first, second, comp):
        clk = (FIRST_CLK_NS, FIRST_CLK_NS + STEP_NS)
        release = [start + delay - LEAD_NS for start, delay in zip(clk, comp)]

        # Plate sources: rest at vcm, then each step's level from its rising CLK
        def plate(sign):
            levels = [self.vcm, self.vcm + sign * first / 2, self.vcm + sign * second / 2]
            points = [(0, levels[0])]
            for start, level in zip(clk, levels[1:]):
                points += [(start, points[-1][1]), (start + 0.1, level)]
            return piecewise(points)

        high, low = self.vdd, 0.0
        hold = [(0, high), (release[0], high), (release[0] + 0.1, low), (clk[1], low), (clk[1] + 0.1, high),
                (release[1], high), (release[1] + 0.1, low)]
        shifts = "\n".join(f"meas tran shift_{one.tag} find v(xdut.pawtile_shift_{one.tag}) at=$&comp2" for one in self.stressed)
        return DECK.format(
            mode=mode, first=first, second=second, header=self.header, cells=self.cells, vdd=self.vdd, half=self.vdd / 2,
            equalize=self.vdd if mode == 1 else 0, remove=self.vdd if mode == 2 else 0, clk1=FIRST_CLK_NS, period=STEP_NS,
            cell=CELL, plate_p=plate(1), plate_n=plate(-1), hold=piecewise(hold), stop=clk[1] + SAMPLE_NS + 5,
            reached=clk[1] + SAMPLE_NS + 4.9, sample1=clk[0] + SAMPLE_NS, sample2=clk[1] + SAMPLE_NS, shifts=shifts)

    def simulate(self, mode, first, second, comp):
        """One run of two steps; returns its Trial."""
        self.runs += 1
        folder = self.folder / f"{MODES[mode]}_{self.runs:02d}"
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "run.sp").write_text(self.deck(mode, first, second, comp))
        try:
            values, _ = simulate(folder)
        except BenchError as error:
            raise StressError(f"mode {mode}: {error}") from None
        wanted = ("comp1", "comp2", "first", "second", "plate", *(f"shift_{one.tag}" for one in self.stressed))
        try:
            values = printed(values, wanted, f"mode {mode}", folder / "run.log")
        except BenchError as error:
            raise StressError(str(error)) from None
        comp_ns = (values["comp1"] * 1e9 - FIRST_CLK_NS, values["comp2"] * 1e9 - FIRST_CLK_NS - STEP_NS)
        mean = {net: sum(values[f"shift_{one.tag}"] for one in self.stressed if one.net == net)
                / sum(one.net == net for one in self.stressed) for net in ("GP", "GN")}
        return Trial(values["first"], values["second"], comp_ns, values["plate"], mean["GN"] - mean["GP"])

    def trial(self, mode, first, second, comp):
        """A run whose plates let go 1 ns before each COMP_CLK, with comp (ns after each CLK) corrected as needed."""
        for _ in range(SETTLE_TRIES):
            found = self.simulate(mode, first, second, comp)
            if all(abs(real - guess) <= LEAD_TOLERANCE_NS for real, guess in zip(found.comp_ns, comp)):
                if abs(found.plate_v - second) > PLATE_TOLERANCE_V:
                    raise StressError(f"mode {mode}: the plates stood {found.plate_v * 1e3:.4f} mV apart when the second "
                                      f"decision started, not {second * 1e3:.4f} mV")
                return found, comp
            comp = found.comp_ns
        raise StressError(f"mode {mode}: COMP_CLK kept moving against the plates' release after {SETTLE_TRIES} runs "
                          f"(last {found.comp_ns[0]:.2f} and {found.comp_ns[1]:.2f} ns after CLK)")

    def decision(self, value, what):
        if not abs(value) >= self.vdd / 2:
            raise StressError(f"{what}: no decision, OUTP - OUTN is {value:.3f} V {SAMPLE_NS:g} ns after CLK")
        return 1 if value > 0 else -1

    def trip(self, mode, comp):
        """The second step at which the decision turns, after a neutral first step."""
        # Shift the interval by a third of the last step, so that no trial sits at exactly zero, where the
        # mismatch-free schematic is metastable and the kit's models can stall the transient
        nudge = 2 * SEARCH_V / 2 ** HALVINGS / 3
        low, high, turned = -SEARCH_V + nudge, SEARCH_V + nudge, set()
        for _ in range(HALVINGS):
            middle = (low + high) / 2
            found, comp = self.trial(mode, 0.0, middle, comp)
            sign = self.decision(found.second_v, f"{MODES[mode]} mode, second step {middle * 1e3:.4f} mV")
            turned.add(sign)
            print(f"stress: {MODES[mode]} search at {middle * 1e3:+.4f} mV decides {'OUTP' if sign > 0 else 'OUTN'}",
                  file=sys.stderr, flush=True)
            low, high = (low, middle) if sign > 0 else (middle, high)
        if len(turned) < 2:
            raise StressError(f"{MODES[mode]} mode: the decision never turned within +-{SEARCH_V * 1e3:g} mV after a neutral step")
        return (low + high) / 2, comp


def required(name):
    value = os.environ.get(name, "").strip()
    if not value:
        raise StressError(f"{name} is not set; the bench runs under signoff, or with the SIGNOFF_ variables set by hand")
    return value


def number(name):
    word = required(name)
    try:
        return float(word)
    except ValueError:
        raise StressError(f"{name} is {word!r}, not a number") from None


def main():
    try:
        folder = Path(required("SIGNOFF_DIR"))
        header, netlist = Path(required("SIGNOFF_HEADER")), Path(required("SIGNOFF_NETLIST"))
        vdd, vcm = number("SIGNOFF_VDD"), number("SIGNOFF_VCM")
        if not 0 < vcm < vdd:
            raise StressError(f"vcm is {vcm} V, outside the supply")

        # Feed every input device's gate through the stress model
        model = stress_model.load()
        try:
            text, stressed = rewrite(netlist.read_text(), CELL, model)
        except OSError as error:
            raise StressError(f"cannot read {netlist}: {error}") from error
        cells = folder / "stress_cells.spice"
        cells.write_text(text)
        print(f"stress: {len(stressed)} input devices under the model: {', '.join(one.instance for one in stressed)}",
              file=sys.stderr, flush=True)
        bench = Bench(folder, header.resolve(), cells.resolve(), stressed, vdd, vcm)

        # Find each mode's trip point, then judge the second step on either side of it
        # Start each mode from the COMP_CLK times that the last run found
        figures, comp = [], (21.0, 21.0)
        for mode, name in MODES.items():
            trip, comp = bench.trip(mode, comp)
            same, comp = bench.trial(mode, FIRST_V, trip + WINDOW_V, comp)
            other, comp = bench.trial(mode, FIRST_V, trip - WINDOW_V, comp)
            bench.decision(same.first_v, f"{name} mode, first step")
            figures += [(f"{name}_v", same.second_v), (f"{name}_opposite_v", -other.second_v),
                        (f"{name}_trip_mv", trip * 1e3), (f"{name}_shift_mv", same.shift_v * 1e3),
                        (f"{name}_tp_ns", same.comp_ns[1])]
            print(f"stress: {name} mode, trip {trip * 1e3:+.4f} mV, second decision {same.second_v:+.3f} V, "
                  f"opposite {-other.second_v:+.3f} V, shift {same.shift_v * 1e3:.4f} mV", file=sys.stderr, flush=True)
    except (StressError, RewriteError, stress_model.ModelError) as error:
        print(f"Error: {error}")
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
