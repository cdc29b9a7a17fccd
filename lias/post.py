"""Bench figures from raw files"""

import argparse
import math
import os
import sys
from pathlib import Path

from . import measure

# Wake-up band and the window of the final value
BAND = 0.02
FINAL_START, FINAL_STOP = 11e-6, 12e-6

# Output windows of the 1.2 and 0.9 V ranges, the output rows' limits
WINDOW = (1.15, 1.25)
WINDOW_0V9 = (0.8625, 0.9375)

# Loop bench loads, the ends of the load range and two between
LOADS = ("0.1m", "2m")
MIDDLE_LOADS = ("0.5m", "1m")


def _enable_and_final(plot, outputs):
    """Return the time of EN at half of VIN's first sample, rising, and each output's final value."""
    time = measure.scale(plot)
    try:
        enabled = measure.crossing(time, measure.vector(plot, "en"), measure.vector(plot, "vin")[0] / 2, rising=True)
    except ValueError as error:
        raise ValueError(f"EN at half of VIN: {error}") from None
    finals = [measure.mean_between(time, output, FINAL_START, FINAL_STOP) for output in outputs]
    return enabled, finals


def _settling(name, time, output, final, enabled):
    """Return the last exit of an output from 2% of its final value after enable, in us."""
    try:
        return measure.settling_time(time, output, final, BAND * final, start=enabled) * 1e6
    except ValueError as error:
        raise ValueError(f"{name}: {error}") from None


def _wake_pair(bench, folder, names):
    """Read a wake-up bench's raw file with a regulator at 1 mA and one at 0.1 mA.

    Return the time, both outputs, the enable time and both wake-up times, as
    (time, output, light, enabled, figures).
    """
    path = Path(folder) / f"{bench}.raw"
    print(f"post {bench}: reading {path}", file=sys.stderr)
    plot = measure.read_raw(path)
    time = measure.scale(plot)
    output, light = (measure.vector(plot, name) for name in names)

    # Find the enable edge and the final values
    enabled, (final, final_light) = _enable_and_final(plot, (output, light))
    print(f"post {bench}: EN at {enabled * 1e6:.4f} us, final {names[0].upper()} {final:.5f} V, "
          f"{names[1].upper()} {final_light:.5f} V", file=sys.stderr)

    # Measure each last exit from the band
    figures = [("t_wake_us", _settling("t_wake_us", time, output, final, enabled)),
               ("t_wake_light_us", _settling("t_wake_light_us", time, light, final_light, enabled))]
    return time, output, light, enabled, figures


def wakeup(folder):
    """Return the wake-up times and the light-load dip from the wakeup bench's raw file, as [(name, value)].

    Each time runs from EN crossing half of VIN's first sample, rising, to the
    last exit of its output from 2% of its final value, the mean from 11 us to
    12 us: VOUT at 1 mA and VOUTLIGHT at 0.1 mA. vout_min_light is the lowest
    VOUTLIGHT once it has entered the output window and stopped rising.
    """
    time, _, light, enabled, figures = _wake_pair("wakeup", folder, ("vout", "voutlight"))

    # Find the light-load dip after the output has entered its window
    try:
        lowest = measure.lowest_after_rise(time, light, *WINDOW, start=enabled)
    except ValueError as error:
        raise ValueError(f"VOUTLIGHT: {error}") from None
    return figures + [("vout_min_light", lowest)]


def wakeup_heavy(folder):
    """Return the wake-up time at 2 mA from the wakeup_heavy bench's raw file, measured as wakeup's."""
    path = Path(folder) / "wakeup_heavy.raw"
    print(f"post wakeup_heavy: reading {path}", file=sys.stderr)
    plot = measure.read_raw(path)
    output = measure.vector(plot, "vout")
    enabled, (final,) = _enable_and_final(plot, (output,))
    print(f"post wakeup_heavy: EN at {enabled * 1e6:.4f} us, final VOUT {final:.5f} V", file=sys.stderr)
    return [("t_wake_heavy_us", _settling("t_wake_heavy_us", measure.scale(plot), output, final, enabled))]


def wakeup_0v9(folder):
    """Return the wake-up times and the light-load peak in the 0.9 V range, as [(name, value)].

    The times are measured as wakeup's, VOUT0V9 at 1 mA and VOUTLIGHT0V9 at
    0.1 mA. vout_peak_light is the highest VOUTLIGHT0V9 from EN crossing half
    of VIN's first sample to the end of the record.
    """
    time, _, light, enabled, figures = _wake_pair("wakeup_0v9", folder, ("vout0v9", "voutlight0v9"))
    _, peak = measure.extremes_between(time, light, enabled, time[-1])
    return figures + [("vout_peak_light", peak)]


def range_change(folder):
    """Return the range change's entry times and peaks from the range_change bench's raw file.

    VSELRAISE falls and VSELLOWER rises through half of VIN's first sample.
    t_raise_us runs from the first edge until VOUTRAISE enters 1.15 to 1.25 V
    for the last time, t_lower_us from the second until VOUTLOWER enters
    0.8625 to 0.9375 V for the last time. vout_peak is the highest VOUTRAISE
    and then the highest VOUTLOWER after its edge.
    """
    path = Path(folder) / "range_change.raw"
    print(f"post range_change: reading {path}", file=sys.stderr)
    plot = measure.read_raw(path)
    time = measure.scale(plot)
    half = measure.vector(plot, "vin")[0] / 2

    figures = []
    peaks = []
    for name, select, output, rising, window in (("t_raise_us", "vselraise", "voutraise", False, WINDOW),
                                                 ("t_lower_us", "vsellower", "voutlower", True, WINDOW_0V9)):
        # Find the VSEL edge
        vout = measure.vector(plot, output)
        try:
            edge = measure.crossing(time, measure.vector(plot, select), half, rising=rising)
        except ValueError as error:
            raise ValueError(f"{select.upper()} at half of VIN: {error}") from None
        before = measure.value_at(time, vout, edge)
        print(f"post range_change: {select.upper()} edge at {edge * 1e6:.4f} us, {output.upper()} {before:.5f} V",
              file=sys.stderr)

        # Measure the last entry into the new window and the peak after the edge
        try:
            figures.append((name, measure.window_entry(time, vout, *window, start=edge) * 1e6))
        except ValueError as error:
            raise ValueError(f"{output.upper()}: {error}") from None
        peaks.append(("vout_peak", measure.extremes_between(time, vout, edge, time[-1])[1]))
    return figures + peaks


def loop(folder):
    """Return the phase margin and unity-gain frequency at each load from the loop bench's raw files.

    The loop is broken at INN, so the return ratio is T = -v(fb)/v(inn). pm_deg
    and unity_khz are at the ends of the load range, pm_middle_deg between. Where the
    file also holds the 0.9 V range's loop (fb0v9 and inn0v9), its figures follow
    with the suffix _0v9.
    """
    figures = []
    for load in LOADS + MIDDLE_LOADS:
        path = Path(folder) / f"loop_{load}.raw"
        print(f"post loop: reading {path}", file=sys.stderr)
        plot = measure.read_raw(path)
        if "ac" not in plot["plotname"].lower():
            raise ValueError(f"{path}: plot {plot['plotname']!r} is not an AC analysis")
        frequency = measure.scale(plot)
        loops = [("", "fb", "inn")]
        if "v(fb0v9)" in plot or "fb0v9" in plot:
            loops.append(("_0v9", "fb0v9", "inn0v9"))
        for suffix, output, node in loops:
            gain = -measure.vector(plot, output) / measure.vector(plot, node)
            if load in LOADS:
                figures.append((f"pm{suffix}_deg", measure.phase_margin(frequency, gain)))
                figures.append((f"unity{suffix}_khz", measure.unity_frequency(frequency, gain) / 1e3))
            else:
                figures.append((f"pm_middle{suffix}_deg", measure.phase_margin(frequency, gain)))
    return figures


BENCHES = {"wakeup": wakeup, "wakeup_heavy": wakeup_heavy, "wakeup_0v9": wakeup_0v9, "range_change": range_change,
           "loop": loop}


def report(bench, folder):
    """Return a bench's figures from a run folder as name = number lines.

    A figure that cannot be measured raises ValueError, with the reason.
    """
    try:
        figures = BENCHES[bench](folder)
    except (OSError, KeyError, ValueError) as error:
        raise ValueError(f"{bench} in {folder}: {error}") from None
    for name, value in figures:
        if not math.isfinite(value):
            raise ValueError(f"{bench} in {folder}: {name} is {value}")
    return "".join(f"{name} = {value:.7g}\n" for name, value in figures)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lias.post",
                                     description="Print a bench's figures from the raw files of one run.")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--dir", help="run folder, in place of $SIGNOFF_DIR")
    arguments = parser.parse_args(argv)

    # Find the run folder
    folder = arguments.dir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("error: give --dir or set SIGNOFF_DIR", file=sys.stderr)
        return 2

    # Measure and print
    try:
        text = report(arguments.bench, folder)
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
