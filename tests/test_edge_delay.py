"""Delay between two traces' edges on known signals"""

import numpy as np
import pytest

from sawyer.duty import MeasurementError, edge_delays
from tests.test_duty import HIGH, PERIOD, clock


def pulses(first_rise, high, cycles=8, period=3 * PERIOD / 4):
    """A trace high for `high` seconds once a period, from `first_rise`."""
    edges = []
    for k in range(cycles):
        edges += [(first_rise + k * period, 1), (first_rise + k * period + high, -1)]
    return edges


def pair(lead_edges, follow_edges, stop=7e-9):
    time, lead = clock(lead_edges, stop)
    _, follow = clock(follow_edges, stop)
    return time, lead, follow


def test_known_half_cycle_copy():
    # r3 high one 250 ps cycle in three, the copy the same 125 ps later
    time, lead, follow = pair(pulses(0.2e-9, 250e-12), pulses(0.325e-9, 250e-12))
    rising, falling = edge_delays(time, lead, follow, 0.1e-9, 5e-9, vdd=HIGH)
    assert rising == pytest.approx(125e-12, abs=2e-12)
    assert falling == pytest.approx(125e-12, abs=2e-12)


def test_unequal_rise_and_fall_delays_in_both_orders():
    # copy rises 100 ps and falls 150 ps after r3, so the copy is 300 ps wide
    time, lead, follow = pair(pulses(0.2e-9, 250e-12), pulses(0.3e-9, 300e-12))
    rising, falling = edge_delays(time, lead, follow, 0.1e-9, 5e-9, vdd=HIGH)
    assert rising == pytest.approx(100e-12, abs=2e-12)
    assert falling == pytest.approx(150e-12, abs=2e-12)
    time, lead, follow = pair(pulses(0.2e-9, 250e-12), pulses(0.35e-9, 200e-12))
    rising, falling = edge_delays(time, lead, follow, 0.1e-9, 5e-9, vdd=HIGH)
    assert rising == pytest.approx(150e-12, abs=2e-12)
    assert falling == pytest.approx(100e-12, abs=2e-12)


def test_swapped_traces_give_the_rest_of_the_period():
    # read the wrong way round, the delay is the period less 125 ps, not 125 ps
    time, lead, follow = pair(pulses(0.2e-9, 250e-12), pulses(0.325e-9, 250e-12))
    rising, _ = edge_delays(time, follow, lead, 0.3e-9, 5e-9, vdd=HIGH)
    assert rising == pytest.approx(750e-12 - 125e-12, abs=2e-12)


def test_follower_that_skips_a_cycle_fails():
    lead_edges = pulses(0.2e-9, 250e-12)
    follow_edges = [edge for edge in pulses(0.325e-9, 250e-12) if not 2.5e-9 < edge[0] < 2.8e-9]
    time, lead, follow = pair(lead_edges, follow_edges)
    with pytest.raises(MeasurementError):
        edge_delays(time, lead, follow, 0.1e-9, 5e-9, vdd=HIGH)


def test_flat_follower_fails():
    time, lead, _ = pair(pulses(0.2e-9, 250e-12), [])
    with pytest.raises(MeasurementError):
        edge_delays(time, lead, np.zeros_like(lead), 0.1e-9, 5e-9, vdd=HIGH)


def test_garbled_input_fails():
    time, lead, follow = pair(pulses(0.2e-9, 250e-12), pulses(0.325e-9, 250e-12))
    follow[100] = np.nan
    with pytest.raises(MeasurementError):
        edge_delays(time, lead, follow, 0.1e-9, 5e-9, vdd=HIGH)
    with pytest.raises(MeasurementError):
        edge_delays(time[:-5], lead, follow, 0.1e-9, 5e-9, vdd=HIGH)


def test_half_swing_follower_fails():
    time, lead, follow = pair(pulses(0.2e-9, 250e-12), pulses(0.325e-9, 250e-12))
    with pytest.raises(MeasurementError):
        edge_delays(time, lead, 0.45 + 0.5 * follow, 0.1e-9, 5e-9, vdd=HIGH)
