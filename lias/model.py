"""Behavioural model bench"""

import argparse
import contextlib
import math
import os
import re
import sys
from pathlib import Path

import numpy as np
from scipy import optimize

from . import benches, kit, measure

SOURCE = kit.ROOT / "model" / "lias.va"
OSDI = kit.BUILD / "model" / "lias.osdi"
TOP = kit.ROOT / "cells" / "lias.spice"
BENCHES = kit.ROOT / "tb"

# Conditions of the model decks
REFERENCE = 0.9
STEP_TIME = 4e-6
PASS_DRAIN = 1.2
PASS_DRAINS = np.arange(0.8, 1.5 + 1e-9, 0.1)
# The sweep stops 40 mV above VREF, past the lift's start, because the fit leaves out every point
# above that start, and ngspice needs many gmin steps for each point where the lift and sink conduct.
SWEEP_INN = np.arange(0.25, 0.94 + 1e-9, 0.01)
SOURCE_GATES = np.arange(0.5, 1.5 + 1e-9, 0.2)
SINK_SOURCE_GATE = 0.9

# Amplifier sweeps that the fit leaves out, below a pass current and below a gate voltage
LIGHTEST = 10e-6
GATE_FLOOR = 0.3

# Departure of the gate current from the amplifier's line that marks the lift, and the span
# of FB below that point that the amplifier fit also leaves out
LIFT_DEPARTURE = 0.1e-6
LIFT_MARGIN = 0.01

# Full load, at which the fit reports the grown bias
FULL_LOAD = 2e-3

# Load step windows, as tb/loadstep.sp measures them
BEFORE = (12e-6, 14e-6)
HEAVY = (14e-6, 30e-6)
HEAVY_END = (28e-6, 30e-6)
RELEASED = (30e-6, 46e-6)

BOLTZMANN_OVER_CHARGE = 8.617333262e-5


class Context:
    """The corner, models, cells and folder of one run, from signoff or from the command line."""

    def __init__(self, corner=None):
        if "SIGNOFF_NETLIST" in os.environ:
            self.corner = os.environ["SIGNOFF_CORNER"]
            self.header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
            self.cells = [Path(os.environ["SIGNOFF_NETLIST"]), TOP]
            self.folder = Path(os.environ["SIGNOFF_DIR"]) / "model_bench"
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.temp = float(os.environ["SIGNOFF_TEMP"])
            self.dvth = float(os.environ["SIGNOFF_DOSE_DVTH"])
            self.mu = float(os.environ["SIGNOFF_DOSE_MU"])
        else:
            self.corner = corner or os.environ.get("LIAS_CORNER", "tt")
            values = kit.CORNERS[self.corner]
            self.header = kit.corner_header(self.corner) + kit.corner_parameters(self.corner)
            self.cells = [kit.ROOT / "cells" / f"{name}.spice" for name in kit.CELLS] + [TOP]
            self.folder = kit.BUILD / "model" / self.corner
            self.vdd, self.temp = float(values["vdd"]), float(values["temp"])
            self.dvth, self.mu = float(values["dose_dvth"]), float(values["dose_mu"])


def expand(deck_path):
    """Return a bench's text with its environment include written out."""
    deck_path = Path(deck_path)

    def inline(match):
        return "\n".join((deck_path.parent / match[1]).read_text().split("\n")[1:])

    return re.sub(r"(?m)^\.include\s+(environment\.spice)\s*$", inline, deck_path.read_text())


def with_write(text, raw, vectors):
    """Return a deck's text with its transient written to a raw file."""
    text, count = re.subn(r"(?m)^(tran .*)$", lambda match: f"{match[1]}\nwrite {raw} {' '.join(vectors)}", text, count=1)
    if count != 1:
        raise RuntimeError("the deck has no tran line")
    return text


def transistors(context, name, text):
    """Run a deck on the transistors through the dose step, in a folder of its own, and return (log, folder)."""
    folder = context.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("*.raw"):
        stale.unlink()
    source = folder / "source.sp"
    source.write_text(text)
    print(f"model: running {name} on the transistors at {context.corner}", file=sys.stderr)
    # Keep the dose step's counts off stdout, where signoff reads figures
    with contextlib.redirect_stdout(sys.stderr):
        deck, expected = benches.compose(source, context.header, context.cells, folder, context.dvth, context.mu)
    return benches.run(deck, expected), folder


# Fitting

def softplus(value):
    return np.logaddexp(0.0, value)


def ramp(value, threshold, scale, knee):
    """Detector shape of the model: zero below threshold, rising with a rounded knee, saturating."""
    return np.tanh(knee * softplus((value - threshold) / knee) / scale)


def logistic(value):
    return 0.5 * (1 + np.tanh(value / 2))


def first_below(x, y, level):
    """Return x where y first falls through level, interpolated."""
    index = np.flatnonzero((y[:-1] >= level) & (y[1:] < level))
    if index.size == 0:
        raise RuntimeError(f"the response never falls through {level:.4g}")
    k = index[0]
    return float(x[k] + (level - y[k]) / (y[k + 1] - y[k]) * (x[k + 1] - x[k]))


def pass_currents(device, source_gate, source_drain, temp):
    """Return the pass device's current and its saturated current, as the model's EKV expression."""
    thermal = BOLTZMANN_OVER_CHARGE * (temp + 273.15)
    slope = device["pass_slope"]
    threshold = device["pass_threshold"] - device["pass_dibl"] * source_drain
    forward = softplus((source_gate - threshold) / (2 * slope * thermal))
    reverse = softplus((source_gate - threshold - slope * source_drain) / (2 * slope * thermal))
    degradation = 1 + device["pass_degradation"] * forward
    specific = device["pass_specific_current"]
    return specific * (forward ** 2 - reverse ** 2) / degradation, specific * forward ** 2 / degradation


def growth(parameters, saturated):
    """Return the load-adaptive bias as a multiple of the light-load bias."""
    return 1 + parameters["adaptive_growth"] * np.tanh(saturated / parameters["adaptive_span"])


def transconductance_at(parameters, saturated):
    """Return the amplifier's transconductance at a saturated pass current."""
    share = growth(parameters, saturated)
    return parameters["transconductance"] * share / (1 + parameters["input_widening"] * (share - 1))


def clamp_current(parameters, source_gate):
    return parameters["clamp_current"] * logistic((parameters["clamp_voltage"] - source_gate) / parameters["clamp_width"])


def sink_current(parameters, error, saturated, gate):
    """Return the current that the amplifier sinks from the gate, less its clamp, as the model's static equations.

    The rails' softening is left out, since the sweeps keep the gate clear of both rails.
    """
    share = growth(parameters, saturated)
    drive = transconductance_at(parameters, saturated) * (error + parameters["offset"])
    sink, source = share * parameters["sink_current"], share * parameters["source_current"]
    amplifier = np.where(drive > 0, sink * np.tanh(drive / sink), source * np.tanh(drive / source))
    modulation = 0.01 * softplus((1 + parameters["boost_slope"] * (gate - parameters["gate_rest"])) / 0.01)
    boost = modulation * (
        parameters["small_boost_current"] * ramp(error, parameters["small_boost_threshold"],
                                                 parameters["small_boost_scale"], parameters["small_boost_knee"])
        + parameters["large_boost_current"] * ramp(error, parameters["large_boost_threshold"],
                                                   parameters["large_boost_scale"], parameters["large_boost_knee"]))
    conductance = parameters["output_conductance"] * share * (gate - parameters["gate_rest"])
    return amplifier + boost + conductance


def fit_gain(folder, log):
    """Fit gain, poles, supply share and the light-load operating point from the gain deck."""
    found = kit.values(log)
    plot = measure.read_raw(folder / "model_gain.raw")
    frequency = measure.scale(plot)
    gain = measure.vector(plot, "gate") / measure.vector(plot, "test")
    magnitude = np.abs(gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    low = float(magnitude[0])
    supply = measure.read_raw(folder / "model_supply.raw")
    share = measure.vector(supply, "gate") / measure.vector(supply, "vin")
    return {
        "offset_mv": found["offset_mv"], "gate_rest": found["gate_rest"], "pass_current": found["pass_current_ma"] * 1e-3,
        "a0": low,
        "p1_hz": math.exp(first_below(np.log(frequency), np.log(magnitude), math.log(low / math.sqrt(2)))),
        "p2_hz": math.exp(first_below(np.log(frequency), phase, -135.0)),
        "supply_share": float(np.real(share[0])),
    }


def fit_clamp(plot):
    """Fit the clamp's current, its source-gate voltage and its width to the clamp sweep over a straight baseline."""
    source_gate = np.asarray(measure.scale(plot), float)
    sink = np.asarray(measure.vector(plot, "i(vgate)"), float)
    steepest = int(np.argmax(-np.gradient(sink, source_gate)))
    height = float(np.max(sink) - np.min(sink))

    def residual(values):
        base, slope, current, voltage, width = values
        model = base + slope * (source_gate - voltage) + current * logistic((voltage - source_gate) / width)
        return (model - sink) / height

    values = optimize.least_squares(residual, [float(sink[-1]), 0.0, height, float(source_gate[steepest]), 0.005],
                                    bounds=([-height, -1e-3, 0, 0, 5e-4], [height, 1e-3, 2 * height, 2, 0.1])).x
    _, _, current, voltage, width = values
    return ({"clamp_current": current, "clamp_voltage": voltage, "clamp_width": width},
            {"clamp_fit_error_ua": 1e6 * height * float(np.max(np.abs(residual(values))))})


# Amplifier parameters in the order of the fit, with their lower and upper bounds
# The source current is not among them, since the lift hides it (see fit_amplifier).
AMPLIFIER_BOUNDS = {
    "transconductance": (1e-7, 1e-3), "sink_current": (1e-8, 1e-4),
    "offset": (-0.05, 0.05), "adaptive_growth": (0, 20), "adaptive_span": (1e-5, 0.1), "input_widening": (0, 2),
    "small_boost_current": (0, 1e-4), "small_boost_threshold": (-0.1, 0.3), "small_boost_scale": (1e-3, 0.5),
    "small_boost_knee": (1e-4, 0.05), "large_boost_current": (0, 1e-3), "large_boost_threshold": (0, 0.6),
    "large_boost_scale": (1e-3, 1), "large_boost_knee": (1e-4, 0.05), "boost_slope": (-1, 5),
}


def fit_amplifier(plot, device, clamp, gain, vdd, temp, ceiling):
    """Fit the amplifier's transfer, its adaptive bias and its boost to the nested drive sweeps.

    Each sweep runs INN across SWEEP_INN at one source-gate voltage of SOURCE_GATES. Sweeps whose pass
    current is under LIGHTEST, whose gate lies under GATE_FLOOR or whose clamp conducts are left out,
    and so are the points with INN more than ceiling above VREF, where the gate lift conducts.
    The output conductance follows from the transconductance and the gain deck's DC gain.
    """
    inn = np.asarray(measure.scale(plot), float)
    sink = np.asarray(measure.vector(plot, "i(vgate)"), float)
    if inn.size != SOURCE_GATES.size * SWEEP_INN.size:
        raise RuntimeError("the amplifier sweeps have an unexpected size")
    error = (REFERENCE - inn).reshape(SOURCE_GATES.size, SWEEP_INN.size)
    sink = sink.reshape(error.shape)

    # Pick the sweeps clear of the clamp and the rails
    _, saturated = pass_currents(device, SOURCE_GATES, vdd - PASS_DRAIN, temp)
    gate = vdd - SOURCE_GATES
    keep = (saturated > LIGHTEST) & (gate > GATE_FLOOR) & (clamp_current(clamp, SOURCE_GATES) < 1e-3 * clamp["clamp_current"])
    if keep.sum() < 3:
        raise RuntimeError("fewer than three amplifier sweeps lie clear of the clamp and the rails")
    print(f"model: fitting the amplifier to {keep.sum()} sweeps, source-gate {SOURCE_GATES[keep][0]:.2f} to "
          f"{SOURCE_GATES[keep][-1]:.2f} V", file=sys.stderr)
    error, sink = error[keep], sink[keep] - clamp_current(clamp, SOURCE_GATES[keep])[:, None]
    saturated = np.repeat(saturated[keep][:, None], SWEEP_INN.size, axis=1)
    gate = np.repeat(gate[keep][:, None], SWEEP_INN.size, axis=1)

    # Leave out the lift
    below = error >= -ceiling - 1e-9
    if np.count_nonzero(below[0] & (error[0] < 0)) < 1:
        raise RuntimeError(f"no drive point lies between VREF and {ceiling * 1e3:.1f} mV above it")

    # Estimate the start from the lightest and the heaviest sweep
    # A pair in weak inversion saturates near its transconductance times 2 n UT, about 80 mV.
    lightest, heaviest = sink[0], sink[-1]
    near = np.abs(error[0]) <= 0.01
    transconductance = float(np.polyfit(error[0][near], lightest[near], 1)[0])
    source = max(0.08 * transconductance, 1e-8)
    middle = float(np.interp(0.18, error[0][::-1], lightest[::-1]))
    full = float(np.max(lightest))
    heavy_gain = float(np.polyfit(error[-1][near], heaviest[near], 1)[0])
    start = {
        "transconductance": transconductance, "sink_current": source, "offset": 0.0,
        "adaptive_growth": max(heavy_gain / transconductance - 1, 0.1),
        "adaptive_span": 5e-3, "input_widening": 0.1, "small_boost_current": max(middle - source, 0.1 * source),
        "small_boost_threshold": 0.03, "small_boost_scale": 0.05, "small_boost_knee": 0.005,
        "large_boost_current": max(full - middle, source), "large_boost_threshold": 0.2, "large_boost_scale": 0.1,
        "large_boost_knee": 0.01, "boost_slope": 0.5,
    }

    # Tie the output conductance to the gain deck's DC gain at its light load
    names = list(AMPLIFIER_BOUNDS)
    light = gain["pass_current"]

    # Take the source current equal to the sink current
    # The lift starts some 20 mV above VREF, long before the pair would saturate, so no sweep
    # shows the source current. The two folded branches carry alike, so the pair's limits match.
    def parameters_of(values):
        parameters = dict(zip(names, values), gate_rest=gain["gate_rest"])
        parameters["source_current"] = parameters["sink_current"]
        parameters["output_conductance"] = (transconductance_at(parameters, light) / gain["a0"]
                                            / growth(parameters, light))
        return parameters

    # Fit every sweep at once
    def residual(values):
        return ((sink_current(parameters_of(values), error, saturated, gate) - sink) / source)[below]

    lower, upper = np.array([AMPLIFIER_BOUNDS[name] for name in names], float).T
    values = optimize.least_squares(residual, np.clip([start[name] for name in names], lower, upper),
                                    bounds=(lower, upper), x_scale=upper - lower).x
    parameters = parameters_of(values)
    del parameters["gate_rest"]
    return parameters, {"drive_fit_error_ua": 1e6 * source * float(np.max(np.abs(residual(values))))}


def onset_current(excess, offset, transconductance, limit, knee):
    """Return the sink's or the lift's current, as the model's softplus onset limited by tanh."""
    return limit * ramp(excess, offset, limit / transconductance, knee)


def fit_onset(excess, current):
    """Fit offset, transconductance, limit and knee of an onset current against FB less VREF."""
    height = float(np.max(current))
    if height <= 0:
        raise RuntimeError("the current never flows in the sink sweep")
    rising = np.flatnonzero(current > 0.05 * height)
    slope = float(np.max(np.gradient(current, excess)))
    start = [float(excess[rising[0]]), slope, 1.1 * height, 0.002]
    lower, upper = [-0.1, 1e-3 * slope, 1e-3 * height, 1e-4], [0.3, 10 * slope, 10 * height, 0.02]

    # Weigh the onset more
    # Each error is divided by the current there plus a fifth of the largest. Weighed alike, the
    # errors put the sink's onset some 3 mV early, since the transistors compress it sooner than tanh.
    def residual(values):
        return (onset_current(excess, *values) - current) / (np.abs(current) + 0.2 * height)

    values = optimize.least_squares(residual, np.clip(start, lower, upper), bounds=(lower, upper),
                                    x_scale=np.subtract(upper, lower)).x
    return values, 1e6 * float(np.max(np.abs(onset_current(excess, *values) - current)))


def sink_sweep(plot):
    """Return FB less VREF, the sink's current and the gate current of the sink deck's sweep."""
    vout = np.asarray(measure.scale(plot), float)
    excess = np.asarray(measure.vector(plot, "fb"), float) - REFERENCE
    if vout.size < 50 or np.any(np.diff(excess) <= 0):
        raise RuntimeError("the sink sweep is too short or FB does not rise with VOUT")
    sink = np.asarray(measure.vector(plot, "i(vsense)"), float)
    gate_current = np.asarray(measure.vector(plot, "i(vgate)"), float)
    return vout, excess, sink, gate_current


def lift_ceiling(plot):
    """Return how far FB rises above VREF in the sink deck before the gate lift starts.

    The lift shows as the gate current leaving the amplifier's own line, taken within 10 mV of
    VREF, by LIFT_DEPARTURE.
    """
    _, excess, _, gate_current = sink_sweep(plot)
    near = np.abs(excess) <= 0.01
    line = np.polyval(np.polyfit(excess[near], gate_current[near], 1), excess)
    departed = np.flatnonzero((excess > 0.01) & (gate_current < line - LIFT_DEPARTURE))
    if departed.size == 0:
        raise RuntimeError("the gate lift never starts in the sink sweep")
    return float(excess[departed[0]]) - LIFT_MARGIN


def fit_sink(plot, amplifier, device, clamp, vdd, temp):
    """Fit the output sink to its current and the gate lift to the gate current of the sink deck.

    The held gate also carries the amplifier's own current, which the fitted amplifier gives and
    which is taken off before the lift is fitted.
    """
    vout, excess, sink, gate_current = sink_sweep(plot)
    _, saturated = pass_currents(device, SINK_SOURCE_GATE, vdd - vout, temp)
    own = sink_current(amplifier, -excess, saturated, vdd - SINK_SOURCE_GATE)
    lift = own + clamp_current(clamp, SINK_SOURCE_GATE) - gate_current

    # Fit each onset
    print("model: fitting the output sink and the gate lift", file=sys.stderr)
    sink_values, sink_error = fit_onset(excess, sink)
    lift_values, lift_error = fit_onset(excess, lift)
    names = ["offset", "transconductance", "current", "knee"]
    parameters = {**{f"output_sink_{name}": value for name, value in zip(names, sink_values)},
                  **{f"lift_{name}": value for name, value in zip(names, lift_values)}}
    figures = {
        "sink_offset_mv": sink_values[0] * 1e3, "sink_ms": sink_values[1] * 1e3, "sink_limit_ma": sink_values[2] * 1e3,
        "lift_offset_mv": lift_values[0] * 1e3, "lift_ua_per_mv": lift_values[1] * 1e3,
        "lift_limit_ua": lift_values[2] * 1e6, "sink_fit_error_ua": sink_error, "lift_fit_error_ua": lift_error,
    }
    return parameters, figures


def fit_pass(plot, vdd, temp):
    """Fit the pass device's EKV current to its sweep, 30 uA to 5 mA, source-drain over 0.25 V."""
    gates = measure.scale(plot)
    current = measure.vector(plot, "i(voutpass)")
    if current.size != gates.size or current.size % PASS_DRAINS.size:
        raise RuntimeError("the pass device sweep has an unexpected size")
    points = current.size // PASS_DRAINS.size
    gate = np.asarray(gates, float).reshape(PASS_DRAINS.size, points)
    drain = np.repeat(PASS_DRAINS[:, None], points, axis=1)
    current = np.asarray(current, float).reshape(PASS_DRAINS.size, points)
    source_gate, source_drain = (vdd - gate).ravel(), (vdd - drain).ravel()
    current = current.ravel()
    keep = (current > 30e-6) & (current < 5e-3) & (source_drain > 0.25)
    if keep.sum() < 20:
        raise RuntimeError("too few pass device points to fit")
    names = ["pass_specific_current", "pass_threshold", "pass_slope", "pass_dibl", "pass_degradation"]

    def residual(values):
        total, _ = pass_currents(dict(zip(names, values)), source_gate[keep], source_drain[keep], temp)
        return np.log(total / current[keep])

    values = optimize.least_squares(residual, [2e-3, 0.7, 1.5, 0.05, 0.5],
                                    bounds=([1e-7, -0.5, 0.8, 0, 0], [1, 1.5, 4, 0.5, 10])).x
    return (dict(zip(names, values)),
            {"pass_fit_error_pct": 100 * float(np.max(np.abs(np.expm1(residual(values)))))})


def floor_current(plot, vdd, source_gate):
    """Return the pass device's current at VOUT = 1.2 V and a source-gate voltage, from its sweep."""
    gates = np.asarray(measure.scale(plot), float)
    current = np.asarray(measure.vector(plot, "i(voutpass)"), float)
    points = current.size // PASS_DRAINS.size
    row = int(np.argmin(np.abs(PASS_DRAINS - PASS_DRAIN)))
    gate, current = gates[row * points:(row + 1) * points], current[row * points:(row + 1) * points]
    order = np.argsort(vdd - gate)
    return float(np.exp(np.interp(source_gate, (vdd - gate)[order], np.log(np.maximum(current[order], 1e-15)))))


def fit_delays(plot, vdd):
    """Return the wake-up delay (EN to the gate's release) and the boost's delay to half its step."""
    time = measure.scale(plot)
    sink = measure.vector(plot, "i(vgate)")
    enable = measure.crossing(time, measure.vector(plot, "en"), vdd / 2, rising=True)
    held = -float(np.interp(enable - 10e-9, time, sink))
    if held <= 0:
        raise RuntimeError("the gate is not held before enable")
    release = measure.crossing(time, -sink, 0.1 * held, rising=False, start=enable)
    before = float(np.interp(STEP_TIME - 10e-9, time, sink))
    after = float(sink[-1])
    half = measure.crossing(time, sink, (before + after) / 2, rising=True, start=STEP_TIME)
    return release - enable, half - STEP_TIME


def in_range(text, output_range):
    """Return a deck's text set to an output range, "1.2" or "0.9".

    The 0.9 V range drives VSEL high and holds the amplifier's VOUT at 0.9 V. The second
    regulator of tb/range.spice is left out with every line that measures it (each names 0v9),
    since each range is run and fitted on its own.
    """
    text = re.sub(r"(?m)^\.include\s+range\.spice\s*$", "", text)
    kept = []
    for line in text.split("\n"):
        if line.lower().startswith("save "):
            line = " ".join(word for word in line.split() if "0v9" not in word.lower())
        if "0v9" not in line.lower():
            kept.append(line)
    text = "\n".join(kept)
    if output_range == "1.2":
        return text
    # Raise VSEL by the block decks' source or by the environment's select parameter
    text, sources = re.subn(r"(?m)^VSELSOURCE SELSOURCE 0 0$", "VSELSOURCE SELSOURCE 0 {vdd}", text)
    text, parameters = re.subn(r"(?m)^(\.param .*\bselect=)0\b", r"\g<1>1", text)
    if sources + parameters != 1:
        raise RuntimeError("the deck has no single VSELSOURCE line or select parameter to set to the 0.9 V range")
    return re.sub(r"(?m)^VOUT VOUT 0 1\.2$", "VOUT VOUT 0 0.9", text)


def fit(context, output_range="1.2"):
    """Run the gain, drive and sink decks on the transistors and return the model's parameters and the fit's figures.

    The sink deck runs in the 1.2 V range alone, because the sink and the lift compare FB with
    VREF and the model holds them in those terms, whichever tap FB comes from.
    """
    suffix = "" if output_range == "1.2" else "_0v9"
    gain_log, gain_folder = transistors(context, f"gain{suffix}", in_range((BENCHES / "model_gain.sp").read_text(), output_range))
    drive_log, drive_folder = transistors(context, f"drive{suffix}", in_range((BENCHES / "model_drive.sp").read_text(), output_range))
    _, sink_folder = transistors(context, "sink", (BENCHES / "model_sink.sp").read_text())
    return fit_runs(context, gain_log, gain_folder, drive_log, drive_folder, sink_folder)


def fit_runs(context, gain_log, gain_folder, drive_log, drive_folder, sink_folder):
    """Fit the model to the gain, drive and sink decks' runs and return its parameters and the fit's figures."""
    print(f"model: fitting at {context.corner}", file=sys.stderr)
    gain = fit_gain(gain_folder, gain_log)
    found = kit.values(drive_log)

    # Fit the pass device, the clamp and the amplifier below the lift
    pass_plot = measure.read_raw(drive_folder / "model_drive_pass.raw")
    device, pass_errors = fit_pass(pass_plot, context.vdd, context.temp)
    clamp, clamp_errors = fit_clamp(measure.read_raw(drive_folder / "model_drive_clamp.raw"))
    sink_plot = measure.read_raw(sink_folder / "model_sink.raw")
    drive, drive_errors = fit_amplifier(measure.read_raw(drive_folder / "model_drive_amplifier.raw"), device, clamp,
                                        gain, context.vdd, context.temp, lift_ceiling(sink_plot))
    wake_delay, boost_delay = fit_delays(measure.read_raw(drive_folder / "model_drive_tran.raw"), context.vdd)

    # Fit the output sink and the gate lift
    sink, sink_figures = fit_sink(sink_plot, dict(drive, gate_rest=gain["gate_rest"]), device, clamp, context.vdd,
                                  context.temp)

    # Split the gate capacitance
    # The gain deck holds VOUT, so its gate sees the Miller capacitor, the amplifier's own
    # output and the pass device's whole gate. The amplifier's own part is lumped into Cc.
    light = gain["pass_current"]
    light_transconductance = transconductance_at(drive, light)
    total = light_transconductance / gain["a0"] / (2 * math.pi * gain["p1_hz"])
    gate_total = found["gate_capacitance_pf"] * 1e-12
    gate_drain = found["drain_capacitance_pf"] * 1e-12

    parameters = {
        "ratio": found["divider_ratio"], "divider_resistance": found["divider_resistance"],
        **drive, "second_pole": gain["p2_hz"], "gate_rest": gain["gate_rest"],
        "supply_share": gain["supply_share"], "fit_supply": context.vdd, **clamp, "boost_delay": boost_delay,
        **device, "miller_capacitance": total - gate_total, "gate_source_capacitance": gate_total - gate_drain,
        "gate_drain_capacitance": gate_drain, "wake_delay": wake_delay, **sink,
    }
    figures = {
        "offset_mv": drive["offset"] * 1e3, "gm_us": light_transconductance * 1e6,
        "a0_db": 20 * math.log10(gain["a0"]), "p1_hz": gain["p1_hz"], "p2_hz": gain["p2_hz"],
        "cc_pf": (total - gate_total) * 1e12, "unity_khz": light_transconductance / (2 * math.pi * total) / 1e3,
        "slew_sink_ua": drive["sink_current"] * 1e6, "slew_source_ua": drive["source_current"] * 1e6,
        "gm_heavy_us": transconductance_at(drive, FULL_LOAD) * 1e6,
        "slew_source_heavy_ua": growth(drive, FULL_LOAD) * drive["source_current"] * 1e6,
        "clamp_ua": clamp["clamp_current"] * 1e6,
        "clamp_floor_ua": floor_current(pass_plot, context.vdd, clamp["clamp_voltage"]) * 1e6,
        "small_boost_ua": drive["small_boost_current"] * 1e6,
        "small_boost_threshold_mv": drive["small_boost_threshold"] * 1e3,
        "large_boost_ua": drive["large_boost_current"] * 1e6,
        "large_boost_threshold_mv": drive["large_boost_threshold"] * 1e3,
        "boost_delay_us": boost_delay * 1e6, "wake_delay_us": wake_delay * 1e6,
        "pass_threshold_v": device["pass_threshold"], **sink_figures, **drive_errors, **clamp_errors, **pass_errors,
    }
    return parameters, figures


# Model runs

def model_card(parameters, name="lias_fitted"):
    """Return the .model card of the fitted parameters."""
    words = [f"+ {key}={value:.9g}" for key, value in parameters.items()]
    return f".model {name} lias_model\n" + "\n".join(words) + "\n"


def model_cells(parameters):
    """Return a top level lias that holds the model in place of the cells.

    The model's range is its ratio, so VSEL is left unconnected inside.
    """
    return (model_card(parameters) +
            ".subckt lias VIN VSS EN VSEL VREF VOUT PG\n"
            "NMODEL VIN VSS EN VREF VOUT lias_fitted\n"
            "* Leave power good low, since the model has no comparator\n"
            "RPG PG VSS 1meg\n"
            ".ends lias\n")


def on_model(context, parameters, name, text):
    """Run a bench's text on the model, in a folder of its own, and return (log, folder)."""
    if not OSDI.is_file():
        raise RuntimeError(f"{OSDI} is missing; run make model")
    folder = context.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("*.raw"):
        stale.unlink()
    text = re.sub(r"(?m)^\.include\s+\S*cells\S*\.spice\s*$", lambda _: model_cells(parameters), text)
    text = re.sub(r"(?m)^\.end\s*$", "", text)
    text += f"\n.temp {context.temp}\n.param vdd={context.vdd}\n.end\n"
    print(f"model: running {name} on the model at {context.corner}", file=sys.stderr)
    return kit.run(text, folder, name, osdi=[OSDI]), folder


def undershoot(folder):
    """Return the load step's undershoot in mV from its raw file."""
    plot = measure.read_raw(folder / "loadstep.raw")
    time, vout = measure.scale(plot), measure.vector(plot, "vout")
    before = measure.mean_between(time, vout, *BEFORE)
    lowest, _ = measure.extremes_between(time, vout, *HEAVY)
    return (before - lowest) * 1e3


def overshoot(folder):
    """Return the overshoot in mV on the load's release, where the sink and the lift act, from its raw file."""
    plot = measure.read_raw(folder / "loadstep.raw")
    time, vout = measure.scale(plot), measure.vector(plot, "vout")
    heavy = measure.mean_between(time, vout, *HEAVY_END)
    _, highest = measure.extremes_between(time, vout, *RELEASED)
    return (highest - heavy) * 1e3


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lias.model",
                                     description="Fit the behavioural model at a corner and compare its load step with the transistors'.")
    parser.add_argument("mode", nargs="?", default="compare", choices=["compare", "fit", "gain"],
                        help="fit: only fit and print the parameters; gain: only the gain deck's figures")
    parser.add_argument("--corner", choices=sorted(kit.CORNERS), help="outside signoff, the corner to run")
    parser.add_argument("--range", dest="output_range", choices=["1.2", "0.9"], default="1.2",
                        help="output range in volts; the 0.9 V range fits and steps with VSEL high")
    arguments = parser.parse_args(argv)
    context = Context(arguments.corner)
    context.folder.mkdir(parents=True, exist_ok=True)

    try:
        # Read the gain deck alone
        # The amplifier's unity-gain frequency is its DC gain times its first pole, both from the
        # gain deck, so the fit's other decks are not needed for it.
        if arguments.mode == "gain":
            log, folder = transistors(context, "gain", in_range((BENCHES / "model_gain.sp").read_text(),
                                                                arguments.output_range))
            gain = fit_gain(folder, log)
            figures = {"offset_mv": gain["offset_mv"], "a0_db": 20 * math.log10(gain["a0"]), "p1_hz": gain["p1_hz"],
                       "p2_hz": gain["p2_hz"], "unity_khz": gain["a0"] * gain["p1_hz"] / 1e3}
            for name, value in figures.items():
                print(f"{name} = {value:.6g}")
            return 0

        # Fit the parameters
        parameters, figures = fit(context, arguments.output_range)
        name = "parameters.spice" if arguments.output_range == "1.2" else "parameters_0v9.spice"
        (context.folder / name).write_text(f"* Fitted LIAS model at {context.corner} in the {arguments.output_range} V range, "
                                           f"written by python3 -m lias.model\n" + model_card(parameters))

        # Step the load on both
        if arguments.mode == "compare":
            text = with_write(in_range(expand(BENCHES / "loadstep.sp"), arguments.output_range), "loadstep.raw",
                              ["v(vout)"])
            suffix = "" if arguments.output_range == "1.2" else "_0v9"
            _, transistor_folder = transistors(context, f"loadstep{suffix}", text)
            _, model_folder = on_model(context, parameters, f"loadstep_model{suffix}", text)
            figures["undershoot_transistor_mv"] = undershoot(transistor_folder)
            figures["undershoot_model_mv"] = undershoot(model_folder)
            figures["undershoot_error_mv"] = abs(figures["undershoot_model_mv"] - figures["undershoot_transistor_mv"])
            figures["overshoot_transistor_mv"] = overshoot(transistor_folder)
            figures["overshoot_model_mv"] = overshoot(model_folder)
    except (RuntimeError, ValueError, KeyError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
