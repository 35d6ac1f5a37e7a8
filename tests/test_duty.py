"""Tests of the duty and runt measurements on waveforms with known answers."""

import math

import pytest

from sawyer.duty import MeasurementError, crossings, duty_cycle, runt_pulses

PERIOD = 1e-9
EDGE = 20e-12


def square(duty, period=PERIOD, cycles=12, delay=0.13e-9, step=2e-12, high=1.8):
    """Trapezoidal clock with the given high fraction at mid-rail."""
    time, value = [], []
    t = 0.0
    while t <= cycles * period + delay:
        phase = ((t - delay) % period) / period
        on = duty * period + EDGE / 2
        x = phase * period
        if x < EDGE:
            v = x / EDGE
        elif x < on - EDGE / 2:
            v = 1.0
        elif x < on + EDGE / 2:
            v = 1.0 - (x - (on - EDGE / 2)) / EDGE
        else:
            v = 0.0
        time.append(t)
        value.append(high * v)
        t += step
    return time, value


def test_thirty_percent_reads_thirty():
    time, value = square(0.30)
    assert duty_cycle(time, value, 0.9, 1e-9, 11e-9, PERIOD) == pytest.approx(30.0, abs=0.2)


def test_inverted_wave_reads_seventy():
    time, value = square(0.30)
    inverted = [1.8 - v for v in value]
    assert duty_cycle(time, inverted, 0.9, 1e-9, 11e-9, PERIOD) == pytest.approx(70.0, abs=0.2)


def test_unequal_duties_in_both_orders():
    for duty in (0.47, 0.53):
        time, value = square(duty)
        assert duty_cycle(time, value, 0.9, 1e-9, 11e-9, PERIOD) == pytest.approx(100 * duty, abs=0.2)


def test_half_the_period_fails():
    time, value = square(0.5, period=PERIOD / 2, cycles=24)
    with pytest.raises(MeasurementError):
        duty_cycle(time, value, 0.9, 1e-9, 11e-9, PERIOD)


def test_twice_the_period_fails():
    time, value = square(0.5, period=2 * PERIOD, cycles=6)
    with pytest.raises(MeasurementError):
        duty_cycle(time, value, 0.9, 1e-9, 11e-9, PERIOD)


def test_crossing_directions():
    time, value = square(0.3)
    found = crossings(time, value, 0.9)
    assert found[0][1] == 1 and found[1][1] == -1
    assert found[1][0] - found[0][0] == pytest.approx(0.3e-9, abs=1e-12)


def test_runt_is_counted():
    time, value = square(0.5, cycles=8)
    for i, t in enumerate(time):
        if 4.78e-9 <= t <= 4.86e-9:
            value[i] = 1.8
    assert runt_pulses(time, value, 0.9, 1e-9, 7e-9, 0.4 * PERIOD / 2) == 2


def test_clean_clock_has_no_runt():
    time, value = square(0.5, cycles=8)
    assert runt_pulses(time, value, 0.9, 1e-9, 7e-9, 0.4 * PERIOD / 2) == 0


def test_stuck_output_raises():
    time = [i * 1e-11 for i in range(1000)]
    value = [0.0] * 1000
    with pytest.raises(MeasurementError):
        runt_pulses(time, value, 0.9, 1e-9, 9e-9, 0.2e-9)
    with pytest.raises(MeasurementError):
        duty_cycle(time, value, 0.9, 1e-9, 9e-9, PERIOD)


def test_garbled_input_raises():
    time, value = square(0.5)
    with pytest.raises(MeasurementError):
        duty_cycle(time, value[:-1], 0.9, 1e-9, 11e-9, PERIOD)
    with pytest.raises(MeasurementError):
        duty_cycle(time[::-1], value, 0.9, 1e-9, 11e-9, PERIOD)
    garbled = list(value)
    garbled[100] = math.nan
    with pytest.raises(MeasurementError):
        duty_cycle(time, garbled, 0.9, 1e-9, 11e-9, PERIOD)
    with pytest.raises(MeasurementError):
        duty_cycle([], [], 0.9, 1e-9, 11e-9, PERIOD)


def test_window_beyond_waveform_raises():
    time, value = square(0.5, cycles=4)
    with pytest.raises(MeasurementError):
        duty_cycle(time, value, 0.9, 1e-9, 11e-9, PERIOD)
