# ----------------------------------------------------------------------------------------------------
# test_bit_noise.py: known-answer cases for the per-bit noise bench
# ----------------------------------------------------------------------------------------------------
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from dolir import MeasurementError, bit_noise
from dolir.waveform import read_table

CASES = Path(__file__).parent / "cases"


def test_sampled_noise_gives_the_density_that_sized_it(tmp_path):
    assert shutil.which("ngspice"), "ngspice is needed for this case"
    density = 10e-12
    sigma = bit_noise.sample_sigma(density, bit_noise.NOISE_STEP)
    time = np.arange(0, 4e-6 + bit_noise.NOISE_STEP, bit_noise.NOISE_STEP)
    samples = np.random.default_rng(3).standard_normal(len(time)) * sigma
    np.savetxt(tmp_path / "noise.txt", np.column_stack([time, samples]), fmt="%.6e")
    shutil.copy(CASES / "sampled_noise.sp", tmp_path)
    done = subprocess.run(["ngspice", "-b", "sampled_noise.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout[-2000:]
    time, node = read_table(tmp_path / "node.txt", 2)
    expected = density ** 2 * 1e3 / (4 * 1e-12)
    assert np.var(node[time > 10e-9]) == pytest.approx(expected, rel=0.15)


def test_band_density_is_the_power_mean():
    frequency = np.array([1e7, 1e8, 1e9, 3e9, 1e10])
    density = np.array([9e-11, 3e-11, 4e-11, 3e-11, 5e-11])
    assert bit_noise.band_density(frequency, density, 1e8, 3e9) == pytest.approx(np.sqrt((9 + 16 + 9) / 3) * 1e-11)


def test_band_outside_the_spectrum_fails():
    with pytest.raises(MeasurementError):
        bit_noise.band_density(np.array([1e9, 1e10]), np.array([1e-11, 1e-11]), 1e8, 3e9)


def test_negative_density_fails():
    with pytest.raises(MeasurementError):
        bit_noise.band_density(np.array([1e8, 1e9, 3e9]), np.array([1e-11, -1e-11, 1e-11]), 1e8, 3e9)


@pytest.mark.parametrize("spread, comparator", [(3e-3, 4e-3), (4e-3, 3e-3)])
def test_per_bit_sigma_adds_the_comparator_in_rss(spread, comparator):
    samples = np.random.default_rng(5).standard_normal(4000)
    samples = 0.7e-3 + spread * (samples - samples.mean()) / samples.std(ddof=1)
    figures = bit_noise.per_bit(15e-3, samples, comparator)
    assert figures["spread"] == pytest.approx(spread, rel=1e-9)
    assert figures["sigma"] == pytest.approx(5e-3, rel=1e-9)
    assert figures["snr"] == pytest.approx(3.0, rel=1e-9)


def test_one_quiet_bit_fails():
    with pytest.raises(MeasurementError):
        bit_noise.per_bit(15e-3, [1e-3], 0.0)


def test_strobe_samples_take_the_difference_before_each_rising_edge():
    time = np.arange(0, 100e-9, 10e-12)
    strobe = np.where((time % 20e-9) > 12e-9, 1.2, 0.0)
    difference = np.floor(time / 20e-9) * 1e-3
    values = bit_noise.strobe_samples(time, strobe, difference, 0.6, 1, 3)
    assert values == pytest.approx([1e-3, 2e-3, 3e-3])
    with pytest.raises(MeasurementError):
        bit_noise.strobe_samples(time, strobe, difference, 0.6, 2, 4)


def test_noise_file_is_seeded_and_sized(tmp_path):
    sigmas = {"nodea": 2e-6, "nodeb": 2e-6, "switcha": 1e-7}
    bit_noise.write_noise(tmp_path / "first.txt", 200e-9, sigmas, seed=4)
    bit_noise.write_noise(tmp_path / "second.txt", 200e-9, sigmas, seed=4)
    assert (tmp_path / "first.txt").read_text() == (tmp_path / "second.txt").read_text()
    table = read_table(tmp_path / "first.txt", 1 + len(bit_noise.NOISE_COLUMNS))
    assert np.std(table[1]) == pytest.approx(2e-6, rel=0.1)
    assert abs(np.corrcoef(table[1], table[2])[0, 1]) < 0.1
    assert np.all(table[5] == 0)


def test_garbled_density_file_fails(tmp_path):
    path = tmp_path / "node_density.txt"
    path.write_text("1e7 3e-11\n1e8 nan\n1e9 3e-11\n")
    with pytest.raises(MeasurementError):
        read_table(path, 2)


def test_chi_square_quantile_and_bound_of_thirty_bits():
    assert bit_noise.chi_square_quantile(0.05, 29) == pytest.approx(17.708, rel=1e-3)
    assert bit_noise.chi_square_quantile(0.95, 29) == pytest.approx(42.557, rel=1e-3)
    assert bit_noise.sigma_bound(1e-3, 30) == pytest.approx(1.28e-3, rel=2e-3)
    with pytest.raises(MeasurementError):
        bit_noise.sigma_bound(1e-3, 1)


def test_per_bit_gives_the_snr_on_the_bound():
    samples = np.random.default_rng(8).standard_normal(30)
    figures = bit_noise.per_bit(20e-3, 2e-3 * samples / samples.std(ddof=1), 0.0)
    assert figures["sigma_bound"] == pytest.approx(2e-3 * 1.2798, rel=1e-3)
    assert figures["snr_bound"] == pytest.approx(figures["snr"] / 1.2798, rel=1e-3)


@pytest.mark.parametrize("rho", [0.0, 0.6])
def test_lag_correlation_of_a_first_order_sequence(rho):
    generator = np.random.default_rng(11)
    runs = []
    for _ in range(40):
        values = [generator.standard_normal()]
        for _ in range(499):
            values.append(rho * values[-1] + np.sqrt(1 - rho ** 2) * generator.standard_normal())
        runs.append(np.array(values))
    lags = bit_noise.lag_correlations(runs)
    assert lags[0] == pytest.approx(rho, abs=0.03)
    assert lags[1] == pytest.approx(rho ** 2, abs=0.03)


def test_lag_correlation_of_constant_runs_fails():
    with pytest.raises(MeasurementError):
        bit_noise.lag_correlations([np.ones(30), np.ones(30)])
