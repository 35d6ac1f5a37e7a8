"""Oscillator bench arithmetic"""

import numpy as np
import pytest

from sawyer.vco_measure import (
    codes_by_distance, frequency, least_overlap, lock_gain, lock_point, nearest_gain, slope_at, steepest, step_capacitance,
    value_at, worst_magnitude,
)


def sine(hertz, stop=3e-9, points_per_cycle=50, phase=0.3):
    time = np.arange(0, stop, 1 / (hertz * points_per_cycle))
    return time, 0.6 * np.sin(2 * np.pi * hertz * time + phase)


# frequency
def test_frequency_of_known_sine():
    time, values = sine(4.0e9)
    assert frequency(time, values, 0.5e-9, 2.9e-9) == pytest.approx(4.0e9, rel=1e-4)


def test_frequency_tells_double_from_single():
    time, values = sine(8.0e9)
    assert frequency(time, values, 0.5e-9, 2.9e-9) == pytest.approx(8.0e9, rel=1e-4)


def test_frequency_ignores_falling_edges():
    time, values = sine(4.0e9, phase=2.0)
    assert frequency(time, -values, 0.5e-9, 2.9e-9) == pytest.approx(4.0e9, rel=1e-4)


def test_frequency_needs_enough_cycles():
    time, values = sine(4.0e9)
    with pytest.raises(ValueError):
        frequency(time, values, 1.0e-9, 1.5e-9)
    with pytest.raises(ValueError):
        frequency(time, values, 2.0e-9, 1.0e-9)


def test_frequency_rejects_garbled_input():
    time, values = sine(4.0e9)
    values[100] = np.nan
    with pytest.raises(ValueError):
        frequency(time, values, 0.5e-9, 2.9e-9)
    with pytest.raises(ValueError):
        frequency(time[:-1], values, 0.5e-9, 2.9e-9)
    with pytest.raises(ValueError):
        frequency(time[::-1], values, 0.5e-9, 2.9e-9)


# overlap of neighbouring codes
def test_overlap_picks_least_in_either_order():
    later = [(4.0, 4.1), (3.95, 4.06), (3.9, 3.99)]
    assert least_overlap(later) == (pytest.approx(0.04), 1)
    earlier = [(4.0, 4.1), (3.95, 4.02), (3.9, 4.0)]
    assert least_overlap(earlier) == (pytest.approx(0.02), 0)
    assert least_overlap(later[::-1]) == (pytest.approx(0.04), 0)


def test_overlap_reports_gap_as_negative():
    assert least_overlap([(4.0, 4.1), (3.9, 3.97)])[0] == pytest.approx(-0.03)


def test_overlap_rejects_bad_ranges():
    with pytest.raises(ValueError):
        least_overlap([(4.0, 4.1)])
    with pytest.raises(ValueError):
        least_overlap([(4.1, 4.0), (3.9, 4.05)])
    with pytest.raises(ValueError):
        least_overlap([(4.0, np.nan), (3.9, 4.05)])


# gain profile
def test_steepest_finds_falling_step():
    volts = np.linspace(0.35, 1.39, 14)
    hertz = 4.0e9 - 30e6 * np.tanh((volts - 0.95) / 0.3)
    place, slope = steepest(volts, hertz)
    assert place == pytest.approx(0.95, abs=0.02)
    assert slope == pytest.approx(100e6, rel=0.05)


def test_steepest_moves_with_the_step():
    volts = np.linspace(0.35, 1.39, 14)
    low = steepest(volts, -np.tanh((volts - 0.7) / 0.3))[0]
    high = steepest(volts, -np.tanh((volts - 1.1) / 0.3))[0]
    assert low == pytest.approx(0.7, abs=0.03)
    assert high == pytest.approx(1.1, abs=0.03)


def test_slope_keeps_its_sign():
    volts = np.array([0.35, 0.6, 0.9, 1.2, 1.39])
    assert slope_at(volts, 4.0e9 - 120e6 * volts, 0.9) == pytest.approx(-120e6)
    assert slope_at(volts[::-1], (4.0e9 + 80e6 * volts)[::-1], 0.9) == pytest.approx(80e6)


def test_value_at_stays_inside():
    volts = np.array([0.35, 0.9, 1.39])
    assert value_at(volts, 2 * volts, 0.5) == pytest.approx(1.0)
    with pytest.raises(ValueError):
        value_at(volts, 2 * volts, 1.5)
    with pytest.raises(ValueError):
        steepest(volts, volts)


# control capacitance
def step_trace(capacitance, ripple=1e-3, drift=5e-6):
    hertz = 4.0e9
    time = np.arange(0, 6e-9, 1 / (hertz * 100))
    step_time, tau, step = 2.0e-9, 0.1e-9, 0.02
    rise = np.where(time > step_time, 1 - np.exp(-(time - step_time) / tau), 0.0)
    volts = 0.9 + step * rise
    current = capacitance * step / tau * np.where(time > step_time, np.exp(-(time - step_time) / tau), 0.0)
    current += ripple * np.sin(4 * np.pi * hertz * time + 0.4) + drift
    samples = np.arange(0.25e-9, 5.9e-9, 1 / hertz)
    return time, current, volts, samples, step_time


def test_step_capacitance_through_ripple():
    time, current, volts, samples, step_time = step_trace(0.15e-12)
    assert step_capacitance(time, current, volts, samples, step_time, 1e-9) == pytest.approx(0.15e-12, rel=0.02)
    time, current, volts, samples, step_time = step_trace(0.30e-12)
    assert step_capacitance(time, current, volts, samples, step_time, 1e-9) == pytest.approx(0.30e-12, rel=0.02)


def test_step_capacitance_sign():
    time, current, volts, samples, step_time = step_trace(0.15e-12)
    assert step_capacitance(time, -current, volts, samples, step_time, 1e-9) < 0


def test_step_capacitance_needs_samples_and_a_step():
    time, current, volts, samples, step_time = step_trace(0.15e-12)
    with pytest.raises(ValueError):
        step_capacitance(time, current, volts, samples[:2], step_time, 1e-9)
    with pytest.raises(ValueError):
        step_capacitance(time, current, np.full_like(volts, 0.9), samples, step_time, 1e-9)
    current[10] = np.inf
    with pytest.raises(ValueError):
        step_capacitance(time, current, volts, samples, step_time, 1e-9)


# stress
def test_worst_magnitude_in_either_order():
    traces = {"pair": np.array([0.2, -1.4, 1.1]), "switch": np.array([1.3, 0.1])}
    assert worst_magnitude(traces) == (pytest.approx(1.4), "pair")
    assert worst_magnitude(dict(reversed(list(traces.items())))) == (pytest.approx(1.4), "pair")
    traces["switch"] = np.array([1.5])
    assert worst_magnitude(traces) == (pytest.approx(1.5), "switch")


def test_worst_magnitude_rejects_empty():
    with pytest.raises(ValueError):
        worst_magnitude({})
    with pytest.raises(ValueError):
        worst_magnitude({"pair": np.array([])})
    with pytest.raises(ValueError):
        worst_magnitude({"pair": np.array([np.nan])})


# locking point
def test_codes_by_distance_in_either_order():
    assert codes_by_distance([4.10e9, 4.03e9, 3.98e9, 3.90e9], 4.0e9) == [2, 1, 0, 3]
    assert codes_by_distance([3.90e9, 3.98e9, 4.03e9, 4.10e9], 4.0e9) == [1, 2, 0, 3]
    assert codes_by_distance([4.01e9, 3.99e9], 4.0e9) == [0, 1]


def test_codes_by_distance_rejects_garbled():
    with pytest.raises(ValueError):
        codes_by_distance([], 4.0e9)
    with pytest.raises(ValueError):
        codes_by_distance([4.0e9, np.nan], 4.0e9)


def test_lock_gain_of_falling_curve_is_positive():
    volts = np.linspace(0.35, 1.39, 14)
    where, gain = lock_gain(volts, 4.05e9 - 100e6 * (volts - 0.4), 4.0e9, 0.9)
    assert where == pytest.approx(0.9)
    assert gain == pytest.approx(100e6)


def test_lock_gain_of_rising_curve_is_negative():
    volts = np.linspace(0.35, 1.39, 14)
    where, gain = lock_gain(volts[::-1], (3.97e9 + 60e6 * (volts - 0.35))[::-1], 4.0e9, 0.9)
    assert where == pytest.approx(0.85)
    assert gain == pytest.approx(-60e6)


def test_lock_point_nearest_middle_of_two_crossings():
    volts = np.linspace(0.35, 1.39, 14)
    hertz = 4.0e9 + 200e6 * (volts - 0.6) * (volts - 1.2)
    assert lock_point(volts, hertz, 4.0e9, 0.7) == pytest.approx(0.6, abs=0.01)
    assert lock_point(volts, hertz, 4.0e9, 1.1) == pytest.approx(1.2, abs=0.01)


def test_lock_point_out_of_reach_fails():
    volts = np.linspace(0.35, 1.39, 14)
    with pytest.raises(ValueError):
        lock_point(volts, 4.2e9 - 100e6 * volts, 4.0e9, 0.9)
    with pytest.raises(ValueError):
        lock_point(volts[:1], 4.0e9 - volts[:1], 4.0e9, 0.9)
    hertz = 4.05e9 - 100e6 * (volts - 0.4)
    hertz[3] = np.nan
    with pytest.raises(ValueError):
        lock_gain(volts, hertz, 4.0e9, 0.9)


def test_nearest_gain_where_the_target_is_out_of_reach():
    volts = np.linspace(0.35, 1.30, 12)
    rising = 3.95e9 + 20e6 * (volts - 0.35)
    where, gain = nearest_gain(volts, rising, 4.0e9)
    assert where == pytest.approx(1.30)
    assert gain == pytest.approx(-20e6, rel=1e-6)
    falling = 3.90e9 - 100e6 * (volts - 0.35)
    where, gain = nearest_gain(volts[::-1], falling[::-1], 4.0e9)
    assert where == pytest.approx(0.35)
    assert gain == pytest.approx(100e6, rel=1e-6)


def test_nearest_gain_rejects_garbled():
    with pytest.raises(ValueError):
        nearest_gain([0.5], [4.0e9], 4.0e9)
    with pytest.raises(ValueError):
        nearest_gain([0.4, 0.5], [4.0e9, np.nan], 4.0e9)
