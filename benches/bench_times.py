# Run time of each bench at tt on one core

import argparse
import os
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ("offset", "noise", "tdec", "supply", "kickback", "memory", "switch_order", "removal_drift")


def tt_runs(spec, bench):
    """The run folders of a bench at the typical corner, without mismatch samples."""
    folder = spec / bench
    if not folder.is_dir():
        raise SystemExit(f"bench_times: {folder} does not exist; run the sign-off first")
    runs = sorted(run for run in folder.iterdir() if run.name.split("_")[0] == "tt" and "sample" not in run.name
                  and (run / "run.sp").is_file())
    if not runs:
        raise SystemExit(f"bench_times: {folder} holds no run at tt")
    return runs


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run each bench's decks at tt again, one at a time, and time them")
    parser.add_argument("--signoff", default=str(ROOT / "build" / "signoff" / "comparator"),
                        help="build folder of a signoff run of signoff/comparator.toml")
    args = parser.parse_args(argv)
    signoff = Path(args.signoff).resolve()
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(signoff / "spice"), PDK="ihp-sg13g2")

    lines = ["| Bench | Runs at tt | Least (s) | Most (s) |", "|---|---|---|---|"]
    for bench in BENCHES:
        seconds = []
        for run in tt_runs(signoff / "spec", bench):
            start = time.monotonic()
            done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run, env=environment, capture_output=True, text=True)
            seconds.append(time.monotonic() - start)
            if done.returncode != 0:
                print(f"bench_times: ngspice failed in {run}")
                return 1
            print(f"bench_times: {bench} {run.name}: {seconds[-1]:.1f} s", flush=True)
        lines.append(f"| {bench} | {len(seconds)} | {min(seconds):.1f} | {max(seconds):.1f} |")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
