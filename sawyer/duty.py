"""Duty cycle and runt pulses"""

from numbers import Real

import numpy as np

from sawyer import waves

# Thresholds of a full-swing edge, as shares of the supply
LOW = 0.1
HIGH = 0.9

# Half-width of the band around mid supply that marks a partial pulse, as a share of the supply
MIDDLE_BAND = 0.05

NS = 1e-9


class MeasurementError(ValueError):
    pass


def _trace(time, value):
    if len(time) != len(value):
        raise MeasurementError("time and value differ in length")
    if len(time) < 2:
        raise MeasurementError("waveform has fewer than two points")
    try:
        return waves.check_trace(time, value)
    except ValueError as error:
        raise MeasurementError(str(error)) from None


def _supply(vdd):
    if not (isinstance(vdd, Real) and np.isfinite(vdd) and vdd > 0):
        raise MeasurementError(f"supply must be a positive number, not {vdd!r}")
    return float(vdd)


def _merged(time, value, level, hysteresis):
    rises = waves.crossings(time, value, level, "rise", hysteresis)
    falls = waves.crossings(time, value, level, "fall", hysteresis)
    found = sorted([(float(t), 1) for t in rises] + [(float(t), -1) for t in falls])
    for (_, first), (at, second) in zip(found, found[1:]):
        if first == second:
            raise MeasurementError("two edges of one direction in a row at %.4g s" % at)
    return found


def full_swing_edges(time, value, vdd):
    """Every edge that runs from below LOW * vdd to above HIGH * vdd or back, as (time, +1 or -1), in time order.

    Each edge is timed at its last crossing of vdd/2 before it passes the far threshold, so ringing at
    mid supply gives one edge, and a pulse that misses either threshold is no edge.
    """
    time, value = _trace(time, value)
    vdd = _supply(vdd)
    return _merged(time, value, (LOW + HIGH) / 2 * vdd, (HIGH - LOW) / 2 * vdd)


def _covered(time, start, stop):
    if not stop > start:
        raise MeasurementError("empty window")
    if len(time) == 0 or time[0] > start or time[-1] < stop:
        raise MeasurementError("waveform does not cover the window %.4g to %.4g s" % (start, stop))


def seen(time, value, vdd, start, stop):
    """What the trace did from start to stop, in words, for a failure's reason.

    A tenth of the stretch at each end is left out, so the edges that bound it do not count.
    """
    time, value = _trace(time, value)
    margin = 0.1 * (stop - start)
    inside = value[(time >= start + margin) & (time <= stop - margin)]
    if inside.size == 0:
        inside = np.interp([start, stop], time, value)
    least, most = float(inside.min()), float(inside.max())
    span = f"{least:.2f} to {most:.2f} V"
    thresholds = f"thresholds {LOW * vdd:.2f} and {HIGH * vdd:.2f} V"
    if most < LOW * vdd:
        return f"stayed low ({span})"
    if least > HIGH * vdd:
        return f"stayed high ({span})"
    if least > LOW * vdd and most < HIGH * vdd:
        return f"swung only from {least:.2f} to {most:.2f} V, short of both {thresholds}"
    if most < HIGH * vdd:
        return f"never rose past {HIGH * vdd:.2f} V ({span})"
    if least > LOW * vdd:
        return f"never fell below {LOW * vdd:.2f} V ({span})"
    return f"gave no full-swing edge ({span}, {thresholds})"


def check_running(time, value, vdd, edges, start, stop, longest, latency=0.0):
    """Raise unless the trace gives a full-swing edge at least every `longest` seconds from start to stop.

    The first rise may come up to `latency` later than that, the time a stage takes to start after
    the event that opens the window. The stretch after the last edge counts too, so an output that
    stops high or low before the window closes fails.
    """
    rises = [t for t, s in edges if s > 0 and start <= t <= stop]
    if not rises or rises[0] - start > latency + longest:
        until = rises[0] if rises else stop
        raise MeasurementError("stopped: no full-swing rise from %.3f to %.3f ns, where the output %s"
                               % (start / NS, until / NS, seen(time, value, vdd, start, until)))
    points = [t for t, _ in edges if rises[0] <= t <= stop] + [stop]
    for before, after in zip(points, points[1:]):
        if after - before > longest:
            raise MeasurementError("stopped: no full-swing edge for %.3f ns from %.3f ns, where the output %s"
                                   % ((after - before) / NS, before / NS, seen(time, value, vdd, before, after)))


def _duty_of(edges, period, tolerance):
    """High share in percent over the whole cycles of an edge list that starts and ends on a rise."""
    rises = [t for t, s in edges if s > 0]
    falls = [t for t, s in edges if s < 0]
    high = 0.0
    for first, second in zip(rises, rises[1:]):
        cycle = second - first
        if abs(cycle - period) > tolerance * period:
            raise MeasurementError("cycle of %.4g s at %.4g s, expected %.4g s" % (cycle, first, period))
        inside = [t for t in falls if first < t < second]
        if len(inside) != 1:
            raise MeasurementError("%d falling edges in the cycle at %.4g s" % (len(inside), first))
        high += inside[0] - first
    return 100.0 * high / (rises[-1] - rises[0])


def settled_duty(time, value, start, stop, period, *, vdd, least_cycles=8, tolerance=0.05, latency=0.0):
    """Duty in percent over every whole cycle from the first rise after start to the last rise before stop,
    and the time of that first rise.

    Only full-swing edges count. The output must give one at least every period (within `tolerance`)
    from start to stop, the first rise allowing `latency` more, and every cycle must lie within
    `tolerance` of `period`, so a stopped, half-swing or wrongly divided output raises.
    """
    if not (period > 0 and least_cycles >= 1 and 0 < tolerance < 1 and latency >= 0):
        raise MeasurementError("bad period, cycle count, tolerance or latency")
    edges = full_swing_edges(time, value, vdd)
    _covered(time, start, stop)
    check_running(time, value, vdd, edges, start, stop, (1 + tolerance) * period, latency)
    rises = [t for t, s in edges if s > 0 and start <= t <= stop]
    cycles = len(rises) - 1
    if cycles < least_cycles:
        raise MeasurementError("%d whole cycles from the rise at %.3f ns to %.3f ns, need %d"
                               % (cycles, rises[0] / NS, stop / NS, least_cycles))
    inside = [(t, s) for t, s in edges if rises[0] <= t <= rises[-1]]
    return _duty_of(inside, period, tolerance), rises[0]


def duty_cycle(time, value, start, stop, period, *, vdd, tolerance=0.05, latency=0.0):
    """Duty in percent over the whole cycles between start and stop, at least two, read as settled_duty reads them."""
    return settled_duty(time, value, start, stop, period, vdd=vdd, least_cycles=2, tolerance=tolerance,
                        latency=latency)[0]


def swing_extremes(time, value, start, stop, period):
    """Lowest high and highest low over the whole periods from start: the least of each period's highest
    value and the most of each period's lowest, in volts, at least two periods.

    A periodic output that reaches 90% of the supply in every cycle has its lowest high above that.
    """
    time, value = _trace(time, value)
    if not period > 0:
        raise MeasurementError("period must be positive")
    _covered(time, start, stop)
    count = int((stop - start) / period + 1e-9)
    if count < 2:
        raise MeasurementError("fewer than two whole periods from %.4g to %.4g s" % (start, stop))
    highs, lows = [], []
    for index in range(count):
        begin, end = start + index * period, start + (index + 1) * period
        inside = (time > begin) & (time < end)
        points = np.concatenate([np.interp([begin, end], time, value), value[inside]])
        highs.append(float(points.max()))
        lows.append(float(points.min()))
    return min(highs), max(lows)


def pulse_widths(time, value, start, stop, *, vdd):
    """Width and level (+1 high, -1 low) of every whole full-swing pulse between start and stop."""
    edges = full_swing_edges(time, value, vdd)
    _covered(time, start, stop)
    inside = [(t, s) for t, s in edges if start <= t <= stop]
    return [(b - a, s) for (a, s), (b, _) in zip(inside, inside[1:])]


def partial_pulses(time, value, start, stop, *, vdd):
    """Whole pulses between start and stop that cross vdd/2 but miss the far threshold.

    Returns (time of the pulse's first crossing, +1 high or -1 low, its extreme in volts) for each.
    Ringing within MIDDLE_BAND of mid supply is no pulse.
    """
    time, value = _trace(time, value)
    vdd = _supply(vdd)
    _covered(time, start, stop)
    crossings = [(t, s) for t, s in _merged(time, value, vdd / 2, MIDDLE_BAND * vdd) if start <= t <= stop]
    found = []
    for (first, sign), (second, _) in zip(crossings, crossings[1:]):
        inside = value[(time > first) & (time < second)]
        if inside.size == 0:
            continue
        if sign > 0 and inside.max() < HIGH * vdd:
            found.append((first, 1, float(inside.max())))
        elif sign < 0 and inside.min() > LOW * vdd:
            found.append((first, -1, float(inside.min())))
    return found


def runt_pulses(time, value, start, stop, shortest, *, vdd, least_pulses=2):
    """Count the runts between start and stop: whole full-swing pulses shorter than `shortest`, high or
    low, and every pulse that crosses vdd/2 but misses the far threshold.
    """
    if not shortest > 0:
        raise MeasurementError("width must be positive")
    widths = pulse_widths(time, value, start, stop, vdd=vdd)
    if len(widths) < least_pulses:
        raise MeasurementError("only %d whole full-swing pulses from %.3f to %.3f ns, where the output %s"
                               % (len(widths), start / NS, stop / NS, seen(time, value, vdd, start, stop)))
    short = sum(1 for width, _ in widths if width < shortest)
    return short + len(partial_pulses(time, value, start, stop, vdd=vdd))


def edge_delays(time, lead, follow, start, stop, *, vdd, least_edges=2):
    """Mean delay from each full-swing edge of `lead` to the next of `follow` in the same direction.

    Returns (rising, falling) in seconds over the lead edges between start and stop that have a
    later lead edge of their direction. A lead edge without exactly one following edge of its
    direction before that next lead edge raises, so a follower that skips a cycle cannot pass.
    """
    every_lead = full_swing_edges(time, lead, vdd)
    follow_edges = full_swing_edges(time, follow, vdd)
    _covered(time, start, stop)
    delays = {1: [], -1: []}
    for sign in (1, -1):
        all_times = [t for t, s in every_lead if s == sign]
        times = [t for t in all_times[:-1] if start <= t <= stop]
        if len(times) < least_edges:
            raise MeasurementError("%d %s edges of the leading trace from %.4g to %.4g s"
                                   % (len(times), "rising" if sign > 0 else "falling", start, stop))
        later = [t for t, s in follow_edges if s == sign]
        for at, after in zip(all_times, all_times[1:]):
            if not start <= at <= stop:
                continue
            found = [t for t in later if at < t < after]
            if len(found) != 1:
                raise MeasurementError("%d following edges after the leading edge at %.4g s" % (len(found), at))
            delays[sign].append(found[0] - at)
    return float(np.mean(delays[1])), float(np.mean(delays[-1]))


# corrector at rest
def drift(time, value, start, stop, least_points=10):
    """Slope in V/s of a least-squares line through a slow trace over a window."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape:
        raise MeasurementError("time and value differ in length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasurementError("waveform holds a non-finite point")
    _covered(time, start, stop)
    inside = (time >= start) & (time <= stop)
    if inside.sum() < least_points:
        raise MeasurementError(f"{int(inside.sum())} points in the window, fewer than {least_points}")
    return float(np.polyfit(time[inside] - start, value[inside], 1)[0])


def secant_step(first, first_drift, second, second_drift, low, high):
    """Next trial level where a linear fit through two (level, drift) pairs has no drift, kept in [low, high]."""
    for number in (first, first_drift, second, second_drift, low, high):
        if not np.isfinite(number):
            raise MeasurementError("secant step given a non-finite number")
    if not low < high:
        raise MeasurementError("secant step given an empty range")
    if first == second or first_drift == second_drift:
        raise MeasurementError("secant step needs two levels with different drifts")
    level = second - second_drift * (second - first) / (second_drift - first_drift)
    return float(min(max(level, low), high))
