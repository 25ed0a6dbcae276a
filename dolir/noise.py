# ----------------------------------------------------------------------------------------------------
# noise.py: input-referred noise at the RF port
# ----------------------------------------------------------------------------------------------------
"""Output noise of a .noise run divided by the AC gain from the RF port.

ngspice refers its inoise to the source EMF, which doubles every term at a matched port. Dividing the
output noise by the gain from the port node instead gives the noise at the port, where the received
amplitude is defined.
"""
import argparse
import sys

import numpy as np

from . import MeasurementError, report
from .waveform import read_table


def at_frequency(frequency, value, where):
    """Log-log interpolation of a positive spectrum at one frequency inside its range."""
    if not frequency[0] <= where <= frequency[-1]:
        raise MeasurementError(f"{where:g} Hz lies outside the record ({frequency[0]:g} to {frequency[-1]:g} Hz)")
    if np.any(value <= 0):
        raise MeasurementError("a spectrum value is zero or negative")
    return float(np.exp(np.interp(np.log(where), np.log(frequency), np.log(value))))


def port_noise(noise_table, gain_table, where):
    """Input-referred noise density (V/rtHz) at the port, at the frequency `where`."""
    output = at_frequency(noise_table[0], noise_table[1], where)
    gain = at_frequency(gain_table[0], gain_table[1], where)
    return output / gain


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("noise", help="wrdata file: frequency, output noise (V/rtHz)")
    parser.add_argument("gain", help="wrdata file: frequency, |output / port voltage|")
    parser.add_argument("--at", type=float, default=4e9, help="frequency in Hz (default 4 GHz)")
    parser.add_argument("--name", default="vn_4g_nv")
    args = parser.parse_args(argv)

    def measure():
        value = port_noise(read_table(args.noise, columns=2), read_table(args.gain, columns=2), args.at)
        print(f"{args.name} = {value * 1e9:.4f}")

    return report(measure)


if __name__ == "__main__":
    sys.exit(main())
