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
GATE_REST = 0.85
REFERENCE = 0.9
STEP_TIME = 4e-6
STEER_INN = (0.75, 0.86)

# Load step windows, as tb/loadstep.sp measures them
BEFORE = (12e-6, 14e-6)
HEAVY = (14e-6, 30e-6)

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


def amplifier_current(drive, transconductance, sink, source):
    """Gate sink current of the amplifier alone, saturating at its slew currents."""
    drive = transconductance * np.asarray(drive, float)
    return np.where(drive > 0, sink * np.tanh(drive / sink), source * np.tanh(drive / source))


def logistic(value):
    return 0.5 * (1 + np.tanh(value / 2))


def first_below(x, y, level):
    """Return x where y first falls through level, interpolated."""
    index = np.flatnonzero((y[:-1] >= level) & (y[1:] < level))
    if index.size == 0:
        raise RuntimeError(f"the response never falls through {level:.4g}")
    k = index[0]
    return float(x[k] + (level - y[k]) / (y[k + 1] - y[k]) * (x[k + 1] - x[k]))


def fit_gain(folder, log):
    """Fit gain, poles and supply share from the gain deck."""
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
        "offset_mv": found["offset_mv"],
        "a0": low,
        "p1_hz": math.exp(first_below(np.log(frequency), np.log(magnitude), math.log(low / math.sqrt(2)))),
        "p2_hz": math.exp(first_below(np.log(frequency), phase, -135.0)),
        "supply_share": float(np.real(share[0])),
    }


def fit_amplifier(off, boost_on, steer):
    """Fit the amplifier, lift, boost and steering to the drive sweeps.

    off and boost_on are (INN, sink current) with VOUT high and low, steer holds two (VOUT, sink
    current) sweeps with INN at STEER_INN. The sink current is positive when the amplifier pulls the gate down.
    """
    inn, sink_off = off
    error = REFERENCE - inn

    # Fit the boost above its threshold
    boosted = boost_on[1] - sink_off
    top = float(np.max(boosted))

    def boost_residual(values):
        height, threshold, scale, knee = values
        return (height * ramp(error, threshold, scale, knee) - boosted) / top

    boost = optimize.least_squares(boost_residual, [top, 0.025, 0.06, 0.003],
                                   bounds=([0, -0.2, 1e-3, 1e-3], [10 * top, 0.3, 1.0, 0.05])).x
    height, boost_threshold, boost_scale, knee = boost

    # Take the offset and transconductance at the balance point
    # The saturation is fitted apart, so that its weight far from balance cannot move them.
    crossing_index = np.flatnonzero((sink_off[:-1] > 0) & (sink_off[1:] <= 0))
    if crossing_index.size != 1:
        raise RuntimeError("the drive sweep does not cross zero once")
    k = crossing_index[0]
    balance = error[k] + sink_off[k] / (sink_off[k] - sink_off[k + 1]) * (error[k + 1] - error[k])
    offset = -float(balance)
    near = np.abs(error - balance) <= 0.005
    transconductance = float(np.polyfit(error[near], sink_off[near], 1)[0])
    peak = float(np.max(sink_off))
    lowest = float(np.min(sink_off))

    # Fit the saturation and the lift, boost steered off
    def amplifier_residual(values):
        sink, source, lift, threshold, scale = values
        model = amplifier_current(error + offset, transconductance, sink, source) - lift * ramp(-error, threshold, scale, knee)
        return (model - sink_off) / peak

    start = [peak, peak / 2, max(-lowest, 1e-7), 0.04, 0.06]
    amplifier = optimize.least_squares(amplifier_residual, start, bounds=(
        [peak / 5, peak / 50, 0, -0.2, 1e-3], [peak * 5, peak * 5, 1e-3, 0.3, 1.0])).x
    sink, source, lift, lift_threshold, lift_scale = amplifier

    # Fit the steering, boost fully and partly detected
    # The steering pair's tail is the boost itself, so its transfer narrows as the square root
    # of the boost's share, down to a floor in weak inversion. Errors are weighed in proportion,
    # since the load step runs in the steering's tail.
    curves = []
    for (vout, sink_steer), inn in zip(steer, STEER_INN):
        share = float(ramp(REFERENCE - inn, boost_threshold, boost_scale, knee))
        rest = float(amplifier_current(REFERENCE - inn + offset, transconductance, sink, source)
                     - lift * ramp(inn - REFERENCE, lift_threshold, lift_scale, knee))
        curves.append((vout, sink_steer, share, rest))

    def steer_residual(values):
        full, middle, width, floor = values
        parts = []
        for vout, sink_steer, share, rest in curves:
            spread = np.sqrt(floor ** 2 + width ** 2 * share)
            model = rest + full * share * logistic((middle - vout) / spread)
            parts.append((model - sink_steer) / (0.2 * np.abs(sink_steer) + 0.3e-6))
        return np.concatenate(parts)

    boost_current, middle, width, floor = optimize.least_squares(
        steer_residual, [top, 0.9, 0.09, 0.02], bounds=([0, 0.3, 0.005, 0.002], [10 * top, 1.6, 0.5, 0.2])).x

    fitted = {
        "transconductance": transconductance, "sink_current": sink, "source_current": source, "offset": offset,
        "boost_current": boost_current, "boost_threshold": boost_threshold, "boost_scale": boost_scale, "knee": knee,
        "steer_voltage": middle, "steer_width": width, "steer_floor": floor,
        "lift_current": lift, "lift_threshold": lift_threshold, "lift_scale": lift_scale,
    }
    errors = {
        "drive_fit_error_ua": 1e6 * max(np.max(np.abs(amplifier_residual(amplifier))) * peak,
                                        np.max(np.abs(boost_residual(boost))) * top),
        "steer_fit_error_pct": 20 * float(np.max(np.abs(steer_residual([boost_current, middle, width, floor])))),
    }
    return fitted, errors


def fit_pass(plot, vdd, temp):
    """Fit the pass device's EKV current to its sweep, 30 uA to 5 mA, source-drain over 0.25 V."""
    gates = measure.scale(plot)
    current = measure.vector(plot, "i(voutpass)")
    drains = np.arange(0.8, 1.5 + 1e-9, 0.1)
    if current.size != gates.size or current.size % drains.size:
        raise RuntimeError("the pass device sweep has an unexpected size")
    points = current.size // drains.size
    gate = np.asarray(gates, float).reshape(drains.size, points)
    drain = np.repeat(drains[:, None], points, axis=1)
    current = np.asarray(current, float).reshape(drains.size, points)
    source_gate, source_drain = (vdd - gate).ravel(), (vdd - drain).ravel()
    current = current.ravel()
    keep = (current > 30e-6) & (current < 5e-3) & (source_drain > 0.25)
    if keep.sum() < 20:
        raise RuntimeError("too few pass device points to fit")
    thermal = BOLTZMANN_OVER_CHARGE * (temp + 273.15)

    def model(values, source_gate, source_drain):
        specific, threshold, slope, dibl, degradation = values
        threshold = threshold - dibl * source_drain
        forward = softplus((source_gate - threshold) / (2 * slope * thermal))
        reverse = softplus((source_gate - threshold - slope * source_drain) / (2 * slope * thermal))
        return specific * (forward ** 2 - reverse ** 2) / (1 + degradation * forward)

    def residual(values):
        return np.log(model(values, source_gate[keep], source_drain[keep]) / current[keep])

    values = optimize.least_squares(residual, [2e-3, 0.7, 1.5, 0.05, 0.5],
                                    bounds=([1e-7, -0.5, 0.8, 0, 0], [1, 1.5, 4, 0.5, 10])).x
    specific, threshold, slope, dibl, degradation = values
    return ({"pass_specific_current": specific, "pass_threshold": threshold, "pass_slope": slope,
             "pass_dibl": dibl, "pass_degradation": degradation},
            {"pass_fit_error_pct": 100 * float(np.max(np.abs(np.expm1(residual(values)))))})


def fit_delays(plot, vdd):
    """Return the wake-up delay (EN to the gate's release) and the boost's delay to half its step."""
    time = measure.scale(plot)
    gate = measure.vector(plot, "i(vgate)")
    enable = measure.crossing(time, measure.vector(plot, "en"), vdd / 2, rising=True)
    held = float(np.interp(enable - 10e-9, time, gate))
    if held <= 0:
        raise RuntimeError("the gate is not held before enable")
    release = measure.crossing(time, gate, 0.1 * held, rising=False, start=enable)
    sink = -gate
    before = float(np.interp(STEP_TIME - 10e-9, time, sink))
    after = float(sink[-1])
    half = measure.crossing(time, sink, (before + after) / 2, rising=True, start=STEP_TIME)
    return release - enable, half - STEP_TIME


def fit(context):
    """Run the gain and drive decks on the transistors and return the model's parameters and the fit's figures."""
    gain_log, gain_folder = transistors(context, "gain", (BENCHES / "model_gain.sp").read_text())
    drive_log, drive_folder = transistors(context, "drive", (BENCHES / "model_drive.sp").read_text())
    print(f"model: fitting at {context.corner}", file=sys.stderr)
    gain = fit_gain(gain_folder, gain_log)
    found = kit.values(drive_log)

    # Fit the static drive
    def sweep(name):
        plot = measure.read_raw(drive_folder / f"model_drive_{name}.raw")
        return np.asarray(measure.scale(plot), float), -np.asarray(measure.vector(plot, "i(vgate)"), float)

    drive, drive_errors = fit_amplifier(sweep("off"), sweep("on"), [sweep("steer"), sweep("steer_part")])
    device, pass_errors = fit_pass(measure.read_raw(drive_folder / "model_drive_pass.raw"), context.vdd, context.temp)
    wake_delay, boost_delay = fit_delays(measure.read_raw(drive_folder / "model_drive_tran.raw"), context.vdd)

    # Split the gate capacitance
    # The gain deck holds VOUT, so its gate sees the Miller capacitor, the amplifier's own
    # output and the pass device's whole gate. The amplifier's own part is lumped into Cc.
    output_conductance = drive["transconductance"] / gain["a0"]
    total = output_conductance / (2 * math.pi * gain["p1_hz"])
    gate_total = found["gate_capacitance_pf"] * 1e-12
    gate_drain = found["drain_capacitance_pf"] * 1e-12

    parameters = {
        "ratio": found["divider_ratio"], "divider_resistance": found["divider_resistance"],
        **drive, "output_conductance": output_conductance, "second_pole": gain["p2_hz"],
        "gate_rest": GATE_REST, "supply_share": gain["supply_share"], "fit_supply": context.vdd,
        "boost_delay": boost_delay, **device,
        "miller_capacitance": total - gate_total, "gate_source_capacitance": gate_total - gate_drain,
        "gate_drain_capacitance": gate_drain, "wake_delay": wake_delay,
    }
    figures = {
        "offset_mv": drive["offset"] * 1e3, "gm_us": drive["transconductance"] * 1e6,
        "a0_db": 20 * math.log10(gain["a0"]), "p1_hz": gain["p1_hz"], "p2_hz": gain["p2_hz"],
        "cc_pf": (total - gate_total) * 1e12, "unity_khz": drive["transconductance"] / (2 * math.pi * total) / 1e3,
        "slew_sink_ua": drive["sink_current"] * 1e6, "slew_source_ua": drive["source_current"] * 1e6,
        "boost_ua": drive["boost_current"] * 1e6, "boost_threshold_mv": drive["boost_threshold"] * 1e3,
        "boost_delay_us": boost_delay * 1e6, "steer_v": drive["steer_voltage"], "lift_ua": drive["lift_current"] * 1e6,
        "wake_delay_us": wake_delay * 1e6, "pass_threshold_v": device["pass_threshold"],
        **drive_errors, **pass_errors,
    }
    return parameters, figures


# Model runs

def model_card(parameters, name="lias_fitted"):
    """Return the .model card of the fitted parameters."""
    words = [f"+ {key}={value:.9g}" for key, value in parameters.items()]
    return f".model {name} lias_model\n" + "\n".join(words) + "\n"


def model_cells(parameters):
    """Return a top level lias that holds the model in place of the cells."""
    return (model_card(parameters) +
            ".subckt lias VIN VSS EN VREF VOUT PG\n"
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


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lias.model",
                                     description="Fit the behavioural model at a corner and compare its load step with the transistors'.")
    parser.add_argument("mode", nargs="?", default="compare", choices=["compare", "fit"],
                        help="fit: only fit and print the parameters")
    parser.add_argument("--corner", choices=sorted(kit.CORNERS), help="outside signoff, the corner to run")
    arguments = parser.parse_args(argv)
    context = Context(arguments.corner)
    context.folder.mkdir(parents=True, exist_ok=True)

    try:
        # Fit the parameters
        parameters, figures = fit(context)
        (context.folder / "parameters.spice").write_text(
            f"* Fitted LIAS model at {context.corner}, written by python3 -m lias.model\n" + model_card(parameters))

        # Step the load on both
        if arguments.mode == "compare":
            text = with_write(expand(BENCHES / "loadstep.sp"), "loadstep.raw", ["v(vout)"])
            _, transistor_folder = transistors(context, "loadstep", text)
            _, model_folder = on_model(context, parameters, "loadstep_model", text)
            figures["undershoot_transistor_mv"] = undershoot(transistor_folder)
            figures["undershoot_model_mv"] = undershoot(model_folder)
            figures["undershoot_error_mv"] = abs(figures["undershoot_model_mv"] - figures["undershoot_transistor_mv"])
    except (RuntimeError, ValueError, KeyError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
