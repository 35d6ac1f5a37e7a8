"""Output stage start tests"""

import numpy as np
import pytest

from sawyer.startup_measure import Unsettled, duty_settling, full_swing_edges, window_duties

VDD = 1.8
NS = 1e-9
PERIOD = 0.25 * NS


def clock(time, period, high_share, start=0.0):
    # Square clock with 10 ps edges, low before start
    phase = (time - start) % period
    rise = np.clip(phase / 10e-12, 0, 1)
    fall = np.clip((phase - high_share * period) / 10e-12, 0, 1)
    return np.where(time < start, 0.0, VDD * (rise - fall))


# full-swing edges
def test_full_swing_edges_skip_a_runt_and_time_each_edge():
    time = np.arange(0.0, 10 * NS, 1e-12)
    values = clock(time, 2 * NS, 0.5, start=4 * NS)
    values[(time > 1 * NS) & (time < 1.5 * NS)] = 1.2
    edges = full_swing_edges(time, values, VDD)
    assert [sign for _, sign in edges] == [1, -1, 1, -1, 1, -1]
    assert edges[0][0] == pytest.approx(4 * NS + 5e-12, abs=1e-12)
    assert edges[1][0] == pytest.approx(5 * NS + 5e-12, abs=1e-12)


def test_full_swing_edges_refuse_garbled_input():
    time = np.arange(0.0, 10 * NS, 1e-12)
    values = clock(time, 2 * NS, 0.5)
    with pytest.raises(ValueError):
        full_swing_edges(time, values[:-1], VDD)
    with pytest.raises(ValueError):
        full_swing_edges(time, values, -VDD)
    with pytest.raises(ValueError):
        full_swing_edges(time, values, VDD, share=0.5)


# window duties
def test_window_duties_follow_a_changing_duty():
    time = np.linspace(0.0, 60 * NS, 60001)
    values = np.where(time < 30 * NS, clock(time, PERIOD, 0.4), clock(time, PERIOD, 0.5))
    found = window_duties(time, values, 10 * NS, 10 * NS, PERIOD, vdd=VDD)
    assert [round(opens / NS) for opens, _, _ in found] == [10, 20, 30, 40, 50]
    duties = [duty for _, duty, _ in found]
    assert duties[0] == pytest.approx(40.0, abs=0.1)
    assert duties[3] == pytest.approx(50.0, abs=0.1)
    assert duties[4] == pytest.approx(50.0, abs=0.1)


def test_window_duties_report_a_window_with_a_wrong_cycle():
    time = np.linspace(0.0, 40 * NS, 40001)
    values = np.where(time < 20 * NS, clock(time, 2 * PERIOD, 0.5), clock(time, PERIOD, 0.5))
    found = window_duties(time, values, 0.0, 10 * NS, PERIOD, vdd=VDD)
    assert found[0][1] is None and found[1][1] is None and "cycle" in found[1][2]
    assert found[3][1] == pytest.approx(50.0, abs=0.1)


def test_window_duties_read_each_window_from_its_start():
    print("checking a clock that stops low from 24 to 38 ns, inside the second window")
    time = np.linspace(0.0, 60 * NS, 120001)
    values = np.where((time > 24 * NS) & (time < 38 * NS), 0.0, clock(time, PERIOD, 0.5))
    found = window_duties(time, values, 0.0, 20 * NS, PERIOD, vdd=VDD)
    assert found[0][1] == pytest.approx(50.0, abs=0.1)
    assert found[1][1] is None and "no full-swing edge for 14.125 ns from 23.880 ns" in found[1][2] and "stayed low" in found[1][2]
    assert found[2][1] == pytest.approx(50.0, abs=0.1)


def test_window_duties_refuse_a_half_swing_window():
    print("checking a clock that swings from 0.45 to 1.35 V after 20 ns")
    time = np.linspace(0.0, 40 * NS, 80001)
    full = clock(time, PERIOD, 0.5)
    values = np.where(time < 20 * NS, full, 0.45 + 0.5 * full)
    found = window_duties(time, values, 0.0, 20 * NS, PERIOD, vdd=VDD)
    assert found[0][1] == pytest.approx(50.0, abs=0.1)
    assert found[1][1] is None and "short of both thresholds" in found[1][2]


def test_window_duties_allow_the_first_window_its_latency():
    print("checking a clock that starts 0.8 ns after the event that opens the first window")
    time = np.linspace(0.0, 40 * NS, 80001)
    values = clock(time, PERIOD, 0.5, start=10.8 * NS)
    late = window_duties(time, values, 10 * NS, 10 * NS, PERIOD, vdd=VDD)
    assert late[0][1] is None and "no full-swing rise" in late[0][2]
    allowed = window_duties(time, values, 10 * NS, 10 * NS, PERIOD, vdd=VDD, latency=1 * NS)
    assert allowed[0][1] == pytest.approx(50.0, abs=0.1)


def test_window_duties_refuse_garbled_input():
    time = np.arange(0.0, 40 * NS, 1e-12)
    values = clock(time, PERIOD, 0.5)
    bad = values.copy()
    bad[100] = np.nan
    with pytest.raises(ValueError):
        window_duties(time, bad, 0.0, 10 * NS, PERIOD, vdd=VDD)
    with pytest.raises(ValueError):
        window_duties(time, values, 35 * NS, 10 * NS, PERIOD, vdd=VDD)
    with pytest.raises(ValueError):
        window_duties(time, values, 0.0, 10 * NS, 0.0, vdd=VDD)
    with pytest.raises(ValueError):
        window_duties(time, values, 0.0, 10 * NS, PERIOD, vdd=0.0)
    with pytest.raises(TypeError):
        window_duties(time, values, VDD / 2, 0.0, 10 * NS, PERIOD)


# duty settling
WIDTH = 20 * NS


def test_duty_settling_starts_at_the_first_window_in_the_band():
    assert duty_settling([44.0, 48.0, 49.8, 50.3, 50.1, 50.0], WIDTH, 0.5) == pytest.approx(2 * WIDTH)


def test_duty_settling_from_above_and_below_alike():
    above = [56.0, 52.0, 50.4, 50.1, 50.0, 50.0]
    below = [44.0, 48.0, 49.6, 49.9, 50.0, 50.0]
    assert duty_settling(above, WIDTH, 0.5) == duty_settling(below, WIDTH, 0.5) == pytest.approx(2 * WIDTH)


def test_duty_settling_reads_the_windows_in_time_order():
    duties = [44.0, 48.0, 50.0, 50.0, 50.0, 50.0]
    assert duty_settling(duties, WIDTH, 0.5) == pytest.approx(2 * WIDTH)
    with pytest.raises(Unsettled):
        duty_settling(duties[::-1], WIDTH, 0.5)


def test_duty_settling_counts_a_late_excursion_and_an_unread_window():
    assert duty_settling([50.0, 50.0, 51.0, 50.0, 50.0, 50.0], WIDTH, 0.5) == pytest.approx(3 * WIDTH)
    assert duty_settling([50.0, None, 50.0, 50.0, 50.0], WIDTH, 0.5) == pytest.approx(2 * WIDTH)
    assert duty_settling([50.0] * 5, WIDTH, 0.5) == 0.0


def test_duty_settling_refuses_a_short_stretch_or_an_unread_end():
    with pytest.raises(Unsettled):
        duty_settling([44.0, 46.0, 48.0, 49.8, 50.0], WIDTH, 0.5)
    with pytest.raises(Unsettled):
        duty_settling([50.0, 50.0, 50.0, None], WIDTH, 0.5)


def test_duty_settling_refuses_missing_or_garbled_input():
    for duties in ([], [50.0, float("nan"), 50.0], [50.0, "50.0", 50.0], [50.0, np.inf]):
        with pytest.raises(ValueError):
            duty_settling(duties, WIDTH, 0.5)
    with pytest.raises(ValueError):
        duty_settling([50.0] * 4, 0.0, 0.5)
    with pytest.raises(ValueError):
        duty_settling([50.0] * 4, WIDTH, -0.5)
    with pytest.raises(ValueError):
        duty_settling([50.0] * 4, WIDTH, 0.5, least_windows=0)
