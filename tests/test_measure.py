# ----------------------------------------------------------------------------------------------------
# test_measure.py: known-answer cases for the measurement package
# ----------------------------------------------------------------------------------------------------
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from dolir import MeasurementError, bits, correlation, noise, spectrum
from dolir.waveform import read_table

CASES = Path(__file__).parent / "cases"


def write_table(path, *columns):
    path.write_text("\n".join(" ".join(f"{value:.9e}" for value in row) for row in zip(*columns)) + "\n")
    return path


# ----------------------------------------------------------------------------------------------------
# Spectral peak
# ----------------------------------------------------------------------------------------------------

@pytest.mark.parametrize("sigma", [27e-12, 54e-12])
def test_monocycle_peak_is_one_over_two_pi_sigma(sigma):
    time = np.arange(-0.5e-9, 0.5e-9, 0.5e-12)
    pulse = correlation.gaussian_monocycle(time, 0.0, sigma, 0.01)
    assert spectrum.peak_frequency(time, pulse) == pytest.approx(1 / (2 * np.pi * sigma), rel=0.01)


def test_peak_ignores_sign_and_offset():
    time = np.arange(-0.5e-9, 0.5e-9, 1e-12)
    pulse = correlation.gaussian_monocycle(time, 0.0, 27e-12, 0.1)
    assert spectrum.peak_frequency(time, 0.45 - pulse) == pytest.approx(spectrum.peak_frequency(time, pulse), rel=1e-3)


def test_flat_record_has_no_peak():
    with pytest.raises(MeasurementError):
        spectrum.peak_frequency(np.linspace(0, 1e-9, 100), np.full(100, 0.3))


def test_spectrum_command_prints_peak(tmp_path, capsys):
    time = np.arange(-0.5e-9, 0.5e-9, 1e-12)
    path = write_table(tmp_path / "template.txt", time, correlation.gaussian_monocycle(time, 0, 27e-12, 0.2))
    assert spectrum.main([str(path)]) == 0
    value = float(capsys.readouterr().out.split("=")[1])
    assert value == pytest.approx(5.895, rel=0.01)


# ----------------------------------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------------------------------

def test_missing_table_fails(tmp_path):
    with pytest.raises(MeasurementError):
        read_table(tmp_path / "absent.txt")
    assert spectrum.main([str(tmp_path / "absent.txt")]) == 1


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "garbled.txt"
    path.write_text("0 0.1\n1e-12 0.2\n2e-12 nonsense\n3e-12 0.1\n")
    with pytest.raises(MeasurementError):
        read_table(path)
    assert spectrum.main([str(path)]) == 1


def test_ragged_table_fails(tmp_path):
    path = tmp_path / "ragged.txt"
    path.write_text("0 0.1\n1e-12 0.2 0.3\n2e-12 0.1\n")
    with pytest.raises(MeasurementError):
        read_table(path)


def test_header_line_is_skipped(tmp_path):
    path = tmp_path / "named.txt"
    path.write_text("time v(tp)-v(tn)\n0 0.1\n1e-12 0.2\n")
    assert read_table(path, columns=2).shape == (2, 2)


# ----------------------------------------------------------------------------------------------------
# Correlation
# ----------------------------------------------------------------------------------------------------

def test_matched_template_correlates_fully():
    time = np.arange(-0.5e-9, 0.5e-9, 1e-12)
    pulse = correlation.gaussian_monocycle(time, 0, 27e-12, 0.01)
    assert correlation.normalised(time, pulse, 3 * pulse) == pytest.approx(1.0, abs=1e-9)


def test_swapped_template_reads_as_anticorrelation():
    time = np.arange(-0.5e-9, 0.5e-9, 1e-12)
    pulse = correlation.gaussian_monocycle(time, 0, 27e-12, 0.01)
    template = correlation.gaussian_monocycle(time, 5e-12, 40e-12, 0.1)
    forward = correlation.normalised(time, pulse, template)
    assert forward > 0.8
    assert correlation.normalised(time, pulse, -template) == pytest.approx(-forward)


def test_integrated_correlation_known_value():
    # Integral of (a x e^{-x^2/2})^2 over x, times sigma: a^2 sigma sqrt(pi)/2, with a = peak sqrt(e).
    time = np.arange(-1e-9, 1e-9, 0.25e-12)
    sigma, peak = 27e-12, 0.01
    pulse = correlation.gaussian_monocycle(time, 0, sigma, peak)
    expected = peak ** 2 * np.e * sigma * np.sqrt(np.pi) / 2
    assert correlation.integrated(time, pulse, pulse) == pytest.approx(expected, rel=1e-4)


def test_silent_template_fails():
    time = np.linspace(0, 1e-9, 50)
    with pytest.raises(MeasurementError):
        correlation.normalised(time, np.sin(time * 1e10), np.zeros(50))


# ----------------------------------------------------------------------------------------------------
# Bits and eye
# ----------------------------------------------------------------------------------------------------

def clock_record(periods, period=20e-9, step=10e-12):
    time = np.arange(0, periods * period, step)
    clock = np.where((time % period) < period / 2, 1.2, 0.0)
    return time, clock


def test_decisions_sample_before_the_falling_edge():
    time, clock = clock_record(4)
    sent = [1, 0, 0, 1]
    # dout settles in the high half of each bit and turns to the inverse just after the falling edge.
    dout = np.zeros_like(time)
    for index, bit in enumerate(sent):
        start = index * 20e-9
        dout[(time >= start + 2e-9) & (time < start + 10e-9 + 0.5e-9)] = 1.2 * bit
        dout[(time >= start + 10e-9 + 0.5e-9) & (time < start + 20e-9)] = 1.2 * (1 - bit)
    decided = bits.decisions(time, clock, dout, 0.6, 4)
    assert list(decided) == sent
    assert bits.bits_correct(decided, sent) == 4
    assert bits.bits_correct(decided, [1 - bit for bit in sent]) == 0


def test_too_few_clock_edges_fail():
    time, clock = clock_record(2)
    with pytest.raises(MeasurementError):
        bits.decisions(time, clock, np.zeros_like(time), 0.6, 3)


@pytest.mark.parametrize("margins", [(0.005, 0.003), (0.003, 0.005)])
def test_eye_is_the_smallest_margin_in_either_order(margins):
    time, clock = clock_record(2)
    strobe = np.where((time % 20e-9 > 3e-9) & (time % 20e-9 < 10e-9), 1.2, 0.0)
    sent = [1, 0]
    difference = np.where(time < 20e-9, margins[0], -margins[1])
    rises = bits.crossings(time, clock, 0.6, rising=True)
    rises = np.concatenate([[0.0], rises])[:2]
    assert bits.eye(time, difference, strobe, 0.6, rises, sent) == pytest.approx(min(margins))


def test_wrong_sign_gives_negative_eye():
    time, clock = clock_record(2)
    strobe = np.where((time % 20e-9 > 3e-9) & (time % 20e-9 < 10e-9), 1.2, 0.0)
    difference = np.full_like(time, 0.004)
    assert bits.eye(time, difference, strobe, 0.6, [0.0, 20e-9], [1, 0]) == pytest.approx(-0.004)


def test_missing_strobe_fails():
    time, _ = clock_record(2)
    with pytest.raises(MeasurementError):
        bits.eye(time, np.zeros_like(time), np.zeros_like(time), 0.6, [0.0, 20e-9], [1, 0])


# ----------------------------------------------------------------------------------------------------
# Noise referral
# ----------------------------------------------------------------------------------------------------

def test_resistor_noise_reads_at_port_and_source(tmp_path):
    assert shutil.which("ngspice"), "ngspice is needed for this case"
    shutil.copy(CASES / "resistor_noise.sp", tmp_path)
    done = subprocess.run(["ngspice", "-b", "resistor_noise.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout[-2000:]
    port = noise.port_noise(read_table(tmp_path / "noise.txt", 2), read_table(tmp_path / "gain.txt", 2), 4e9)
    source = noise.at_frequency(*read_table(tmp_path / "inoise.txt", 2), 4e9)
    assert port * 1e9 == pytest.approx(0.644, abs=0.002)
    assert source * 1e9 == pytest.approx(1.287, abs=0.002)


def test_noise_outside_the_record_fails():
    frequency = np.array([1e9, 2e9])
    with pytest.raises(MeasurementError):
        noise.at_frequency(frequency, np.array([1e-9, 1e-9]), 4e9)


# ----------------------------------------------------------------------------------------------------
# Correlation centre
# ----------------------------------------------------------------------------------------------------

@pytest.mark.parametrize("true_centre", [1.23e-9, 1.31e-9])
def test_centre_of_a_monocycle_template(true_centre):
    time = np.arange(0.8e-9, 1.8e-9, 1e-12)
    template = 0.45 + correlation.gaussian_monocycle(time, true_centre, 40e-12, 0.1)
    assert correlation.centre(time, template - 0.45, 27e-12) == pytest.approx(true_centre, abs=1e-12)


def test_centre_of_a_swapped_template_moves_to_a_side_lobe():
    time = np.arange(0.8e-9, 1.8e-9, 1e-12)
    template = correlation.gaussian_monocycle(time, 1.3e-9, 27e-12, 0.1)
    assert abs(correlation.centre(time, -template, 27e-12) - 1.3e-9) > 30e-12


def test_centre_of_a_silent_template_fails():
    time = np.arange(0.8e-9, 1.8e-9, 1e-12)
    with pytest.raises(MeasurementError):
        correlation.centre(time, np.zeros_like(time), 27e-12)


def test_singular_matrix_voids_a_run_unless_stepping_recovers():
    from dolir import spice
    recovered = "Warning: singular matrix:  check node x\n\nNote: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
    assert spice.failures(recovered) == []
    assert spice.failures("Note: Dynamic gmin stepping completed\nWarning: singular matrix:  check node x\n")
    assert spice.failures("doAnalyses: TRAN:  Timestep too small; time = 1e-9\n")
    assert spice.failures("Error: no such vector\n")
