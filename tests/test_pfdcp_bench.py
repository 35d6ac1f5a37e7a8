"""Detector and pump measurement tests"""

import math

import numpy as np
import pytest

from sawyer.pfdcp_measure import (
    charge_per_cycle, charge_slope, cycle_edges, cycle_lags, farthest_from_one, find_null, gain_error_pct, integral,
    mean_point, null_lag, slope_ratio, spur_dbc, tone_amplitude, worst_magnitude, worst_spur,
)

F_REF = 125e6
T_REF = 1 / F_REF
PS = 1e-12
FC = 1e-15
UA = 1e-6


def uneven_grid(stop, shortest, longest, seed):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(shortest, longest, int(stop / shortest) + 2)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time < stop]


def clock(time, edges, high, rise=50 * PS):
    """Trapezoid clock that rises at each edge (midpoint) and falls half a period later."""
    wave = np.zeros_like(time)
    for edge in edges:
        up = np.clip((time - edge) / rise + 0.5, 0, 1)
        down = np.clip((time - edge - T_REF / 2) / rise + 0.5, 0, 1)
        wave += high * (up - down)
    return wave


# Tone amplitude
def test_tone_amplitude_with_harmonic_and_offset():
    print("tone of 2 mV beside a 5 mV second harmonic")
    time = uneven_grid(12 * T_REF, 20 * PS, 200 * PS, seed=3)
    wave = 0.9 + 2e-3 * np.sin(2 * math.pi * F_REF * time + 0.7) + 5e-3 * np.cos(4 * math.pi * F_REF * time)
    amplitude = tone_amplitude(time, wave, F_REF, 1.3 * T_REF, 8)
    assert amplitude == pytest.approx(2e-3, rel=1e-3)


def test_tone_amplitude_ignores_a_drift():
    time = uneven_grid(12 * T_REF, 20 * PS, 200 * PS, seed=4)
    wave = 0.9 + 1e6 * time + 0.5e-3 * np.sin(2 * math.pi * F_REF * time)
    assert tone_amplitude(time, wave, F_REF, 2 * T_REF, 8) == pytest.approx(0.5e-3, rel=2e-3)


def test_tone_amplitude_needs_the_window_inside_the_trace():
    time = uneven_grid(5 * T_REF, 20 * PS, 200 * PS, seed=5)
    wave = np.sin(2 * math.pi * F_REF * time)
    with pytest.raises(ValueError):
        tone_amplitude(time, wave, F_REF, T_REF, 8)
    with pytest.raises(ValueError):
        tone_amplitude(time, wave, F_REF, T_REF, 2.5)


# Charge a cycle
def test_charge_of_pulses_over_whole_cycles():
    print("150 ps of 200 uA against 120 ps of 210 uA")
    time = uneven_grid(10 * T_REF, 1 * PS, 40 * PS, seed=6)
    phase = np.mod(time, T_REF)
    up = np.where((phase > 1e-9) & (phase < 1e-9 + 150 * PS), 200e-6, 0.0)
    down = np.where((phase > 1e-9) & (phase < 1e-9 + 120 * PS), -210e-6, 0.0)
    charge = charge_per_cycle(time, up + down, 0.5 * T_REF, T_REF, 8)
    assert charge == pytest.approx(200e-6 * 150 * PS - 210e-6 * 120 * PS, rel=0.02)


def test_integral_of_a_ramp_on_an_uneven_grid():
    time = uneven_grid(1e-9, 1 * PS, 30 * PS, seed=7)
    assert integral(time, 2 * time, 0.1e-9, 0.9e-9) == pytest.approx(0.9e-9**2 - 0.1e-9**2, rel=1e-9)


@pytest.mark.parametrize("time, values", [
    ([0.0, 1e-9, 1e-9], [0.0, 1.0, 2.0]),
    ([0.0, 1e-9, 2e-9], [0.0, float("nan"), 2.0]),
    ([0.0, 1e-9], [0.0]),
    ([], []),
])
def test_garbled_traces_raise(time, values):
    with pytest.raises(ValueError):
        integral(time, values, 0.0, 1e-9)


# Edges and lags a cycle
def test_lags_of_a_late_feedback_are_positive():
    print("feedback 30, -12 and 5 ps after the reference in three cycles")
    time = uneven_grid(3.5 * T_REF, 1 * PS, 20 * PS, seed=8)
    reference = [2e-9 + cycle * T_REF for cycle in range(3)]
    feedback = [edge + lag for edge, lag in zip(reference, (30 * PS, -12 * PS, 5 * PS))]
    starts = [edge - T_REF / 4 for edge in reference]
    lags = cycle_lags(time, clock(time, feedback, 1.8), clock(time, reference, 1.8), 0.9, starts, T_REF)
    assert lags == pytest.approx([30 * PS, -12 * PS, 5 * PS], abs=0.05 * PS)


def test_a_cycle_without_its_edge_fails():
    time = uneven_grid(3.5 * T_REF, 1 * PS, 20 * PS, seed=9)
    edges = [2e-9, 2e-9 + 2 * T_REF]
    starts = [2e-9 + cycle * T_REF - T_REF / 4 for cycle in range(3)]
    with pytest.raises(ValueError):
        cycle_edges(time, clock(time, edges, 1.8), 0.9, starts, T_REF)


def test_a_cycle_with_two_edges_fails():
    time = uneven_grid(1.5 * T_REF, 1 * PS, 20 * PS, seed=10)
    wave = np.where(((time > 2e-9) & (time < 2.5e-9)) | ((time > 3e-9) & (time < 5e-9)), 1.8, 0.0)
    with pytest.raises(ValueError):
        cycle_edges(time, wave, 0.9, [1e-9], T_REF)


# Slope and null
def test_slope_of_a_line_is_its_current():
    print("charge falling at 207 uA through a null at -25 ps")

    def charge(lag):
        return -207 * UA * (lag + 25 * PS)

    lower, upper = (-30 * PS, charge(-30 * PS)), (-20 * PS, charge(-20 * PS))
    assert charge_slope(lower, upper) == pytest.approx(207 * UA, rel=1e-9)
    assert null_lag(lower, upper) == pytest.approx(-25 * PS, abs=1e-3 * PS)
    assert null_lag(upper, lower) == pytest.approx(-25 * PS, abs=1e-3 * PS)


def test_a_rising_charge_gives_a_negative_slope():
    assert charge_slope((-5 * PS, -1 * FC), (5 * PS, 1 * FC)) == pytest.approx(-200 * UA)


def test_slope_needs_ordered_distinct_lags():
    with pytest.raises(ValueError):
        charge_slope((5 * PS, 1 * FC), (-5 * PS, 3 * FC))
    with pytest.raises(ValueError):
        charge_slope((5 * PS, 1 * FC), (5 * PS, 3 * FC))


@pytest.mark.parametrize("point", [(1 * PS,), ("x", 1 * FC), (float("nan"), 1 * FC), None])
def test_garbled_points_raise(point):
    with pytest.raises(ValueError):
        charge_slope(point, (10 * PS, -1 * FC))
    with pytest.raises(ValueError):
        mean_point((0.0, 0.0), point)


def test_flat_points_have_no_null():
    with pytest.raises(ValueError):
        null_lag((0.0, 2 * FC), (10 * PS, 2 * FC))


def test_mean_of_two_points():
    assert mean_point((-5 * PS, 3 * FC), (-4 * PS, 2 * FC)) == pytest.approx((-4.5 * PS, 2.5 * FC))


# Worst picks
def test_gain_error_picks_the_worst_in_both_orders():
    print("slopes of 1.05, 0.88 and 1.10 times Icp")
    slopes = {"low_null": 1.05 * 200 * UA, "mid_minus60": 0.88 * 200 * UA, "high_plus60": 1.10 * 200 * UA}
    name, error = gain_error_pct(slopes, 200 * UA)
    assert (name, error) == ("mid_minus60", pytest.approx(12.0))
    name, error = gain_error_pct(dict(reversed(list(slopes.items()))), 200 * UA)
    assert (name, error) == ("mid_minus60", pytest.approx(12.0))


def test_gain_error_of_a_doubled_or_swapped_slope():
    assert gain_error_pct({"null": 400 * UA}, 200 * UA)[1] == pytest.approx(100.0)
    assert gain_error_pct({"null": -200 * UA}, 200 * UA)[1] == pytest.approx(200.0)


def test_gain_error_rejects_bad_input():
    with pytest.raises(ValueError):
        gain_error_pct({}, 200 * UA)
    with pytest.raises(ValueError):
        gain_error_pct({"null": float("nan")}, 200 * UA)
    with pytest.raises(ValueError):
        gain_error_pct({"null": 200 * UA}, 0.0)


def test_worst_spur_is_the_highest_in_both_orders():
    spurs = {"low": -56.5, "mid": -57.3, "high": -65.0}
    assert worst_spur(spurs) == ("low", -56.5)
    assert worst_spur(dict(reversed(list(spurs.items())))) == ("low", -56.5)
    assert worst_spur({"high": -40.0, "low": -56.5}) == ("high", -40.0)


def test_worst_spur_rejects_bad_input():
    with pytest.raises(ValueError):
        worst_spur({})
    with pytest.raises(ValueError):
        worst_spur({"low": float("nan")})


def test_worst_of_unequal_errors_in_both_orders():
    assert worst_magnitude({"low": 12.0, "mid": -30.0, "high": 25.0}) == ("mid", -30.0)
    assert worst_magnitude({"high": 25.0, "mid": -30.0, "low": 12.0}) == ("mid", -30.0)


def test_worst_of_nothing_or_nan_raises():
    with pytest.raises(ValueError):
        worst_magnitude({})
    with pytest.raises(ValueError):
        worst_magnitude({"low": float("nan"), "mid": 1.0})


def test_spur_of_a_known_ripple():
    # 2.5 mV at 100 MHz/V and 125 MHz gives a deviation of 0.25 MHz and beta/2 of 1e-3
    assert spur_dbc(100e6, 2.5e-3, F_REF) == pytest.approx(-60.0, abs=1e-9)
    assert spur_dbc(-100e6, 5e-3, F_REF) == pytest.approx(-60.0 + 20 * math.log10(2), abs=1e-9)
    with pytest.raises(ValueError):
        spur_dbc(100e6, 0.0, F_REF)
    with pytest.raises(ValueError):
        spur_dbc(100e6, float("nan"), F_REF)


# Slope ratio and its worst pick
def test_slope_ratio_of_known_slopes():
    assert slope_ratio(220 * UA, 200 * UA) == pytest.approx(1.10)
    assert slope_ratio(180 * UA, 200 * UA) == pytest.approx(0.90)


def test_slope_ratio_of_an_outer_slope_of_the_wrong_sign_is_negative():
    assert slope_ratio(200 * UA, -100 * UA) == pytest.approx(-2.0)


@pytest.mark.parametrize("null, outer", [
    (-200 * UA, 200 * UA), (0.0, 200 * UA), (200 * UA, 0.0), (float("nan"), 200 * UA), (200 * UA, float("inf")),
])
def test_slope_ratio_rejects_bad_slopes(null, outer):
    with pytest.raises(ValueError):
        slope_ratio(null, outer)


def test_farthest_from_one_in_both_orders():
    print("ratios of 0.88 and 1.10, then 1.05, 0.97 and 1.02")
    ratios = {"minus60": 0.88, "plus60": 1.10}
    assert farthest_from_one(ratios) == ("minus60", 0.88)
    assert farthest_from_one(dict(reversed(list(ratios.items())))) == ("minus60", 0.88)
    ratios = {"low": 1.05, "mid": 0.97, "high": 1.02}
    assert farthest_from_one(ratios) == ("low", 1.05)
    assert farthest_from_one(dict(reversed(list(ratios.items())))) == ("low", 1.05)


def test_farthest_from_one_rejects_bad_input():
    with pytest.raises(ValueError):
        farthest_from_one({})
    with pytest.raises(ValueError):
        farthest_from_one({"minus60": float("nan"), "plus60": 1.0})


# Synthetic characteristics through the bench's steps
ICP = 200 * UA
SPAN = 5 * PS
OUTER = 60 * PS
REACH = 1000 * PS


def characterise(charge):
    """Null from lags 0 and 20 ps, then slopes over 10 ps at the null and 60 ps either side."""
    null = find_null((0.0, charge(0.0)), (20 * PS, charge(20 * PS)), ICP, 0.1, REACH)
    slopes = {}
    for name, middle in (("minus60", null - OUTER), ("null", null), ("plus60", null + OUTER)):
        lower, upper = middle - SPAN, middle + SPAN
        slopes[name] = charge_slope((lower, charge(lower)), (upper, charge(upper)))
    ratios = {side: slope_ratio(slopes["null"], slopes[side]) for side in ("minus60", "plus60")}
    return null, slopes, ratios


def test_straight_characteristic_reads_one():
    print("charge falling at Icp through a null at -25 ps")
    null, slopes, ratios = characterise(lambda lag: -ICP * (lag + 25 * PS))
    assert null == pytest.approx(-25 * PS, abs=1e-3 * PS)
    assert ratios["minus60"] == pytest.approx(1.0, abs=1e-9)
    assert ratios["plus60"] == pytest.approx(1.0, abs=1e-9)
    assert gain_error_pct(slopes, ICP)[1] == pytest.approx(0.0, abs=1e-6)


def test_doubled_slope_at_the_null_leaves_the_band():
    print("twice Icp at a null of 10 ps, Icp beyond 40 ps")

    def charge(lag):
        offset = lag - 10 * PS
        return -ICP * offset - ICP * 15 * PS * math.tanh(offset / (15 * PS))

    null, slopes, ratios = characterise(charge)
    assert null == pytest.approx(10 * PS, abs=1e-3 * PS)
    assert farthest_from_one(ratios)[1] == pytest.approx(1.96, rel=0.02)
    assert not 0.85 <= farthest_from_one(ratios)[1] <= 1.15
    assert gain_error_pct(slopes, ICP)[1] == pytest.approx(96, abs=2)


def test_uniformly_doubled_slope_is_left_to_the_gain_error():
    null, slopes, ratios = characterise(lambda lag: -2 * ICP * lag)
    assert farthest_from_one(ratios)[1] == pytest.approx(1.0, abs=1e-9)
    assert gain_error_pct(slopes, ICP) == ("minus60", pytest.approx(100.0))


def test_weak_side_is_the_one_picked():
    print("slope 0.8 Icp beyond the null on the late side only, then on the early side only")

    def late_weak(lag):
        return -ICP * lag if lag < 30 * PS else -ICP * 30 * PS - 0.8 * ICP * (lag - 30 * PS)

    ratios = characterise(late_weak)[2]
    assert farthest_from_one(ratios) == ("plus60", pytest.approx(1.25))
    assert ratios["minus60"] == pytest.approx(1.0, abs=0.02)

    def early_weak(lag):
        return -ICP * lag if lag > -30 * PS else ICP * 30 * PS - 0.8 * ICP * (lag + 30 * PS)

    ratios = characterise(early_weak)[2]
    assert farthest_from_one(ratios) == ("minus60", pytest.approx(1.25))
    assert ratios["plus60"] == pytest.approx(1.0, abs=0.02)


def test_dead_pump_raises():
    print("equal charges at every lag, then a trickle of 1 nA of slope")
    with pytest.raises(ValueError, match="does not answer"):
        characterise(lambda lag: 3 * FC)
    with pytest.raises(ValueError, match="does not answer"):
        characterise(lambda lag: 3 * FC - 1e-9 * lag)


def test_swapped_detector_raises():
    with pytest.raises(ValueError, match="swapped"):
        characterise(lambda lag: ICP * (lag + 25 * PS))


def test_null_beyond_reach_raises():
    with pytest.raises(ValueError, match="reach"):
        characterise(lambda lag: -ICP * (lag - 1500 * PS))


def test_null_search_points_in_either_order():
    points = [(0.0, 5 * FC), (20 * PS, 1 * FC)]
    assert find_null(*points, ICP) == pytest.approx(25 * PS)
    assert find_null(*reversed(points), ICP) == pytest.approx(25 * PS)


@pytest.mark.parametrize("first, second, icp", [
    ((0.0, 5 * FC), (0.0, 1 * FC), ICP),
    ((0.0, 5 * FC), ("x", 1 * FC), ICP),
    ((0.0, 5 * FC), (20 * PS, 1 * FC), 0.0),
    ((0.0, 5 * FC), (20 * PS, float("nan")), ICP),
])
def test_null_search_rejects_bad_input(first, second, icp):
    with pytest.raises(ValueError):
        find_null(first, second, icp)


def test_gain_at_level_picks_the_nearest_code():
    from sawyer.pfdcp_measure import gain_at_level
    grid = np.linspace(0.0, 1.8, 361)
    # two falling lines 40 MHz apart with unequal slopes
    curves = np.array([4.05e9 - 100e6 * (grid - 0.9), 4.01e9 - 140e6 * (grid - 0.9)])
    code, slope = gain_at_level(grid, curves, 0.9, 4.0e9)
    assert code == 1 and slope == pytest.approx(-140e6, rel=1e-9)
    code, slope = gain_at_level(grid, curves[::-1], 0.9, 4.0e9)
    assert code == 0 and slope == pytest.approx(-140e6, rel=1e-9)
    # at a higher level the first line has fallen to 4.0 GHz and the second below it
    code, slope = gain_at_level(grid, curves, 1.4, 4.0e9)
    assert code == 0 and slope == pytest.approx(-100e6, rel=1e-9)


def test_gain_at_level_on_a_curved_line():
    from sawyer.pfdcp_measure import gain_at_level
    grid = np.linspace(0.0, 1.8, 361)
    curves = np.array([4.0e9 - 50e6 * (grid - 0.5) ** 2])
    assert gain_at_level(grid, curves, 0.7, 4.0e9)[1] == pytest.approx(-2 * 50e6 * 0.2, rel=1e-6)
    assert gain_at_level(grid, curves, 0.3, 4.0e9)[1] == pytest.approx(2 * 50e6 * 0.2, rel=1e-6)


def test_gain_at_level_rejects_bad_input():
    from sawyer.pfdcp_measure import gain_at_level
    grid = np.linspace(0.0, 1.8, 361)
    curves = np.array([4.0e9 - 100e6 * grid])
    with pytest.raises(ValueError):
        gain_at_level(grid, curves, 1.9, 4.0e9)
    with pytest.raises(ValueError):
        gain_at_level(grid, curves[:, :-1], 0.9, 4.0e9)
    with pytest.raises(ValueError):
        gain_at_level(grid[::-1], curves, 0.9, 4.0e9)
    with pytest.raises(ValueError):
        gain_at_level(grid, np.full_like(curves, np.nan), 0.9, 4.0e9)
