# ----------------------------------------------------------------------------------------------------
# spectrum.py: spectral peak of one template pulse
# ----------------------------------------------------------------------------------------------------
"""Spectral peak of a single pulse, from a wrdata file of time and amplitude."""
import argparse
import sys

import numpy as np

from . import MeasurementError, report
from .waveform import read_table

RESAMPLE_S = 1e-12
PADDED_POINTS = 1 << 16


def peak_frequency(time, value):
    """Frequency (Hz) of the largest magnitude of the pulse's Fourier transform.

    The pulse is resampled on a 1 ps grid, its mean removed, and zero-padded to a resolution of
    about 15 MHz. A flat record has no peak and is refused.
    """
    time, value = np.asarray(time, float), np.asarray(value, float)
    grid = np.arange(time[0], time[-1], RESAMPLE_S)
    if len(grid) < 16:
        raise MeasurementError("the record is shorter than 16 ps")
    samples = np.interp(grid, time, value)
    samples = samples - samples.mean()
    if np.ptp(samples) <= 1e-9:
        raise MeasurementError("the record is flat")
    magnitude = np.abs(np.fft.rfft(samples, n=max(PADDED_POINTS, len(samples))))
    frequency = np.fft.rfftfreq(max(PADDED_POINTS, len(samples)), RESAMPLE_S)
    return float(frequency[np.argmax(magnitude[1:]) + 1])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", help="wrdata file: time, template")
    args = parser.parse_args(argv)
    return report(lambda: print(f"peak_ghz = {peak_frequency(*read_table(args.table, columns=2)) / 1e9:.4f}"))


if __name__ == "__main__":
    sys.exit(main())
