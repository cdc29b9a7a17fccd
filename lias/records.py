"""Long records on the model"""

import argparse
import math
import re
import subprocess
import sys
import textwrap
import traceback
from concurrent.futures import ThreadPoolExecutor

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from . import hand, kit, measure, model

DOC = kit.ROOT / "doc"
DOCUMENT = DOC / "records.rst"
PLOT = DOC / "psrr.png"
FOLDER = kit.BUILD / "records"
COMMAND = "python -m lias.records"

CORNERS = ("tt", "slow", "fast")

# Supply rejection
LOADS = (0.1e-3, 1e-3, 2e-3)
FREQUENCIES = (10.0, 1e3, 1e5, 1e6, 1e7)
REFERENCE = 0.9

# Load train
SEED = 130
STEPS = 200
LIGHT = 0.1e-3
HEAVY = 2e-3
EDGE = 2e-6
HOLD = (3e-6, 30e-6)
TRAIN_START = 40e-6
SETTLED = 1e-6
MAXIMUM_STEP = 20e-9
WINDOW = (1.15, 1.25)

# Sources of the records, checked for uncommitted changes
SOURCES = ("model/lias.va", "lias/model.py", "lias/records.py", "tb/environment.spice", "tb/psrr.sp",
           "tb/model_gain.sp", "tb/model_drive.sp", "tb/model_sink.sp")


class Failure(Exception):
    """A simulation or measurement of the records that failed."""


# Supply rejection

REJECTION_DECK = """* LIAS supply rejection on the model at three loads
{card}
VIN VIN 0 {vdd} ac 1
VREFSOURCE VREFSOURCE 0 {reference}
{regulators}
.temp {temp}

.control
* Find the operating point
op
{prints}
ac dec 20 10 10meg
write rejection.raw {vectors}
.endc
.end
"""

REGULATOR = """* Load of {load_ma:g} mA
RREF{index} VREFSOURCE VREF{index} 10k
REN{index} VIN EN{index} 1k
NMODEL{index} VIN 0 EN{index} VREF{index} VOUT{index} lias_fitted
CL{index} VOUT{index} 0 1n
ILOAD{index} VOUT{index} 0 {load}
"""


def check_operating_point(found, name, load):
    """Fail unless the operating point printed as name lies in the output window."""
    if name not in found:
        raise Failure(f"the operating point at {load * 1e3:g} mA was not printed")
    vout = found[name]
    if not WINDOW[0] <= vout <= WINDOW[1]:
        raise Failure(f"the operating point at {load * 1e3:g} mA has VOUT {vout:.4f} V, outside the window")
    return vout


def supply_rejection(context, parameters):
    """Return the rejection in dB against frequency at each load, with the operating points."""
    regulators = "\n".join(REGULATOR.format(index=index, load=load, load_ma=load * 1e3) for index, load in enumerate(LOADS))
    prints = "\n".join(f"let vout_op_{index} = v(vout{index})\nprint vout_op_{index}" for index in range(len(LOADS)))
    vectors = "v(vin) " + " ".join(f"v(vout{index})" for index in range(len(LOADS)))
    deck = REJECTION_DECK.format(card=model.model_card(parameters), vdd=context.vdd, reference=REFERENCE,
                                 regulators=regulators, temp=context.temp, prints=prints, vectors=vectors)
    folder = context.folder / "rejection"
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("*.raw"):
        stale.unlink()
    log = kit.run(deck, folder, "rejection", osdi=[model.OSDI])
    found = kit.values(log)
    plot = measure.read_raw(folder / "rejection.raw", "AC")
    frequency = measure.scale(plot)
    supply = measure.vector(plot, "vin")
    curves = {}
    for index, load in enumerate(LOADS):
        vout = check_operating_point(found, f"vout_op_{index}", load)
        rejection = -20 * np.log10(np.abs(measure.vector(plot, f"vout{index}") / supply))
        curves[load] = {"frequency": frequency, "psrr_db": rejection, "vout": vout}
    return curves


def rejection_figures(curve):
    """Return the rejection at each named frequency and the worst over the band, with its frequency."""
    frequency, rejection = curve["frequency"], curve["psrr_db"]
    logarithm = np.log10(frequency)

    # Snap the band's ends onto the sweep
    # ngspice steps the decade sweep by repeated products, so its last point can miss 10 MHz by
    # a rounding error, which value_at would reject.
    if abs(logarithm[0] - 1) > 1e-6 or abs(logarithm[-1] - 7) > 1e-6:
        raise Failure(f"the sweep runs from {frequency[0]:.6g} to {frequency[-1]:.6g} Hz, not 10 Hz to 10 MHz")
    logarithm[0], logarithm[-1] = 1.0, 7.0
    figures = {target: measure.value_at(logarithm, rejection, math.log10(target)) for target in FREQUENCIES}
    worst, _ = measure.extremes_between(logarithm, rejection, 1.0, 7.0)
    return figures, worst, float(frequency[np.argmin(rejection)])


def bench_point(context, parameters):
    """Run the transistor supply rejection bench's text on the model and return (psrr_db, VOUT)."""
    text = (model.BENCHES / "psrr.sp").read_text()
    frequency = re.search(r"(?m)^meas ac psrr_db find rejection at=(\S+)\s*$", text)
    if frequency is None:
        raise Failure("tb/psrr.sp has no psrr_db measurement line")

    # Print VOUT at the operating point
    text, count = re.subn(r"(?m)^\.control\nop$", ".control\nop\nlet vout_op = v(vout)\nprint vout_op",
                          text)
    if count != 1:
        raise Failure("tb/psrr.sp does not begin its control block with op")
    log, _ = model.on_model(context, parameters, "psrr_bench", text)
    found = kit.values(log)
    vout = check_operating_point(found, "vout_op", 1e-3)
    if "psrr_db" not in found:
        raise Failure("the psrr bench on the model printed no psrr_db")
    return found["psrr_db"], vout, frequency[1]


# Load train

def train_profile(seed=SEED):
    """Return the load train's edges as (start, load before, load after), its PWL points and its end."""
    generator = np.random.default_rng(seed)
    holds = generator.uniform(*HOLD, size=STEPS)
    points = [(0.0, LIGHT), (TRAIN_START, LIGHT)]
    edges = []
    moment, load = TRAIN_START, LIGHT
    for hold in holds:
        following = HEAVY if load == LIGHT else LIGHT
        edges.append((moment, load, following))
        moment += EDGE
        points.append((moment, following))
        moment += hold
        points.append((moment, following))
        load = following
    return edges, points, moment


TRAIN_DECK = """* LIAS load train on the model
{environment}
* Load train of {steps} steps, seed {seed}
VPROFILE ILOAD 0 PWL(
{points} )

.control
save v(vout)
tran 10n {stop} 0 {maximum_step}
write train.raw v(vout)
.endc
.end
"""


def load_train(context, parameters):
    """Run the load train on the model and return (time, VOUT, edges, end)."""
    edges, points, stop = train_profile()
    environment = "\n".join((model.BENCHES / "environment.spice").read_text().split("\n")[1:])
    lines = "\n".join(f"+ {moment:.9g} {load:.9g}" for moment, load in points)
    deck = TRAIN_DECK.format(environment=environment, steps=STEPS, seed=SEED, points=lines, stop=f"{stop:.9g}",
                             maximum_step=f"{MAXIMUM_STEP:g}")
    _, folder = model.on_model(context, parameters, "train", deck)
    plot = measure.read_raw(folder / "train.raw")
    return np.asarray(measure.scale(plot), float), np.asarray(measure.vector(plot, "vout"), float), edges, stop


def time_outside(time, vout, start, stop, low=WINDOW[0], high=WINDOW[1]):
    """Return the time VOUT spends outside low to high between start and stop, from its crossings."""
    total = 0.0
    for level, below in ((low, True), (high, False)):
        moment = start
        first = measure.value_at(time, vout, start)
        outside = first < low if below else first > high
        while moment < stop:
            if outside:
                try:
                    back = min(measure.crossing(time, vout, level, rising=below, start=moment), stop)
                except ValueError:
                    back = stop
                total += back - moment
                moment, outside = back, False
            else:
                try:
                    leave = measure.crossing(time, vout, level, rising=not below, start=moment)
                except ValueError:
                    break
                if leave >= stop:
                    break
                moment, outside = leave, True
    return total


def train_figures(time, vout, edges, stop):
    """Measure every edge of the train against the level settled before it."""
    settled = measure.mean_between(time, vout, TRAIN_START - SETTLED, TRAIN_START)
    if not WINDOW[0] <= settled <= WINDOW[1]:
        raise Failure(f"VOUT settles at {settled:.4f} V before the train, outside the window")
    steps = []
    for index, (start, before, after) in enumerate(edges):
        end = edges[index + 1][0] if index + 1 < len(edges) else stop

        # Slice the step for speed
        keep = slice(max(np.searchsorted(time, start - SETTLED) - 1, 0), np.searchsorted(time, end) + 1)
        step_time, step_vout = time[keep], vout[keep]
        level = measure.mean_between(step_time, step_vout, start - SETTLED, start)
        lowest, highest = measure.extremes_between(step_time, step_vout, start, end)
        outside = time_outside(step_time, step_vout, start, end)
        steps.append({"start": start, "rising": after > before, "level": level, "undershoot": level - lowest,
                      "overshoot": highest - level, "lowest": lowest, "highest": highest, "outside": outside})
    lowest, highest = measure.extremes_between(time, vout, TRAIN_START, stop)
    heavy = [step for step in steps if step["rising"]]
    light = [step for step in steps if not step["rising"]]
    worst_under = max(heavy, key=lambda step: step["undershoot"])
    worst_over = max(light, key=lambda step: step["overshoot"])
    exits = [step for step in steps if step["outside"] > 0]
    return {
        "settled": settled, "undershoot": worst_under["undershoot"], "undershoot_at": worst_under["start"],
        "overshoot": worst_over["overshoot"], "overshoot_at": worst_over["start"],
        "undershoot_range": (min(step["undershoot"] for step in heavy), worst_under["undershoot"]),
        "overshoot_range": (min(step["overshoot"] for step in light), worst_over["overshoot"]),
        "lowest": lowest, "highest": highest, "exits": len(exits),
        "exits_heavy": sum(step["rising"] for step in exits), "exits_light": sum(not step["rising"] for step in exits),
        "outside_total": sum(step["outside"] for step in steps),
        "outside_longest": max((step["outside"] for step in steps), default=0.0),
        "stop": stop,
    }


# Run record

def revision(sources=SOURCES):
    """Return the commit the run started from, and the sources that differ from it."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=kit.ROOT, capture_output=True, text=True)
    status = subprocess.run(["git", "status", "--porcelain", "--", *sources], cwd=kit.ROOT, capture_output=True, text=True)
    if head.returncode != 0 or status.returncode != 0:
        return "an unknown commit", []
    return head.stdout.strip(), [line[3:] for line in status.stdout.splitlines()]


def ngspice_version():
    done = subprocess.run(["ngspice", "-v"], capture_output=True, text=True)
    found = re.search(r"ngspice-\S+", done.stdout)
    return found[0] if found else "ngspice of unknown version"


def run_corner(corner):
    """Fit the model at a corner and run its records, returning results and failures."""
    result = {"corner": corner, "failures": []}
    context = model.Context(corner)
    context.folder = FOLDER / corner
    context.folder.mkdir(parents=True, exist_ok=True)
    result["conditions"] = (kit.CORNERS[corner]["process"], context.vdd, context.temp, kit.CORNERS[corner]["res"])

    def attempt(what, action):
        print(f"records: {corner}: {what}", flush=True)
        try:
            return action()
        except (Failure, RuntimeError, ValueError, KeyError, OSError) as error:
            message = f"{what} failed: {error}"
            print(f"records: {corner}: {message}", flush=True)
            traceback.print_exc(file=sys.stderr)
            result["failures"].append(message)
            return None

    # Fit the model
    fitted = attempt("fitting the model on the schematic", lambda: model.fit(context))
    if fitted is None:
        return result
    parameters, result["fit"] = fitted
    (context.folder / "parameters.spice").write_text(
        f"* Fitted LIAS model at {corner}, written by {COMMAND}\n" + model.model_card(parameters))
    for name, value in result["fit"].items():
        print(f"records: {corner}: {name} = {value:.6g}", flush=True)

    # Reject the supply
    curves = attempt("supply rejection at 0.1, 1 and 2 mA", lambda: supply_rejection(context, parameters))
    if curves is not None:
        result["curves"] = curves
        for load, curve in curves.items():
            figures = attempt(f"rejection figures at {load * 1e3:g} mA", lambda: rejection_figures(curve))
            if figures is not None:
                curve["figures"], curve["worst"], curve["worst_frequency"] = figures
                print(f"records: {corner}: {load * 1e3:g} mA, worst {curve['worst']:.2f} dB at "
                      f"{curve['worst_frequency']:.4g} Hz", flush=True)
    point = attempt("the psrr bench's point on the model", lambda: bench_point(context, parameters))
    if point is not None:
        result["bench"] = point
        print(f"records: {corner}: psrr bench on the model {point[0]:.2f} dB at {point[2]}", flush=True)

    # Step the load
    waveform = attempt(f"load train of {STEPS} steps", lambda: load_train(context, parameters))
    if waveform is not None:
        train = attempt("load train figures", lambda: train_figures(*waveform))
        if train is not None:
            result["train"] = train
            print(f"records: {corner}: undershoot {train['undershoot'] * 1e3:.1f} mV, "
                  f"overshoot {train['overshoot'] * 1e3:.1f} mV, {train['exits']} steps leave the window", flush=True)
    return result


# Document

def table(header, rows, widths=None):
    """Return an RST list table."""
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append(f"   :widths: {' '.join(map(str, widths))}")
    lines.append("")
    for row in [header, *rows]:
        for index, cell in enumerate(row):
            lines.append(f"   {'* -' if index == 0 else '  -'} {cell}")
    return "\n".join(lines) + "\n"


FIT_NAMES = {
    "offset_mv": ("Input offset", "mV"), "gm_us": ("Transconductance at 0.1 mA", "uS"), "a0_db": ("DC gain", "dB"),
    "p1_hz": ("First pole", "Hz"), "p2_hz": ("Second pole", "Hz"), "cc_pf": ("Miller capacitance", "pF"),
    "unity_khz": ("Amplifier unity frequency", "kHz"), "slew_sink_ua": ("Sink slew current at light load", "uA"),
    "slew_source_ua": ("Source slew current at light load", "uA"), "gm_heavy_us": ("Transconductance at 2 mA", "uS"),
    "slew_source_heavy_ua": ("Source slew current at 2 mA", "uA"), "clamp_ua": ("Gate clamp current", "uA"),
    "clamp_floor_ua": ("Pass current at the clamp's midpoint", "uA"), "small_boost_ua": ("Small boost current", "uA"),
    "small_boost_threshold_mv": ("Small boost threshold", "mV"), "large_boost_ua": ("Large boost current", "uA"),
    "large_boost_threshold_mv": ("Large boost threshold", "mV"), "boost_delay_us": ("Boost delay", "us"),
    "wake_delay_us": ("Wake-up delay", "us"), "pass_threshold_v": ("Pass device threshold", "V"),
    "sink_offset_mv": ("Output sink onset, FB above VREF", "mV"), "sink_ms": ("Output sink transconductance", "mS"),
    "sink_limit_ma": ("Output sink limit", "mA"), "lift_offset_mv": ("Gate lift onset, FB above VREF", "mV"),
    "lift_ua_per_mv": ("Gate lift transconductance", "uA/mV"), "lift_limit_ua": ("Gate lift limit", "uA"),
    "drive_fit_error_ua": ("Drive fit error", "uA"), "clamp_fit_error_ua": ("Clamp fit error", "uA"),
    "pass_fit_error_pct": ("Pass device fit error", "%"), "sink_fit_error_ua": ("Output sink fit error", "uA"),
    "lift_fit_error_ua": ("Gate lift fit error", "uA"),
}


def frequency_name(value):
    for scale, unit in ((1e9, "GHz"), (1e6, "MHz"), (1e3, "kHz"), (1.0, "Hz")):
        if value >= scale:
            return f"{value / scale:.3g} {unit}"
    return f"{value:.3g} Hz"


def paragraph(text):
    """Return a paragraph wrapped at 100 columns, with its blank line."""
    return textwrap.fill(" ".join(text.split()), width=100) + "\n"


def heading(title, underline="-"):
    return f"{title}\n{underline * len(title)}\n"


def document(results, run, failures):
    """Return the records' text."""
    head, changed = run["revision"]
    source = f"commit {head}" + (f" with uncommitted changes in {', '.join(changed)}" if changed else "")
    parts = [heading("Records", "="), paragraph(f"""
        LIAS is a capless low-dropout regulator on SKY130 that holds VOUT near 1.2 V from a 0.9 V
        reference. The records below run its behavioural model, model/lias.va, for lengths that CI
        cannot afford. This file is generated by lias/records.py, which ``make records`` runs as
        ``{COMMAND}``. The run that wrote it started from {source}, with {run['ngspice']}."""), paragraph("""
        For each corner the run fits the model to the gain, drive and sink decks (tb/model_gain.sp,
        tb/model_drive.sp and tb/model_sink.sp) on the schematic cells, as lias.model's context does
        outside sign-off, and then runs the records on the fitted model alone. The sink deck sweeps VOUT
        with the gate held. It gives the onset, transconductance and limit of the output sink and of
        the gate lift, and the point where the lift starts, above which the amplifier's fit leaves out
        the drive sweeps. The fit's own figures therefore come from the schematic, and every other
        figure from the model fitted at that corner on the schematic. No figure here comes from an
        extracted layout.""")]

    # List the corners and the fit
    parts += [heading("Conditions"), table(
        ["Corner", "Process", "Supply", "Temperature", "Passives"],
        [[result["corner"], result["conditions"][0], f"{result['conditions'][1]:g} V", f"{result['conditions'][2]:g} C",
          result["conditions"][3]] for result in results])]
    parts += [heading("Fit"), paragraph("You can read the fit's own figures here, as lias.model.fit returned them."),
              table(["Figure", "Unit", *[result["corner"] for result in results]],
                    [[FIT_NAMES[name][0], FIT_NAMES[name][1],
                      *[f"{result['fit'][name]:.4g}" if "fit" in result else "failed" for result in results]]
                     for name in FIT_NAMES])]

    # Describe the supply rejection
    parts += [heading("Supply rejection"), paragraph("""
        Each corner runs one ac deck with three regulators side by side, at 0.1, 1 and 2 mA. VIN
        carries ac 1 on the corner's supply, EN is tied to VIN through 1 kOhm, VREF is 0.9 V through
        10 kOhm from an ideal source, and each output holds 1 nF and an ideal dc current sink. The
        sweep runs from 10 Hz to 10 MHz at 20 points a decade, and the rejection is
        ``-20 log10 abs(v(vout) / v(vin))``. The operating point comes from ngspice's op, and its
        VOUT must lie in the 1.15 to 1.25 V window. The worst is the
        lowest rejection over the whole sweep.""")]
    rows = []
    for result in results:
        for load in LOADS:
            curve = result.get("curves", {}).get(load)
            if curve is None or "figures" not in curve:
                rows.append([result["corner"], f"{load * 1e3:g}", *["failed"] * (len(FREQUENCIES) + 2)])
                continue
            rows.append([result["corner"], f"{load * 1e3:g}", *[f"{curve['figures'][target]:.1f}" for target in FREQUENCIES],
                         f"{curve['worst']:.2f}", frequency_name(curve["worst_frequency"])])
    parts.append(table(["Corner", "Load (mA)", *[f"{frequency_name(target)} (dB)" for target in FREQUENCIES],
                        "Worst (dB)", "Worst at"], rows))
    parts += [".. image:: psrr.png\n   :alt: Supply rejection of the fitted model against frequency\n", paragraph("""
        The transistor supply rejection bench, tb/psrr.sp, runs the regulator at the corner's supply
        with ac 1 on VIN, EN tied to VIN through 1 kOhm, VREF 0.9 V through 10 kOhm, 1 nF and an
        ideal 1 mA sink, and takes psrr_db at 10 kHz from a sweep of 10 points a decade from 100 Hz
        to 10 MHz. That bench was not run on the transistors here. Its own text was run on the model
        instead, with the model in place of the cells and a print of VOUT added to its control
        block. The transistors' own figure at 10 kHz and 1 mA is the psrr row of the sign-off
        run.""")]
    rows = []
    for result in results:
        point = result.get("bench")
        rows.append([result["corner"], f"{point[0]:.2f}" if point else "failed", f"{point[1]:.4f}" if point else "failed"])
    parts.append(table(["Corner", "psrr_db at 10 kHz, 1 mA (dB)", "VOUT (V)"], rows))

    # Describe the load train
    parts += [heading("Load train"), paragraph(f"""
        Each corner runs one transient on the environment of the transistor benches
        (tb/environment.spice), with EN rising at 1 us, VREF 0.9 V through 10 kOhm, 1 nF and the
        load sink that collapses below 0.2 V. The load holds {LIGHT * 1e3:g} mA until
        {TRAIN_START * 1e6:g} us, then steps {STEPS} times between {LIGHT * 1e3:g} and {HEAVY * 1e3:g} mA
        with {EDGE * 1e6:g} us edges. After each edge it holds for a time drawn uniformly from
        {HOLD[0] * 1e6:g} to {HOLD[1] * 1e6:g} us by numpy's default_rng with seed {SEED}. The
        transient takes steps of at most {MAXIMUM_STEP * 1e9:g} ns."""), paragraph("""
        Each edge is measured against the mean VOUT of the 1 us before it, which after a short hold
        need not be fully settled. The undershoot is that level less the lowest VOUT up to the next
        edge, taken on the steps up to the heavy load. The overshoot is the highest VOUT up to the
        next edge less that level, taken on the steps down to the light load. A step leaves the
        window when VOUT crosses 1.15 V or 1.25 V before the next edge, and its time outside adds
        the time from each crossing out to the crossing back. Times are from the start of the
        transient.""")]
    rows = []
    for result in results:
        train = result.get("train")
        if train is None:
            rows.append([result["corner"], *["failed"] * 8])
            continue
        rows.append([result["corner"], f"{train['settled']:.4f}",
                     f"{train['undershoot'] * 1e3:.1f} at {train['undershoot_at'] * 1e6:.1f} us",
                     f"{train['overshoot'] * 1e3:.1f} at {train['overshoot_at'] * 1e6:.1f} us",
                     f"{train['lowest']:.4f}", f"{train['highest']:.4f}",
                     f"{train['exits']} ({train['exits_heavy']} up, {train['exits_light']} down)",
                     f"{train['outside_total'] * 1e6:.2f}", f"{train['outside_longest'] * 1e6:.2f}"])
    parts.append(table(["Corner", "VOUT before the train (V)", "Worst undershoot (mV)", "Worst overshoot (mV)",
                        "Lowest VOUT (V)", "Highest VOUT (V)", "Steps leaving the window", "Time outside (us)",
                        "Longest outside (us)"], rows))
    rows = [[result["corner"],
             f"{result['train']['undershoot_range'][0] * 1e3:.1f} to {result['train']['undershoot_range'][1] * 1e3:.1f}",
             f"{result['train']['overshoot_range'][0] * 1e3:.1f} to {result['train']['overshoot_range'][1] * 1e3:.1f}",
             f"{result['train']['stop'] * 1e3:.3f}"] for result in results if "train" in result]
    if rows:
        parts += [paragraph(f"""
            The next table gives the smallest and the largest undershoot over the {STEPS // 2} steps up,
            and the smallest and the largest overshoot over the {STEPS // 2} steps down."""),
                  table(["Corner", "Undershoot spread (mV)", "Overshoot spread (mV)", "Train end (ms)"], rows)]

    # List the failures
    parts.append(heading("Failures"))
    if failures:
        parts.append(paragraph("These simulations or measurements failed in this run, and their rows read failed above."))
        parts.append("\n".join(f"* {failure}" for failure in failures) + "\n")
    else:
        parts.append(paragraph("No simulation or measurement failed in this run."))
    return "\n".join(parts)


def draw(results, run):
    """Draw the rejection against frequency, the three loads at each corner."""
    figure, axes = plt.subplots(figsize=(5.6, 3.5), dpi=100)
    colours = {LOADS[0]: "tab:blue", LOADS[1]: "tab:orange", LOADS[2]: "tab:green"}
    styles = {"tt": "-", "slow": "--", "fast": ":"}
    drawn = 0
    for result in results:
        for load, curve in result.get("curves", {}).items():
            axes.semilogx(curve["frequency"], curve["psrr_db"], styles[result["corner"]], color=colours[load],
                          linewidth=1.0, label=f"{result['corner']}, {load * 1e3:g} mA")
            drawn += 1
    if not drawn:
        raise Failure("no rejection curve to draw")
    axes.set(xlabel="frequency (Hz)", ylabel="supply rejection (dB)", xlim=(10, 1e7))
    axes.set_title(f"Supply rejection, model fitted at each corner on the schematic\n"
                   f"run {COMMAND} at commit {run['revision'][0]}", fontsize=9)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, ncol=3, loc="lower left")
    figure.tight_layout()
    figure.savefig(PLOT, dpi=100, pil_kwargs={"optimize": True})
    plt.close(figure)


# Adaptive bias loop

BIAS_DECK = kit.ROOT / "tb" / "bias_loop.sp"
BIAS_RAW = "bias_loop.raw"
BIAS_PLOT = DOC / "bias_loop.png"
BIAS_FOLDER = FOLDER / "bias"
BIAS_COMMAND = f"{COMMAND} bias"
BIAS_SOURCES = ("cells", "tb/bias_loop.sp", "tb/environment.spice", "tb/cells.spice", "lias/records.py",
                "lias/hand.py", "lias/kit.py", "lias/measure.py")
BIAS_WORKERS = 3

# Level ends and judgement
# The floor is a thousandth of the fixed tail. It judges the levels whose tail barely moves,
# where a share of the step would be a share of almost nothing.
BIAS_WINDOW = 5e-6
BIAS_BAND = 1e-3
RIPPLE_SHARE = 0.1
RIPPLE_FLOOR = 1e-9
SHORTEST_LEVEL = 2 * BIAS_WINDOW

# Section markers in the records
BIAS_BEGIN = ".. Adaptive bias loop record begins"
BIAS_END = ".. Adaptive bias loop record ends"


def say(message, record="bias"):
    """Print one progress line in a single write, so that lines from the corners' threads do not mix."""
    sys.stdout.write(f"records: {record} {message}\n")
    sys.stdout.flush()


def load_levels(time, load, shortest=SHORTEST_LEVEL):
    """Return the stretches where the load holds still, as (start, stop, load), in time order."""
    time = np.asarray(time, float)
    load = np.asarray(load, float)
    still = np.abs(np.diff(load)) <= 1e-6 * max(float(np.abs(load).max()), 1e-12)

    # Gather runs of still intervals
    levels = []
    index = 0
    while index < still.size:
        if not still[index]:
            index += 1
            continue
        first = index
        while index < still.size and still[index]:
            index += 1
        start, stop = float(time[first]), float(time[index])
        if stop - start >= shortest:
            levels.append((start, stop, float(load[first])))
    return levels


def ring_down(time, signal, edge, stop, window=BIAS_WINDOW, share=RIPPLE_SHARE, floor=RIPPLE_FLOOR):
    """Judge whether a signal settles after an edge, from its ripple at the end against its step.

    The step is the mean over the last window before stop less the mean over
    the window before the edge. The ripple is the peak-to-peak over the last
    window. The signal rings down when the ripple is at most share of the
    step, or at most floor.
    """
    before = measure.mean_between(time, signal, edge - window, edge)
    after = measure.mean_between(time, signal, stop - window, stop)
    low, high = measure.extremes_between(time, signal, stop - window, stop)
    step, ripple = after - before, high - low
    return {"before": before, "after": after, "step": step, "ripple": ripple,
            "rings_down": bool(ripple <= max(share * abs(step), floor))}


def bias_figures(plot):
    """Measure every load step of the bias loop deck's raw plot."""
    time = np.asarray(measure.scale(plot), float)
    load = np.asarray(measure.vector(plot, "iload"), float)
    vout = np.asarray(measure.vector(plot, "vout"), float)
    adaptive = np.asarray(measure.vector(plot, "tail_adaptive"), float)
    fixed = np.asarray(measure.vector(plot, "tail_fixed"), float)
    levels = load_levels(time, load)
    if len(levels) < 2:
        raise Failure(f"the load profile has {len(levels)} level of {SHORTEST_LEVEL * 1e6:g} us or more, not two")

    # Judge each step against the level before
    steps = []
    for (_, edge, before), (_, stop, after) in zip(levels, levels[1:]):
        judged = ring_down(time, adaptive, edge, stop)
        final = measure.mean_between(time, vout, stop - BIAS_WINDOW, stop)
        keep = time <= stop
        settling = measure.settling_time(time[keep], vout[keep], final, BIAS_BAND, start=edge)
        fixed_low, fixed_high = measure.extremes_between(time, fixed, stop - BIAS_WINDOW, stop)
        steps.append({"edge": edge, "stop": stop, "load_before": before, "load_after": after, "vout": final,
                      "settling": settling, "fixed_low": fixed_low, "fixed_high": fixed_high, **judged})
    return steps


def bias_corner(corner):
    """Run the bias loop deck at a corner in its own folder and measure its raw file."""
    folder = BIAS_FOLDER / corner

    # Remove an earlier run's raw file
    # A failed run would otherwise be measured on the waveforms of the one before.
    (folder / BIAS_RAW).unlink(missing_ok=True)
    say(f"{corner}: running {BIAS_DECK.name} in {folder}")
    hand.run(BIAS_DECK, corner, folder=folder)
    return read_bias(folder)


def read_bias(folder):
    """Return the raw plot of a bias loop run folder and the figures measured on it."""
    path = folder / BIAS_RAW
    if not path.is_file():
        raise Failure(f"{path} is missing")
    plot = measure.read_raw(path)
    return plot, bias_figures(plot)


def run_bias():
    """Run the bias loop deck at every corner, three at a time, and return results by corner."""
    def attempt(corner):
        try:
            plot, steps = bias_corner(corner)
        except (Failure, RuntimeError, ValueError, KeyError, OSError) as error:
            message = f"bias loop at {corner} failed: {error}"
            say(f"{corner}: {message}")
            return {"corner": corner, "failure": message}
        for step in steps:
            say(f"{corner}: {step['load_before'] * 1e3:g} to {step['load_after'] * 1e3:g} mA, "
                f"VOUT settles in {step['settling'] * 1e6:.2f} us, tail ripple {step['ripple'] * 1e12:.3g} pA "
                f"on a step of {step['step'] * 1e9:.3g} nA, "
                f"{'rings down' if step['rings_down'] else 'does not ring down'}")
        return {"corner": corner, "plot": plot, "steps": steps}

    with ThreadPoolExecutor(max_workers=BIAS_WORKERS) as pool:
        return list(pool.map(attempt, CORNERS))


def bias_document(results, run):
    """Return the bias loop section of the records, between its markers."""
    head, changed = run["revision"]
    source = f"commit {head}" + (f" with uncommitted changes in {', '.join(changed)}" if changed else "")
    parts = [BIAS_BEGIN + "\n", heading("Adaptive bias loop"), paragraph("""
        The amplifier's input pair takes a fixed tail of 1 uA from XNT and an adaptive tail that
        grows with the load. A stack of four pass-device fingers in series, XSN_1 to XSN_4, with its
        gates on GATE, carries a small share of the pass current into node SENSE. XSS subtracts
        0.5 uA from it, and the excess flows in the diode XSD_1 to XSD_4, whose quarter XTA_1
        mirrors into the tail and XFA_1 into the folding sources. The bias therefore closes
        a loop of its own from GATE through SENSE and the tail and back through the amplifier to
        GATE. This record shows whether that loop settles after a load step or oscillates."""),
        paragraph(f"""
        Unlike the records above, this one runs the transistors of the schematic cells, not the
        model, and none of its figures comes from an extracted layout. ``{BIAS_COMMAND}`` runs it
        alone and ``make records`` runs it after the model's records. The run that wrote it started
        from {source}, with {run['ngspice']}.""")]

    # Describe the bench and the judgement
    parts += [heading("Bench", "~"), paragraph("""
        The deck tb/bias_loop.sp runs the whole regulator on the environment of the other benches
        (tb/environment.spice), with EN rising at 1 us, VREF 0.9 V through 10 kOhm, 1 nF and the load
        sink. The load holds 0.1 mA for 30 us, then steps from 0.1 to 0.15 mA and back, from 0.5 to
        0.6 mA and back, from 2 to 1.8 mA and back, and from 0.1 to 2 mA and back, with steps up to
        0.5 and 2 mA between the groups. Every edge takes 1 us and every level holds 30 us after it.
        The transient takes steps of at most 20 ns. The deck writes VOUT, GATE, the load, the
        adaptive tail and the fixed tail to bias_loop.raw. The adaptive tail is the drain current of
        XTA_1, the fixed tail the drain current of XNT, both read as ngspice's
        device vectors such as ``@m.xdut.xamplifier.xta_1.msky130_fd_pr__nfet_01v8[id]``."""),
        paragraph(f"""
        Each step is judged on the adaptive tail, which you can read as the bias loop's own state.
        Its step is its mean over the last {BIAS_WINDOW * 1e6:g} us of the new level less its mean
        over the last {BIAS_WINDOW * 1e6:g} us of the level before. Its ripple is its peak-to-peak
        over the last {BIAS_WINDOW * 1e6:g} us of the new level. The loop rings down at a step when
        that ripple is at most {RIPPLE_SHARE:.0%} of the tail's step, or at most
        {RIPPLE_FLOOR * 1e9:g} nA, a thousandth of the fixed tail, where the tail barely moves. A
        loop that oscillated on its own would keep a ripple of the order of its step to the end of
        every level. VOUT settles when it last enters a band of {BIAS_BAND * 1e3:g} mV about its
        mean over the same last {BIAS_WINDOW * 1e6:g} us, and its settling time counts from the
        start of the edge.""")]

    # Sum up the corners
    parts.append(heading("Results", "~"))
    rows = []
    for result in results:
        process, vdd, temp = (kit.CORNERS[result["corner"]][key] for key in ("process", "vdd", "temp"))
        if "steps" not in result:
            rows.append([result["corner"], process, f"{vdd:g} V", f"{temp:g} C", *["failed"] * 4])
            continue
        steps = result["steps"]
        worst = max(steps, key=lambda step: step["ripple"] / max(abs(step["step"]), RIPPLE_FLOOR))
        rings = sum(step["rings_down"] for step in steps)
        rows.append([result["corner"], process, f"{vdd:g} V", f"{temp:g} C",
                     f"{min(step['fixed_low'] for step in steps) * 1e6:.4f} to "
                     f"{max(step['fixed_high'] for step in steps) * 1e6:.4f}",
                     f"{max(step['settling'] for step in steps) * 1e6:.2f}",
                     f"{worst['ripple'] * 1e12:.3g} pA on {abs(worst['step']) * 1e9:.3g} nA",
                     f"{rings} of {len(steps)}"])
    parts += [paragraph(f"""
        The first table gives each corner's conditions, the fixed tail over the last
        {BIAS_WINDOW * 1e6:g} us of every level, the longest VOUT settling, the tail ripple at the
        step where it is largest against its step, and the number of steps that ring down."""),
        table(["Corner", "Process", "Supply", "Temperature", "Fixed tail (uA)", "Longest settling (us)",
               "Largest ripple on its step", "Steps that ring down"], rows)]

    # Tabulate every step at each corner
    for result in results:
        if "steps" not in result:
            continue
        parts.append(paragraph(f"Each step at {result['corner']}, with the tail and VOUT at the end of the new level."))
        parts.append(table(
            ["Step (mA)", "Adaptive tail (uA)", "Tail step (uA)", "VOUT (V)", "VOUT settling (us)",
             "Tail ripple (pA)", "Ripple on step", "Rings down"],
            [[f"{step['load_before'] * 1e3:g} to {step['load_after'] * 1e3:g}", f"{step['after'] * 1e6:.4f}",
              f"{step['step'] * 1e6:+.4f}", f"{step['vout']:.4f}", f"{step['settling'] * 1e6:.2f}",
              f"{step['ripple'] * 1e12:.3g}", f"{step['ripple'] / abs(step['step']):.2g}" if step["step"] else "no step",
              "yes" if step["rings_down"] else "no"] for step in result["steps"]]))
    # Name the steps that leave the tail still
    still = [f"{result['corner']}, {step['load_before'] * 1e3:g} to {step['load_after'] * 1e3:g} mA"
             for result in results for step in result.get("steps", []) if abs(step["step"]) < RIPPLE_FLOOR]
    if still:
        parts.append(paragraph(f"""
            The adaptive tail moves by less than {RIPPLE_FLOOR * 1e9:g} nA at these steps, because the
            sensed current stays under the subtracted 0.5 uA on both levels. They exercise the
            regulation loop alone and say nothing about the bias loop: {'; '.join(still)}."""))

    # Show the run at tt
    parts += [".. image:: bias_loop.png\n   :alt: Adaptive tail current and VOUT against time at tt\n", paragraph("""
        The figure shows the load, VOUT and both tail currents at tt from the same run, on the
        schematic.""")]

    # List the failures
    failures = [result["failure"] for result in results if "failure" in result]
    unsettled = [f"{result['corner']}, {step['load_before'] * 1e3:g} to {step['load_after'] * 1e3:g} mA"
                 for result in results for step in result.get("steps", []) if not step["rings_down"]]
    if unsettled:
        parts.append(paragraph(f"The tail does not ring down at these steps: {', '.join(unsettled)}."))
    if failures:
        parts.append(paragraph("These runs failed, and their rows read failed above."))
        parts.append("\n".join(f"* {failure}" for failure in failures) + "\n")
    parts.append(BIAS_END + "\n")
    return "\n".join(parts)


def splice(section, begin_marker, end_marker, path=DOCUMENT):
    """Put a section into the records between its markers, in place of an earlier one or at the end."""
    text = path.read_text() if path.is_file() else heading("Records", "=")
    begin, end = text.find(begin_marker), text.find(end_marker)
    if begin >= 0 and end > begin:
        text = text[:begin] + section + text[end + len(end_marker):].lstrip("\n")
    else:
        text = text.rstrip("\n") + "\n\n" + section
    path.write_text(text)


def splice_bias(section, path=DOCUMENT):
    """Put the bias loop section into the records, in place of an earlier one or at the end."""
    splice(section, BIAS_BEGIN, BIAS_END, path)


def draw_bias(results, run, corner="tt"):
    """Draw the load, VOUT and both tail currents against time at one corner."""
    result = next((result for result in results if result["corner"] == corner and "plot" in result), None)
    if result is None:
        raise Failure(f"no bias loop run at {corner} to draw")
    plot = result["plot"]
    time = np.asarray(measure.scale(plot), float) * 1e6
    figure, axes = plt.subplots(3, 1, figsize=(5.6, 4.6), dpi=100, sharex=True,
                                gridspec_kw={"height_ratios": (1, 2, 2)})
    axes[0].plot(time, measure.vector(plot, "iload") * 1e3, color="tab:grey", linewidth=1.0)
    axes[0].set(ylabel="load (mA)")
    axes[1].plot(time, measure.vector(plot, "vout"), color="tab:blue", linewidth=1.0)
    axes[1].set(ylabel="VOUT (V)", ylim=(1.05, 1.35))
    axes[2].plot(time, measure.vector(plot, "tail_adaptive") * 1e6, color="tab:orange", linewidth=1.0,
                 label="adaptive, XTA_1")
    axes[2].plot(time, measure.vector(plot, "tail_fixed") * 1e6, "--", color="tab:green", linewidth=1.0,
                 label="fixed, XNT")
    top = 1.4 * max(float(np.max(measure.vector(plot, "tail_adaptive"))), float(np.max(measure.vector(plot, "tail_fixed"))))
    axes[2].set(ylabel="tail (uA)", xlabel="time (us)", xlim=(0, time[-1]), ylim=(-0.05 * top * 1e6, top * 1e6))
    axes[2].legend(fontsize=7, loc="upper left", ncol=2)
    for axis in axes:
        axis.grid(alpha=0.3)
    head, changed = run["revision"]
    axes[0].set_title(f"Adaptive bias loop at {corner}, transistors of the schematic\n"
                      f"run {BIAS_COMMAND} at {head}" + (" with uncommitted changes" if changed else ""),
                      fontsize=8)
    figure.tight_layout()
    figure.savefig(BIAS_PLOT, dpi=100, pil_kwargs={"optimize": True})
    plt.close(figure)


def bias_record(run=None):
    """Run the bias loop record, write its section and plot, and return its failures."""
    run = dict(run or {"ngspice": ngspice_version()}, revision=revision(BIAS_SOURCES))
    say(f"starting from commit {run['revision'][0]} with {run['ngspice']}")
    results = run_bias()
    failures = [result["failure"] for result in results if "failure" in result]
    failures += [f"bias loop at {result['corner']} does not ring down from {step['load_before'] * 1e3:g} to "
                 f"{step['load_after'] * 1e3:g} mA" for result in results for step in result.get("steps", [])
                 if not step["rings_down"]]

    # Write what the run has
    try:
        say(f"drawing {BIAS_PLOT}")
        draw_bias(results, run)
    except (Failure, ValueError, KeyError, OSError) as error:
        failures.append(f"drawing {BIAS_PLOT.name} failed: {error}")
    splice_bias(bias_document(results, run))
    say(f"wrote its section into {DOCUMENT}")
    return failures


# Output sink loop

SINK_DECK = kit.ROOT / "tb" / "sink_loop.sp"
SINK_CELL = kit.ROOT / "cells" / "lias_amplifier.spice"
SINK_FOLDER = FOLDER / "sink"
SINK_COMMAND = f"{COMMAND} sink"
SINK_SOURCES = ("cells", "tb/sink_loop.sp", "tb/cells.spice", "signoff/corners.toml", "lias/records.py",
                "lias/hand.py", "lias/kit.py", "lias/measure.py")
SINK_UNIT = "@m.xamplifier.{name}.msky130_fd_pr__nfet_01v8[id]"

# Phase of the loop at the sweep's first point
# Its gain there counts as the DC gain only while its phase lies this close to zero, where a
# single pole above that frequency would leave the gain within 1.5% of its DC value.
FLAT_PHASE = 10.0

# Section markers in the records
SINK_BEGIN = ".. Output sink loop record begins"
SINK_END = ".. Output sink loop record ends"

# SPICE scale suffixes
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(word):
    """Return the value of a SPICE number such as 0.3m."""
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", word.strip().lower())
    if found is None:
        raise Failure(f"{word!r} is not a SPICE number")
    return float(found[1]) * SUFFIXES.get(found[2], 1.0)


def sink_bench(text):
    """Return the pushed currents of the sink loop deck as (word, value), its load and its sweep."""
    pushes = re.search(r"(?m)^\s*foreach\s+push\s+(.+?)\s*$", text)
    load = re.search(r"(?mi)^ILOAD\s+VOUT\s+0\s+(\S+)\s*$", text)
    sweep = re.search(r"(?m)^\s*ac\s+dec\s+(\d+)\s+(\S+)\s+(\S+)\s*$", text)
    if pushes is None or load is None or sweep is None:
        raise Failure(f"{SINK_DECK.name} lacks the foreach over the pushed currents, ILOAD or the ac sweep")
    if not re.search(r"(?m)^\s*write\s+sink_loop_\{\$push\}\.raw\s", text):
        raise Failure(f"{SINK_DECK.name} does not write sink_loop_{{$push}}.raw")
    return ([(word, spice_number(word)) for word in pushes[1].split()], spice_number(load[1]),
            (int(sweep[1]), spice_number(sweep[2]), spice_number(sweep[3])))


def sink_units(cell=SINK_CELL):
    """Return the instance names of the output sink's units, the nfets from VOUT to VSS on SINKGATE."""
    units = re.findall(r"(?mi)^(XSK_\d+)\s+VOUT\s+SINKGATE\s+VSS\s", cell.read_text())
    if not units:
        raise Failure(f"{cell.name} has no sink units XSK_ from VOUT on SINKGATE")
    return units


def sink_deck(text, units):
    """Return the sink loop deck's text with its include made absolute and prints after each operating point."""
    total = " + ".join(SINK_UNIT.format(name=name.lower()) for name in units)

    # Print the sink's current and VOUT
    def prints(match):
        indent = match[1]
        return (f"{indent}op\n{indent}let sink_current = {total}\n{indent}print sink_current\n"
                f"{indent}let output_voltage = v(vout)\n{indent}print output_voltage")

    text, count = re.subn(r"(?m)^(\s*)op\s*$", prints, text)
    if count != 1:
        raise Failure(f"{SINK_DECK.name} has {count} op lines, not one")

    # Point the include at tb
    # The derived deck runs from build/records/sink, where the relative include would not resolve.
    text, count = re.subn(r"(?m)^\.include\s+cells\.spice\s*$", f".include {SINK_DECK.parent / 'cells.spice'}", text)
    if count != 1:
        raise Failure(f"{SINK_DECK.name} does not include cells.spice")
    return text


def loop_gain(plot):
    """Return the frequency and the return ratio T = -v(fb) / v(inn) of a sink loop raw plot."""
    frequency = np.asarray(measure.scale(plot), float)
    returned = np.asarray(measure.vector(plot, "fb"), complex)
    injected = np.asarray(measure.vector(plot, "inn"), complex)
    with np.errstate(divide="ignore", invalid="ignore"):
        return frequency, -returned / injected


def loop_figures(frequency, gain, flat=FLAT_PHASE):
    """Return the DC gain in dB, the crossover in Hz and the phase margin in degrees of a return ratio."""
    frequency = np.asarray(frequency, float)
    gain = np.asarray(gain, complex)
    if frequency.ndim != 1 or frequency.size < 2 or gain.shape != frequency.shape:
        raise Failure(f"the loop gain has {gain.size} points on {frequency.size} frequencies")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(gain))):
        raise Failure("the loop gain or its frequencies are not finite")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise Failure("the frequencies are not positive and rising")

    # Check the sweep starts in the flat band
    start = math.degrees(np.angle(gain[0]))
    if abs(start) > flat:
        raise Failure(f"the loop's phase at {frequency[0]:.4g} Hz is {start:.1f} degrees, not within {flat:g} of zero")

    # Measure the crossover and margin
    try:
        crossover = measure.unity_frequency(frequency, gain)
        margin = measure.phase_margin(frequency, gain)
    except ValueError as error:
        raise Failure(f"the loop gain cannot be measured: {error}") from None
    return {"gain_db": 20 * math.log10(abs(gain[0])), "start_phase": start, "crossover": crossover, "margin": margin}


def read_sink(folder, log, pushes):
    """Return the sink's current, VOUT and the loop figures at each pushed current of a sink loop run."""
    found = kit.all_values(log)
    currents, voltages = found.get("sink_current", []), found.get("output_voltage", [])
    if len(currents) != len(pushes) or len(voltages) != len(pushes):
        raise Failure(f"the run printed {len(currents)} sink currents and {len(voltages)} VOUT for "
                      f"{len(pushes)} pushed currents")
    points = []
    for (word, push), current, vout in zip(pushes, currents, voltages):
        path = folder / f"sink_loop_{word}.raw"
        if not path.is_file():
            raise Failure(f"{path} is missing")
        try:
            plot = measure.read_raw(path, "AC")
            figures = loop_figures(*loop_gain(plot))
        except (ValueError, KeyError) as error:
            raise Failure(f"{path.name} cannot be measured: {error}") from None
        except Failure as error:
            raise Failure(f"{path.name}: {error}") from None
        points.append({"push": push, "sink": current, "vout": vout, **figures})
    return points


def sink_corner(corner, deck, pushes):
    """Run the derived sink loop deck at a corner in its own folder and measure its run."""
    folder = SINK_FOLDER / corner

    # Remove an earlier run's raw files
    # A failed run would otherwise be measured on the loop of the one before.
    for stale in folder.glob("sink_loop_*.raw"):
        stale.unlink()
    say(f"{corner}: running {SINK_DECK.name} in {folder}", "sink")
    log, _ = hand.run(deck, corner, folder=folder)
    return read_sink(folder, log, pushes)


def run_sink():
    """Run the sink loop deck at every corner, one after another, and return its bench and results by corner.

    The bench is the pushed currents and the load that the deck sets, or None when the deck
    cannot be read.
    """
    try:
        text = SINK_DECK.read_text()
        pushes, load, sweep = sink_bench(text)
        units = sink_units()
        deck = SINK_FOLDER / SINK_DECK.name
        deck.parent.mkdir(parents=True, exist_ok=True)
        deck.write_text(sink_deck(text, units))
    except (Failure, OSError) as error:
        message = f"preparing the sink loop deck failed: {error}"
        say(message, "sink")
        return None, [{"corner": corner, "failure": message} for corner in CORNERS]
    bench = {"pushes": [value for _, value in pushes], "load": load, "sweep": sweep, "units": units}

    # Run and measure each corner
    results = []
    for corner in CORNERS:
        try:
            points = sink_corner(corner, deck, pushes)
        except (Failure, RuntimeError, ValueError, KeyError, OSError) as error:
            message = f"sink loop at {corner} failed: {error}"
            say(f"{corner}: {message}", "sink")
            results.append({"corner": corner, "failure": message})
            continue
        for point in points:
            say(f"{corner}: pushed {point['push'] * 1e3:g} mA, sink {point['sink'] * 1e3:.4f} mA, "
                f"VOUT {point['vout']:.4f} V, gain {point['gain_db']:.1f} dB, crossover "
                f"{frequency_name(point['crossover'])}, margin {point['margin']:.1f} degrees", "sink")
        results.append({"corner": corner, "points": points})
    return bench, results


def sink_document(results, bench, run):
    """Return the output sink loop section of the records, between its markers."""
    head, changed = run["revision"]
    source = f"commit {head}" + (f" with uncommitted changes in {', '.join(changed)}" if changed else "")
    # Name the bench's values
    # The deck and the cell give them, and a deck that cannot be read leaves them general.
    units, load, pushed = "nfet units", "its load", "each of its currents"
    start, stop, points = "the lowest frequency", "the highest", "the deck's density"
    if bench is not None:
        units = f"{len(bench['units'])} nfet units, {bench['units'][0]} to {bench['units'][-1]}"
        load = f"a load of {bench['load'] * 1e3:g} mA"
        words = [f"{push * 1e3:g}" for push in bench["pushes"]]
        pushed = (f"{', '.join(words[:-1])} or {words[-1]}" if len(words) > 1 else words[0]) + " mA"
        points, start, stop = bench["sweep"]
        start, stop, points = frequency_name(start), frequency_name(stop), f"{points} points a decade"

    # Describe the loop and the run
    parts = [SINK_BEGIN + "\n", heading("Output sink loop"), paragraph(f"""
        When VOUT rises past its regulated level, the amplifier takes the excess current from VOUT
        to VSS through an output sink of {units}. A pair of its own, XKA and XKB, compares FB on
        INN with VREF. Once FB lies some 21 to 24 mV above VREF, the pair's excess reaches a pfet
        diode, whose copies lift the gate and feed the sink's diode XSD, less 9 uA. A copy of 1/50
        of the sink's current lifts the gate as well. The sink, the divider and the 1 nF on VOUT
        therefore close a local loop from VOUT through FB, the pair and SINKGATE back to VOUT. This
        record gives that loop's gain, crossover and phase margin while the sink carries current.
        Its voltage ratio overstates the margin, as the bench below explains. The loop rings when
        current is pushed into VOUT, so nothing may push current into VOUT."""),
        paragraph(f"""
        Like the bias loop record, this one runs the transistors of the schematic cells, not the
        model, and none of its figures comes from an extracted layout. ``{SINK_COMMAND}`` runs it
        alone and ``make records`` runs it after the bias loop record. The run that wrote it
        started from {source}, with {run['ngspice']}.""")]

    # Describe the bench and the measurement
    parts += [heading("Bench", "~"), paragraph(f"""
        The deck tb/sink_loop.sp wires the leaf cells as the top level at the corner's supply, with
        EN tied to VIN through 1 kOhm and VREF 0.9 V through 10 kOhm. It breaks the loop at INN as
        tb/loop.sp breaks the main loop. An inductor of 1 GH closes FB onto INN for the operating
        point, and a capacitor of 1 F carries ac 1 onto INN. VOUT holds 1 nF and {load}, and a
        current source pushes {pushed} into VOUT. The clamp holds the pass device at its floor, so
        the sink carries nearly all of the pushed current less the load. At each pushed current the
        deck finds the operating point, sweeps from {start} to {stop} at {points} and writes v(fb)
        and v(inn) to a raw file of its own."""), paragraph(f"""
        The record runs the deck's own text through lias.hand at each corner in turn, in
        build/records/sink, with one change. After each operating point it prints VOUT and the
        sink's current, the sum of the drain currents of the sink's units. The loop gain is
        ``T = -v(fb) / v(inn)``. Its DC gain is abs(T) at {start}, which the record accepts only
        while the phase of T there lies within {FLAT_PHASE:g} degrees of zero. The crossover is the
        highest frequency where abs(T) falls through 1, and the phase margin is 180 degrees plus the
        phase of T there. lias/measure.py interpolates both in log frequency. INN also feeds the
        main pair, so T includes the main loop's path through the gate as well."""), paragraph("""
        The ideal source on INN leaves out FB's loading by INN. The gates on INN, those of the main
        pair and of the boost and sink comparators, no longer load the divider's tap, which removes
        a pole near the loop's crossover. The extracted amplifier, which this record does not run,
        costs more phase still. The margins below therefore overstate the loop's margin.""")]

    # Tabulate every pushed current at each corner
    rows = []
    for result in results:
        if "points" not in result:
            rows.append([result["corner"], *["failed"] * 6])
            continue
        for point in result["points"]:
            rows.append([result["corner"], f"{point['push'] * 1e3:g}", f"{point['sink'] * 1e3:.3f}",
                         f"{point['vout']:.4f}", f"{point['gain_db']:.1f}", frequency_name(point["crossover"]),
                         f"{point['margin']:.1f}"])
    parts += [heading("Results", "~"), paragraph("""
        The table gives the sink's current and VOUT at each operating point with the loop's figures.
        The process, supply, temperature and passives of each corner are those of the conditions
        table above."""),
        table(["Corner", "Pushed (mA)", "Sink (mA)", "VOUT (V)", "DC gain (dB)", "Crossover",
               "Phase margin (degrees)"], rows)]

    # List the failures
    failures = [result["failure"] for result in results if "failure" in result]
    if failures:
        parts.append(paragraph("These runs failed, and their rows read failed above."))
        parts.append("\n".join(f"* {failure}" for failure in failures) + "\n")
    parts.append(SINK_END + "\n")
    return "\n".join(parts)


def sink_record(run=None):
    """Run the output sink loop record, write its section and return its failures."""
    run = dict(run or {"ngspice": ngspice_version()}, revision=revision(SINK_SOURCES))
    say(f"starting from commit {run['revision'][0]} with {run['ngspice']}", "sink")
    bench, results = run_sink()
    failures = [result["failure"] for result in results if "failure" in result]

    # Write what the run has
    splice(sink_document(results, bench, run), SINK_BEGIN, SINK_END)
    say(f"wrote its section into {DOCUMENT}", "sink")
    return failures


def main():
    parser = argparse.ArgumentParser(description="Run the long records and write doc/records.rst.")
    parser.add_argument("part", nargs="?", default="all", choices=["all", "bias", "sink"],
                        help="bias runs the adaptive bias loop record alone, sink the output sink loop record")
    arguments = parser.parse_args()

    # Run the bias or the sink loop record alone
    if arguments.part in ("bias", "sink"):
        failures = bias_record() if arguments.part == "bias" else sink_record()
        for failure in failures:
            print(f"records: failed: {failure}", flush=True)
        return 1 if failures else 0

    if not model.OSDI.is_file():
        print(f"records: {model.OSDI} is missing; run make model", file=sys.stderr)
        return 1
    run = {"revision": revision(), "ngspice": ngspice_version()}
    print(f"records: starting from commit {run['revision'][0]} with {run['ngspice']}", flush=True)
    results = [run_corner(corner) for corner in CORNERS]
    failures = [f"{result['corner']}: {failure}" for result in results for failure in result["failures"]]

    # Write what the run has
    try:
        print(f"records: drawing {PLOT}", flush=True)
        draw(results, run)
    except (Failure, ValueError, OSError) as error:
        failures.append(f"drawing {PLOT.name} failed: {error}")
    DOCUMENT.write_text(document(results, run, failures))
    print(f"records: wrote {DOCUMENT}", flush=True)
    failures += bias_record(run)
    failures += sink_record(run)
    for failure in failures:
        print(f"records: failed: {failure}", flush=True)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
