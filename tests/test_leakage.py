"""Leakage table tests"""

from pathlib import Path

import pytest

from lias import leakage

CASES = Path(__file__).parent / "cases"

# Junctions of the case at 85 C, worked by hand from the n-well diode card
# The card's saturation current grows 1309 times from 30 C to 85 C.
MID_LEAKAGE = 9.656e-14
HELD_LEAKAGE = 4.240e-14


def case():
    """Return the devices and nets of the case netlist."""
    return leakage.flatten(leakage.read_subcircuits([CASES / "leakage_cell.spice"]))


def test_well_of_the_kit_notes():
    """A 10 x 15 um well leaks about 1 pA at 85 C."""
    found = leakage.junction(10 * 15, 2 * (10 + 15))
    print(f"10 x 15 um well at 85 C: {found * 1e12:.3f} pA")
    assert found == pytest.approx(1.15e-12, rel=0.01)
    assert 0.8e-12 < found < 1.5e-12


def test_well_of_a_pfet():
    """A pfet of one 2 um finger, 1 um long with 0.5 um2 diffusions, sits in a 2.36 x 1.86 um well."""
    area, perimeter = leakage.well({"w": 2, "l": 1, "ad": 0.5, "as": 0.5})
    print(f"well of the pfet: {area:.4f} um2, {perimeter:.2f} um")
    assert area == pytest.approx(2.36 * 1.86)
    assert perimeter == pytest.approx(2 * (2.36 + 1.86))


def test_net_current_and_leakage():
    """MID carries the largest of its three currents and the leakage of its drains alone."""
    devices, nets = case()
    point = leakage.read_operating_point(CASES / "leakage_point.csv", devices)
    rows = {row["name"]: row for row in leakage.assess(devices, nets, point)}
    mid = rows["MID"]
    print(f"MID: {mid['current']:.3g} A, {mid['leakage']:.4g} A, ratio {mid['ratio']:.4g}")
    assert mid["cell"] == "leaf"
    assert mid["current"] == pytest.approx(3e-9)
    assert mid["leakage"] == pytest.approx(MID_LEAKAGE, rel=0.002)
    assert mid["ratio"] == pytest.approx(3e-9 / MID_LEAKAGE, rel=0.002)


def test_held_net():
    """HELD has no current of its own and is held by 10 kOhm of switch on a tap of 5 kOhm."""
    devices, nets = case()
    point = leakage.read_operating_point(CASES / "leakage_point.csv", devices)
    rows = {row["name"]: row for row in leakage.assess(devices, nets, point)}
    held = rows["HELD"]
    print(f"HELD: {held['resistance']:.5g} Ohm, {held['leakage']:.4g} A, error {held['error']:.4g} V")
    assert "ratio" not in held
    assert held["resistance"] == pytest.approx(15e3)
    assert held["leakage"] == pytest.approx(HELD_LEAKAGE, rel=0.002)
    assert held["error"] == pytest.approx(15e3 * HELD_LEAKAGE, rel=0.002)

    # Leave out nets without a junction and the inputs
    assert "TAP" not in rows and "BIAS" not in rows and "VIN" not in rows


def test_missing_or_garbled_table_fails():
    devices, _ = case()
    for name in ("leakage_point_garbled.csv", "leakage_point_short.csv", "leakage_point_words.csv"):
        print(f"reading {name}")
        with pytest.raises(ValueError):
            leakage.read_operating_point(CASES / name, devices)
    with pytest.raises(FileNotFoundError):
        leakage.read_operating_point(CASES / "leakage_point_missing.csv", devices)


def test_ratio_is_shown_rounded_down():
    """A ratio of 99.6 must not read as 100."""
    assert leakage.ratio_text(99.6) == "99"
    assert leakage.ratio_text(31000) == "31 k"
    assert leakage.engineering(2.44e-12, "A") == "2.4 pA"


def test_off_nets_are_listed_but_not_failed(monkeypatch):
    """A net named off in one range fails in the other, and one named off in both never fails."""
    monkeypatch.setitem(leakage.OFF, ("lias_power_good", "FOLLOWSUPPLY", "1.2 V"), "cut in the 1.2 V range")
    low = {"net": "x.followsupply", "cell": "lias_power_good", "name": "FOLLOWSUPPLY", "current": 3e-12,
           "leakage": 2.8e-13, "ratio": 10.7, "margin": 0.107}
    boost = dict(low, net="x.boostlarge", cell="lias_amplifier", name="BOOSTLARGE")
    assessed = {"1.2 V": [low, boost], "0.9 V": [dict(low), dict(boost)]}
    found = leakage.failures(assessed)
    print(found)
    assert len(found) == 1
    assert "0.9 V range" in found[0] and "FOLLOWSUPPLY" in found[0]
    assert leakage.is_off(boost, "0.9 V") and not leakage.is_off(low, "0.9 V")
    assert ", off" in "\n".join(leakage.table_lines(assessed))
