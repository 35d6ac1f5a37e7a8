"""Duty cycle and runt pulses of a sampled clock waveform."""

import math


class MeasurementError(ValueError):
    pass


def crossings(time, value, level):
    """Return (time, +1 rising or -1 falling) for every crossing of level, linearly interpolated."""
    if len(time) != len(value):
        raise MeasurementError("time and value differ in length")
    if len(time) < 2:
        raise MeasurementError("waveform has fewer than two points")
    for t, v in zip(time, value):
        if not (math.isfinite(t) and math.isfinite(v)):
            raise MeasurementError("waveform holds a non-finite point")
    found = []
    above = value[0] > level
    for i in range(1, len(time)):
        if time[i] <= time[i - 1]:
            raise MeasurementError("time does not increase at point %d" % i)
        now_above = value[i] > level
        if now_above != above:
            fraction = (level - value[i - 1]) / (value[i] - value[i - 1])
            found.append((time[i - 1] + fraction * (time[i] - time[i - 1]), 1 if now_above else -1))
            above = now_above
    return found


def duty_cycle(time, value, level, start, stop, period, tolerance=0.05):
    """Return the high fraction in percent over whole cycles between start and stop.

    Cycles run from one rising crossing to the next. Every cycle must lie within
    tolerance of the expected period, so a wrong division ratio raises.
    """
    if not stop > start or not period > 0:
        raise MeasurementError("empty window or period")
    found = crossings(time, value, level)
    if time[0] > start or time[-1] < stop:
        raise MeasurementError("waveform does not cover the window")
    edges = [(t, s) for t, s in found if start <= t <= stop]
    while edges and edges[0][1] < 0:
        edges.pop(0)
    while edges and edges[-1][1] > 0 and len(edges) % 2 == 0:
        edges.pop()
    rises = [t for t, s in edges if s > 0]
    falls = [t for t, s in edges if s < 0]
    if len(rises) < 3:
        raise MeasurementError("fewer than two whole cycles in the window")
    high = 0.0
    for i in range(len(rises) - 1):
        cycle = rises[i + 1] - rises[i]
        if abs(cycle - period) > tolerance * period:
            raise MeasurementError("cycle of %.4g s at %.4g s, expected %.4g s" % (cycle, rises[i], period))
        inside = [t for t in falls if rises[i] < t < rises[i + 1]]
        if len(inside) != 1:
            raise MeasurementError("%d falling crossings in the cycle at %.4g s" % (len(inside), rises[i]))
        high += inside[0] - rises[i]
    return 100.0 * high / (rises[-1] - rises[0])


def runt_pulses(time, value, level, start, stop, shortest, least_pulses=2):
    """Count whole high or low pulses between start and stop that are shorter than shortest."""
    if not stop > start or not shortest > 0:
        raise MeasurementError("empty window or width")
    found = crossings(time, value, level)
    if time[0] > start or time[-1] < stop:
        raise MeasurementError("waveform does not cover the window")
    edges = [t for t, s in found if start <= t <= stop]
    widths = [b - a for a, b in zip(edges, edges[1:])]
    if len(widths) < least_pulses:
        raise MeasurementError("only %d whole pulses in the window" % len(widths))
    return sum(1 for w in widths if w < shortest)
