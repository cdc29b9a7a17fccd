"""Run one bench at one corner by hand"""

import argparse
import re
import sys
from pathlib import Path

from . import kit


def main():
    parser = argparse.ArgumentParser(description="Run a plain deck from tb/ at one corner, outside signoff.")
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt", choices=sorted(kit.CORNERS))
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--temp", type=float)
    parser.add_argument("--seed", type=int, help="draw one mismatch sample")
    parser.add_argument("--param", action="append", default=[], metavar="NAME=VALUE")
    arguments = parser.parse_args()

    # Build the deck as signoff would: models, then cells, then the bench
    deck = Path(arguments.deck).resolve()
    text = deck.read_text()
    lines = text.split("\n")
    body = "\n".join(line for line in lines[1:] if not re.match(r"(?i)\s*\.(lib|end)\b\s*", line))
    header = kit.corner_header(arguments.corner, arguments.seed is not None, arguments.seed or 1)
    overrides = [kit.corner_parameters(arguments.corner).strip()]
    if arguments.vdd is not None:
        overrides.append(f".param vdd={arguments.vdd}")
    if arguments.temp is not None:
        header = re.sub(r"(?m)^\.temp .*$", f".temp {arguments.temp}", header)
    overrides += [f".param {item}" for item in arguments.param]
    body = re.sub(r"(?m)^\.include\s+(\S+)", lambda match: f".include {(deck.parent / match[1]).resolve()}", body)
    full = f"{lines[0]}\n{header}{body}\n" + "\n".join(overrides) + "\n.end\n"

    # Run in a folder of its own
    folder = kit.BUILD / "hand" / (f"{deck.stem}.{arguments.corner}" + (f".{arguments.seed}" if arguments.seed else ""))
    log = kit.run(full, folder, deck.stem)
    for name, value in kit.values(log).items():
        print(f"{name} = {value:.6g}")
    print(f"log: {folder}/{deck.stem}.log", file=sys.stderr)


if __name__ == "__main__":
    main()
