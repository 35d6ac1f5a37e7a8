"""Duty cycle and runt pulses"""

import numpy as np

from sawyer import waves

# Width of the hysteresis band, as a share of the trace's swing
BAND = 0.10


class MeasurementError(ValueError):
    pass


def band_of(value, band=BAND):
    """Half-width in volts of a band `band` of the trace's swing wide."""
    value = np.asarray(value, dtype=float)
    if value.size == 0 or not np.all(np.isfinite(value)):
        raise MeasurementError("waveform is empty or holds a non-finite point")
    return 0.5 * band * float(value.max() - value.min())


def crossings(time, value, level, hysteresis=None):
    """Every edge as (time, +1 rising or -1 falling), in time order.

    An edge counts once the trace has left the band of `hysteresis` volts either side of
    `level` on the far side, and its time is the last crossing of `level` before that, so
    ringing at the level gives one edge. Without `hysteresis` the band is BAND of the swing.
    """
    if len(time) != len(value):
        raise MeasurementError("time and value differ in length")
    if len(time) < 2:
        raise MeasurementError("waveform has fewer than two points")
    try:
        time, value = waves.check_trace(time, value)
        if hysteresis is None:
            hysteresis = band_of(value)
        rises = waves.crossings(time, value, level, "rise", hysteresis)
        falls = waves.crossings(time, value, level, "fall", hysteresis)
    except MeasurementError:
        raise
    except ValueError as error:
        raise MeasurementError(str(error)) from None

    # Merge both directions and check that they alternate
    found = sorted([(float(t), 1) for t in rises] + [(float(t), -1) for t in falls])
    for (_, first), (at, second) in zip(found, found[1:]):
        if first == second:
            raise MeasurementError("two edges of one direction in a row at %.4g s" % at)
    return found


def _covered(time, start, stop):
    if not stop > start:
        raise MeasurementError("empty window")
    if len(time) == 0 or time[0] > start or time[-1] < stop:
        raise MeasurementError("waveform does not cover the window %.4g to %.4g s" % (start, stop))


def _duty_of(edges, period, tolerance):
    """High share in percent over the whole cycles of an edge list that starts on a rise."""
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


def duty_cycle(time, value, level, start, stop, period, tolerance=0.05, hysteresis=None):
    """High share in percent over the whole cycles, rise to rise, between start and stop.

    Every cycle must lie within `tolerance` of `period`, so a wrong division ratio raises.
    """
    if not period > 0:
        raise MeasurementError("period must be positive")
    found = crossings(time, value, level, hysteresis)
    _covered(time, start, stop)
    edges = [(t, s) for t, s in found if start <= t <= stop]
    while edges and edges[0][1] < 0:
        edges.pop(0)
    if sum(1 for _, s in edges if s > 0) < 3:
        raise MeasurementError("fewer than two whole cycles between %.4g and %.4g s" % (start, stop))
    return _duty_of(edges, period, tolerance)


def settled_duty(time, value, level, mode_start, stop, period, skip=2, least_cycles=8, tolerance=0.05,
                 hysteresis=None):
    """Duty from the third rising edge after a mode starts, and the time of that edge.

    The first `skip` rising edges after `mode_start` are left out because a divider that has
    just started can still run a short cycle there. At least `least_cycles` whole cycles must
    follow before `stop`.
    """
    if not period > 0 or skip < 0 or least_cycles < 1:
        raise MeasurementError("bad period, skip or cycle count")
    found = crossings(time, value, level, hysteresis)
    _covered(time, mode_start, stop)
    rises = [t for t, s in found if mode_start <= t <= stop and s > 0]
    if len(rises) <= skip:
        raise MeasurementError("%d rising edges from %.4g to %.4g s, the window opens on edge %d"
                               % (len(rises), mode_start, stop, skip + 1))
    first = rises[skip]
    cycles = len(rises) - skip - 1
    if cycles < least_cycles:
        raise MeasurementError("%d whole cycles from the edge at %.4g s to %.4g s, need %d"
                               % (cycles, first, stop, least_cycles))
    edges = [(t, s) for t, s in found if first <= t <= rises[-1]]
    return _duty_of(edges, period, tolerance), first


def pulse_widths(time, value, level, start, stop, hysteresis=None):
    """Width and level (+1 high, -1 low) of every whole pulse between start and stop."""
    found = crossings(time, value, level, hysteresis)
    _covered(time, start, stop)
    edges = [(t, s) for t, s in found if start <= t <= stop]
    return [(b - a, s) for (a, s), (b, _) in zip(edges, edges[1:])]


def runt_pulses(time, value, level, start, stop, shortest, least_pulses=2, hysteresis=None):
    """Count the whole high or low pulses between start and stop that are shorter than shortest.

    A glitch that stays inside the hysteresis band is not a pulse and is not counted.
    """
    if not shortest > 0:
        raise MeasurementError("width must be positive")
    widths = pulse_widths(time, value, level, start, stop, hysteresis)
    if len(widths) < least_pulses:
        raise MeasurementError("only %d whole pulses in the window" % len(widths))
    return sum(1 for width, _ in widths if width < shortest)


def edge_delays(time, lead, follow, level, start, stop, least_edges=2, hysteresis=None):
    """Mean delay from each edge of `lead` to the next edge of `follow` in the same direction.

    Returns (rising, falling) in seconds over the lead edges between start and stop that have a
    later lead edge of their direction. A lead edge without exactly one following edge of its
    direction before that next lead edge raises, so a follower that skips a cycle cannot pass.
    """
    every_lead = crossings(time, lead, level, hysteresis)
    follow_edges = crossings(time, follow, level, hysteresis)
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
