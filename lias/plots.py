"""Datasheet plots of wake-up, output sink, range change, load step, loop gain and dose"""

import argparse
import contextlib
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from . import benches, hand, kit, measure, post

DOC = kit.ROOT / "doc"

# Output window of the specification, in volts
WINDOW = (1.15, 1.25)

# Output window of the 0.9 V range, in volts
WINDOW_0V9 = (0.8625, 0.9375)

# Limit of the light-load wake-up peak, in volts
PEAK_LIMIT = 1.3

# Start of the range change plot, in us, past both wake-ups
RANGE_CHANGE_START = 10

# Corners of the wake-up plot
WAKEUP_CORNERS = ("tt", "slow", "fast")

# ngspice runs at a time, unless --jobs says otherwise
PARALLEL = 3

# Dose sweep, in volts of threshold shift
DOSE_SPECIFIED = 0.175
DOSE_STEP = 0.025
DOSE_TOP = 0.5


def substitute(text, pattern, replacement, what):
    """Return text with the single line that pattern matches replaced, or fail when none or several match."""
    text, count = re.subn(pattern, replacement, text)
    if count != 1:
        raise RuntimeError(f"{what}: {count} lines match {pattern!r}, expected one")
    return text


def revision():
    """Return the commit checked out, marked where cells/, tb/ or the corners differ from it.

    Call it before the runs, since others may commit while they go.
    """
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=kit.ROOT, capture_output=True,
                                text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "diff", "--quiet", "HEAD", "--", "cells", "tb", "signoff/corners.toml"],
                                 cwd=kit.ROOT).returncode
    except (OSError, subprocess.CalledProcessError):
        return "commit unknown"
    if changed not in (0, 1):
        return "commit unknown"
    return f"commit {commit}" + (" with local changes" if changed else "")


def corner_text(corner):
    """Return a corner's name with its process where that differs, its supply and its temperature."""
    values = kit.CORNERS[corner]
    process = "" if values["process"] == corner else f" {values['process']}"
    return f"{corner}{process}, {values['vdd']} V, {values['temp']} C"


def sink_units():
    """Return the instance names of the output sink's units in the amplifier, lower case."""
    text = (kit.ROOT / "cells" / "lias_amplifier.spice").read_text()
    units = re.findall(r"(?m)^(XSK_\d+)\s+VOUT\s+SINKGATE\s+VSS\s", text)
    if not units:
        raise RuntimeError("cells/lias_amplifier.spice: no sink unit XSK_n from VOUT found")
    return [unit.lower() for unit in units]


def waveforms(bench, vectors, corner="tt", name=None, edit=None):
    """Run a bench at a corner with its transient written to a raw file, and return the plot.

    edit, when given, changes the composed deck's text before the run, and name
    then keeps the run's folder apart from the bench's own.
    """
    deck = kit.ROOT / "tb" / f"{bench}.sp"
    text = hand.compose(deck, corner)
    if edit is not None:
        text = edit(text)
    name = name or bench
    folder = kit.BUILD / "plots" / f"{name}.{corner}"
    raw = folder / f"{bench}.plot.raw"
    text = re.sub(r"(?m)^(tran .*)$", lambda match: f"{match[1]}\nwrite {raw} {' '.join(vectors)}", text, count=1)
    print(f"running {bench} at {corner} in {folder}", file=sys.stderr, flush=True)
    kit.run(text, folder, bench)
    return measure.read_raw(raw)


def peak_after_enable(plot, output):
    """Return the highest value of an output after EN crosses half of VIN, rising, and its time."""
    time = measure.scale(plot)
    enabled = measure.crossing(time, measure.vector(plot, "en"), measure.vector(plot, "vin")[0] / 2, rising=True)
    after = time >= enabled
    index = np.argmax(np.where(after, output, -np.inf))
    return output[index], time[index]


def wakeup(jobs=PARALLEL):
    """Draw VOUT after enable at 0.1, 1 and 2 mA, with EN, at typical, slow and fast."""
    runs = [("wakeup", ["v(en)", "v(vin)", "v(vout)", "v(voutlight)"], corner) for corner in WAKEUP_CORNERS]
    runs += [("wakeup_heavy", ["v(en)", "v(vin)", "v(vout)"], corner) for corner in WAKEUP_CORNERS]
    provenance = revision()
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        plots = list(pool.map(lambda run: waveforms(*run), runs))
    count = len(WAKEUP_CORNERS)

    # Draw one panel a corner
    figure, panels = plt.subplots(1, count, figsize=(9, 3.3), dpi=100, sharey=True)
    for axes, corner, plot, heavy in zip(panels, WAKEUP_CORNERS, plots[:count], plots[count:]):
        outputs = [(plot, "voutlight", "0.1 mA"), (plot, "vout", "1 mA"), (heavy, "vout", "2 mA")]
        peaks = [peak_after_enable(source, measure.vector(source, node))[0] for source, node, _ in outputs]
        print(f"wake-up at {corner}: highest VOUT " + ", ".join(f"{peak:.4f} V at {load}"
                                                               for peak, (_, _, load) in zip(peaks, outputs)),
              file=sys.stderr)
        time = measure.scale(plot) * 1e6
        axes.plot(time, measure.vector(plot, "en"), color="0.6", label="EN")
        for source, node, load in outputs:
            axes.plot(measure.scale(source) * 1e6, measure.vector(source, node), label=f"VOUT, {load}")
        axes.axhspan(*WINDOW, color="0.9")
        axes.set(xlabel="time (us)", title=corner_text(corner), xlim=(0.5, 12))
        axes.title.set_fontsize(9)
        axes.grid(alpha=0.3)
    panels[0].set_ylabel("volts")
    panels[-1].legend(loc="lower right", fontsize=8)
    figure.suptitle(f"Wake-up after enable (schematic, wakeup and wakeup_heavy benches, {provenance})", fontsize=10)
    figure.tight_layout()
    path = DOC / "wakeup.png"
    figure.savefig(path)
    return path


def wakeup_sink(corner="fast"):
    """Draw VOUT, the pass gate and the output sink's current through one wake-up at 0.1 mA.

    The sink's current is the sum of its units' drain currents, which ngspice
    gives as device vectors of the kit's nfet inside each unit.
    """
    units = [f"@m.xdut.xamplifier.{unit}.msky130_fd_pr__nfet_01v8[id]" for unit in sink_units()]
    probes = ["v(xdut.gate)", *units]

    # Save the gate and sink units
    def save_probes(text):
        return substitute(text, r"(?m)^save .*$", lambda match: f"{match[0]} {' '.join(probes)}", "tb/peak.sp")

    provenance = revision()
    plot = waveforms("peak", ["v(en)", "v(vin)", "v(vout)", *probes], corner, "peak_sink", save_probes)
    time = measure.scale(plot)
    output = measure.vector(plot, "vout")
    gate = measure.vector(plot, "xdut.gate")
    sink = sum(measure.vector(plot, unit) for unit in units)

    # Report the peak and sink pulse
    peak, peak_time = peak_after_enable(plot, output)
    sink_peak, sink_time = peak_after_enable(plot, sink)
    above = time[sink >= sink_peak / 10]
    charge = np.trapezoid(np.clip(sink, 0, None), time)
    print(f"wake-up at 0.1 mA at {corner}: {len(units)} sink units, highest VOUT {peak:.4f} V "
          f"at {peak_time * 1e6:.3f} us", file=sys.stderr)
    print(f"sink: highest {sink_peak * 1e3:.3f} mA at {sink_time * 1e6:.3f} us, above a tenth of that from "
          f"{above[0] * 1e6:.3f} to {above[-1] * 1e6:.3f} us, {charge * 1e12:.1f} pC in all, "
          f"{sink[-1] * 1e6:.4f} uA at the end", file=sys.stderr)
    print(f"gate: lowest {gate.min():.4f} V, {gate[-1]:.4f} V at the end, VOUT {output[-1]:.4f} V "
          f"at the end", file=sys.stderr)

    # Draw VOUT, gate and sink
    figure, (top, middle, bottom) = plt.subplots(3, 1, figsize=(6, 5), dpi=100, sharex=True,
                                                  height_ratios=(2, 1.2, 1.2))
    scale = time * 1e6
    top.axhspan(*WINDOW, color="0.9")
    top.axhline(PEAK_LIMIT, color="C3", linestyle="--", linewidth=0.8, label=f"peak limit, {PEAK_LIMIT} V")
    top.plot(scale, output, color="C0", label=f"VOUT, highest {peak:.3f} V")
    top.set(ylabel="VOUT (V)", ylim=(1.1, 1.32),
            title=f"Wake-up at 0.1 mA, {corner_text(corner)}\n(schematic, peak bench, {provenance})")
    top.title.set_fontsize(10)
    top.legend(loc="lower right", fontsize=8)
    middle.plot(scale, gate, color="C1")
    middle.set(ylabel="GATE (V)")
    bottom.plot(scale, sink * 1e3, color="C2", label=f"{len(units)} units, highest {sink_peak * 1e3:.2f} mA")
    bottom.set(xlabel="time (us)", ylabel="sink (mA)", xlim=(1, 6))
    bottom.legend(loc="upper right", fontsize=8)
    for axes in (top, middle, bottom):
        axes.grid(alpha=0.3)
    figure.tight_layout()
    path = DOC / "wakeup_sink.png"
    figure.savefig(path)
    return path


def range_change(corner="tt"):
    """Draw VOUT of the range_change bench's two regulators and their VSEL through one range change each."""
    provenance = revision()
    vectors = ["v(vin)", "v(vselraise)", "v(vsellower)", "v(voutraise)", "v(voutlower)"]
    plot = waveforms("range_change", vectors, corner)
    time = measure.scale(plot)

    # Measure the changes as the bench's post does
    folder = kit.BUILD / "plots" / f"range_change.{corner}"
    figures = post.range_change(folder)
    times = {name: value for name, value in figures if name != "vout_peak"}
    raise_time, lower_time = times["t_raise_us"], times["t_lower_us"]
    raise_peak, lower_peak = [value for name, value in figures if name == "vout_peak"]
    print(f"range change at {corner}: 0.9 to 1.2 V in {raise_time:.3f} us, highest {raise_peak:.4f} V; "
          f"1.2 to 0.9 V in {lower_time:.3f} us, highest {lower_peak:.4f} V", file=sys.stderr)

    # Find each VSEL edge
    half = measure.vector(plot, "vin")[0] / 2
    raise_edge = measure.crossing(time, measure.vector(plot, "vselraise"), half, rising=False)
    lower_edge = measure.crossing(time, measure.vector(plot, "vsellower"), half, rising=True)
    for name, output, edge in (("raised", "voutraise", raise_edge), ("lowered", "voutlower", lower_edge)):
        print(f"{name} regulator: VSEL edge at {edge * 1e6:.3f} us, VOUT "
              f"{measure.value_at(time, measure.vector(plot, output), edge):.4f} V before it, "
              f"{measure.vector(plot, output)[-1]:.4f} V at the end", file=sys.stderr)
    lowest, _ = measure.extremes_between(time, measure.vector(plot, "voutlower"), lower_edge, time[-1])
    print(f"lowered regulator: lowest VOUT {lowest:.4f} V after its edge", file=sys.stderr)

    # Draw both outputs and both VSEL inputs
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.2), dpi=100, sharex=True, height_ratios=(2.4, 1))
    scale = time * 1e6
    top.axhspan(*WINDOW, color="0.9")
    top.axhspan(*WINDOW_0V9, color="0.9")
    top.axhline(PEAK_LIMIT, color="C3", linestyle="--", linewidth=0.8, label=f"peak limit, {PEAK_LIMIT} V")
    top.plot(scale, measure.vector(plot, "voutraise"), color="C0",
             label=f"VOUT, 0.9 to 1.2 V, in its window {raise_time:.2f} us after VSEL")
    top.plot(scale, measure.vector(plot, "voutlower"), color="C1",
             label=f"VOUT, 1.2 to 0.9 V, in its window {lower_time:.2f} us after VSEL")
    for edge, delay, color in ((raise_edge, raise_time, "C0"), (lower_edge, lower_time, "C1")):
        top.axvline(edge * 1e6 + delay, color=color, linestyle=":", linewidth=0.8)
    top.set(ylabel="VOUT (V)", ylim=(0.8, 1.33),
            title=f"Range change at 0.1 mA, {corner_text(corner)}\n(schematic, range_change bench, {provenance})")
    top.title.set_fontsize(10)
    top.legend(loc="center right", fontsize=8)
    bottom.plot(scale, measure.vector(plot, "vselraise"), color="C0", label="VSEL, falling")
    bottom.plot(scale, measure.vector(plot, "vsellower"), color="C1", label="VSEL, rising")
    bottom.set(xlabel="time (us)", ylabel="VSEL (V)", xlim=(RANGE_CHANGE_START, scale[-1]), ylim=(-0.1, 2.0))
    bottom.legend(loc="center left", fontsize=8)
    for axes in (top, bottom):
        axes.grid(alpha=0.3)
    figure.tight_layout()
    path = DOC / "range_change.png"
    figure.savefig(path)
    return path


def loadstep():
    plot = waveforms("loadstep", ["v(vout)", "v(pg)"])
    time = measure.scale(plot) * 1e6
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4), dpi=100, sharex=True, height_ratios=(2, 1))
    top.plot(time, measure.vector(plot, "vout"))
    top.set(ylabel="VOUT (V)", ylim=(1.0, 1.35),
            title="Load step at typical (schematic, loadstep bench)")
    for edge in (14, 30):
        top.axvspan(edge, edge + 2, color="0.9")
    bottom.plot(time, measure.vector(plot, "pg"), color="C1")
    bottom.set(xlabel="time (us)", ylabel="PG (V)", xlim=(10, 46), ylim=(-0.1, 2.0))
    for axes in (top, bottom):
        axes.grid(alpha=0.3)
    figure.tight_layout()
    path = DOC / "loadstep.png"
    figure.savefig(path)
    return path


def loop(corner="tt"):
    """Draw the loop gain's magnitude and phase at 0.1 and 2 mA, with each load's phase margin."""
    folder = kit.BUILD / "plots" / f"loop.{corner}"
    text = hand.compose(kit.ROOT / "tb" / "loop.sp", corner)

    # Write one raw file a load
    # The bench sweeps its loads in a foreach loop, so the file name takes the loop variable.
    # The braces end the variable's name, which ngspice would otherwise run on into the suffix.
    text = substitute(text, r"(?m)^(\s*)(ac .*)$",
                      lambda match: f"{match[1]}{match[2]}\n{match[1]}write {folder}/plot_{{$load}}.raw v(fb) v(inn)",
                      "tb/loop.sp")

    # Remove raw files of earlier runs
    for stale in folder.glob("plot_*.raw"):
        stale.unlink()
    kit.run(text, folder, "loop")

    # Draw
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4), dpi=100, sharex=True)
    for load, label in (("0.1m", "0.1 mA"), ("2m", "2 mA")):
        plot = measure.read_raw(folder / f"plot_{load}.raw")
        frequency = measure.scale(plot)
        gain = -measure.vector(plot, "fb") / measure.vector(plot, "inn")
        margin = measure.phase_margin(frequency, gain)
        unity = measure.unity_frequency(frequency, gain)
        print(f"loop at {label}: phase margin {margin:.1f} deg, unity gain at {unity / 1e3:.1f} kHz", file=sys.stderr)
        phase = np.degrees(np.unwrap(np.angle(gain)))
        line, = top.semilogx(frequency, 20 * np.log10(np.abs(gain)), label=f"{label}, phase margin {margin:.1f} deg")
        bottom.semilogx(frequency, phase, color=line.get_color())

        # Mark the unity-gain crossing
        top.plot(unity, 0, "o", color=line.get_color(), markersize=4)
        bottom.plot(unity, np.interp(np.log(unity), np.log(frequency), phase), "o", color=line.get_color(), markersize=4)
    top.axhline(0, color="0.5", linewidth=0.8)
    bottom.axhline(-180, color="0.5", linewidth=0.8)
    top.set(ylabel="|T| (dB)", title="Loop gain at typical (schematic, loop bench)")
    bottom.set(xlabel="frequency (Hz)", ylabel="phase of T (deg)", xlim=(10, 1e8))
    for axes in (top, bottom):
        axes.grid(alpha=0.3)
    top.legend(loc="lower left")
    figure.tight_layout()
    path = DOC / "loop.png"
    figure.savefig(path)
    return path


def dose_point(dvth, corner="dose"):
    """Compose the dose bench with one threshold shift, and return the deck and its pfet count."""
    values = kit.CORNERS[corner]
    header = kit.corner_header(corner) + f".param vdd={values['vdd']} dose_dvth={dvth} dose_mu={values['dose_mu']}\n"
    cells = [kit.ROOT / "cells" / f"{name}.spice" for name in kit.CELLS] + [benches.TOP]
    folder = kit.BUILD / "plots" / f"dose.{round(dvth * 1e3)}mv"

    # Keep the dose step's counts off the table
    with contextlib.redirect_stdout(sys.stderr):
        return benches.compose(kit.ROOT / "tb" / "dose.sp", header, cells, folder, dvth, values["dose_mu"])


def dose_output(deck, expected):
    """Run one composed dose deck and return the lowest and highest VOUT at 2 mA."""
    found = kit.all_values(benches.run(deck, expected)).get("vout", [])
    if len(found) != 2:
        raise RuntimeError(f"{deck}: expected two vout lines, found {len(found)}")
    return min(found), max(found)


def dose(corner="dose", jobs=PARALLEL):
    """Draw VOUT at 2 mA against the pfet threshold shift until VOUT leaves its window."""
    values = kit.CORNERS[corner]
    shifts = [step * DOSE_STEP for step in range(round(DOSE_TOP / DOSE_STEP) + 1)]
    points = []

    # Run a few shifts at a time
    print(f"dose sweep at {values['process']}, {values['vdd']} V, {values['temp']} C, mobility {values['dose_mu']}")
    print("shift mV  VOUT low V  VOUT high V  window")
    with ThreadPoolExecutor(jobs) as pool:
        for start in range(0, len(shifts), jobs):
            batch = shifts[start:start + jobs]
            decks = [dose_point(dvth, corner) for dvth in batch]
            for dvth, (low, high) in zip(batch, pool.map(lambda deck: dose_output(*deck), decks)):
                inside = WINDOW[0] <= low and high <= WINDOW[1]
                points.append((dvth, low, high))
                print(f"{dvth * 1e3:8.0f}  {low:10.4f}  {high:11.4f}  {'inside' if inside else 'outside'}", flush=True)
                if not inside:
                    break
            if not inside:
                break
    if inside:
        print(f"VOUT stayed inside the window up to {DOSE_TOP * 1e3:.0f} mV")
    else:
        print(f"VOUT left the window at a shift of {points[-1][0] * 1e3:.0f} mV")

    # Draw
    shift, low, high = (np.array(column) for column in zip(*points))
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    axes.axhspan(*WINDOW, color="C2", alpha=0.12, label="output window")
    axes.axvline(DOSE_SPECIFIED * 1e3, color="C3", linestyle="--", label="specified shift, 175 mV")
    axes.plot(shift * 1e3, low, "o-", color="C0", markersize=4, label="VOUT at 2 mA, lowest and highest from 24 to 30 us")
    axes.plot(shift * 1e3, high, "-", color="C0", linewidth=0.8)
    axes.set(xlabel="pfet threshold shift (mV)", ylabel="VOUT (V)",
             title=f"Dose corner, {values['process']} {values['vdd']} V {values['temp']} C, "
                   f"mobility x{values['dose_mu']} (schematic, dose bench)")
    axes.title.set_fontsize(10)
    axes.grid(alpha=0.3)
    axes.legend(loc="lower left", fontsize=8)
    figure.tight_layout()
    path = DOC / "dose.png"
    figure.savefig(path)
    return path


def main(argv=None):
    drawers = {
        "wakeup": ("the wake-up at tt, slow and fast", lambda jobs: wakeup(jobs)),
        "wakeup_sink": ("the light-load wake-up and the output sink at the fast corner", lambda jobs: wakeup_sink()),
        "range_change": ("the range change at typical", lambda jobs: range_change()),
        "loadstep": ("the load step at typical", lambda jobs: loadstep()),
        "loop": ("the loop gain at typical", lambda jobs: loop()),
        "dose": ("VOUT against the dose shift", lambda jobs: dose(jobs=jobs)),
    }
    parser = argparse.ArgumentParser(prog="python3 -m lias.plots", description="Draw the datasheet's plots in doc/.")
    parser.add_argument("plots", nargs="*", metavar="PLOT",
                        help=f"plots to draw, of {', '.join(drawers)}, all when none is named")
    parser.add_argument("--jobs", type=int, default=PARALLEL, help="ngspice runs at a time")
    arguments = parser.parse_args(argv)
    unknown = [name for name in arguments.plots if name not in drawers]
    if unknown:
        parser.error(f"no plot named {', '.join(unknown)}, choose from {', '.join(drawers)}")

    # Draw each plot in turn
    written = []
    for name in arguments.plots or drawers:
        about, draw = drawers[name]
        print(f"plotting {about}", file=sys.stderr, flush=True)
        written.append(draw(max(arguments.jobs, 1)))
    print(f"wrote {', '.join(str(path) for path in written)}", file=sys.stderr)


if __name__ == "__main__":
    main()
