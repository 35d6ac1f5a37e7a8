"""Oscillator bench arithmetic"""

from pathlib import Path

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


def read_columns(path, names):
    """Columns of a wrdata table whose header must read exactly `names`, the first one increasing."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0].split() != list(names):
        raise ValueError(f"{path}: header must read {' '.join(names)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        try:
            row = [float(field) for field in line.split()]
        except ValueError:
            raise ValueError(f"{path}: line {number} holds a non-number") from None
        if len(row) != len(names) or not np.all(np.isfinite(row)):
            raise ValueError(f"{path}: line {number} is not {len(names)} finite numbers")
        rows.append(row)
    if len(rows) < 2:
        raise ValueError(f"{path}: fewer than two rows")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise ValueError(f"{path}: {names[0]} does not increase")
    return {name: data[:, column] for column, name in enumerate(names)}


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


def settled_mean(samples, values, start, stop, least=3):
    """Mean of the samples of one trace that fall inside [start, stop]."""
    samples, values = _finite_pairs(samples, values, 1)
    inside = (samples >= start) & (samples <= stop)
    if np.count_nonzero(inside) < least:
        raise ValueError(f"{np.count_nonzero(inside)} samples in {start:.3e} to {stop:.3e} s, need {least}")
    return float(np.mean(values[inside]))


def pulse_capacitance(time, current, volts, samples, windows, tolerance=0.25):
    """Capacitance from the charge moved by a small pulse, up and back down, read once a cycle.

    `windows` holds three (start, stop) spans at the settled ends of the level before the
    pulse, the pulse itself and the level after it. Charge and voltage are sampled at
    `samples` (one phase of every cycle), so the ripple of the oscillation drops out. A
    drift that is linear in time adds to one edge what it takes from the other when the
    windows are equally spaced, so the mean of the two edges carries none of it. A drift that is not linear, such as an amplitude
    still settling, makes the edges disagree, and a disagreement beyond `tolerance` of
    their mean is an error rather than a figure.
    """
    time, current = _finite_pairs(time, current, 3)
    time, volts = _finite_pairs(time, volts, 3)
    samples = np.asarray(samples, dtype=float)
    if len(windows) != 3:
        raise ValueError("need windows before, during and after the pulse")
    if samples.size == 0 or samples[0] < time[0] or samples[-1] > time[-1]:
        raise ValueError("samples lie outside the trace")
    charge = np.interp(samples, time, cumulative(time, current))
    level = np.interp(samples, time, volts)
    q = [settled_mean(samples, charge, *window) for window in windows]
    v = [settled_mean(samples, level, *window) for window in windows]
    steps = (v[1] - v[0], v[1] - v[2])
    if min(abs(step) for step in steps) < 1e-3:
        raise ValueError("control voltage did not move across the pulse")
    up = (q[1] - q[0]) / steps[0]
    down = (q[1] - q[2]) / steps[1]
    mean = 0.5 * (up + down)
    if up <= 0 or down <= 0 or abs(up - down) > tolerance * mean:
        raise ValueError(f"the pulse's edges give {up * 1e12:.4f} and {down * 1e12:.4f} pF")
    return mean, up, down


def harmonics(time, values, hertz, start, stop, orders=(1, 2), per_cycle=64):
    """Mean and complex amplitude of each harmonic over the whole cycles that end at `stop`.

    A complex amplitude c stands for |c| sin(k w t + angle(c)), with t counted from the
    start of the cycles used.
    """
    time, values = _finite_pairs(time, values, 4)
    if not (np.isfinite(hertz) and hertz > 0):
        raise ValueError("frequency must be positive")
    cycles = int(np.floor((stop - start) * hertz + 1e-9))
    if cycles < 2:
        raise ValueError("need at least two whole cycles in the window")
    first = stop - cycles / hertz
    if first < time[0] or stop > time[-1]:
        raise ValueError("window lies outside the trace")
    grid = first + np.arange(cycles * per_cycle) / (per_cycle * hertz)
    sampled = np.interp(grid, time, values)
    phase = 2 * np.pi * hertz * (grid - first)
    found = {}
    for order in orders:
        sine = 2 * np.mean(sampled * np.sin(order * phase))
        cosine = 2 * np.mean(sampled * np.cos(order * phase))
        found[order] = complex(sine, cosine)
    return float(np.mean(sampled)), found


def tank_drive(time, plus, minus, hertz, start, stop):
    """Swing a side, common mode and second-harmonic common mode of a tank, for a drive like it.

    The swing is the fundamental of half the difference. The second harmonic of the common
    mode is given relative to that swing, with its phase against the fundamental of `plus`,
    so a source sin(w t) + ratio sin(2 w t + phase) reproduces it.
    """
    plus = np.asarray(plus, dtype=float)
    minus = np.asarray(minus, dtype=float)
    if plus.shape != minus.shape:
        raise ValueError("tank traces differ in length")
    _, difference = harmonics(time, (plus - minus) / 2, hertz, start, stop, orders=(1,))
    common, parts = harmonics(time, (plus + minus) / 2, hertz, start, stop, orders=(2,))
    swing = abs(difference[1])
    if swing <= 0:
        raise ValueError("tank does not swing")
    phase = np.angle(parts[2]) - 2 * np.angle(difference[1])
    return {
        "swing": swing,
        "common_mode": common,
        "second_ratio": abs(parts[2]) / swing,
        "second_phase_deg": float(np.degrees(np.angle(np.exp(1j * phase))) % 360),
    }


def divider_periods(time, output, vdd, input_hertz, start, stop):
    """Periods of a divider output in input cycles, or None when it does not swing rail to rail.

    Within [start, stop] the output must reach within 10% of each rail. The periods are the
    intervals between its rising crossings of vdd/2.
    """
    time, output = _finite_pairs(time, output, 4)
    if not (vdd > 0 and input_hertz > 0 and stop > start):
        raise ValueError("bad vdd, frequency or window")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 4:
        raise ValueError("window holds too few samples")
    if output[inside].min() > 0.1 * vdd or output[inside].max() < 0.9 * vdd:
        return None
    edges = crossings(time, output, vdd / 2, "rise")
    edges = edges[(edges >= start) & (edges <= stop)]
    return np.diff(edges) * input_hertz


def divides_cleanly(time, output, vdd, input_hertz, ratio, start, stop, least_edges=4):
    """True when a divider output swings rail to rail and rises once every `ratio` input cycles.

    Within [start, stop] the output must reach within 10% of each rail, and every interval
    between its rising crossings of vdd/2 must lie within 0.1 input cycles of `ratio`.
    """
    if ratio < 1:
        raise ValueError("ratio must be at least 1")
    periods = divider_periods(time, output, vdd, input_hertz, start, stop)
    if periods is None or periods.size < least_edges - 1:
        return False
    return bool(np.all(np.abs(periods - ratio) < 0.1))


def worst_ratio(time, output, vdd, input_hertz, ratio, start, stop, least_periods=3):
    """The period furthest from `ratio`, in input cycles, or 0 when the output does not divide.

    An output that stays short of either rail, or rises fewer than `least_periods` + 1 times
    in the window, gives 0, which fails any row on the ratio.
    """
    if ratio < 1 or least_periods < 1:
        raise ValueError("ratio and least_periods must be at least 1")
    periods = divider_periods(time, output, vdd, input_hertz, start, stop)
    if periods is None or periods.size < least_periods:
        return 0.0
    return float(periods[np.argmax(np.abs(periods - ratio))])


def least_passing(passes, low, high, steps):
    """Least value that passes, by bisection in ratio between `low` and `high`.

    `passes` must be monotonic: failing below some value and passing above it. The answer
    is the lowest value seen to pass, so it errs high by at most (high / low) ** (1 / 2 ** steps).
    None means that `high` itself fails. A pass at `low` returns `low`.
    """
    if not (0 < low < high) or steps < 1:
        raise ValueError("need 0 < low < high and at least one step")
    if not passes(high):
        return None
    if passes(low):
        return low
    for _ in range(steps):
        middle = np.sqrt(low * high)
        if passes(middle):
            high = middle
        else:
            low = middle
    return high


def clock_margin(tank_swings, needed):
    """Least tank swing over the codes and its ratio to the swing the buffer needs."""
    if not tank_swings:
        raise ValueError("no tank swings")
    swings = np.asarray(list(tank_swings), dtype=float)
    if not np.all(np.isfinite(swings)) or np.any(swings <= 0):
        raise ValueError("tank swings must be positive")
    if not (np.isfinite(needed) and needed > 0):
        raise ValueError("needed swing must be positive")
    least = float(swings.min())
    return least, least / needed


def largest_step(hertz_at_middle):
    """Largest frequency change between neighbouring codes, and the lower code of that pair."""
    hertz = np.asarray(list(hertz_at_middle), dtype=float)
    if hertz.size < 2:
        raise ValueError("need at least two codes")
    if not np.all(np.isfinite(hertz)):
        raise ValueError("non-finite frequency")
    steps = np.abs(np.diff(hertz))
    code = int(np.argmax(steps))
    return float(steps[code]), code


def tank_figures(hertz, conductance, susceptance, gm):
    """Resonance, loss, start-up loop gain and loaded Q from a tank's differential admittance.

    The admittance is taken at the non-oscillating operating point with the pair in place, so
    its real part holds -gm/2 of one pair device. The loss is that real part plus gm/2, the
    loop gain gm/2 over the loss, and Q is (w/2)(dB/dw) over the loss, all where B crosses
    zero going up.
    """
    hertz, conductance = _finite_pairs(hertz, conductance, 3)
    hertz, susceptance = _finite_pairs(hertz, susceptance, 3)
    if np.any(np.diff(hertz) <= 0):
        raise ValueError("frequencies must increase")
    if not (np.isfinite(gm) and gm > 0):
        raise ValueError("gm must be positive")
    rising = np.where((susceptance[:-1] < 0) & (susceptance[1:] >= 0))[0]
    if rising.size != 1:
        raise ValueError(f"susceptance crosses zero upward {rising.size} times")
    k = int(rising[0])
    f0 = hertz[k] + (hertz[k + 1] - hertz[k]) * -susceptance[k] / (susceptance[k + 1] - susceptance[k])
    loss = float(np.interp(f0, hertz, conductance)) + gm / 2
    if loss <= 0:
        raise ValueError("tank loss is not positive")
    slope = float(np.interp(f0, hertz, np.gradient(susceptance, 2 * np.pi * hertz)))
    return {
        "hertz": float(f0),
        "loss": loss,
        "loop_gain": gm / 2 / loss,
        "q": np.pi * f0 * slope / loss,
    }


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
