"""Table reader tests"""

from pathlib import Path

import pytest

from lias import tables

CASES = Path(__file__).parent / "cases"


def test_vgs_at_known_line():
    """gm/ID = 25 - 20 Vgs at L = 1 and 25 - 10 Vgs at L = 2 in the case table."""
    assert tables.vgs_at("testfet", "tt", 15, 1, CASES) == pytest.approx(0.5)
    assert tables.vgs_at("testfet", "tt", 15, 2, CASES) == pytest.approx(1.0)
    assert tables.vgs_at("testfet", "tt", 15, 1.5, CASES) == pytest.approx(0.75)
    print("Vgs read back at gm/ID = 15 for L = 1, 2 and 1.5 um")


def test_density_at_known_line():
    assert tables.density_at("testfet", "tt", 15, 1, CASES) == pytest.approx(0.5e-6)
    assert tables.density_at("testfet", "tt", 15, 2, CASES) == pytest.approx(0.5e-6)
    assert tables.density_at("testfet", "tt", 21, 1, CASES) == pytest.approx(0.2e-6)


def test_out_of_reach_fails():
    # The spike of 40 at a picoampere a um lies below the current floor and must be ignored
    with pytest.raises(ValueError):
        tables.vgs_at("testfet", "tt", 30, 1, CASES)
    with pytest.raises(ValueError):
        tables.vgs_at("testfet", "tt", 15, 4, CASES)
    with pytest.raises(FileNotFoundError):
        tables.vgs_at("nofet", "tt", 15, 1, CASES)


def test_delay_figures(monkeypatch):
    """A 2.5 fF/um gate over 400 um gives 1 pF, so 11 pF over 40 uA travels in 0.275 us."""
    monkeypatch.setattr(tables, "BOOST", {"tt": ("tt", 40e-6)})
    found = tables.delays(CASES)[0]
    print(f"case delays: {found}")
    assert found["cgate_pf"] == pytest.approx(1.0)
    assert found["gate_travel_us"] == pytest.approx(0.275)
    assert found["output_ramp_us"] == pytest.approx(0.3)
