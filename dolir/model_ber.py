# ----------------------------------------------------------------------------------------------------
# model_ber.py: bit-error rates of the model, AWGN and LOS
# ----------------------------------------------------------------------------------------------------
"""Bit-error rates of the dolir model at 20 mV peak at the port.

White noise is added at the RF port, and the receiver's own per-bit noise (noise_v) at the comparator
pins. awgn_loss_db is the Eb/N0 at which the model meets a rate of 1e-3, on the code that the search
keeps on a noiseless preamble, less that of ideal antipodal signalling. los_ber is the rate at that
Eb/N0 over fixed-seed LOS channel realisations, where the search chooses the code from each
realisation's noisy preamble and only the data bits are counted. Prints awgn_loss_db and los_ber;
--sweep instead writes rate against Eb/N0 for both channels to a CSV file.
"""
import argparse
import csv
import inspect
import math
import os
import sys
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import MeasurementError, channel, link, model

ROOT = channel.ROOT
PEAK = 20e-3
TARGET = 1e-3
WARMUP = 2
BATCH = 2500  # bits of one model run

# Channel realisation i has seed CHANNEL_SEED + i, and its noise LOS_SEED + i. AWGN run k of every
# Eb/N0 point has seed AWGN_SEED + k, so the points of a search share their noise and differ in scale.
CHANNEL_SEED = 1000
LOS_SEED = 3000
AWGN_SEED = 5000


@dataclass(frozen=True)
class Budget:
    awgn_bits: int
    realisations: int
    los_data_bits: int  # 0: the data bits of link_bits.txt


CI = Budget(awgn_bits=30_000, realisations=100, los_data_bits=0)
SWEEP = Budget(awgn_bits=100_000, realisations=200, los_data_bits=256)
AWGN_GRID = np.arange(4.0, 10.5, 1.0)
LOS_GRID = np.arange(6.0, 24.5, 3.0)


# ----------------------------------------------------------------------------------------------------
# Rates
# ----------------------------------------------------------------------------------------------------

def bit_span(params, code=None):
    """Received span of every code, or of one code where the model can narrow it."""
    if code is not None and len(inspect.signature(model.span).parameters) > 1:
        return model.span(params, code)
    return model.span(params)


def reaching(params, time, codes):
    """Samples of a bit's span that reach the window of any of `codes`.

    A sample reaches the integrator through the input delay and pole, so the mask opens delay_s and
    ten pole time constants ahead of the window, where a sample's weight has fallen below 5e-5.
    Noise is drawn on these samples only: elsewhere it can't reach the decision, and the received
    file, which holds zeros as 0, stays short.
    """
    shifts = (np.asarray(codes) - params.reference_code) * params.step_s
    guard = params.delay_s + 10 / (2 * math.pi * params.pole_hz) + params.sample_s
    return (time >= params.window_open_s + shifts.min() - guard) & (time <= params.strobe_s + shifts.max())


def signs_of(bits):
    """+1 for a 1 and -1 for a 0, after WARMUP silent bits."""
    return np.concatenate([np.zeros(WARMUP), 2 * np.asarray(bits, float) - 1])


def decided(result, count):
    """The model's decisions on the bits after the warm-up."""
    dout = np.asarray(result.dout).astype(int)[WARMUP:]
    if len(dout) != count:
        raise MeasurementError(f"the model decided {len(dout)} bits after the warm-up, {count} expected")
    return dout


def kept_code(params, folder):
    """Code that the search keeps on the noiseless preamble of link_bits.txt, on the reference code."""
    preamble, data = link.sent_bits()
    voltage = channel.received(channel.DIRECT, signs_of(preamble + data), PEAK, params.centre_s, *bit_span(params),
                               params.sample_s)
    result = model.run(params, voltage, code=None, warmup=WARMUP, folder=folder)
    if not np.asarray(result.locked)[-1]:
        raise MeasurementError("the search did not lock on the noiseless preamble")
    if np.any(decided(result, len(preamble + data))[len(preamble):] != data):
        raise MeasurementError("the model decided a noiseless data bit wrongly")
    return int(np.asarray(result.code)[-1])


def gaussian_rate(params, sent, corr):
    """Rate of a decision on corr_v taken as Gaussian for each sent bit, with noise_v added in RSS.

    The model is linear in the port voltage, so corr_v over white noise is Gaussian for a given bit,
    and this estimate needs far fewer bits than counted errors for the same precision.
    """
    rate = 0.0
    for bit in (0, 1):
        values = corr[sent == bit] + params.comp_offset_v
        if len(values) < 2:
            raise MeasurementError(f"fewer than two bits of {bit} for a Gaussian estimate")
        sigma = math.hypot(float(np.std(values, ddof=1)), params.noise_v)
        rate += len(values) / len(sent) * float(channel.q_function((1 if bit else -1) * np.mean(values) / sigma))
    return rate


def awgn_point(params, code, ebn0_db, bits, folder):
    """Counted errors and the Gaussian rate over `bits` random bits on the reference code's centre, with
    the receiver on `code`.

    Every run of the model is written to `folder`, over the run before, because the noisy received
    files take over 10 MB per thousand bits.
    """
    start, samples = bit_span(params, code)
    inside = reaching(params, start + params.sample_s * np.arange(samples), [code])
    density = channel.noise_density(channel.monocycle_energy(PEAK), ebn0_db)
    errors, sent_bits, corr = 0, [], []
    for run, first in enumerate(range(0, bits, BATCH)):
        generator = np.random.default_rng(AWGN_SEED + run)
        sent = generator.integers(0, 2, min(BATCH, bits - first))
        voltage = channel.received(channel.DIRECT, signs_of(sent), PEAK, params.centre_s, start, samples, params.sample_s)
        voltage[:, inside] += channel.port_noise(generator, (len(voltage), inside.sum()), density, params.sample_s)
        pins = generator.standard_normal(len(voltage)) * params.noise_v
        result = model.run(params, voltage, noise=pins, code=code, warmup=WARMUP, folder=folder)
        errors += int(np.sum(decided(result, len(sent)) != sent))
        sent_bits.append(sent)
        corr.append(np.asarray(result.corr_v, float)[WARMUP:])
    return errors, gaussian_rate(params, np.concatenate(sent_bits), np.concatenate(corr))


def los_errors(params, ebn0_db, realisations, data_bits, folder):
    """Errors over the data bits of every realisation, and the codes kept. The first path lies on the
    reference code's centre, and the noise density follows each realisation's own energy per bit."""
    los = channel.read_channel()
    preamble, data = link.sent_bits()
    start, samples = bit_span(params)
    inside = reaching(params, start + params.sample_s * np.arange(samples), range(model.CODES))
    errors, codes = 0, Counter()
    for index in range(realisations):
        realisation = channel.realise(los, CHANNEL_SEED + index)
        generator = np.random.default_rng(LOS_SEED + index)
        sent = generator.integers(0, 2, data_bits) if data_bits else np.array(data)
        voltage = channel.received(realisation, signs_of(preamble + list(sent)), PEAK, params.centre_s, start, samples,
                                   params.sample_s)
        density = channel.noise_density(channel.pulse_energy(realisation, PEAK), ebn0_db)
        voltage[:, inside] += channel.port_noise(generator, (len(voltage), inside.sum()), density, params.sample_s)
        pins = generator.standard_normal(len(voltage)) * params.noise_v
        result = model.run(params, voltage, noise=pins, code=None, warmup=WARMUP, folder=folder)
        errors += int(np.sum(decided(result, len(preamble) + len(sent))[len(preamble):] != sent))
        codes[int(np.asarray(result.code)[-1]) if np.asarray(result.locked)[-1] else "unlocked"] += 1
    return errors, realisations * len(sent), codes


# ----------------------------------------------------------------------------------------------------
# Search for the target rate
# ----------------------------------------------------------------------------------------------------

def straddle(points, target=TARGET):
    """Neighbouring points, in order of Eb/N0, whose rates fall through `target`, or None."""
    points = sorted(points)
    for low, high in zip(points, points[1:]):
        if low[1] >= target > high[1]:
            return low, high
    return None


def crossing(points, target=TARGET):
    """Eb/N0 at which log rate, straight between the straddling points, equals `target`."""
    pair = straddle(points, target)
    if pair is None or pair[1][1] <= 0:
        raise MeasurementError(f"no two points with errors straddle a rate of {target:g}")
    (low_db, low_rate), (high_db, high_rate) = pair
    share = math.log(low_rate / target) / math.log(low_rate / high_rate)
    return low_db + share * (high_db - low_db)


def search(rate, first_db, step=1.0, most=10, target=TARGET):
    """Eb/N0 of `target` from `rate(ebn0_db)`, and the points used.

    Steps of `step` find two points that straddle the target; the gap is then halved until it is at
    most step / 2 and the upper point has errors.
    """
    points = []
    ebn0_db = first_db
    while len(points) < most:
        points.append((ebn0_db, rate(ebn0_db)))
        pair = straddle(points, target)
        if pair is None:
            above = all(value >= target for _, value in points)
            ebn0_db = (max(points)[0] + step) if above else (min(points)[0] - step)
        elif pair[1][1] > 0 and pair[1][0] - pair[0][0] <= step / 2 + 1e-9:
            return crossing(points, target), sorted(points)
        else:
            ebn0_db = (pair[0][0] + pair[1][0]) / 2
    raise MeasurementError(f"{most} points did not settle the Eb/N0 of a rate of {target:g}: {sorted(points)}")


# ----------------------------------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------------------------------

def figures(params, folder, budget):
    """awgn_loss_db and los_ber, with the lines that say how they were found."""
    code = kept_code(params, folder / "acquire")
    start, samples = bit_span(params, code)
    noisy = int(reaching(params, start + params.sample_s * np.arange(samples), [code]).sum())
    lines = [f"model: noise_v {params.noise_v * 1e3:.3f} mV, reference code {params.reference_code}, code kept on a noiseless "
             f"preamble {code}, sample {params.sample_s * 1e12:g} ps, {samples} samples a bit, {noisy} of them noisy"]

    ideal = channel.antipodal_ebn0_db(TARGET)
    gaussian = {}

    def awgn_rate(ebn0_db):
        errors, gaussian[ebn0_db] = awgn_point(params, code, ebn0_db, budget.awgn_bits, folder / "awgn")
        return errors / budget.awgn_bits

    ebn0_db, points = search(awgn_rate, ideal + 1.0)
    lines.append(f"awgn: {budget.awgn_bits} bits a point, the same noise seeds at every point, ideal {ideal:.3f} dB at {TARGET:g}")
    lines += [f"awgn: {value:6.2f} dB  {round(rate * budget.awgn_bits):5d} errors  rate {rate:.3e}  gaussian {gaussian[value]:.3e}"
              for value, rate in points]
    try:
        estimate = f"{crossing(list(gaussian.items())):.3f} dB"
    except MeasurementError:
        estimate = "not straddled by these points"
    lines.append(f"awgn: {TARGET:g} at {ebn0_db:.3f} dB counted, gaussian {estimate}")

    errors, count, codes = los_errors(params, ebn0_db, budget.realisations, budget.los_data_bits, folder / "los")
    kept = ", ".join(f"{name}: {number}" for name, number in sorted(codes.items(), key=str))
    lines.append(f"los: {budget.realisations} realisations at {ebn0_db:.3f} dB, {count // budget.realisations} data bits each, "
                 f"{errors} errors of {count}, codes kept ({kept})")
    return {"awgn_loss_db": ebn0_db - ideal, "los_ber": errors / count}, lines


def sweep(params, folder, budget, table):
    """Rate against Eb/N0 over AWGN (on the code kept without noise) and over the LOS channel."""
    code = kept_code(params, folder / "acquire")
    rows = []
    for ebn0_db in AWGN_GRID:
        errors, gaussian = awgn_point(params, code, ebn0_db, budget.awgn_bits, folder / "awgn")
        rows.append(("awgn", ebn0_db, budget.awgn_bits, errors, gaussian))
    for ebn0_db in LOS_GRID:
        errors, count, _ = los_errors(params, ebn0_db, budget.realisations, budget.los_data_bits, folder / "los")
        rows.append(("los", ebn0_db, count, errors, None))

    table.parent.mkdir(parents=True, exist_ok=True)
    with table.open("w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["channel", "ebn0_db", "bits", "errors", "ber", "gaussian_ber", "antipodal_ber"])
        for name, ebn0_db, bits, errors, gaussian in rows:
            writer.writerow([name, f"{ebn0_db:g}", bits, errors, f"{errors / bits:.4e}", "" if gaussian is None else f"{gaussian:.4e}",
                             f"{channel.antipodal_ber(ebn0_db):.4e}"])
    lines = [f"code kept on a noiseless preamble {code}; awgn {budget.awgn_bits} bits a point; los {budget.realisations} "
             f"realisations of {budget.los_data_bits} data bits a point; written to {table}",
             f"{'channel':<8} {'Eb/N0 dB':>8} {'bits':>8} {'errors':>7} {'ber':>10} {'gaussian':>10} {'antipodal':>10}"]
    lines += [f"{name:<8} {ebn0_db:>8.1f} {bits:>8d} {errors:>7d} {errors / bits:>10.3e} {'' if gaussian is None else f'{gaussian:.3e}':>10} "
              f"{channel.antipodal_ber(ebn0_db):>10.3e}" for name, ebn0_db, bits, errors, gaussian in rows]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--dir", type=Path)
    parser.add_argument("--params", type=Path)
    parser.add_argument("--sweep", type=Path, metavar="CSV", help="write rate against Eb/N0 to this file instead")
    args = parser.parse_args(argv)

    corner = os.environ.get("SIGNOFF_CORNER", "typ")
    folder = Path(os.environ["SIGNOFF_DIR"]) if "SIGNOFF_DIR" in os.environ else args.dir or ROOT / "build/model_ber" / corner
    path = (args.params or ROOT / f"tests/cases/model_{corner}.params").resolve()
    started = os.times()
    try:
        folder.mkdir(parents=True, exist_ok=True)
        params = model.read_parameters(path)
        if args.sweep:
            lines, values = sweep(params, folder, SWEEP, args.sweep), {}
        else:
            values, lines = figures(params, folder, CI)
    except (MeasurementError, OSError, KeyError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"corner {corner}: {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path}, peak {PEAK * 1e3:g} mV at the port")
    print("\n".join(lines))
    ended = os.times()
    print(f"cpu time {sum(ended[:4]) - sum(started[:4]):.0f} s, the model's runs included")
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
