"""gm/ID and delay tables"""

import argparse
import csv
import functools
import sys
import time
from pathlib import Path

import numpy as np

from . import dose, kit, measure

TABLES = kit.BUILD / "tables"
WIDTH = 10.0
DRAIN = 0.9
STEP = 0.01

# Devices and their swept lengths in um
DEVICES = {
    "nfet_01v8_lvt": {"sign": 1, "lengths": [0.15, 0.5, 1, 2, 4]},
    "nfet_01v8": {"sign": 1, "lengths": [0.18, 0.5, 1, 2, 4]},
    "pfet_01v8": {"sign": -1, "lengths": [0.18, 0.5, 1, 2, 4]},
}

# Runs as (device, table corner, kit process)
RUNS = [(device, corner, corner) for device in DEVICES for corner in ("tt", "ss", "ff")]
RUNS.append(("pfet_01v8", "dose", "ss"))

COLUMNS = ["length", "vgs", "id", "gm", "gds", "vth", "cgg", "gm_id", "id_w", "gds_id", "cgg_w"]
UNITS = "um, V, A, S, S, V, F, 1/V, A/um, 1/V, F/um"
GRID = [4, 6, 8, 10, 12, 14, 16, 18, 20, 22, 24]

# Wake-up delay inputs
CC = 10e-12
PASS_WIDTH = 400.0
PASS_LENGTH = 0.18
GATE_SWING = 1.0
OUTPUT_SWING = 1.2
BOOST = {"tt": ("tt", 40e-6), "slow": ("ss", 28e-6)}


def deck(device, corner, process):
    """Return the sweep deck of one device at one corner, all lengths in one run."""
    sign = DEVICES[device]["sign"]
    model = f"sky130_fd_pr__{device}"
    lines = [f"* {device} gm/ID sweep at {corner}", kit.header(process), ".temp 27",
             f"vd d 0 {sign * DRAIN}", "vg g 0 0"]
    saves = []
    names = [f"x{index}" for index in range(len(DEVICES[device]["lengths"]))]
    for name, length in zip(names, DEVICES[device]["lengths"]):
        junction = f"ad={WIDTH * 0.29:.3f} as={WIDTH * 0.29:.3f} pd={2 * (WIDTH + 0.29):.2f} ps={2 * (WIDTH + 0.29):.2f}"
        lines.append(f"{name} d g 0 0 {model} w={WIDTH} l={length} {junction}")
        saves += [f"@m.{name}.m{model}[{quantity}]" for quantity in ("id", "gm", "gds", "vth", "cgg")]
    lines.append(".save " + " ".join(saves))
    lines.append(".control")

    # Degrade the pfets for the dose table
    if corner == "dose":
        values = kit.CORNERS["dose"]
        lines += dose.alter_lines(names, values["dose_dvth"], values["dose_mu"])
    lines += [f"dc vg 0 {sign * 1.8} {sign * STEP}", "write sweep.raw", ".endc", ".end", ""]
    return "\n".join(lines)


def sweep(device, corner, process, folder):
    """Run one sweep and write its CSV table."""
    run = folder / f"{device}_{corner}"
    log = kit.run(deck(device, corner, process), run, "sweep")
    if corner == "dose" and kit.values(log).get("dose_pfets_confirmed") != len(DEVICES[device]["lengths"]):
        raise RuntimeError(f"{run}: the dose alters did not reach every pfet")
    plot = measure.read_raw(run / "sweep.raw")
    gate = np.abs(measure.scale(plot))
    model = f"sky130_fd_pr__{device}"
    rows = []
    for index, length in enumerate(DEVICES[device]["lengths"]):
        values = {quantity: np.abs(measure.vector(plot, f"@m.x{index}.m{model}[{quantity}]"))
                  for quantity in ("id", "gm", "gds", "vth", "cgg")}
        current = np.maximum(values["id"], 1e-30)
        for point in range(len(gate)):
            rows.append([length, gate[point], values["id"][point], values["gm"][point], values["gds"][point],
                         values["vth"][point], values["cgg"][point], values["gm"][point] / current[point],
                         values["id"][point] / WIDTH, values["gds"][point] / current[point],
                         values["cgg"][point] / WIDTH])
    path = folder / f"{device}_{corner}.csv"
    write_csv(path, rows, f"{device} at {corner}, 27 C, W = {WIDTH} um, |Vds| = {DRAIN} V, |Vgs| swept")
    return path


def write_csv(path, rows, title):
    with open(path, "w", newline="") as file:
        file.write(f"# {title}\n# units: {UNITS}\n")
        writer = csv.writer(file)
        writer.writerow(COLUMNS)
        for row in rows:
            writer.writerow([f"{value:.6g}" for value in row])


@functools.lru_cache(maxsize=None)
def load(device, corner, folder=TABLES):
    """Return a table as a dict of column arrays."""
    path = Path(folder) / f"{device}_{corner}.csv"
    with open(path) as file:
        lines = [line for line in file if not line.startswith("#")]
    rows = list(csv.reader(lines))
    if not rows or rows[0] != COLUMNS:
        raise ValueError(f"{path}: columns differ from {COLUMNS}")
    data = np.array(rows[1:], float)
    return {name: data[:, index] for index, name in enumerate(COLUMNS)}


def _branch(table, length):
    """Return the strong-going branch of one length, gm/ID falling with |Vgs|."""
    pick = (table["length"] == length) & (table["id_w"] > 1e-10)
    if not pick.any():
        raise ValueError(f"length {length} is not in the table")
    order = np.argsort(table["vgs"][pick])
    branch = {name: column[pick][order] for name, column in table.items()}
    start = int(np.argmax(branch["gm_id"]))
    keep = [start]
    for index in range(start + 1, len(branch["gm_id"])):
        if branch["gm_id"][index] < branch["gm_id"][keep[-1]]:
            keep.append(index)
    return {name: column[keep] for name, column in branch.items()}


def value_at(device, corner, gm_id, length, column, folder=TABLES):
    """Return a table column at a gm/ID and length, interpolated linearly between lengths."""
    table = load(device, corner, str(folder))
    lengths = np.unique(table["length"])
    if not lengths[0] <= length <= lengths[-1]:
        raise ValueError(f"length {length} lies outside {lengths[0]} to {lengths[-1]}")
    upper = lengths[np.searchsorted(lengths, length)]
    lower = lengths[max(np.searchsorted(lengths, length, side="right") - 1, 0)]
    found = []
    for each in (lower, upper):
        branch = _branch(table, each)
        if not branch["gm_id"][-1] <= gm_id <= branch["gm_id"][0]:
            raise ValueError(f"gm/ID {gm_id} is out of reach at L = {each}")
        found.append(float(np.interp(gm_id, branch["gm_id"][::-1], branch[column][::-1])))
    if upper == lower:
        return found[0]
    return found[0] + (found[1] - found[0]) * (length - lower) / (upper - lower)


def vgs_at(device, corner, gm_id, length, folder=TABLES):
    """Return |Vgs| in volts at a gm/ID (1/V) and length (um)."""
    return value_at(device, corner, gm_id, length, "vgs", folder)


def density_at(device, corner, gm_id, length, folder=TABLES):
    """Return ID/W in A/um at a gm/ID (1/V) and length (um)."""
    return value_at(device, corner, gm_id, length, "id_w", folder)


def grid(device, corner, folder):
    """Write the table against length and gm/ID."""
    rows = []
    for length in DEVICES[device]["lengths"]:
        for gm_id in GRID:
            try:
                rows.append([length, gm_id] + [value_at(device, corner, gm_id, length, column, folder)
                                               for column in ("vgs", "id_w", "gds_id", "vth", "cgg_w")])
            except ValueError:
                continue
    path = folder / f"{device}_{corner}_grid.csv"
    with open(path, "w", newline="") as file:
        file.write(f"# {device} at {corner} against length and gm/ID\n# units: um, 1/V, V, A/um, 1/V, V, F/um\n")
        writer = csv.writer(file)
        writer.writerow(["length", "gm_id", "vgs", "id_w", "gds_id", "vth", "cgg_w"])
        for row in rows:
            writer.writerow([f"{value:.6g}" for value in row])


def gate_capacitance(corner, folder=TABLES):
    """Return the pass device's gate capacitance averaged over the gate travel, in farads."""
    table = load("pfet_01v8", corner, str(folder))
    pick = (table["length"] == PASS_LENGTH) & (table["vgs"] <= GATE_SWING + 1e-9)
    return float(np.mean(table["cgg_w"][pick])) * PASS_WIDTH


def delays(folder=TABLES):
    """Return the wake-up delay figures of each corner as a list of dicts."""
    found = []
    for corner, (process, boost) in BOOST.items():
        gate = gate_capacitance(process, folder)
        found.append({"corner": corner, "table": f"{process} at 27 C", "i_boost_ua": boost * 1e6, "cc_pf": CC * 1e12, "cgate_pf": gate * 1e12,
                      "gate_travel_us": GATE_SWING * (CC + gate) / boost * 1e6,
                      "output_ramp_us": OUTPUT_SWING * CC / boost * 1e6})
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lias.tables", description="Sweep the devices into gm/ID tables and print the wake-up delays.")
    parser.add_argument("--out", default=str(TABLES), help="folder for the runs and tables")
    arguments = parser.parse_args(argv)
    folder = Path(arguments.out)
    folder.mkdir(parents=True, exist_ok=True)

    # Sweep one device and corner a run, one run at a time
    began = time.time()
    for device, corner, process in RUNS:
        print(f"sweeping {device} at {corner}", file=sys.stderr)
        sweep(device, corner, process, folder)
        grid(device, corner, folder)
    print(f"swept {len(RUNS)} tables in {time.time() - began:.1f} s", file=sys.stderr)

    # Print the summary
    print(f"{'device':14} {'corner':6} {'L um':>5} {'Vgs@12':>7} {'ID/W@12 uA/um':>14} {'gds/ID@12':>10} {'Cgg/W fF/um':>12}")
    for device, corner, _ in RUNS:
        for length in (DEVICES[device]["lengths"][0], 1):
            try:
                values = [value_at(device, corner, 12, length, column, folder)
                          for column in ("vgs", "id_w", "gds_id", "cgg_w")]
            except ValueError as error:
                print(f"{device:14} {corner:6} {length:5} {error}")
                continue
            print(f"{device:14} {corner:6} {length:5} {values[0]:7.3f} {values[1] * 1e6:14.3f} "
                  f"{values[2]:10.3f} {values[3] * 1e15:12.3f}")

    # Print and write the delay figures
    found = delays(folder)
    for row in found:
        corner = row["corner"]
        print(f"cgate_pass_{corner}_pf = {row['cgate_pf']:.4g}")
        print(f"gate_travel_{corner}_us = {row['gate_travel_us']:.4g}")
        print(f"output_ramp_{corner}_us = {row['output_ramp_us']:.4g}")
    with open(folder / "delay.csv", "w", newline="") as file:
        writer = csv.DictWriter(file, fieldnames=list(found[0]))
        writer.writeheader()
        for row in found:
            writer.writerow({key: value if isinstance(value, str) else f"{value:.6g}" for key, value in row.items()})
    return 0


if __name__ == "__main__":
    sys.exit(main())
