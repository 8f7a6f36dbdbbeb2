"""Reader and window arithmetic for ngspice wrdata transients."""

from pathlib import Path

import numpy as np


class WaveError(Exception):
    pass


def read(path):
    """Return {name: array} from a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise WaveError(f"{path}: cannot read ({error.strerror})") from None

    numbered = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1)]
    numbered = [(number, fields) for number, fields in numbered if fields]
    if not numbered:
        raise WaveError(f"{path}: file is empty")

    names = numbered[0][1]
    if all(_is_number(name) for name in names):
        raise WaveError(f"{path}: no header line of vector names (set wr_vecnames)")
    if names[0] != "time":
        raise WaveError(f"{path}: first column is '{names[0]}', expected 'time'")
    if len(set(names)) != len(names):
        raise WaveError(f"{path}: repeated column names {' '.join(names)} (set wr_singlescale)")

    rows = numbered[1:]
    if len(rows) < 2:
        raise WaveError(f"{path}: needs at least 2 data rows, has {len(rows)}")
    values = []
    for number, fields in rows:
        if len(fields) != len(names):
            raise WaveError(f"{path}: line {number} has {len(fields)} fields, header has {len(names)}")
        try:
            values.append([float(field) for field in fields])
        except ValueError:
            name, field = next((name, field) for name, field in zip(names, fields) if not _is_number(field))
            raise WaveError(f"{path}: line {number}: {name} = '{field}' is not a number") from None
    table = np.array(values)

    bad = np.argwhere(~np.isfinite(table))
    if len(bad):
        row, column = bad[0]
        raise WaveError(f"{path}: line {rows[row][0]}: {names[column]} = {rows[row][1][column]} is not finite")

    steps = np.diff(table[:, 0])
    if np.any(steps <= 0):
        row = int(np.argmax(steps <= 0)) + 1
        raise WaveError(f"{path}: line {rows[row][0]}: time {table[row, 0]:.9g} does not increase")

    return {name: table[:, column].copy() for column, name in enumerate(names)}


def require(data, names, source="wave"):
    missing = [name for name in names if name not in data]
    if missing:
        raise WaveError(f"{source}: missing column {', '.join(missing)} (has {' '.join(data)})")


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


# Windows

def _check_span(time, start, stop):
    # allow a rounding error at the record ends, as for a window that ends at tstop
    slack = 1e-9 * (time[-1] - time[0])
    if start < time[0] - slack or stop > time[-1] + slack:
        raise WaveError(f"{start:.6g} s to {stop:.6g} s lies outside the record "
                        f"({time[0]:.6g} s to {time[-1]:.6g} s)")


def window(time, value, start, stop):
    """Samples inside [start, stop], with interpolated points added at both edges."""
    _check_span(time, start, stop)
    start = max(start, time[0])
    stop = min(stop, time[-1])
    if not stop > start:
        raise WaveError(f"empty window {start:.6g} s to {stop:.6g} s")
    inside = (time > start) & (time < stop)
    edges = np.interp([start, stop], time, value)
    return (np.concatenate(([start], time[inside], [stop])),
            np.concatenate(([edges[0]], value[inside], [edges[1]])))


def value_at(time, value, when):
    _check_span(time, when, when)
    return float(np.interp(when, time, value))


def mean(time, value, start, stop):
    t, v = window(time, value, start, stop)
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2 / (t[-1] - t[0]))


def minimum(time, value, start, stop):
    return float(np.min(window(time, value, start, stop)[1]))


def maximum(time, value, start, stop):
    return float(np.max(window(time, value, start, stop)[1]))


def peak_to_peak(time, value, start, stop):
    v = window(time, value, start, stop)[1]
    return float(np.max(v) - np.min(v))


def time_above(time, value, level, start, stop):
    """Time spent above level inside the window, crossings interpolated."""
    t, v = window(time, value, start, stop)
    left, right = v[:-1] - level, v[1:] - level
    rise = np.where(left != right, np.abs(right - left), 1.0)
    share = np.where((left > 0) & (right > 0), 1.0,
                     np.where((left <= 0) & (right <= 0), 0.0, np.maximum(left, right) / rise))
    return float(np.sum(share * np.diff(t)))


# Edges

def first_rise(time, value, level):
    """Time of the first crossing of level from below, or None."""
    crossing = np.flatnonzero((value[:-1] < level) & (value[1:] >= level))
    if not len(crossing):
        return None
    i = crossing[0]
    return float(time[i] + (level - value[i]) * (time[i + 1] - time[i]) / (value[i + 1] - value[i]))


def settle_time(time, value, target, band, after=None):
    """Time from which value stays within target +/- band to the end of the record, or None."""
    start = time[0] if after is None else after
    t, v = window(time, value, start, time[-1])
    outside = np.flatnonzero(np.abs(v - target) > band)
    if not len(outside):
        return float(t[0])
    i = outside[-1]
    if i == len(v) - 1:
        return None

    # interpolate the last entry into the band
    edge = target + band if v[i] > target else target - band
    return float(t[i] + (edge - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i]))
