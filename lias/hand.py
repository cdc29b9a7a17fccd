"""Run one bench at one corner outside signoff"""

import argparse
import re
import sys
from pathlib import Path

from . import kit, post

# Decks whose figures come from their raw files, by lias.post
POSTS = {"wakeup": "wakeup", "wakeup_heavy": "wakeup_heavy", "wakeup_0v9": "wakeup_0v9",
         "range_change": "range_change", "loop": "loop"}


def compose(deck, corner, seed=None, vdd=None, temp=None, parameters=(), res=None):
    """Return a deck's text with the models of a corner, as signoff would build it.

    vdd, temp and res (passives typ, low or high) replace the corner's own values.
    """
    lines = Path(deck).read_text().split("\n")
    body = "\n".join(line for line in lines[1:] if not re.match(r"(?i)\s*\.(lib|end)\b\s*$", line))
    body = re.sub(r"(?m)^\.include\s+(\S+)", lambda match: f".include {(Path(deck).parent / match[1]).resolve()}", body)
    header = kit.corner_header(corner, seed is not None, seed or 1, res)
    if temp is not None:
        header = re.sub(r"(?m)^\.temp .*$", f".temp {temp}", header)

    # Corner parameters last, since the last .param wins over the deck's defaults
    overrides = [kit.corner_parameters(corner).strip()]
    if vdd is not None:
        overrides.append(f".param vdd={vdd}")
    overrides += [f".param {item}" for item in parameters]
    return f"{lines[0]}\n{header}{body}\n" + "\n".join(overrides) + "\n.end\n"


def run(deck, corner="tt", seed=None, vdd=None, temp=None, parameters=(), res=None, folder=None):
    """Run a plain deck at a corner, in build/hand unless a folder is given, and return its log.

    For a deck in POSTS the figures that lias.post reads from the run's raw
    files follow the log text, as signoff's post would print them. A figure
    that cannot be measured raises RuntimeError.
    """
    deck = Path(deck).resolve()
    folder = Path(folder or kit.BUILD / "hand" / (f"{deck.stem}.{corner}" + (f".{seed}" if seed else "")))

    # Remove an earlier run's raw files
    # The post would read them if this run wrote none.
    if deck.stem in POSTS:
        for raw in folder.glob("*.raw"):
            raw.unlink()
    log = kit.run(compose(deck, corner, seed, vdd, temp, parameters, res), folder, deck.stem)

    # Append the figures from the raw files
    if deck.stem in POSTS:
        try:
            log += "\n" + post.report(POSTS[deck.stem], folder)
        except ValueError as error:
            raise RuntimeError(f"post of {deck.stem} failed: {error}") from None
    return log, folder


def main():
    parser = argparse.ArgumentParser(description="Run a plain deck from tb/ at one corner, outside signoff.")
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt", choices=sorted(kit.CORNERS))
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--temp", type=float)
    parser.add_argument("--res", choices=["typ", "low", "high"], help="passives corner, in place of the corner's own")
    parser.add_argument("--seed", type=int, help="draw one mismatch sample")
    parser.add_argument("--param", action="append", default=[], metavar="NAME=VALUE")
    arguments = parser.parse_args()

    # Run and print the figures
    log, folder = run(arguments.deck, arguments.corner, arguments.seed, arguments.vdd, arguments.temp, arguments.param,
                      arguments.res)
    for name, values in kit.all_values(log).items():
        for value in values:
            print(f"{name} = {value:.6g}")
    print(f"log: {folder}/{Path(arguments.deck).stem}.log", file=sys.stderr)


if __name__ == "__main__":
    main()
