"""Sink loop record tests"""

import math

import numpy as np
import pytest

from lias import records
from test_measure import write_raw

# Two-pole loop
# 60 dB with poles at 10 kHz and 20 MHz, swept as the deck sweeps, 20 points a decade.
DC_GAIN = 1000.0
FIRST_POLE = 10e3
SECOND_POLE = 20e6
PUSHES = [("0.3m", 0.3e-3), ("0.8m", 0.8e-3)]


def sweep():
    return np.logspace(3, 9, 121)


def two_pole(frequency, dc_gain=DC_GAIN):
    return dc_gain / ((1 + 1j * frequency / FIRST_POLE) * (1 + 1j * frequency / SECOND_POLE))


def exact_crossover(dc_gain=DC_GAIN):
    """Solve (1 + u / p1^2)(1 + u / p2^2) = A0^2 for u = f^2."""
    a = 1 / (FIRST_POLE * SECOND_POLE) ** 2
    b = 1 / FIRST_POLE ** 2 + 1 / SECOND_POLE ** 2
    c = 1 - dc_gain ** 2
    return math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))


def exact_margin(crossover):
    return 180 - math.degrees(math.atan(crossover / FIRST_POLE) + math.atan(crossover / SECOND_POLE))


def write_loop(folder, word, gain, binary=True):
    frequency = sweep()
    injected = np.full(frequency.size, 1.0 + 0j)
    write_raw(folder / f"sink_loop_{word}.raw", ["frequency", "v(fb)", "v(inn)"],
              [frequency.astype(complex), -gain * injected, injected], plotname="AC Analysis", binary=binary)


def sink_log(currents=(0.197e-3, 0.696e-3), voltages=(1.251, 1.270)):
    lines = [f"sink_current = {current:.10e}\noutput_voltage = {voltage:.10e}"
             for current, voltage in zip(currents, voltages)]
    return "\n".join(lines) + "\n"


# Loop figures

def test_two_pole_loop_has_its_known_crossover_and_margin():
    frequency = sweep()
    figures = records.loop_figures(frequency, two_pole(frequency))
    crossover = exact_crossover()
    print(f"two-pole loop: crossover {figures['crossover'] / 1e6:.4f} MHz against {crossover / 1e6:.4f} MHz, "
          f"margin {figures['margin']:.2f} against {exact_margin(crossover):.2f} degrees, "
          f"gain {figures['gain_db']:.2f} dB")
    assert figures["crossover"] == pytest.approx(crossover, rel=0.02)
    assert figures["margin"] == pytest.approx(exact_margin(crossover), abs=1.0)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(abs(two_pole(frequency[0]))), abs=1e-6)
    assert figures["gain_db"] == pytest.approx(60.0, abs=0.05)


def test_loop_without_gain_fails():
    frequency = sweep()
    print("measuring a loop whose gain stays below one")
    with pytest.raises(records.Failure, match="never crosses"):
        records.loop_figures(frequency, two_pole(frequency, dc_gain=0.5))


def test_sweep_past_the_first_pole_fails():
    frequency = sweep() * 100
    print(f"measuring a loop swept from {frequency[0]:g} Hz, past its first pole")
    with pytest.raises(records.Failure, match="phase"):
        records.loop_figures(frequency, two_pole(frequency))


def test_inverted_loop_fails():
    frequency = sweep()
    print("measuring a loop whose sign is inverted")
    with pytest.raises(records.Failure, match="phase"):
        records.loop_figures(frequency, -two_pole(frequency))


def test_loop_with_a_missing_value_fails():
    frequency = sweep()
    gain = two_pole(frequency)
    gain[40] = np.nan
    print("measuring a loop with one value missing")
    with pytest.raises(records.Failure, match="not finite"):
        records.loop_figures(frequency, gain)


# Raw files

@pytest.mark.parametrize("binary", [True, False])
def test_run_folder_is_measured(tmp_path, binary):
    for word, _ in PUSHES:
        write_loop(tmp_path, word, two_pole(sweep()), binary)
    points = records.read_sink(tmp_path, sink_log(), PUSHES)
    crossover = exact_crossover()
    for point in points:
        print(f"pushed {point['push'] * 1e3:g} mA: sink {point['sink'] * 1e3:.3f} mA, "
              f"crossover {point['crossover'] / 1e6:.4f} MHz, margin {point['margin']:.2f} degrees")
    assert [point["push"] for point in points] == [0.3e-3, 0.8e-3]
    assert points[1]["sink"] == pytest.approx(0.696e-3)
    assert points[1]["vout"] == pytest.approx(1.270)
    assert points[0]["crossover"] == pytest.approx(crossover, rel=0.02)
    assert points[0]["margin"] == pytest.approx(exact_margin(crossover), abs=1.0)


def test_missing_raw_file_fails(tmp_path):
    write_loop(tmp_path, PUSHES[0][0], two_pole(sweep()))
    print(f"reading a sink run folder with one raw file of two, {tmp_path}")
    with pytest.raises(records.Failure, match="missing"):
        records.read_sink(tmp_path, sink_log(), PUSHES)


def test_garbled_raw_file_fails(tmp_path):
    for word, _ in PUSHES:
        write_loop(tmp_path, word, two_pole(sweep()))
    path = tmp_path / f"sink_loop_{PUSHES[1][0]}.raw"
    path.write_bytes(path.read_bytes()[:-100])
    print(f"reading a sink run folder whose second raw file is cut short, {path.name}")
    with pytest.raises(records.Failure, match="cannot be measured"):
        records.read_sink(tmp_path, sink_log(), PUSHES)


def test_raw_file_without_the_return_fails(tmp_path):
    for word, _ in PUSHES:
        frequency = sweep()
        write_raw(tmp_path / f"sink_loop_{word}.raw", ["frequency", "v(inn)"],
                  [frequency.astype(complex), np.ones(frequency.size, complex)], plotname="AC Analysis")
    print("reading sink raw files that lack v(fb)")
    with pytest.raises(records.Failure, match="fb"):
        records.read_sink(tmp_path, sink_log(), PUSHES)


def test_log_without_the_prints_fails(tmp_path):
    for word, _ in PUSHES:
        write_loop(tmp_path, word, two_pole(sweep()))
    print("reading a sink run whose log printed one sink current for two pushed currents")
    with pytest.raises(records.Failure, match="printed 1 sink currents"):
        records.read_sink(tmp_path, sink_log(currents=(0.197e-3,), voltages=(1.251,)), PUSHES)


def test_failed_corner_is_reported(tmp_path, monkeypatch):
    monkeypatch.setattr(records, "SINK_FOLDER", tmp_path)
    monkeypatch.setattr(records.hand, "run", lambda *arguments, **options: ("", tmp_path))
    print("running the sink record at tt with a simulator that writes nothing")
    with pytest.raises(records.Failure, match="printed 0 sink currents"):
        records.sink_corner("tt", tmp_path / "sink_loop.sp", PUSHES)


# Deck

def test_deck_is_read_and_derived():
    text = records.SINK_DECK.read_text()
    pushes, load, sweep_words = records.sink_bench(text)
    units = records.sink_units()
    derived = records.sink_deck(text, units)
    print(f"sink loop deck: pushes {[word for word, _ in pushes]}, load {load * 1e3:g} mA, "
          f"sweep {sweep_words}, {len(units)} sink units")
    assert [value for _, value in pushes] == pytest.approx([0.3e-3, 0.8e-3, 1.4e-3])
    assert load == pytest.approx(0.1e-3)
    assert derived.count("print sink_current") == 1
    assert derived.count("@m.xamplifier.xsk_") == len(units)
    assert f".include {records.SINK_DECK.parent / 'cells.spice'}" in derived


def test_deck_without_op_fails():
    text = records.SINK_DECK.read_text().replace("  op\n", "")
    print("deriving a sink loop deck that has no op")
    with pytest.raises(records.Failure, match="0 op lines"):
        records.sink_deck(text, ["XSK_1"])


# Records file

def test_sink_section_follows_the_bias_section(tmp_path):
    path = tmp_path / "records.rst"
    path.write_text(f"Records\n=======\n\n{records.BIAS_BEGIN}\n\nbias run\n\n{records.BIAS_END}\n")
    records.splice(f"{records.SINK_BEGIN}\n\nfirst run\n\n{records.SINK_END}\n", records.SINK_BEGIN,
                   records.SINK_END, path)
    records.splice(f"{records.SINK_BEGIN}\n\nsecond run\n\n{records.SINK_END}\n", records.SINK_BEGIN,
                   records.SINK_END, path)
    text = path.read_text()
    print(f"records file after two runs has {text.count(records.SINK_BEGIN)} sink section")
    assert text.count(records.SINK_BEGIN) == 1
    assert "second run" in text and "first run" not in text
    assert text.index(records.BIAS_END) < text.index(records.SINK_BEGIN)
