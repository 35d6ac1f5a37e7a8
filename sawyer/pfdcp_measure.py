"""Detector and pump arithmetic"""

import math

import numpy as np

from sawyer.waves import check_trace, crossings


def _clip(time, values, start, stop):
    """Samples inside [start, stop], with the ends interpolated onto the bounds."""
    time, values = check_trace(time, values)
    if not (math.isfinite(start) and math.isfinite(stop)) or stop <= start:
        raise ValueError("window must have a finite stop after its start")
    if start < time[0] or stop > time[-1]:
        raise ValueError(
            f"window {start:.4e} to {stop:.4e} s lies outside the trace "
            f"({time[0]:.4e} to {time[-1]:.4e} s)"
        )
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]))
    return t, v


def _window(start, period, cycles):
    if not (math.isfinite(period) and period > 0):
        raise ValueError("period must be positive")
    if int(cycles) != cycles or cycles < 1:
        raise ValueError("cycles must be a whole number of at least 1")
    return start, start + cycles * period


def _point(point, name):
    try:
        lag, charge = (float(value) for value in point)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be a (lag, charge) pair of numbers") from None
    if not (math.isfinite(lag) and math.isfinite(charge)):
        raise ValueError(f"{name} must be finite")
    return lag, charge


def integral(time, values, start, stop):
    """Trapezoid integral of a trace over [start, stop] on its own time grid."""
    t, v = _clip(time, values, start, stop)
    return float(np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t)))


def charge_per_cycle(time, current, start, period, cycles):
    """Net charge a cycle, from the current integrated over whole cycles."""
    begin, end = _window(start, period, cycles)
    return integral(time, current, begin, end) / cycles


def cycle_edges(time, values, level, starts, period):
    """Time of the one rising crossing of level inside each window [start, start + period)."""
    if not (math.isfinite(period) and period > 0):
        raise ValueError("period must be positive")
    edges = crossings(time, values, level, "rise")
    found = []
    for start in starts:
        inside = edges[(edges >= start) & (edges < start + period)]
        if inside.size != 1:
            raise ValueError(f"{inside.size} rising edges in the cycle from {start:.4e} s, one expected")
        found.append(float(inside[0]))
    return np.array(found)


def cycle_lags(time, feedback, reference, level, starts, period):
    """Feedback edge minus reference edge in each cycle window, positive when the feedback lags."""
    return (cycle_edges(time, feedback, level, starts, period)
            - cycle_edges(time, reference, level, starts, period))


def charge_slope(lower, upper):
    """Charge lost per unit of added lag between two held points, (lag, charge) each.

    A healthy detector and pump loses charge as the feedback lags, so the slope is positive
    and near the pump current. A swapped detector gives a negative slope.
    """
    lag_low, charge_low = _point(lower, "lower point")
    lag_high, charge_high = _point(upper, "upper point")
    if not lag_high > lag_low:
        raise ValueError(f"upper lag {lag_high:.4e} s must exceed lower lag {lag_low:.4e} s")
    return -(charge_high - charge_low) / (lag_high - lag_low)


def mean_point(first, second):
    """Mean of two held points, (lag, charge) each."""
    lag_a, charge_a = _point(first, "first point")
    lag_b, charge_b = _point(second, "second point")
    return (lag_a + lag_b) / 2, (charge_a + charge_b) / 2


def null_lag(first, second):
    """Lag where the straight line through two held points carries no charge."""
    lag_a, charge_a = _point(first, "first point")
    lag_b, charge_b = _point(second, "second point")
    if lag_a == lag_b or charge_a == charge_b:
        raise ValueError("two points of distinct lag and charge are needed for a null")
    return lag_a - charge_a * (lag_b - lag_a) / (charge_b - charge_a)


def find_null(first, second, icp, least_fraction=0.1, reach=None):
    """Null lag from two held points, refusing a pump that does not answer the lag.

    The charge must fall by at least least_fraction of Icp per unit of added lag between the
    two points. A dead pump, a stuck detector or swapped inputs raise here instead of sending
    the search to a null far outside the cycle. With reach set, a null farther than reach
    from zero lag raises too.
    """
    lag_a, charge_a = _point(first, "first point")
    lag_b, charge_b = _point(second, "second point")
    if not (math.isfinite(icp) and icp > 0):
        raise ValueError("Icp must be positive and finite")
    if not (math.isfinite(least_fraction) and 0 < least_fraction < 1):
        raise ValueError("least fraction must lie between 0 and 1")
    if lag_a == lag_b:
        raise ValueError("two points of distinct lag are needed for a null")
    lower, upper = sorted(((lag_a, charge_a), (lag_b, charge_b)))
    slope = charge_slope(lower, upper)
    if slope < 0:
        raise ValueError(f"the charge rises by {-slope * 1e6:.1f} uA of slope as the feedback lags: "
                         "the detector's inputs or the pump's outputs are swapped")
    if slope < least_fraction * icp:
        raise ValueError(f"the charge moves by {abs(upper[1] - lower[1]) * 1e15:.4g} fC over "
                         f"{(upper[0] - lower[0]) * 1e12:.4g} ps, a slope of {slope * 1e6:.3g} uA against "
                         f"an Icp of {icp * 1e6:.4g} uA: the pump does not answer the lag")
    null = null_lag(lower, upper)
    if reach is not None and not abs(null) <= reach:
        raise ValueError(f"the null lies at {null * 1e12:.1f} ps, beyond the {reach * 1e12:g} ps reach")
    return null


def slope_ratio(null_slope, outer_slope):
    """Charge slope at the null over a slope farther out.

    The slope at the null must be positive, as the null search leaves it. An outer slope of the
    wrong sign gives a negative ratio, which lies outside any band around 1.
    """
    for name, value in (("null", null_slope), ("outer", outer_slope)):
        if not math.isfinite(value):
            raise ValueError(f"{name} slope is not finite")
    if null_slope <= 0:
        raise ValueError(f"slope at the null of {null_slope * 1e6:.3g} uA is not positive")
    if outer_slope == 0:
        raise ValueError("outer slope is zero")
    return null_slope / outer_slope


def farthest_from_one(ratios):
    """Name and value of the ratio farthest from 1."""
    if not ratios:
        raise ValueError("no ratios to compare")
    worst = None
    for name, value in ratios.items():
        if not math.isfinite(value):
            raise ValueError(f"ratio {name} is not finite")
        if worst is None or abs(value - 1) > abs(worst[1] - 1):
            worst = (name, value)
    return worst


def gain_error_pct(slopes, icp):
    """Name and size of the largest |slope / Icp - 1| x 100 among named slopes."""
    if not (math.isfinite(icp) and icp > 0):
        raise ValueError("Icp must be positive and finite")
    if not slopes:
        raise ValueError("no slopes to compare")
    worst = None
    for name, slope in slopes.items():
        if not math.isfinite(slope):
            raise ValueError(f"slope {name} is not finite")
        error = abs(slope / icp - 1) * 100
        if worst is None or error > worst[1]:
            worst = (name, error)
    return worst


def tone_amplitude(time, values, frequency, start, cycles):
    """Amplitude at one frequency over whole cycles of it, on a non-uniform grid.

    The trace is taken as straight between samples, and each piece is projected on the
    tone in closed form, so long steps do not leak the mean into the result.

    A straight drift is taken out first. Its slope comes from the means of the first
    and last cycle, which a periodic signal leaves unchanged, so the tone is not bent
    by the correction.
    """
    if not (math.isfinite(frequency) and frequency > 0):
        raise ValueError("frequency must be positive")
    period = 1 / frequency
    begin, end = _window(start, period, cycles)
    t, v = _clip(time, values, begin, end)

    # Remove the drift between the first and last cycle
    if cycles >= 2:
        first = integral(t, v, begin, begin + period) / period
        last = integral(t, v, end - period, end) / period
        slope = (last - first) / ((cycles - 1) * period)
        v = v - slope * (t - begin)

    # Project on the tone, exactly for a trace that is straight between samples
    omega = 2 * math.pi * frequency
    step = np.diff(t)
    slope_each = np.diff(v) / step
    early = np.exp(-1j * omega * (t[:-1] - begin))
    late = np.exp(-1j * omega * (t[1:] - begin))
    part = v[:-1] * (early - late) / (1j * omega)
    part += slope_each * (-step * late / (1j * omega) + (early - late) / (1j * omega) ** 2)
    return 2 * abs(np.sum(part)) / (end - begin)


def spur_dbc(kvco_hz_per_volt, ripple_volts, reference_hz):
    """Narrowband FM sideband of a control ripple: 20 log10(Kvco V / (2 f_ref))."""
    for name, value in (("Kvco", kvco_hz_per_volt), ("ripple", ripple_volts), ("reference", reference_hz)):
        if not math.isfinite(value):
            raise ValueError(f"{name} must be finite")
    if reference_hz <= 0 or ripple_volts <= 0 or kvco_hz_per_volt == 0:
        raise ValueError("reference, ripple and Kvco must be non-zero and the first two positive")
    return 20 * math.log10(abs(kvco_hz_per_volt) * ripple_volts / (2 * reference_hz))


def worst_spur(spurs):
    """Name and value of the highest spur, in dBc."""
    if not spurs:
        raise ValueError("no spurs to compare")
    worst = None
    for name, value in spurs.items():
        if not math.isfinite(value):
            raise ValueError(f"spur {name} is not finite")
        if worst is None or value > worst[1]:
            worst = (name, value)
    return worst


def worst_magnitude(figures):
    """Name and value of the figure of largest magnitude."""
    if not figures:
        raise ValueError("no figures to compare")
    worst = None
    for name, value in figures.items():
        if not math.isfinite(value):
            raise ValueError(f"{name} is not finite")
        if worst is None or abs(value) > abs(worst[1]):
            worst = (name, value)
    return worst


def gain_at_level(grid, curves, level, target):
    """Code whose tuning curve passes nearest target at this control level, and its slope there.

    curves holds one frequency row per bank code on the control grid. The slope is the central
    difference over one grid step either side of the level, in Hz/V.
    """
    grid = np.asarray(grid, dtype=float)
    curves = np.asarray(curves, dtype=float)
    if grid.ndim != 1 or grid.size < 3 or np.any(np.diff(grid) <= 0):
        raise ValueError("control grid must hold three or more rising points")
    if curves.ndim != 2 or curves.shape[1] != grid.size or curves.shape[0] < 1:
        raise ValueError(f"tuning curves must be codes by {grid.size} grid points, not {curves.shape}")
    if not (np.all(np.isfinite(curves)) and math.isfinite(level) and math.isfinite(target)):
        raise ValueError("tuning curves, level and target must be finite")
    step = float(np.max(np.diff(grid)))
    if not grid[0] + step <= level <= grid[-1] - step:
        raise ValueError(f"level {level} V lies outside the grid {grid[0]} to {grid[-1]} V less a step")

    # Nearest code at the level, then its slope across the level
    at_level = np.array([np.interp(level, grid, row) for row in curves])
    code = int(np.argmin(np.abs(at_level - target)))
    slope = (np.interp(level + step, grid, curves[code]) - np.interp(level - step, grid, curves[code])) / (2 * step)
    return code, float(slope)
