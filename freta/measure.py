import math
from pathlib import Path

import numpy as np


class MeasurementError(Exception):
    pass


# SIMULATOR OUTPUT

def read_wrdata(path, names):
    """Columns of an ngspice wrdata file (time, value pairs) as {name: array}, with 'time'."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no simulator output")
    rows = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a row of numbers: {line[:80]!r}") from None
        if len(values) != 2 * len(names):
            raise MeasurementError(f"{path}:{number}: {len(values)} columns, expected {2 * len(names)}")
        rows.append(values)
    if len(rows) < 2:
        raise MeasurementError(f"{path}: empty simulator output")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path}: the output holds nan or inf")
    time = table[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasurementError(f"{path}: time runs backwards")
    columns = {"time": time}
    columns.update({name: table[:, 2 * index + 1] for index, name in enumerate(names)})
    return columns


# EDGES

def crossings(time, value, level, rising=True):
    """Interpolated times at which value crosses level in the given direction."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    above = value > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def first_edge(edges, start, stop, what):
    inside = edges[(edges >= start) & (edges < stop)]
    if inside.size == 0:
        raise MeasurementError(f"no {what} edge between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
    return inside[0]


def output_intervals(columns, windows, level, positive="outp", negative="outn"):
    """T = t(OUTP) - t(OUTN) of the first rising edges inside each (start, stop) window."""
    time = columns["time"]
    rising_p = crossings(time, columns[positive], level)
    rising_n = crossings(time, columns[negative], level)
    return np.array([first_edge(rising_p, start, stop, positive.upper()) - first_edge(rising_n, start, stop, negative.upper())
                     for start, stop in windows])


def cycle_windows(first_start, period, count):
    return [(first_start + k * period, first_start + (k + 1) * period) for k in range(count)]


# TRANSFER CURVE

def span(times):
    times = np.asarray(times, float)
    return times[-1] - times[0]


def nonlinearity_pct(levels, times):
    """Largest distance of the times from their least-squares line, over the span, in %."""
    levels, times = np.asarray(levels, float), np.asarray(times, float)
    if levels.size != times.size or levels.size < 3:
        raise MeasurementError("a transfer curve needs three or more matching levels and times")
    width = span(times)
    if width <= 0:
        raise MeasurementError(f"the output span is {width * 1e12:.3g} ps, not positive")
    slope, intercept = np.polyfit(levels, times, 1)
    return 100 * np.max(np.abs(times - (slope * levels + intercept))) / width


def min_step_ratio(times):
    """Smallest step of the curve over the mean step; a falling curve gives a negative figure."""
    steps = np.diff(np.asarray(times, float))
    if steps.size < 1:
        raise MeasurementError("a curve of one point has no step")
    mean = steps.mean()
    if mean == 0:
        raise MeasurementError("the curve is flat")
    return steps.min() / abs(mean) if mean > 0 else -abs(steps).max() / abs(mean)


def compression_pct(full_scale, half_scale):
    """1 - T(FS) / 2T(HS), in %: positive when the curve compresses."""
    if half_scale == 0:
        raise MeasurementError("the half-scale output is zero")
    return 100 * (1 - full_scale / (2 * half_scale))


def cubic_residual_pct(levels, times):
    """Largest distance of the times from an odd cubic fit (offset, linear, cubic), over the span, in %."""
    levels, times = np.asarray(levels, float), np.asarray(times, float)
    basis = np.stack([np.ones_like(levels), levels, levels ** 3], axis=1)
    coefficients, *_ = np.linalg.lstsq(basis, times, rcond=None)
    return 100 * np.max(np.abs(times - basis @ coefficients)) / span(times)


# OFFSET

def offset_pct(zero, positive_full, negative_full):
    width = positive_full - negative_full
    if width <= 0:
        raise MeasurementError(f"the span is {width * 1e12:.3g} ps, not positive")
    return 100 * zero / width


def larger_magnitude(*values):
    """The value of largest magnitude, sign kept."""
    if not values:
        raise MeasurementError("nothing to choose from")
    return max(values, key=abs)


# POWER

def mean_power(time, voltage, current, start, stop):
    """Mean of voltage times current between start and stop (trapezoidal)."""
    time = np.asarray(time, float)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasurementError("the power window holds fewer than two points")
    product = np.asarray(voltage, float)[inside] * np.asarray(current, float)[inside]
    return np.trapezoid(product, time[inside]) / (time[inside][-1] - time[inside][0])


# TIME AMPLIFIER

def ta_law(delta_in, tau, offset_delay):
    return tau * np.log((offset_delay + delta_in) / (offset_delay - delta_in))


def fit_ta(delta_in, delta_out):
    """tau and T_off of the Lee-Abidi law fitted to measured input and output time differences."""
    from scipy.optimize import curve_fit

    # fit in ps so that both parameters are of order one
    delta_in, delta_out = np.asarray(delta_in, float) * 1e12, np.asarray(delta_out, float) * 1e12
    if delta_in.size < 3:
        raise MeasurementError("a TA fit needs three or more points")
    reach = np.max(np.abs(delta_in))
    gain = np.polyfit(delta_in, delta_out, 1)[0]
    start = (max(gain, 0.1) * reach, 2 * reach)
    try:
        (tau, offset_delay), _ = curve_fit(ta_law, delta_in, delta_out, p0=start,
                                          bounds=([0, reach * 1.0001], [np.inf, np.inf]), maxfev=20000)
    except (RuntimeError, ValueError) as error:
        raise MeasurementError(f"the TA law does not fit: {error}") from None
    if not math.isfinite(tau) or not math.isfinite(offset_delay):
        raise MeasurementError("the TA fit gave no finite value")
    return tau * 1e-12, offset_delay * 1e-12
