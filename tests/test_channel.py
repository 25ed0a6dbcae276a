# ----------------------------------------------------------------------------------------------------
# test_channel.py: known-answer cases for channel realisations and noise
# ----------------------------------------------------------------------------------------------------
import math
from pathlib import Path

import numpy as np
import pytest

from dolir import MeasurementError, channel, correlation

CASES = Path(__file__).parent / "cases"
SIGMA = channel.PULSE_SIGMA


# ----------------------------------------------------------------------------------------------------
# Ideal antipodal rate
# ----------------------------------------------------------------------------------------------------

def test_q_function_at_three():
    # Tabulated Q(3) = 1.3499e-3
    assert channel.q_function(3.0) == pytest.approx(1.3499e-3, rel=1e-4)
    assert channel.q_function(0.0) == pytest.approx(0.5)


def test_antipodal_rate_of_1e_3_needs_6_79_db():
    assert channel.antipodal_ebn0_db(1e-3) == pytest.approx(6.79, abs=0.005)
    assert channel.antipodal_ber(channel.antipodal_ebn0_db(1e-3)) == pytest.approx(1e-3, rel=1e-6)


def test_matched_filter_meets_the_antipodal_rate():
    # 200000 bits at 4 dB give about 2500 errors, so the rate is known to 2 % (one sigma); 8 % is allowed.
    step, bits, ebn0_db = 4e-12, 200_000, 4.0
    time = np.arange(-6 * SIGMA, 6 * SIGMA, step)
    pulse = correlation.gaussian_monocycle(time, 0.0, SIGMA, 0.02)
    energy = float(np.sum(pulse ** 2) * step)
    generator = np.random.default_rng(11)
    signs = generator.choice([-1.0, 1.0], bits)
    noise = channel.port_noise(generator, (bits, len(time)), channel.noise_density(energy, ebn0_db), step)
    decided = np.sign(np.sum((signs[:, None] * pulse + noise) * pulse, axis=1))
    assert np.mean(decided != signs) == pytest.approx(channel.antipodal_ber(ebn0_db), rel=0.08)


# ----------------------------------------------------------------------------------------------------
# Eb/N0 scaling
# ----------------------------------------------------------------------------------------------------

def test_monocycle_energy_is_the_integral():
    time = np.arange(-1e-9, 1e-9, 0.25e-12)
    pulse = correlation.gaussian_monocycle(time, 0.0, SIGMA, 0.02)
    assert channel.monocycle_energy(0.02) == pytest.approx(correlation.integrated(time, pulse, pulse), rel=1e-6)


@pytest.mark.parametrize("ebn0_db, step", [(6.0, 1e-12), (9.0, 0.5e-12)])
def test_noise_variance_follows_the_density(ebn0_db, step):
    energy = channel.monocycle_energy(0.02)
    density = channel.noise_density(energy, ebn0_db)
    assert energy / density == pytest.approx(10 ** (ebn0_db / 10))
    samples = channel.port_noise(np.random.default_rng(2), 400_000, density, step)
    assert np.var(samples) == pytest.approx(density / 2 / step, rel=0.01)


def test_three_db_more_halves_the_density():
    energy = channel.monocycle_energy(0.02)
    assert channel.noise_density(energy, 9.0) / channel.noise_density(energy, 6.0) == pytest.approx(10 ** -0.3)


# ----------------------------------------------------------------------------------------------------
# Realisations
# ----------------------------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def los():
    return channel.read_channel(CASES / "los_channel.toml")


def test_los_set_is_read_in_seconds(los):
    assert los.cluster_decay == pytest.approx(16e-9)
    assert los.ray_decay == pytest.approx(1.6e-9)
    assert los.cluster_spacing == pytest.approx(60e-9)
    assert los.ray_spacing == pytest.approx(0.5e-9)
    assert los.fading_db == pytest.approx(4.8)


def test_realisations_have_unit_energy_and_start_at_zero(los):
    for seed in range(20):
        realisation = channel.realise(los, seed)
        assert np.sum(realisation.gains ** 2) == pytest.approx(1.0, rel=1e-12)
        assert realisation.delays[0] == 0.0
        assert np.all(np.diff(realisation.delays) >= 0)
        assert realisation.delays[-1] < los.cut_decays * (los.cluster_decay + los.ray_decay)


def test_a_seed_repeats_its_realisation(los):
    first, again, other = channel.realise(los, 7), channel.realise(los, 7), channel.realise(los, 8)
    assert np.array_equal(first.delays, again.delays) and np.array_equal(first.gains, again.gains)
    assert len(first.delays) != len(other.delays) or not np.allclose(first.gains, other.gains)


def test_signs_are_equiprobable(los):
    gains = np.concatenate([channel.realise(los, seed).gains for seed in range(200)])
    assert np.mean(gains > 0) == pytest.approx(0.5, abs=0.02)


def mean_profile(los, realisations, edges):
    """Mean raw power per unit delay in each bin, over fixed-seed realisations, the first path left out."""
    power = np.zeros(len(edges) - 1)
    for seed in range(realisations):
        delays, gains = channel.paths(los, np.random.default_rng(seed))
        power += np.histogram(delays[1:], edges, weights=gains[1:] ** 2)[0]
    return power / realisations / np.diff(edges)


def expected_profile(los, edges):
    """Mean power per unit delay of the double exponential, averaged over each bin.

    Rays of the first cluster give lambda exp(-t / gamma), the first rays of later clusters
    Lambda exp(-t / Gamma), and their other rays the convolution of the two.
    """
    rate, cluster_rate = 1 / los.ray_spacing, 1 / los.cluster_spacing
    decay, cluster_decay = los.ray_decay, los.cluster_decay
    time = np.linspace(edges[0], edges[-1], 200_001)
    density = rate * np.exp(-time / decay) * (time < los.cut_decays * decay) + cluster_rate * np.exp(-time / cluster_decay)
    density += cluster_rate * rate * (np.exp(-time / cluster_decay) - np.exp(-time / decay)) / (1 / decay - 1 / cluster_decay)
    inside = np.digitize(time, edges) - 1
    return np.array([density[inside == index].mean() for index in range(len(edges) - 1)])


def slope(edges, profile):
    """Decay constant of a straight-line fit of the log profile against bin centres."""
    return -1 / np.polyfit((edges[:-1] + edges[1:]) / 2, np.log(profile), 1)[0]


@pytest.mark.parametrize("first, last, width", [(0.25e-9, 4e-9, 0.25e-9), (20e-9, 100e-9, 10e-9)])
def test_power_delay_profile_decays_as_expected(los, first, last, width):
    # Early bins decay with gamma and late ones with Gamma. Each fit must lie within 10 % of the same fit
    # of the expected profile: a factor of 2 in gamma moves the early fit by 40 % or more, and one in
    # Gamma the late fit.
    edges = np.arange(first, last + width / 2, width)
    measured, expected = mean_profile(los, 4000, edges), expected_profile(los, edges)
    assert slope(edges, measured) == pytest.approx(slope(edges, expected), rel=0.1)
    assert measured == pytest.approx(expected, rel=0.25)


# ----------------------------------------------------------------------------------------------------
# Received waveform
# ----------------------------------------------------------------------------------------------------

def test_pulse_energy_counts_overlapping_paths():
    realisation = channel.Realisation(np.array([0.0, 30e-12, 1e-9]), np.array([0.6, -0.5, np.sqrt(1 - 0.61)]))
    time = np.arange(-0.5e-9, 1.5e-9, 0.25e-12)
    voltage = channel.received(realisation, [1], 0.02, 0.0, time[0], len(time), 0.25e-12)[0]
    assert channel.pulse_energy(realisation, 0.02) == pytest.approx(correlation.integrated(time, voltage, voltage), rel=1e-5)
    assert channel.pulse_energy(channel.DIRECT, 0.02) == pytest.approx(channel.monocycle_energy(0.02))


def test_direct_path_is_the_monocycle_on_its_placement():
    start, samples, step = 1.0e-9, 1000, 1e-12
    voltage = channel.received(channel.DIRECT, [1, -1, 0], 0.02, 1.4e-9, start, samples, step)
    time = start + step * np.arange(samples)
    assert voltage[0] == pytest.approx(correlation.gaussian_monocycle(time, 1.4e-9, SIGMA, 0.02), abs=1e-12)
    assert voltage[1] == pytest.approx(-voltage[0], abs=1e-12)
    assert np.all(voltage[2] == 0)


def test_late_paths_reach_later_bits():
    # A path 25 ns late lands 5 ns into the next bit's span, and one 45 ns late two bits on.
    realisation = channel.Realisation(np.array([0.0, 25e-9, 45e-9]), np.array([0.8, 0.5, -np.sqrt(1 - 0.89)]))
    start, samples, step = 0.5e-9, 6000, 1e-12
    voltage = channel.received(realisation, [1, -1, 0, 0], 0.02, 1e-9, start, samples, step)
    time = start + step * np.arange(samples)

    def path(centre, gain):
        return correlation.gaussian_monocycle(time, centre, SIGMA, 0.02 * gain)

    assert voltage[0] == pytest.approx(path(1e-9, 0.8), abs=1e-12)
    assert voltage[1] == pytest.approx(path(6e-9, 0.5) - path(1e-9, 0.8), abs=1e-12)
    assert voltage[2] == pytest.approx(-path(6e-9, 0.5) + path(6e-9, realisation.gains[2]), abs=1e-12)
    assert voltage[3] == pytest.approx(-path(6e-9, realisation.gains[2]), abs=1e-12)


# ----------------------------------------------------------------------------------------------------
# Channel file
# ----------------------------------------------------------------------------------------------------

@pytest.mark.parametrize("old, new", [("= 1.6 ", "= 1.6.2 "), ("ray_decay_ns", "ray_decay"), ("= 4.8", "= -4.8"),
                                      ("= 60.0", '= "60"')])
def test_garbled_channel_file_fails(tmp_path, old, new):
    text = (CASES / "los_channel.toml").read_text()
    assert old in text
    path = tmp_path / "channel.toml"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(MeasurementError):
        channel.read_channel(path)


def test_missing_channel_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        channel.read_channel(tmp_path / "absent.toml")
