"""Results tables of the schematic and the drawn core"""

import argparse
import sys
from pathlib import Path

from . import datasheet, kit

CONFIGS = ["lias", "lias_reference", "lias_amplifier", "lias_divider"]
COLUMNS = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]

# Tables of a configuration, in the order that they are printed
PARTS = {datasheet.HIGH: "1.2 V range", datasheet.LOW: "0.9 V range", datasheet.CHANGE: "range change"}


def read_table(path):
    """Return the rows of a table.md that signoff wrote, each a dict by column."""
    lines = [line.strip() for line in Path(path).read_text().split("\n") if line.strip().startswith("|")]
    if len(lines) < 3:
        raise ValueError(f"{path}: no table")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    if header != COLUMNS:
        raise ValueError(f"{path}: columns {header} differ from {COLUMNS}")
    rows = []
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(COLUMNS):
            raise ValueError(f"{path}: cannot read the line {line!r}")
        rows.append(dict(zip(COLUMNS, cells)))
    return rows


def merge(schematic, extracted, absent=(), unsampled=False):
    """Return the table lines with both figures of each row, in the signing run's order.

    A row that the signing run could not measure, such as one whose bench is not built,
    may be absent from the schematic run, whose sim names only the benches that exist.
    So may the rows named in absent, whose benches the schematic run leaves out, and the
    mismatch rows, whose Where names a sample, when the schematic run takes no samples. Their
    schematic cells read "not run".
    """
    lines = ["| Row | Limit | Schematic | Where | Extracted | Where | Status |", "|---|---|---|---|---|---|---|"]
    remaining = list(schematic)
    for drawn in extracted:
        if remaining and remaining[0]["Row"] == drawn["Row"]:
            plain = remaining.pop(0)
        elif drawn["Row"] in absent or (unsampled and " sample " in f" {drawn['Where']} "):
            plain = {"Worst": "not run", "Where": ""}
        elif drawn["Worst"] == "":
            plain = {"Worst": "", "Where": ""}
        else:
            raise ValueError(f"the two tables hold different rows, {drawn['Row']!r} is not in the schematic run")
        if plain["Worst"] == "" and drawn["Worst"] != "":
            raise ValueError(f"the schematic run has no figure for {drawn['Row']!r}, which the signing run measured")
        unit = drawn["Unit"]
        lines.append(f"| {drawn['Row']} | {drawn['Limit']} {unit} | {plain['Worst']} | {plain['Where']} | "
                     f"{drawn['Worst']} | {drawn['Where']} | {drawn['Status']} |")
    if remaining:
        raise ValueError(f"the two tables hold different rows, {remaining[0]['Row']!r} is not in the signing run")
    return lines


def match(found, extracted):
    """Return the configuration's rows, checked against the signing run's table, which lists them in order."""
    abouts = [row["about"] for row in found]
    listed = [line["Row"] for line in extracted]
    for index, (about, row) in enumerate(zip(abouts, listed)):
        if about != row:
            raise ValueError(f"row {index + 1} of the signing run is {row!r}, the configuration's is {about!r}")
    if len(abouts) != len(listed):
        raise ValueError(f"the signing run has {len(listed)} rows, the configuration {len(abouts)}")
    return found


def left_out(found, benches):
    """Return the rows, as the table names them, whose figures come from the benches named."""
    return {row["about"] for row in found if row["figure"].split(".")[0] in benches}


def split(lines, found):
    """Return the merged table's lines as one table for each part that has rows, in the order of PARTS."""
    header, body = lines[:2], lines[2:]
    parts = {part: [] for part in PARTS}
    for line, row in zip(body, found, strict=True):
        parts[datasheet.output_range(row)].append(line)
    return {part: header + part_lines for part, part_lines in parts.items() if part_lines}


def tables(name, folder=kit.BUILD / "signoff"):
    """Return the paths of a configuration's schematic and extracted tables."""
    return folder / f"{name}.schematic" / "spec" / "table.md", folder / name / "spec" / "table.md"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lias.results",
                                     description="Print the rows' worst figures on the schematic and on the drawn "
                                                 "core, one table for each output range and one for the range change.")
    parser.add_argument("configs", nargs="*", default=CONFIGS, help="configuration names, signoff/NAME.toml")
    parser.add_argument("--folder", type=Path, default=kit.BUILD / "signoff", help="where signoff wrote its runs")
    parser.add_argument("--signoff", type=Path, default=datasheet.SIGNOFF, help="where the configurations are")
    parser.add_argument("--absent", action="append", default=[], metavar="ROW",
                        help="a row, as the table names it, whose bench the schematic run leaves out")
    parser.add_argument("--left-out", action="append", default=[], metavar="BENCH",
                        help="a bench that the schematic run leaves out, whose rows read \"not run\" there")
    parser.add_argument("--unsampled", action="store_true",
                        help="the schematic run took no mismatch samples, so its tables lack the mismatch rows")
    arguments = parser.parse_args(argv)

    # Read both runs of each configuration and print its tables
    status = 0
    for name in arguments.configs:
        schematic, extracted = tables(name, arguments.folder)
        try:
            signed = read_table(extracted)
            found = match(datasheet.rows(name, arguments.signoff), signed)
            absent = set(arguments.absent) | left_out(found, arguments.left_out)
            lines = merge(read_table(schematic), signed, absent, arguments.unsampled)
            parts = split(lines, found)
        except (OSError, ValueError) as error:
            print(f"results: {error}", file=sys.stderr)
            status = 1
            continue
        for part, part_lines in parts.items():
            label = name if len(parts) == 1 else f"{name}, {PARTS[part]}"
            print(f"== results of {label}, schematic from {schematic}, extracted from {extracted}")
            print("\n".join(part_lines))
    return status


if __name__ == "__main__":
    sys.exit(main())
