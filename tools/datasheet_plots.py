#!/usr/bin/env python3
# ----------------------------------------------------------------------------------------------------
# datasheet_plots.py: plots of the datasheet from named runs
# ----------------------------------------------------------------------------------------------------
"""Draw doc/template_spectra.png and doc/bit_error_amplitude.png from a whole sign-off run of
signoff/dolir.toml, and doc/ber_model.png from the CSV of `make ber`."""
import argparse
import csv
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from dolir.spectrum import PADDED_POINTS, RESAMPLE_S  # noqa: E402
from dolir.waveform import read_table  # noqa: E402

CORNERS = ("typ", "slow_cold", "slow_hot", "fast_cold")
VALUE = re.compile(r"^(\w+) = (\S+)$", re.M)


def printed(path):
    """The 'name = number' lines of a bench's log."""
    if not path.is_file():
        raise SystemExit(f"datasheet_plots: {path} is missing")
    return {name: float(value) for name, value in VALUE.findall(path.read_text())}


# ----------------------------------------------------------------------------------------------------
# Template spectra
# ----------------------------------------------------------------------------------------------------

def spectrum(table):
    time, value = read_table(table, 2)
    grid = np.arange(time[0], time[-1], RESAMPLE_S)
    samples = np.interp(grid, time, value)
    samples -= samples.mean()
    magnitude = np.abs(np.fft.rfft(samples, n=PADDED_POINTS))
    return np.fft.rfftfreq(PADDED_POINTS, RESAMPLE_S), magnitude


def template_spectra(run, target):
    figure, axes = plt.subplots(1, len(CORNERS), figsize=(12, 3), sharey=True)
    for axis, corner in zip(axes, CORNERS):
        for code in range(8):
            frequency, magnitude = spectrum(run / f"spec/template/{corner}_code_{code}/template.txt")
            axis.plot(frequency / 1e9, 20 * np.log10(magnitude / magnitude.max()), lw=0.8, label=f"code {code}")
        axis.axvspan(3.1, 10.6, color="0.9")
        axis.set_xlim(0, 16)
        axis.set_ylim(-30, 2)
        axis.set_title(corner)
        axis.set_xlabel("frequency, GHz")
    axes[0].set_ylabel("tp - tn, dB from peak")
    axes[-1].legend(fontsize=6, loc="lower right")
    figure.tight_layout()
    figure.savefig(target, dpi=110)


# ----------------------------------------------------------------------------------------------------
# Per-bit error rate against amplitude, from per-bit noise
# ----------------------------------------------------------------------------------------------------

def q_function(x):
    return 0.5 * math.erfc(x / math.sqrt(2))


def bit_error_amplitude(run, target):
    """Signal at the pins scales with the input and the noise does not, so the rate at amplitude A is
    Q(signal(20 mV) A / 20 mV / sigma), offset left out."""
    amplitude = np.linspace(2, 20, 91)
    figure, axis = plt.subplots(figsize=(5.5, 3.6))
    for corner in CORNERS:
        values = printed(run / f"spec/bit_noise/{corner}_rf_mv_20/command.log")
        rate = [q_function(values["signal_mv"] * level / 20 / values["sigma_mv"]) for level in amplitude]
        axis.semilogy(amplitude, rate, label=corner)
    axis.axvline(10, color="0.6", lw=0.8)
    axis.set_ylim(1e-12, 1)
    axis.set_xlabel("peak at the RF port, mV")
    axis.set_ylabel("bit-error rate, per-bit noise only")
    axis.grid(True, which="major", lw=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(target, dpi=110)


# ----------------------------------------------------------------------------------------------------
# Model bit-error curves
# ----------------------------------------------------------------------------------------------------

def ber_model(table, target):
    rows = list(csv.DictReader(Path(table).open()))
    if not rows:
        raise SystemExit(f"datasheet_plots: {table} holds no rows")
    figure, axis = plt.subplots(figsize=(5.5, 3.6))
    for name in sorted({row["channel"] for row in rows}):
        points = sorted((float(row["ebn0_db"]), float(row["ber"]), int(row["errors"])) for row in rows if row["channel"] == name)
        shown = [(ebn0, rate) for ebn0, rate, errors in points if errors > 0]
        axis.semilogy(*zip(*shown), "o-", ms=3, label=f"model, {name}")
    ebn0 = np.linspace(0, 24, 200)
    axis.semilogy(ebn0, [q_function(math.sqrt(2 * 10 ** (level / 10))) for level in ebn0], "k--", lw=0.8, label="ideal antipodal")
    axis.set_ylim(1e-5, 0.6)
    axis.set_xlabel("Eb/N0 at the RF port, dB")
    axis.set_ylabel("bit-error rate")
    axis.grid(True, which="major", lw=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(target, dpi=110)


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--run", type=Path, default=ROOT / "build/signoff/dolir", help="folder of a whole sign-off run")
    parser.add_argument("--ber", type=Path, default=ROOT / "build/ber/ber.csv", help="CSV of make ber")
    args = parser.parse_args()
    template_spectra(args.run, ROOT / "doc/template_spectra.png")
    bit_error_amplitude(args.run, ROOT / "doc/bit_error_amplitude.png")
    ber_model(args.ber, ROOT / "doc/ber_model.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
