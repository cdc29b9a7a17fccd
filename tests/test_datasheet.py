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


CONFIGS = CASES / "configs"


def write_run(folder, config, extracted, schematic):
    """Write a configuration's extracted and schematic values into a run folder."""
    for name, lines in ((config, extracted), (f"{config}.schematic", schematic)):
        (folder / name / "spec").mkdir(parents=True)
        write_values(folder / name / "spec" / "values.csv", lines)


def cells(lines, about, count=8, occurrence=0):
    """Return the cells after the nth list-table line that names about."""
    starts = [index for index, line in enumerate(lines) if line == f"   * - {about}"]
    start = starts[occurrence]
    return [line.removeprefix("     -").strip() for line in lines[start + 1:start + 1 + count]]


def test_rows_pair_across_the_included_file():
    pairs, changes = datasheet.arrange(datasheet.rows("ranges", CONFIGS))
    found = [tuple(row["name"] if row else None for row in pair) for pair in pairs]
    print(f"pairs {found}, range change {[row['name'] for row in changes]}")
    assert found == [("output", "output_0v9"), ("wakeup", "wakeup_0v9"), ("wakeup_fast", None),
                     (None, "undershoot_0v9")]
    assert [row["name"] for row in changes] == ["range_raise"]


def test_pair_shows_both_ranges_side_by_side(tmp_path):
    # Hide each range's worst figure between two others
    write_run(tmp_path, "ranges",
              ["output,tt,1.20,V,schematic", "output,fast,1.24,V,schematic", "output,slow,1.17,V,schematic",
               "output_0v9,slow,0.88,V,schematic", "output_0v9,fast,0.93,V,schematic", "output_0v9,tt,0.90,V,schematic",
               "wakeup_0v9,slow,5.6,us,schematic"],
              ["wakeup,slow,3.78,us,schematic"])
    ranges, _ = datasheet.characteristics(tmp_path, ["ranges"], CONFIGS)
    print("\n".join(ranges))
    assert cells(ranges, "Output at 0.1 and 2 mA") == [
        "V", "at least 1.15, at most 1.25", "1.24 at fast", "met",
        "at least 0.8625, at most 0.9375", "0.93 at fast", "met", "extracted"]
    assert cells(ranges, "Enable to within 2% of final") == [
        "us", "at most 5", "3.78 at slow", "met", "at most 5", "5.6 at slow", "missed",
        "schematic (1.2 V), extracted (0.9 V)"]


def test_row_of_one_range_leaves_the_other_empty(tmp_path):
    write_run(tmp_path, "ranges", ["undershoot_0v9,fast,96.2,mV,schematic", "undershoot_0v9,tt,88.1,mV,schematic"], [])
    ranges, _ = datasheet.characteristics(tmp_path, ["ranges"], CONFIGS)
    lone = cells(ranges, "Undershoot in the 0.9 V range for a 0.1 to 2 mA step")
    stretch = cells(ranges, "Enable to within 2% of final", occurrence=1)
    print(f"0.9 V row alone: {lone}")
    print(f"1.2 V row alone, not measured: {stretch}")
    assert lone == ["mV", "", "", "", "at most 150", "96.2 at fast", "met", "extracted"]
    assert stretch == ["us", "at most 1", "", "open", "", "", "", "not measured"]


def test_range_change_rows_have_a_table_of_their_own(tmp_path):
    write_run(tmp_path, "ranges", ["range_raise,slow,0.61,us,schematic", "range_raise,tt,0.52,us,schematic"], [])
    ranges, changes = datasheet.characteristics(tmp_path, ["ranges"], CONFIGS)
    print("\n".join(changes))
    about = "VSEL changed from 0.9 to 1.2 V while enabled, until VOUT enters 1.15 to 1.25 V"
    assert not any(about in line for line in ranges)
    assert cells(changes, about, 6) == ["at most 10", "0.61", "us", "slow", "extracted", "met"]


def test_pair_of_different_units_fails(tmp_path):
    high = {"name": "undershoot", "about": "Undershoot", "unit": "mV", "max": 200}
    low = {"name": "undershoot_0v9", "about": "Undershoot in the 0.9 V range", "unit": "V", "max": 0.15}
    with pytest.raises(ValueError, match="units"):
        datasheet.range_lines([(high, low)], {}, {})


def test_missing_values_file_fails(tmp_path):
    write_run(tmp_path, "ranges", ["output,tt,1.20,V,schematic"], [])
    (tmp_path / "ranges.schematic" / "spec" / "values.csv").unlink()
    with pytest.raises(FileNotFoundError):
        datasheet.characteristics(tmp_path, ["ranges"], CONFIGS)

    # Fail before the datasheet is written
    before = datasheet.DATASHEET.read_text()
    assert datasheet.main(["--run", "trial", "--folder", str(tmp_path)]) == 1
    assert datasheet.DATASHEET.read_text() == before
