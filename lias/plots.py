"""Datasheet plots of wake-up, load step, loop gain and dose"""

import contextlib
import re
import sys
from concurrent.futures import ThreadPoolExecutor

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from . import benches, hand, kit, measure

DOC = kit.ROOT / "doc"

# Output window of the specification, in volts
WINDOW = (1.15, 1.25)

# Dose sweep, in volts of threshold shift
DOSE_SPECIFIED = 0.175
DOSE_STEP = 0.025
DOSE_TOP = 0.5
DOSE_PARALLEL = 3


def substitute(text, pattern, replacement, what):
    """Return text with the single line that pattern matches replaced, or fail when none or several match."""
    text, count = re.subn(pattern, replacement, text)
    if count != 1:
        raise RuntimeError(f"{what}: {count} lines match {pattern!r}, expected one")
    return text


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
    kit.run(text, folder, bench)
    return measure.read_raw(raw)


def wakeup():
    """Draw VOUT after enable at 0.1, 1 and 2 mA, with EN, at typical and at the slow corner."""
    jobs = [("wakeup", ["v(en)", "v(vout)", "v(voutlight)"], corner) for corner in ("tt", "slow")]
    jobs += [("wakeup_heavy", ["v(vout)"], corner) for corner in ("tt", "slow")]
    with ThreadPoolExecutor(max_workers=4) as pool:
        runs = list(pool.map(lambda job: waveforms(*job), jobs))
    plots = [("tt", runs[0], runs[2]), ("slow", runs[1], runs[3])]

    # Draw one panel a corner
    figure, panels = plt.subplots(1, 2, figsize=(8, 3.2), dpi=100, sharey=True)
    for axes, (corner, plot, heavy) in zip(panels, plots):
        time = measure.scale(plot) * 1e6
        axes.plot(time, measure.vector(plot, "en"), color="0.6", label="EN")
        axes.plot(time, measure.vector(plot, "voutlight"), label="VOUT, 0.1 mA")
        axes.plot(time, measure.vector(plot, "vout"), label="VOUT, 1 mA")
        axes.plot(measure.scale(heavy) * 1e6, measure.vector(heavy, "vout"), label="VOUT, 2 mA")
        axes.axhspan(*WINDOW, color="0.9")
        axes.set(xlabel="time (us)", title=f"Wake-up at {corner} (schematic, wakeup benches)", xlim=(0.5, 12))
        axes.title.set_fontsize(10)
        axes.grid(alpha=0.3)
    panels[0].set_ylabel("volts")
    panels[1].legend(loc="lower right", fontsize=8)
    figure.tight_layout()
    figure.savefig(DOC / "wakeup.png")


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
    figure.savefig(DOC / "loadstep.png")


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
    figure.savefig(DOC / "loop.png")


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


def dose(corner="dose"):
    """Draw VOUT at 2 mA against the pfet threshold shift until VOUT leaves its window."""
    values = kit.CORNERS[corner]
    shifts = [step * DOSE_STEP for step in range(round(DOSE_TOP / DOSE_STEP) + 1)]
    points = []

    # Run a few shifts at a time
    print(f"dose sweep at {values['process']}, {values['vdd']} V, {values['temp']} C, mobility {values['dose_mu']}")
    print("shift mV  VOUT low V  VOUT high V  window")
    with ThreadPoolExecutor(DOSE_PARALLEL) as pool:
        for start in range(0, len(shifts), DOSE_PARALLEL):
            batch = shifts[start:start + DOSE_PARALLEL]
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
    figure.savefig(DOC / "dose.png")


def main():
    print("plotting the wake-up at typical and at the slow corner", file=sys.stderr)
    wakeup()
    print("plotting the load step at typical", file=sys.stderr)
    loadstep()
    print("plotting the loop gain at typical", file=sys.stderr)
    loop()
    print("plotting VOUT against the dose shift", file=sys.stderr)
    dose()
    names = ", ".join(str(DOC / name) for name in ("wakeup.png", "loadstep.png", "loop.png", "dose.png"))
    print(f"wrote {names}", file=sys.stderr)


if __name__ == "__main__":
    main()
