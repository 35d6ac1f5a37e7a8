"""Start-up measurements"""

from dataclasses import dataclass
from numbers import Real

import numpy as np

from sawyer.duty import MeasurementError, settled_duty
from sawyer.waves import check_trace, crossings


class Unsettled(ValueError):
    """A quantity still moving when its run ended, which a longer run may settle."""


@dataclass
class Windows:
    starts: np.ndarray
    ends: np.ndarray
    means: np.ndarray
    swings: np.ndarray


def top_level(text, name, ports, leave_out, driven, probe):
    """Lines of one subcircuit set at the top level, on ground, with some instances left out.

    Wiring capacitors on nets that nothing else touches go with the instances left out, except on
    the driven nets. probe names an instance and one of its nets, which is cut and joined again
    through the 0 V source vsense, positive on the instance's side.
    """
    lines, found, inside, complete = [], None, False, False
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name:
            found, inside = words[2:], True
            continue
        if not inside:
            continue
        if words[0].lower() == ".ends":
            complete = True
            break
        if words[0].startswith("*"):
            continue
        if words[0].startswith("+"):
            raise ValueError(f"{name} has a continued line, which is not read")
        lines.append([words[0]] + ["0" if word == "vss" else word for word in words[1:]])
    if not complete:
        raise ValueError(f"no complete .subckt {name}")
    if found != list(ports):
        raise ValueError(f"{name} ports are {found}, expected {list(ports)}")

    # Drop the instances, then any wiring capacitor left on a net that nothing else touches
    instance, net = probe
    names = [words[0].lower() for words in lines]
    for wanted in tuple(leave_out) + (instance,):
        if names.count(wanted) != 1:
            raise ValueError(f"{name} holds {names.count(wanted)} instances named {wanted}, expected one")
    kept = [words for words in lines if words[0].lower() not in leave_out]
    used = {node for words in kept if not words[0].lower().startswith("c") for node in words[1:-1]}
    used |= set(driven)
    kept = [words for words in kept if not words[0].lower().startswith("c") or words[1] in used]

    # Cut the probed net at the instance
    for words in kept:
        if words[0].lower() == instance:
            if words[1:-1].count(net) != 1:
                raise ValueError(f"{instance} does not name {net} exactly once")
            words[words.index(net)] = f"{net}_sense"
    return [" ".join(words) for words in kept] + [f"vsense {net}_sense {net} 0"]


def printed_number(output, name):
    """Number that ngspice printed as 'name = value', exactly once."""
    found = []
    for line in output.splitlines():
        words = line.split()
        if len(words) >= 3 and words[0] == name and words[1] == "=":
            try:
                found.append(float(words[2]))
            except ValueError:
                raise ValueError(f"'{name}' printed as {words[2]!r}, not a number") from None
    if len(found) != 1:
        raise ValueError(f"'{name}' printed {len(found)} times, expected once")
    if not np.isfinite(found[0]):
        raise ValueError(f"'{name}' printed as {found[0]}")
    return found[0]


def first_rise(time, values, level):
    """Time of the first rising crossing of a level."""
    edges = crossings(time, values, level, "rise")
    if edges.size == 0:
        raise ValueError(f"trace never rises through {level:g}")
    return float(edges[0])


def noise_tones(density, low, high, count, seed):
    """Seeded tones that stand for white noise of one-sided density (unit/sqrt(Hz)) from low to high.

    Each tone takes the power of its own slice of the band, with Gaussian in-phase and quadrature parts,
    so the sum has the density asked for and Gaussian statistics. Returns frequencies, amplitudes and
    phases in degrees for ngspice's sine source.
    """
    if not (np.isfinite(density) and density > 0):
        raise ValueError(f"noise density must be positive, not {density!r}")
    if not (np.isfinite(low) and np.isfinite(high) and 0 < low < high):
        raise ValueError(f"band must run upwards from above 0, not {low!r} to {high!r}")
    if int(count) != count or count < 1:
        raise ValueError(f"need a whole count of at least one tone, not {count!r}")
    count = int(count)
    spacing = (high - low) / count
    hertz = low + spacing * (np.arange(count) + 0.5)
    parts = np.random.default_rng(seed).standard_normal((2, count)) * density * np.sqrt(spacing)
    amplitude = np.hypot(parts[0], parts[1])
    phase = np.degrees(np.arctan2(parts[0], parts[1]))
    return hertz, amplitude, phase


def windows(time, values, start, width):
    """Mean and half peak-to-peak of a trace over equal windows from start to its end."""
    time, values = check_trace(time, values)
    if not (np.isfinite(width) and width > 0):
        raise ValueError(f"window width must be positive, not {width!r}")
    if not (time[0] <= start < time[-1]):
        raise ValueError(f"start {start:.4e} s lies outside the trace")
    count = int(np.floor((time[-1] - start) / width * (1 + 1e-12)))
    if count < 1:
        raise ValueError("trace is shorter than one window after start")
    bounds = start + width * np.arange(count + 1)

    # Put the window bounds into the trace as samples of its linear interpolation
    merged = np.union1d(time, bounds)
    level = np.interp(merged, time, values)
    at = np.searchsorted(merged, bounds)

    # Integrate by the trapezoid rule, then take the extremes of each window
    area = np.concatenate(([0.0], np.cumsum(np.diff(merged) * (level[1:] + level[:-1]) / 2)))
    means = np.diff(area[at]) / width
    highest = np.array([level[at[k]:at[k + 1] + 1].max() for k in range(count)])
    lowest = np.array([level[at[k]:at[k + 1] + 1].min() for k in range(count)])
    return Windows(bounds[:-1], bounds[1:], means, (highest - lowest) / 2)


def tail_value(ends, values, tail, drift):
    """Mean of the window values that end within the last tail seconds.

    The two halves of the tail must agree within drift (a share of the mean), so a value still
    creeping at the end of the run fails rather than standing as final.
    """
    ends = np.asarray(ends, dtype=float)
    values = np.asarray(values, dtype=float)
    if ends.ndim != 1 or ends.shape != values.shape or ends.size == 0:
        raise ValueError("window ends and values must be 1-D arrays of one length")
    if not (np.all(np.isfinite(ends)) and np.all(np.isfinite(values))):
        raise ValueError("window values hold a non-finite number")
    if not 0 < drift < 1:
        raise ValueError(f"drift must be a share between 0 and 1, not {drift!r}")
    inside = values[ends > ends[-1] - tail]
    if inside.size < 4:
        raise ValueError(f"fewer than four windows in the last {tail:.3e} s")
    mean = float(inside.mean())
    half = inside.size // 2
    moved = inside[half:].mean() - inside[:half].mean()
    if abs(moved) > drift * abs(mean):
        raise Unsettled(f"still moving at the end of the run: {moved:+.4g} across the last {tail * 1e9:.1f} ns "
                        f"on {mean:.4g}")
    return mean


def settling_time(starts, ends, values, final, tolerance, hold):
    """Start of the stretch of windows within tolerance (a share of final) that runs to the end.

    The stretch must last at least hold seconds, so a value still moving at the end of the run
    fails rather than reading as settled.
    """
    starts = np.asarray(starts, dtype=float)
    ends = np.asarray(ends, dtype=float)
    values = np.asarray(values, dtype=float)
    if not (starts.ndim == 1 and starts.shape == ends.shape == values.shape and starts.size):
        raise ValueError("window starts, ends and values must be 1-D arrays of one length")
    if not (np.all(np.isfinite(values)) and np.all(ends > starts)):
        raise ValueError("windows must be finite and have their ends after their starts")
    if not (np.isfinite(final) and final != 0):
        raise ValueError(f"final value must be finite and not zero, not {final!r}")
    if not 0 < tolerance < 1:
        raise ValueError(f"tolerance must be a share between 0 and 1, not {tolerance!r}")

    outside = np.flatnonzero(np.abs(values - final) > tolerance * abs(final))
    settled = starts[0] if outside.size == 0 else ends[outside[-1]]
    if ends[-1] - settled < hold:
        raise Unsettled(
            f"within {tolerance:.0%} of {final:.4g} only for the last {(ends[-1] - settled) * 1e9:.1f} ns, "
            f"{hold * 1e9:.1f} ns needed")
    return float(settled)


def full_swing_start(time, values, vdd, share=0.1, least_cycles=20):
    """Start of the run of half cycles, lasting to the end, that each reach their rail within share of vdd.

    Half cycles are the stretches between crossings of vdd/2. The clock must still toggle at the end,
    so a stretch after the last crossing longer than twice the longest full-swing half cycle fails.
    """
    time, values = check_trace(time, values)
    if not (np.isfinite(vdd) and vdd > 0):
        raise ValueError(f"vdd must be positive, not {vdd!r}")
    if not 0 < share < 0.5:
        raise ValueError(f"share must lie between 0 and 0.5, not {share!r}")

    # Mark each crossing, with a little hysteresis against ringing at mid supply
    band = share * vdd / 2
    rises = crossings(time, values, vdd / 2, "rise", hysteresis=band)
    falls = crossings(time, values, vdd / 2, "fall", hysteresis=band)
    edges = np.concatenate((rises, falls))
    rising = np.concatenate((np.ones(rises.size, bool), np.zeros(falls.size, bool)))
    order = np.argsort(edges)
    edges, rising = edges[order], rising[order]
    if edges.size < 2 * least_cycles + 1:
        raise ValueError(f"{edges.size} crossings of vdd/2, at least {2 * least_cycles + 1} needed")
    if np.any(rising[1:] == rising[:-1]):
        raise ValueError("rising and falling crossings do not alternate")

    # Judge each half cycle by its extreme against its rail
    after = np.searchsorted(time, edges, side="right")
    before = np.searchsorted(time, edges, side="left")
    good = np.zeros(edges.size - 1, bool)
    for k in range(edges.size - 1):
        inside = values[after[k]:before[k + 1]]
        if inside.size:
            good[k] = inside.max() >= (1 - share) * vdd if rising[k] else inside.min() <= share * vdd
    bad = np.flatnonzero(~good)
    begin = 0 if bad.size == 0 else bad[-1] + 1
    if (edges.size - 1 - begin) < 2 * least_cycles:
        raise Unsettled(f"only {(edges.size - 1 - begin) // 2} full-swing cycles at the end, "
                        f"{least_cycles} needed")

    # Refuse a clock that stopped before the end of the trace
    longest = np.diff(edges[begin:]).max()
    if time[-1] - edges[-1] > 2 * longest:
        raise ValueError(f"last crossing at {edges[-1]:.4e} s, the clock stopped before {time[-1]:.4e} s")
    return float(edges[begin])


def latest(named):
    """Name and value of the latest of several named times."""
    if not named:
        raise ValueError("no times given")
    for name, value in named.items():
        if not np.isfinite(value):
            raise ValueError(f"time {name} is not finite")
    name = max(named, key=named.get)
    return name, named[name]


def settled_run(runs, attempt, log=print):
    """First of the run lengths (s) whose attempt settles, with the attempt's result.

    attempt(run) simulates and measures one run and raises Unsettled while something still moves at
    its end. The next, longer run is then tried. Any other error, and Unsettled in the last run, stops
    at once.
    """
    runs = tuple(runs)
    if not runs or not all(np.isfinite(run) and run > 0 for run in runs):
        raise ValueError(f"run lengths must be positive, not {runs!r}")
    if any(later <= run for run, later in zip(runs, runs[1:])):
        raise ValueError(f"run lengths must grow, not {runs!r}")
    for run, later in zip(runs, runs[1:] + (None,)):
        try:
            return run, attempt(run)
        except Unsettled as error:
            if later is None:
                raise
            log(f"  not settled {run * 1e9:.0f} ns after en ({error}), run again for {later * 1e9:.0f} ns")


def division_start(time, fast, slow, level, ratio, least_periods, hysteresis=0.0):
    """First rising edge of the slow clock from which every one of its periods holds exactly ratio
    rising edges of the fast clock, to the end of the trace.

    The stretch must hold at least least_periods periods, so a divider that settles only at the end
    of the run, or never, fails.
    """
    if int(ratio) != ratio or ratio < 1 or int(least_periods) != least_periods or least_periods < 1:
        raise ValueError(f"ratio and least_periods must be whole and at least 1, not {ratio!r}, {least_periods!r}")
    fast_edges = crossings(time, fast, level, "rise", hysteresis=hysteresis)
    slow_edges = crossings(time, slow, level, "rise", hysteresis=hysteresis)
    if slow_edges.size < least_periods + 1:
        raise ValueError(f"{slow_edges.size} rising edges of the slow clock, at least {least_periods + 1} needed")
    counts = np.diff(np.searchsorted(fast_edges, slow_edges))
    wrong = np.flatnonzero(counts != ratio)
    begin = 0 if wrong.size == 0 else wrong[-1] + 1
    if counts.size - begin < least_periods:
        raise Unsettled(f"only {counts.size - begin} periods divide by {ratio} at the end, {least_periods} needed "
                        f"(the last wrong one holds {counts[wrong[-1]]} edges)")
    return float(slow_edges[begin])


# output stage release
def full_swing_edges(time, values, vdd, share=0.1):
    """Edges that run from within share of vdd of one rail to within share of the other, as (time, +1 or -1).

    Each edge is timed at its last crossing of vdd/2 before it reaches the far band, so a pulse that
    stops short of either rail is no edge.
    """
    if not (np.isfinite(vdd) and vdd > 0):
        raise ValueError(f"vdd must be positive, not {vdd!r}")
    if not 0 < share < 0.5:
        raise ValueError(f"share must lie between 0 and 0.5, not {share!r}")
    band = (0.5 - share) * vdd
    rises = crossings(time, values, vdd / 2, "rise", hysteresis=band)
    falls = crossings(time, values, vdd / 2, "fall", hysteresis=band)
    return sorted([(float(at), 1) for at in rises] + [(float(at), -1) for at in falls])


def window_duties(time, values, start, width, period, *, vdd, latency=0.0):
    """Duty in percent of each whole window from start to the end of the trace, or why it could not be read.

    Returns (window start, duty or None, reason) for each window. Every window is read from its own
    start over its whole cycles with settled_duty, so only full-swing edges count, no rise is skipped,
    and a window in which the output stops or runs off its period is unread. The first window's first
    rise may come `latency` later, the time the stage takes to start after the event at `start`.
    """
    time, values = check_trace(time, values)
    if not (np.isfinite(width) and width > 0 and np.isfinite(period) and period > 0):
        raise ValueError(f"window and period must be positive, not {width!r} and {period!r}")
    if not (isinstance(vdd, Real) and np.isfinite(vdd) and vdd > 0):
        raise ValueError(f"vdd must be positive, not {vdd!r}")
    if not time[0] <= start < time[-1]:
        raise ValueError(f"start {start:.4e} s lies outside the trace")

    # Allow the last window to end a rounding error past the trace
    count = int(np.floor((time[-1] - start) / width + 1e-6))
    if count < 1:
        raise ValueError("trace is shorter than one window after start")

    found = []
    for index in range(count):
        opens = start + index * width
        closes = min(opens + width, time[-1])
        try:
            duty, _ = settled_duty(time, values, opens, closes, period, vdd=vdd,
                                   latency=latency if index == 0 else 0.0)
            found.append((opens, duty, ""))
        except MeasurementError as error:
            found.append((opens, None, str(error)))
    return found


def duty_settling(duties, width, band, least_windows=3):
    """Time from the first window to the stretch of windows, running to the end, within band points of the last.

    An unread window (None) ends any stretch before it. The last window always agrees with itself,
    so a stretch shorter than least_windows raises Unsettled, as does an unread last window.
    """
    duties = list(duties)
    if not duties:
        raise ValueError("no window duties given")
    for duty in duties:
        if duty is not None and not (isinstance(duty, Real) and np.isfinite(duty)):
            raise ValueError(f"window duty {duty!r} is not a finite number")
    if not (np.isfinite(width) and width > 0 and np.isfinite(band) and band > 0):
        raise ValueError(f"window and band must be positive, not {width!r} and {band!r}")
    if int(least_windows) != least_windows or least_windows < 1:
        raise ValueError(f"least_windows must be a whole number of at least 1, not {least_windows!r}")

    last = duties[-1]
    if last is None:
        raise Unsettled("the last window's duty could not be read")
    begin = len(duties)
    while begin > 0 and duties[begin - 1] is not None and abs(duties[begin - 1] - last) <= band:
        begin -= 1
    if len(duties) - begin < least_windows:
        raise Unsettled(f"only the last {len(duties) - begin} windows lie within {band:g} points of {last:.2f}%, "
                        f"{least_windows} needed")
    return begin * width
