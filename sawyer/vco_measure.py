"""Oscillator bench arithmetic"""

import numpy as np

from sawyer.waves import crossings


def _finite_pairs(x, y, least):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape:
        raise ValueError("x and y must be 1-D arrays of one length")
    if x.size < least:
        raise ValueError(f"need at least {least} points, got {x.size}")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ValueError("non-finite value")
    return x, y


def frequency(time, values, start, stop, least_cycles=3):
    """Mean frequency from rising zero crossings inside [start, stop]."""
    if not stop > start:
        raise ValueError("window must have stop after start")
    edges = crossings(time, values, 0.0, "rise")
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < least_cycles + 1:
        raise ValueError(
            f"{edges.size} rising crossings in {start:.3e} to {stop:.3e} s, "
            f"need {least_cycles + 1}"
        )
    return (edges.size - 1) / (edges[-1] - edges[0])


def window_mean(time, values, start, stop):
    """Time average of a trace over [start, stop] by the trapezoid rule."""
    time, values = _finite_pairs(time, values, 2)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise ValueError("fewer than two samples in the window")
    t = time[inside]
    v = values[inside]
    return np.trapezoid(v, t) / (t[-1] - t[0])


def least_overlap(ranges):
    """Least overlap of adjacent codes' (low, high) ranges, and the code pair where it falls.

    A negative overlap is a gap between the two codes.
    """
    if len(ranges) < 2:
        raise ValueError("need at least two codes")
    worst = None
    for code in range(len(ranges) - 1):
        (low_a, high_a), (low_b, high_b) = ranges[code], ranges[code + 1]
        for low, high in ((low_a, high_a), (low_b, high_b)):
            if not (np.isfinite(low) and np.isfinite(high)) or high < low:
                raise ValueError(f"bad range near code {code}: {low}, {high}")
        overlap = min(high_a, high_b) - max(low_a, low_b)
        if worst is None or overlap < worst[0]:
            worst = (overlap, code)
    return worst


def slopes(x, y):
    """Slope between neighbouring points, at their midpoints, after sorting by x."""
    x, y = _finite_pairs(x, y, 2)
    order = np.argsort(x)
    x, y = x[order], y[order]
    if np.any(np.diff(x) <= 0):
        raise ValueError("repeated x value")
    return 0.5 * (x[1:] + x[:-1]), np.diff(y) / np.diff(x)


def steepest(x, y):
    """Where |dy/dx| peaks, refined by a parabola through the largest slope and its neighbours."""
    middle, slope = slopes(x, y)
    if middle.size < 3:
        raise ValueError("need at least four points to place a peak")
    magnitude = np.abs(slope)
    k = int(np.argmax(magnitude))
    if k == 0 or k == magnitude.size - 1:
        return middle[k], magnitude[k]

    # Fit a parabola through the peak slope and its neighbours
    xs = middle[k - 1:k + 2]
    ys = magnitude[k - 1:k + 2]
    a, b, c = np.polyfit(xs, ys, 2)
    if a >= 0:
        return middle[k], magnitude[k]
    place = -b / (2 * a)
    place = min(max(place, xs[0]), xs[2])
    return place, a * place * place + b * place + c


def value_at(x, y, where):
    """Linear interpolation of y at one x inside the sampled span."""
    x, y = _finite_pairs(x, y, 2)
    order = np.argsort(x)
    x, y = x[order], y[order]
    if not x[0] <= where <= x[-1]:
        raise ValueError(f"{where} lies outside {x[0]} to {x[-1]}")
    return float(np.interp(where, x, y))


def slope_at(x, y, where):
    """Slope at one x, interpolated between the midpoints of neighbouring points."""
    middle, slope = slopes(x, y)
    if middle.size == 1:
        return float(slope[0])
    if not middle[0] <= where <= middle[-1]:
        raise ValueError(f"{where} lies outside {middle[0]} to {middle[-1]}")
    return float(np.interp(where, middle, slope))


def cumulative(time, values):
    """Running trapezoid integral of a trace, zero at its first sample."""
    time, values = _finite_pairs(time, values, 2)
    steps = 0.5 * (values[1:] + values[:-1]) * np.diff(time)
    return np.concatenate(([0.0], np.cumsum(steps)))


def step_capacitance(time, current, volts, samples, step_time, settle):
    """Capacitance from the charge that follows a voltage step, read once a cycle.

    Charge and voltage are sampled at `samples` (one phase of every cycle), so the
    current ripple of the oscillation drops out. A line through the samples before
    `step_time` carries the drift across the step, and the samples later than
    `step_time + settle` give the charge and voltage moved by the step.
    """
    time, current = _finite_pairs(time, current, 3)
    time, volts = _finite_pairs(time, volts, 3)
    samples = np.asarray(samples, dtype=float)
    before = samples[samples < step_time]
    after = samples[samples > step_time + settle]
    if before.size < 3 or after.size < 3:
        raise ValueError("need three samples on each side of the step")
    if before[0] < time[0] or after[-1] > time[-1]:
        raise ValueError("samples lie outside the trace")
    charge = np.interp(samples, time, cumulative(time, current))
    level = np.interp(samples, time, volts)
    pick_before = samples < step_time
    pick_after = samples > step_time + settle
    moved = []
    for series in (charge, level):
        slope, offset = np.polyfit(samples[pick_before], series[pick_before], 1)
        moved.append(np.mean(series[pick_after] - (slope * samples[pick_after] + offset)))
    if abs(moved[1]) < 1e-6:
        raise ValueError("control voltage did not move across the step")
    return moved[0] / moved[1]


def worst_magnitude(traces):
    """Largest |value| over a set of named traces, with the name where it falls."""
    if not traces:
        raise ValueError("no traces")
    worst = None
    for name, values in traces.items():
        values = np.asarray(values, dtype=float)
        if values.size == 0 or not np.all(np.isfinite(values)):
            raise ValueError(f"trace {name} is empty or non-finite")
        peak = float(np.max(np.abs(values)))
        if worst is None or peak > worst[0]:
            worst = (peak, name)
    return worst


def codes_by_distance(hertz_at_middle, target):
    """Codes ordered by how near their frequency at vmid lies to the target; the lower code wins a tie."""
    if not hertz_at_middle:
        raise ValueError("no codes")
    for code, hertz in enumerate(hertz_at_middle):
        if not np.isfinite(hertz):
            raise ValueError(f"code {code} has a non-finite frequency")
    return sorted(range(len(hertz_at_middle)), key=lambda code: (abs(hertz_at_middle[code] - target), code))


def lock_point(volts, hertz, target, middle):
    """Control voltage where the sampled curve crosses the target, nearest `middle` if it crosses twice."""
    volts, hertz = _finite_pairs(volts, hertz, 2)
    order = np.argsort(volts)
    volts, hertz = volts[order], hertz[order]
    if np.any(np.diff(volts) <= 0):
        raise ValueError("repeated control voltage")
    found = []
    for k in range(volts.size - 1):
        a, b = hertz[k] - target, hertz[k + 1] - target
        if a == 0:
            found.append(volts[k])
        elif a * b < 0:
            found.append(volts[k] + (volts[k + 1] - volts[k]) * a / (a - b))
    if hertz[-1] == target:
        found.append(volts[-1])
    if not found:
        raise ValueError(
            f"{target / 1e9:.3f} GHz lies outside {hertz.min() / 1e9:.4f} to {hertz.max() / 1e9:.4f} GHz"
        )
    return float(min(found, key=lambda v: abs(v - middle)))


def nearest_gain(volts, hertz, target):
    """Control voltage of the sample nearest the target frequency, and minus the slope there."""
    volts, hertz = _finite_pairs(volts, hertz, 2)
    order = np.argsort(volts)
    volts, hertz = volts[order], hertz[order]
    where = float(volts[np.argmin(np.abs(hertz - target))])
    middle, _ = slopes(volts, hertz)
    return where, -slope_at(volts, hertz, float(np.clip(where, middle[0], middle[-1])))


def lock_gain(volts, hertz, target, middle):
    """Control voltage at the target and minus the slope there, so a falling curve gives a positive gain."""
    where = lock_point(volts, hertz, target, middle)
    return where, -slope_at(volts, hertz, where)
