# ----------------------------------------------------------------------------------------------------
# model_bench.py: model parameters from block runs, model against transistors
# ----------------------------------------------------------------------------------------------------
"""Model bench of the dolir channel.

Block runs at the corner give the model's parameters: the template bench at rx_code and a neighbour
(centre and delay step), model_gain (the multiplier's G(x) over a held template, and its pole),
model_mult (the delay of the received pulse to the multiplication, fitted to the multiplier's charge at
three placements), and model_channel with charge injected on the integration nodes (capacitance,
growth and window, offset and az residue, and the template at the triode drains in a quiet bit). A
short transistor run of model_channel then takes received monocycles of +/-10 and +/-20 mV within one
delay step of the centre, and the model runs the same bits at the same code. Prints corr_error_pct, the worst error of the model's outp - outn at the strobe.
"""
import argparse
import sys
from pathlib import Path

import numpy as np

from . import MeasurementError, bits, correlation, link, model, spice
from .waveform import read_table

ROOT = spice.ROOT
PERIOD = link.PERIOD
CLOCK_DELAY = link.CLOCK_DELAY
CLOCK_EDGE = link.CLOCK_EDGE
CODES = link.CODES
TABLE_STEP = 5e-12
MAX_STEP = 20e-12

# the model's template grid, s
TEMPLATE_SAMPLE = 1e-12

# received peak (V) in the multiplier run, and the span of each bit over which its charge is taken
MULT_PEAK = 0.02
MULT_SPAN = (0.3e-9, 2.8e-9)

# held template, half the differential, V
HELD = (-0.2, -0.15, -0.1, -0.05, 0.05, 0.1, 0.15, 0.2)
POLE_HELD = 0.1

# injected differential charge, its triangle's base, and its times about the template centre
CHARGE = 4e-15
CHARGE_BASE = 40e-12
CHARGE_TIMES = (-0.25e-9, 0.0, 0.25e-9)

# reference bits after one quiet bit: peak at the port (mV), placement in delay steps
REFERENCE = ((20, 0.0), (-20, 1.0), (10, -1.0), (-10, 0.0), (20, -0.5), (-10, 0.5), (10, 1.0), (-20, -1.0))


def clock_rise(bit):
    """Mid-point of the source's rising clock edge that starts `bit`."""
    return CLOCK_DELAY + CLOCK_EDGE / 2 + bit * PERIOD


# ----------------------------------------------------------------------------------------------------
# Template: drains of the RF triodes, centre and delay step
# ----------------------------------------------------------------------------------------------------

def template_run(setting, rx_code):
    """Template centre of rx_code after the clock edge, as the link places pulses, and the delay step."""
    neighbour = rx_code - 1 if rx_code == CODES - 1 else rx_code + 1
    centres = link.template_centres(setting, (neighbour, rx_code))
    low, high = min(centres), max(centres)
    step = (centres[high] - centres[low]) / (high - low)
    if step <= 0:
        raise MeasurementError(f"the delay step at code {rx_code} is {step * 1e12:.1f} ps, not positive")
    return centres[rx_code], step


# ----------------------------------------------------------------------------------------------------
# Multiplier: G(x) over a held template, and the pole
# ----------------------------------------------------------------------------------------------------

def gain_control():
    """G is referred to half the RF source's EMF, the matched port voltage, and signed as current sunk
    from ia less that from ib; the ammeters read the current that the loads push past the multiplier."""
    lines = [".control", "set num_threads=1"]
    for index, held in enumerate(HELD):
        lines += [f"alterparam xt = {held}", "reset", "op",
                  "let drain = v(xcore.xmult.s1) - v(xcore.xmult.s2)", f'echo "drain_{index} = $&drain"',
                  "ac lin 1 2e8 2e8", "let gain = real(i(vsb) - i(vsa)) / 0.5", f'echo "gain_{index} = $&gain"']
    lines += [f"alterparam xt = {POLE_HELD}", "reset", "ac dec 40 1e8 1e11",
              "let magnitude = mag(i(vsa) - i(vsb))", "meas ac low find magnitude at=2e8",
              "let cut = low / sqrt(2)", "meas ac pole_hz when magnitude=cut fall=last",
              "let gate = mag(v(xcore.xmult.rfg))", "meas ac gate_low find gate at=2e8",
              "let gate_cut = gate_low / sqrt(2)", "meas ac gate_pole_hz when gate=gate_cut fall=last", ".endc"]
    return lines


def fit_gain(drains, gains):
    """G(x) = g1 x + g3 x^3 by least squares."""
    drains, gains = np.asarray(drains, float), np.asarray(gains, float)
    if len(drains) < 3 or np.ptp(drains) <= 0:
        raise MeasurementError("the held template did not move the drains")
    (g1, g3), *_ = np.linalg.lstsq(np.column_stack([drains, drains ** 3]), gains, rcond=None)
    return float(g1), float(g3)


def gain_run(setting):
    values = spice.run(setting, "gain", [*spice.deck_body(ROOT / "benches/model_gain.sp"), *gain_control()], minutes=5)
    try:
        drains = [values[f"drain_{index}"] for index in range(len(HELD))]
        gains = [values[f"gain_{index}"] for index in range(len(HELD))]
        pole = values["pole_hz"]
    except KeyError as missing:
        raise MeasurementError(f"the gain run printed no {missing}") from None
    return (*fit_gain(drains, gains), pole)


# ----------------------------------------------------------------------------------------------------
# Multiplier block: template in place, and the delay of the received pulse
# ----------------------------------------------------------------------------------------------------

def mult_control(bits_run):
    stop = CLOCK_DELAY + bits_run * PERIOD
    return [".control", "set num_threads=1", f"tran {TABLE_STEP:g} {stop:g} 0 {MAX_STEP:g}",
            "let current = i(vsb) - i(vsa)", "let drain = v(xcore.xmult.s1) - v(xcore.xmult.s2)",
            "linearize v(clk) current drain", "set wr_singlescale", "wrdata mult.txt v(clk) current drain", ".endc"]


def pulse_response(grid, pole, sample):
    """A monocycle of unit peak centred at 0 on `grid`, through the one pole as the model runs it."""
    pulse = correlation.gaussian_monocycle(grid, 0.0, link.PULSE_SIGMA, 1.0)
    alpha = 1 - np.exp(-2 * np.pi * pole * sample)
    filtered, state = np.empty_like(pulse), 0.0
    for index, value in enumerate(pulse):
        state += alpha * (value - state)
        filtered[index] = state
    return filtered


def fit_delay(time, drain, gain, pole, moments, peak, charges):
    """The delay of the received pulse that best fits the multiplier's charge at the given placements,
    from G(x) times the pulse after the pole, by least squares of the relative error on a 0.1 ps grid."""
    sample = time[1] - time[0]
    shape_time = np.arange(-10 * link.PULSE_SIGMA, 20 * link.PULSE_SIGMA, sample)
    shape = pulse_response(shape_time, pole, sample)
    conductance = gain[0] * drain + gain[1] * drain ** 3
    charges = np.asarray(charges, float)

    def modelled(delay):
        return np.array([np.sum(conductance * peak * np.interp(time - moment - delay, shape_time, shape, left=0, right=0)) * sample
                         for moment in moments])

    delays = np.arange(-20e-12, 20e-12, 0.1e-12)
    errors = [np.sum(((modelled(delay) - charges) / charges) ** 2) for delay in delays]
    best = int(np.argmin(errors))
    if best in (0, len(delays) - 1):
        raise MeasurementError(f"the fitted delay lies at the end of its range ({delays[best] * 1e12:.1f} ps)")
    return float(delays[best]), modelled(delays[best])


def mult_run(setting, vdd, centre, step, gain, pole):
    """The fitted delay of the received pulse, from the multiplier block and its template in a quiet bit."""
    placements = (-1.0, 0.0, 1.0)
    pulses = [(2 + index, MULT_PEAK, centre + shift * step) for index, shift in enumerate(placements)]
    write_sources(setting.folder, pulses=pulses)
    count = 2 + len(placements)
    spice.run(setting, "mult", [*spice.deck_body(ROOT / "benches/model_mult.sp"), *mult_control(count)], minutes=10)
    time, clock, current, drain = read_table(setting.folder / "mult.txt", 4)
    clocks = bits.crossings(time, clock, vdd / 2, rising=True)
    if len(clocks) < count:
        raise MeasurementError(f"{len(clocks)} rising clock edges in the multiplier run, {count} bits expected")
    charge = []
    for bit in range(count):
        inside = (time > clocks[bit] + MULT_SPAN[0]) & (time < clocks[bit] + MULT_SPAN[1])
        charge.append(np.trapezoid(current[inside], time[inside]))
    charges = np.array(charge[2:]) - charge[1]

    quiet = (time > clocks[1]) & (time < clocks[1] + PERIOD / 2)
    grid = MULT_SPAN[0] + np.arange(round((MULT_SPAN[1] - MULT_SPAN[0]) / TEMPLATE_SAMPLE)) * TEMPLATE_SAMPLE
    template = np.interp(grid, time[quiet] - clocks[1], drain[quiet])
    delay, modelled = fit_delay(grid, template, gain, pole, [centre + shift * step for shift in placements], MULT_PEAK, charges)
    return delay, charges, modelled


# ----------------------------------------------------------------------------------------------------
# Channel runs: injected charge, and the reference bits
# ----------------------------------------------------------------------------------------------------

def channel_control(bits_run):
    stop = CLOCK_DELAY + bits_run * PERIOD
    return [".control", "set num_threads=1", f"tran {TABLE_STEP:g} {stop:g} 0 {MAX_STEP:g}",
            "let drain = v(xchannel.xcore.xmult.s1) - v(xchannel.xcore.xmult.s2)",
            "linearize v(clk) v(xchannel.rst) v(xchannel.stb) v(xchannel.outp) v(xchannel.outn) drain", "set wr_singlescale",
            "wrdata channel.txt v(clk) v(xchannel.rst) v(xchannel.stb) v(xchannel.outp)-v(xchannel.outn) drain", ".endc"]


def write_sources(folder, pulses=(), charges=()):
    """rf_source.spice: monocycles (bit, peak V at the port, time after the clock edge); injection.spice:
    triangles of differential charge (bit, coulomb, time after the clock edge) sunk from ia, fed to ib."""
    points = [(0.0, 0.0)]
    span = np.arange(-link.PULSE_SPAN, link.PULSE_SPAN + link.PULSE_STEP / 2, link.PULSE_STEP)
    for bit, peak, moment in pulses:
        shape = correlation.gaussian_monocycle(span, 0.0, link.PULSE_SIGMA, 2 * peak)
        points += [(clock_rise(bit) + moment + offset, value) for offset, value in zip(span, shape)]
    rf = ["* rf_source.spice: generated by dolir/model_bench.py, received monocycles", "vrf rf_source 0 pwl("]
    rf += [f"+ {moment:.6e} {value:.6e}" for moment, value in points] + ["+ )"]
    (folder / "rf_source.spice").write_text("\n".join(rf) + "\n")

    half = CHARGE_BASE / 2
    wave = [(0.0, 0.0)]
    for bit, charge, moment in charges:
        centre = clock_rise(bit) + moment
        wave += [(centre - half, 0.0), (centre, charge / 2 / half), (centre + half, 0.0)]
    shape = " ".join(f"{moment:.6e} {value:.6e}" for moment, value in wave)
    injection = ["* injection.spice: generated by dolir/model_bench.py, charge on the integration nodes",
                 f"iinja xchannel.xcore.ia 0 pwl({shape})", f"iinjb 0 xchannel.xcore.ib pwl({shape})"]
    (folder / "injection.spice").write_text("\n".join(injection) + "\n")


def strobe_values(setting, vdd, count):
    """outp - outn at the rising strobe of bits 0..count-1, with each bit's clock, rst and stb times."""
    time, clock, reset, strobe, difference, _ = read_table(setting.folder / "channel.txt", 6)
    half = vdd / 2
    clocks = bits.crossings(time, clock, half, rising=True)
    strobes = bits.crossings(time, strobe, half, rising=True)
    openings = bits.crossings(time, reset, half, rising=False)
    if len(clocks) < count:
        raise MeasurementError(f"{len(clocks)} rising clock edges, {count} bits expected")
    rows = []
    for bit in range(count):
        later = lambda edges: edges[(edges > clocks[bit]) & (edges < clocks[bit] + PERIOD / 2)]
        strobe_edge, opening = later(strobes), later(openings)
        if not len(strobe_edge) or not len(opening):
            raise MeasurementError(f"bit {bit} has no strobe or no opening of rst")
        rows.append((clocks[bit], opening[0], strobe_edge[0], float(bits.sample(time, difference, strobe_edge[0])[0])))
    return rows


def charge_run(setting, vdd, centre):
    """Capacitance and growth from charge at three times about the centre; window, offset and residue."""
    charges = [(2 + index, CHARGE, centre + moment) for index, moment in enumerate(CHARGE_TIMES)]
    write_sources(setting.folder, charges=charges)
    count = 3 + len(CHARGE_TIMES)
    spice.run(setting, "charge", [*spice.deck_body(ROOT / "benches/model_channel.sp"), *channel_control(count)], minutes=10)
    rows = strobe_values(setting, vdd, count)
    clock, opening, strobe, quiet = rows[1]
    lags, gains = [], []
    for (bit, charge, moment), (edge, _, strobe_edge, value) in zip(charges, rows[2:]):
        response = (value - quiet) / charge
        if response <= 0:
            raise MeasurementError(f"charge in bit {bit} moved outp - outn by {value - quiet:.3g} V, not up")
        lags.append(strobe_edge - (edge + moment))
        gains.append(np.log(response))
    growth, intercept = np.polyfit(lags, gains, 1)
    residue = (rows[-1][3] - quiet) / (rows[-2][3] - quiet)

    # The template as the channel shapes it, in the quiet bit: the swing of the integration nodes
    # reaches tp and tn through the followers' gate-drain capacitance, which the multiplier run lacks.
    time, *_, drain = read_table(setting.folder / "channel.txt", 6)
    grid = MULT_SPAN[0] + np.arange(round((MULT_SPAN[1] - MULT_SPAN[0]) / TEMPLATE_SAMPLE)) * TEMPLATE_SAMPLE
    template = np.interp(clock + grid, time, drain)
    return grid, template, {"capacitance_f": float(np.exp(-intercept)), "growth_per_s": float(growth), "window_open_s": float(opening - clock),
            "strobe_s": float(strobe - clock), "offset_v": float(quiet), "az_residue": float(residue)}


def reference_run(setting, vdd, centre, step):
    """outp - outn at the strobe of each reference bit, transistors."""
    pulses = [(1 + index, peak * 1e-3, centre + shift * step) for index, (peak, shift) in enumerate(REFERENCE)]
    write_sources(setting.folder, pulses=pulses)
    count = 1 + len(REFERENCE)
    spice.run(setting, "reference", [*spice.deck_body(ROOT / "benches/model_channel.sp"), *channel_control(count)], minutes=10)
    return np.array([row[3] for row in strobe_values(setting, vdd, count)[1:]])


# ----------------------------------------------------------------------------------------------------
# Parameters and agreement
# ----------------------------------------------------------------------------------------------------

def parameters(setting, rx_code, vdd):
    centre, step = template_run(setting, rx_code)
    g1, g3, pole = gain_run(setting)
    delay, charges, modelled = mult_run(setting, vdd, centre, step, (g1, g3), pole)
    print(f"multiplier charge at -1, 0, +1 steps: transistors {np.round(charges * 1e15, 3)} fC, "
          f"fit {np.round(modelled * 1e15, 3)} fC, delay {delay * 1e12:.1f} ps")
    grid, template, integration = charge_run(setting, vdd, centre)
    return model.ModelParameters(
        sample_s=TEMPLATE_SAMPLE, g1_s_per_v=g1, g3_s_per_v3=g3, pole_hz=pole, delay_s=delay, comp_offset_v=0.0,
        noise_v=0.0, step_s=step, reference_code=rx_code, template_start_s=float(grid[0]), centre_s=centre,
        template=template, **integration)


def model_correlation(params, rx_code, step, folder):
    _, samples = model.span(params)
    received = np.zeros((1 + len(REFERENCE), samples))
    for index, (peak, shift) in enumerate(REFERENCE):
        received[1 + index] = model.monocycle_train(params, [np.sign(peak)], abs(peak) * 1e-3, shift * step, rx_code)[0]
    result = model.run(params, received, noise=np.zeros(len(received)), code=rx_code, warmup=1, folder=folder)
    return np.asarray(result.corr_v)[1:]


def agreement(model_values, transistor_values):
    """Worst error of the model against the transistors, in % of each transistor value."""
    model_values, transistor_values = np.asarray(model_values, float), np.asarray(transistor_values, float)
    if model_values.shape != transistor_values.shape or not len(model_values):
        raise MeasurementError(f"{model_values.size} model values against {transistor_values.size} transistor values")
    if np.any(transistor_values == 0):
        raise MeasurementError("a transistor value is zero, so its error can't be expressed in %")
    return float(np.max(np.abs(model_values - transistor_values) / np.abs(transistor_values)) * 100)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--corner", default="typ")
    parser.add_argument("--dir", type=Path)
    parser.add_argument("--params", type=Path, help="also write the parameters to this file")
    args = parser.parse_args(argv)

    try:
        setting = spice.setting(args.corner, args.dir or ROOT / "build/model_bench" / args.corner, {"rx_code": None})
        vdd, rx_code = float(setting.params["vdd"]), int(float(setting.params["rx_code"]))
        params = parameters(setting, rx_code, vdd)
        model.write_parameters(params, setting.folder / "model.params",
                               f"# model.params: generated by python3 -m dolir.model_bench at {setting.corner}")
        if args.params:
            model.write_parameters(params, args.params, f"# {args.params.name}: generated by python3 -m dolir.model_bench "
                                                        f"at {setting.corner}, schematic unless run under signoff")
        transistors = reference_run(setting, vdd, params.centre_s, params.step_s)
        modelled = model_correlation(params, rx_code, params.step_s, setting.folder / "model")
        error = agreement(modelled, transistors)
    except (MeasurementError, OSError, KeyError, ValueError) as failure:
        print(f"error: {failure}", file=sys.stderr)
        return 1

    print(f"corner {setting.corner}: rx_code {rx_code}, centre {params.centre_s * 1e9:.4f} ns, step {params.step_s * 1e12:.2f} ps")
    print(f"g1 {params.g1_s_per_v * 1e3:.3f} mS/V, g3 {params.g3_s_per_v3 * 1e3:.3f} mS/V^3, pole {params.pole_hz / 1e9:.2f} GHz")
    print(f"capacitance {params.capacitance_f * 1e15:.1f} fF, growth {params.growth_per_s / 1e9:.3f} /ns, window "
          f"{params.window_open_s * 1e9:.3f} to {params.strobe_s * 1e9:.3f} ns, offset {params.offset_v * 1e3:.3f} mV, "
          f"residue {params.az_residue:.2e}")
    print(f"{'peak mV':>8} {'steps':>6} {'transistors mV':>15} {'model mV':>9} {'error %':>8}")
    for (peak, shift), measured, modelled_value in zip(REFERENCE, transistors, modelled):
        print(f"{peak:>8} {shift:>6.2f} {measured * 1e3:>15.3f} {modelled_value * 1e3:>9.3f} "
              f"{abs(modelled_value - measured) / abs(measured) * 100:>8.2f}")
    print(f"cpu time {setting.cpu_seconds:.0f} s")
    print(f"corr_error_pct = {error:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
