"""Datasheet table tests"""

from pathlib import Path

import pytest

from lias import datasheet

CASES = Path(__file__).parent / "cases"


def write_values(path, lines):
    path.write_text("row,where,value,unit,netlist\n" + "\n".join(lines) + "\n")
    return path


def test_worst_takes_the_nearest_edge_in_both_orders(tmp_path):
    row = {"name": "output", "min": 1.15, "max": 1.25}
    for order in (["output,tt,1.20,V,schematic", "output,fast,1.24,V,schematic", "output,slow,1.17,V,schematic"],
                  ["output,slow,1.17,V,schematic", "output,fast,1.24,V,schematic", "output,tt,1.20,V,schematic"]):
        figures = datasheet.read_values(write_values(tmp_path / "values.csv", order))["output"]
        value, where = datasheet.worst(row, figures)
        print(f"worst of {[value for value, _ in figures]} is {value} at {where}")
        assert (value, where) == (1.24, "fast")


def test_worst_with_a_lone_limit(tmp_path):
    figures = [(55.8, "fast"), (84.6, "tt"), (63.9, "slow")]
    assert datasheet.worst({"min": 45}, figures) == (55.8, "fast")
    assert datasheet.worst({"max": 100}, figures) == (84.6, "tt")


def test_garbled_value_fails(tmp_path):
    path = write_values(tmp_path / "values.csv", ["output,tt,1.2x,V,schematic"])
    with pytest.raises(ValueError, match="cannot read"):
        datasheet.read_values(path)


def test_status_words():
    assert datasheet.status({"max": 5}, 3.7) == "met"
    assert datasheet.status({"max": 5}, 5.6) == "missed"
    assert datasheet.status({"max": 1, "stretch": True}, 3.7) == "missed (stretch)"
    assert datasheet.limit_text({"min": 1.15, "max": 1.25}) == "at least 1.15, at most 1.25"


def test_footprint_of_known_devices():
    # Two 1 um fingers of L = 1 um share three diffusions, then the resistor and the MIM plate
    expected = 1.0 * (2 * (1 + datasheet.DIFFUSION) + datasheet.DIFFUSION) + 1.41 * 10 + (2 + 0.4) * (3 + 0.4)
    found = datasheet.footprint(CASES / "footprint.spice")
    print(f"footprint {found:.3f} um2, expected {expected:.3f}")
    assert found == pytest.approx(expected)


def test_missing_markers_fail():
    with pytest.raises(ValueError, match="no part marked"):
        datasheet.replace("Title\n=====\n", "areas", ["x"], "trial")
