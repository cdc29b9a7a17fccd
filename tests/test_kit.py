"""Corner table tests"""

import re
import tomllib
from pathlib import Path

import pytest

from lias import hand, kit

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def test_reads_every_field():
    corners = kit.read_corners(CASES / "corners_two.toml")
    assert corners == {
        "typical": {"process": "tt", "vdd": 1.8, "temp": 27, "res": "typ", "dose_dvth": 0.0, "dose_mu": 1.0},
        "hot": {"process": "ff", "vdd": 1.6, "temp": 125, "res": "low", "dose_dvth": 0.05, "dose_mu": 0.9},
    }


def test_split_passives_fail(tmp_path):
    path = tmp_path / "corners.toml"
    path.write_text('[[corner]]\nname = "odd"\nprocess = "ss"\nvdd = 1.7\ntemp = 0\nres = "high"\ncap = "low"\n')
    with pytest.raises(ValueError, match="odd"):
        kit.read_corners(path)


def test_empty_file_fails(tmp_path):
    path = tmp_path / "corners.toml"
    path.write_text("# nothing\n")
    with pytest.raises(ValueError, match="no corner"):
        kit.read_corners(path)


def test_hand_runner_follows_the_corner_file():
    """Compose a deck at every corner of signoff/corners.toml and find its values in the deck."""
    with open(ROOT / "signoff" / "corners.toml", "rb") as file:
        table = tomllib.load(file)["corner"]
    assert sorted(kit.CORNERS) == sorted(entry["name"] for entry in table)
    for entry in table:
        text = hand.compose(ROOT / "tb" / "shutdown.sp", entry["name"])
        print(f"corner {entry['name']}: checking temperature, supply and passives")
        assert re.search(rf"(?m)^\.temp {entry['temp']}$", text)
        assert re.search(rf"(?m)^\.param vdd={entry['vdd']} ", text)
        for name, value in entry.get("params", {}).items():
            assert f"{name}={value}" in text
        passive = entry.get("res", "nom")
        assert f"res_{passive}" in text or passive == "nom"


def test_missing_kit_root_stops(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(SystemExit) as stopped:
        kit.library()
    print(f"message: {stopped.value}")
    assert "PDK_ROOT is not set" in str(stopped.value)
