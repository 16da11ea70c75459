# ==============================================================================
# measure.py    Figures from ngspice waveforms and spectra
# ==============================================================================
"""Measurements that the benches' post scripts apply to ngspice output.

Every function raises MeasureError rather than return a figure it could not
compute, so a bench never prints a default in place of a measurement.
"""

from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Input
# ------------------------------------------------------------------------------
def read_wrdata(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two data rows")
    header = [name.lower() for name in lines[0]]
    try:
        rows = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: unparsed row ({error})") from None
    if rows.ndim != 2 or rows.shape[1] != len(header):
        raise MeasureError(f"{path}: rows do not match the header {header}")
    if not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path}: a value is not finite")
    columns = {}
    for name in names:
        if name.lower() not in header:
            raise MeasureError(f"{path}: no column {name} in {header}")
        columns[name] = rows[:, header.index(name.lower())]
    return columns


def check_series(t, y):
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.ndim != 1 or t.shape != y.shape or t.size < 2:
        raise MeasureError("time and value series differ in shape or are too short")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(y))):
        raise MeasureError("a series holds a value that is not finite")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time is not monotonic")
    return t, y


# ------------------------------------------------------------------------------
# Time domain
# ------------------------------------------------------------------------------
def settle_time(t, y, target, origin, band=0.05):
    """Last time y lies outside target*(1 +- band), counted from origin, never below 0."""
    t, y = check_series(t, y)
    if target == 0 or not np.isfinite(target):
        raise MeasureError("settling target must be finite and non-zero")
    outside = np.abs(y - target) > band * abs(target)
    if outside[-1]:
        raise MeasureError(f"never settles: ends at {y[-1]:.4g} against {target:.4g}")
    if not outside.any():
        return 0.0
    last = np.nonzero(outside)[0][-1]
    return max(0.0, t[last + 1] - origin)


def crossings(t, y, level, rising):
    """Every time that y crosses level in the given direction, interpolated."""
    t, y = check_series(t, y)
    above = y > level
    if rising:
        edges = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        edges = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1, y0, y1 = t[edges], t[edges + 1], y[edges], y[edges + 1]
    return t0 + (level - y0) * (t1 - t0) / (y1 - y0)


def crossing_time(t, y, level, rising, after=0.0):
    """First time after `after` that y crosses level in the given direction, interpolated."""
    times = crossings(t, y, level, rising)
    times = times[times >= after]
    if times.size:
        return float(times[0])
    direction = "rising" if rising else "falling"
    raise MeasureError(f"no {direction} crossing of {level:g} after {after:g}")


def mean_power(t, v, i, start, stop):
    """Mean of v*i between start and stop, trapezoidal."""
    t, v = check_series(t, v)
    _, i = check_series(t, i)
    if not (t[0] <= start < stop <= t[-1]):
        raise MeasureError(f"window {start:g} to {stop:g} lies outside {t[0]:g} to {t[-1]:g}")
    grid = np.union1d(t[(t > start) & (t < stop)], [start, stop])
    p = np.interp(grid, t, v) * np.interp(grid, t, i)
    return np.trapezoid(p, grid) / (stop - start)


def sample_codes(t, strobe, bits, threshold):
    """Codes read at the middle of each high pulse of strobe; bits are MSB first."""
    t, strobe = check_series(t, strobe)
    if not bits:
        raise MeasureError("no data bits")
    rises = []
    falls = []
    after = t[0]
    while True:
        try:
            rise = crossing_time(t, strobe, threshold, True, after)
            fall = crossing_time(t, strobe, threshold, False, rise)
        except MeasureError:
            break
        rises.append(rise)
        falls.append(fall)
        after = fall
    codes = []
    for rise, fall in zip(rises, falls):
        middle = 0.5 * (rise + fall)
        code = 0
        for bit in bits:
            _, bit = check_series(t, bit)
            code = 2 * code + int(np.interp(middle, t, bit) > threshold)
        codes.append(code)
    return codes


def max_code_error(codes, expected):
    """Largest |code - expected| over equal-length lists."""
    if len(codes) != len(expected) or not codes:
        raise MeasureError(f"{len(codes)} codes against {len(expected)} expected")
    return max(abs(int(code) - int(want)) for code, want in zip(codes, expected))


# ------------------------------------------------------------------------------
# Frequency domain and devices
# ------------------------------------------------------------------------------
def integrate_psd(f, psd):
    """Root of the trapezoidal integral of a V^2/Hz density over frequency."""
    f, psd = check_series(f, psd)
    if np.any(psd < 0):
        raise MeasureError("negative noise density")
    return float(np.sqrt(np.trapezoid(psd, f)))


def ron(v_across, i_through):
    """On-resistance from the voltage across a switch and the current through it."""
    if i_through == 0 or not np.isfinite(i_through) or not np.isfinite(v_across):
        raise MeasureError("no current through the switch")
    return abs(v_across / i_through)


def worst(values, larger_is_worse=True):
    values = [float(value) for value in values]
    if not values or not all(np.isfinite(values)):
        raise MeasureError("no finite values to choose from")
    return max(values) if larger_is_worse else min(values)
