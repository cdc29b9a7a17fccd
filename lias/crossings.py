"""Crossing runs outside CI"""

import argparse
import concurrent.futures
import math
import os
import sys
import tomllib

from . import hand, kit

# Shortest bench of each block, and the top-level benches
BENCHES = ["reference_block", "amplifier", "power_good_block", "regulation", "wakeup", "loadstep", "release", "loop"]

# CI corners and the crossings that the ranges allow
# The passives crossings swap only res and cap, which signoff's locked corners cannot express.
CORNERS = [
    ("tt", "tt", {}),
    ("slow", "slow", {}),
    ("fast", "fast", {}),
]
CROSSINGS = [
    ("slow_hot", "slow", {"temp": 85}),
    ("fast_cold", "fast", {"temp": -40}),
    ("fast_hot_low", "fast", {"vdd": 1.7}),
    ("slow_passives_low", "slow", {"res": "low"}),
    ("fast_passives_high", "fast", {"res": "high"}),
]
CONFIGS = [kit.ROOT / "signoff" / "lias.limits.toml", kit.ROOT / "signoff" / "lias.toml"]
RECORD = kit.ROOT / "doc" / "crossings.rst"


def conditions(corner, changes):
    """Return the process, supply, temperature and passives of a corner with its changes."""
    values = dict(kit.CORNERS[corner])
    values.update(changes)
    return values


def run_one(name, corner, changes, bench):
    """Run one bench at one case and return its figures, or the error that stopped it."""
    folder = kit.BUILD / "crossings" / f"{bench}.{name}"
    try:
        log, _ = hand.run(kit.ROOT / "tb" / f"{bench}.sp", corner, vdd=changes.get("vdd"), temp=changes.get("temp"),
                          res=changes.get("res"), folder=folder)
    except (RuntimeError, OSError) as error:
        return name, bench, None, str(error)
    return name, bench, kit.all_values(log), None


def rows():
    """Return the rows that hold a figure of the crossing benches at the slow or fast corner.

    Rows at one corner under conditions of their own are crossing rows already and are left out.
    """
    found = []
    for path in CONFIGS:
        with open(path, "rb") as file:
            for spec in tomllib.load(file).get("spec", []):
                bench, _, figure = spec["figure"].partition(".")
                corners = spec.get("corners", ["tt", "slow", "fast"])
                crossing = bool(spec.get("at")) and len(corners) == 1
                if bench in BENCHES and ("slow" in corners or "fast" in corners) and not spec.get("stretch") and not crossing:
                    found.append(spec)
    return found


def covered(spec, corner, changes):
    """Return whether a row's own corners and conditions already run a case."""
    if corner not in spec.get("corners", ["tt", "slow", "fast"]) or "res" in changes:
        return False
    conditions = spec.get("at", {})
    for key, value in changes.items():
        allowed = conditions.get(key, [])
        if value not in (allowed if isinstance(allowed, list) else [allowed]):
            return False
    return True


def margin(values, spec):
    """Return the least margin of a set of values to a row's limits, negative when missed."""
    low, high = spec.get("min", -math.inf), spec.get("max", math.inf)
    return min(min(value - low, high - value) for value in values)


def table(header, lines):
    """Return an RST list table."""
    text = [".. list-table::", "   :header-rows: 1", ""]
    for line in [header, *lines]:
        text.append(f"   * - {line[0]}")
        text += [f"     - {cell}" for cell in line[1:]]
    return "\n".join(text) + "\n"


def record(results, errors, command):
    """Write the crossings record."""
    cases = CORNERS + CROSSINGS
    lines = ["Crossings", "=========", "",
             "Each block's shortest bench and the top-level benches were run on the schematic at the three CI",
             "corners and at the crossings that the specification's ranges allow. Every figure below comes from",
             f"one run of ``{command}``, which wrote this file. Nothing here runs in CI.", "",
             "Cases", "-----", ""]
    case_lines = []
    for name, corner, changes in cases:
        values = conditions(corner, changes)
        case_lines.append([name, values["process"], f"{values['vdd']} V", f"{values['temp']} C", values["res"]])
    lines.append(table(["Case", "Process", "Supply", "Temperature", "Passives"], case_lines))

    # Compare each row's worst crossing with its worst CI corner
    lines += ["Rows against the CI corners", "---------------------------", "",
              "A row's margin is its least distance to a limit, negative where it is missed. A crossing that",
              "leaves less margin than every CI corner is marked worse. Where the row's own corners and",
              "conditions already run the case, the verdict says so. signoff's corners are locked, so a",
              "passives crossing can be recorded here but cannot become a row.", ""]
    row_lines = []
    for spec in rows():
        bench, _, figure = spec["figure"].partition(".")
        corner_values = [value for name, _, _ in CORNERS for value in results.get((name, bench), {}).get(figure, [])]
        if not corner_values:
            row_lines.append([spec["name"], "no figure at the CI corners", "", "", ""])
            continue
        ci = margin(corner_values, spec)
        for name, corner, changes in CROSSINGS:
            values = results.get((name, bench), {}).get(figure)
            if not values:
                row_lines.append([spec["name"], name, "no figure", f"{ci:.4g}", "not run"])
                continue
            found = margin(values, spec)
            verdict = "missed" if found < 0 else ("worse" if found < ci else "no worse")
            if covered(spec, corner, changes):
                verdict += ", a case of the row itself"
            row_lines.append([spec["name"], name, ", ".join(f"{value:.4g}" for value in values), f"{found:.4g} (CI {ci:.4g})",
                              verdict])
    lines.append(table(["Row", "Case", "Figure", "Margin", "Verdict"], row_lines))

    # Keep every figure
    lines += ["Every figure", "------------", ""]
    for bench in BENCHES:
        lines += [bench, "~" * len(bench), ""]
        names = sorted({figure for (case, name), found in results.items() if name == bench for figure in found})
        figure_lines = []
        for figure in names:
            figure_lines.append([figure] + [", ".join(f"{value:.4g}" for value in results.get((case, bench), {}).get(figure, []))
                                            or "none" for case, _, _ in cases])
        if figure_lines:
            lines.append(table(["Figure"] + [case for case, _, _ in cases], figure_lines))
        failed = [f"{case}: {errors[(case, bench)]}" for case, _, _ in cases if (case, bench) in errors]
        lines += [f"- {line}" for line in failed] + ([""] if failed else [])
    RECORD.write_text("\n".join(lines))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lias.crossings", description="Run the crossings and write doc/crossings.rst.")
    parser.add_argument("--workers", type=int, default=max(1, min(4, (os.cpu_count() or 2) - 1)))
    arguments = parser.parse_args(argv)

    # Run every bench at every case
    jobs = [(name, corner, changes, bench) for name, corner, changes in CORNERS + CROSSINGS for bench in BENCHES]
    print(f"running {len(jobs)} bench runs on {arguments.workers} workers", file=sys.stderr)
    results, errors = {}, {}
    with concurrent.futures.ThreadPoolExecutor(arguments.workers) as pool:
        for name, bench, found, error in pool.map(lambda job: run_one(*job), jobs):
            print(f"{bench} at {name}: {'failed, ' + error if error else 'done'}", file=sys.stderr)
            if error:
                errors[(name, bench)] = error
            else:
                results[(name, bench)] = found

    # Write the record, failures too
    record(results, errors, "make crossings")
    print(f"wrote {RECORD}", file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
