"""Bias loop record tests"""

import numpy as np
import pytest

from lias import records
from test_measure import write_raw

# Tail record
# One edge at 12 us, a level to 40 us, and a tail that steps by 1 uA after it.
STEP = 10e-9
EDGE = 12e-6
STOP = 40e-6
TAIL = 1e-6
PERIOD = 1e-6


def tail_time():
    return np.arange(0, STOP + STEP / 2, STEP)


def decaying(time, tau=2e-6, size=0.5):
    after = time - EDGE
    return np.where(time < EDGE, 0.0, TAIL * (1 + size * np.exp(-after / tau) * np.sin(2 * np.pi * after / PERIOD)))


def sustained(time, size=0.5):
    after = time - EDGE
    return np.where(time < EDGE, 0.0, TAIL * (1 + size * np.sin(2 * np.pi * after / PERIOD)))


# Ring-down judgement

def test_decaying_sine_rings_down():
    time = tail_time()
    judged = records.ring_down(time, decaying(time), EDGE, STOP)
    print(f"decaying sine: ripple {judged['ripple'] * 1e12:.3g} pA on a step of {judged['step'] * 1e6:.4f} uA")
    assert judged["step"] == pytest.approx(TAIL, rel=1e-3)
    assert judged["ripple"] < 1e-3 * TAIL
    assert judged["rings_down"]


def test_sustained_sine_does_not_ring_down():
    time = tail_time()
    judged = records.ring_down(time, sustained(time), EDGE, STOP)
    print(f"sustained sine: ripple {judged['ripple'] * 1e9:.4g} nA on a step of {judged['step'] * 1e6:.4f} uA")
    assert judged["ripple"] == pytest.approx(TAIL, rel=1e-3)
    assert not judged["rings_down"]


def test_small_sustained_ripple_does_not_ring_down():
    time = tail_time()
    judged = records.ring_down(time, sustained(time, size=0.1), EDGE, STOP)
    print(f"sustained sine of a tenth: ripple {judged['ripple'] * 1e9:.4g} nA")
    assert not judged["rings_down"]


def test_quiet_level_without_step_rings_down():
    time = tail_time()
    quiet = 5e-9 + 0.1e-9 * np.sin(2 * np.pi * time / PERIOD)
    judged = records.ring_down(time, quiet, EDGE, STOP)
    print(f"quiet level: ripple {judged['ripple'] * 1e12:.3g} pA on a step of {judged['step'] * 1e12:.3g} pA")
    assert abs(judged["step"]) < 1e-12
    assert judged["rings_down"]


# Load levels

def test_load_levels_from_profile():
    time = np.linspace(0, 100e-6, 10001)
    load = np.interp(time, [0, 30e-6, 31e-6, 60e-6, 61e-6, 100e-6], [0.1e-3, 0.1e-3, 2e-3, 2e-3, 0.1e-3, 0.1e-3])
    levels = records.load_levels(time, load)
    print(f"found {len(levels)} levels: {[(round(a * 1e6, 3), round(b * 1e6, 3), c) for a, b, c in levels]}")
    assert [level[2] for level in levels] == pytest.approx([0.1e-3, 2e-3, 0.1e-3])
    assert levels[0][1] == pytest.approx(30e-6)
    assert levels[1][0] == pytest.approx(31e-6)


# Raw files

def write_bias(folder, tail):
    time = tail_time()
    load = np.interp(time, [0, EDGE, EDGE + 1e-6, STOP], [0.1e-3, 0.1e-3, 0.5e-3, 0.5e-3])
    vout = 1.2 - 0.01 * np.exp(-np.clip(time - EDGE, 0, None) / 1e-6) * (time >= EDGE)
    write_raw(folder / records.BIAS_RAW, ["time", "v(vout)", "v(xdut.gate)", "v(iload)", "tail_adaptive", "i(tail_fixed)"],
              [time, vout, np.full_like(time, 0.9), load, tail(time), np.full_like(time, 1e-6)])


def test_raw_file_is_measured(tmp_path):
    write_bias(tmp_path, decaying)
    _, steps = records.read_bias(tmp_path)
    print(f"one step from {steps[0]['load_before'] * 1e3:g} to {steps[0]['load_after'] * 1e3:g} mA, "
          f"VOUT settles in {steps[0]['settling'] * 1e6:.3f} us")
    assert len(steps) == 1
    assert steps[0]["rings_down"]
    assert steps[0]["settling"] == pytest.approx(1e-6 * np.log(10), rel=1e-2)


def test_raw_file_with_oscillation_is_caught(tmp_path):
    write_bias(tmp_path, sustained)
    _, steps = records.read_bias(tmp_path)
    print(f"oscillating tail judged as {'ringing down' if steps[0]['rings_down'] else 'not ringing down'}")
    assert not steps[0]["rings_down"]


def test_missing_raw_file_fails(tmp_path):
    print(f"reading a bias run folder with no raw file, {tmp_path}")
    with pytest.raises(records.Failure, match="missing"):
        records.read_bias(tmp_path)


def test_failed_corner_is_reported(tmp_path, monkeypatch):
    monkeypatch.setattr(records, "BIAS_FOLDER", tmp_path)
    monkeypatch.setattr(records.hand, "run", lambda *arguments, **options: ("", tmp_path))
    print("running the bias record at tt with a simulator that writes nothing")
    with pytest.raises(records.Failure, match="missing"):
        records.bias_corner("tt")


# Records file

def test_section_replaces_the_earlier_one(tmp_path):
    path = tmp_path / "records.rst"
    path.write_text("Records\n=======\n\nThe model's records.\n")
    records.splice_bias(f"{records.BIAS_BEGIN}\n\nfirst run\n\n{records.BIAS_END}\n", path)
    records.splice_bias(f"{records.BIAS_BEGIN}\n\nsecond run\n\n{records.BIAS_END}\n", path)
    text = path.read_text()
    print(f"records file after two runs has {text.count(records.BIAS_BEGIN)} bias section")
    assert text.startswith("Records\n=======\n\nThe model's records.\n")
    assert text.count(records.BIAS_BEGIN) == 1
    assert "second run" in text and "first run" not in text
