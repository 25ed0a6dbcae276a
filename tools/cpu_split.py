#!/usr/bin/env python3
# ----------------------------------------------------------------------------------------------------
# cpu_split.py: run time of a sign-off run, bench by bench
# ----------------------------------------------------------------------------------------------------
"""Sum the time of every run folder of a `signoff run` output folder, by bench and by fault.

A run's time is taken from its folder, from the oldest to the newest file. Every ngspice run is one
thread, so this is its CPU time, a little more where the machine was loaded; a command bench's time
includes its Python and model work.
"""
import argparse
import sys
from collections import defaultdict
from pathlib import Path


def run_seconds(folder):
    times = [path.stat().st_mtime for path in folder.rglob("*") if path.is_file()]
    return max(times) - min(times) if len(times) > 1 else 0.0


def split(root):
    """Seconds by bench of spec/, and by fault and bench of faults/."""
    totals = defaultdict(float)
    for part in ("spec", "faults"):
        base = root / part
        if not base.is_dir():
            continue
        for bench in sorted(path for path in base.iterdir() if path.is_dir()):
            runs = [path for path in bench.iterdir() if path.is_dir()]
            if part == "faults":
                for inner in runs:
                    for run in (path for path in inner.rglob("*") if path.is_dir() and any(child.is_file() for child in path.iterdir())):
                        totals[f"fault {bench.name}"] += run_seconds(run)
            else:
                totals[bench.name] += sum(run_seconds(run) for run in runs)
    return totals


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("run", type=Path, help="output folder of signoff run, such as build/signoff/dolir")
    args = parser.parse_args(argv)
    if not (args.run / "spec").is_dir():
        print(f"cpu_split: {args.run} holds no spec folder", file=sys.stderr)
        return 1
    totals = split(args.run)
    for name, seconds in sorted(totals.items(), key=lambda item: -item[1]):
        print(f"{name:32s} {seconds / 60:7.1f} min")
    print(f"{'total':32s} {sum(totals.values()) / 60:7.1f} min")
    return 0


if __name__ == "__main__":
    sys.exit(main())
