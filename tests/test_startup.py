"""Start-up measurement tests"""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from sawyer.startup_measure import (
    Unsettled, division_start, first_rise, full_swing_start, latest, noise_tones, printed_number, settled_run,
    settling_time, tail_value, top_level, windows,
)

VDD = 1.8
NS = 1e-9


def uneven_grid(stop, shortest, longest, seed=3):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(shortest, longest, int(stop / shortest) + 2)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time < stop]


def clock(time, period, low_peak, high_peak, runts_until):
    # Trapezoid clock whose half cycles before runts_until stop short of the rails
    corners, levels = [], []
    for start in np.arange(0.0, time[-1] + period, period):
        low, high = (low_peak, high_peak) if start < runts_until else (0.0, VDD)
        corners += [start, start + period * 0.1, start + period / 2, start + period * 0.6]
        levels += [low, high, high, low]
    return np.interp(time, corners, levels)


# top level
TOP = """* a small top level
.subckt top vdd vss en a y
xbias vdd vss en ib vmid bias
xosc vdd vss en ib out osc
xout vdd vss out y buf
* estimated wiring
cwout out vss 10f
cwy y vss 5f
cwen en vss 2f
.ends
"""


def test_top_level_leaves_out_and_probes():
    lines = top_level(TOP, "top", "vdd vss en a y".split(), ("xout",), ("en",), ("xosc", "ib"))
    assert lines[0] == "xbias vdd 0 en ib vmid bias"
    assert lines[1] == "xosc vdd 0 en ib_sense out osc"
    assert "cwout out 0 10f" in lines
    assert "cwen en 0 2f" in lines
    assert not any(line.startswith(("xout", "cwy")) for line in lines)
    assert lines[-1] == "vsense ib_sense ib 0"


def test_top_level_refuses_what_it_can_not_read():
    ports = "vdd vss en a y".split()
    with pytest.raises(ValueError):
        top_level(TOP.replace(".ends", ""), "top", ports, ("xout",), (), ("xosc", "ib"))
    with pytest.raises(ValueError):
        top_level(TOP, "top", ports[:-1], ("xout",), (), ("xosc", "ib"))
    with pytest.raises(ValueError):
        top_level(TOP, "top", ports, ("xdiv",), (), ("xosc", "ib"))
    with pytest.raises(ValueError):
        top_level(TOP, "top", ports, ("xout",), (), ("xosc", "vmid"))
    with pytest.raises(ValueError):
        top_level(TOP, "other", ports, ("xout",), (), ("xosc", "ib"))
    with pytest.raises(ValueError):
        top_level(TOP.replace("xosc vdd", "xosc vdd\n+"), "top", ports, ("xout",), (), ("xosc", "ib"))


# printed values
def test_printed_number_reads_the_named_line():
    output = "density = 1.5e-11\nresonance = 3.7e+09\n"
    assert printed_number(output, "density") == pytest.approx(1.5e-11)
    assert printed_number(output, "resonance") == pytest.approx(3.7e9)


def test_printed_number_refuses_missing_repeated_or_garbled():
    with pytest.raises(ValueError):
        printed_number("resonance = 3.7e+09\n", "density")
    with pytest.raises(ValueError):
        printed_number("density = 1e-11\ndensity = 2e-11\n", "density")
    with pytest.raises(ValueError):
        printed_number("density = nan\n", "density")
    with pytest.raises(ValueError):
        printed_number("density = 1.5e-1x\n", "density")


# en edge
def test_first_rise_finds_the_mid_crossing():
    time = np.linspace(0, 10 * NS, 1001)
    values = np.interp(time, [0, 4 * NS, 6 * NS], [0, 0, VDD])
    assert first_rise(time, values, VDD / 2) == pytest.approx(5 * NS, abs=1e-13)


def test_first_rise_ignores_a_falling_edge_and_needs_a_rise():
    time = np.linspace(0, 10 * NS, 1001)
    falling = np.interp(time, [0, 4 * NS, 6 * NS], [VDD, VDD, 0])
    with pytest.raises(ValueError):
        first_rise(time, falling, VDD / 2)


# noise source
def tone_sum(time, hertz, amplitude, phase):
    return sum(a * np.sin(2 * np.pi * f * time + np.radians(p)) for f, a, p in zip(hertz, amplitude, phase))


def test_noise_tones_carry_the_density_asked():
    density, low, high = 16e-12, 2.5e9, 5.5e9
    hertz, amplitude, phase = noise_tones(density, low, high, 4000, seed=16)
    assert hertz[0] > low and hertz[-1] < high
    assert np.allclose(np.diff(hertz), (high - low) / 4000)
    power = np.sum(amplitude ** 2 / 2)
    assert power == pytest.approx(density ** 2 * (high - low), rel=0.05)


def test_noise_tones_sum_to_the_band_power_in_time():
    density, low, high = 16e-12, 3.0e9, 4.0e9
    hertz, amplitude, phase = noise_tones(density, low, high, 64, seed=5)
    time = np.arange(0, 1 / ((high - low) / 64), 2e-12)
    rms = np.sqrt(np.mean(tone_sum(time, hertz, amplitude, phase) ** 2))
    assert rms == pytest.approx(np.sqrt(np.sum(amplitude ** 2 / 2)), rel=0.01)
    assert rms == pytest.approx(density * np.sqrt(high - low), rel=0.3)


def test_noise_tones_repeat_with_the_seed():
    first = noise_tones(1e-11, 3e9, 4e9, 32, seed=16)
    again = noise_tones(1e-11, 3e9, 4e9, 32, seed=16)
    other = noise_tones(1e-11, 3e9, 4e9, 32, seed=17)
    assert all(np.array_equal(a, b) for a, b in zip(first, again))
    assert not np.array_equal(first[1], other[1])


def test_noise_tones_refuse_bad_arguments():
    for density, low, high, count in ((0, 3e9, 4e9, 8), (np.nan, 3e9, 4e9, 8), (1e-11, 4e9, 3e9, 8),
                                      (1e-11, 0, 4e9, 8), (1e-11, 3e9, 4e9, 0), (1e-11, 3e9, 4e9, 2.5)):
        with pytest.raises(ValueError):
            noise_tones(density, low, high, count, seed=1)


# windows
def test_windows_give_mean_and_peak_of_a_sine():
    time = uneven_grid(40 * NS, 2e-12, 6e-12)
    values = 0.3 + 0.8 * np.sin(2 * np.pi * 4e9 * time)
    cut = windows(time, values, 2 * NS, 1 * NS)
    assert cut.starts[0] == pytest.approx(2 * NS)
    assert np.allclose(cut.ends - cut.starts, 1 * NS)
    assert np.allclose(cut.means, 0.3, atol=2e-3)
    assert np.allclose(cut.swings, 0.8, rtol=5e-3)


def test_windows_follow_a_step():
    time = np.linspace(0, 10 * NS, 10001)
    values = np.where(time < 4.5 * NS, 0.0, 1.0)
    cut = windows(time, values, 0.0, 1 * NS)
    assert cut.means[3] == pytest.approx(0.0)
    assert cut.means[4] == pytest.approx(0.5, abs=2e-3)
    assert cut.means[5] == pytest.approx(1.0)


def test_windows_refuse_garbled_traces():
    time = np.linspace(0, 10 * NS, 101)
    values = np.ones_like(time)
    bad = values.copy()
    bad[5] = np.nan
    with pytest.raises(ValueError):
        windows(time, bad, 0.0, NS)
    with pytest.raises(ValueError):
        windows(time[:-1], values, 0.0, NS)
    with pytest.raises(ValueError):
        windows(time[::-1], values, 0.0, NS)
    with pytest.raises(ValueError):
        windows(time, values, 9.5 * NS, NS)
    with pytest.raises(ValueError):
        windows(time, values, 0.0, 0.0)


# settling
def exponential(tau, final=50e-6, stop=400 * NS):
    time = np.linspace(0, stop, 40001)
    return time, final * (1 - np.exp(-time / tau))


def test_settling_of_an_exponential_at_two_percent():
    tau = 20 * NS
    time, values = exponential(tau)
    cut = windows(time, values, 0.0, NS)
    final = tail_value(cut.ends, cut.means, 20 * NS, 0.002)
    assert final == pytest.approx(50e-6, rel=1e-4)
    settled = settling_time(cut.starts, cut.ends, cut.means, final, 0.02, 50 * NS)
    assert settled == pytest.approx(tau * np.log(50), abs=1.5 * NS)


def test_settling_tells_two_percent_from_ten():
    tau = 20 * NS
    time, values = exponential(tau)
    cut = windows(time, values, 0.0, NS)
    settled = settling_time(cut.starts, cut.ends, cut.means, 50e-6, 0.10, 50 * NS)
    assert settled == pytest.approx(tau * np.log(10), abs=1.5 * NS)


def test_settling_of_a_falling_value():
    tau = 30 * NS
    time = np.linspace(0, 400 * NS, 40001)
    values = 1.0 + 2.0 * np.exp(-time / tau)
    cut = windows(time, values, 0.0, NS)
    settled = settling_time(cut.starts, cut.ends, cut.means, 1.0, 0.02, 50 * NS)
    assert settled == pytest.approx(tau * np.log(100), abs=1.5 * NS)


def test_settling_counts_a_late_excursion():
    time = np.linspace(0, 200 * NS, 20001)
    values = np.ones_like(time)
    values[(time > 60 * NS) & (time < 62 * NS)] = 1.5
    cut = windows(time, values, 0.0, NS)
    assert settling_time(cut.starts, cut.ends, cut.means, 1.0, 0.02, 50 * NS) == pytest.approx(62 * NS)


def test_settling_already_there_is_the_first_window():
    time = np.linspace(0, 100 * NS, 10001)
    cut = windows(time, np.ones_like(time), 5 * NS, NS)
    assert settling_time(cut.starts, cut.ends, cut.means, 1.0, 0.02, 50 * NS) == pytest.approx(5 * NS)


def test_settling_refuses_a_value_still_moving():
    tau = 100 * NS
    time, values = exponential(tau, stop=300 * NS)
    cut = windows(time, values, 0.0, NS)
    final = cut.means[-10:].mean()
    with pytest.raises(ValueError):
        settling_time(cut.starts, cut.ends, cut.means, final, 0.02, 50 * NS)


def test_settling_refuses_bad_arguments():
    starts = np.arange(10) * NS
    ends = starts + NS
    values = np.ones(10)
    with pytest.raises(ValueError):
        settling_time(starts, ends, values, 0.0, 0.02, NS)
    with pytest.raises(ValueError):
        settling_time(starts, ends, values, 1.0, 2.0, NS)
    with pytest.raises(ValueError):
        settling_time(starts, ends, values[:-1], 1.0, 0.02, NS)
    with pytest.raises(ValueError):
        settling_time(starts, starts, values, 1.0, 0.02, NS)
    garbled = values.copy()
    garbled[3] = np.inf
    with pytest.raises(ValueError):
        settling_time(starts, ends, garbled, 1.0, 0.02, NS)


def test_tail_value_is_the_mean_of_the_last_windows():
    ends = np.arange(1, 21) * NS
    values = np.full(20, 3.0)
    values[-4:] = [2.99, 3.01, 2.99, 3.01]
    assert tail_value(ends, values, 4.5 * NS, 0.01) == pytest.approx(3.0)
    assert tail_value(ends, values * 2, 4.5 * NS, 0.01) == pytest.approx(6.0)


def test_tail_value_refuses_a_creeping_value_either_way():
    ends = np.arange(1, 21) * NS
    rising = 1.0 + 0.01 * np.arange(20)
    with pytest.raises(ValueError):
        tail_value(ends, rising, 10.5 * NS, 0.02)
    with pytest.raises(ValueError):
        tail_value(ends, rising[::-1], 10.5 * NS, 0.02)
    assert tail_value(ends, rising, 10.5 * NS, 0.10) == pytest.approx(1.14)


def test_tail_value_refuses_short_or_garbled_input():
    ends = np.arange(1, 11) * NS
    with pytest.raises(ValueError):
        tail_value(ends, np.ones(10), 2.5 * NS, 0.01)
    with pytest.raises(ValueError):
        tail_value(ends, np.ones(9), 5 * NS, 0.01)
    garbled = np.ones(10)
    garbled[-1] = np.nan
    with pytest.raises(ValueError):
        tail_value(ends, garbled, 5 * NS, 0.01)
    with pytest.raises(ValueError):
        tail_value(ends, np.ones(10), 5 * NS, 0.0)


# swing envelope of a starting oscillator
def test_swing_of_a_growing_sine_settles_where_its_envelope_does():
    time = uneven_grid(200 * NS, 3e-12, 6e-12)
    tau = 5 * NS
    envelope = 1.0 / np.sqrt(1 + 1e6 * np.exp(-2 * time / tau))
    values = envelope * np.sin(2 * np.pi * 4e9 * time)
    cut = windows(time, values, 0.0, NS)
    final = tail_value(cut.ends, cut.swings, 20 * NS, 0.01)
    assert final == pytest.approx(1.0, rel=0.01)
    # The envelope reaches 0.9 where 1e6 exp(-2t/tau) = 1/0.81 - 1
    expected = tau / 2 * np.log(1e6 / (1 / 0.81 - 1))
    settled = settling_time(cut.starts, cut.ends, cut.swings, final, 0.10, 50 * NS)
    assert settled == pytest.approx(expected, abs=1.2 * NS)


# clocks
def test_full_swing_starts_after_the_last_runt():
    time = uneven_grid(100 * NS, 2e-12, 5e-12)
    values = clock(time, 0.25 * NS, 0.5, 1.3, runts_until=30 * NS)
    # The last runt's high half ends at its fall through 0.9 V, and its low half reaches 0 V
    assert full_swing_start(time, values, VDD) == pytest.approx(29.8875 * NS, abs=3e-12)


def test_full_swing_needs_both_rails():
    time = uneven_grid(100 * NS, 2e-12, 5e-12)
    high_short = clock(time, 0.25 * NS, 0.0, 1.5, runts_until=60 * NS)
    low_short = clock(time, 0.25 * NS, 0.3, VDD, runts_until=40 * NS)
    assert full_swing_start(time, high_short, VDD) == pytest.approx(59.885 * NS, abs=3e-12)
    assert full_swing_start(time, low_short, VDD) == pytest.approx(39.76 * NS, abs=3e-12)


def test_full_swing_from_the_first_edge_when_always_full():
    time = uneven_grid(20 * NS, 2e-12, 5e-12)
    values = clock(time, 0.25 * NS, 0.0, VDD, runts_until=0.0)
    assert full_swing_start(time, values, VDD) == pytest.approx(0.0125 * NS, abs=2e-12)


def test_full_swing_refuses_a_stopped_or_missing_clock():
    time = uneven_grid(100 * NS, 2e-12, 5e-12)
    values = clock(time, 0.25 * NS, 0.0, VDD, runts_until=0.0)
    values[time > 50 * NS] = VDD
    with pytest.raises(ValueError):
        full_swing_start(time, values, VDD)
    with pytest.raises(ValueError):
        full_swing_start(time, np.zeros_like(time), VDD)
    runts = clock(time, 0.25 * NS, 0.5, 1.3, runts_until=200 * NS)
    with pytest.raises(ValueError):
        full_swing_start(time, runts, VDD)


def test_full_swing_judges_a_stop_by_the_full_swing_cycles():
    time = uneven_grid(64 * NS, 2e-12, 5e-12)
    # Slow runts until 41 ns, then fast full-swing cycles that stop at 60 ns
    slow = clock(time, 5 * NS, 0.5, 1.3, runts_until=100 * NS)
    fast = clock(time, 0.25 * NS, 0.0, VDD, runts_until=0.0)
    values = np.where(time < 41 * NS, slow, fast)
    values[time > 60 * NS] = 0.0
    with pytest.raises(ValueError):
        full_swing_start(time, values, VDD)
    kept = time < 60.1 * NS
    assert full_swing_start(time[kept], values[kept], VDD) == pytest.approx(41 * NS, abs=0.03 * NS)


def test_full_swing_refuses_garbled_input():
    time = uneven_grid(20 * NS, 2e-12, 5e-12)
    values = clock(time, 0.25 * NS, 0.0, VDD, runts_until=0.0)
    bad = values.copy()
    bad[10] = np.nan
    with pytest.raises(ValueError):
        full_swing_start(time, bad, VDD)
    with pytest.raises(ValueError):
        full_swing_start(time, values[:-1], VDD)
    with pytest.raises(ValueError):
        full_swing_start(time, values, -VDD)


# divider ratio
def square(time, period, delay=0.0):
    return np.where(((time - delay) % period) < period / 2, VDD, 0.0)


def test_division_start_of_a_clean_divider_is_its_first_edge():
    time = np.arange(0.0, 200 * NS, 2e-12)
    fast = square(time, 0.25 * NS)
    # The slow clock first rises at its delay of 0.03 ns
    assert division_start(time, fast, square(time, 4 * NS, 0.03 * NS), VDD / 2, 16, 10) == pytest.approx(
        0.03 * NS, abs=3e-12)
    assert division_start(time, fast, square(time, 2 * NS, 0.03 * NS), VDD / 2, 8, 10) == pytest.approx(
        0.03 * NS, abs=3e-12)


def test_division_start_tells_sixteen_from_eight():
    time = np.arange(0.0, 200 * NS, 2e-12)
    fast = square(time, 0.25 * NS)
    with pytest.raises(ValueError):
        division_start(time, fast, square(time, 2 * NS, 0.03 * NS), VDD / 2, 16, 10)
    with pytest.raises(ValueError):
        division_start(time, fast, square(time, 4 * NS, 0.03 * NS), VDD / 2, 8, 10)


def test_division_start_follows_the_last_wrong_period():
    time = np.arange(0.0, 200 * NS, 2e-12)
    fast = square(time, 0.25 * NS)
    # Divide by 8 until 100 ns, then by 16
    slow = np.where(time < 100.01 * NS, square(time, 2 * NS, 0.03 * NS), square(time, 4 * NS, 0.03 * NS))
    assert division_start(time, fast, slow, VDD / 2, 16, 10) == pytest.approx(100.03 * NS, abs=3e-12)

    # One period swallows a fast edge at 150 ns
    late = fast.copy()
    late[(time > 150.0 * NS) & (time < 150.25 * NS)] = 0.0
    start = division_start(time, late, square(time, 4 * NS, 0.03 * NS), VDD / 2, 16, 10)
    assert start == pytest.approx(152.03 * NS, abs=3e-12)


def test_division_start_with_the_clocks_swapped_fails():
    time = np.arange(0.0, 200 * NS, 2e-12)
    fast, slow = square(time, 0.25 * NS), square(time, 4 * NS, 0.03 * NS)
    with pytest.raises(ValueError):
        division_start(time, slow, fast, VDD / 2, 16, 10)


def test_division_start_refuses_a_stopped_or_garbled_clock():
    time = np.arange(0.0, 50 * NS, 2e-12)
    fast, slow = square(time, 0.25 * NS), square(time, 4 * NS, 0.03 * NS)
    with pytest.raises(ValueError):
        division_start(time, fast, np.zeros_like(time), VDD / 2, 16, 3)
    with pytest.raises(ValueError):
        division_start(time, np.zeros_like(time), slow, VDD / 2, 16, 3)
    with pytest.raises(ValueError):
        division_start(time, fast, slow, VDD / 2, 16, 20)
    with pytest.raises(ValueError):
        division_start(time, fast, slow, VDD / 2, 16.5, 3)
    bad = fast.copy()
    bad[100] = np.nan
    with pytest.raises(ValueError):
        division_start(time, bad, slow, VDD / 2, 16, 3)
    with pytest.raises(ValueError):
        division_start(time, fast[:-1], slow, VDD / 2, 16, 3)


# latest of several
def test_latest_picks_the_largest_in_either_order():
    assert latest({"bias": 80e-9, "swing": 120e-9, "clocks": 110e-9}) == ("swing", 120e-9)
    assert latest({"clocks": 110e-9, "swing": 120e-9, "bias": 80e-9}) == ("swing", 120e-9)
    assert latest({"ckfb": 30e-9, "ckout": 20e-9}) == ("ckfb", 30e-9)
    assert latest({"ckout": 20e-9, "ckfb": 30e-9}) == ("ckfb", 30e-9)


def test_latest_refuses_empty_or_garbled():
    with pytest.raises(ValueError):
        latest({})
    with pytest.raises(ValueError):
        latest({"bias": np.nan, "swing": 1e-9})


# what a longer run can mend
def test_unsettled_marks_a_value_still_moving_at_the_end():
    ends = np.arange(1, 21) * NS
    rising = 1.0 + 0.01 * np.arange(20)
    with pytest.raises(Unsettled):
        tail_value(ends, rising, 10.5 * NS, 0.02)
    time, values = exponential(100 * NS, stop=300 * NS)
    cut = windows(time, values, 0.0, NS)
    with pytest.raises(Unsettled):
        settling_time(cut.starts, cut.ends, cut.means, cut.means[-10:].mean(), 0.02, 50 * NS)


def test_unsettled_marks_a_clock_or_divider_still_settling_at_the_end():
    time = uneven_grid(100 * NS, 2e-12, 5e-12)
    with pytest.raises(Unsettled):
        full_swing_start(time, clock(time, 0.25 * NS, 0.5, 1.3, runts_until=97 * NS), VDD)
    time = np.arange(0.0, 200 * NS, 2e-12)
    fast = square(time, 0.25 * NS)
    slow = np.where(time < 180.01 * NS, square(time, 2 * NS, 0.03 * NS), square(time, 4 * NS, 0.03 * NS))
    with pytest.raises(Unsettled):
        division_start(time, fast, slow, VDD / 2, 16, 10)


def test_garbled_or_stopped_is_not_unsettled():
    ends = np.arange(1, 11) * NS
    garbled = np.ones(10)
    garbled[-1] = np.nan
    failures = []
    for check in (
        lambda: tail_value(ends, garbled, 5 * NS, 0.01),
        lambda: tail_value(ends, np.ones(9), 5 * NS, 0.01),
        lambda: settling_time(ends - NS, ends, garbled, 1.0, 0.02, NS),
    ):
        with pytest.raises(ValueError) as error:
            check()
        failures.append(error.value)
    time = uneven_grid(100 * NS, 2e-12, 5e-12)
    stopped = clock(time, 0.25 * NS, 0.0, VDD, runts_until=0.0)
    stopped[time > 50 * NS] = VDD
    with pytest.raises(ValueError) as error:
        full_swing_start(time, stopped, VDD)
    failures.append(error.value)
    assert not any(isinstance(failure, Unsettled) for failure in failures)


# run lengths
def bias_run(tau, log):
    """A run of a bias current settling with tau, cut at its length and measured as the bench does."""
    def attempt(run):
        log.append(run)
        time = np.linspace(0.0, run, int(round(run / 20e-12)) + 1)
        values = 34.6e-6 * (1 - np.exp(-time / tau))
        cut = windows(time, values, 0.0, NS)
        final = tail_value(cut.ends, cut.means, 20 * NS, 0.002)
        return final, settling_time(cut.starts, cut.ends, cut.means, final, 0.02, 20 * NS)
    return attempt


RUNS = (200 * NS, 450 * NS, 900 * NS)


def test_settled_run_takes_the_first_length_that_settles():
    tried, said = [], []
    run, (final, settled) = settled_run(RUNS, bias_run(50 * NS, tried), said.append)

    # Still moving 200 ns after en, within 2% from tau ln 50 in the 450 ns run
    assert tried == [200 * NS, 450 * NS]
    assert run == 450 * NS
    assert final == pytest.approx(34.6e-6, rel=5e-4)
    assert settled == pytest.approx(50 * NS * np.log(50), abs=1.5 * NS)
    assert len(said) == 1 and "200 ns" in said[0] and "450 ns" in said[0]

    # Half the time constant settles in the first run at half the time
    tried = []
    run, (final, settled) = settled_run(RUNS, bias_run(25 * NS, tried), said.append)
    assert tried == [200 * NS] and run == 200 * NS
    assert settled == pytest.approx(25 * NS * np.log(50), abs=1.5 * NS)


def test_settled_run_fails_when_the_last_length_is_still_moving():
    tried, said = [], []
    with pytest.raises(Unsettled):
        settled_run(RUNS, bias_run(1000 * NS, tried), said.append)
    assert tried == list(RUNS)
    assert len(said) == 2


def test_settled_run_stops_at_once_on_another_failure():
    tried = []

    def broken(run):
        tried.append(run)
        raise ValueError("clock stopped")

    with pytest.raises(ValueError, match="clock stopped"):
        settled_run(RUNS, broken, lambda line: None)
    assert tried == [200 * NS]


def test_settled_run_refuses_bad_lengths():
    tried = []
    for runs in ((), (200 * NS, 200 * NS), (450 * NS, 200 * NS), (-200 * NS,), (np.nan,), (200 * NS, np.inf)):
        with pytest.raises(ValueError):
            settled_run(runs, bias_run(50 * NS, tried), lambda line: None)
    assert tried == []


# one start run as the bench reads it
def bench_module():
    path = Path(__file__).resolve().parent.parent / "benches" / "startup.py"
    spec = importlib.util.spec_from_file_location("startup_bench", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def start_wave(bias_tau=20 * NS, clock_from=40 * NS, stop=205 * NS):
    """en at 5 ns, a bias current settling with bias_tau, a tank growing from 25 ns, clocks from clock_from."""
    time = np.arange(0.0, stop, 5e-12)
    after = np.clip(time - 5 * NS, 0.0, None)
    hertz = 3.7e9
    envelope = 0.6 / (1 + np.exp(-(time - 25 * NS) / (1.5 * NS)))
    phase = np.clip(time - clock_from, 0.0, None) * hertz
    running = time >= clock_from
    clock = np.where(running & (phase % 1 < 0.5), VDD, 0.0)

    # f16 toggles every 8 cycles of ckfb, a tenth of a cycle after it
    divided = np.where(running & (phase >= 0.1) & (np.floor(phase - 0.1) // 8 % 2 == 0), VDD, 0.0)
    return {
        "time": time,
        "v(en)": np.clip((time - 5 * NS) / (100e-12), 0.0, 1.0) * VDD,
        "v(tp)": 0.7 + envelope * np.sin(2 * np.pi * hertz * time),
        "v(tn)": 0.7 - envelope * np.sin(2 * np.pi * hertz * time),
        "i(vsense)": 34.6e-6 * (1 - np.exp(-after / bias_tau)),
        "i(vdd)": np.full_like(time, -8e-3),
        "v(ckfb)": clock, "v(ckfbb)": VDD - clock, "v(ckout)": clock, "v(ckoutb)": VDD - clock,
        "v(f16)": divided,
    }


def test_start_figures_of_a_known_run():
    bench = bench_module()
    figures, worst, which, _ = bench.start_figures(start_wave(), VDD, bench.WEAKEST)
    assert figures["ib_vco_ua"] == pytest.approx(34.6, rel=1e-3)
    assert figures["swing_diff_vpk"] == pytest.approx(1.2, rel=0.01)
    assert figures["supply_ma"] == pytest.approx(8.0)
    assert figures["frequency_ghz"] == pytest.approx(3.7, rel=1e-3)
    assert figures["bias_time_ns"] == pytest.approx(20 * np.log(50), abs=1.2)
    assert figures["clock_time_ns"] == pytest.approx(35.0, abs=0.1)
    assert figures["divider_time_ns"] == pytest.approx(35.0, abs=0.1)
    assert which == "bias" and worst == pytest.approx(figures["time_1111_ns"] * NS)

    # Code 1000 names its figures, and a later clock is the slowest part
    figures, worst, which, _ = bench.start_figures(start_wave(clock_from=120 * NS), VDD, bench.FIRST)
    assert figures["clock_time_1000_ns"] == pytest.approx(115.0, abs=0.1)
    assert which in ("clocks", "divider") and worst == pytest.approx(115 * NS, abs=0.1 * NS)


def test_start_figures_tell_a_slow_tail_from_a_broken_run():
    bench = bench_module()

    # A bias current with a 50 ns time constant still creeps 200 ns after en
    with pytest.raises(Unsettled):
        bench.start_figures(start_wave(bias_tau=50 * NS), VDD, bench.WEAKEST)
    figures, _, _, _ = bench.start_figures(start_wave(bias_tau=50 * NS, stop=455 * NS), VDD, bench.WEAKEST)
    assert figures["bias_time_ns"] == pytest.approx(50 * np.log(50), abs=1.5)

    # A stopped clock or a missing vector fails at once
    wave = start_wave()
    wave["v(ckout)"] = np.where(wave["time"] < 150 * NS, wave["v(ckout)"], 0.0)
    with pytest.raises(bench.BenchError):
        bench.start_figures(wave, VDD, bench.WEAKEST)
    wave = start_wave()
    del wave["v(f16)"]
    with pytest.raises(KeyError):
        bench.start_figures(wave, VDD, bench.WEAKEST)


def test_start_run_names():
    bench = bench_module()
    assert bench.run_name(bench.WEAKEST, bench.START_RUNS[0]) == "start_1111"
    assert bench.run_name(bench.FIRST, 450 * NS) == "start_1000_450ns"
