# ----------------------------------------------------------------------------------------------------
# bits.py: decisions, bit count and eye of a link run
# ----------------------------------------------------------------------------------------------------
"""Bit decisions sampled at clock edges, their count against the sent bits, and the eye at the strobe."""
import numpy as np

from . import MeasurementError


def crossings(time, value, level, rising=True):
    """Times at which `value` crosses `level` in one direction, interpolated between points."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    above = value > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def sample(time, value, when):
    when = np.atleast_1d(np.asarray(when, float))
    if len(when) and (when.min() < time[0] or when.max() > time[-1]):
        raise MeasurementError("a sampling time lies outside the record")
    return np.interp(when, time, value)


def decisions(time, clock, dout, threshold, bits):
    """The level of dout just before each of the first `bits` falling clock edges, as 0 or 1."""
    falls = crossings(time, clock, threshold, rising=False)
    if len(falls) < bits:
        raise MeasurementError(f"{len(falls)} falling clock edges, {bits} bits expected")
    levels = sample(time, dout, falls[:bits] - 20e-12)
    return (levels > threshold).astype(int)


def bits_correct(decided, sent):
    decided, sent = np.asarray(decided), np.asarray(sent)
    if decided.shape != sent.shape:
        raise MeasurementError(f"{decided.size} decisions against {sent.size} sent bits")
    return int(np.sum(decided == sent))


def eye(time, difference, strobe, threshold, clock_rises, sent):
    """The smallest margin of outp - outn at the strobe over the given bits, in volts.

    Bit k owns the first rising strobe edge after clock_rises[k]. The margin carries the sign of the
    sent bit, so a bit that the comparator sees wrongly gives a negative eye.
    """
    edges = crossings(time, strobe, threshold, rising=True)
    margins = []
    for start, bit in zip(clock_rises, sent):
        after = edges[edges > start]
        if not len(after) or (len(clock_rises) > 1 and after[0] > start + np.min(np.diff(clock_rises))):
            raise MeasurementError(f"no strobe in the bit that starts at {start:.4g} s")
        margins.append(float(sample(time, difference, after[0])[0]) * (1 if bit else -1))
    if not margins:
        raise MeasurementError("no bits to measure")
    return min(margins)
