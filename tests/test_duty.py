"""Duty and runt measurements on known signals"""

import math

import numpy as np
import pytest

from sawyer import waves
from sawyer.duty import (
    MeasurementError, duty_cycle, full_swing_edges, partial_pulses, pulse_widths, runt_pulses, settled_duty,
    swing_extremes,
)
from sawyer.waves import read_wrdata

PERIOD = 1e-9
EDGE = 20e-12
HIGH = 1.8
LEVEL = 0.9


def clock(edges, stop, step=2e-12, start=0.0, edge=EDGE, wobble=0.0):
    """Trapezoid clock through a list of (time, +1 or -1) edges, each `edge` long and centred on its time.

    A `wobble` in volts adds a 10 ps cosine along every ramp, mirrored on falling edges, which
    crosses the mid level several times when it is steeper than the ramp.
    """
    time = np.arange(start, stop, step)
    value = np.zeros_like(time)
    level = 0.0
    for at, sign in edges:
        target = HIGH if sign > 0 else 0.0
        offset = time - at
        shape = np.clip(offset / edge + 0.5, 0.0, 1.0)
        shape = shape + wobble / HIGH * np.cos(2 * np.pi * offset / 10e-12) * (np.abs(offset) < edge / 2)
        value = np.where(offset >= -edge / 2, level + (target - level) * shape, value)
        level = target
    return time, value


def square(duty, period=PERIOD, cycles=12, delay=0.13e-9, step=2e-12, edge=EDGE, wobble=0.0):
    """Clock with a known high share, its first rise at `delay`."""
    edges = []
    for k in range(cycles):
        edges += [(delay + k * period, 1), (delay + (k + duty) * period, -1)]
    return clock(edges, cycles * period + delay, step, edge=edge, wobble=wobble)


# duty on clean clocks
def test_thirty_percent_reads_thirty():
    print("checking a 30% clock")
    time, value = square(0.30)
    assert duty_cycle(time, value, 1e-9, 11e-9, PERIOD, vdd=HIGH) == pytest.approx(30.0, abs=0.1)


def test_inverted_clock_reads_seventy():
    print("checking the same clock inverted, which must not read 30%")
    time, value = square(0.30)
    assert duty_cycle(time, HIGH - value, 1e-9, 11e-9, PERIOD, vdd=HIGH) == pytest.approx(70.0, abs=0.1)


def test_unequal_high_and_low_in_both_orders():
    print("checking 47% and 53% clocks")
    for duty in (0.47, 0.53):
        time, value = square(duty)
        assert duty_cycle(time, value, 1e-9, 11e-9, PERIOD, vdd=HIGH) == pytest.approx(100 * duty, abs=0.1)


def test_uneven_time_grid():
    print("checking a 48% clock on an uneven grid")
    time, value = square(0.48, step=1e-12)
    keep = np.sort(np.random.default_rng(7).choice(time.size, time.size // 3, replace=False))
    assert duty_cycle(time[keep], value[keep], 1e-9, 11e-9, PERIOD, vdd=HIGH) == pytest.approx(48.0, abs=0.2)


def test_factor_of_two_in_period_fails():
    print("checking that half and twice the period raise")
    time, value = square(0.5, period=PERIOD / 2, cycles=24)
    with pytest.raises(MeasurementError):
        duty_cycle(time, value, 1e-9, 11e-9, PERIOD, vdd=HIGH)
    time, value = square(0.5, period=2 * PERIOD, cycles=6)
    with pytest.raises(MeasurementError):
        duty_cycle(time, value, 1e-9, 11e-9, PERIOD, vdd=HIGH)


def test_swapped_edges_fail():
    print("checking that a cycle with its fall before its rise raises")
    edges = []
    for k in range(12):
        edges += [(0.13e-9 + k * PERIOD, 1), (0.13e-9 + (k + 0.3) * PERIOD, -1)]
    edges[10], edges[11] = (edges[11][0], 1), (edges[10][0], -1)
    edges[12] = (edges[12][0] + 0.4e-9, 1)
    time, value = clock(edges, 12.2e-9)
    with pytest.raises(MeasurementError):
        duty_cycle(time, value, 1e-9, 11e-9, PERIOD, vdd=HIGH)


# ringing at mid supply
def test_ringing_at_the_crossing_does_not_change_the_duty():
    print("checking 200 ps edges with 50 mV of ringing at every crossing of mid supply")
    time, value = square(0.30, edge=200e-12, step=1e-12)
    clean = duty_cycle(time, value, 1e-9, 11e-9, PERIOD, vdd=HIGH)
    assert clean == pytest.approx(30.0, abs=0.1)
    time, rung = square(0.30, edge=200e-12, wobble=0.05, step=1e-12)
    assert len(waves.crossings(time, rung, LEVEL, "rise")) > 12
    assert duty_cycle(time, rung, 1e-9, 11e-9, PERIOD, vdd=HIGH) == pytest.approx(clean, abs=0.05)


def test_ringing_gives_one_edge_each_way():
    print("checking that a rung edge is reported once, within 10 ps of its centre")
    time, rung = square(0.5, cycles=2, edge=200e-12, wobble=0.05, step=1e-12)
    found = full_swing_edges(time, rung, HIGH)
    assert [sign for _, sign in found] == [1, -1, 1, -1]
    assert found[0][0] == pytest.approx(0.13e-9, abs=10e-12)


def test_ringing_is_not_a_runt():
    print("checking that ringing at mid supply counts no runt")
    time, rung = square(0.5, cycles=8, edge=200e-12, wobble=0.05, step=1e-12)
    assert runt_pulses(time, rung, 1e-9, 7e-9, 0.4 * PERIOD / 2, vdd=HIGH) == 0


# full swing
def test_known_duty_reads_within_a_tenth_of_a_point():
    print("checking a full-swing 43.0% clock read from the window's start")
    time, value = square(0.43, cycles=14)
    duty, opened = settled_duty(time, value, 1e-9, 13e-9, PERIOD, vdd=HIGH)
    assert duty == pytest.approx(43.0, abs=0.1)
    assert opened == pytest.approx(1.13e-9, abs=2e-12)


def test_half_swing_clock_fails():
    print("checking that a clock from 0.45 to 1.35 V is no duty, whatever its shape")
    time, value = square(0.5)
    half = 0.45 + 0.5 * value
    with pytest.raises(MeasurementError, match="short of both thresholds"):
        duty_cycle(time, half, 1e-9, 11e-9, PERIOD, vdd=HIGH)
    assert full_swing_edges(time, half, HIGH) == []


def test_thresholds_follow_the_supply_not_the_swing():
    print("checking that a 0.25 to 1.8 V clock fails at 1.8 V and reads at 1.71 V against its own 10%")
    time, value = square(0.5, cycles=12)
    lifted = 0.25 + value * (HIGH - 0.25) / HIGH
    with pytest.raises(MeasurementError, match="never fell below 0.18 V"):
        duty_cycle(time, lifted, 1e-9, 11e-9, PERIOD, vdd=HIGH)
    short = value * 1.55 / HIGH
    with pytest.raises(MeasurementError, match="never rose past 1.62 V"):
        duty_cycle(time, short, 1e-9, 11e-9, PERIOD, vdd=HIGH)
    assert duty_cycle(time, short, 1e-9, 11e-9, PERIOD, vdd=1.7) == pytest.approx(50.0, abs=0.2)


def test_missing_cycles_inside_the_window_fail():
    print("checking a clock with three cycles missing in the middle of its window")
    edges = []
    for k in range(14):
        if 5 <= k < 8:
            continue
        edges += [(0.13e-9 + k * PERIOD, 1), (0.13e-9 + (k + 0.5) * PERIOD, -1)]
    time, value = clock(edges, 14.2e-9)
    with pytest.raises(MeasurementError, match="stopped: no full-swing edge for 3.500 ns from 4.630 ns, where the output stayed low"):
        duty_cycle(time, value, 1e-9, 13e-9, PERIOD, vdd=HIGH)


def test_clock_that_stops_high_fails():
    print("checking a clock that rises at 7.13 ns and stays high to the end of the window")
    edges = []
    for k in range(7):
        edges += [(0.13e-9 + k * PERIOD, 1), (0.13e-9 + (k + 0.5) * PERIOD, -1)]
    edges.append((7.13e-9, 1))
    time, value = clock(edges, 12.2e-9)
    with pytest.raises(MeasurementError, match="stayed high"):
        settled_duty(time, value, 1e-9, 11e-9, PERIOD, vdd=HIGH, least_cycles=2)


def test_clock_that_starts_late_fails_unless_allowed():
    print("checking a window whose first rise comes 2.3 ns after its start")
    edges = []
    for k in range(12):
        edges += [(3.3e-9 + k * PERIOD, 1), (3.3e-9 + (k + 0.5) * PERIOD, -1)]
    time, value = clock(edges, 15.4e-9)
    with pytest.raises(MeasurementError, match="no full-swing rise from 1.000 to 3.300 ns, where the output stayed low"):
        settled_duty(time, value, 1e-9, 15e-9, PERIOD, vdd=HIGH)
    duty, opened = settled_duty(time, value, 1e-9, 15e-9, PERIOD, vdd=HIGH, latency=1.5e-9)
    assert duty == pytest.approx(50.0, abs=0.1)
    assert opened == pytest.approx(3.3e-9, abs=2e-12)


# settled window
def test_short_first_cycle_is_read_and_fails():
    print("checking a divide-by-2 start with a 469 ps first cycle, which is read, not skipped")
    period = 0.5e-9
    start = 2.0e-9
    edges = [(start + 0.1e-9, 1), (start + 0.3e-9, -1), (start + 0.569e-9, 1), (start + 0.819e-9, -1)]
    first = start + 1.069e-9
    for k in range(12):
        edges += [(first + k * period, 1), (first + (k + 0.48) * period, -1)]
    time, value = clock(edges, first + 12.2 * period)
    stop = first + 12.1 * period
    with pytest.raises(MeasurementError, match="cycle of 4.69e-10 s"):
        settled_duty(time, value, start, stop, period, vdd=HIGH)
    duty, opened = settled_duty(time, value, first - 0.1e-9, stop, period, vdd=HIGH)
    assert duty == pytest.approx(48.0, abs=0.1)
    assert opened == pytest.approx(first, abs=1e-12)


def test_settled_duty_fails_with_too_few_cycles():
    print("checking that a mode with too few cycles left raises and says so")
    time, value = square(0.5, cycles=9)
    with pytest.raises(MeasurementError, match="7 whole cycles .* need 8"):
        settled_duty(time, value, 0.0, 7.2e-9, PERIOD, vdd=HIGH)
    assert settled_duty(time, value, 0.0, 7.2e-9, PERIOD, vdd=HIGH, least_cycles=6)[0] == pytest.approx(50.0, abs=0.1)


def test_settled_duty_fails_without_output():
    print("checking a stuck output")
    time = np.arange(0, 10e-9, 10e-12)
    with pytest.raises(MeasurementError, match="stayed low"):
        settled_duty(time, np.zeros_like(time), 1e-9, 9e-9, PERIOD, vdd=HIGH)


# runt pulses
def test_runt_is_counted():
    print("checking a 60 ps high glitch in a low phase")
    time, value = square(0.5, cycles=8)
    value = np.where((time >= 4.78e-9) & (time <= 4.86e-9), HIGH, value)
    assert runt_pulses(time, value, 1e-9, 7e-9, 0.4 * PERIOD / 2, vdd=HIGH) == 2
    widths = pulse_widths(time, value, 1e-9, 7e-9, vdd=HIGH)
    assert sorted(w for w, _ in widths)[0] == pytest.approx(0.08e-9, abs=5e-12)


def test_short_swing_glitch_is_a_runt():
    print("checking a 300 ps glitch to 1.2 V in a low phase and a dip to 0.6 V in a high phase")
    time, value = square(0.5, cycles=8)
    value = np.where((time >= 4.68e-9) & (time <= 4.98e-9), 1.2, value)
    value = np.where((time >= 5.28e-9) & (time <= 5.38e-9), 0.6, value)
    assert [(sign, round(extreme, 2)) for _, sign, extreme in partial_pulses(time, value, 1e-9, 7e-9, vdd=HIGH)] \
        == [(1, 1.2), (-1, 0.6)]
    assert runt_pulses(time, value, 1e-9, 7e-9, 0.4 * PERIOD / 2, vdd=HIGH) == 2


def test_clean_clock_has_no_runt():
    time, value = square(0.5, cycles=8)
    assert runt_pulses(time, value, 1e-9, 7e-9, 0.4 * PERIOD / 2, vdd=HIGH) == 0
    assert partial_pulses(time, value, 1e-9, 7e-9, vdd=HIGH) == []


# inputs that must fail
def test_stuck_output_raises():
    time = np.arange(1000) * 1e-11
    value = np.zeros(1000)
    with pytest.raises(MeasurementError):
        runt_pulses(time, value, 1e-9, 9e-9, 0.2e-9, vdd=HIGH)
    with pytest.raises(MeasurementError):
        duty_cycle(time, value, 1e-9, 9e-9, PERIOD, vdd=HIGH)


def test_half_swing_clock_has_no_whole_pulse():
    time, value = square(0.5, cycles=8)
    with pytest.raises(MeasurementError, match="short of both thresholds"):
        runt_pulses(time, 0.45 + 0.5 * value, 1e-9, 7e-9, 0.2e-9, vdd=HIGH)


def test_garbled_input_raises():
    print("checking unequal lengths, reversed time, a NaN, an empty trace and a bad supply")
    time, value = square(0.5)
    with pytest.raises(MeasurementError):
        duty_cycle(time, value[:-1], 1e-9, 11e-9, PERIOD, vdd=HIGH)
    with pytest.raises(MeasurementError):
        duty_cycle(time[::-1], value, 1e-9, 11e-9, PERIOD, vdd=HIGH)
    garbled = value.copy()
    garbled[100] = math.nan
    with pytest.raises(MeasurementError):
        duty_cycle(time, garbled, 1e-9, 11e-9, PERIOD, vdd=HIGH)
    with pytest.raises(MeasurementError):
        duty_cycle([], [], 1e-9, 11e-9, PERIOD, vdd=HIGH)
    for supply in (0.0, -HIGH, math.nan, "1.8"):
        with pytest.raises(MeasurementError):
            duty_cycle(time, value, 1e-9, 11e-9, PERIOD, vdd=supply)
    with pytest.raises(TypeError):
        duty_cycle(time, value, LEVEL, 1e-9, 11e-9, PERIOD)


def test_window_beyond_waveform_raises():
    time, value = square(0.5, cycles=4)
    with pytest.raises(MeasurementError):
        duty_cycle(time, value, 1e-9, 11e-9, PERIOD, vdd=HIGH)
    with pytest.raises(MeasurementError):
        settled_duty(time, value, 1e-9, 11e-9, PERIOD, vdd=HIGH, least_cycles=1)


def test_missing_and_garbled_files_raise(tmp_path):
    print("checking a missing file, a file without wr_singlescale and a truncated row")
    with pytest.raises(ValueError):
        read_wrdata(tmp_path / "absent.txt")
    doubled = tmp_path / "doubled.txt"
    doubled.write_text("time v(y) time v(ck)\n0 0 0 0\n1e-12 0.1 1e-12 0.2\n")
    with pytest.raises(ValueError):
        read_wrdata(doubled)
    cut = tmp_path / "cut.txt"
    cut.write_text("time v(y) v(tp)\n0 0 0.5\n1e-12 0.1\n")
    with pytest.raises(ValueError):
        read_wrdata(cut)


# swing extremes
def test_swing_extremes_of_a_sine():
    print("checking a 1.0 V sine on 0.9 V: highs 1.4 V, lows 0.4 V")
    time = np.linspace(0, 10e-9, 20001)
    value = 0.9 + 0.5 * np.sin(2 * np.pi * time / 250e-12)
    high, low = swing_extremes(time, value, 1e-9, 9e-9, 250e-12)
    assert high == pytest.approx(1.4, abs=1e-3) and low == pytest.approx(0.4, abs=1e-3)


def test_swing_extremes_take_the_weakest_cycle_in_either_order():
    print("checking one cycle that peaks at 1.2 V and another that bottoms at 0.3 V, in both orders")
    time = np.linspace(0, 2e-9, 8001)
    base = 0.9 + 0.9 * np.sin(2 * np.pi * time / 250e-12)
    for short_high, short_low in ((1, 5), (5, 1)):
        value = base.copy()
        cycle = (time // 250e-12).astype(int)
        value[(cycle == short_high) & (value > 1.2)] = 1.2
        value[(cycle == short_low) & (value < 0.3)] = 0.3
        high, low = swing_extremes(time, value, 0.0, 2e-9, 250e-12)
        assert high == pytest.approx(1.2, abs=1e-3) and low == pytest.approx(0.3, abs=1e-3)


def test_swing_extremes_refuse_a_short_or_garbled_window():
    time = np.linspace(0, 1e-9, 1001)
    value = np.sin(2 * np.pi * time / 250e-12)
    with pytest.raises(MeasurementError):
        swing_extremes(time, value, 0.0, 0.4e-9, 250e-12)
    with pytest.raises(MeasurementError):
        swing_extremes(time, value, 0.0, 2e-9, 250e-12)
    with pytest.raises(MeasurementError):
        swing_extremes(time, value[:-3], 0.0, 1e-9, 250e-12)
    garbled = value.copy()
    garbled[10] = np.nan
    with pytest.raises(MeasurementError):
        swing_extremes(time, garbled, 0.0, 1e-9, 250e-12)
