"""Detector and pump arithmetic"""

import math

import numpy as np

from sawyer.waves import check_trace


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


def integral(time, values, start, stop):
    """Trapezoid integral of a trace over [start, stop] on its own time grid."""
    t, v = _clip(time, values, start, stop)
    return float(np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t)))


def charge_per_cycle(time, current, start, period, cycles):
    """Net charge a cycle, from the current integrated over whole cycles."""
    begin, end = _window(start, period, cycles)
    return integral(time, current, begin, end) / cycles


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


class ZeroSearch:
    """Search for the zero of a falling function, limited by count.

    The second point comes from the expected slope and later ones from the secant of the
    last two points, until the zero is bracketed. Inside the bracket the Illinois rule
    halves the value of an end that stays twice, so a curved function still closes in.
    The search ends when the next step is shorter than the tolerance. It fails once the
    count is spent, or when the points are not falling.
    """

    def __init__(self, first, expected_slope, tolerance, count):
        if not (math.isfinite(first) and math.isfinite(expected_slope) and expected_slope < 0):
            raise ValueError("the search needs a finite start and a negative expected slope")
        if not (tolerance > 0 and count >= 2):
            raise ValueError("tolerance must be positive and count at least 2")
        self.expected_slope = expected_slope
        self.tolerance = tolerance
        self.count = count
        self.points = []
        self.root = None
        self._next = first
        self._above = None
        self._below = None
        self._kept = None

    @property
    def done(self):
        return self.root is not None

    def next_point(self):
        if self.done:
            raise ValueError("the search has ended")
        return self._next

    def add(self, x, y):
        if not (math.isfinite(x) and math.isfinite(y)):
            raise ValueError("a point must be finite")
        self.points.append((x, y))

        # Check that the points fall
        ordered = sorted(self.points)
        for (x0, y0), (x1, y1) in zip(ordered, ordered[1:]):
            if x1 == x0 or y1 > y0:
                raise ValueError(f"points do not fall with x: {ordered}")

        # Keep the bracket, halving an end that stays twice
        if y > 0:
            self._above = [x, y]
            if self._kept == "below":
                self._below[1] /= 2
            self._kept = "below" if self._below else None
        elif y < 0:
            self._below = [x, y]
            if self._kept == "above":
                self._above[1] /= 2
            self._kept = "above" if self._above else None
        else:
            self.root = x
            return

        # Step from the bracket, the last two points or the expected slope
        if self._above and self._below:
            (xa, ya), (xb, yb) = self._above, self._below
            following = (xa * yb - xb * ya) / (yb - ya)
        elif len(self.points) >= 2:
            (x0, y0), (x1, y1) = self.points[-2], self.points[-1]
            following = x1 - y1 * (x1 - x0) / (y1 - y0)
        else:
            following = x - y / self.expected_slope
        if len(self.points) >= 2 and abs(following - x) < self.tolerance:
            self.root = following
        elif len(self.points) >= self.count:
            raise ValueError(f"no zero within {self.count} points: {self.points}")
        else:
            self._next = following


def find_zero(function, first, expected_slope, tolerance, count):
    """Run a ZeroSearch on a function of one variable."""
    search = ZeroSearch(first, expected_slope, tolerance, count)
    while not search.done:
        x = search.next_point()
        search.add(x, function(x))
    return search.root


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
