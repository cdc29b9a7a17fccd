"""Command benches through the dose step"""

import argparse
import os
import re
import sys
from pathlib import Path

from . import dose, kit

TOP = kit.ROOT / "cells" / "lias.spice"


def compose(deck_path, header_text, cell_files, folder, dvth, mu):
    """Write the runnable deck and its dose step into folder, and return the deck's path.

    The bench's own includes of cells are replaced by the given model header and cell files,
    and the dose step's control block is placed ahead of the bench's own.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    lines = Path(deck_path).read_text().split("\n")
    body = [line for line in lines[1:] if not re.match(r"(?i)\s*\.(include\s+\S*cells\S*\.spice|end)\s*$", line)]
    (folder / "header.spice").write_text(header_text)

    # Place models and cells first
    includes = [f'.include "{folder / "header.spice"}"'] + [f'.include "{Path(name).resolve()}"' for name in cell_files]

    # Repeat the corner's parameters last, since the last .param wins over the bench's defaults
    body += [line for line in header_text.split("\n") if re.match(r"(?i)\s*\.param\s+(vdd|dose_)", line)]
    deck = folder / "bench.sp"
    draft = "\n".join([lines[0], *includes, *body, ".end", ""])
    deck.write_text(draft)

    # Alter every pfet of the simulated hierarchy
    alters = folder / "dose_step.spice"
    arguments = [*map(str, cell_files), "--deck", str(deck), "--dvth", f"{dvth}", "--mu", f"{mu}",
                 "--out", str(alters), "--block"]
    if dose.main(arguments) != 0:
        raise RuntimeError("the dose step failed")
    expected = dose.altered(alters.read_text().split("\n"))
    control = next(index for index, line in enumerate(body) if re.match(r"(?i)\s*\.control\b", line))
    body.insert(control, f'.include "{alters}"')
    deck.write_text("\n".join([lines[0], *includes, *body, ".end", ""]))
    return deck, expected


def run(deck, expected):
    """Run the deck, check that every pfet took its alters, and return the log's figures."""
    log = kit.run(deck.read_text(), deck.parent, "bench")
    found = kit.values(log)
    confirmed = found.get("dose_pfets_confirmed")
    if confirmed is None or int(confirmed) != expected:
        raise RuntimeError(f"ngspice confirmed {confirmed} of {expected} altered pfets")
    return log


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lias.benches", description="Run a bench from tb/ through the dose step.")
    parser.add_argument("bench", help="deck name in tb/, such as dose or refstart")
    arguments = parser.parse_args(argv)
    deck_path = kit.ROOT / "tb" / f"{arguments.bench}.sp"

    # Take the corner from signoff, or from LIAS_CORNER outside it
    if "SIGNOFF_NETLIST" in os.environ:
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        cells = [Path(os.environ["SIGNOFF_NETLIST"]), TOP]
        folder = Path(os.environ["SIGNOFF_DIR"]) / "dose_bench"
        dvth = float(os.environ["SIGNOFF_DOSE_DVTH"])
        mu = float(os.environ["SIGNOFF_DOSE_MU"])
    else:
        corner = os.environ.get("LIAS_CORNER", "tt")
        header = kit.corner_header(corner) + kit.corner_parameters(corner)
        cells = [kit.ROOT / "cells" / f"{name}.spice" for name in kit.CELLS] + [TOP]
        folder = kit.BUILD / "bench" / f"{arguments.bench}.{corner}"
        dvth, mu = kit.CORNERS[corner]["dose_dvth"], kit.CORNERS[corner]["dose_mu"]

    # Compose, run and report
    print(f"running {arguments.bench} in {folder}", file=sys.stderr)
    try:
        deck, expected = compose(deck_path, header, cells, folder, dvth, mu)
        log = run(deck, expected)
    except (RuntimeError, OSError) as error:
        print(f"{arguments.bench}: {error}", file=sys.stderr)
        return 1
    for line in log.split("\n"):
        if re.match(r"^\s*[a-z_]\w*\s*=\s*[-+0-9.]", line, re.I):
            print(line.strip())
    return 0


if __name__ == "__main__":
    sys.exit(main())
