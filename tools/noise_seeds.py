#!/usr/bin/env python3
# ----------------------------------------------------------------------------------------------------
# noise_seeds.py: per-bit noise statistics over several seeds
# ----------------------------------------------------------------------------------------------------
"""Spread of the quiet bits of bit_noise runs that differ only in the seed of their noise sources.

Each folder is a run folder of the bit_noise bench (its quiet.txt). Prints each run's spread, the
pooled spread, the spread of the spreads against what independent bits give, and the pooled
autocorrelation of the bits at lags 1 to 3. A design run, outside CI.
"""
import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from dolir import MeasurementError, bit_noise  # noqa: E402
from dolir.waveform import read_table  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("folders", nargs="+", type=Path)
    parser.add_argument("--vdd", type=float, default=1.2)
    args = parser.parse_args(argv)

    try:
        runs = []
        for folder in args.folders:
            time, strobe, difference, _ = read_table(folder / "quiet.txt", 4)
            runs.append(bit_noise.strobe_samples(time, strobe, difference, args.vdd / 2, bit_noise.FIRST_BIT, bit_noise.QUIET_BITS))
        if len(runs) < 2:
            raise MeasurementError("two runs or more are needed")
        spreads = np.array([np.std(run, ddof=1) for run in runs])
        correlations = bit_noise.lag_correlations(runs)
    except (MeasurementError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    pooled = float(np.sqrt(np.mean(spreads ** 2)))
    for folder, spread in zip(args.folders, spreads):
        print(f"{folder}: spread {spread * 1e3:.3f} mV")
    print(f"pooled spread {pooled * 1e3:.3f} mV over {len(runs)} runs of {bit_noise.QUIET_BITS} bits")
    print(f"spread of the spreads {np.std(spreads, ddof=1) / pooled * 100:.1f}% of the pooled value, "
          f"{100 / np.sqrt(2 * (bit_noise.QUIET_BITS - 1)):.1f}% for independent bits")
    print("lag correlation " + " ".join(f"{value:+.3f}" for value in correlations) +
          f", standard error {1 / np.sqrt(len(runs) * bit_noise.QUIET_BITS):.3f} for independent bits")
    return 0


if __name__ == "__main__":
    sys.exit(main())
