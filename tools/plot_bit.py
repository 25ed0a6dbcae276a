#!/usr/bin/env python3
# ----------------------------------------------------------------------------------------------------
# plot_bit.py: one bit's waveforms at typ for the datasheet
# ----------------------------------------------------------------------------------------------------
"""Run benches/bit_wave.sp at a corner and draw doc/bit_<corner>.png."""
import argparse
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from dolir.waveform import read_table  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="typ")
    args = parser.parse_args()
    folder = ROOT / "build/sim/bit_wave" / args.corner
    subprocess.run([sys.executable, str(ROOT / "tools/sim.py"), str(ROOT / "benches/bit_wave.sp"), "--corner", args.corner,
                    "--dir", str(folder)], check=True, stdout=subprocess.DEVNULL)
    time, rf, template, node_a, node_b, outp, outn, az, rst, stb, dout = read_table(folder / "bit_wave.txt", 11)

    window = (time > 22e-9) & (time < 27e-9)
    start = time[window][0]
    moments = (time[window] - start) * 1e9
    figure, axes = plt.subplots(5, 1, figsize=(6.4, 7.2), sharex=True)
    panels = [
        [("RF port (mV)", rf * 1e3)],
        [("tp - tn (mV)", template * 1e3)],
        [("ia (V)", node_a), ("ib (V)", node_b)],
        [("outp - outn (mV)", (outp - outn) * 1e3)],
        [("az", az), ("rst", rst + 0.02), ("stb", stb + 0.04), ("dout", dout + 0.06)],
    ]
    for axis, curves in zip(axes, panels):
        for label, values in curves:
            axis.plot(moments, values[window], linewidth=1, label=label)
        axis.legend(loc="upper right", fontsize=7, frameon=False)
        axis.grid(alpha=0.3)
    axes[-1].set_xlabel(f"time after {start * 1e9:.0f} ns (ns)")
    figure.suptitle(f"One bit at {args.corner}, 10 mV aligned, schematic (benches/bit_wave.sp)", fontsize=9)
    figure.tight_layout()
    figure.savefig(ROOT / f"doc/bit_{args.corner}.png", dpi=80)


if __name__ == "__main__":
    main()
