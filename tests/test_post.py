"""Bench post tests"""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from lias import hand, kit, post
from test_measure import write_raw

ROOT = Path(__file__).resolve().parent.parent

# Wake-up record
# EN rises at 1 us with a 10 ns edge, and VOUT settles exponentially from its start.
STEP = 2e-9
SUPPLY = 1.8
TARGET = 1.2
TAU = 0.5e-6


def enable_edge(time, start):
    return np.clip((time - start) / 10e-9, 0, 1) * SUPPLY


def settling(time, start):
    return np.where(time < start, 0.0, TARGET * (1 - np.exp(-(time - start) / TAU)))


def write_wakeup(folder, enable_start=1e-6, output_start=1.2e-6, output=None, light_start=None):
    """Write a wake-up record, the light output starting later where asked."""
    time = np.arange(0, 12e-6 + STEP / 2, STEP)
    output = settling(time, output_start) if output is None else output(time)
    light = output if light_start is None else settling(time, light_start)
    write_raw(Path(folder) / "wakeup.raw", ["time", "v(en)", "v(vin)", "v(vout)", "v(voutlight)"],
              [time, enable_edge(time, enable_start), np.full_like(time, SUPPLY), output, light])


def write_wakeup_heavy(folder, enable_start=1e-6, output_start=1.2e-6):
    time = np.arange(0, 12e-6 + STEP / 2, STEP)
    write_raw(Path(folder) / "wakeup_heavy.raw", ["time", "v(en)", "v(vin)", "v(vout)"],
              [time, enable_edge(time, enable_start), np.full_like(time, SUPPLY), settling(time, output_start)])


def write_wakeup_0v9(folder, enable_start=1e-6, output_start=1.2e-6, light=None):
    """Write a wake-up record of the 0.9 V range, its outputs at 0.75 of the 1.2 V record's."""
    time = np.arange(0, 12e-6 + STEP / 2, STEP)
    output = 0.75 * settling(time, output_start)
    light = output if light is None else light(time)
    write_raw(Path(folder) / "wakeup_0v9.raw", ["time", "v(en)", "v(vin)", "v(vout0v9)", "v(voutlight0v9)"],
              [time, enable_edge(time, enable_start), np.full_like(time, SUPPLY), output, light])


def exact_wakeup(enable_start, output_start):
    """Return the wake-up time in us from the closed form of the record."""
    final = TARGET * (1 - TAU / 1e-6 * (np.exp(-(11e-6 - output_start) / TAU) - np.exp(-(12e-6 - output_start) / TAU)))
    exit_time = output_start - TAU * np.log((TARGET - 0.98 * final) / TARGET)
    return (exit_time - (enable_start + 5e-9)) * 1e6


# Range change record
# VSELRAISE falls and VSELLOWER rises at 12 us with 10 ns edges, and each output moves to its
# new range exponentially from 12.2 us.
RANGE_EDGE = 12e-6
RANGE_START = 12.2e-6
RANGE_TAU = 0.5e-6


def raised(time):
    return np.where(time < RANGE_START, 0.9, 1.2 - 0.3 * np.exp(-(time - RANGE_START) / RANGE_TAU))


def lowered(time):
    return np.where(time < RANGE_START, 1.2, 0.9 + 0.3 * np.exp(-(time - RANGE_START) / RANGE_TAU))


def write_range_change(folder, raise_output=raised, lower_output=lowered, raise_falls=True):
    time = np.arange(0, 30e-6 + STEP / 2, STEP)
    falling = SUPPLY - enable_edge(time, RANGE_EDGE)
    rising = enable_edge(time, RANGE_EDGE)
    write_raw(Path(folder) / "range_change.raw",
              ["time", "v(vin)", "v(vselraise)", "v(vsellower)", "v(voutraise)", "v(voutlower)"],
              [time, np.full_like(time, SUPPLY), falling if raise_falls else rising, rising,
               raise_output(time), lower_output(time)])


# Loop records
# Each load gives a two-pole return ratio T, written as v(fb) = -T v(inn) with v(inn) = 1/(1 + T).
LOOPS = {"0.1m": (5000.0, 2 * np.pi * 20, 2 * np.pi * 150e3), "2m": (3000.0, 2 * np.pi * 40, 2 * np.pi * 1e6),
         "0.5m": (4000.0, 2 * np.pi * 30, 2 * np.pi * 400e3), "1m": (3500.0, 2 * np.pi * 35, 2 * np.pi * 600e3)}


def write_loop(folder, loads=LOOPS):
    frequency = np.logspace(1, 8, 7 * 20 + 1)
    for load, (gain, first, second) in loads.items():
        omega = 2 * np.pi * frequency
        ratio = gain / ((1 + 1j * omega / first) * (1 + 1j * omega / second))
        injected = 1 / (1 + ratio)
        write_raw(Path(folder) / f"loop_{load}.raw", ["frequency", "v(fb)", "v(inn)"],
                  [frequency.astype(complex), -ratio * injected, injected], "AC Analysis")


def exact_loop(gain, first, second):
    """Solve |T| = 1 for omega squared and return (unity in kHz, margin in degrees)."""
    a = 1 / (first * second) ** 2
    b = 1 / first ** 2 + 1 / second ** 2
    c = 1 - gain ** 2
    omega = np.sqrt((-b + np.sqrt(b * b - 4 * a * c)) / (2 * a))
    return omega / (2 * np.pi) / 1e3, 180 - np.degrees(np.arctan(omega / first) + np.arctan(omega / second))


def run_post(bench, folder=None, environment=None):
    """Run python -m lias.post in a subprocess and return it done."""
    command = [sys.executable, "-m", "lias.post", bench] + (["--dir", str(folder)] if folder else [])
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True,
                          env=dict(os.environ, **(environment or {})))
    print(f"{' '.join(command[2:])}: exit {done.returncode}, stdout {done.stdout.strip()!r}")
    if done.returncode:
        print(f"  stderr {done.stderr.strip().splitlines()[-1]!r}")
    return done


# Wake-up

@pytest.mark.parametrize("enable_start, output_start", [(1e-6, 1.2e-6), (2e-6, 2.5e-6)])
def test_wakeup_exponential(tmp_path, enable_start, output_start):
    write_wakeup(tmp_path, enable_start, output_start)
    figures = kit.values(post.report("wakeup", tmp_path))
    expected = exact_wakeup(enable_start, output_start)
    print(f"t_wake_us {figures['t_wake_us']:.5f}, closed form {expected:.5f}")
    assert figures["t_wake_us"] == pytest.approx(expected, abs=1e-3)


def test_wakeup_each_output(tmp_path):
    write_wakeup(tmp_path, light_start=1.5e-6)
    write_wakeup_heavy(tmp_path, output_start=2e-6)
    figures = kit.values(post.report("wakeup", tmp_path) + post.report("wakeup_heavy", tmp_path))
    for name, start in (("t_wake_us", 1.2e-6), ("t_wake_light_us", 1.5e-6), ("t_wake_heavy_us", 2e-6)):
        print(f"{name} {figures[name]:.5f}, closed form {exact_wakeup(1e-6, start):.5f}")
        assert figures[name] == pytest.approx(exact_wakeup(1e-6, start), abs=1e-3)


def test_wakeup_heavy_without_enable_edge_fails(tmp_path):
    write_wakeup_heavy(tmp_path, enable_start=20e-6)
    done = run_post("wakeup_heavy", tmp_path)
    assert done.returncode != 0
    assert done.stdout == ""
    assert "never crosses" in done.stderr


def test_wakeup_light_dip(tmp_path):
    # Rise through the window to 1.24 V, dip to 1.17 V, and settle at 1.2 V
    def output(time):
        rise = np.clip((time - 1.5e-6) / 1e-6, 0, 1) * 1.24
        dip = -0.07 * np.exp(-((time - 4e-6) / 0.5e-6) ** 2)
        late = np.where(time > 4e-6, -0.04 * (1 - np.exp(-(time - 4e-6) / 0.5e-6)), 0.0)
        return rise + dip + late
    write_wakeup(tmp_path, output=output)
    figures = kit.values(post.report("wakeup", tmp_path))
    time = np.arange(0, 12e-6 + STEP / 2, STEP)
    expected = output(time)[time > 3e-6].min()
    print(f"vout_min_light {figures['vout_min_light']:.5f}, expected {expected:.5f}")
    assert figures["vout_min_light"] == pytest.approx(expected, abs=1e-4)
    assert figures["vout_min_light"] < 1.2


def test_wakeup_clean_rise_gives_the_settled_value(tmp_path):
    write_wakeup(tmp_path)
    figures = kit.values(post.report("wakeup", tmp_path))
    print(f"vout_min_light {figures['vout_min_light']:.5f}")
    assert figures["vout_min_light"] == pytest.approx(TARGET, abs=1e-3)


def test_wakeup_from_signoff_dir(tmp_path):
    write_wakeup(tmp_path)
    done = run_post("wakeup", environment={"SIGNOFF_DIR": str(tmp_path)})
    assert done.returncode == 0
    expected = pytest.approx(exact_wakeup(1e-6, 1.2e-6), abs=1e-3)
    figures = kit.all_values(done.stdout)
    assert list(figures) == ["t_wake_us", "t_wake_light_us", "vout_min_light"]
    assert figures["t_wake_us"] == figures["t_wake_light_us"] == [expected]


def test_wakeup_without_enable_edge_fails(tmp_path):
    write_wakeup(tmp_path, enable_start=20e-6)
    done = run_post("wakeup", tmp_path)
    assert done.returncode != 0
    assert done.stdout == ""
    assert "never crosses" in done.stderr


def test_wakeup_ending_outside_the_band_fails(tmp_path):
    write_wakeup(tmp_path, output=lambda time: 0.1e6 * time)
    done = run_post("wakeup", tmp_path)
    assert done.returncode != 0
    assert done.stdout == ""
    assert "outside the band" in done.stderr


# Wake-up in the 0.9 V range

@pytest.mark.parametrize("enable_start, output_start", [(1e-6, 1.2e-6), (2e-6, 2.5e-6)])
def test_wakeup_0v9_exponential(tmp_path, enable_start, output_start):
    write_wakeup_0v9(tmp_path, enable_start, output_start, light=lambda time: 0.75 * settling(time, 1.5e-6))
    figures = kit.values(post.report("wakeup_0v9", tmp_path))
    for name, start in (("t_wake_us", output_start), ("t_wake_light_us", 1.5e-6)):
        expected = exact_wakeup(enable_start, start)
        print(f"{name} {figures[name]:.5f}, closed form {expected:.5f}")
        assert figures[name] == pytest.approx(expected, abs=1e-3)


def test_wakeup_0v9_light_peak_after_enable(tmp_path):
    # Spike to 1.5 V before enable, which must not count, then overshoot to 0.95 V at 6 us
    def light(time):
        spike = 1.5 * np.exp(-((time - 0.5e-6) / 0.05e-6) ** 2)
        return spike + 0.75 * settling(time, 1.2e-6) + 0.05 * np.exp(-((time - 6e-6) / 0.3e-6) ** 2)
    write_wakeup_0v9(tmp_path, light=light)
    figures = kit.values(post.report("wakeup_0v9", tmp_path))
    time = np.arange(0, 12e-6 + STEP / 2, STEP)
    expected = light(time)[time > 1.1e-6].max()
    print(f"vout_peak_light {figures['vout_peak_light']:.5f}, expected {expected:.5f}")
    assert figures["vout_peak_light"] == pytest.approx(expected, abs=1e-5)
    assert 0.949 < figures["vout_peak_light"] < 0.951


def test_wakeup_0v9_from_signoff_dir(tmp_path):
    write_wakeup_0v9(tmp_path)
    done = run_post("wakeup_0v9", environment={"SIGNOFF_DIR": str(tmp_path)})
    assert done.returncode == 0
    figures = kit.all_values(done.stdout)
    assert list(figures) == ["t_wake_us", "t_wake_light_us", "vout_peak_light"]
    assert figures["t_wake_us"] == [pytest.approx(exact_wakeup(1e-6, 1.2e-6), abs=1e-3)]


def test_wakeup_0v9_without_enable_edge_fails(tmp_path):
    write_wakeup_0v9(tmp_path, enable_start=20e-6)
    done = run_post("wakeup_0v9", tmp_path)
    assert done.returncode != 0
    assert done.stdout == ""
    assert "never crosses" in done.stderr


def test_wakeup_0v9_without_its_outputs_fails(tmp_path):
    # A record of the 1.2 V wakeup bench lacks vout0v9
    write_wakeup(tmp_path)
    (tmp_path / "wakeup.raw").rename(tmp_path / "wakeup_0v9.raw")
    done = run_post("wakeup_0v9", tmp_path)
    assert done.returncode != 0
    assert done.stdout == ""
    assert "vout0v9 is not in plot" in done.stderr


# Range change

def test_range_change_exponential(tmp_path):
    write_range_change(tmp_path)
    done = run_post("range_change", tmp_path)
    assert done.returncode == 0
    figures = kit.all_values(done.stdout)
    assert list(figures) == ["t_raise_us", "t_lower_us", "vout_peak"]

    # Time each entry from the VSEL edge at half of VIN, 5 ns into its 10 ns edge
    edge = RANGE_EDGE + 5e-9
    expected = {"t_raise_us": (RANGE_START + RANGE_TAU * np.log(0.3 / 0.05) - edge) * 1e6,
                "t_lower_us": (RANGE_START + RANGE_TAU * np.log(0.3 / 0.0375) - edge) * 1e6}
    for name, value in expected.items():
        print(f"{name} {figures[name][0]:.5f}, closed form {value:.5f}")
        assert figures[name] == [pytest.approx(value, abs=2e-3)]
    print(f"vout_peak {figures['vout_peak']}")
    assert figures["vout_peak"] == [pytest.approx(1.2, abs=1e-4), pytest.approx(1.2, abs=1e-4)]


def test_range_change_overshoot_and_earlier_peak(tmp_path):
    # Overshoot the settled raise to 1.28 V at 20 us, back in at 1.25 V, and give the lowered
    # regulator a wake-up peak of 1.35 V at 3 us, before its edge
    def overshoot(time):
        return raised(time) + 0.08 * np.exp(-((time - 20e-6) / 0.3e-6) ** 2)

    def early_peak(time):
        return lowered(time) + 0.15 * np.exp(-((time - 3e-6) / 0.3e-6) ** 2)

    write_range_change(tmp_path, raise_output=overshoot, lower_output=early_peak)
    figures = kit.all_values(post.report("range_change", tmp_path))
    expected = (20e-6 + 0.3e-6 * np.sqrt(np.log(0.08 / 0.05)) - RANGE_EDGE - 5e-9) * 1e6
    print(f"t_raise_us {figures['t_raise_us'][0]:.5f}, expected {expected:.5f}, vout_peak {figures['vout_peak']}")
    assert figures["t_raise_us"] == [pytest.approx(expected, abs=2e-3)]
    assert figures["vout_peak"] == [pytest.approx(1.28, abs=1e-5), pytest.approx(1.2, abs=1e-4)]


def test_range_change_swapped_edge_fails(tmp_path):
    write_range_change(tmp_path, raise_falls=False)
    done = run_post("range_change", tmp_path)
    assert done.returncode != 0
    assert done.stdout == ""
    assert "VSELRAISE" in done.stderr and "never crosses" in done.stderr


def test_range_change_ending_outside_the_window_fails(tmp_path):
    # The lowered regulator stops at 0.95 V, above its new window
    write_range_change(tmp_path, lower_output=lambda time: 0.95 + 0.25 * (time < RANGE_START))
    done = run_post("range_change", tmp_path)
    assert done.returncode != 0
    assert done.stdout == ""
    assert "VOUTLOWER" in done.stderr and "ends outside" in done.stderr


# Loop

def test_loop_two_pole(tmp_path):
    write_loop(tmp_path)
    done = run_post("loop", tmp_path)
    assert done.returncode == 0
    figures = kit.all_values(done.stdout)
    assert list(figures) == ["pm_deg", "unity_khz", "pm_middle_deg"]
    for index, load in enumerate(("0.1m", "2m")):
        unity, margin = exact_loop(*LOOPS[load])
        print(f"load {load}: pm_deg {figures['pm_deg'][index]:.3f}, closed form {margin:.3f}, "
              f"unity_khz {figures['unity_khz'][index]:.3f}, closed form {unity:.3f}")
        assert figures["pm_deg"][index] == pytest.approx(margin, abs=0.5)
        assert figures["unity_khz"][index] == pytest.approx(unity, rel=0.01)
    for index, load in enumerate(("0.5m", "1m")):
        _, margin = exact_loop(*LOOPS[load])
        print(f"load {load}: pm_middle_deg {figures['pm_middle_deg'][index]:.3f}, closed form {margin:.3f}")
        assert figures["pm_middle_deg"][index] == pytest.approx(margin, abs=0.5)


def test_loop_without_unity_crossing_fails(tmp_path):
    write_loop(tmp_path, {load: (0.5, first, second) for load, (_, first, second) in LOOPS.items()})
    done = run_post("loop", tmp_path)
    assert done.returncode != 0
    assert done.stdout == ""


# Unreadable records

def test_truncated_raw_fails(tmp_path):
    write_loop(tmp_path)
    path = tmp_path / "loop_2m.raw"
    whole = path.read_bytes()
    path.write_bytes(whole[:len(whole) - 100])
    done = run_post("loop", tmp_path)
    assert done.returncode != 0
    assert done.stdout == ""
    assert "truncated" in done.stderr


@pytest.mark.parametrize("bench", ["wakeup", "wakeup_heavy", "wakeup_0v9", "range_change", "loop"])
def test_missing_file_fails(tmp_path, bench):
    done = run_post(bench, tmp_path)
    assert done.returncode != 0
    assert done.stdout == ""
    assert "No such file" in done.stderr


def test_no_folder_fails():
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    done = subprocess.run([sys.executable, "-m", "lias.post", "wakeup"], cwd=ROOT, capture_output=True, text=True,
                          env=environment)
    print(f"lias.post without a folder: exit {done.returncode}")
    assert done.returncode != 0
    assert done.stdout == ""


# Hand runs

def test_hand_run_appends_the_figures(tmp_path, monkeypatch):
    """Stand in for ngspice with a run that writes the raw file, and read the figures from the log."""
    def fake_run(text, folder, name):
        assert "write wakeup.raw" in text
        write_wakeup(folder)
        return "vout_peak = 1.23\n"

    monkeypatch.setattr(kit, "run", fake_run)
    log, folder = hand.run(ROOT / "tb" / "wakeup.sp", "tt", folder=tmp_path)
    figures = kit.all_values(log)
    print(f"hand run figures: {figures}")
    assert folder == tmp_path
    assert figures["vout_peak"] == [1.23]
    assert figures["t_wake_us"] == [pytest.approx(exact_wakeup(1e-6, 1.2e-6), abs=1e-3)]


def test_hand_run_ignores_an_earlier_raw_file(tmp_path, monkeypatch):
    write_loop(tmp_path)
    monkeypatch.setattr(kit, "run", lambda text, folder, name: "dc_gain_db = 73\n")
    with pytest.raises(RuntimeError, match="post of loop failed"):
        hand.run(ROOT / "tb" / "loop.sp", "tt", folder=tmp_path)
