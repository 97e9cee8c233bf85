"""Measurements on the receiver's transient data."""

import numpy as np


class MeasureError(Exception):
    pass


def load_wrdata(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            names = handle.readline().split()
            rows = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if len(names) < 2 or rows.shape[0] < 2 or rows.shape[1] != len(names):
        raise MeasureError(f"{path} has {rows.shape} values under {len(names)} names")
    if not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path} holds a value that is not a number")
    time = rows[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path} has time running backwards")
    return {name: rows[:, index] for index, name in enumerate(names)}


def crossings(time, signal, level, direction):
    """Times at which signal passes level, rising (+1) or falling (-1)."""
    if direction not in (1, -1):
        raise ValueError("direction is +1 or -1")
    above = signal > level
    if direction == 1:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def value_at(time, signal, when):
    return np.interp(when, time, signal)


def integral(time, signal, start, stop):
    """Trapezoidal integral of signal from start to stop."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"integral from {start} to {stop} lies outside the data")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    y = np.concatenate(([value_at(time, signal, start)], signal[inside],
                        [value_at(time, signal, stop)]))
    return float(np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(t)))


def count_edges(time, signal, level, start, stop):
    edges = crossings(time, signal, level, 1)
    return int(np.count_nonzero((edges > start) & (edges <= stop)))


def largest_magnitude(values):
    """The entry of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise MeasureError("no values to choose from")
    return float(values[np.argmax(np.abs(values))])


def window_of_events(switch_times, end_times, first, last):
    """Start and stop of the events after switch number first up to switch number last (1-based).

    Each edge is the end of the charging that follows its switch, so the window holds the
    build-ups of events first + 1 to last and the chargings that end them."""
    switch_times = np.asarray(switch_times, dtype=float)
    end_times = np.asarray(end_times, dtype=float)
    if switch_times.size < last:
        raise MeasureError(f"{switch_times.size} switch events, {last} needed")

    def end_after(switch):
        later = end_times[end_times > switch]
        if later.size == 0:
            raise MeasureError(f"the charging that starts at {switch:.9g} s never ends")
        return float(later[0])

    return end_after(switch_times[first - 1]), end_after(switch_times[last - 1])
