# ----------------------------------------------------------------------------------------------------
# channel.py: multipath channel realisations and noise at the port
# ----------------------------------------------------------------------------------------------------
"""Modified Saleh-Valenzuela channel realisations, received bit spans and white noise at the RF port."""
import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import MeasurementError
from .correlation import gaussian_monocycle

ROOT = Path(__file__).resolve().parent.parent
LOS_FILE = ROOT / "tests/cases/los_channel.toml"
PERIOD = 20e-9
PULSE_SIGMA = 27e-12
PULSE_REACH = 8  # sigmas either side of a monocycle; beyond, its samples are exactly 0
KEYS = ("cluster_decay_ns", "ray_decay_ns", "cluster_spacing_ns", "ray_spacing_ns", "fading_db", "cut_decays")


# ----------------------------------------------------------------------------------------------------
# Channel set
# ----------------------------------------------------------------------------------------------------

@dataclass(frozen=True)
class ChannelSet:
    """Decays and mean arrival spacings in seconds, fading in dB, cut in decay constants."""

    cluster_decay: float
    ray_decay: float
    cluster_spacing: float
    ray_spacing: float
    fading_db: float
    cut_decays: float


def read_channel(path=LOS_FILE):
    """The channel set of a TOML file. A missing, unknown or non-positive entry is refused."""
    path = Path(path)
    try:
        values = tomllib.loads(path.read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise MeasurementError(f"{path}: {error}") from None
    missing = [key for key in KEYS if key not in values]
    unknown = sorted(set(values) - set(KEYS))
    if missing or unknown:
        raise MeasurementError(f"{path}: missing {missing or 'nothing'}, unknown {unknown or 'nothing'}")
    for key in KEYS:
        value = values[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise MeasurementError(f"{path}: {key} = {value!r} is not a positive number")
    return ChannelSet(values["cluster_decay_ns"] * 1e-9, values["ray_decay_ns"] * 1e-9, values["cluster_spacing_ns"] * 1e-9,
                      values["ray_spacing_ns"] * 1e-9, float(values["fading_db"]), float(values["cut_decays"]))


# ----------------------------------------------------------------------------------------------------
# Realisations
# ----------------------------------------------------------------------------------------------------

@dataclass(frozen=True)
class Realisation:
    """Path delays in seconds (the first at 0, ascending) and signed path gains of unit total energy."""

    delays: np.ndarray
    gains: np.ndarray


def arrivals(generator, spacing, limit):
    """Poisson arrival times with mean spacing `spacing`, from 0 (an arrival) up to `limit`."""
    times = np.zeros(1)
    while times[-1] < limit:
        times = np.concatenate([times, times[-1] + np.cumsum(generator.exponential(spacing, 64))])
    return times[times < limit]


def paths(channel, generator):
    """Delays and gains of one realisation before normalisation, in order of delay.

    The mean power of a path is exp(-T / Gamma - tau / gamma) for cluster arrival T and ray delay tau
    within the cluster. One lognormal term of fading_db, scaled to unit mean power, and an equiprobable
    sign multiply each amplitude.
    """
    clusters = arrivals(generator, channel.cluster_spacing, channel.cut_decays * channel.cluster_decay)
    delays, powers = [], []
    for start in clusters:
        rays = arrivals(generator, channel.ray_spacing, channel.cut_decays * channel.ray_decay)
        delays.append(start + rays)
        powers.append(np.exp(-start / channel.cluster_decay - rays / channel.ray_decay))
    delays, powers = np.concatenate(delays), np.concatenate(powers)

    spread = channel.fading_db * math.log(10) / 20
    fading = np.exp(spread * generator.standard_normal(len(delays)) - spread ** 2)
    signs = generator.choice([-1.0, 1.0], len(delays))
    order = np.argsort(delays, kind="stable")
    return delays[order], (signs * fading * np.sqrt(powers))[order]


def realise(channel, seed):
    """One realisation of unit energy from its own generator, seeded with `seed`."""
    delays, gains = paths(channel, np.random.default_rng(seed))
    return Realisation(delays, gains / np.sqrt(np.sum(gains ** 2)))


# The realisation of a single path at delay 0 leaves the monocycle as sent.
DIRECT = Realisation(np.zeros(1), np.ones(1))


# ----------------------------------------------------------------------------------------------------
# Received waveform
# ----------------------------------------------------------------------------------------------------

def monocycle_energy(peak, sigma=PULSE_SIGMA):
    """Integral of v^2 of a Gaussian monocycle of the given peak, in V^2 s."""
    return peak ** 2 * math.e * sigma * math.sqrt(math.pi) / 2


def pulse_energy(realisation, peak, sigma=PULSE_SIGMA):
    """Integral of v^2 of one monocycle through the realisation, in V^2 s, with overlapping paths.

    A monocycle's autocorrelation at lag u is its energy times (1 - u^2 / 2 sigma^2) exp(-u^2 / 4 sigma^2).
    """
    lag = realisation.delays[:, None] - realisation.delays[None, :]
    shape = (1 - lag ** 2 / (2 * sigma ** 2)) * np.exp(-lag ** 2 / (4 * sigma ** 2))
    return monocycle_energy(peak, sigma) * float(realisation.gains @ shape @ realisation.gains)


def bit_responses(realisation, peak, placement, time, sigma=PULSE_SIGMA, period=PERIOD):
    """Response on a bit's span (`time` after its clock edge) to a monocycle sent 0, 1, 2 ... bits earlier.

    The first path arrives `placement` after the clock edge of its own bit.
    """
    reach = PULSE_REACH * sigma
    arrival = placement + realisation.delays
    lags = max(int((arrival[-1] + reach - time[0]) // period) + 1, 1)
    responses = np.zeros((lags, len(time)))
    for lag in range(lags):
        centres = arrival - lag * period
        near = (centres > time[0] - reach) & (centres < time[-1] + reach)
        for centre, gain in zip(centres[near], realisation.gains[near]):
            inside = np.abs(time - centre) <= reach
            responses[lag, inside] += gaussian_monocycle(time[inside], centre, sigma, gain * peak)
    return responses


def received(realisation, signs, peak, placement, start, samples, sample_step, sigma=PULSE_SIGMA, period=PERIOD):
    """Port voltage on each bit's span, shape (bits, samples), for signs of +1, -1 or 0 (silent).

    Every bit's monocycle runs through the whole realisation, so the tails of earlier bits are included.
    """
    signs = np.asarray(signs, float)
    time = start + sample_step * np.arange(samples)
    responses = bit_responses(realisation, peak, placement, time, sigma, period)
    voltage = np.zeros((len(signs), samples))
    for lag, response in enumerate(responses[:len(signs)]):
        voltage[lag:] += signs[:len(signs) - lag, None] * response
    return voltage


# ----------------------------------------------------------------------------------------------------
# Noise and the ideal rate
# ----------------------------------------------------------------------------------------------------

def noise_density(energy, ebn0_db):
    """N0 in V^2/Hz that gives `energy` per bit (V^2 s) the ratio ebn0_db."""
    return energy / 10 ** (ebn0_db / 10)


def port_noise(generator, shape, density, sample_step):
    """White Gaussian samples of two-sided density density / 2, taken every sample_step."""
    return generator.standard_normal(shape) * math.sqrt(density / 2 / sample_step)


def q_function(x):
    return 0.5 * np.vectorize(math.erfc, otypes=[float])(np.asarray(x, float) / math.sqrt(2))


def antipodal_ber(ebn0_db):
    """Bit-error rate of ideal antipodal signalling with a matched filter."""
    return q_function(np.sqrt(2 * 10 ** (np.asarray(ebn0_db, float) / 10)))


def antipodal_ebn0_db(ber):
    """Eb/N0 in dB at which ideal antipodal signalling reaches `ber`, by bisection."""
    if not 0 < ber < 0.5:
        raise MeasurementError(f"a bit-error rate of {ber} has no Eb/N0")
    low, high = -30.0, 30.0
    for _ in range(100):
        middle = (low + high) / 2
        low, high = (middle, high) if antipodal_ber(middle) > ber else (low, middle)
    return (low + high) / 2
