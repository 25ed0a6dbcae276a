# ----------------------------------------------------------------------------------------------------
# test_model.py: parameter files and known answers of the real-number model
# ----------------------------------------------------------------------------------------------------
import dataclasses
import re
import subprocess

import numpy as np
import pytest

from dolir import MeasurementError, model
from dolir.correlation import gaussian_monocycle

TYP = model.ROOT / "tests/cases/model_typ.params"


@pytest.fixture(scope="module", autouse=True)
def built():
    done = subprocess.run(["make", "-s", "model"], cwd=model.ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr


@pytest.fixture
def typ():
    return model.read_parameters(TYP)


def single_pulse(params, amplitude_v=0.02):
    """corr of one positive pulse on the template centre of the reference code, code held there."""
    received = model.monocycle_train(params, [1], amplitude_v)
    return model.run(params, received, code=params.reference_code, warmup=0).corr_v[0]


def run_binary(folder):
    names = ("params", "template", "received", "noise")
    arguments = [f"+{name}={folder / (name + '.txt')}" for name in names]
    return subprocess.run([str(model.BINARY), *arguments, f"+output={folder / 'output.txt'}", "+code=5"],
                          capture_output=True, text=True)


# ----------------------------------------------------------------------------------------------------
# Parameter files
# ----------------------------------------------------------------------------------------------------

def test_parameter_file_reads_back(typ, tmp_path):
    path = tmp_path / "copy.params"
    model.write_parameters(typ, path, "# copy.params: written by test_model.py")
    again = model.read_parameters(path)
    assert all(getattr(again, name) == getattr(typ, name) for name in model.SCALARS)
    assert np.array_equal(again.template, typ.template)


def test_garbled_value_fails(tmp_path):
    path = tmp_path / "garbled.params"
    path.write_text(re.sub(r"(?m)^(g1_s_per_v\s*=\s*0\.0)(\d)", r"\1l", TYP.read_text()))
    with pytest.raises(MeasurementError, match="not a number"):
        model.read_parameters(path)


def test_missing_parameter_fails(tmp_path):
    path = tmp_path / "missing.params"
    path.write_text("\n".join(line for line in TYP.read_text().splitlines() if not line.startswith("pole_hz")))
    with pytest.raises(MeasurementError, match="missing pole_hz"):
        model.read_parameters(path)


@pytest.mark.parametrize("pattern, new", [(r"(?m)^(g1_s_per_v\s*=\s*0\.0)\d", r"\1l"),
                                          (r"(?m)^pole_hz\s*=.*$", ""),
                                          (r"(?m)^(reference_code\s*=\s*)5$", r"\g<1>5.5")])
def test_model_refuses_bad_parameters(typ, tmp_path, pattern, new):
    model.run(typ, model.monocycle_train(typ, [1], 0.02), code=5, warmup=0, folder=tmp_path)
    path = tmp_path / "params.txt"
    text, count = re.subn(pattern, new, path.read_text())
    assert count == 1
    path.write_text(text)
    assert run_binary(tmp_path).returncode != 0


def test_model_refuses_a_short_received_line(typ, tmp_path):
    model.run(typ, model.monocycle_train(typ, [1, -1], 0.02), code=5, warmup=0, folder=tmp_path)
    path = tmp_path / "received.txt"
    lines = path.read_text().splitlines()
    path.write_text(lines[0] + "\n" + lines[1].rsplit(" ", 1)[0] + "\n")
    done = run_binary(tmp_path)
    assert done.returncode != 0 and "samples" in done.stdout + done.stderr


def test_binary_received_matches_text(typ, tmp_path):
    received = model.monocycle_train(typ, [1, -1, 0, 1], 0.02, 0.4 * typ.step_s)
    text = model.run(typ, received, code=5, warmup=1, folder=tmp_path / "text")
    binary = model.run(typ, received, code=5, warmup=1, folder=tmp_path / "binary", binary=True)
    # text carries seven digits a sample
    assert binary.corr_v == pytest.approx(text.corr_v, rel=1e-6) and np.array_equal(text.dout, binary.dout)


def test_model_refuses_a_short_binary_bit(typ, tmp_path):
    model.run(typ, model.monocycle_train(typ, [1, -1], 0.02), code=5, warmup=0, folder=tmp_path, binary=True)
    path = tmp_path / "received.bin"
    path.write_bytes(path.read_bytes()[:-8])
    arguments = [f"+{name}={tmp_path / (name + '.txt')}" for name in ("params", "template", "noise")]
    done = subprocess.run([str(model.BINARY), *arguments, f"+received={path}", "+binary", f"+output={tmp_path / 'output.txt'}",
                           "+code=5"], capture_output=True, text=True)
    assert done.returncode != 0 and "samples" in done.stdout + done.stderr


def test_codes_of_each_bit_match_runs_on_one_code(typ, tmp_path):
    received = np.vstack([model.monocycle_train(typ, [1], 0.02, code=2), model.monocycle_train(typ, [-1], 0.01, code=6)])
    both = model.run(typ, np.vstack([np.zeros(received.shape[1]), received]), code=[5, 2, 6], warmup=1, folder=tmp_path)
    assert list(both.code) == [5, 2, 6]
    for row, code, corr in zip(received, (2, 6), both.corr_v[1:]):
        previous = np.vstack([np.zeros(received.shape[1]), row])
        alone = model.run(typ, previous, code=code, warmup=1).corr_v[1]
        assert corr == pytest.approx(alone, abs=abs(typ.az_residue) * 0.03)


def test_a_code_list_of_the_wrong_length_is_refused(typ):
    with pytest.raises(MeasurementError, match="codes for"):
        model.run(typ, model.monocycle_train(typ, [1, -1], 0.02), code=[5], warmup=1)


# ----------------------------------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------------------------------

def test_positive_pulse_correlates_positively(typ):
    assert single_pulse(typ) > 0


def test_swapped_template_anticorrelates(typ):
    assert single_pulse(dataclasses.replace(typ, template=-typ.template)) < 0


def test_aligned_pulse_matches_the_hand_sum():
    # A 41-sample template on the sample grid, a pole far above the samples and no growth, residue or
    # offset: corr is the plain sum of g1 x v dt / C over the template's samples.
    sample, start = 1e-12, 0.98e-9
    grid = start + np.arange(41) * sample
    template = gaussian_monocycle(grid, 1.0e-9, 6e-12, 0.2)
    params = model.ModelParameters(
        sample_s=sample, g1_s_per_v=0.03, g3_s_per_v3=0.0, pole_hz=1e18, delay_s=0.0, capacitance_f=100e-15, growth_per_s=0.0,
        window_open_s=0.9e-9, strobe_s=1.1e-9, az_residue=0.0, offset_v=0.0, comp_offset_v=0.0, noise_v=0.0,
        step_s=10e-12, reference_code=3, template_start_s=start, centre_s=1.0e-9, template=template)
    pulse = gaussian_monocycle(grid, 1.0e-9, model.PULSE_SIGMA, 0.02)
    expected = np.sum(0.03 * template * pulse * sample / 100e-15)
    assert single_pulse(params) == pytest.approx(expected, rel=1e-3)


def test_corr_is_linear_in_amplitude(typ):
    assert single_pulse(typ, 0.04) == pytest.approx(2 * single_pulse(typ, 0.02), rel=0.01)


def test_pole_delay_and_growth_match_a_plain_replica(typ):
    # The same equations in numpy, sample by sample: a pulse 0.3 steps after code 4, 2.5 ps of delay,
    # the template of code 2
    typ = dataclasses.replace(typ, delay_s=2.5e-12, g3_s_per_v3=-0.5, offset_v=0.0)
    start, samples = model.span(typ)
    time = start + np.arange(samples) * typ.sample_s
    received = model.monocycle_train(typ, [1], 0.02, 0.3 * typ.step_s, code=4)[0]
    delayed = np.interp(time - typ.delay_s, time, received, left=0, right=0)
    shift = (2 - typ.reference_code) * typ.step_s
    table_time = typ.template_start_s + np.arange(len(typ.template)) * typ.sample_s
    template = np.interp(time - shift, table_time, typ.template, left=0, right=0)
    conductance = typ.g1_s_per_v * template + typ.g3_s_per_v3 * template ** 3

    alpha = 1 - np.exp(-2 * np.pi * typ.pole_hz * typ.sample_s)
    filtered, voltage = 0.0, 0.0
    for moment, pulse, gain in zip(time, delayed, conductance):
        filtered += (pulse - filtered) * alpha
        current = gain * filtered
        held = min(moment + typ.sample_s, typ.strobe_s + shift) - max(moment, typ.window_open_s + shift)
        if held > 0:
            growth = np.exp(typ.growth_per_s * held)
            voltage = voltage * growth + current / typ.capacitance_f * (growth - 1) / typ.growth_per_s

    corr = model.run(typ, received[None, :], code=2, warmup=0).corr_v[0]
    assert corr == pytest.approx(voltage, rel=1e-5)
