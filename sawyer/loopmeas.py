"""Loop lock, frequency and power"""

import numpy as np

from sawyer.waves import check_trace, crossings

CONVENTIONS = ("ngspice", "drawn")


def _edges(name, edges):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1:
        raise ValueError(f"{name} edges must be a 1-D array")
    if not np.all(np.isfinite(edges)):
        raise ValueError(f"{name} edges hold a non-finite time")
    if np.any(np.diff(edges) <= 0):
        raise ValueError(f"{name} edges must increase strictly")
    return edges


def _count(last, least):
    if int(last) != last or last < least:
        raise ValueError(f"last must be a whole number of at least {least}, not {last!r}")
    return int(last)


def edge_offsets_ps(t_ref_edges, t_fb_edges, last=16):
    last = _count(last, 2)
    ref = _edges("reference", t_ref_edges)
    fb = _edges("feedback", t_fb_edges)
    if ref.size < last:
        raise ValueError(f"{ref.size} reference edges, {last} needed")
    if fb.size == 0:
        raise ValueError("no feedback edges")

    # Take the window and its mean reference period
    ref = ref[-last:]
    period = (ref[-1] - ref[0]) / (last - 1)

    # Pair each reference edge with its nearest feedback edge
    after = np.searchsorted(fb, ref)
    left = np.clip(after - 1, 0, fb.size - 1)
    right = np.clip(after, 0, fb.size - 1)
    nearer = np.where(np.abs(fb[left] - ref) <= np.abs(fb[right] - ref), left, right)
    offsets = fb[nearer] - ref

    # Refuse a pairing that could belong to the next cycle
    far = np.flatnonzero(np.abs(offsets) >= period / 2)
    if far.size:
        at = ref[far[0]]
        raise ValueError(
            f"reference edge at {at:.6e} s has no feedback edge within half a period "
            f"({period / 2 * 1e12:.1f} ps)"
        )
    return offsets * 1e12


def lock_error_ps(t_ref_edges, t_fb_edges, last=16):
    return float(np.max(np.abs(edge_offsets_ps(t_ref_edges, t_fb_edges, last))))


def settling_drift_ps(t_ref_edges, t_fb_edges, window=16, absolute=False):
    window = _count(window, 2)
    offsets = edge_offsets_ps(t_ref_edges, t_fb_edges, last=2 * window)

    # Compare the mean offset of the last window with the one before it
    drift = np.mean(offsets[window:]) - np.mean(offsets[:window])
    return float(abs(drift)) if absolute else float(drift)


def frequency_error_ppm(t_edges, f_target, last=16, absolute=False):
    last = _count(last, 1)
    edges = _edges("divided clock", t_edges)
    if not (np.isfinite(f_target) and f_target > 0):
        raise ValueError("target frequency must be positive")
    if edges.size < last + 1:
        raise ValueError(f"{edges.size} edges, {last + 1} needed for {last} periods")

    # Average over the whole window, first edge to last
    frequency = last / (edges[-1] - edges[-1 - last])
    error = (frequency - f_target) / f_target * 1e6
    return float(abs(error)) if absolute else float(error)


def power_mw(time, supply_current, vdd, t_start, t_stop, source_current_convention="ngspice"):
    if source_current_convention not in CONVENTIONS:
        raise ValueError(
            f"unknown convention {source_current_convention!r}; use 'ngspice' or 'drawn'"
        )
    time = np.asarray(time, dtype=float)
    current = np.asarray(supply_current, dtype=float)
    if time.ndim != 1 or time.shape != current.shape or time.size < 2:
        raise ValueError("time and current must be 1-D arrays of one length, two samples at least")
    voltage = np.broadcast_to(np.asarray(vdd, dtype=float), time.shape)
    if not all(np.all(np.isfinite(array)) for array in (time, current, voltage)):
        raise ValueError("time, current or supply holds a non-finite value")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time must increase strictly")
    if not (t_start < t_stop):
        raise ValueError(f"empty window {t_start!r} to {t_stop!r}")
    if t_start < time[0] or t_stop > time[-1]:
        raise ValueError(
            f"window {t_start:.6e} to {t_stop:.6e} s lies outside the data "
            f"({time[0]:.6e} to {time[-1]:.6e} s)"
        )

    # Turn the source current into power delivered
    power = voltage * current
    if source_current_convention == "ngspice":
        power = -power

    # Integrate over the window with interpolated ends
    inside = (time > t_start) & (time < t_stop)
    grid = np.concatenate(([t_start], time[inside], [t_stop]))
    ends = np.interp([t_start, t_stop], time, power)
    samples = np.concatenate(([ends[0]], power[inside], [ends[1]]))
    energy = np.sum((samples[1:] + samples[:-1]) * np.diff(grid)) / 2
    return float(energy / (t_stop - t_start) * 1e3)


def settled_offset_ps(t_ref_edges, t_fb_edges, last=16):
    return float(np.mean(edge_offsets_ps(t_ref_edges, t_fb_edges, last)))


def edge_frequency(t_edges, t_start, t_stop):
    edges = _edges("clock", t_edges)
    if not (np.isfinite(t_start) and np.isfinite(t_stop) and t_start < t_stop):
        raise ValueError(f"empty window {t_start!r} to {t_stop!r}")

    # Whole periods between the first and last edge inside the window
    inside = edges[(edges >= t_start) & (edges <= t_stop)]
    if inside.size < 2:
        raise ValueError(f"{inside.size} edges between {t_start:.4e} and {t_stop:.4e} s, two needed")
    return float((inside.size - 1) / (inside[-1] - inside[0]))


def cycle_mean(time, values, t_edges, at, cycles=4):
    """Mean of values over whole cycles of a clock, the window centred on the edge nearest at.

    A ripple at the clock's frequency or its harmonics averages out exactly, where a single
    sample would beat against it from one reading to the next.
    """
    edges = _edges("clock", t_edges)
    cycles = _count(cycles, 1)
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or time.ndim != 1 or time.size < 2:
        raise ValueError("time and values must be 1-D arrays of the same length, two points at least")
    if not (np.all(np.isfinite(values)) and np.all(np.diff(time) > 0)):
        raise ValueError("values must be finite and time must increase strictly")

    # Whole cycles from half the window before the nearest edge
    nearest = int(np.argmin(np.abs(edges - at)))
    first = nearest - cycles // 2
    if first < 0 or first + cycles >= edges.size:
        raise ValueError(f"{cycles} whole cycles around {at:.4e} s are not inside the clock's edges")
    start, stop = edges[first], edges[first + cycles]
    if start < time[0] or stop > time[-1]:
        raise ValueError(f"window {start:.4e} to {stop:.4e} s lies outside the waveform")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    level = np.interp(grid, time, values)
    return float(np.sum((level[1:] + level[:-1]) / 2 * np.diff(grid)) / (stop - start))


def cycle_counts(t_osc_edges, t_fb_edges):
    osc = _edges("oscillator", t_osc_edges)
    fb = _edges("feedback", t_fb_edges)
    if fb.size < 2:
        raise ValueError(f"{fb.size} feedback edges, two needed for a count")
    if osc.size == 0:
        raise ValueError("no oscillator edges")

    # Count the oscillator edges from each feedback edge up to the next
    return np.diff(np.searchsorted(osc, fb, side="left"))


def count_errors(counts, ratio):
    counts = np.asarray(counts)
    if counts.ndim != 1 or counts.size == 0:
        raise ValueError("counts must be a 1-D array of one count at least")
    if not np.issubdtype(counts.dtype, np.integer):
        raise ValueError("counts must be whole numbers")
    if int(ratio) != ratio or ratio < 1:
        raise ValueError(f"ratio must be a whole number of at least 1, not {ratio!r}")
    return int(np.count_nonzero(counts != ratio))


def full_swing_counts(time, values, vdd, t_boundaries, low=0.1, high=0.9):
    """Rising edges that go from under low * vdd to over high * vdd, counted from each boundary
    (included) to the next (excluded).

    A pulse that misses either threshold is no edge. Each edge is counted at its last crossing of
    the midpoint between the thresholds.
    """
    rises = full_swing_rises(time, values, vdd, low, high)
    time = np.asarray(time, dtype=float)
    boundaries = _edges("boundary", t_boundaries)
    if boundaries.size < 2:
        raise ValueError(f"{boundaries.size} boundaries, two needed for a count")
    if boundaries[0] < time[0] or boundaries[-1] > time[-1]:
        raise ValueError(
            f"periods from {boundaries[0]:.6e} to {boundaries[-1]:.6e} s lie outside the trace "
            f"({time[0]:.6e} to {time[-1]:.6e} s)"
        )

    # Count the full-swing rises in each period
    return np.diff(np.searchsorted(rises, boundaries, side="left"))


def full_swing_rises(time, values, vdd, low=0.1, high=0.9):
    """Times of the rises that go from under low * vdd to over high * vdd, each at its last
    crossing of the midpoint between the thresholds."""
    time, values = check_trace(time, values)
    if not (np.isfinite(vdd) and vdd > 0):
        raise ValueError(f"vdd must be positive, not {vdd!r}")
    if not (0 < low < high < 1):
        raise ValueError(f"thresholds must satisfy 0 < low < high < 1, not low {low!r} and high {high!r}")
    return crossings(time, values, (low + high) / 2 * vdd, "rise", hysteresis=(high - low) / 2 * vdd)


def midway_boundaries(t_boundaries, t_rises, cycle):
    """The boundaries moved later by one shift, under one cycle, that puts them half a cycle from
    the mean phase of the rises.

    The rises' phase is each rise's delay after the boundary before it, taken modulo the cycle and
    averaged on the circle, so phases either side of a boundary average to the boundary and not
    to half a cycle from it. A count between the moved boundaries does not depend on which side
    of a boundary an edge close to it falls, as long as the rises drift by under half a cycle.
    """
    boundaries = _edges("boundary", t_boundaries)
    rises = _edges("rise", t_rises)
    if not (np.isfinite(cycle) and cycle > 0):
        raise ValueError(f"cycle must be positive, not {cycle!r}")
    if boundaries.size < 2:
        raise ValueError(f"{boundaries.size} boundaries, two needed")
    inside = rises[(rises >= boundaries[0]) & (rises < boundaries[-1])]
    if inside.size == 0:
        raise ValueError("no rise lies between the first and last boundary")

    # Mean phase of the rises after their boundaries, on the circle
    before = boundaries[np.searchsorted(boundaries, inside, side="right") - 1]
    angle = 2 * np.pi * (inside - before) / cycle
    phase = np.arctan2(np.mean(np.sin(angle)), np.mean(np.cos(angle))) * cycle / (2 * np.pi)
    return boundaries + np.mod(phase + cycle / 2, cycle)


def _cycles(errors_ps, control_moves_v):
    errors = np.asarray(errors_ps, dtype=float)
    moves = np.asarray(control_moves_v, dtype=float)
    if errors.ndim != 1 or errors.size < 3 or moves.shape != errors.shape:
        raise ValueError("errors and control moves must be 1-D arrays of one length, three cycles at least")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(moves))):
        raise ValueError("errors and control moves must be finite")
    return errors, moves


def correction_slope(errors_ps, control_moves_v):
    """Slope (V/ps) and intercept (V) of a straight line through each cycle's control move against its error."""
    errors, moves = _cycles(errors_ps, control_moves_v)
    if np.ptp(errors) == 0:
        raise ValueError("every error is the same, so no slope can be fitted")
    slope, intercept = np.polyfit(errors, moves, 1)
    return float(slope), float(intercept)


def correction_sign(errors_ps, control_moves_v, gain_hz_per_v, least_spread_ps=5.0):
    """1 when the control moved, cycle by cycle, the way that shrinks the phase error, else 0.

    A positive error is a late feedback edge, which needs a faster oscillator, so the control's
    move must fall or rise with the error as the gain's sign says. The line's intercept takes up a
    null that lies off the errors' zero. Errors that spread by under least_spread_ps rms decide
    nothing and give 0.
    """
    errors, moves = _cycles(errors_ps, control_moves_v)
    if not (np.isfinite(gain_hz_per_v) and np.isfinite(least_spread_ps)):
        raise ValueError("gain and least spread must be finite")
    if gain_hz_per_v == 0:
        raise ValueError("oscillator gain is zero")
    if least_spread_ps < 0:
        raise ValueError("least spread must not be negative")
    if np.std(errors) < least_spread_ps or np.ptp(errors) == 0:
        return 0
    slope, _ = correction_slope(errors, moves)
    return 1 if slope != 0 and np.sign(slope) == np.sign(gain_hz_per_v) else 0
