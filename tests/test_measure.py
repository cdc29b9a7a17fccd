"""Measurement code tests"""

from pathlib import Path

import numpy as np
import pytest

from lias import kit, measure

CASES = Path(__file__).parent / "cases"


def write_raw(path, names, columns, plotname="Transient Analysis", binary=True, mode="wb"):
    """Write one plot in ngspice's raw format, as the tests' generator."""
    columns = [np.asarray(column) for column in columns]
    complex_data = any(np.iscomplexobj(column) for column in columns)
    points = len(columns[0])
    lines = ["Title: LIAS project test case, made by the test generator", "Date: none",
             f"Plotname: {plotname}", f"Flags: {'complex' if complex_data else 'real'}",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    with open(path, mode) as file:
        if binary:
            file.write(("\n".join(lines) + "\nBinary:\n").encode())
            table = np.array(columns, dtype=complex if complex_data else float).T
            if complex_data:
                table = np.stack([table.real, table.imag], axis=-1)
            file.write(table.astype("<f8").tobytes())
        else:
            lines.append("Values:")
            for point in range(points):
                for index, column in enumerate(columns):
                    value = column[point]
                    text = f"{value.real:.15e},{value.imag:.15e}" if complex_data else f"{value:.15e}"
                    lines.append(f" {point}\t{text}" if index == 0 else f"\t{text}")
                lines.append("")
            file.write(("\n".join(lines) + "\n").encode())


# Raw files

@pytest.mark.parametrize("binary", [True, False])
def test_raw_real_round_trip(tmp_path, binary):
    time = np.linspace(0, 1e-6, 11)
    path = tmp_path / "tran.raw"
    write_raw(path, ["time", "V(Out)"], [time, np.sin(time * 1e6)], binary=binary)
    plot = measure.read_raw(path)
    print(f"read {'binary' if binary else 'ASCII'} real plot with {len(plot['time'])} points")
    assert plot["plotname"] == "Transient Analysis"
    assert list(plot) == ["time", "v(out)", "plotname"]
    assert measure.scale(plot) is plot["time"]
    assert measure.vector(plot, "Out") is plot["v(out)"]
    assert np.allclose(plot["v(out)"], np.sin(time * 1e6), rtol=1e-12, atol=0)


@pytest.mark.parametrize("binary", [True, False])
def test_raw_complex_round_trip(tmp_path, binary):
    freq = np.logspace(0, 3, 4).astype(complex)
    gain = 1 / (1 + 1j * freq.real / 100)
    path = tmp_path / "ac.raw"
    write_raw(path, ["frequency", "v(out)"], [freq, gain], "AC Analysis", binary=binary)
    plot = measure.read_raw(path)
    print(f"read {'binary' if binary else 'ASCII'} complex plot")
    assert not np.iscomplexobj(plot["frequency"])
    assert np.allclose(plot["frequency"], freq.real)
    assert np.allclose(plot["v(out)"], gain, rtol=1e-12, atol=0)


def test_raw_case_file():
    plot = measure.read_raw(CASES / "ac_three_points.ascii")
    assert plot["plotname"] == "AC Analysis"
    assert np.allclose(plot["frequency"], [1e3, 1e4, 1e5])
    assert plot["v(out)"][2] == pytest.approx(0.5 - 0.5j)


def test_raw_two_plots(tmp_path):
    path = tmp_path / "both.raw"
    write_raw(path, ["v(a)"], [np.array([0.9])], "Operating Point")
    write_raw(path, ["time", "v(a)"], [np.arange(3.0), np.ones(3)], mode="ab", binary=False)
    plots = measure.read_plots(path)
    assert [plot["plotname"] for plot in plots] == ["Operating Point", "Transient Analysis"]
    assert measure.read_raw(path, "tran")["time"][-1] == 2.0


@pytest.mark.parametrize("binary", [True, False])
def test_raw_truncated_fails(tmp_path, binary):
    path = tmp_path / "cut.raw"
    write_raw(path, ["time", "v(a)"], [np.arange(50.0), np.arange(50.0)], binary=binary)
    whole = path.read_bytes()
    path.write_bytes(whole[:len(whole) - 40])
    with pytest.raises(ValueError):
        measure.read_raw(path)


@pytest.mark.parametrize("change", [
    ("No. Variables: 2\n", ""),
    ("No. Points: 5\n", ""),
    ("Flags: real", "Flags: real unpadded"),
    ("Flags: real", "Flags: double"),
    ("No. Variables: 2", "No. Variables: 3"),
    ("\t1\tv(a)\tvoltage\n", ""),
    ("\t1\tv(a)", "\t7\tv(a)"),
])
def test_raw_garbled_header_fails(tmp_path, change):
    path = tmp_path / "bad.raw"
    write_raw(path, ["time", "v(a)"], [np.arange(5.0), np.arange(5.0)], binary=False)
    text = path.read_text()
    assert change[0] in text
    path.write_text(text.replace(change[0], change[1]))
    with pytest.raises(ValueError):
        measure.read_raw(path)


def test_raw_from_ngspice(tmp_path):
    """Read an RC step and its AC response written by a real ngspice run."""
    deck = """* raw file from ngspice
v1 in 0 dc 0 ac 1 pulse(0 1 1n 1p 1p 1u 2u)
r1 in out 1k
c1 out 0 1p
.control
tran 10p 20n
write rc_tran.raw v(out)
ac dec 20 1e6 1e10
set filetype=ascii
write rc_ac.raw v(out)
.endc
.end
"""
    kit.run(deck, tmp_path, "rc")
    tran = measure.read_raw(tmp_path / "rc_tran.raw")
    ac = measure.read_raw(tmp_path / "rc_ac.raw")

    # Check the 2% settling against tau ln 50
    settle = measure.settling_time(tran["time"], tran["v(out)"], 1.0, 0.02, start=1e-9)
    print(f"ngspice RC step settles to 2% in {settle * 1e9:.3f} ns, expected {1e-9 * np.log(50) * 1e9:.3f} ns")
    assert settle == pytest.approx(1e-9 * np.log(50), rel=0.01)

    # Check the pole from the AC plot
    pole = measure.crossing(ac["frequency"], -np.abs(ac["v(out)"]), -1 / np.sqrt(2))
    print(f"ngspice RC pole at {pole / 1e6:.1f} MHz")
    assert pole == pytest.approx(1 / (2 * np.pi * 1e-9), rel=0.01)


# Settling time

TAU = 1e-6


def test_settling_rising_exponential():
    t = np.linspace(0, 10 * TAU, 2001)
    settle = measure.settling_time(t, 1 - np.exp(-t / TAU), 1.0, 0.02)
    print(f"rising exponential settles in {settle / TAU:.4f} tau, expected {np.log(50):.4f}")
    assert settle == pytest.approx(TAU * np.log(50), rel=0.01)


def test_settling_falling_exponential_from_start():
    t = np.linspace(0, 12 * TAU, 2401)
    start = 2 * TAU
    y = np.where(t < start, 1.0, np.exp(-(t - start) / TAU))
    settle = measure.settling_time(t, y, 0.0, 0.02, start=start)
    assert settle == pytest.approx(TAU * np.log(50), rel=0.01)


def test_settling_reversed_edge_is_not_the_rising_answer():
    t = np.linspace(0, 10 * TAU, 2001)
    rising = 1 - np.exp(-t / TAU)
    with pytest.raises(ValueError):
        measure.settling_time(t, rising[::-1], 1.0, 0.02)
    with pytest.raises(ValueError):
        measure.settling_time(t, np.exp(-t / TAU), 1.0, 0.02)


def test_settling_takes_the_last_exit():
    t = np.linspace(0, 10, 1001)
    y = np.where((t > 3) & (t < 6), 1.1, 1.0)
    settle = measure.settling_time(t, y, 1.0, 0.02)
    assert settle == pytest.approx(6.0, abs=0.011)
    assert measure.settling_time(t, np.ones_like(t), 1.0, 0.02) == 0.0


def test_settling_bad_records_fail():
    with pytest.raises(ValueError):
        measure.settling_time([], [], 1.0, 0.02)
    with pytest.raises(ValueError):
        measure.settling_time([0, 1], [1, 1], 1.0, 0.02, start=2)


# Window entry

def test_window_entry_rising_exponential():
    # Rise from 0.9 to 1.2 V, which enters 1.15 to 1.25 V at tau ln 6 after the edge
    t = np.linspace(0, 12 * TAU, 2401)
    start = 2 * TAU
    y = np.where(t < start, 0.9, 1.2 - 0.3 * np.exp(-(t - start) / TAU))
    entry = measure.window_entry(t, y, 1.15, 1.25, start=start)
    print(f"rising exponential enters in {entry / TAU:.4f} tau, expected {np.log(6):.4f}")
    assert entry == pytest.approx(TAU * np.log(6), rel=0.01)


def test_window_entry_falling_exponential():
    # Fall from 1.2 to 0.9 V, which enters 0.8625 to 0.9375 V at tau ln 8 after the edge
    t = np.linspace(0, 12 * TAU, 2401)
    start = 2 * TAU
    y = np.where(t < start, 1.2, 0.9 + 0.3 * np.exp(-(t - start) / TAU))
    entry = measure.window_entry(t, y, 0.8625, 0.9375, start=start)
    print(f"falling exponential enters in {entry / TAU:.4f} tau, expected {np.log(8):.4f}")
    assert entry == pytest.approx(TAU * np.log(8), rel=0.01)


def test_window_entry_swapped_edge_is_not_the_answer():
    t = np.linspace(0, 12 * TAU, 2401)
    rising = 1.2 - 0.3 * np.exp(-t / TAU)
    with pytest.raises(ValueError):
        measure.window_entry(t, rising[::-1], 1.15, 1.25)
    with pytest.raises(ValueError):
        measure.window_entry(t, 0.9 + 0.3 * np.exp(-t / TAU), 1.15, 1.25)


def test_window_entry_takes_the_last_entry_from_above():
    # Pass through the window to 1.28 V, and come back in through its top edge at 6
    t = np.linspace(0, 10, 1001)
    y = np.interp(t, [0, 2, 4, 7, 10], [0.9, 1.28, 1.28, 1.22, 1.22])
    entry = measure.window_entry(t, y, 1.15, 1.25)
    print(f"overshoot comes back in at {entry:.4f}, expected 5.5")
    assert entry == pytest.approx(5.5, abs=1e-6)
    assert measure.window_entry(t, np.full_like(t, 1.2), 1.15, 1.25) == 0.0


def test_window_entry_bad_records_fail():
    t = np.linspace(0, 1, 11)
    with pytest.raises(ValueError):
        measure.window_entry([], [], 1.15, 1.25)
    with pytest.raises(ValueError):
        measure.window_entry(t, np.full_like(t, 1.2), 1.15, 1.25, start=2)
    with pytest.raises(ValueError):
        measure.window_entry(t, np.full(10, 1.2), 1.15, 1.25)
    with pytest.raises(ValueError):
        measure.window_entry(t, np.where(t > 0.5, np.nan, 1.2), 1.15, 1.25)
    with pytest.raises(ValueError):
        measure.window_entry(t, np.full_like(t, 1.2), 1.25, 1.15)


# Crossings

def test_lowest_after_rise():
    t = np.linspace(0, 10, 1001)
    overshoot = np.where(t < 2, 0.65 * t, 1.3 - 0.15 * np.sin(np.pi * (t - 2) / 4) * (t < 6))
    print(f"dip {measure.lowest_after_rise(t, overshoot, 1.15, 1.25):.4f}")
    assert measure.lowest_after_rise(t, overshoot, 1.15, 1.25) == pytest.approx(1.15, abs=1e-3)
    assert measure.lowest_after_rise(t, np.minimum(t, 1.2), 1.15, 1.25) == pytest.approx(1.2)
    with pytest.raises(ValueError):
        measure.lowest_after_rise(t, np.minimum(t, 1.1), 1.15, 1.25)
    with pytest.raises(ValueError):
        measure.lowest_after_rise(t, np.minimum(t, 1.2), 1.15, 1.25, start=20)


def test_crossing_direction_and_start():
    t = np.linspace(0, 2, 2001)
    y = np.sin(2 * np.pi * t)
    assert measure.crossing(t, y, 0.5) == pytest.approx(1 / 12, abs=1e-4)
    assert measure.crossing(t, y, 0.5, rising=False) == pytest.approx(5 / 12, abs=1e-4)
    assert measure.crossing(t, y, 0.5, start=0.5) == pytest.approx(13 / 12, abs=1e-4)
    with pytest.raises(ValueError):
        measure.crossing(t, y, 1.5)


# Phase margin

A0, P1, P2 = 1000.0, 1e3, 1e6


def two_pole(points_per_decade=10):
    omega = np.logspace(0, 9, 9 * points_per_decade + 1)
    return omega / (2 * np.pi), A0 / ((1 + 1j * omega / P1) * (1 + 1j * omega / P2))


def exact_two_pole():
    """Solve |T| = 1 for omega squared and return (omega, margin)."""
    a = 1 / (P1 * P2) ** 2
    b = 1 / P1 ** 2 + 1 / P2 ** 2
    c = 1 - A0 ** 2
    omega = np.sqrt((-b + np.sqrt(b * b - 4 * a * c)) / (2 * a))
    return omega, 180 - np.degrees(np.arctan(omega / P1) + np.arctan(omega / P2))


def test_phase_margin_two_pole():
    freq, loop = two_pole()
    omega, expected = exact_two_pole()
    margin = measure.phase_margin(freq, loop)
    print(f"two-pole loop margin {margin:.3f} deg, exact {expected:.3f} deg")
    assert margin == pytest.approx(expected, abs=0.5)
    assert measure.unity_frequency(freq, loop) == pytest.approx(omega / (2 * np.pi), rel=0.01)


def test_phase_margin_sign_slip():
    freq, loop = two_pole()
    margin = measure.phase_margin(freq, loop)
    flipped = measure.phase_margin(freq, -loop)
    print(f"sign-flipped loop margin {flipped:.1f} deg")
    assert abs(abs(flipped - margin) - 180) < 1
    assert flipped < 0


def test_phase_margin_no_crossing_fails():
    freq, loop = two_pole()
    with pytest.raises(ValueError):
        measure.phase_margin(freq, loop / 1e4)


# Worst case

def test_worst_low_limit_both_orders():
    values = [1.18, 1.16, 1.22]
    assert measure.worst(values, low=1.15) == 1.16
    assert measure.worst(values[::-1], low=1.15) == 1.16


def test_worst_high_limit_both_orders():
    values = [1.18, 1.16, 1.22]
    assert measure.worst(values, high=1.25) == 1.22
    assert measure.worst(values[::-1], high=1.25) == 1.22


def test_worst_window_both_orders():
    assert measure.worst([1.16, 1.22], low=1.15, high=1.25) == 1.16
    assert measure.worst([1.22, 1.16], low=1.15, high=1.25) == 1.16
    assert measure.worst([1.17, 1.245], low=1.15, high=1.25) == 1.245
    assert measure.worst([1.245, 1.17], low=1.15, high=1.25) == 1.245
    with pytest.raises(ValueError):
        measure.worst([], low=0)


# Small helpers

def test_window_helpers():
    t = np.linspace(0, 4, 401)
    y = t.copy()
    assert measure.value_at(t, y, 1.234) == pytest.approx(1.234)
    assert measure.mean_between(t, y, 1.0, 3.0) == pytest.approx(2.0)
    assert measure.extremes_between(t, y, 1.005, 2.5) == pytest.approx((1.005, 2.5))
    with pytest.raises(ValueError):
        measure.mean_between(t, y, 3.0, 5.0)
