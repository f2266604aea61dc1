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

def ta_law(delta_in, tau, offset_delay, through=0.0):
    """Lee-Abidi law, plus the share of the input interval that the latches pass straight through."""
    delta_in = np.asarray(delta_in, float)
    return through * delta_in + tau * np.log((offset_delay + delta_in) / (offset_delay - delta_in))


def fit_ta(delta_in, delta_out, through=0.0):
    """tau and T_off fitted together to measured input and output intervals, and the rms residual.

    For a given T_off the law is linear in tau, so tau is solved in closed form and only T_off is
    searched, over a log grid and then a bounded refinement, which needs no starting guess.
    """
    from scipy.optimize import minimize_scalar

    delta_in, delta_out = np.asarray(delta_in, float), np.asarray(delta_out, float)
    if delta_in.shape != delta_out.shape or delta_in.ndim != 1:
        raise MeasurementError("the TA fit needs input and output intervals of equal length")
    if delta_in.size < 4:
        raise MeasurementError("a TA fit needs four or more points")
    if not (np.all(np.isfinite(delta_in)) and np.all(np.isfinite(delta_out))):
        raise MeasurementError("the TA intervals hold nan or inf")
    if np.count_nonzero(delta_in > 0) < 2 or np.count_nonzero(delta_in < 0) < 2:
        raise MeasurementError("the TA fit needs two or more intervals of each sign")

    # work in ps so that both parameters are of order one
    x, y = delta_in * 1e12, delta_out * 1e12 - through * delta_in * 1e12
    reach = np.max(np.abs(x))

    def tau_and_error(offset_delay):
        shape = np.log((offset_delay + x) / (offset_delay - x))
        tau = np.dot(shape, y) / np.dot(shape, shape)
        return tau, np.sum((y - tau * shape) ** 2)

    lowest, highest = reach * (1 + 1e-6), reach * 1e3
    grid = np.geomspace(lowest, highest, 400)
    errors = [tau_and_error(value)[1] for value in grid]
    best = int(np.argmin(errors))
    if best == grid.size - 1:
        raise MeasurementError("the TA data show no expansion: T_off runs to the end of the search")
    found = minimize_scalar(lambda value: tau_and_error(value)[1], method="bounded",
                            bounds=(grid[max(best - 1, 0)], grid[min(best + 1, grid.size - 1)]),
                            options={"xatol": 1e-6 * reach})
    offset_delay = float(found.x)
    tau, error = tau_and_error(offset_delay)
    residual = math.sqrt(error / x.size)
    if not (math.isfinite(tau) and tau > 0):
        raise MeasurementError(f"the TA fit gave tau = {tau:.3g} ps, not positive")
    if residual > 0.05 * np.max(np.abs(y)):
        raise MeasurementError(f"the TA law does not fit: {residual:.3g} ps rms against {np.max(np.abs(y)):.3g} ps")
    return tau * 1e-12, offset_delay * 1e-12, residual * 1e-12


def ta_window_and_span(tau, offset_delay, half_span):
    """x_FS, the window ratio T_off (1 + x_FS) / 1.5 tau (at most 1 keeps the law), and 4 tau artanh(x_FS)."""
    if offset_delay <= 0 or tau <= 0:
        raise MeasurementError("tau and T_off must be positive")
    x_full = half_span / offset_delay
    ratio = offset_delay * (1 + x_full) / (1.5 * tau)
    span = 4 * tau * math.atanh(x_full) if x_full < 1 else math.inf
    return x_full, ratio, span


def read_ta_intervals(path):
    """The TA bench's file: ΔT_VTC(FS) in ps on the first line, then one 'input output' pair in ps per line."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no TA intervals")
    words = path.read_text(errors="replace").split()
    try:
        values = [float(word) for word in words]
    except ValueError:
        raise MeasurementError(f"{path}: not a list of numbers") from None
    if len(values) < 3 or len(values) % 2 != 1:
        raise MeasurementError(f"{path}: {len(values)} numbers, expected the half span and input, output pairs")
    pairs = np.array(values[1:]).reshape(-1, 2) * 1e-12
    return values[0] * 1e-12, pairs[:, 0], pairs[:, 1]


def ta_figures(path, code):
    """Figures of one code of the TA bench, times in ps."""
    half_span, delta_in, delta_out = read_ta_intervals(path)
    found = {}
    for name, through in (("", 1.0), ("law_", 0.0)):
        tau, offset_delay, residual = fit_ta(delta_in, delta_out, through)
        x_full, ratio, span_law = ta_window_and_span(tau, offset_delay, half_span)
        found[f"{name}tau_c{code}_ps"] = tau * 1e12
        found[f"{name}toff_c{code}_ps"] = offset_delay * 1e12
        found[f"{name}rms_c{code}_ps"] = residual * 1e12
        found[f"{name}xfs_c{code}"] = x_full
        found[f"{name}window_c{code}"] = ratio
        found[f"{name}span_c{code}_ps"] = span_law * 1e12 + 2 * through * half_span * 1e12
    return found

