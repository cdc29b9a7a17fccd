"""Datasheet tables from a sign-off run"""

import argparse
import csv
import json
import re
import sys
import tomllib
from pathlib import Path

from . import kit, measure

DATASHEET = kit.ROOT / "doc" / "datasheet.rst"
SIGNOFF = kit.ROOT / "signoff"
CONFIGS = ["lias", "lias_reference", "lias_amplifier", "lias_divider"]
DRAWN = {"lias_reference": "Reference", "lias_amplifier": "Amplifier", "lias_divider": "Divider"}
ESTIMATED = {"lias_pass": "Pass device", "lias_power_good": "Power-good comparator"}

# Parts of the characteristics
# Rows of the 0.9 V range end in LOW_SUFFIX, and the range-change rows come from CHANGE_BENCH.
HIGH, LOW, CHANGE = "1.2 V", "0.9 V", "range change"
LOW_SUFFIX = "_0v9"
CHANGE_BENCH = "range_change"

# Footprint of a device before spacing, wells, taps and wiring, in um
DIFFUSION = 0.5
PLATE_MARGIN = 0.4


def rows(config, signoff=SIGNOFF):
    """Return the [[spec]] rows of a configuration and of the file it includes, in order."""
    path = Path(signoff) / f"{config}.toml"
    table = tomllib.loads(path.read_text())
    found = []
    if "include" in table and table["include"].endswith(".limits.toml"):
        found += tomllib.loads((Path(signoff).parent / table["include"]).read_text()).get("spec", [])
    return found + table.get("spec", [])


def output_range(row):
    """Return the part of the datasheet that a row belongs to, 1.2 V, 0.9 V or range change."""
    if row.get("figure", "").split(".")[0] == CHANGE_BENCH:
        return CHANGE
    return LOW if row["name"].endswith(LOW_SUFFIX) else HIGH


def arrange(found):
    """Return the rows as (1.2 V row, 0.9 V row) pairs in order, and the range-change rows apart.

    A 0.9 V row stands beside the row of its name without the suffix, at that
    row's place. Either side of a pair is None where the range has no such row.
    """
    by_name = {row["name"]: row for row in found}
    pairs, changes = [], []
    for row in found:
        part = output_range(row)
        if part == CHANGE:
            changes.append(row)
        elif part == HIGH:
            low = by_name.get(row["name"] + LOW_SUFFIX)
            pairs.append((row, low if low is not None and output_range(low) == LOW else None))
        else:
            high = by_name.get(row["name"][:-len(LOW_SUFFIX)])
            if high is None or output_range(high) != HIGH:
                pairs.append((None, row))
    return pairs, changes


def read_values(path):
    """Return the figures of a values.csv as a dict of row name to (value, where) pairs."""
    found = {}
    with open(path, newline="") as file:
        for line in csv.DictReader(file):
            try:
                value = float(line["value"])
            except ValueError:
                raise ValueError(f"{path}: cannot read the value {line['value']!r} of {line['row']}") from None
            found.setdefault(line["row"], []).append((value, line["where"]))
    return found


def worst(row, figures):
    """Return the worst (value, where) of a row's figures, by the tested worst-case pick."""
    values = [value for value, _ in figures]
    pick = measure.worst(values, row.get("min"), row.get("max"))
    return pick, figures[values.index(pick)][1]


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return ", ".join(parts)


def status(row, value):
    met = ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])
    word = "met" if met else "missed"
    return f"{word} (stretch)" if row.get("stretch") else word


def measured(row, extracted, schematic):
    """Return a row's worst figure, its corner and its source, extracted first."""
    if row["name"] in extracted:
        return (*worst(row, extracted[row["name"]]), "extracted")
    if row["name"] in schematic:
        return (*worst(row, schematic[row["name"]]), "schematic")
    return None, "", "not measured"


def range_cells(row, extracted, schematic):
    """Return the limit, worst and status cells of one range's row, and its source."""
    if row is None:
        return ["", "", ""], None
    value, where, source = measured(row, extracted, schematic)
    if value is None:
        return [limit_text(row), "", "open"], source
    return [limit_text(row), f"{value:.5g} at {where}", status(row, value)], source


def source_text(high, low):
    """Return the source cell of a pair, naming each range where the two differ."""
    sources = [(name, source) for name, source in ((HIGH, high), (LOW, low)) if source is not None]
    if len({source for _, source in sources}) == 1:
        return sources[0][1]
    return ", ".join(f"{source} ({name})" for name, source in sources)


def range_lines(pairs, extracted, schematic):
    """Return the list-table lines of each pair, both ranges side by side."""
    lines = []
    for high, low in pairs:
        units = {row.get("unit", "") for row in (high, low) if row is not None}
        if len(units) != 1:
            raise ValueError(f"{high['name']} and {low['name']} have units {sorted(units)}")
        high_cells, high_source = range_cells(high, extracted, schematic)
        low_cells, low_source = range_cells(low, extracted, schematic)
        cells = [(high or low)["about"], units.pop(), *high_cells, *low_cells, source_text(high_source, low_source)]
        lines += [f"   * - {cells[0]}"] + [f"     - {cell}".rstrip() for cell in cells[1:]]
    return lines


def change_lines(changes, extracted, schematic):
    """Return the list-table lines of the range-change rows."""
    lines = []
    for row in changes:
        value, where, source = measured(row, extracted, schematic)
        lines += [f"   * - {row['about']}", f"     - {limit_text(row)}",
                  f"     - {value:.5g}" if value is not None else "     -", f"     - {row.get('unit', '')}",
                  f"     - {where}".rstrip(), f"     - {source}",
                  f"     - {status(row, value) if value is not None else 'open'}"]
    return lines


def characteristics(folder, configs=CONFIGS, signoff=SIGNOFF):
    """Return the table lines of both ranges and of the range change, from every configuration."""
    ranges = [".. list-table::", "   :header-rows: 1", "   :widths: 30 6 10 12 8 10 12 8 10", "",
              "   * - Parameter", "     - Unit", "     - Limit, 1.2 V", "     - Worst, 1.2 V", "     - Status, 1.2 V",
              "     - Limit, 0.9 V", "     - Worst, 0.9 V", "     - Status, 0.9 V", "     - Source"]
    changes = [".. list-table::", "   :header-rows: 1", "   :widths: 40 16 10 8 18 12 10", "",
               "   * - Parameter", "     - Limit", "     - Worst", "     - Unit", "     - Worst corner",
               "     - Source", "     - Status"]
    for config in configs:
        extracted = read_values(Path(folder) / config / "spec" / "values.csv")
        schematic = read_values(Path(folder) / f"{config}.schematic" / "spec" / "values.csv")
        pairs, change_rows = arrange(rows(config, signoff))
        ranges += range_lines(pairs, extracted, schematic)
        changes += change_lines(change_rows, extracted, schematic)
    return ranges, changes


def footprint(netlist):
    """Return the summed device footprint of a cell in um2, before spacing and wiring."""
    total = 0.0
    for line in Path(netlist).read_text().split("\n"):
        if not re.match(r"(?i)^X\S*\s.*sky130_fd_pr__", line):
            continue
        sizes = dict(re.findall(r"\b(w|l|nf)=([0-9.]+)", line.split("$")[0]))
        width, length = float(sizes["w"]), float(sizes["l"])
        fingers = int(float(sizes.get("nf", 1)))
        if "cap_mim" in line:
            total += (width + PLATE_MARGIN) * (length + PLATE_MARGIN)
        elif "res_" in line:
            total += width * length
        else:
            total += (width / fingers) * (fingers * (length + DIFFUSION) + DIFFUSION)
    return total


def areas(folder):
    """Return the area table lines, drawn blocks from signoff and the rest estimated."""
    lines = [".. list-table::", "   :header-rows: 1", "   :widths: 30 16 54", "",
             "   * - Block", "     - Area (um2)", "     - Source"]
    drawn_total, ratios = 0.0, []
    for cell, name in DRAWN.items():
        report = json.loads((folder / cell / "report.json").read_text())
        area = float(report["figures"][f"{cell}.area_um2"])
        drawn_total += area
        ratios.append(area / footprint(kit.ROOT / "cells" / f"{cell}.spice"))
        lines += [f"   * - {name}", f"     - {area:.0f}", f"     - drawn, {cell}.area_um2 of the sign-off run"]
    ratio = sum(ratios) / len(ratios)
    estimated_total = 0.0
    for cell, name in ESTIMATED.items():
        area = ratio * footprint(kit.ROOT / "cells" / f"{cell}.spice")
        estimated_total += area
        lines += [f"   * - {name}", f"     - {area:.0f}",
                  f"     - estimated, device footprint times {ratio:.2f}, the mean ratio of the drawn blocks"]
    lines += ["   * - LIAS", f"     - {drawn_total + estimated_total:.0f}",
              "     - sum of the blocks, without the wiring between them"]
    return lines


def replace(text, name, lines, run):
    """Return text with the generated part called name written anew."""
    begin, end = f".. begin {name}", f".. end {name}"
    pattern = re.compile(rf"(?s){re.escape(begin)}\n.*?{re.escape(end)}\n")
    if not pattern.search(text):
        raise ValueError(f"{DATASHEET} has no part marked {begin!r} and {end!r}")
    body = [begin, "", f"Written by ``python3 -m lias.datasheet`` from the {run}.", "", *lines, "", end, ""]
    return pattern.sub(lambda _: "\n".join(body), text, count=1)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lias.datasheet",
                                     description="Write the datasheet's characteristics, range change and area tables "
                                                 "from a sign-off run.")
    parser.add_argument("--run", required=True, help="words that name the run, such as 'CI run of commit 1234567'")
    parser.add_argument("--folder", type=Path, default=kit.BUILD / "signoff", help="signoff's output folder")
    arguments = parser.parse_args(argv)

    # Read the run and write the tables
    try:
        print(f"reading {arguments.folder}", file=sys.stderr)
        text = DATASHEET.read_text()
        ranges, changes = characteristics(arguments.folder)
        text = replace(text, "characteristics", ranges, arguments.run)
        text = replace(text, "range change", changes, arguments.run)
        text = replace(text, "areas", areas(arguments.folder), arguments.run)
    except (OSError, ValueError, KeyError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    DATASHEET.write_text(text)
    print(f"wrote {DATASHEET}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
