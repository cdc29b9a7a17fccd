"""Output error budget"""

import argparse
import copy
import math
import sys

# Amplifier and divider sizes in um, gm over the input pair's
# The gm ratios are from the amplifier bench's operating point at typical (pair 11.1 uS,
# folding pfets 17.1 uS, nfet mirror 9.8 uS), schematic. The adaptive folding sources carry
# nothing below about 0.15 mA, so their ratio is the loop bench's at 2 mA and typical (pair
# 17.0 uS, adaptive folding pfets 8.8 uS), schematic.
SIZES = {
    "input_pair": {"device": "nfet_01v8_lvt", "w": 8.0, "l": 4.0, "gm_ratio": 1.0},
    "folding_pfets": {"device": "pfet_01v8", "w": 9.0, "l": 4.0, "gm_ratio": 1.54},
    "nfet_mirror": {"device": "nfet_01v8", "w": 3.0, "l": 12.0, "gm_ratio": 0.885},
    "adaptive_folding": {"device": "pfet_01v8", "w": 6.0, "l": 4.0, "gm_ratio": 0.52},
    "divider": {"units": 20, "tap": 15, "w": 1.41, "l": 51.22},
}

# Output window and loop figures
VOUT = 1200.0
WINDOW = 50.0
OUTPUT_GAIN = 1 / 0.75
SIGMAS = 3.0

# Output ranges
# In the 0.9 V range FB is VOUT itself, so an offset reaches the output with a gain of 1 and the
# divider's ratio plays no part. The tail is scaled by 0.75 there, so every load group's gm
# grows by 1/0.75 against the pair's. The loop gain A times the feedback factor is the same in
# both ranges, so the fixed lines keep their millivolts at the output.
RANGES = {
    "1.2 V": {"vout": 1200.0, "window": 50.0, "output_gain": 1 / 0.75, "tail": 1.0, "divider": True},
    "0.9 V": {"vout": 900.0, "window": 37.5, "output_gain": 1.0, "tail": 0.75, "divider": False},
}

# Kit threshold mismatch of one device in mV um
MISMATCH = {"nfet_01v8_lvt": 5.456, "pfet_01v8": 5.856, "nfet_01v8": 3.356}

# res_high_po at typical, from the kit's model card
BODY_SHEET = 325.0
BODY_LENGTH_EXTRA = 0.247
BODY_WIDTH_LOSS = 0.001
HEAD_SHEET = 345.8312
HEAD_WIDTH_EXTRA = 0.1558
BODY_MISMATCH = 2.06e-2
HEAD_MISMATCH = 6.3e-2

# Planned lines in mV at the output
PLAN = {
    "input pair offset": 6.0,
    "folding pfet offset": 6.0,
    "nfet mirror offset": 3.0,
    "adaptive folding offset": 4.0,
    "divider ratio mismatch": 3.0,
    "systematic offset": 5.0,
    "load regulation": 8.0,
    "line regulation": 5.0,
}
RANDOM = {"input pair": "input_pair", "folding pfet": "folding_pfets", "nfet mirror": "nfet_mirror",
          "adaptive folding": "adaptive_folding"}
FIXED = {"systematic offset": 5.0, "load regulation": 8.0, "line regulation": 5.0}


def pair_offset(group):
    """Return one sigma of a matched pair's offset in mV at the amplifier input.

    The kit draws each device on its own with sigma A / sqrt(W L), so the
    pair's difference has sqrt(2) times that.
    """
    sigma = MISMATCH[group["device"]] / math.sqrt(group["w"] * group["l"])
    return math.sqrt(2) * sigma * group["gm_ratio"]


def unit_resistance(w, l):
    """Return the head and body resistance in ohms of one res_high_po unit."""
    width = w - BODY_WIDTH_LOSS
    return HEAD_SHEET / (width + HEAD_WIDTH_EXTRA), BODY_SHEET * (l + BODY_LENGTH_EXTRA) / width


def divider_error(divider):
    """Return one sigma of the divider's ratio error, relative, from independent unit errors."""
    head, body = unit_resistance(divider["w"], divider["l"])
    unit = head + body
    sigma = math.hypot(head * HEAD_MISMATCH / math.sqrt(divider["w"]),
                       body * BODY_MISMATCH / math.sqrt(divider["w"] * divider["l"]))
    total = divider["units"] * unit
    low = divider["tap"] * unit
    ratio = low / total

    # Propagate each unit's error into the ratio
    below = (total - low) / total ** 2
    above = low / total ** 2
    variance = divider["tap"] * (below * sigma) ** 2 + (divider["units"] - divider["tap"]) * (above * sigma) ** 2
    return math.sqrt(variance) / ratio


def lines(sizes=SIZES, output_range="1.2 V"):
    """Return the budget lines of one output range as (name, kind, value in mV at the output)."""
    setting = RANGES[output_range]
    found = []
    for name, key in RANDOM.items():
        scale = 1.0 if key == "input_pair" else 1 / setting["tail"]
        found.append((f"{name} offset", "random", SIGMAS * pair_offset(sizes[key]) * scale * setting["output_gain"]))
    divider = SIGMAS * divider_error(sizes["divider"]) * setting["vout"] if setting["divider"] else 0.0
    found.append(("divider ratio mismatch", "random", divider))
    found += [(name, "fixed", value) for name, value in FIXED.items()]
    return found


def total(found):
    """Return the random lines in quadrature, the fixed lines added, and their sum."""
    random = math.sqrt(sum(value ** 2 for _, kind, value in found if kind == "random"))
    fixed = sum(value for _, kind, value in found if kind == "fixed")
    return random, fixed, random + fixed


def edited(settings):
    """Return a copy of the sizes with NAME.KEY=VALUE settings applied."""
    sizes = copy.deepcopy(SIZES)
    for setting in settings:
        path, _, value = setting.partition("=")
        group, _, key = path.partition(".")
        if group not in sizes or key not in sizes[group]:
            raise SystemExit(f"budget: no size {path}")
        old = sizes[group][key]
        sizes[group][key] = type(old)(value) if not isinstance(old, str) else value
    return sizes


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lias.budget", description="Split the output window into the error budget's lines.")
    parser.add_argument("--set", action="append", default=[], metavar="GROUP.KEY=VALUE",
                        help="override a size, for example input_pair.w=8")
    arguments = parser.parse_args(argv)
    sizes = edited(arguments.set)

    # Describe the sizes
    for name, group in sizes.items():
        print(f"{name}: " + ", ".join(f"{key} {value}" for key, value in group.items()))
    head, body = unit_resistance(sizes["divider"]["w"], sizes["divider"]["l"])
    print(f"divider unit {head + body:.0f} ohm (head {head:.0f}, body {body:.0f}), "
          f"{sizes['divider']['units'] * (head + body) / 1e3:.0f} kOhm in all")

    # Print the lines of both ranges against the plan
    columns = {name: lines(sizes, name) for name in RANGES}
    sums = {name: total(found) for name, found in columns.items()}
    print(f"{'error at the output':34} {'plan mV':>8} " + " ".join(f"{name:>8}" for name in RANGES))
    for index, (name, kind, _) in enumerate(columns["1.2 V"]):
        values = [found[index][2] for found in columns.values()]
        note = "  over its line" if values[0] > PLAN[name] + 1e-9 else ""
        label = f"{name}, 3 sigma" if kind == "random" else name
        print(f"{label:34} {PLAN[name]:8.2f} " + " ".join(f"{value:8.2f}" for value in values) + note)
    found = columns["1.2 V"]
    plan_random = math.sqrt(sum(PLAN[name] ** 2 for name, kind, _ in found if kind == "random"))
    plan_fixed = sum(PLAN[name] for name, kind, _ in found if kind == "fixed")
    for label, index, plan in (("random lines in quadrature", 0, plan_random), ("fixed lines added", 1, plan_fixed),
                               ("sum", 2, plan_random + plan_fixed)):
        print(f"{label:34} {plan:8.2f} " + " ".join(f"{sums[name][index]:8.2f}" for name in RANGES))
    print(f"{'window':34} {WINDOW:8.2f} " + " ".join(f"{RANGES[name]['window']:8.2f}" for name in RANGES))
    print(f"{'margin':34} {WINDOW - plan_random - plan_fixed:8.2f} "
          + " ".join(f"{RANGES[name]['window'] - sums[name][2]:8.2f}" for name in RANGES))
    for name, suffix in (("1.2 V", ""), ("0.9 V", "_0v9")):
        print(f"budget_sum{suffix}_mv = {sums[name][2]:.3f}")
        print(f"budget_margin{suffix}_mv = {RANGES[name]['window'] - sums[name][2]:.3f}")

    # Fail when a window is exceeded
    status = 0
    for name in RANGES:
        if sums[name][2] > RANGES[name]["window"]:
            print(f"budget: the {name} range's sum of {sums[name][2]:.1f} mV exceeds its "
                  f"{RANGES[name]['window']:g} mV window", file=sys.stderr)
            status = 1
    return status

if __name__ == "__main__":
    sys.exit(main())
