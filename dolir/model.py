# ----------------------------------------------------------------------------------------------------
# model.py: parameters and runs of the real-number model
# ----------------------------------------------------------------------------------------------------
"""Parameter files, received pulse trains and runs of build/model/Vdolir_model."""
import contextlib
import math
import subprocess
import tempfile
from dataclasses import dataclass, fields
from pathlib import Path

import numpy as np

from . import MeasurementError
from .correlation import gaussian_monocycle

ROOT = Path(__file__).resolve().parent.parent
BINARY = ROOT / "build/model/Vdolir_model"
CODES = 8
PULSE_SIGMA = 27e-12

# Samples of a monocycle further than this many sigmas from its centre are written as exactly 0,
# which keeps the received file short; the tail there is below 1e-12 of the peak.
PULSE_REACH = 8


@dataclass
class ModelParameters:
    """Scalars of the model and its template (volts, tp - tn, sample_s apart from template_start_s)."""

    sample_s: float
    g1_s_per_v: float
    g3_s_per_v3: float
    pole_hz: float
    delay_s: float
    capacitance_f: float
    growth_per_s: float
    window_open_s: float
    strobe_s: float
    az_residue: float
    offset_v: float
    comp_offset_v: float
    noise_v: float
    step_s: float
    reference_code: int
    template_start_s: float
    centre_s: float
    template: np.ndarray


SCALARS = [item.name for item in fields(ModelParameters) if item.name != "template"]


@dataclass
class ModelResult:
    """One entry per bit, warm-up bits included."""

    bit: np.ndarray
    code: np.ndarray
    dout: np.ndarray
    corr_v: np.ndarray
    locked: np.ndarray


# ----------------------------------------------------------------------------------------------------
# Parameter files
# ----------------------------------------------------------------------------------------------------

def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise MeasurementError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise MeasurementError(f"{where}: '{text}' is not finite")
    return value


def read_parameters(path):
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MeasurementError(f"{path}: {error.strerror}") from None

    values, template, in_template = {}, [], False
    for number, line in enumerate(lines, 1):
        where = f"{path}:{number}"
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        if in_template:
            template.append(_number(line, where))
            continue
        name, equals, text = (part.strip() for part in line.partition("="))
        if not equals or not name:
            raise MeasurementError(f"{where}: not 'name = value'")
        if name == "template" and not text:
            in_template = True
            continue
        if name not in SCALARS:
            raise MeasurementError(f"{where}: unknown parameter {name}")
        if name in values:
            raise MeasurementError(f"{where}: {name} given twice")
        values[name] = _number(text, where)

    missing = [name for name in SCALARS if name not in values]
    if missing:
        raise MeasurementError(f"{path}: missing {', '.join(missing)}")
    if not in_template or len(template) < 2:
        raise MeasurementError(f"{path}: needs a 'template =' line and two samples or more after it")
    code = values["reference_code"]
    if code != int(code) or not 0 <= code < CODES:
        raise MeasurementError(f"{path}: reference_code must be a code from 0 to 7")
    if min(values["sample_s"], values["capacitance_f"], values["pole_hz"]) <= 0:
        raise MeasurementError(f"{path}: sample_s, capacitance_f and pole_hz must be positive")
    values["reference_code"] = int(code)
    return ModelParameters(**values, template=np.array(template))


def _scalar_lines(params):
    width = max(map(len, SCALARS))
    return [f"{name:<{width}} = {int(getattr(params, name)) if name == 'reference_code' else float(getattr(params, name))!r}"
            for name in SCALARS]


def write_parameters(params, path, first_line):
    lines = [first_line, *_scalar_lines(params), "template =", *(repr(float(value)) for value in params.template)]
    Path(path).write_text("\n".join(lines) + "\n")


# ----------------------------------------------------------------------------------------------------
# Span and received pulses
# ----------------------------------------------------------------------------------------------------

def span(params):
    """First sample time after the rising edge and number of samples of the received span.

    The span covers the window and the template of every code. model/dolir_model.sv counts the same
    samples with the same arithmetic.
    """
    low = (0 - params.reference_code) * params.step_s
    high = (CODES - 1 - params.reference_code) * params.step_s
    template_end = params.template_start_s + (len(params.template) - 1) * params.sample_s
    first = min(params.window_open_s, params.template_start_s) + min(low, high)
    last = max(params.strobe_s, template_end) + max(low, high)
    return first, int(math.ceil((last - first) / params.sample_s - 1e-6)) + 1


def sample_times(params):
    start, samples = span(params)
    return start + np.arange(samples) * params.sample_s


def monocycle_train(params, signs, amplitude_v, shift_s=0.0, code=None):
    """Received port voltage per bit: one monocycle of peak amplitude_v times the bit's sign (0 is silent).

    The monocycle is centred on the template centre of `code` (the reference code by default) plus shift_s.
    """
    code = params.reference_code if code is None else code
    centre = params.centre_s + (code - params.reference_code) * params.step_s + shift_s
    time = sample_times(params)
    shape = gaussian_monocycle(time, centre, PULSE_SIGMA, amplitude_v)
    shape[np.abs(time - centre) > PULSE_REACH * PULSE_SIGMA] = 0.0
    return np.outer(np.asarray(signs, float), shape)


# ----------------------------------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------------------------------

def _write_received(path, received):
    """One line per bit. Equal rows are formatted once and zeros are written as 0."""
    known = {}
    with open(path, "w") as handle:
        for row in received:
            key = row.tobytes()
            line = known.get(key)
            if line is None:
                texts = np.full(len(row), "0", dtype=object)
                nonzero = np.flatnonzero(row)
                texts[nonzero] = [f"{value:.7g}" for value in row[nonzero].tolist()]
                line = " ".join(texts) + "\n"
                if len(known) < 1024:
                    known[key] = line
            handle.write(line)


def _write_binary(path, received):
    """Per bit, the index of its first sample that is not 0 and the count up to its last one (two
    big-endian 32-bit words), then those samples as big-endian doubles."""
    with open(path, "wb") as handle:
        for row in received:
            nonzero = np.flatnonzero(row)
            first, count = (int(nonzero[0]), int(nonzero[-1] - nonzero[0] + 1)) if len(nonzero) else (0, 0)
            handle.write(np.array([first, count], ">u4").tobytes())
            handle.write(row[first:first + count].astype(">f8").tobytes())


def run(params, received, noise=None, code=None, warmup=2, folder=None, binary=False):
    """Run the model on received port voltages, one row per bit with the warm-up bits included.

    noise is the per-bit noise at the comparator pins in volts (zeros by default). With code set, the
    template stays on that code, or follows a sequence of one code a bit, and the search's choice is
    ignored. binary passes the received samples as doubles rather than text, which long runs need.
    """
    received = np.atleast_2d(np.asarray(received, float))
    _, samples = span(params)
    bits = received.shape[0]
    if received.shape[1] != samples:
        raise MeasurementError(f"received rows have {received.shape[1]} samples, the span has {samples}")
    noise = np.zeros(bits) if noise is None else np.asarray(noise, float).ravel()
    if len(noise) != bits:
        raise MeasurementError(f"{len(noise)} noise values for {bits} bits")
    if not (np.isfinite(received).all() and np.isfinite(noise).all()):
        raise MeasurementError("received samples and noise must be finite")
    codes = None if code is None or np.ndim(code) == 0 else [int(value) for value in code]
    if codes is not None and len(codes) != bits:
        raise MeasurementError(f"{len(codes)} codes for {bits} bits")
    if any(value not in range(CODES) for value in (codes if codes is not None else [] if code is None else [code])):
        raise MeasurementError(f"code {code} is not a code from 0 to 7")
    if not BINARY.is_file():
        raise MeasurementError(f"{BINARY} is missing: run make model")

    with tempfile.TemporaryDirectory() if folder is None else contextlib.nullcontext(folder) as where:
        folder = Path(where).resolve()
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "params.txt").write_text("\n".join(_scalar_lines(params)) + "\n")
        (folder / "template.txt").write_text("\n".join(repr(float(value)) for value in params.template) + "\n")
        if binary:
            path = folder / "received.bin"
            _write_binary(path, received)
        else:
            path = folder / "received.txt"
            _write_received(path, received)
        (folder / "noise.txt").write_text("\n".join(repr(float(value)) for value in noise) + "\n")
        output = folder / "output.txt"
        output.unlink(missing_ok=True)

        command = [str(BINARY), f"+params={folder / 'params.txt'}", f"+template={folder / 'template.txt'}",
                   f"+received={path}", f"+noise={folder / 'noise.txt'}", f"+output={output}", f"+warmup={int(warmup)}"]
        if binary:
            command.append("+binary")
        if codes is not None:
            (folder / "codes.txt").write_text("\n".join(map(str, codes)) + "\n")
            command.append(f"+codes={folder / 'codes.txt'}")
        elif code is not None:
            command.append(f"+code={int(code)}")
        done = subprocess.run(command, capture_output=True, text=True, cwd=folder)
        (folder / "model.log").write_text(done.stdout + done.stderr)
        if done.returncode != 0:
            said = [line.split("dolir_model: ", 1)[-1] for line in (done.stdout + done.stderr).splitlines() if "dolir_model: " in line]
            raise MeasurementError(f"the model failed: {said[0] if said else f'exit status {done.returncode}'}")

        try:
            table = np.loadtxt(output, ndmin=2)
        except (OSError, ValueError) as error:
            raise MeasurementError(f"{output}: {error}") from None
    if table.shape != (bits, 5):
        raise MeasurementError(f"{output}: {table.shape[0]} lines of {table.shape[1]} columns for {bits} bits")
    return ModelResult(bit=table[:, 0].astype(int), code=table[:, 1].astype(int), dout=table[:, 2].astype(int),
                       corr_v=table[:, 3], locked=table[:, 4].astype(int))
