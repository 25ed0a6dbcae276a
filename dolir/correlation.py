# ----------------------------------------------------------------------------------------------------
# correlation.py: correlation of a received pulse with a template
# ----------------------------------------------------------------------------------------------------
"""Integrated product of a pulse and a template, and its normalised form."""
import numpy as np

from . import MeasurementError


def gaussian_monocycle(time, centre, sigma, peak):
    """First derivative of a Gaussian, scaled to a peak of `peak` (positive lobe first for peak > 0)."""
    x = (np.asarray(time, float) - centre) / sigma
    return -peak * np.sqrt(np.e) * x * np.exp(-0.5 * x * x)


def integrated(time, pulse, template):
    """The integral of pulse * template over the record, in V^2 s."""
    time = np.asarray(time, float)
    if len(time) < 2 or len(pulse) != len(time) or len(template) != len(time):
        raise MeasurementError("pulse, template and time must be records of equal length")
    return float(np.trapezoid(np.asarray(pulse) * np.asarray(template), time))


def normalised(time, pulse, template):
    """Correlation coefficient between -1 and 1. A silent pulse or template is refused."""
    energy = integrated(time, pulse, pulse) * integrated(time, template, template)
    if energy <= 0:
        raise MeasurementError("the pulse or the template is silent")
    return integrated(time, pulse, template) / np.sqrt(energy)


def centre(time, template, sigma, step=0.5e-12):
    """Time at which a Gaussian monocycle of the given sigma, positive lobe first, correlates best.

    The lag runs over the record on a grid of `step`; the record must cover the monocycle at that lag.
    """
    time, template = np.asarray(time, float), np.asarray(template, float)
    if len(time) < 2 or len(template) != len(time):
        raise MeasurementError("template and time must be records of equal length")
    if np.ptp(template) <= 1e-9:
        raise MeasurementError("the template is silent")
    grid = np.arange(time[0], time[-1], step)
    inside = (grid >= time[0] + 4 * sigma) & (grid < time[-1] - 4 * sigma)
    if not inside.any():
        raise MeasurementError("the record is too short for the monocycle")
    samples = np.interp(grid, time, template)
    kernel = gaussian_monocycle(np.arange(-6 * sigma, 6 * sigma + step / 2, step), 0.0, sigma, 1.0)
    scores = np.correlate(samples, kernel, mode="same")
    return float(grid[inside][np.argmax(scores[inside])])
