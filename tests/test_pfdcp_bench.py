"""Detector and pump measurement tests"""

import math

import numpy as np
import pytest

from sawyer.pfdcp_measure import (
    charge_per_cycle, charge_slope, cycle_edges, cycle_lags, gain_error_pct, integral, mean_point, null_lag,
    spur_dbc, tone_amplitude, worst_magnitude, worst_spur,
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
