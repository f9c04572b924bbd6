# Input pair width against noise and reconnection loss

import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from comparator_deck import BenchError, run

ROOT = Path(__file__).resolve().parents[1]
REFERENCE = ROOT / "netlist" / "comparator_reference.spice"
NOISE = ROOT / "benches" / "noise.sp"
KICKBACK = ROOT / "benches" / "kickback.sp"
WIDTHS_UM = (12, 16, 20, 28)
FINGERS = 8
PAIR_LINE = re.compile(r"^(XM[AB] D[PN] IN[PN] TAIL BULK sg13_hv_pmos) w=\S+ (l=1u ng=8)$", re.MULTILINE)
DUMMY_LINE = re.compile(r"^(XMD[12] TAIL VDD TAIL BULK sg13_hv_pmos) w=\S+ (l=1u ng=1)$", re.MULTILINE)
MAX_JOBS = 4


def resized(text, width_um):
    """The reference with both input devices at width_um in eight fingers, and dummies of one finger."""
    text, pairs = PAIR_LINE.subn(lambda match: f"{match[1]} w={width_um:g}u {match[2]}", text)
    text, dummies = DUMMY_LINE.subn(lambda match: f"{match[1]} w={width_um / FINGERS:g}u {match[2]}", text)
    if pairs != 2 or dummies != 2:
        raise BenchError(f"the reference has {pairs} input devices and {dummies} dummies in the form that this script resizes")
    return text


def measure(build, width_um):
    folder = Path(build) / f"w{width_um:g}"
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "comparator.spice"
    netlist.write_text(resized(REFERENCE.read_text(), width_um))
    noise, _ = run(NOISE, netlist, folder / "noise_ss_hot", corner="ss_hot", params={"vcm": 1.65})
    loss, _ = run(KICKBACK, netlist, folder / "kickback_tt", corner="tt", params={"vcm": 1.65, "mode": 1, "vid": 0.001})
    for name, values in (("vn_mv", noise), ("alpha", loss)):
        if name not in values:
            raise BenchError(f"{width_um:g} um: the bench printed no {name}, see {folder}")
    print(f"pair_size: {width_um:g} um: noise {noise['vn_mv']:.3f} mV at ss_hot, alpha {loss['alpha']:.4f} at tt", flush=True)
    return noise["vn_mv"], noise["gain"], loss["alpha"]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure noise at ss_hot and the reconnection loss against the pair's width")
    parser.add_argument("--build", default=str(ROOT / "build" / "pair_size"), help="folder for the runs and the table")
    args = parser.parse_args(argv)

    try:
        with ThreadPoolExecutor(MAX_JOBS) as pool:
            found = list(pool.map(lambda width: measure(args.build, width), WIDTHS_UM))
    except BenchError as error:
        print(f"pair_size failed: {error}")
        return 1
    lines = ["| Width per side (um) | Noise at ss_hot (mV rms) | Gain at ss_hot | alpha at 1 mV, tt |", "|---|---|---|---|"]
    for width, (noise, gain, alpha) in zip(WIDTHS_UM, found):
        lines.append(f"| {width:g} | {noise:.3f} | {gain:.2f} | {alpha:.4f} |")
    text = "\n".join(lines)
    (Path(args.build) / "table.md").write_text(text + "\n")
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
