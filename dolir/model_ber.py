# ----------------------------------------------------------------------------------------------------
# model_ber.py: bit-error rates of the model, AWGN and LOS
# ----------------------------------------------------------------------------------------------------
"""Bit-error rates of the dolir model at 20 mV peak at the port.

The model's parameters come from the model bench's block runs at the corner. Its per-bit noise at the
comparator pins (noise_v) is an estimate from .noise: the current noise density at the integration
nodes, taken through the model's own response to charge there over the window, with the comparator's
noise in RSS. White noise is added at the RF port. awgn_loss_db is the Eb/N0 at which the model meets
a rate of 1e-3, on the code that the search keeps on a noiseless preamble, less that of ideal antipodal
signalling. awgn_loss_offset1_db and awgn_loss_offset2_db are the same loss with an input-referred
offset of 3.4 and 6.8 mV at the port added on the side of the die's own offset. los_ber is the rate at
the nominal Eb/N0 over fixed-seed LOS channel realisations, where the search chooses the code from each
realisation's noisy preamble and only the data bits are counted.
"""
import argparse
import csv
import inspect
import math
import os
import sys
from collections import Counter
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from . import MeasurementError, bit_noise, channel, link, model, model_bench, spice

ROOT = channel.ROOT
PEAK = 20e-3
TARGET = 1e-3
WARMUP = 2
BATCH = 2500  # bits of one model run

# input-referred offsets at the port, about 1 and 2 sigma of the offset row at typ
OFFSETS = {"awgn_loss_offset1_db": 3.4e-3, "awgn_loss_offset2_db": 6.8e-3}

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


def noisy_span(params, start, samples, codes):
    """reaching() as a slice, since its samples are one run; a slice takes noise without a copy."""
    index = np.flatnonzero(reaching(params, start + params.sample_s * np.arange(samples), codes))
    return slice(int(index[0]), int(index[-1]) + 1)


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
    result = model.run(params, voltage, code=None, warmup=WARMUP, folder=folder, binary=True)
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
    """Counted errors over `bits` random bits on the reference code's centre, with the receiver on
    `code`, and the bits sent and corr_v of each.

    Every run of the model is written to `folder`, over the run before, because the noisy received
    files take about 20 MB per thousand bits.
    """
    start, samples = bit_span(params, code)
    inside = noisy_span(params, start, samples, [code])
    density = channel.noise_density(channel.monocycle_energy(PEAK), ebn0_db)
    errors, sent_bits, corr = 0, [], []
    for run, first in enumerate(range(0, bits, BATCH)):
        generator = np.random.default_rng(AWGN_SEED + run)
        sent = generator.integers(0, 2, min(BATCH, bits - first))
        voltage = channel.received(channel.DIRECT, signs_of(sent), PEAK, params.centre_s, start, samples, params.sample_s)
        voltage[:, inside] += channel.port_noise(generator, (len(voltage), inside.stop - inside.start), density, params.sample_s)
        pins = generator.standard_normal(len(voltage)) * params.noise_v
        result = model.run(params, voltage, noise=pins, code=code, warmup=WARMUP, folder=folder, binary=True)
        errors += int(np.sum(decided(result, len(sent)) != sent))
        sent_bits.append(sent)
        corr.append(np.asarray(result.corr_v, float)[WARMUP:])
    return errors, np.concatenate(sent_bits), np.concatenate(corr)


def gaussian_ebn0(params, sent, corr, ebn0_db, target=TARGET):
    """Eb/N0 at which the Gaussian rate meets `target`, from the bits and corr_v of one AWGN point at
    ebn0_db. The model is linear in the port voltage, so the port noise's spread of corr_v scales as
    10^(-Eb/N0 / 20) while the signal and noise_v stay."""
    groups = []
    for bit in (0, 1):
        values = corr[sent == bit] + params.comp_offset_v
        groups.append(((1 if bit else -1) * float(np.mean(values)), float(np.std(values, ddof=1)), float(np.mean(sent == bit))))

    def rate(value_db):
        scale = 10 ** (-(value_db - ebn0_db) / 20)
        return sum(share * float(channel.q_function(mean / math.hypot(spread * scale, params.noise_v))) for mean, spread, share in groups)

    low, high = ebn0_db - 20.0, ebn0_db + 30.0
    if not rate(low) > target > rate(high):
        raise MeasurementError(f"the Gaussian rate does not fall through {target:g} between {low:g} and {high:g} dB")
    while high - low > 1e-3:
        middle = (low + high) / 2
        low, high = (middle, high) if rate(middle) > target else (low, middle)
    return (low + high) / 2


def los_errors(params, ebn0_db, realisations, data_bits, folder):
    """Errors over the data bits of every realisation, and the codes kept. The first path lies on the
    reference code's centre, and the noise density follows each realisation's own energy per bit."""
    los = channel.read_channel()
    preamble, data = link.sent_bits()
    start, samples = bit_span(params)
    inside = noisy_span(params, start, samples, range(model.CODES))
    errors, codes = 0, Counter()
    for index in range(realisations):
        realisation = channel.realise(los, CHANNEL_SEED + index)
        generator = np.random.default_rng(LOS_SEED + index)
        sent = generator.integers(0, 2, data_bits) if data_bits else np.array(data)
        voltage = channel.received(realisation, signs_of(preamble + list(sent)), PEAK, params.centre_s, start, samples,
                                   params.sample_s)
        density = channel.noise_density(channel.pulse_energy(realisation, PEAK), ebn0_db)
        voltage[:, inside] += channel.port_noise(generator, (len(voltage), inside.stop - inside.start), density, params.sample_s)
        pins = generator.standard_normal(len(voltage)) * params.noise_v
        result = model.run(params, voltage, noise=pins, code=None, warmup=WARMUP, folder=folder, binary=True)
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
# Figures
# ----------------------------------------------------------------------------------------------------

def awgn_search(params, code, first_db, budget, folder, label):
    """Eb/N0 of a counted rate of 1e-3 over AWGN, its lines, and the bits and corr_v of its last point."""
    gaussian, last = {}, {}

    def awgn_rate(ebn0_db):
        errors, sent, corr = awgn_point(params, code, ebn0_db, budget.awgn_bits, folder / "awgn")
        gaussian[ebn0_db] = gaussian_rate(params, sent, corr)
        last.update(ebn0_db=ebn0_db, sent=sent, corr=corr)
        return errors / budget.awgn_bits

    ebn0_db, points = search(awgn_rate, first_db)
    lines = [f"{label}: {value:6.2f} dB  {round(rate * budget.awgn_bits):5d} errors  rate {rate:.3e}  gaussian {gaussian[value]:.3e}"
             for value, rate in points]
    try:
        estimate = f"{crossing(list(gaussian.items())):.3f} dB"
    except MeasurementError:
        estimate = "not straddled by these points"
    lines.append(f"{label}: {TARGET:g} at {ebn0_db:.3f} dB counted, gaussian {estimate}")
    return ebn0_db, lines, last


def with_offset(params, code, offset, folder):
    """The parameters with an input-referred offset at the port added at the comparator, on the side
    of the die's own offset, and the gain from the port to the pins of an aligned pulse at `code`."""
    _, samples = model.span(params)
    received = np.vstack([np.zeros(samples), model.monocycle_train(params, [1], PEAK, code=code)[0]])
    corr = model.run(params, received, code=code, warmup=1, folder=folder).corr_v
    gain = (corr[1] - corr[0]) / PEAK
    side = -1.0 if params.offset_v < 0 else 1.0
    return replace(params, comp_offset_v=params.comp_offset_v + side * offset * gain), gain


def figures(params, folder, budget):
    """The losses of the nominal die and with each offset, and los_ber, with the lines that say how they
    were found."""
    code = kept_code(params, folder / "acquire")
    start, samples = bit_span(params, code)
    noisy = int(reaching(params, start + params.sample_s * np.arange(samples), [code]).sum())
    ideal = channel.antipodal_ebn0_db(TARGET)
    lines = [f"model: noise_v {params.noise_v * 1e3:.3f} mV, offset at the pins {params.offset_v * 1e3:.3f} mV, reference code "
             f"{params.reference_code}, code kept on a noiseless preamble {code}, sample {params.sample_s * 1e12:g} ps, {samples} "
             f"samples a bit, {noisy} of them noisy",
             f"awgn: {budget.awgn_bits} bits a point, the same noise seeds at every point, ideal {ideal:.3f} dB at {TARGET:g}"]

    nominal_db, found, last = awgn_search(params, code, ideal + 1.0, budget, folder, "awgn")
    lines += found
    values = {"awgn_loss_db": nominal_db - ideal}
    for name, offset in OFFSETS.items():
        shifted, gain = with_offset(params, code, offset, folder / "gain")
        first_db = gaussian_ebn0(shifted, last["sent"], last["corr"], last["ebn0_db"])
        label = f"awgn, {offset * 1e3:g} mV"
        lines.append(f"{label}: {shifted.comp_offset_v * 1e3:.3f} mV added at the pins (gain {gain:.3f} from the port), "
                     f"search from the Gaussian estimate {first_db:.2f} dB")
        ebn0_db, found, _ = awgn_search(shifted, code, round(first_db, 1), budget, folder, label)
        lines += found
        values[name] = ebn0_db - ideal

    errors, count, codes = los_errors(params, nominal_db, budget.realisations, budget.los_data_bits, folder / "los")
    kept = ", ".join(f"{name}: {number}" for name, number in sorted(codes.items(), key=str))
    lines.append(f"los: {budget.realisations} realisations at {nominal_db:.3f} dB, {count // budget.realisations} data bits each, "
                 f"{errors} errors of {count}, codes kept ({kept})")
    return values | {"los_ber": errors / count}, lines


def sweep(params, folder, budget, table):
    """Rate against Eb/N0 over AWGN (on the code kept without noise) and over the LOS channel."""
    code = kept_code(params, folder / "acquire")
    rows = []
    for ebn0_db in AWGN_GRID:
        errors, sent, corr = awgn_point(params, code, ebn0_db, budget.awgn_bits, folder / "awgn")
        rows.append(("awgn", ebn0_db, budget.awgn_bits, errors, gaussian_rate(params, sent, corr)))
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


# ----------------------------------------------------------------------------------------------------
# Parameters and command
# ----------------------------------------------------------------------------------------------------

def window_noise(params, density):
    """rms at the comparator pins of white differential current of `density` (A/rtHz, one-sided) on the
    integration nodes, through the model's response to charge there, exp(growth (strobe - t)) / C over
    the window. C and the growth are those that the model bench takes at the template centre, so for
    noise that arrives over the whole window this is an estimate."""
    length = params.strobe_s - params.window_open_s
    growth = params.growth_per_s
    energy = length if growth == 0 else math.expm1(2 * growth * length) / (2 * growth)
    return density * math.sqrt(energy / 2) / params.capacitance_f


def receiver_noise(setting, params):
    """Per-bit noise at the comparator pins in V, an estimate from .noise, with its window and
    comparator shares.

    The differential current density at the integration nodes comes from bit_noise's node_noise run,
    white over the window's band, and the comparator's noise is added in RSS. The noise that the az
    loops freeze before the window is left out.
    """
    density, _ = bit_noise.node_noise(setting)
    comparator = bit_noise.comparator_noise(setting) * 1e-3
    window = window_noise(params, density)
    return math.hypot(window, comparator), window, comparator


def block_parameters(setting):
    """The model's parameters from the model bench's block runs and the noise estimate, written to
    model.params in the run folder."""
    vdd, rx_code = float(setting.params["vdd"]), int(float(setting.params["rx_code"]))
    params, _, _ = model_bench.parameters(setting, rx_code, vdd)
    params.noise_v, window, comparator = receiver_noise(setting, params)
    model.write_parameters(params, setting.folder / "model.params",
                           f"# model.params: generated by python3 -m dolir.model_ber from block runs at {setting.corner}")
    return params, [f"noise_v {params.noise_v * 1e3:.3f} mV, an estimate from .noise: window {window * 1e3:.3f} mV, "
                    f"comparator {comparator * 1e3:.3f} mV"]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--corner", default="typ")
    parser.add_argument("--dir", type=Path)
    parser.add_argument("--params", type=Path, help="run the model on this parameter file instead of the block runs")
    parser.add_argument("--sweep", type=Path, metavar="CSV", help="write rate against Eb/N0 to this file instead")
    args = parser.parse_args(argv)

    started = os.times()
    try:
        if args.params:
            corner = os.environ.get("SIGNOFF_CORNER", args.corner)
            folder = Path(os.environ["SIGNOFF_DIR"]) if "SIGNOFF_DIR" in os.environ else args.dir or ROOT / "build/model_ber" / corner
            folder.mkdir(parents=True, exist_ok=True)
            params, lines = model.read_parameters(args.params), [f"parameters {args.params}"]
        else:
            setting = spice.setting(args.corner, args.dir or ROOT / "build/model_ber" / args.corner, {"rx_code": None})
            corner, folder = setting.corner, setting.folder
            params, lines = block_parameters(setting)
            lines.insert(0, f"parameters {folder / 'model.params'}, from block runs in {setting.cpu_seconds:.0f} s of ngspice")
        if args.sweep:
            lines, values = lines + sweep(params, folder, SWEEP, args.sweep), {}
        else:
            values, found = figures(params, folder, CI)
            lines += found
    except (MeasurementError, OSError, KeyError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"corner {corner}: peak {PEAK * 1e3:g} mV at the port")
    print("\n".join(lines))
    ended = os.times()
    print(f"cpu time {sum(ended[:4]) - sum(started[:4]):.0f} s, the block runs and the model's runs included")
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
