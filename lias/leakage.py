"""Junction leakage of high-impedance nets"""

import argparse
import csv
import math
import re
import sys
import textwrap
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import dose, hand, kit, measure

CELL_FILES = [kit.ROOT / "cells" / f"{name}.spice" for name in (*kit.CELLS, "lias")]
TOP = "lias"
DECK = kit.ROOT / "tb" / "leakage.sp"
REVIEW = kit.ROOT / "doc" / "design_review.rst"
MARKER = "leakage"
CORNER = "fast"

# Map each range to its select
RANGES = {"1.2 V": 0, "0.9 V": 1}

# Name the regulator and its inputs
# The bench environment instantiates the regulator as Xdut. Its inputs are driven from outside,
# so they are left out of the table.
DUT = "xdut"
INPUTS = ("vin", "vss", "en", "vsel", "vref", "0")

# Take the kit's n-well diode card
# Saturation currents per um2 and per um at the card's reference of 30 C, with its emission
# coefficient, band gap and temperature exponent. They give about 1 pA for a 10 x 15 um well at
# 85 C, as the kit notes say.
AREA_CURRENT = 4.21e-18
EDGE_CURRENT = 4.94e-18
EMISSION = 1.0791
BAND_GAP = 1.17
EXPONENT = 5.2
REFERENCE_TEMPERATURE = 30.0
HOT = 85.0
BOLTZMANN = 8.617333e-5

# Enclose p+ diffusion by rule difftap.8
ENCLOSURE = 0.18

# Set the limits
# A net below FLOOR is high-impedance and must carry MARGIN times its leakage. One that falls
# short but is held through a resistor or a closed switch, a channel dropping under HOLD_DROP,
# is judged by its error instead, leakage times holding resistance. The error must stay under a
# hundredth of kT/q at 85 C, the shift that a hundredfold margin gives a node set by a device in
# weak inversion.
FLOOR = 1e-6

# Nets whose devices are meant to be off, by cell, net and range (None for both)
# Leakage only holds such a net's devices further off, so it is listed but not held to the ratio.
OFF = {
    ("lias_amplifier", "BOOSTLARGE", None): "large boost diode, off in regulation",
    ("lias_amplifier", "BOOSTSMALL", None): "small boost diode, off in regulation",
    ("lias_amplifier", "CLAMP", None): "clamp diode, off above the pass current's floor",
}
MARGIN = 100.0
HOLD_DROP = 1e-3
ERROR_LIMIT = BOLTZMANN * (HOT + 273.15) / MARGIN

# Solve idle nets with the held ones
# Nets whose open channels carry less than PASSIVE, such as a divider tap, join the held nets'
# network, so that a tap's own resistance adds to that of the switch on it.
PASSIVE = 1e-9

# Check the settling
# The operating point is the mean over the last WINDOW of the run, and a listed net's current
# may differ by at most SETTLING from its mean over the first WINDOW that the run keeps.
WINDOW = 1e-4
SETTLING = 0.02


def thermal(temperature):
    """Return the n-well diode's saturation current at temperature over its value at the reference."""
    hot, reference = temperature + 273.15, REFERENCE_TEMPERATURE + 273.15
    return ((hot / reference) ** (EXPONENT / EMISSION)
            * math.exp(BAND_GAP / (EMISSION * BOLTZMANN) * (1 / reference - 1 / hot)))


def junction(area, perimeter, temperature=HOT):
    """Return the leakage in A of a junction of area in um2 and perimeter in um."""
    return (AREA_CURRENT * area + EDGE_CURRENT * perimeter) * thermal(temperature)


def well(parameters):
    """Return the area in um2 and perimeter in um of a pfet's n-well from its drawn size.

    The fingers sit side by side with shared diffusions, so the device is a
    finger wide and the channels and diffusions long, grown by the enclosure.
    """
    fingers = parameters.get("nf", 1)
    width = parameters["w"] / fingers
    length = fingers * parameters["l"] + (parameters["ad"] + parameters["as"]) / width
    width, length = width + 2 * ENCLOSURE, length + 2 * ENCLOSURE
    return width * length, 2 * (width + length)


class Device:
    """One leaf device of the flattened regulator."""

    def __init__(self, name, cell, kind, model, nets, parameters):
        self.name = name
        self.cell = cell
        self.kind = kind
        self.model = model
        self.nets = nets
        self.parameters = parameters

    def channel(self):
        """Return the two nets that the device's current flows between."""
        if self.kind == "resistor":
            return self.nets["r0"], self.nets["r1"]
        return self.nets["drain"], self.nets["source"]

    def leakages(self):
        """Yield (net, leakage at 85 C) for each junction of the device."""
        if self.kind == "resistor":
            return
        values = self.parameters
        yield self.nets["drain"], junction(values["ad"], values["pd"])
        yield self.nets["source"], junction(values["as"], values["ps"])
        if self.kind == "pfet":
            yield self.nets["body"], junction(*well(values))

    def vectors(self):
        """Return the names of the simulator's vectors that give the device's current and conductance."""
        path = f"{DUT}.{self.name}"
        if self.kind == "resistor":
            return (f"@r.{path}.rbody[i]", f"@r.{path}.rbody[r]", f"@r.{path}.rhead[r]")
        return tuple(f"@m.{path}.m{self.model}[{name}]" for name in ("id", "gds", "vds"))


# Order the kit's terminals
TERMINALS = {"nfet": ("drain", "gate", "source", "body"), "pfet": ("drain", "gate", "source", "body"),
             "resistor": ("r0", "r1", "body")}


def _kind(model):
    """Return the kind of a kit model, or None for a capacitor, which has no channel or junction."""
    if model.startswith("sky130_fd_pr__nfet"):
        return "nfet"
    if model.startswith("sky130_fd_pr__pfet"):
        return "pfet"
    if model == "sky130_fd_pr__res_high_po":
        return "resistor"
    if model.startswith("sky130_fd_pr__cap_mim"):
        return None
    raise ValueError(f"model {model} is not one that lias.leakage knows")


def read_subcircuits(paths):
    """Return the subcircuits of netlist files as {name: (ports, cards)}, each card a word list.

    The logical lines come from the dose step's reader, lower-cased, so net names are
    upper-cased again for the table, as the cells write them.
    """
    subcircuits = {}
    for path in paths:
        current = None
        for card in dose.cards(path):
            words = re.sub(r"\s*=\s*", "=", card).split()
            if words[0] == ".subckt":
                current = ([port.upper() for port in words[2:]], [])
                subcircuits[words[1]] = current
            elif words[0] == ".ends":
                current = None
            elif current is not None:
                current[1].append(words)
    return subcircuits


def flatten(subcircuits, top=TOP):
    """Return the leaf devices below top and each net's cell and local name as {net: (cell, name)}.

    A net is named by its instance path, such as xamplifier.tail, and a net of
    the top level by its own name, all in lower case as the simulator has them.
    """
    devices, nets = [], {}

    def walk(name, prefix, mapping):
        ports, cards = subcircuits[name]

        def net(local):
            if local.lower() in mapping:
                return mapping[local.lower()]
            full = prefix + local.lower()
            nets.setdefault(full, (name, local.upper()))
            return full

        for words in cards:
            card = words[0]
            if card[0] in "Cc":
                continue
            if card[0] not in "Xx":
                raise ValueError(f"{name}: card {card} is neither an instance nor a capacitor")
            nodes = [word for word in words[1:] if "=" not in word]
            model = nodes.pop().lower()
            values = {}
            for word in words[1:]:
                if "=" in word:
                    key, value = word.split("=", 1)
                    try:
                        values[key.lower()] = float(value)
                    except ValueError:
                        raise ValueError(f"{name}: {card} gives {key} as {value}, not a number") from None
            if model in subcircuits:
                inner_ports = subcircuits[model][0]
                if len(inner_ports) != len(nodes):
                    raise ValueError(f"{name}: {card} gives {len(nodes)} nets to {model} of {len(inner_ports)} ports")
                walk(model, prefix + card.lower() + ".",
                     {port.lower(): net(node) for port, node in zip(inner_ports, nodes)})
                continue
            kind = _kind(model)
            if kind is None:
                continue
            terminals = TERMINALS[kind]
            if len(nodes) != len(terminals):
                raise ValueError(f"{name}: {card} has {len(nodes)} nets, {model} takes {len(terminals)}")
            if kind != "resistor":
                missing = [key for key in ("w", "l", "ad", "as", "pd", "ps") if key not in values]
                if missing:
                    raise ValueError(f"{name}: {card} lacks {', '.join(missing)}")
            devices.append(Device(prefix + card.lower(), name, kind, model,
                                  {terminal: net(node) for terminal, node in zip(terminals, nodes)}, values))

    ports = subcircuits[top][0]
    for port in ports:
        nets[port.lower()] = (top, port)
    walk(top, "", {port.lower(): port.lower() for port in ports})
    return devices, nets


def save_cards(devices):
    """Return save cards for every vector that operating_point reads."""
    names = [vector for device in devices for vector in device.vectors()]
    return [".save " + " ".join(names[start:start + 8]) for start in range(0, len(names), 8)]


def operating_point(plot, devices, first=False):
    """Return {device: (current, conductance, drop)} averaged over a window of a transient plot.

    The window is the last WINDOW of the run, or the first that it keeps.
    """
    times = measure.scale(plot)
    if times[-1] - times[0] < 2 * WINDOW:
        raise ValueError(f"the run keeps {times[-1] - times[0]:.3g} s, less than two windows of {WINDOW:.3g} s")
    start = times[0] if first else times[-1] - WINDOW
    stop = start + WINDOW

    def mean(name):
        try:
            return measure.mean_between(times, measure.vector(plot, name), start, stop)
        except KeyError:
            raise ValueError(f"the run has no vector {name}") from None

    point = {}
    for device in devices:
        values = [mean(vector) for vector in device.vectors()]
        if device.kind == "resistor":
            current, body, head = values
            resistance = body + head
            point[device.name] = (abs(current), 1 / resistance, abs(current) * resistance)
        else:
            current, conductance, drop = values
            point[device.name] = (abs(current), conductance, abs(drop))
    return point


HEADER = ["device", "current", "conductance", "drop"]


def write_operating_point(path, point):
    """Write an operating point as a table of device, current in A, conductance in S and drop in V."""
    with open(path, "w", newline="") as file:
        writer = csv.writer(file)
        writer.writerow(HEADER)
        for name, values in point.items():
            writer.writerow([name, *(f"{value:.6e}" for value in values)])


def read_operating_point(path, devices):
    """Return {device: (current, conductance, drop)} from a table, which must give every device once."""
    point = {}
    with open(path, newline="") as file:
        rows = list(csv.reader(file))
    if not rows or [word.strip() for word in rows[0]] != HEADER:
        raise ValueError(f"{path}: the table does not begin with {','.join(HEADER)}")
    for number, row in enumerate(rows[1:], 2):
        if len(row) != len(HEADER):
            raise ValueError(f"{path}:{number}: {len(row)} fields where the table has {len(HEADER)}")
        name = row[0].strip()
        try:
            values = tuple(abs(float(word)) for word in row[1:])
        except ValueError:
            raise ValueError(f"{path}:{number}: {', '.join(row[1:])} are not all numbers") from None
        if not all(math.isfinite(value) for value in values):
            raise ValueError(f"{path}:{number}: {name} has a value that is not finite")
        if name in point:
            raise ValueError(f"{path}:{number}: {name} appears twice")
        point[name] = values
    missing = [device.name for device in devices if device.name not in point]
    if missing:
        raise ValueError(f"{path}: no current for {', '.join(missing[:5])}" + (" and more" if len(missing) > 5 else ""))
    return point


def closed(device, point):
    """Return whether a device is a closed switch, a channel dropping under HOLD_DROP."""
    return device.kind != "resistor" and point[device.name][2] < HOLD_DROP


def figures(devices, nets, point):
    """Return each net's current, leakage and holding paths as {net: dict}.

    The current is the largest channel current of the devices whose drain,
    source or resistor end is on the net, closed switches left out, because
    their current is the solver's tolerance times their conductance.
    """
    table = {net: {"current": 0.0, "device_current": 0.0, "leakage": 0.0, "holders": 0} for net in nets}
    for device in devices:
        current = point[device.name][0]
        for net in set(device.channel()):
            entry = table[net]
            if device.kind == "resistor" or closed(device, point):
                entry["holders"] += 1
            if not closed(device, point):
                entry["current"] = max(entry["current"], current)
                if device.kind != "resistor":
                    entry["device_current"] = max(entry["device_current"], current)
        for net, leakage in device.leakages():
            table[net]["leakage"] += leakage
    return table


def holding_resistances(devices, point, table, held):
    """Return the resistance from each held net to the nets that hold it, as {net: ohms}.

    The held nets, with the nets fed only by resistors and idle channels that
    they reach, are solved as one conductance network, and every other net is
    taken as a fixed voltage.
    """
    passive = {net for net, entry in table.items() if net not in INPUTS and entry["device_current"] < PASSIVE}

    # Gather the network from the held nets
    neighbours = {}
    for device in devices:
        first, second = device.channel()
        neighbours.setdefault(first, set()).add(second)
        neighbours.setdefault(second, set()).add(first)
    inner, waiting = set(held), list(held)
    while waiting:
        for other in neighbours.get(waiting.pop(), ()):
            if other in passive and other not in inner:
                inner.add(other)
                waiting.append(other)

    # Fill the conductance matrix
    index = {net: number for number, net in enumerate(sorted(inner))}
    matrix = np.zeros((len(index), len(index)))
    for device in devices:
        first, second = device.channel()
        conductance = point[device.name][1]
        for one, other in ((first, second), (second, first)):
            if one in index:
                matrix[index[one], index[one]] += conductance
                if other in index:
                    matrix[index[one], index[other]] -= conductance

    # Solve for each held net
    resistances = {}
    for net in held:
        injection = np.zeros(len(index))
        injection[index[net]] = 1.0
        try:
            resistances[net] = float(np.linalg.solve(matrix, injection)[index[net]])
        except np.linalg.LinAlgError:
            raise ValueError(f"{net} has no conducting path to a fixed net") from None
    return resistances


def assess(devices, nets, point):
    """Return one row per net with a junction, inputs left out.

    A net that carries under MARGIN times its leakage but is held through a
    closed switch or a resistor is judged by its error instead.
    """
    table = figures(devices, nets, point)
    held = [net for net, entry in table.items() if net not in INPUTS and entry["leakage"] > 0
            and entry["current"] < MARGIN * entry["leakage"] and entry["holders"]]
    resistances = holding_resistances(devices, point, table, held)
    rows = []
    for net, entry in table.items():
        if net in INPUTS or entry["leakage"] == 0:
            continue
        cell, name = nets[net]
        row = {"net": net, "cell": cell, "name": name, **entry}
        if net in resistances:
            row["resistance"] = resistances[net]
            row["error"] = entry["leakage"] * resistances[net]
            row["margin"] = ERROR_LIMIT / row["error"]
        else:
            row["ratio"] = entry["current"] / entry["leakage"]
            row["margin"] = row["ratio"] / MARGIN
        rows.append(row)
    return rows


def settling(devices, nets, early, late):
    """Return the listed nets whose current moved by more than SETTLING from the early point to the late one."""
    before = {row["net"]: row for row in assess(devices, nets, early)}
    moved = []
    for row in assess(devices, nets, late):
        other = before[row["net"]]
        if "ratio" in row and "ratio" in other and row["current"] < FLOOR:
            if abs(row["current"] - other["current"]) > SETTLING * row["current"]:
                moved.append(f"{row['cell']} {row['name']} ({other['current']:.3g} A then {row['current']:.3g} A)")
    return moved


def simulate(select, folder, devices, nets):
    """Run the leakage deck at the fast corner with a range select and write its operating point.

    Returns the deck's figures and the path of the operating point table.
    """
    folder = Path(folder)
    text = hand.compose(DECK, CORNER, parameters=[f"select={select}"])
    text = text.replace("\n.end\n", "\n" + "\n".join(save_cards(devices)) + "\n.end\n")

    # Remove an earlier run's raw file
    for raw in folder.glob("*.raw"):
        raw.unlink()
    log = kit.run(text, folder, "leakage", timeout=1800)
    plot = measure.read_raw(folder / "leakage.raw")

    # Check the settling and write the last window's point
    moved = settling(devices, nets, operating_point(plot, devices, first=True), operating_point(plot, devices))
    if moved:
        raise RuntimeError(f"{folder}: currents still move, run longer: " + "; ".join(moved))
    table = folder / "operating_point.csv"
    write_operating_point(table, operating_point(plot, devices))
    return kit.values(log), table


def engineering(value, unit=""):
    """Return a value in two figures with an SI prefix, such as 2.4 pA or 31 k."""
    if value == 0:
        return f"0 {unit}".strip()
    prefixes = {-15: "f", -12: "p", -9: "n", -6: "u", -3: "m", 0: "", 3: "k", 6: "M", 9: "G", 12: "T"}
    exponent = min(max(3 * math.floor(math.log10(abs(value)) / 3), -15), 12)
    scaled = float(f"{value / 10 ** exponent:.2g}")
    if scaled >= 1000:
        exponent, scaled = exponent + 3, scaled / 1000
    text = f"{scaled:.1f}" if scaled < 10 else f"{scaled:.0f}"
    return f"{text} {prefixes[exponent]}{unit}".strip()


def ratio_text(ratio):
    """Return a ratio rounded down below 1000, so that one under the margin never reads as 100."""
    return str(math.floor(ratio)) if ratio < 1000 else engineering(ratio)


def is_off(row, output_range):
    """Return whether a net's devices are meant to be off in a range."""
    return (row["cell"], row["name"], None) in OFF or (row["cell"], row["name"], output_range) in OFF


def listed(assessed):
    """Return the nets to list, those under FLOOR or held in either range, the worst first."""
    names = {row["net"] for rows in assessed.values() for row in rows if row["current"] < FLOOR or "error" in row}
    by_range = {name: {row["net"]: row for row in rows} for name, rows in assessed.items()}
    return sorted(names, key=lambda net: min(rows[net]["margin"] for rows in by_range.values())), by_range


def table_lines(assessed):
    """Return the list-table of the listed nets in each range."""
    nets, by_range = listed(assessed)
    lines = [".. list-table::", "   :header-rows: 1", "   :widths: 16 16 12" + " 16 12" * len(assessed), "",
             "   * - Cell", "     - Net", "     - Leakage at 85 C"]
    for name in assessed:
        lines += [f"     - Current, {name} range", f"     - Ratio, {name} range"]
    for net in nets:
        first = next(iter(by_range.values()))[net]
        lines += [f"   * - {first['cell']}", f"     - {first['name']}", f"     - {engineering(first['leakage'], 'A')}"]
        for output_range, rows in by_range.items():
            row = rows[net]
            if is_off(row, output_range) and "error" not in row:
                lines += [f"     - {engineering(row['current'], 'A')}", f"     - {ratio_text(row['ratio'])}, off"]
            elif "error" in row:
                lines += [f"     - held by {engineering(row['resistance'], 'Ohm')}",
                          f"     - {engineering(row['error'], 'V')} error"]
            else:
                lines += [f"     - {engineering(row['current'], 'A')}", f"     - {ratio_text(row['ratio'])}"]
    return lines


def section(assessed):
    """Return the design review's generated part, its sentences and the table."""
    text = ("The table gives every net with a junction that carries less than 1 uA in either range, the worst "
            "first, with the largest channel current on it and its junction leakage at 85 C. The leakage comes "
            "from the ad, as, pd and ps of the devices on the net and the n-wells of pfets whose body it is, with "
            "the n-well diode figures of the Tool and kit notes (Leakage that simulation hides). The ratio must be "
            "at least 100. A net that falls short of it but is held through a closed switch or a resistor, such "
            "as FB, gives instead the resistance that holds it and the error that its leakage makes across it, "
            f"which must stay under {ERROR_LIMIT * 1e3:.1f} mV. A net whose devices are meant to be off in a range, "
            "such as a boost diode in regulation, is marked off and is not held to the ratio, because its leakage "
            "only holds those devices further off. The table was written by ``python3 -m lias.leakage`` "
            "from a schematic run at the fast corner (85 C, 1.95 V), enabled at 0.1 mA and settled for 4 ms in "
            "each range.")

    # Keep the command and each figure with its unit on one line
    text = text.replace("python3 -m lias", "python3\0-m\0lias")
    text = re.sub(r"(\d) (?=[A-Za-z]{1,2}\b)", "\\1\0", text)
    lines = [line.replace("\0", " ") for line in textwrap.wrap(text, width=98)]
    return [*lines, "", *table_lines(assessed)]


def replace(text, lines):
    """Return the design review's text with the generated part written anew."""
    begin, end = f".. begin {MARKER}", f".. end {MARKER}"
    pattern = re.compile(rf"(?s){re.escape(begin)}\n.*?{re.escape(end)}\n")
    if not pattern.search(text):
        raise ValueError(f"the design review has no part marked {begin!r} and {end!r}")
    return pattern.sub(lambda _: "\n".join([begin, "", *lines, "", end, ""]), text, count=1)


def failures(assessed):
    """Return a sentence for each net that misses its limit in a range."""
    found = []
    for name, rows in assessed.items():
        for row in sorted(rows, key=lambda row: row["margin"]):
            if row["margin"] >= 1 or is_off(row, name):
                continue
            if "error" in row:
                found.append(f"{row['cell']} {row['name']} in the {name} range is held by "
                             f"{engineering(row['resistance'], 'Ohm')} and its leakage makes "
                             f"{engineering(row['error'], 'V')}, over {engineering(ERROR_LIMIT, 'V')}")
            else:
                found.append(f"{row['cell']} {row['name']} in the {name} range carries "
                             f"{engineering(row['current'], 'A')}, {row['ratio']:.1f} times its leakage of "
                             f"{engineering(row['leakage'], 'A')}")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lias.leakage",
                                     description="Compare each high-impedance net's current with its junction "
                                                 "leakage at 85 C and write the table into the design review.")
    parser.add_argument("--folder", type=Path, default=kit.BUILD / "leakage", help="folder of the runs")
    arguments = parser.parse_args(argv)
    started = time.monotonic()

    try:
        # Read the cells
        devices, nets = flatten(read_subcircuits(CELL_FILES))
        print(f"leakage: {len(devices)} devices on {len(nets)} nets of {TOP}", file=sys.stderr)

        # Run both ranges, one core each
        print(f"leakage: running {DECK.name} at the {CORNER} corner in both ranges", file=sys.stderr)
        with ThreadPoolExecutor(max_workers=2) as pool:
            runs = {name: pool.submit(simulate, select, arguments.folder / f"select{select}", devices, nets)
                    for name, select in RANGES.items()}
            results = {name: run.result() for name, run in runs.items()}

        # Read the operating points back and assess every net
        assessed = {}
        for name, (values, table) in results.items():
            print(f"leakage: {name} range, VOUT {values['vout']:.4f} V, drift {values['drift_uv']:.1f} uV, "
                  f"PG {values['pg']:.2f} V, reading {table}", file=sys.stderr)
            assessed[name] = assess(devices, nets, read_operating_point(table, devices))

        # Write the table into the design review
        REVIEW.write_text(replace(REVIEW.read_text(), section(assessed)))
        print(f"leakage: wrote {len(listed(assessed)[0])} nets into {REVIEW.relative_to(kit.ROOT)}", file=sys.stderr)
    except (OSError, ValueError, RuntimeError, KeyError) as error:
        print(f"leakage: error: {error}", file=sys.stderr)
        return 2

    # Name the nets that miss their limit
    found = failures(assessed)
    for sentence in found:
        print(f"leakage: {sentence}", file=sys.stderr)
    missing = {row["net"] for name, rows in assessed.items() for row in rows if row["margin"] < 1 and not is_off(row, name)}
    print(f"leakage: {len(missing)} nets miss their limit, {time.monotonic() - started:.0f} s", file=sys.stderr)
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
