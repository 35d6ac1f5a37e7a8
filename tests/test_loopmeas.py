"""Loop measurement tests"""

import numpy as np
import pytest

from sawyer.loopmeas import (
    correction_sign, cycle_mean, correction_slope, count_errors, cycle_counts, edge_frequency, edge_offsets_ps, frequency_error_ppm, lock_error_ps,
    full_swing_counts, full_swing_rises, midway_boundaries, power_mw, settled_offset_ps, settling_drift_ps,
)
from sawyer.waves import crossings, read_wrdata

F_REF = 125e6
T_REF = 1 / F_REF
VDD = 1.8
PS = 1e-12


def uneven_grid(t_stop, shortest, longest, seed):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(shortest, longest, int(t_stop / shortest) + 2)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time < t_stop]


def clock(time, first_rise, period, ramp):
    # Build a trapezoid clock from its corners
    corners, levels = [], []
    for start in np.arange(first_rise - period, time[-1] + period, period):
        corners += [start, start + ramp, start + period / 2, start + period / 2 + ramp]
        levels += [0.0, VDD, VDD, 0.0]
    return np.interp(time, corners, levels)


def write_wrdata(path, names, columns):
    # Write the single-scale form as ngspice prints it
    lines = [" " + "".join(f"{name:<16}" for name in names)]
    for row in zip(*columns):
        lines.append("".join(f"{value: .8e} " for value in row))
    path.write_text("\n".join(lines) + "\n")


def reference_and_feedback(count, lag):
    ref = 3.1 * PS + T_REF * np.arange(count)
    return ref, ref + lag


# Reading ngspice output
def test_read_wrdata_round_trip(tmp_path):
    time = uneven_grid(1e-9, 2 * PS, 5 * PS, seed=1)
    ref = 0.9 + 0.9 * np.sin(2 * np.pi * 4e9 * time)
    current = -0.02 + 1e-3 * np.cos(2 * np.pi * 4e9 * time)
    path = tmp_path / "loop.txt"
    write_wrdata(path, ["time", "v(ref)", "i(vdd)"], [time, ref, current])
    data = read_wrdata(path)
    assert list(data) == ["time", "v(ref)", "i(vdd)"]
    assert np.allclose(data["time"], time, rtol=1e-8, atol=0)
    assert np.allclose(data["i(vdd)"], current, rtol=1e-8, atol=0)


GOOD_HEADER = " time            v(ref)          v(fb)\n"
BAD_FILES = {
    "empty": "",
    "blank": "\n  \n",
    "header only": GOOD_HEADER,
    "no header": " 0.0e+00  0.0e+00  0.0e+00\n 1.0e-12  1.0e-01  2.0e-01\n",
    "time per vector": " time  v(ref)  time  v(fb)\n 0 0 0 0\n 1e-12 0.1 1e-12 0.2\n",
    "repeated name": " time  v(ref)  v(ref)\n 0 0 0\n 1e-12 0.1 0.2\n",
    "short row": GOOD_HEADER + " 0 0 0\n 1e-12 0.1\n",
    "long row": GOOD_HEADER + " 0 0 0\n 1e-12 0.1 0.2 0.3\n",
    "garbled number": GOOD_HEADER + " 0 0 0\n 1e-12 0.1 2.0e-\n",
    "word": GOOD_HEADER + " 0 0 0\n 1e-12 0.1 volts\n",
    "not a number": GOOD_HEADER + " 0 0 0\n 1e-12 nan 0.2\n",
    "time goes back": GOOD_HEADER + " 0 0 0\n 2e-12 0.1 0.2\n 1e-12 0.1 0.2\n",
    "time repeats": GOOD_HEADER + " 0 0 0\n 1e-12 0.1 0.2\n 1e-12 0.1 0.2\n",
    "blank inside": GOOD_HEADER + " 0 0 0\n\n 1e-12 0.1 0.2\n",
}
MESSAGES = {"short row": "fields", "long row": "fields", "time goes back": "line 4", "time repeats": "line 4"}


@pytest.mark.parametrize("case", BAD_FILES)
def test_read_wrdata_rejects(tmp_path, case):
    path = tmp_path / "bad.txt"
    path.write_text(BAD_FILES[case])
    with pytest.raises(ValueError, match=MESSAGES.get(case)):
        read_wrdata(path)


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        read_wrdata(tmp_path / "absent.txt")


# Edge times
def test_ramp_crossing_on_5ps_grid():
    time = uneven_grid(200 * PS, 4 * PS, 5 * PS, seed=2)
    cross = 101.2345 * PS
    values = VDD / 2 + 1e10 * (time - cross)
    rises = crossings(time, values, VDD / 2, "rise")
    assert rises.size == 1
    assert abs(rises[0] - cross) < 0.1 * PS
    assert crossings(time, values, VDD / 2, "fall").size == 0


def test_clock_edges_not_swapped():
    time = uneven_grid(40e-9, 2 * PS, 5 * PS, seed=3)
    first_rise = 1.2345e-9
    ramp = 20 * PS
    values = clock(time, first_rise, T_REF, ramp)
    rises = crossings(time, values, VDD / 2, "rise")
    falls = crossings(time, values, VDD / 2, "fall")
    rise_expected = first_rise + ramp / 2 + T_REF * np.arange(rises.size)
    assert rises.size == 5 and falls.size == 5
    assert np.max(np.abs(rises - rise_expected)) < 0.1 * PS
    assert np.max(np.abs(falls - (rise_expected + T_REF / 2))) < 0.1 * PS


def test_sine_crossings():
    frequency = 4e9
    delay = 17.5 * PS
    time = uneven_grid(2e-9, 2 * PS, 5 * PS, seed=4)
    values = VDD / 2 + 0.9 * np.sin(2 * np.pi * frequency * (time - delay))
    rises = crossings(time, values, VDD / 2, "rise")
    falls = crossings(time, values, VDD / 2, "fall")
    expected = delay + np.arange(rises.size) / frequency
    assert rises.size == 8
    assert np.max(np.abs(rises - expected)) < 0.1 * PS
    assert np.max(np.abs(falls - expected[: falls.size] - 0.5 / frequency)) < 0.1 * PS


def test_hysteresis_counts_ringing_once():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([0.0, 1.0, 0.8, 1.8, 1.8])
    assert np.allclose(crossings(time, values, 0.9, "rise"), [0.9, 2.1], rtol=0, atol=1e-9)
    assert np.allclose(crossings(time, values, 0.9, "fall"), [1.5], rtol=0, atol=1e-9)
    assert np.allclose(crossings(time, values, 0.9, "rise", hysteresis=0.15), [2.1], rtol=0, atol=1e-9)
    assert crossings(time, values, 0.9, "fall", hysteresis=0.15).size == 0
    assert np.allclose(crossings(time, VDD - values, 0.9, "fall", hysteresis=0.15), [2.1], rtol=0, atol=1e-9)


@pytest.mark.parametrize(
    "call",
    [
        lambda: crossings([0, 1], [0, 1], 0.5, "rising"),
        lambda: crossings([0, 1, 1], [0, 1, 0], 0.5, "rise"),
        lambda: crossings([0, 1], [0, 1, 0], 0.5, "rise"),
        lambda: crossings([0, 1], [0, np.nan], 0.5, "rise"),
        lambda: crossings([0, 1], [0, 1], 0.5, "rise", hysteresis=-0.1),
    ],
)
def test_crossings_rejects(call):
    with pytest.raises(ValueError):
        call()


# Lock error and signed offsets
def test_lag_of_37ps():
    ref, fb = reference_and_feedback(40, 37 * PS)
    assert np.allclose(edge_offsets_ps(ref, fb), 37.0)
    assert lock_error_ps(ref, fb) == pytest.approx(37.0, abs=1e-6)


def test_outlier_inside_window_counts():
    ref, fb = reference_and_feedback(40, 37 * PS)
    fb[30] += 43 * PS
    assert lock_error_ps(ref, fb) == pytest.approx(80.0, abs=1e-6)


def test_outlier_before_window_ignored():
    ref, fb = reference_and_feedback(40, 37 * PS)
    fb[20] += 43 * PS
    assert lock_error_ps(ref, fb) == pytest.approx(37.0, abs=1e-6)


def test_swapped_trains_flip_sign():
    ref, fb = reference_and_feedback(40, 37 * PS)
    assert np.allclose(edge_offsets_ps(fb, ref), -37.0)
    assert lock_error_ps(fb, ref) == pytest.approx(37.0, abs=1e-6)


@pytest.mark.parametrize(
    "early, late",
    [(80, -60), (-60, 80), (-80, 60), (60, -80)],
)
def test_lock_error_picks_largest_magnitude(early, late):
    ref, fb = reference_and_feedback(40, 37 * PS)
    fb[28] = ref[28] + early * PS
    fb[33] = ref[33] + late * PS
    offsets = edge_offsets_ps(ref, fb)
    assert offsets[28 - 24] == pytest.approx(early, abs=1e-6)
    assert offsets[33 - 24] == pytest.approx(late, abs=1e-6)
    assert lock_error_ps(ref, fb) == pytest.approx(80.0, abs=1e-6)


def test_lock_error_from_waveforms():
    time = uneven_grid(20 * T_REF, 2 * PS, 5 * PS, seed=5)
    ref = crossings(time, clock(time, 1e-9, T_REF, 50 * PS), VDD / 2, "rise")
    fb = crossings(time, clock(time, 1e-9 + 37 * PS, T_REF, 30 * PS), VDD / 2, "rise")
    assert np.allclose(edge_offsets_ps(ref, fb), 37.0 - 10.0, atol=0.1)


def test_lock_error_rejects_missing_feedback_edge():
    ref, fb = reference_and_feedback(40, 37 * PS)
    with pytest.raises(ValueError, match="half a period"):
        lock_error_ps(ref, np.delete(fb, 35))


def test_lock_error_rejects_feedback_ending_early():
    ref, fb = reference_and_feedback(40, 37 * PS)
    with pytest.raises(ValueError, match="half a period"):
        lock_error_ps(ref, fb[:-1])


def test_lock_error_rejects_too_few_edges():
    ref, fb = reference_and_feedback(15, 37 * PS)
    with pytest.raises(ValueError, match="15 reference edges"):
        lock_error_ps(ref, fb)
    with pytest.raises(ValueError):
        lock_error_ps(ref, [])
    with pytest.raises(ValueError):
        lock_error_ps(ref[::-1], fb[::-1], last=8)


# Settling drift between the last two windows
def test_drift_of_a_settling_offset():
    ref = 3.1 * PS + T_REF * np.arange(48)
    fb = ref + 30 * PS
    fb[-32:-16] += 5 * PS
    assert settling_drift_ps(ref, fb) == pytest.approx(-5.0, abs=1e-6)
    assert settling_drift_ps(ref, fb, absolute=True) == pytest.approx(5.0, abs=1e-6)
    assert settling_drift_ps(fb, ref) == pytest.approx(5.0, abs=1e-6)


def test_drift_ignores_a_steady_offset_and_earlier_cycles():
    ref, fb = reference_and_feedback(48, -37 * PS)
    fb[:16] += 90 * PS
    assert settling_drift_ps(ref, fb) == pytest.approx(0.0, abs=1e-6)


def test_drift_of_a_ramp_is_one_window_of_slope():
    ref = 3.1 * PS + T_REF * np.arange(40)
    fb = ref + 0.5 * PS * np.arange(40)
    assert settling_drift_ps(ref, fb, window=8) == pytest.approx(4.0, abs=1e-6)
    assert not settling_drift_ps(ref, fb, window=8) == pytest.approx(8.0, abs=1.0)


def test_drift_rejects():
    ref, fb = reference_and_feedback(31, 37 * PS)
    with pytest.raises(ValueError, match="31 reference edges"):
        settling_drift_ps(ref, fb)
    with pytest.raises(ValueError):
        settling_drift_ps(ref, fb, window=1)
    with pytest.raises(ValueError, match="half a period"):
        settling_drift_ps(*reference_and_feedback(40, 37 * PS)[:1], np.delete(fb, 20), window=8)


# Frequency error
def edge_train(frequency, count, start=2.2e-9):
    return start + np.arange(count) / frequency


@pytest.mark.parametrize("ppm", [50.0, -50.0])
def test_frequency_error_sign(ppm):
    edges = edge_train(F_REF * (1 + ppm * 1e-6), 40)
    assert frequency_error_ppm(edges, F_REF) == pytest.approx(ppm, abs=0.5)
    assert frequency_error_ppm(edges, F_REF, absolute=True) == pytest.approx(50.0, abs=0.5)


def test_frequency_error_catches_factor_of_two():
    assert frequency_error_ppm(edge_train(F_REF / 2, 40), F_REF) == pytest.approx(-5e5, abs=1)
    assert frequency_error_ppm(edge_train(F_REF * 2, 40), F_REF) == pytest.approx(1e6, abs=1)


def test_frequency_error_uses_last_periods_only():
    early = edge_train(F_REF * 1.01, 20)
    late = early[-1] + np.arange(1, 17) / F_REF
    edges = np.concatenate((early, late))
    assert frequency_error_ppm(edges, F_REF) == pytest.approx(0.0, abs=0.5)
    assert frequency_error_ppm(edges, F_REF, last=17) > 500


def test_frequency_error_from_waveform():
    frequency = F_REF * (1 + 50e-6)
    time = uneven_grid(17.5 / frequency, 2 * PS, 5 * PS, seed=6)
    edges = crossings(time, clock(time, 1e-9, 1 / frequency, 30 * PS), VDD / 2, "rise")
    assert frequency_error_ppm(edges, F_REF) == pytest.approx(50.0, abs=0.5)


def test_frequency_error_rejects():
    with pytest.raises(ValueError, match="17 needed"):
        frequency_error_ppm(edge_train(F_REF, 16), F_REF)
    assert frequency_error_ppm(edge_train(F_REF, 17), F_REF) == pytest.approx(0.0, abs=0.5)
    with pytest.raises(ValueError):
        frequency_error_ppm(edge_train(F_REF, 40), 0.0)
    with pytest.raises(ValueError):
        frequency_error_ppm(edge_train(F_REF, 40)[::-1], F_REF)


# Supply power
def supply_trace(seed):
    # Sample 10 mA plus a 4 mA trapezoid (1 ns ramps, 3 ns top, 8 ns period)
    period = 8e-9
    corners = np.concatenate([start + np.array([0.0, 1.0, 4.0, 5.0]) * 1e-9 for start in np.arange(0, 48e-9, period)])
    levels = np.tile([0.0, 4e-3, 4e-3, 0.0], corners.size // 4)
    time = np.union1d(uneven_grid(48e-9, 20 * PS, 300 * PS, seed=seed), corners)
    return time, 10e-3 + np.interp(time, corners, levels)


def test_power_of_known_current():
    time, drawn = supply_trace(seed=8)

    # Check whole periods (12 mA), a top (14 mA) and a floor (10 mA)
    assert power_mw(time, -drawn, VDD, 8e-9, 40e-9) == pytest.approx(12e-3 * VDD * 1e3, rel=1e-9)
    assert power_mw(time, -drawn, VDD, 17.13e-9, 19.91e-9) == pytest.approx(14e-3 * VDD * 1e3, rel=1e-9)
    assert power_mw(time, -drawn, VDD, 13.2e-9, 15.9e-9) == pytest.approx(10e-3 * VDD * 1e3, rel=1e-9)

    # Check ends on the ramps (13.75 mA from mid-rise to mid-fall)
    assert power_mw(time, -drawn, VDD, 8.5e-9, 12.5e-9) == pytest.approx(13.75e-3 * VDD * 1e3, rel=1e-9)


def test_power_sign_convention():
    time, drawn = supply_trace(seed=9)
    expected = 12e-3 * VDD * 1e3
    assert power_mw(time, -drawn, VDD, 8e-9, 40e-9, "ngspice") == pytest.approx(expected)
    assert power_mw(time, drawn, VDD, 8e-9, 40e-9, "drawn") == pytest.approx(expected)
    assert power_mw(time, drawn, VDD, 8e-9, 40e-9, "ngspice") == pytest.approx(-expected)


def test_power_with_supply_waveform():
    time, drawn = supply_trace(seed=10)
    supply = np.where(time < 24e-9, 1.71, 1.89)
    assert power_mw(time, -drawn, supply, 8e-9, 16e-9) == pytest.approx(12e-3 * 1.71 * 1e3)


@pytest.mark.parametrize(
    "window, convention",
    [
        ((20e-9, 20e-9), "ngspice"),
        ((30e-9, 20e-9), "ngspice"),
        ((-1e-9, 20e-9), "ngspice"),
        ((20e-9, 60e-9), "ngspice"),
        ((60e-9, 70e-9), "ngspice"),
        ((8e-9, 40e-9), "spice"),
    ],
)
def test_power_rejects(window, convention):
    time, drawn = supply_trace(seed=11)
    with pytest.raises(ValueError):
        power_mw(time, -drawn, VDD, *window, source_current_convention=convention)


# Settled offset
def test_settled_offset_is_the_last_window_mean():
    ref, fb = reference_and_feedback(48, 37 * PS)
    fb[:32] += 60 * PS
    fb[-8:] += 10 * PS
    assert settled_offset_ps(ref, fb) == pytest.approx(42.0, abs=1e-6)
    assert settled_offset_ps(fb, ref) == pytest.approx(-42.0, abs=1e-6)
    assert settled_offset_ps(ref, fb, last=8) == pytest.approx(47.0, abs=1e-6)


# Tank frequency and cycle counts
def tank_edges(frequency, stop, seed, delay=3.3 * PS):
    time = uneven_grid(stop, 2 * PS, 5 * PS, seed=seed)
    difference = 0.8 * np.sin(2 * np.pi * frequency * (time - delay))
    return crossings(time, difference, 0.0, "rise", hysteresis=0.05)


@pytest.mark.parametrize("ppm", [400.0, -400.0])
def test_edge_frequency_of_a_tank(ppm):
    frequency = 4e9 * (1 + ppm * 1e-6)
    edges = tank_edges(frequency, 6e-9, seed=12)
    assert edge_frequency(edges, 3.5e-9, 6e-9) == pytest.approx(frequency, rel=5e-6)


def test_edge_frequency_catches_factor_of_two():
    edges = tank_edges(2e9, 6e-9, seed=13)
    assert edge_frequency(edges, 3.5e-9, 6e-9) == pytest.approx(2e9, rel=5e-6)


def test_edge_frequency_rejects():
    edges = tank_edges(4e9, 6e-9, seed=14)
    with pytest.raises(ValueError, match="1 edges"):
        edge_frequency(edges, 3.5e-9, 3.6e-9)
    with pytest.raises(ValueError, match="empty window"):
        edge_frequency(edges, 6e-9, 3.5e-9)
    with pytest.raises(ValueError):
        edge_frequency(edges[::-1], 3.5e-9, 6e-9)
    with pytest.raises(ValueError):
        edge_frequency([1e-9, np.nan], 0.0, 6e-9)


def divided(edges, ratio, first=5):
    return edges[first::ratio] + 150 * PS


def test_counts_of_a_divider_by_32():
    edges = tank_edges(4e9, 85e-9, seed=15)
    feedback = divided(edges, 32)
    counts = cycle_counts(edges, feedback)
    assert counts.size == feedback.size - 1 == 10
    assert np.all(counts == 32)
    assert count_errors(counts, 32) == 0


def test_counts_catch_a_swallowed_cycle_and_a_wrong_ratio():
    edges = tank_edges(4e9, 85e-9, seed=16)
    feedback = divided(edges, 32)
    swallowed = np.delete(edges, 100)
    counts = cycle_counts(swallowed, feedback)
    assert counts[2] == 31 and count_errors(counts, 32) == 1
    assert count_errors(cycle_counts(edges, divided(edges, 16)), 32) == 20
    assert count_errors(cycle_counts(edges, divided(edges, 64)), 32) == 5


def test_counts_are_half_open():
    counts = cycle_counts([1.0, 2.0, 3.0, 4.0, 5.0], [1.0, 3.0, 5.0])
    assert list(counts) == [2, 2]


def test_swapped_edge_trains_give_count_errors():
    edges = tank_edges(4e9, 90e-9, seed=17)
    feedback = divided(edges, 32)
    assert count_errors(cycle_counts(feedback, edges), 32) == edges.size - 1


@pytest.mark.parametrize(
    "call",
    [
        lambda: cycle_counts([1.0, 2.0], [1.5]),
        lambda: cycle_counts([], [1.0, 2.0]),
        lambda: cycle_counts([2.0, 1.0], [1.0, 2.0]),
        lambda: cycle_counts([1.0, np.inf], [1.0, 2.0]),
        lambda: count_errors([], 32),
        lambda: count_errors([32.0, 32.0], 32),
        lambda: count_errors([32, 32], 0),
        lambda: count_errors([[32, 32]], 32),
    ],
)
def test_counts_reject(call):
    with pytest.raises(ValueError):
        call()


# Full-swing edges of the output clock
T_OUT = 250 * PS
FIRST_RISE = 1.0e-9
FEEDBACK = 2.1e-9 + T_REF * np.arange(9)


def output_clock(time, tops=None, lows=None, ramp=20 * PS):
    # Build a 4 GHz trapezoid clock, each pulse with its own top and the low before it
    pulses = int((time[-1] - FIRST_RISE) / T_OUT) + 1
    rises = FIRST_RISE + ramp / 2 + T_OUT * np.arange(pulses)
    return clock_from_rises(time, rises, tops, lows, ramp)


def pulse_at(at):
    return int((at - FIRST_RISE) // T_OUT)


def output_grid(seed):
    return uneven_grid(FEEDBACK[-1] + 1e-9, 2 * PS, 5 * PS, seed=seed)


def test_full_swing_counts_of_a_square_clock():
    print("square 4 GHz clock, 8 feedback periods")
    time = output_grid(seed=30)
    counts = full_swing_counts(time, output_clock(time), VDD, FEEDBACK)
    assert counts.size == 8
    assert list(counts) == [32] * 8


def test_full_swing_counts_of_a_sine_clock():
    print("sine 4 GHz clock, 8 feedback periods")
    time = output_grid(seed=31)
    values = VDD / 2 * (1 + 0.96 * np.sin(2 * np.pi * (time - FIRST_RISE) / T_OUT))
    assert list(full_swing_counts(time, values, VDD, FEEDBACK)) == [32] * 8


def test_full_swing_counts_catch_a_swallowed_pulse():
    print("one pulse swallowed in the third period, counted between fixed and between moved boundaries")
    time = output_grid(seed=32)
    tops = np.full(pulse_at(time[-1]) + 1, VDD)
    tops[pulse_at(FEEDBACK[2] + 3e-9)] = 0.0
    values = output_clock(time, tops=tops)
    moved = midway_boundaries(FEEDBACK, full_swing_rises(time, values, VDD), T_OUT)
    for boundaries in (FEEDBACK, moved):
        assert list(full_swing_counts(time, values, VDD, boundaries)) == [32, 32, 31, 32, 32, 32, 32, 32]


def test_full_swing_counts_catch_an_extra_pulse():
    print("clock at 33/32 of 4 GHz")
    time = output_grid(seed=33)
    fast = FIRST_RISE + np.arange(0, time[-1], T_OUT * 32 / 33)
    values = np.interp(time, np.sort(np.concatenate([fast, fast + 10 * PS, fast + 120 * PS, fast + 130 * PS])),
                       np.tile([0.0, VDD, VDD, 0.0], fast.size))
    assert list(full_swing_counts(time, values, VDD, FEEDBACK)) == [33] * 8


@pytest.mark.parametrize(
    "top, low, expected",
    [
        (0.92 * VDD, 0.0, 32),
        (0.88 * VDD, 0.0, 31),
        (VDD, 0.08 * VDD, 32),
        (VDD, 0.12 * VDD, 31),
    ],
)
def test_full_swing_needs_both_thresholds(top, low, expected):
    print(f"one pulse to {top / VDD:.2f} vdd from {low / VDD:.2f} vdd")
    time = output_grid(seed=34)
    pulse = pulse_at(FEEDBACK[4] + 5e-9)
    tops = np.full(pulse_at(time[-1]) + 1, VDD)
    lows = np.zeros(tops.size + 1)
    tops[pulse] = top
    lows[pulse] = low
    counts = full_swing_counts(time, output_clock(time, tops=tops, lows=lows), VDD, FEEDBACK)
    assert counts[4] == expected
    assert np.all(np.delete(counts, 4) == 32)


def test_half_swing_sine_cycle_does_not_count():
    print("sine clock with one half-swing cycle")
    time = output_grid(seed=35)
    phase = (time - FIRST_RISE) / T_OUT
    pulse = pulse_at(FEEDBACK[4] + 4e-9)
    amplitude = np.where((phase > pulse - 0.75) & (phase < pulse + 0.25), 0.6, 0.96)
    values = VDD / 2 * (1 + amplitude * np.sin(2 * np.pi * phase))
    assert list(full_swing_counts(time, values, VDD, FEEDBACK)) == [32] * 4 + [31] + [32] * 3


def test_full_swing_counts_of_a_stopped_output():
    print("output flat low, flat high, and stopping after five periods")
    time = output_grid(seed=36)
    assert list(full_swing_counts(time, np.zeros_like(time), VDD, FEEDBACK)) == [0] * 8
    assert list(full_swing_counts(time, np.full_like(time, VDD), VDD, FEEDBACK)) == [0] * 8
    tops = np.full(pulse_at(time[-1]) + 1, VDD)
    tops[pulse_at(FEEDBACK[5]) + 1:] = 0.0
    counts = full_swing_counts(time, output_clock(time, tops=tops), VDD, FEEDBACK)
    assert list(counts) == [32] * 5 + [0] * 3


def test_full_swing_counts_are_half_open():
    time = np.arange(8.0)
    values = np.array([0.0, 0.0, VDD, VDD, 0.0, VDD, VDD, VDD])
    assert list(full_swing_counts(time, values, VDD, [0.0, 1.5, 7.0])) == [0, 2]
    assert list(full_swing_counts(time, values, VDD, [0.0, 1.4999, 4.5, 4.5001, 7.0])) == [0, 1, 1, 0]


@pytest.mark.parametrize(
    "call",
    [
        lambda time, values: full_swing_counts(time, np.where(time > 30e-9, np.nan, values), VDD, FEEDBACK),
        lambda time, values: full_swing_counts(time, values[:-1], VDD, FEEDBACK),
        lambda time, values: full_swing_counts([], [], VDD, FEEDBACK),
        lambda time, values: full_swing_counts(time[::-1], values, VDD, FEEDBACK),
        lambda time, values: full_swing_counts(time, values, VDD, FEEDBACK + 2e-9),
        lambda time, values: full_swing_counts(time, values, VDD, FEEDBACK - 2.2e-9),
        lambda time, values: full_swing_counts(time, values, VDD, FEEDBACK[::-1]),
        lambda time, values: full_swing_counts(time, values, VDD, FEEDBACK[:1]),
        lambda time, values: full_swing_counts(time, values, VDD, [FEEDBACK[0], np.nan]),
        lambda time, values: full_swing_counts(time, values, 0.0, FEEDBACK),
        lambda time, values: full_swing_counts(time, values, np.nan, FEEDBACK),
        lambda time, values: full_swing_counts(time, values, VDD, FEEDBACK, low=0.9, high=0.1),
        lambda time, values: full_swing_counts(time, values, VDD, FEEDBACK, low=0.0, high=0.9),
    ],
)
def test_full_swing_counts_reject(call):
    time = output_grid(seed=37)
    with pytest.raises(ValueError):
        call(time, output_clock(time))



# Boundaries moved half a cycle from the output's rises
def clock_from_rises(time, rises, tops=None, lows=None, ramp=20 * PS):
    # A trapezoid clock with its ramps centred on the given rises and half-cycle pulses, each pulse
    # with its own top and the low before it
    tops = np.full(len(rises), VDD) if tops is None else tops
    lows = np.zeros(len(rises) + 1) if lows is None else lows
    corners, levels = [], []
    for pulse, rise in enumerate(rises):
        start = rise - ramp / 2
        corners += [start, start + ramp, start + T_OUT / 2, start + T_OUT / 2 + ramp]
        levels += [lows[pulse], tops[pulse], tops[pulse], lows[pulse + 1]]
    return np.interp(time, corners, levels)


@pytest.mark.parametrize(
    "phase_ps, shift_ps",
    [
        (-7.0, 118.0),
        (100.0, 225.0),
        (160.0, 35.0),
    ],
)
def test_midway_boundaries_of_a_steady_clock(phase_ps, shift_ps):
    print(f"rises {phase_ps} ps after each boundary's grid, shift {shift_ps} ps expected")
    rises = FEEDBACK[0] + phase_ps * PS + T_OUT * np.arange(-4, 8 * 32 + 4)
    moved = midway_boundaries(FEEDBACK, rises, T_OUT)
    assert np.allclose(moved - FEEDBACK, shift_ps * PS, atol=0.01 * PS)


def test_midway_boundaries_average_on_the_circle():
    print("rises 3 ps either side of the boundaries' grid: the mean phase is the grid, not half a cycle off")
    offsets = np.where(np.arange(8 * 32) % 2 == 0, 3.0, -3.0) * PS
    rises = FEEDBACK[0] + T_OUT * np.arange(8 * 32) + offsets
    moved = midway_boundaries(FEEDBACK, rises, T_OUT)
    assert np.allclose(moved - FEEDBACK, T_OUT / 2, atol=0.01 * PS)


def test_midway_boundaries_count_a_clock_drifting_across_a_boundary():
    print("rises drift from 7 ps before to 5 ps after the feedback edges over the window")
    time = output_grid(seed=38)
    count = int((FEEDBACK[-1] - FEEDBACK[0]) / T_OUT) + 8
    rises = FEEDBACK[0] - 4 * T_OUT + T_OUT * np.arange(count) + np.linspace(-7.0, 5.0, count) * PS
    values = clock_from_rises(time, rises)
    assert list(full_swing_rises(time, values, VDD)[:3] - rises[:3]) == pytest.approx([0.0] * 3, abs=0.5 * PS)
    fixed = full_swing_counts(time, values, VDD, FEEDBACK)
    assert sorted(fixed) != [32] * 8
    moved = midway_boundaries(FEEDBACK, full_swing_rises(time, values, VDD), T_OUT)
    assert list(full_swing_counts(time, values, VDD, moved)) == [32] * 8


@pytest.mark.parametrize(
    "call",
    [
        lambda rises: midway_boundaries(FEEDBACK, [], T_OUT),
        lambda rises: midway_boundaries(FEEDBACK, [FEEDBACK[0] - 1e-9], T_OUT),
        lambda rises: midway_boundaries(FEEDBACK, [FEEDBACK[-1]], T_OUT),
        lambda rises: midway_boundaries(FEEDBACK, rises[::-1], T_OUT),
        lambda rises: midway_boundaries(FEEDBACK, np.append(rises, np.nan), T_OUT),
        lambda rises: midway_boundaries(FEEDBACK[:1], rises, T_OUT),
        lambda rises: midway_boundaries(FEEDBACK[::-1], rises, T_OUT),
        lambda rises: midway_boundaries(FEEDBACK, rises, 0.0),
        lambda rises: midway_boundaries(FEEDBACK, rises, np.nan),
    ],
)
def test_midway_boundaries_reject(call):
    with pytest.raises(ValueError):
        call(FEEDBACK[0] + T_OUT * np.arange(8 * 32))


# Sign of the correction
@pytest.mark.parametrize(
    "start, gain, move_sign, expected",
    [
        (30.0, -120e6, -1, 1),
        (30.0, -120e6, 1, 0),
        (-30.0, -120e6, -1, 1),
        (-30.0, -120e6, 1, 0),
        (30.0, 120e6, 1, 1),
        (30.0, 120e6, -1, 0),
    ],
)
def test_correction_sign(start, gain, move_sign, expected):
    errors = start + np.array([10.0, 4.0, -2.0, -6.0, -6.0])
    moves = move_sign * 1e-4 * errors
    assert correction_sign(errors, moves, gain) == expected


def test_correction_sign_across_the_null():
    errors = np.array([30.8, 23.9, 17.4, 11.2, 5.6, 0.4, -4.4, -8.9, -12.9, -16.6])
    moves = -2e-5 * errors
    assert correction_sign(errors, moves, -120e6) == 1
    assert correction_sign(errors, -moves, -120e6) == 0


def test_correction_slope_and_a_null_off_zero():
    errors = np.array([36.4, 38.8, 43.1, 48.1, 52.9, 57.3, 61.0, 64.0, 66.4, 68.1])
    moves = -14e-6 * (errors - 20.0)
    slope, intercept = correction_slope(errors, moves)
    assert slope == pytest.approx(-14e-6, rel=1e-9)
    assert -intercept / slope == pytest.approx(20.0, rel=1e-9)
    assert correction_sign(errors, moves, -120e6) == 1
    assert correction_sign(errors[::-1], moves[::-1], -120e6) == 1
    assert correction_sign(errors, -moves, -120e6) == 0


def test_correction_sign_undecided():
    errors = np.array([3.0, -2.0, 1.0, -3.0])
    assert correction_sign(errors, -1e-4 * errors, -120e6, least_spread_ps=5.0) == 0
    assert correction_sign(np.full(5, 40.0), -1e-4 * np.arange(5), -120e6) == 0
    assert correction_sign(10 * errors, np.zeros(4), -120e6) == 0


def discrete_loop(pump_sign, cycles=10, start_ps=40.0):
    # Step the charge on C1 and the oscillator's phase once a reference cycle. With the negative
    # gain, a healthy pump pulls the control down while the feedback is late.
    slope, c1, gain, period = 210e-6, 2e-12, -120e6, 8e-9
    errors, moves, control = [], [], 0.0
    error = start_ps * PS
    for _ in range(cycles):
        errors.append(error / PS)
        move = -pump_sign * slope * error / c1
        moves.append(move)
        control += move
        error -= gain * control / 4e9 * period
    return np.array(errors), np.array(moves), gain


def test_correction_sign_of_a_loop_and_its_reversed_pump():
    errors, moves, gain = discrete_loop(pump_sign=1)
    assert abs(errors[-1]) < abs(errors[0])
    assert correction_sign(errors, moves, gain) == 1
    errors, moves, gain = discrete_loop(pump_sign=-1)
    assert abs(errors[-1]) > abs(errors[0])
    assert correction_sign(errors, moves, gain) == 0


@pytest.mark.parametrize(
    "arguments",
    [
        ([], [], -120e6),
        ([30.0, 20.0], [-1e-3, -1e-4], -120e6),
        ([np.nan, 30.0, 20.0], [-1e-3, -1e-3, -1e-4], -120e6),
        ([30.0, 30.0, 20.0], [np.nan, -1e-3, -1e-4], -120e6),
        ([30.0, 30.0, 20.0], [-1e-3, -1e-4], -120e6),
        ([30.0, 25.0, 20.0], [-1e-3, -1e-3, -1e-4], 0.0),
        ([30.0, 25.0, 20.0], [-1e-3, -1e-3, -1e-4], np.nan),
        ([[30.0, 25.0, 20.0]], [[-1e-3, -1e-3, -1e-4]], -120e6),
    ],
)
def test_correction_sign_rejects(arguments):
    with pytest.raises(ValueError):
        correction_sign(*arguments)


def test_correction_slope_rejects_equal_errors():
    with pytest.raises(ValueError, match="same"):
        correction_slope([40.0, 40.0, 40.0], [-1e-3, -2e-3, -3e-3])


def test_cycle_mean_takes_out_the_ripple():
    period = 250e-12
    time = np.linspace(0.0, 20e-9, 80001)
    edges = np.arange(1, 80) * period
    ripple = 0.06 * np.sin(2 * np.pi * 2 / period * time + 0.7)
    values = 0.9 + 1e6 * (time - 10e-9) + ripple
    # a ramp's mean over a centred window is its value at the centre
    assert cycle_mean(time, values, edges, 10e-9, cycles=4) == pytest.approx(0.9, abs=1e-6)
    assert cycle_mean(time, values, edges, 5e-9, cycles=4) == pytest.approx(0.9 - 5e-3, abs=1e-6)
    # a single sample of the same waveform is off by the ripple
    assert abs(np.interp(10e-9 + period / 8, time, values) - 0.9) > 0.03


def test_cycle_mean_needs_its_window():
    time = np.linspace(0.0, 2e-9, 2001)
    edges = np.arange(1, 8) * 250e-12
    values = np.ones_like(time)
    assert cycle_mean(time, values, edges, 1e-9, cycles=2) == pytest.approx(1.0)
    with pytest.raises(ValueError):
        cycle_mean(time, values, edges, 0.2e-9, cycles=4)
    with pytest.raises(ValueError):
        cycle_mean(time, values, edges[::-1], 1e-9)
    with pytest.raises(ValueError):
        cycle_mean(time, values[:-1], edges, 1e-9)
    with pytest.raises(ValueError):
        cycle_mean(time, np.full_like(time, np.nan), edges, 1e-9)
    with pytest.raises(ValueError):
        cycle_mean(time, values, edges, 1e-9, cycles=0)
