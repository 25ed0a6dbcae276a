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
    errors, gaussian = model_ber.awgn_point(params, params.reference_code, 4.0, 8000, tmp_path)
    expected = float(channel.antipodal_ber(4.0))
    assert errors / 8000 == pytest.approx(expected, rel=0.3)
    assert gaussian == pytest.approx(expected, rel=0.15)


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
