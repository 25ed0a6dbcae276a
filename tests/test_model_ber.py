# ----------------------------------------------------------------------------------------------------
# test_model_ber.py: known-answer cases for the model's bit-error bench
# ----------------------------------------------------------------------------------------------------
import math
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from dolir import MeasurementError, channel, correlation, model, model_ber

CASES = Path(__file__).parent / "cases"


# ----------------------------------------------------------------------------------------------------
# Search for the target rate
# ----------------------------------------------------------------------------------------------------

@pytest.mark.parametrize("order", [1, -1])
def test_crossing_interpolates_log_rate_in_either_order(order):
    points = [(7.0, 1e-2), (8.0, 1e-4), (6.0, 5e-2)][::order]
    assert model_ber.crossing(points) == pytest.approx(7.5)


def test_crossing_keeps_the_first_fall_through_the_target():
    points = [(6.0, 2e-3), (6.5, 5e-4), (7.0, 1.5e-3), (7.5, 2e-4)]
    expected = 6.0 + 0.5 * math.log(2e-3 / 1e-3) / math.log(2e-3 / 5e-4)
    assert model_ber.crossing(points) == pytest.approx(expected)


@pytest.mark.parametrize("points", [[(6.0, 1e-2), (7.0, 5e-3)], [(6.0, 1e-2), (7.0, 0.0)], [(6.0, 1e-4)]])
def test_crossing_without_straddling_errors_fails(points):
    with pytest.raises(MeasurementError):
        model_ber.crossing(points)


@pytest.mark.parametrize("loss, first", [(1.3, 6.0), (0.2, 9.0), (3.7, 4.0)])
def test_search_finds_a_shifted_antipodal_curve(loss, first):
    # Straight interpolation of log rate over half a decibel is within 0.02 dB on this curve.
    ideal = channel.antipodal_ebn0_db(1e-3)
    found, points = model_ber.search(lambda ebn0_db: float(channel.antipodal_ber(ebn0_db - loss)), first)
    assert found - ideal == pytest.approx(loss, abs=0.02)
    low, high = model_ber.straddle(points)
    assert high[0] - low[0] <= 0.5


def test_search_halves_past_a_point_without_errors():
    # Rates fall to zero a little beyond the target, so a point between must carry errors.
    def rate(ebn0_db):
        value = float(channel.antipodal_ber(ebn0_db))
        return value if value > 3e-4 else 0.0

    found, points = model_ber.search(rate, 5.8)
    assert found == pytest.approx(channel.antipodal_ebn0_db(1e-3), abs=0.03)
    assert all(value > 0 for _, value in model_ber.straddle(points))


def test_search_that_never_straddles_fails():
    with pytest.raises(MeasurementError):
        model_ber.search(lambda ebn0_db: 0.2, 6.0, most=4)


def test_silent_warmup_leads_the_signs():
    assert list(model_ber.signs_of([1, 0, 1])) == [0] * model_ber.WARMUP + [1, -1, 1]
    assert np.asarray(model_ber.signs_of([])).size == model_ber.WARMUP


# ----------------------------------------------------------------------------------------------------
# Runs of the model
# ----------------------------------------------------------------------------------------------------

def matched_parameters():
    """The typical model made an ideal matched filter: the template is the received monocycle itself,
    with no delay, pole, growth, residue, offset or noise of its own."""
    sample, centre = 1e-12, 1.4e-9
    start = centre - 0.3e-9
    template = correlation.gaussian_monocycle(start + sample * np.arange(601), centre, channel.PULSE_SIGMA, 0.2)
    return replace(model.read_parameters(CASES / "model_typ.params"), sample_s=sample, g3_s_per_v3=0.0, pole_hz=1e16,
                   delay_s=0.0, growth_per_s=0.0, window_open_s=start, strobe_s=start + 0.6e-9, az_residue=0.0, offset_v=0.0,
                   comp_offset_v=0.0, noise_v=0.0, template_start_s=start, centre_s=centre, template=template)


def test_direct_path_matches_the_model_train():
    params = model.read_parameters(CASES / "model_typ.params")
    start, samples = model.span(params)
    signs = [0, 1, -1, 1]
    voltage = channel.received(channel.DIRECT, signs, model_ber.PEAK, params.centre_s, start, samples, params.sample_s)
    assert voltage == pytest.approx(model.monocycle_train(params, signs, model_ber.PEAK), abs=1e-9 * model_ber.PEAK)


def test_matched_model_meets_the_antipodal_rate(tmp_path):
    # 8000 bits at 4 dB give about 100 errors, so the counted rate is allowed 30 %. The Gaussian
    # estimate is known to about 5 % from the spread of corr_v and is allowed 15 %, while 0.5 dB of
    # loss would move it by 35 %.
    assert model.BINARY.is_file(), "the model is needed for this case: run make model"
    params = matched_parameters()
    errors, sent, corr = model_ber.awgn_point(params, params.reference_code, 4.0, 8000, tmp_path)
    expected = float(channel.antipodal_ber(4.0))
    assert errors / 8000 == pytest.approx(expected, rel=0.3)
    assert model_ber.gaussian_rate(params, sent, corr) == pytest.approx(expected, rel=0.15)


def test_gaussian_estimate_of_the_matched_model_is_antipodal(tmp_path):
    # The port noise's spread is taken at 4 dB and scaled to every Eb/N0: the matched model has no
    # noise of its own, so its 1e-3 falls on the ideal 6.79 dB within the spread's 5 %, about 0.2 dB.
    assert model.BINARY.is_file(), "the model is needed for this case: run make model"
    params = matched_parameters()
    _, sent, corr = model_ber.awgn_point(params, params.reference_code, 4.0, 8000, tmp_path)
    ideal = channel.antipodal_ebn0_db(1e-3)
    assert model_ber.gaussian_ebn0(params, sent, corr, 4.0) == pytest.approx(ideal, abs=0.2)
    # noise_v of half the port noise's spread at 4 dB leaves (2.24 / 3.09)^2 - 1/4 of it for the port
    noisy = replace(params, noise_v=float(np.std(corr[sent == 1], ddof=1)) / 2)
    assert model_ber.gaussian_ebn0(noisy, sent, corr, 4.0) == pytest.approx(4.0 + 10 * math.log10(1 / 0.2755), abs=0.3)


def test_offset_is_added_on_the_side_of_the_die_own(tmp_path):
    assert model.BINARY.is_file(), "the model is needed for this case: run make model"
    params = replace(matched_parameters(), offset_v=-0.5e-3)
    shifted, gain = model_ber.with_offset(params, params.reference_code, 3.4e-3, tmp_path)
    aligned = model.run(params, model.monocycle_train(params, [1], 1e-3), code=params.reference_code, warmup=0).corr_v[0]
    assert gain == pytest.approx((aligned - params.offset_v) / 1e-3, rel=1e-3)
    assert shifted.comp_offset_v == pytest.approx(-3.4e-3 * gain, rel=1e-6) and gain > 0
    assert model_ber.with_offset(replace(params, offset_v=0.5e-3), params.reference_code, 3.4e-3, tmp_path)[0].comp_offset_v > 0


@pytest.mark.parametrize("growth", [0.0, -0.4e9, 0.2e9])
def test_window_noise_matches_a_sum_of_sampled_charge(growth):
    # White current of one-sided density d, sampled every dt, carries d^2 / 2 / dt of variance a
    # sample; each sample's charge reaches the pins as exp(growth * lag) / C.
    params = replace(model.read_parameters(CASES / "model_typ.params"), growth_per_s=growth)
    step = 1e-13
    lags = (np.arange(round((params.strobe_s - params.window_open_s) / step)) + 0.5) * step
    summed = np.sqrt(np.sum((np.exp(growth * lags) / params.capacitance_f * step) ** 2) * (30e-12 ** 2 / 2 / step))
    assert model_ber.window_noise(params, 30e-12) == pytest.approx(summed, rel=1e-4)


def test_garbled_parameters_give_no_figure(tmp_path, capsys):
    text = (CASES / "model_typ.params").read_text()
    path = tmp_path / "garbled.params"
    path.write_text(text.replace("noise_v", "noise_v = 2.4e-3 mV\n#", 1))
    assert model_ber.main(["--dir", str(tmp_path / "run"), "--params", str(path)]) == 1
    assert " = " not in capsys.readouterr().out


@pytest.mark.parametrize("code", [0, 5, 7])
def test_noise_outside_the_reaching_samples_leaves_corr(tmp_path, code):
    assert model.BINARY.is_file(), "the model is needed for this case: run make model"
    params = model.read_parameters(CASES / "model_typ.params")
    start, samples = model.span(params)
    inside = model_ber.reaching(params, start + params.sample_s * np.arange(samples), [code])
    noise = channel.port_noise(np.random.default_rng(4), (200, samples), channel.noise_density(2.6e-14, 6.0), params.sample_s)
    whole = model.run(params, noise, code=code, folder=tmp_path).corr_v
    reaching = model.run(params, np.where(inside, noise, 0.0), code=code, folder=tmp_path).corr_v
    assert np.max(np.abs(reaching - whole)) < 1e-3 * np.std(whole)
