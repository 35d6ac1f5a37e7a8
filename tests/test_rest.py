"""Corrector rest search: drift and secant step"""

import numpy as np
import pytest

from sawyer.duty import MeasurementError, drift, secant_step


def ramp(slope, ripple=0.0, stop=24e-9):
    time = np.linspace(0, stop, 4801)
    return time, 0.9 + slope * time + ripple * np.sin(2 * np.pi * 4e9 * time)


def test_drift_of_a_ramp():
    time, value = ramp(2.5e5)
    assert drift(time, value, 12e-9, 24e-9) == pytest.approx(2.5e5, rel=1e-6)


def test_drift_sign_and_ripple():
    time, value = ramp(-4e4, ripple=2e-4)
    found = drift(time, value, 12e-9, 24e-9)
    assert found < 0
    assert found == pytest.approx(-4e4, rel=0.05)


def test_drift_uses_its_window_only():
    time = np.linspace(0, 24e-9, 4801)
    value = np.where(time < 12e-9, 0.9 + 1e6 * time, 0.912)
    assert abs(drift(time, value, 12e-9, 24e-9)) < 1.0


def test_drift_fails_on_bad_input():
    time, value = ramp(1e5)
    with pytest.raises(MeasurementError):
        drift(time, value, 12e-9, 30e-9)
    with pytest.raises(MeasurementError):
        drift(time[:-1], value, 12e-9, 24e-9)
    broken = value.copy()
    broken[100] = np.nan
    with pytest.raises(MeasurementError):
        drift(time, broken, 12e-9, 24e-9)
    with pytest.raises(MeasurementError):
        drift(time[:5], value[:5], 0, 1e-12)


def test_secant_finds_a_line_zero_in_both_orders():
    # drift = -40e6 * (level - 0.83): zero at 0.83 V
    line = lambda level: -40e6 * (level - 0.83)
    assert secant_step(0.9, line(0.9), 0.75, line(0.75), 0.1, 1.7) == pytest.approx(0.83)
    assert secant_step(0.75, line(0.75), 0.9, line(0.9), 0.1, 1.7) == pytest.approx(0.83)


def test_secant_stays_in_range():
    line = lambda level: 1e6 * (level - 2.5)
    assert secant_step(0.9, line(0.9), 1.05, line(1.05), 0.1, 1.7) == 1.7
    line = lambda level: 1e6 * (level + 1.0)
    assert secant_step(0.9, line(0.9), 1.05, line(1.05), 0.1, 1.7) == 0.1


def test_secant_fails_on_flat_or_garbled_input():
    with pytest.raises(MeasurementError):
        secant_step(0.9, 1e5, 1.05, 1e5, 0.1, 1.7)
    with pytest.raises(MeasurementError):
        secant_step(0.9, 1e5, 0.9, -1e5, 0.1, 1.7)
    with pytest.raises(MeasurementError):
        secant_step(0.9, float("nan"), 1.05, -1e5, 0.1, 1.7)
    with pytest.raises(MeasurementError):
        secant_step(0.9, 1e5, 1.05, -1e5, 1.7, 0.1)
