"""Datasheet plots from the typical benches"""

import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from . import hand, kit, measure

DOC = kit.ROOT / "doc"


def waveforms(bench, vectors, corner="tt"):
    """Run a bench at a corner with its transient written to a raw file, and return the plot."""
    deck = kit.ROOT / "tb" / f"{bench}.sp"
    text = hand.compose(deck, corner)
    folder = kit.BUILD / "plots" / f"{bench}.{corner}"
    raw = folder / f"{bench}.raw"
    text = re.sub(r"(?m)^(tran .*)$", lambda match: f"{match[1]}\nwrite {raw} {' '.join(vectors)}", text, count=1)
    kit.run(text, folder, bench)
    return measure.read_raw(raw)


def wakeup():
    plot = waveforms("wakeup", ["v(en)", "v(vout)", "v(voutlight)"])
    time = measure.scale(plot) * 1e6
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    axes.plot(time, measure.vector(plot, "en"), color="0.6", label="EN")
    axes.plot(time, measure.vector(plot, "vout"), label="VOUT, 1 mA")
    axes.plot(time, measure.vector(plot, "voutlight"), label="VOUT, 0.1 mA")
    axes.set(xlabel="time (us)", ylabel="volts", title="Wake-up at typical (schematic, wakeup bench)", xlim=(0.5, 12))
    axes.grid(alpha=0.3)
    axes.legend(loc="lower right")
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


def main():
    print("plotting the wake-up at typical", file=sys.stderr)
    wakeup()
    print("plotting the load step at typical", file=sys.stderr)
    loadstep()
    print(f"wrote {DOC / 'wakeup.png'} and {DOC / 'loadstep.png'}", file=sys.stderr)


if __name__ == "__main__":
    main()
