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

# Loop bench loads, in the order the deck sweeps them
LOADS = ("0.1m", "2m")


def wakeup(folder):
    """Return the wake-up time from the wakeup bench's raw file, as [(name, value)].

    The time runs from EN crossing half of VIN's first sample, rising, to the
    last exit of VOUT from 2% of its final value, the mean from 11 us to 12 us.
    """
    path = Path(folder) / "wakeup.raw"
    print(f"post wakeup: reading {path}", file=sys.stderr)
    plot = measure.read_raw(path)
    time = measure.scale(plot)
    supply = measure.vector(plot, "vin")
    enable = measure.vector(plot, "en")
    output = measure.vector(plot, "vout")

    # Find the enable edge and the final value
    try:
        enabled = measure.crossing(time, enable, supply[0] / 2, rising=True)
    except ValueError as error:
        raise ValueError(f"EN at half of VIN: {error}") from None
    final = measure.mean_between(time, output, FINAL_START, FINAL_STOP)

    # Measure the last exit from the band
    settle = measure.settling_time(time, output, final, BAND * final, start=enabled)
    print(f"post wakeup: EN at {enabled * 1e6:.4f} us, final VOUT {final:.5f} V", file=sys.stderr)
    return [("t_wake_us", settle * 1e6)]


def loop(folder):
    """Return the phase margin and unity-gain frequency at each load from the loop bench's raw files.

    The loop is broken at INN, so the return ratio is T = -v(fb)/v(inn).
    """
    figures = []
    for load in LOADS:
        path = Path(folder) / f"loop_{load}.raw"
        print(f"post loop: reading {path}", file=sys.stderr)
        plot = measure.read_raw(path)
        if "ac" not in plot["plotname"].lower():
            raise ValueError(f"{path}: plot {plot['plotname']!r} is not an AC analysis")
        frequency = measure.scale(plot)
        gain = -measure.vector(plot, "fb") / measure.vector(plot, "inn")
        figures.append(("pm_deg", measure.phase_margin(frequency, gain)))
        figures.append(("unity_khz", measure.unity_frequency(frequency, gain) / 1e3))
    return figures


BENCHES = {"wakeup": wakeup, "loop": loop}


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
