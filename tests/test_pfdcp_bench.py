"""Detector and pump measurement tests"""

import math

import numpy as np
import pytest

from sawyer.pfdcp_measure import (
    ZeroSearch, charge_per_cycle, find_zero, integral, spur_dbc, tone_amplitude, worst_magnitude,
)

F_REF = 125e6
T_REF = 1 / F_REF
PS = 1e-12
FC = 1e-15


def uneven_grid(stop, shortest, longest, seed):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(shortest, longest, int(stop / shortest) + 2)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time < stop]


# Tone amplitude
def test_tone_amplitude_with_harmonic_and_offset():
    time = uneven_grid(12 * T_REF, 20 * PS, 200 * PS, seed=3)
    wave = 0.9 + 2e-3 * np.sin(2 * math.pi * F_REF * time + 0.7) + 5e-3 * np.cos(4 * math.pi * F_REF * time)
    amplitude = tone_amplitude(time, wave, F_REF, 1.3 * T_REF, 8)
    assert amplitude == pytest.approx(2e-3, rel=1e-3)
    assert not amplitude == pytest.approx(4e-3, rel=0.1)
    assert not amplitude == pytest.approx(1e-3, rel=0.1)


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
    time = uneven_grid(10 * T_REF, 1 * PS, 40 * PS, seed=6)
    phase = np.mod(time, T_REF)
    up = np.where((phase > 1e-9) & (phase < 1e-9 + 150 * PS), 200e-6, 0.0)
    down = np.where((phase > 1e-9) & (phase < 1e-9 + 120 * PS), -210e-6, 0.0)
    charge = charge_per_cycle(time, up + down, 0.5 * T_REF, T_REF, 8)
    assert charge == pytest.approx(200e-6 * 150 * PS - 210e-6 * 120 * PS, rel=0.02)
    assert charge > 0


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


# Zero search
def test_zero_of_a_falling_line_lags():
    def charge(offset):
        return 4 * FC - 250e-6 * offset

    root = find_zero(charge, 0.0, -200e-6, 0.1 * PS, 6)
    assert root == pytest.approx(16 * PS, abs=0.1 * PS)


def test_zero_of_a_falling_line_leads():
    def charge(offset):
        return -3 * FC - 180e-6 * offset

    root = find_zero(charge, 0.0, -200e-6, 0.1 * PS, 6)
    assert root == pytest.approx(-3 * FC / 180e-6, abs=0.1 * PS)
    assert root < 0


def test_zero_of_a_curved_function_within_the_count():
    def charge(offset):
        return 2 * FC - 260e-6 * (offset - 45 * PS) + 19 * FC * math.exp(-offset / (12 * PS))

    root = find_zero(charge, 0.0, -300e-6, 0.3 * PS, 7)
    assert abs(charge(root)) < 0.3 * PS * 260e-6


def test_rising_function_fails():
    def charge(offset):
        return 4 * FC + 250e-6 * offset

    with pytest.raises(ValueError):
        find_zero(charge, 0.0, -200e-6, 0.1 * PS, 6)


def test_search_stops_at_its_count():
    def charge(offset):
        return 10 * FC - 1e-6 * math.atan(offset / PS) * 1e-9

    with pytest.raises(ValueError):
        find_zero(charge, 0.0, -200e-6, 1e-3 * PS, 4)


def test_search_rejects_a_rising_expected_slope():
    with pytest.raises(ValueError):
        ZeroSearch(0.0, 200e-6, 0.1 * PS, 6)


# Worst and spur
def test_worst_of_unequal_errors_in_both_orders():
    assert worst_magnitude({"low": 12.0, "mid": -30.0, "high": 25.0}) == ("mid", -30.0)
    assert worst_magnitude({"high": 25.0, "mid": -30.0, "low": 12.0}) == ("mid", -30.0)
    assert worst_magnitude({"low": -3.0, "high": 4.0}) == ("high", 4.0)
    assert worst_magnitude({"high": 4.0, "low": -3.0}) == ("high", 4.0)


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
