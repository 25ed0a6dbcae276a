# ----------------------------------------------------------------------------------------------------
# model_bench.py: model parameters from block runs, model against transistors
# ----------------------------------------------------------------------------------------------------
"""Model bench of the dolir channel.

Block runs at the corner give the model's parameters: quiet bits of model_mult at rx_code, its
neighbour and a check code (template centres and delay step), model_gain (the multiplier's G(x) over a
held template, and its pole), model_mult with received pulses of both signs (the delay of the received
pulse to the multiplication, fitted to the odd part of the multiplier's charge at three placements),
and model_channel with charge injected on the integration nodes (capacitance, growth and window,
offset and az residue, and the template at the triode drains in a quiet bit). The same channel run
then takes received monocycles of +/-10 and +/-20 mV within one delay step of the centre at rx_code,
and three more at the check code on rx_code's other side, where the model places the template by its
straight bank. The model runs the same bits at the same codes. Prints corr_error_pct, the worst error
of the model's outp - outn at the strobe.

Each transient lets the channel settle from its operating point for SETTLE bits before the bits that
it measures, and every measured bit carries the same grid of source points about the template, so
that the quiet bits whose templates the model takes step as the bits with pulses do. At the 20 ps
maximum step the worst error lies within 0.8 points of its value at 10 and 5 ps, between which it
moves by 0.1 to 0.2 points (design runs at slow_cold and fast_cold).
"""
import argparse
import itertools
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
TABLE_STEP = 1e-12
MAX_STEP = 20e-12

# the model's template grid, and the grid on which a template's centre is found, s
TEMPLATE_SAMPLE = 1e-12
CENTRE_STEP = 0.1e-12

# received peak (V) in the multiplier run, and the span of each bit over which its charge is taken
MULT_PEAK = 0.02
MULT_SPAN = (0.3e-9, 2.8e-9)

# held template, half the differential, V
HELD = (-0.2, -0.15, -0.1, -0.05, 0.05, 0.1, 0.15, 0.2)
POLE_HELD = 0.1

# bits that each run lets pass before the bits that it measures. From its operating point the channel
# settles over about five bits: at slow_cold the template grows by 3.6 % and the response to charge falls
# by 7 % from the second bit to the tenth, and both move by under 0.3 % after the sixth.
SETTLE = 5

# maximum step of the first placement run, which only finds where each template lies within a few ps
ROUGH_STEP = 50e-12

# injected differential charge, its triangle's base, and its times about the template centre. The
# multiplier's charge arrives within about 0.1 ns of the centre, and the response to charge is not one
# exponential over the window, so C and the growth are taken there (channel_run).
CHARGE = 4e-15
CHARGE_BASE = 40e-12
CHARGE_TIMES = (-0.1e-9, 0.0, 0.1e-9)

# reference bits at rx_code, then at the check code: peak at the port (mV), placement in delay steps.
# The check bits lie from one step early to the centre, about the correlation's peak (the received
# pulse meets the template some 10 ps late, through the multiplier's pole), where a template placed
# 1 ps off moves a bit by at most about 2 %, against about 7 % one step late.
REFERENCE = ((20, 0.0), (-20, 1.0), (10, -1.0), (-10, 0.0), (20, -0.5), (-10, 0.5), (10, 1.0), (-20, -1.0))
CHECK = ((-20, 0.0), (10, -0.5), (-10, -1.0))

# A code changes this long after the rising edge of the bit before, while the clock is high and the
# bank node low, so a capacitor switched in or out carries no charge.
CODE_CHANGE = 5e-9


def grid_reach(step):
    """Half the span about rx_code's template centre on which every measured bit carries the grid: the
    reference bits reach two delay steps early (at the check code), and each pulse PULSE_SPAN about
    its centre."""
    return 2 * step + link.PULSE_SPAN


def clock_rise(bit):
    """Mid-point of the source's rising clock edge that starts `bit`."""
    return CLOCK_DELAY + CLOCK_EDGE / 2 + bit * PERIOD


# ----------------------------------------------------------------------------------------------------
# Template: drains of the RF triodes in quiet bits, centre and delay step
# ----------------------------------------------------------------------------------------------------

def bank_codes(rx_code):
    """rx_code's neighbour, which sets the delay step with it, and the check code on the other side of
    rx_code (two codes in from a bank end)."""
    neighbour = rx_code - 1 if rx_code == CODES - 1 else rx_code + 1
    check = 2 * rx_code - neighbour
    return neighbour, check if check in range(CODES) else 2 * neighbour - rx_code


def template_run(setting, vdd, rx_code, others=()):
    """Template centre after the clock edge of rx_code, its neighbour and `others`, from one quiet bit
    of the multiplier block at each code after SETTLE bits, and the delay step.

    The centre is where a received monocycle correlates best with the template at the drains of the
    RF triodes. A short run at ROUGH_STEP first finds where each template lies; each code's bit then
    carries the grid of write_sources about that place, as every measured bit of the bench does. The
    bits are placed about the templates of these runs rather than the template bench's, which steps at
    2 ps: tgen's template moves by a few ps with the time step (design note 5.17).
    """
    neighbour, _ = bank_codes(rx_code)
    codes = [rx_code, neighbour, *(code for code in others if code not in (rx_code, neighbour))]

    def centres_and_step(table, warmup, max_step, grids=()):
        write_sources(setting.folder, vdd, [rx_code] * warmup + codes, grids=grids)
        spice.run(setting, table, [*spice.deck_body(ROOT / "benches/model_mult.sp"),
                                   *mult_control(warmup + len(codes), table, max_step)], minutes=10)
        grid, rows = mult_bits(setting, vdd, table, warmup + len(codes))
        found = {code: correlation.centre(grid, template, link.PULSE_SIGMA, CENTRE_STEP) for code, (_, template) in zip(codes, rows[warmup:])}
        step = (found[neighbour] - found[rx_code]) / (neighbour - rx_code)
        if step <= 0:
            raise MeasurementError(f"the delay step at code {rx_code} is {step * 1e12:.1f} ps, not positive")
        return found, step

    # first where each template lies, then each code's template on its grid about that place
    rough, step = centres_and_step("rough", 1, ROUGH_STEP)
    reach = grid_reach(step)
    return centres_and_step("placement", SETTLE, None, [(SETTLE + index, rough[code] - reach, rough[code] + reach)
                                                  for index, code in enumerate(codes)])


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

def stop_time(bits_run):
    """End of a run, a quarter period into its last bit: past the strobe and the template at every corner."""
    return CLOCK_DELAY + (bits_run - 1) * PERIOD + PERIOD / 4


def mult_control(bits_run, table="mult", max_step=None):
    return [".control", "set num_threads=1", f"tran {TABLE_STEP:g} {stop_time(bits_run):g} 0 {max_step or MAX_STEP:g}",
            "let current = i(vsb) - i(vsa)", "let drain = v(xcore.xmult.s1) - v(xcore.xmult.s2)",
            "linearize v(clk) current drain", "set wr_singlescale", f"wrdata {table}.txt v(clk) current drain", ".endc"]


def template_grid():
    """Times after the clock edge of the model's template samples."""
    return MULT_SPAN[0] + np.arange(round((MULT_SPAN[1] - MULT_SPAN[0]) / TEMPLATE_SAMPLE)) * TEMPLATE_SAMPLE


def mult_bits(setting, vdd, table, count):
    """The template grid, and for each of `count` bits of a multiplier run the charge of its output
    current over MULT_SPAN and its drain template on the grid."""
    time, clock, current, drain = read_table(setting.folder / f"{table}.txt", 4)
    clocks = bits.crossings(time, clock, vdd / 2, rising=True)
    if len(clocks) < count:
        raise MeasurementError(f"{len(clocks)} rising clock edges in {table}.txt, {count} bits expected")
    grid, rows = template_grid(), []
    for edge in clocks[:count]:
        inside = (time > edge + MULT_SPAN[0]) & (time < edge + MULT_SPAN[1])
        rows.append((float(np.trapezoid(current[inside], time[inside])), np.interp(edge + grid, time, drain)))
    return grid, rows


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


def mult_run(setting, vdd, rx_code, centre, step, gain, pole):
    """The fitted delay of the received pulse, from the multiplier block and its template in a quiet bit.

    Each placement takes a positive and a negative pulse, and the delay is fitted to the odd part of the
    charge, half their difference: the model is linear in the received pulse, and the even part, the
    same for either sign and 1 to 5 % of the charge one step late, would pull the fit.
    """
    placements = (-1.0, 0.0, 1.0)
    signs = (1, -1)
    moments = [centre + shift * step for shift in placements]
    pulses = [(SETTLE + 1 + index, sign * MULT_PEAK, moment)
              for index, (sign, moment) in enumerate(itertools.product(signs, moments))]
    count = SETTLE + 1 + len(pulses)
    reach = grid_reach(step)
    write_sources(setting.folder, vdd, [rx_code] * count, pulses=pulses,
                  grids=[(bit, centre - reach, centre + reach) for bit in range(SETTLE, count)])
    spice.run(setting, "mult", [*spice.deck_body(ROOT / "benches/model_mult.sp"), *mult_control(count)], minutes=10)
    grid, rows = mult_bits(setting, vdd, "mult", count)
    quiet_charge, template = rows[SETTLE]
    signed = np.array([charge for charge, _ in rows[SETTLE + 1:]]).reshape(len(signs), len(placements)) - quiet_charge
    charges, even = (signed[0] - signed[1]) / 2, (signed[0] + signed[1]) / 2
    delay, modelled = fit_delay(grid, template, gain, pole, moments, MULT_PEAK, charges)
    return delay, charges, even, modelled


# ----------------------------------------------------------------------------------------------------
# Channel run: injected charge, then the reference bits
# ----------------------------------------------------------------------------------------------------

def channel_control(bits_run):
    return [".control", "set num_threads=1", f"tran {TABLE_STEP:g} {stop_time(bits_run):g} 0 {MAX_STEP:g}",
            "let drain = v(xchannel.xcore.xmult.s1) - v(xchannel.xcore.xmult.s2)",
            "linearize v(clk) v(xchannel.rst) v(xchannel.stb) v(xchannel.outp) v(xchannel.outn) drain", "set wr_singlescale",
            "wrdata channel.txt v(clk) v(xchannel.rst) v(xchannel.stb) v(xchannel.outp)-v(xchannel.outn) drain", ".endc"]


def write_sources(folder, vdd, codes, pulses=(), charges=(), grids=()):
    """code_source.spice: the code of each bit; rf_source.spice: monocycles (bit, peak V at the port, time
    after the clock edge), each on points PULSE_STEP apart about its centre and on those of its bit's
    grid (bit, first and last time after the clock edge); injection.spice: triangles of differential
    charge (bit, coulomb, time after the clock edge) sunk from ia, fed to ib.

    ngspice steps to every point of a source. Every bit that a run measures carries the same grid about
    the template, so a quiet bit whose template is taken meets the same time steps there as a bit with a
    pulse: with only the maximum step in a quiet bit, tgen's template comes a few ps later (design note
    5.17) than in a bit where the pulse's points set the steps, and the model would meet the pulse with
    a template placed otherwise than the transistors do."""
    sources = ["* code_source.spice: generated by dolir/model_bench.py, the code of each bit"]
    for place in range(3):
        levels = [vdd * (1 - ((code >> place) & 1)) for code in codes]
        points = [(0.0, levels[0])]
        for bit in range(1, len(codes)):
            if levels[bit] != levels[bit - 1]:
                change = clock_rise(bit - 1) + CODE_CHANGE
                points += [(change, levels[bit - 1]), (change + CLOCK_EDGE, levels[bit])]
        sources.append(f"vcode{place} code{place}_n 0 pwl(" + " ".join(f"{moment:.6e} {value:g}" for moment, value in points) + ")")
    (folder / "code_source.spice").write_text("\n".join(sources) + "\n")

    span = np.arange(-link.PULSE_SPAN, link.PULSE_SPAN + link.PULSE_STEP / 2, link.PULSE_STEP)
    moments = [[moment + span for bit_of, _, moment in pulses if bit_of == bit] for bit in range(len(codes))]
    for bit, first, last in grids:
        moments[bit].append(np.arange(first, last + link.PULSE_STEP / 2, link.PULSE_STEP))
    points = [(0.0, 0.0)]
    for bit, spans in enumerate(moments):
        if not spans:
            continue
        times = np.unique(np.round(np.concatenate(spans), 16))
        times = times[np.concatenate([[True], np.diff(times) > 0.05e-12])]
        values = sum((correlation.gaussian_monocycle(times, moment, link.PULSE_SIGMA, 2 * peak)
                      for bit_of, peak, moment in pulses if bit_of == bit), np.zeros(len(times)))
        points += [(clock_rise(bit) + moment, value) for moment, value in zip(times, values)]
    rf = ["* rf_source.spice: generated by dolir/model_bench.py, received monocycles", "vrf rf_source 0 pwl("]
    rf += [f"+ {moment:.9e} {value:.6e}" for moment, value in points] + ["+ )"]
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


def strobe_values(table, vdd, count):
    """outp - outn at the rising strobe of bits 0..count-1, with each bit's clock, rst and stb times, from
    the columns of channel.txt."""
    time, clock, reset, strobe, difference, _ = table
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


def channel_run(setting, vdd, rx_code, centre, step, pulses=()):
    """Capacitance and growth from charge about the template centre; window, offset and residue; then
    outp - outn at the strobe of each received pulse (code, peak V at the port, time after the clock
    edge), on transistors.

    SETTLE bits, a quiet bit and the charge bits run at rx_code. The bit after the last charge is
    quiet, for the residue, and the pulses follow. C is set by the response to the charge at the
    centre, and the growth by the charges 0.1 ns either side, where the multiplier's charge arrives:
    over the whole window the response is not one exponential of the time to the strobe (at fast_cold
    it rises over the first 0.2 ns after the window opens, and at slow_cold its logarithm bends).
    """
    charges = [(SETTLE + 1 + index, CHARGE, centre + moment) for index, moment in enumerate(CHARGE_TIMES)]
    first = SETTLE + 2 + len(CHARGE_TIMES)
    received = [(first + index, peak, moment) for index, (_, peak, moment) in enumerate(pulses)]
    codes = [rx_code] * first + [code for code, _, _ in pulses]
    reach = grid_reach(step)
    write_sources(setting.folder, vdd, codes, pulses=received, charges=charges,
                  grids=[(bit, centre - reach, centre + reach) for bit in range(SETTLE, len(codes))])
    spice.run(setting, "channel", [*spice.deck_body(ROOT / "benches/model_channel.sp"), *channel_control(len(codes))], minutes=25)
    table = read_table(setting.folder / "channel.txt", 6)
    rows = strobe_values(table, vdd, len(codes))
    clock, opening, strobe, quiet = rows[SETTLE]
    lags, gains = [], []
    for (bit, charge, moment), (edge, _, strobe_edge, value) in zip(charges, rows[SETTLE + 1:]):
        response = (value - quiet) / charge
        if response <= 0:
            raise MeasurementError(f"charge in bit {bit} moved outp - outn by {value - quiet:.3g} V, not up")
        lags.append(strobe_edge - (edge + moment))
        gains.append(np.log(response))
    growth = (gains[0] - gains[-1]) / (lags[0] - lags[-1])
    intercept = gains[len(gains) // 2] - growth * lags[len(lags) // 2]
    residue = (rows[first - 1][3] - quiet) / (rows[first - 2][3] - quiet)

    # The template as the channel shapes it, in the quiet bit: the swing of the integration nodes
    # reaches tp and tn through the followers' gate-drain capacitance, which the multiplier run lacks.
    time, *_, drain = table
    grid = template_grid()
    template = np.interp(clock + grid, time, drain)
    integration = {"capacitance_f": float(np.exp(-intercept)), "growth_per_s": float(growth), "window_open_s": float(opening - clock),
                   "strobe_s": float(strobe - clock), "offset_v": float(quiet), "az_residue": float(residue)}
    return grid, template, integration, np.array([row[3] for row in rows[first:]])


# ----------------------------------------------------------------------------------------------------
# Parameters and agreement
# ----------------------------------------------------------------------------------------------------

def parameters(setting, rx_code, vdd, references=()):
    """The model's parameters from block runs at the corner, the template centre of each code run, and
    outp - outn at the strobe of each reference bit (code, peak V at the port, placement in delay steps
    about the centre that the model's straight bank gives that code)."""
    centres, step = template_run(setting, vdd, rx_code, [code for code, _, _ in references])
    centre = centres[rx_code]
    g1, g3, pole = gain_run(setting)
    delay, charges, even, modelled = mult_run(setting, vdd, rx_code, centre, step, (g1, g3), pole)
    print(f"multiplier charge at -1, 0, +1 steps, odd part: transistors {np.round(charges * 1e15, 3)} fC, "
          f"fit {np.round(modelled * 1e15, 3)} fC, delay {delay * 1e12:.1f} ps; even part {np.round(even * 1e15, 3)} fC")
    pulses = [(code, peak, centre + (code - rx_code + shift) * step) for code, peak, shift in references]
    grid, template, integration, values = channel_run(setting, vdd, rx_code, centre, step, pulses)
    params = model.ModelParameters(
        sample_s=TEMPLATE_SAMPLE, g1_s_per_v=g1, g3_s_per_v3=g3, pole_hz=pole, delay_s=delay, comp_offset_v=0.0,
        noise_v=0.0, step_s=step, reference_code=rx_code, template_start_s=float(grid[0]), centre_s=centre,
        template=template, **integration)
    return params, centres, values


def model_correlation(params, references, folder):
    """corr_v of the model for each reference bit, after one silent bit, each at its own code."""
    _, samples = model.span(params)
    received = np.zeros((1 + len(references), samples))
    for index, (code, peak, shift) in enumerate(references):
        received[1 + index] = model.monocycle_train(params, [np.sign(peak)], abs(peak), shift * params.step_s, code)[0]
    codes = [params.reference_code, *(code for code, _, _ in references)]
    result = model.run(params, received, noise=np.zeros(len(received)), code=codes, warmup=1, folder=folder)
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
        _, check = bank_codes(rx_code)
        references = [(rx_code, peak * 1e-3, shift) for peak, shift in REFERENCE] + [(check, peak * 1e-3, shift) for peak, shift in CHECK]
        params, centres, transistors = parameters(setting, rx_code, vdd, references)
        model.write_parameters(params, setting.folder / "model.params",
                               f"# model.params: generated by python3 -m dolir.model_bench at {setting.corner}")
        if args.params:
            model.write_parameters(params, args.params, f"# {args.params.name}: generated by python3 -m dolir.model_bench "
                                                        f"at {setting.corner}, schematic unless run under signoff")
        modelled = model_correlation(params, references, setting.folder / "model")
        error = agreement(modelled, transistors)
    except (MeasurementError, OSError, KeyError, ValueError) as failure:
        print(f"error: {failure}", file=sys.stderr)
        return 1

    straight = params.centre_s + (check - rx_code) * params.step_s
    print(f"corner {setting.corner}: rx_code {rx_code}, centre {params.centre_s * 1e9:.4f} ns, step {params.step_s * 1e12:.2f} ps; "
          f"check code {check}: centre {centres[check] * 1e9:.4f} ns, {straight * 1e9:.4f} ns on the straight bank")
    print(f"g1 {params.g1_s_per_v * 1e3:.3f} mS/V, g3 {params.g3_s_per_v3 * 1e3:.3f} mS/V^3, pole {params.pole_hz / 1e9:.2f} GHz")
    print(f"capacitance {params.capacitance_f * 1e15:.1f} fF, growth {params.growth_per_s / 1e9:.3f} /ns, window "
          f"{params.window_open_s * 1e9:.3f} to {params.strobe_s * 1e9:.3f} ns, offset {params.offset_v * 1e3:.3f} mV, "
          f"residue {params.az_residue:.2e}")
    print(f"{'code':>4} {'peak mV':>8} {'steps':>6} {'transistors mV':>15} {'model mV':>9} {'error %':>8}")
    for (code, peak, shift), measured, modelled_value in zip(references, transistors, modelled):
        print(f"{code:>4} {peak * 1e3:>8.0f} {shift:>6.2f} {measured * 1e3:>15.3f} {modelled_value * 1e3:>9.3f} "
              f"{abs(modelled_value - measured) / abs(measured) * 100:>8.2f}")
    print(f"cpu time {setting.cpu_seconds:.0f} s")
    print(f"corr_error_pct = {error:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
