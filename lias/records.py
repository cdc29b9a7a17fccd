"""Long records on the model"""

import math
import re
import subprocess
import sys
import textwrap
import traceback

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from . import kit, measure, model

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
           "tb/model_gain.sp", "tb/model_drive.sp")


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

def revision():
    """Return the commit the run started from, and the sources that differ from it."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=kit.ROOT, capture_output=True, text=True)
    status = subprocess.run(["git", "status", "--porcelain", "--", *SOURCES], cwd=kit.ROOT, capture_output=True, text=True)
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
    "offset_mv": ("Input offset", "mV"), "gm_us": ("Transconductance", "uS"), "a0_db": ("DC gain", "dB"),
    "p1_hz": ("First pole", "Hz"), "p2_hz": ("Second pole", "Hz"), "cc_pf": ("Miller capacitance", "pF"),
    "unity_khz": ("Amplifier unity frequency", "kHz"), "slew_sink_ua": ("Sink slew current", "uA"),
    "slew_source_ua": ("Source slew current", "uA"), "boost_ua": ("Boost current", "uA"),
    "boost_threshold_mv": ("Boost threshold", "mV"), "boost_delay_us": ("Boost delay", "us"),
    "steer_v": ("Steering voltage", "V"), "lift_ua": ("Lift current", "uA"), "wake_delay_us": ("Wake-up delay", "us"),
    "pass_threshold_v": ("Pass device threshold", "V"), "drive_fit_error_ua": ("Drive fit error", "uA"),
    "steer_fit_error_pct": ("Steering fit error", "%"), "pass_fit_error_pct": ("Pass device fit error", "%"),
}


def frequency_name(value):
    for scale, unit in ((1e6, "MHz"), (1e3, "kHz"), (1.0, "Hz")):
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
        For each corner the run fits the model to the gain and drive decks (tb/model_gain.sp and
        tb/model_drive.sp) on the schematic cells, as lias.model's context does outside sign-off, and
        then runs the records on the fitted model alone. The fit's own figures therefore come from the
        schematic, and every other figure from the model fitted at that corner on the schematic. No
        figure here comes from an extracted layout.""")]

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


def main():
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
    for failure in failures:
        print(f"records: failed: {failure}", flush=True)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
