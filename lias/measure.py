"""Waveform measurements"""

import numpy as np

# Flags a raw file may carry
KNOWN_FLAGS = {"real", "complex", "forward", "log", "padded"}


def read_plots(path):
    """Return every plot of an ngspice raw file, binary or ASCII.

    Each plot is a dict of lower-cased variable name to a numpy array, in
    file order, with the plot's name under 'plotname'. Complex plots give
    complex arrays, except the scale (frequency), which is returned real.
    A truncated file or a garbled header raises ValueError.
    """
    data = open(path, "rb").read()
    if not data.strip():
        raise ValueError(f"{path}: empty raw file")
    plots = []
    position = 0
    while position < len(data) and data[position:].strip():
        plot, position = _read_plot(data, position, path)
        plots.append(plot)
    return plots


def read_raw(path, plotname=None):
    """Return one plot of a raw file, the first or the first whose name contains plotname."""
    plots = read_plots(path)
    if plotname is None:
        return plots[0]
    for plot in plots:
        if plotname.lower() in plot["plotname"].lower():
            return plot
    raise ValueError(f"{path}: no plot named like {plotname!r}")


def scale(plot):
    """Return a plot's scale, its first variable (time, frequency or the swept source)."""
    return next(iter(plot.values()))


def vector(plot, name):
    """Return a plot's vector by name, also when ngspice wrote it as v(name) or i(name)."""
    name = name.lower()
    for key in (name, f"v({name})", f"i({name})"):
        if key in plot:
            return plot[key]
    raise KeyError(f"{name} is not in plot {plot.get('plotname', '')!r}")


def _next_line(data, position, path):
    end = data.find(b"\n", position)
    if end < 0:
        raise ValueError(f"{path}: raw file ends inside its header")
    return data[position:end].decode("latin-1").rstrip("\r"), end + 1


def _read_plot(data, position, path):
    header = {}
    names = []

    # Read header lines up to the variable list
    while True:
        line, position = _next_line(data, position, path)
        if not line.strip():
            continue
        if ":" not in line:
            raise ValueError(f"{path}: garbled header line {line!r}")
        key, value = (part.strip() for part in line.split(":", 1))
        if key.lower() == "variables":
            break
        if key.lower() in ("values", "binary"):
            raise ValueError(f"{path}: data begins before the variable list")
        header[key.lower()] = value

    # Check the counts and flags
    try:
        count = int(header["no. variables"])
        points = int(header["no. points"])
    except KeyError as missing:
        raise ValueError(f"{path}: header lacks {missing.args[0]}") from None
    except ValueError:
        raise ValueError(f"{path}: header counts are not integers") from None
    if count < 1 or points < 0:
        raise ValueError(f"{path}: header counts out of range")
    flags = set(header.get("flags", "").lower().split())
    if not flags <= KNOWN_FLAGS or len(flags & {"real", "complex"}) != 1:
        raise ValueError(f"{path}: unknown flags {header.get('flags')!r}")
    complex_data = "complex" in flags

    # Read the variable list
    while True:
        line, position = _next_line(data, position, path)
        words = line.split()
        if not words:
            continue
        if words[0].lower().rstrip(":") in ("values", "binary"):
            kind = words[0].lower().rstrip(":")
            break
        if len(words) < 3 or not words[0].isdigit() or int(words[0]) != len(names):
            raise ValueError(f"{path}: garbled variable line {line!r}")
        names.append(words[1].lower())
    if len(names) != count:
        raise ValueError(f"{path}: {len(names)} variables listed, header says {count}")

    # Read the values
    if kind == "binary":
        width = 16 if complex_data else 8
        size = width * count * points
        if len(data) - position < size:
            raise ValueError(f"{path}: binary data truncated")
        block = np.frombuffer(data, dtype="<f8", count=size // 8, offset=position)
        position += size
        if complex_data:
            block = block[0::2] + 1j * block[1::2]
        table = block.reshape(points, count) if points else np.zeros((0, count), block.dtype)
    else:
        table, position = _read_ascii(data, position, count, points, complex_data, path)

    plot = {}
    for index, name in enumerate(names):
        column = np.array(table[:, index])
        if complex_data and index == 0 and not np.any(column.imag):
            column = column.real
        plot[name] = column
    plot["plotname"] = header.get("plotname", "")
    return plot, position


def _read_ascii(data, position, count, points, complex_data, path):
    table = np.zeros((points, count), complex if complex_data else float)
    words = []
    for point in range(points):

        # Gather the index and one value a variable
        while len(words) < count + 1:
            if position >= len(data):
                raise ValueError(f"{path}: ASCII data truncated at point {point}")
            line, position = _read_any_line(data, position)
            words += line.split()
        if words[0] != str(point):
            raise ValueError(f"{path}: point {point} is numbered {words[0]!r}")
        try:
            for index, word in enumerate(words[1:count + 1]):
                if complex_data:
                    real, imaginary = word.split(",")
                    table[point, index] = complex(float(real), float(imaginary))
                else:
                    table[point, index] = float(word)
        except ValueError:
            raise ValueError(f"{path}: garbled value at point {point}") from None
        words = words[count + 1:]
    if words:
        raise ValueError(f"{path}: more values than points")
    return table, position


def _read_any_line(data, position):
    end = data.find(b"\n", position)
    end = len(data) if end < 0 else end
    return data[position:end].decode("latin-1"), end + 1


def settling_time(t, y, final, band, start=0.0):
    """Return the time from start until y last leaves final +/- band (absolute).

    The exit is interpolated linearly between samples. The answer is 0 when
    y never leaves the band after start. A record that ends outside the band,
    or has no samples after start, raises ValueError.
    """
    t = np.asarray(t, float)
    y = np.asarray(y, float)
    keep = t >= start
    t, y = t[keep], y[keep]
    if t.size == 0:
        raise ValueError("no samples after start")
    outside = np.abs(y - final) > band
    if outside[-1]:
        raise ValueError("record ends outside the band")
    if not outside.any():
        return 0.0

    # Interpolate the last exit into the band
    last = np.flatnonzero(outside)[-1]
    edge = final + band * np.sign(y[last] - final)
    fraction = (edge - y[last]) / (y[last + 1] - y[last])
    return float(t[last] + fraction * (t[last + 1] - t[last]) - start)


def window_entry(t, y, low, high, start=0.0):
    """Return the time from start until y enters low to high for the last time.

    y stays inside the window from that time to the end of the record. The
    entry is interpolated linearly at the edge that y crosses. The answer is 0
    when y is inside throughout. A record that ends outside the window, has no
    samples after start, holds values that are not finite or whose t and y
    differ in length, or a window with low not below high, raises ValueError.
    """
    t = np.asarray(t, float)
    y = np.asarray(y, float)
    if t.shape != y.shape or t.ndim != 1:
        raise ValueError(f"t and y differ in shape, {t.shape} and {y.shape}")
    if not low < high:
        raise ValueError(f"window {low} to {high} is empty")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(y))):
        raise ValueError("the record holds values that are not finite")
    keep = t >= start
    t, y = t[keep], y[keep]
    if t.size == 0:
        raise ValueError("no samples after start")
    outside = (y < low) | (y > high)
    if outside[-1]:
        raise ValueError(f"record ends outside {low} to {high}")
    if not outside.any():
        return 0.0

    # Interpolate the last entry at the edge crossed
    last = np.flatnonzero(outside)[-1]
    edge = high if y[last] > high else low
    fraction = (edge - y[last]) / (y[last + 1] - y[last])
    return float(t[last] + fraction * (t[last + 1] - t[last]) - start)


def lowest_after_rise(t, y, low, high, start=0.0):
    """Return the smallest y once it has entered low to high after start and stopped rising.

    The search starts at the first sample after the entry from which y falls, so a clean
    rise gives its settled value and an overshoot gives the dip that follows it. A record
    that never enters the window after start raises ValueError.
    """
    t = np.asarray(t, float)
    y = np.asarray(y, float)
    inside = np.flatnonzero((t >= start) & (y >= low) & (y <= high))
    if inside.size == 0:
        raise ValueError(f"y never enters {low} to {high} after {start}")
    entry = inside[0]
    falling = np.flatnonzero(np.diff(y[entry:]) < 0)
    top = entry + (falling[0] if falling.size else y.size - 1 - entry)
    return float(y[top:].min())


def crossing(t, y, level, rising=True, start=0.0):
    """Return the first time after start at which y crosses level in the given direction."""
    t = np.asarray(t, float)
    y = np.asarray(y, float)
    if rising:
        found = np.flatnonzero((y[:-1] < level) & (y[1:] >= level))
    else:
        found = np.flatnonzero((y[:-1] > level) & (y[1:] <= level))
    for index in found:
        time = t[index] + (level - y[index]) / (y[index + 1] - y[index]) * (t[index + 1] - t[index])
        if time >= start:
            return float(time)
    raise ValueError(f"y never crosses {level} {'rising' if rising else 'falling'} after {start}")


def _unity_crossings(freq, loop_gain):
    """Yield (frequency, phase in degrees) at each fall of |T| through 1."""
    freq = np.asarray(freq, float)
    gain = np.asarray(loop_gain, complex)
    if freq.size < 2 or np.any(freq <= 0):
        raise ValueError("need two or more positive frequencies")
    magnitude = np.log(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    logf = np.log(freq)
    for index in np.flatnonzero((magnitude[:-1] >= 0) & (magnitude[1:] < 0)):
        fraction = magnitude[index] / (magnitude[index] - magnitude[index + 1])
        where = logf[index] + fraction * (logf[index + 1] - logf[index])
        yield float(np.exp(where)), float(phase[index] + fraction * (phase[index + 1] - phase[index]))


def unity_frequency(freq, loop_gain):
    """Return the highest frequency at which |loop_gain| falls through 1, interpolated in log frequency."""
    found = list(_unity_crossings(freq, loop_gain))
    if not found:
        raise ValueError("|T| never crosses 1")
    return found[-1][0]


def phase_margin(freq, loop_gain):
    """Return the phase margin in degrees of a loop from its complex return ratio T.

    T is the loop gain with the feedback's negative sign taken out, so that
    the closed loop is A / (1 + T) and a stable loop has T positive and real
    at low frequency. A loop broken at an amplifier's inverting input gives T
    directly as v(returned) / v(injected). The margin is 180 + angle(T) at
    |T| = 1, with the phase unwrapped from the lowest frequency and the
    result wrapped into -180 to 180. Magnitude and phase are interpolated
    linearly in log frequency. Where |T| falls through 1 more than once the
    smallest margin is returned. ValueError when |T| never crosses 1.
    """
    margins = [(180.0 + phase + 180.0) % 360.0 - 180.0 for _, phase in _unity_crossings(freq, loop_gain)]
    if not margins:
        raise ValueError("|T| never crosses 1")
    return min(margins)


def worst(values, low=None, high=None):
    """Return the value with the least margin to its limits.

    With a low limit only that is the smallest, with a high limit only the
    largest, and with both the one nearest either edge.
    """
    values = [float(value) for value in values]
    if not values:
        raise ValueError("no values")
    if low is None and high is None:
        raise ValueError("give a low or a high limit")
    low = -np.inf if low is None else low
    high = np.inf if high is None else high
    return min(values, key=lambda value: min(value - low, high - value))


def value_at(x, y, where):
    """Return y at x = where, interpolated linearly (complex y allowed)."""
    x = np.asarray(x, float)
    y = np.asarray(y)
    if not x[0] <= where <= x[-1]:
        raise ValueError(f"{where} lies outside {x[0]} to {x[-1]}")
    if np.iscomplexobj(y):
        return complex(np.interp(where, x, y.real), np.interp(where, x, y.imag))
    return float(np.interp(where, x, y))


def mean_between(t, y, start, stop):
    """Return the time average of y from start to stop."""
    t = np.asarray(t, float)
    y = np.asarray(y, float)
    if not t[0] <= start < stop <= t[-1]:
        raise ValueError(f"window {start} to {stop} lies outside the record")
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    samples = np.concatenate(([np.interp(start, t, y)], y[inside], [np.interp(stop, t, y)]))
    return float(np.sum((samples[1:] + samples[:-1]) * np.diff(times)) / 2 / (stop - start))


def extremes_between(t, y, start, stop):
    """Return the smallest and largest y from start to stop, ends interpolated."""
    t = np.asarray(t, float)
    y = np.asarray(y, float)
    if not t[0] <= start < stop <= t[-1]:
        raise ValueError(f"window {start} to {stop} lies outside the record")
    inside = y[(t > start) & (t < stop)]
    samples = np.concatenate(([np.interp(start, t, y), np.interp(stop, t, y)], inside))
    return float(samples.min()), float(samples.max())

