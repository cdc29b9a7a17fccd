"""Error budget tests"""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from lias import budget

ROOT = Path(__file__).resolve().parent.parent


def test_sums_on_a_fixed_case():
    found = [("a", "random", 3.0), ("b", "fixed", 5.0), ("c", "random", 4.0), ("d", "fixed", 1.0)]
    assert budget.total(found) == pytest.approx((5.0, 6.0, 11.0))
    assert budget.total(found[::-1]) == pytest.approx((5.0, 6.0, 11.0))


def test_pair_offset_known_value():
    """3 sigma at the output of an nfet_01v8_lvt pair W=4 L=2 is 3 sqrt(2) 5.456 / sqrt(8) / 0.75 mV."""
    group = {"device": "nfet_01v8_lvt", "w": 4.0, "l": 2.0, "gm_ratio": 1.0}
    value = 3 * budget.pair_offset(group) * budget.OUTPUT_GAIN
    print(f"input pair line {value:.3f} mV")
    assert value == pytest.approx(3 * math.sqrt(2) * 5.456 / math.sqrt(8) / 0.75)
    assert budget.pair_offset(dict(group, gm_ratio=0.5)) == pytest.approx(budget.pair_offset(group) / 2)


def test_divider_error_against_sampling():
    """Draw independent unit errors and compare the tap ratio's spread with the propagated one."""
    divider = budget.SIZES["divider"]
    head, body = budget.unit_resistance(divider["w"], divider["l"])
    draws = np.random.default_rng(7).standard_normal((2, 40000, divider["units"]))
    units = (head * (1 + budget.HEAD_MISMATCH / math.sqrt(divider["w"]) * draws[0])
             + body * (1 + budget.BODY_MISMATCH / math.sqrt(divider["w"] * divider["l"]) * draws[1]))
    ratio = units[:, :divider["tap"]].sum(axis=1) / units.sum(axis=1)
    sampled = ratio.std() / ratio.mean()
    print(f"divider ratio sigma {budget.divider_error(divider):.3e} propagated, {sampled:.3e} sampled")
    assert budget.divider_error(divider) == pytest.approx(sampled, rel=0.03)


def test_default_sizes_fit_the_window():
    assert budget.main([]) == 0


def test_oversize_case_exits_non_zero():
    assert budget.main(["--set", "input_pair.w=0.42", "--set", "input_pair.l=0.15"]) != 0
    done = subprocess.run([sys.executable, "-m", "lias.budget", "--set", "folding_pfets.l=0.15",
                           "--set", "folding_pfets.w=0.42"], cwd=ROOT, capture_output=True, text=True)
    print(done.stdout[-200:])
    assert done.returncode != 0


def test_adaptive_folding_line_is_counted():
    """The adaptive folding sources add a random line, and removing their gm shrinks the sum."""
    found = dict((name, value) for name, _, value in budget.lines())
    print(f"adaptive folding line {found['adaptive folding offset']:.3f} mV")
    assert found["adaptive folding offset"] == pytest.approx(
        3 * math.sqrt(2) * 5.856 / math.sqrt(24) * 0.52 / 0.75)
    quiet = budget.edited(["adaptive_folding.gm_ratio=0"])
    assert budget.total(budget.lines(quiet))[2] < budget.total(budget.lines())[2]


def test_low_range_column():
    """In the 0.9 V range the pair's line falls by 0.75, the load lines keep their mV, and the divider drops out."""
    high = dict((name, value) for name, _, value in budget.lines())
    low = dict((name, value) for name, _, value in budget.lines(output_range="0.9 V"))
    print(f"input pair {high['input pair offset']:.3f} and {low['input pair offset']:.3f} mV")
    assert low["input pair offset"] == pytest.approx(0.75 * high["input pair offset"])
    assert low["folding pfet offset"] == pytest.approx(high["folding pfet offset"])
    assert high["divider ratio mismatch"] > 0.5
    assert low["divider ratio mismatch"] == 0.0
    assert low["load regulation"] == high["load regulation"]


def test_low_range_window_is_checked():
    """A pair that fits the 1.2 V window but not the 0.9 V one still fails."""
    sizes = budget.edited(["folding_pfets.w=1.5"])
    high = budget.total(budget.lines(sizes))[2]
    low = budget.total(budget.lines(sizes, "0.9 V"))[2]
    print(f"sums {high:.2f} and {low:.2f} mV")
    assert high <= budget.RANGES["1.2 V"]["window"]
    assert low > budget.RANGES["0.9 V"]["window"]
    assert budget.main(["--set", "folding_pfets.w=1.5"]) != 0
