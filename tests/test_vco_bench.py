"""Oscillator bench arithmetic"""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from sawyer.vco_measure import (
    clock_margin, codes_by_distance, divider_periods, divides_cleanly, frequency, harmonics, largest_step,
    least_overlap, least_passing, lock_gain, lock_point, nearest_gain, pulse_capacitance, read_columns,
    settled_mean, slope_at, steepest, tank_drive, tank_figures, value_at, worst_magnitude, worst_ratio,
)

ROOT = Path(__file__).resolve().parent.parent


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
def pulse_trace(capacitance, ripple=1e-3, drift=1e-7, settle=None):
    """Control pulse of 20 mV from 2 to 4 ns, charge through a 0.1 ns time constant, with ripple and drift."""
    hertz = 4.0e9
    time = np.arange(0, 6e-9, 1 / (hertz * 100))
    tau, step = 0.1e-9, 0.02
    up = np.where(time > 2e-9, 1 - np.exp(-(time - 2e-9) / tau), 0.0)
    down = np.where(time > 4e-9, 1 - np.exp(-(time - 4e-9) / tau), 0.0)
    volts = 0.9 + step * (up - down)
    current = capacitance * step / tau * (np.where(time > 2e-9, np.exp(-(time - 2e-9) / tau), 0.0)
                                          - np.where(time > 4e-9, np.exp(-(time - 4e-9) / tau), 0.0))
    current += ripple * np.sin(4 * np.pi * hertz * time + 0.4) + drift
    if settle is not None:
        current += settle * np.exp(-time / 0.5e-9)
    samples = np.arange(0.1e-9, 5.95e-9, 1 / hertz)
    windows = [(1.0e-9, 1.95e-9), (3.0e-9, 3.95e-9), (5.0e-9, 5.95e-9)]
    return time, current, volts, samples, windows


def test_pulse_capacitance_through_ripple_and_drift():
    for farads in (0.15e-12, 0.30e-12):
        mean, up, down = pulse_capacitance(*pulse_trace(farads))
        assert mean == pytest.approx(farads, rel=0.02)
    mean, up, down = pulse_capacitance(*pulse_trace(0.15e-12, drift=-1.5e-7))
    assert mean == pytest.approx(0.15e-12, rel=0.02)
    assert up < mean < down


def test_pulse_capacitance_refuses_unsettled_or_reversed_charge():
    with pytest.raises(ValueError):
        pulse_capacitance(*pulse_trace(0.15e-12, drift=5e-6))
    time, current, volts, samples, windows = pulse_trace(0.15e-12, settle=-1e-4)
    windows[0] = (0.1e-9, 0.6e-9)
    with pytest.raises(ValueError):
        pulse_capacitance(time, current, volts, samples, windows)
    time, current, volts, samples, windows = pulse_trace(0.15e-12)
    with pytest.raises(ValueError):
        pulse_capacitance(time, -current, volts, samples, windows)


def test_pulse_capacitance_needs_samples_windows_and_a_pulse():
    time, current, volts, samples, windows = pulse_trace(0.15e-12)
    with pytest.raises(ValueError):
        pulse_capacitance(time, current, volts, samples[:2], windows)
    with pytest.raises(ValueError):
        pulse_capacitance(time, current, volts, samples, windows[:2])
    with pytest.raises(ValueError):
        pulse_capacitance(time, current, np.full_like(volts, 0.9), samples, windows)
    current[10] = np.inf
    with pytest.raises(ValueError):
        pulse_capacitance(time, current, volts, samples, windows)


def test_settled_mean_counts_its_samples():
    samples = np.arange(10.0)
    assert settled_mean(samples, 2 * samples, 6, 9) == pytest.approx(15.0)
    with pytest.raises(ValueError):
        settled_mean(samples, 2 * samples, 8.5, 9)


# tank swing and drive
def tank(swing=0.4, common=0.56, second=0.04, phase_deg=90.0, hertz=4.1e9, stop=3e-9):
    time = np.arange(0, stop, 1 / (hertz * 80))
    wt = 2 * np.pi * hertz * time + 0.7
    extra = second * np.sin(2 * wt + np.radians(phase_deg))
    return time, common + swing * np.sin(wt) + extra, common - swing * np.sin(wt) + extra


def test_harmonics_of_known_sines():
    hertz = 4.0e9
    time = np.arange(0, 2e-9, 1 / (hertz * 50))
    values = 0.5 + 0.3 * np.sin(2 * np.pi * hertz * time + 1.0) + 0.05 * np.sin(4 * np.pi * hertz * time - 0.5)
    mean, parts = harmonics(time, values, hertz, 0.2e-9, 1.95e-9)
    assert mean == pytest.approx(0.5, abs=1e-3)
    assert abs(parts[1]) == pytest.approx(0.3, rel=5e-3)
    assert abs(parts[2]) == pytest.approx(0.05, rel=1e-2)
    with pytest.raises(ValueError):
        harmonics(time, values, hertz, 1.7e-9, 1.95e-9)
    with pytest.raises(ValueError):
        harmonics(time, values, hertz, 0.2e-9, 2.5e-9)


def test_tank_drive_recovers_swing_common_mode_and_harmonic():
    for phase in (90.0, 200.0):
        time, plus, minus = tank(phase_deg=phase)
        drive = tank_drive(time, plus, minus, 4.1e9, 1.0e-9, 2.9e-9)
        assert drive["swing"] == pytest.approx(0.4, rel=1e-3)
        assert drive["common_mode"] == pytest.approx(0.56, abs=1e-3)
        assert drive["second_ratio"] == pytest.approx(0.1, rel=1e-2)
        assert drive["second_phase_deg"] == pytest.approx(phase, abs=1.0)
    time, plus, minus = tank(swing=0.2)
    assert tank_drive(time, plus, minus, 4.1e9, 1.0e-9, 2.9e-9)["swing"] == pytest.approx(0.2, rel=1e-3)


def test_tank_drive_rejects_garbled():
    time, plus, minus = tank()
    with pytest.raises(ValueError):
        tank_drive(time, plus, minus[:-1], 4.1e9, 1.0e-9, 2.9e-9)
    with pytest.raises(ValueError):
        tank_drive(time, plus, plus, 4.1e9, 1.0e-9, 2.9e-9)
    plus[40] = np.nan
    with pytest.raises(ValueError):
        tank_drive(time, plus, minus, 4.1e9, 1.0e-9, 2.9e-9)


# divider judged behind the buffer
def divided(input_hertz=5e9, ratio=2, cycles=40, vdd=1.71, low=0.0, high=None, skip=None):
    high = vdd if high is None else high
    time = np.arange(0, cycles / input_hertz, 1 / (input_hertz * 50))
    phase = (time * input_hertz / ratio) % 1.0
    output = np.where(phase < 0.45, high, low)
    if skip is not None:
        gone = (time >= skip / input_hertz) & (time < (skip + ratio) / input_hertz)
        output = np.where(gone, low, output)
    return time, output


def test_divides_cleanly_by_two_and_four():
    time, output = divided()
    assert divides_cleanly(time, output, 1.71, 5e9, 2, 3.2e-9, 8e-9)
    assert not divides_cleanly(time, output, 1.71, 5e9, 4, 3.2e-9, 8e-9)
    time, output = divided(ratio=4)
    assert divides_cleanly(time, output, 1.71, 5e9, 4, 3.2e-9, 8e-9)
    assert not divides_cleanly(time, output, 1.71, 5e9, 2, 3.2e-9, 8e-9)


def test_divides_cleanly_fails_a_lost_edge_or_short_swing():
    time, output = divided(skip=30)
    assert not divides_cleanly(time, output, 1.71, 5e9, 2, 3.2e-9, 8e-9)
    time, output = divided(low=0.3)
    assert not divides_cleanly(time, output, 1.71, 5e9, 2, 3.2e-9, 8e-9)
    time, output = divided(high=1.4)
    assert not divides_cleanly(time, output, 1.71, 5e9, 2, 3.2e-9, 8e-9)
    time = np.arange(0, 8e-9, 4e-12)
    assert not divides_cleanly(time, np.zeros_like(time), 1.71, 5e9, 2, 3.2e-9, 8e-9)


def test_divides_cleanly_rejects_garbled():
    time, output = divided()
    with pytest.raises(ValueError):
        divides_cleanly(time, output[:-1], 1.71, 5e9, 2, 3.2e-9, 8e-9)
    with pytest.raises(ValueError):
        divides_cleanly(time, output, 1.71, 5e9, 2, 8e-9, 3.2e-9)
    output = output.astype(float)
    output[5] = np.nan
    with pytest.raises(ValueError):
        divides_cleanly(time, output, 1.71, 5e9, 2, 3.2e-9, 8e-9)


# least swing
def test_least_passing_brackets_the_threshold_from_above():
    for threshold in (0.137, 0.41):
        tried = []

        def passes(value):
            tried.append(value)
            return value >= threshold

        found = least_passing(passes, 0.02, 1.0, 7)
        assert threshold <= found <= threshold * (1.0 / 0.02) ** (1 / 2 ** 7)
        assert len(tried) == 9


def test_least_passing_at_the_ends():
    assert least_passing(lambda value: value >= 1.5, 0.02, 1.0, 7) is None
    assert least_passing(lambda value: True, 0.02, 1.0, 7) == 0.02
    with pytest.raises(ValueError):
        least_passing(lambda value: True, 1.0, 0.02, 7)
    with pytest.raises(ValueError):
        least_passing(lambda value: True, 0.0, 1.0, 7)


def test_clock_margin_takes_the_least_swing_in_either_order():
    assert clock_margin([0.42, 0.31, 0.55], 0.1) == (pytest.approx(0.31), pytest.approx(3.1))
    assert clock_margin([0.55, 0.42, 0.31][::-1], 0.2) == (pytest.approx(0.31), pytest.approx(1.55))
    assert clock_margin([0.3], 0.4)[1] == pytest.approx(0.75)


def test_clock_margin_rejects_garbled():
    with pytest.raises(ValueError):
        clock_margin([], 0.1)
    with pytest.raises(ValueError):
        clock_margin([0.3, np.nan], 0.1)
    with pytest.raises(ValueError):
        clock_margin([0.3], 0.0)
    with pytest.raises(ValueError):
        clock_margin([0.3, -0.1], 0.1)


# whole feedback divider
def test_worst_ratio_of_a_clean_divider():
    time, output = divided(ratio=32, cycles=200)
    assert worst_ratio(time, output, 1.71, 5e9, 32, 0, 40e-9) == pytest.approx(32, abs=0.02)
    time, output = divided(ratio=16, cycles=200)
    assert worst_ratio(time, output, 1.71, 5e9, 32, 0, 40e-9) == pytest.approx(16, abs=0.02)


def pulses(rises, input_hertz=5e9, high_cycles=10, vdd=1.71):
    time = np.arange(0, 200 / input_hertz, 1 / (input_hertz * 20))
    cycles = time * input_hertz
    output = np.zeros_like(time)
    for rise in rises:
        output[(cycles >= rise) & (cycles < rise + high_cycles)] = vdd
    return time, output


def test_worst_ratio_picks_the_period_furthest_off_in_either_order():
    time, output = pulses([10, 42, 73, 105, 139, 171])
    assert worst_ratio(time, output, 1.71, 5e9, 32, 0, 40e-9) == pytest.approx(34, abs=0.05)
    time, output = pulses([10, 44, 76, 108, 139, 171])
    assert worst_ratio(time, output, 1.71, 5e9, 32, 0, 40e-9) == pytest.approx(34, abs=0.05)
    time, output = pulses([10, 42, 74, 103, 135, 167])
    assert worst_ratio(time, output, 1.71, 5e9, 32, 0, 40e-9) == pytest.approx(29, abs=0.05)


def test_worst_ratio_is_zero_without_division():
    time, output = divided(ratio=32, cycles=200, high=1.3)
    assert worst_ratio(time, output, 1.71, 5e9, 32, 0, 40e-9) == 0.0
    time, output = divided(ratio=32, cycles=80)
    assert worst_ratio(time, output, 1.71, 5e9, 32, 0, 16e-9) == 0.0
    time = np.arange(0, 40e-9, 4e-12)
    assert worst_ratio(time, np.zeros_like(time), 1.71, 5e9, 32, 0, 40e-9) == 0.0


def test_worst_ratio_rejects_garbled():
    time, output = divided(ratio=32, cycles=200)
    with pytest.raises(ValueError):
        worst_ratio(time, output[:-1], 1.71, 5e9, 32, 0, 40e-9)
    with pytest.raises(ValueError):
        worst_ratio(time, output, 1.71, 5e9, 0, 0, 40e-9)
    with pytest.raises(ValueError):
        divider_periods(time, output, 1.71, 5e9, 40e-9, 0)


# bank step
def test_largest_step_in_either_order():
    falling = [4.20e9, 4.155e9, 4.115e9, 4.08e9]
    assert largest_step(falling) == (pytest.approx(45e6), 0)
    assert largest_step(falling[::-1]) == (pytest.approx(45e6), 2)
    assert largest_step([4.20e9, 4.17e9, 4.12e9]) == (pytest.approx(50e6), 1)


def test_largest_step_rejects_garbled():
    with pytest.raises(ValueError):
        largest_step([4.0e9])
    with pytest.raises(ValueError):
        largest_step([4.0e9, np.nan, 3.9e9])


# tank admittance
def tank_admittance(resistance=300.0, inductance=1.0e-9, capacitance=1.6e-12, gm=20e-3):
    hertz = np.linspace(2.5e9, 5.0e9, 801)
    omega = 2 * np.pi * hertz
    conductance = np.full_like(hertz, 1 / resistance - gm / 2)
    susceptance = omega * capacitance - 1 / (omega * inductance)
    return hertz, conductance, susceptance


def test_tank_figures_of_a_parallel_tank():
    for resistance, gm in ((300.0, 20e-3), (150.0, 60e-3)):
        tank = tank_figures(*tank_admittance(resistance=resistance, gm=gm), gm)
        omega = 1 / np.sqrt(1.0e-9 * 1.6e-12)
        assert tank["hertz"] == pytest.approx(omega / (2 * np.pi), rel=1e-4)
        assert tank["loss"] == pytest.approx(1 / resistance, rel=1e-6)
        assert tank["loop_gain"] == pytest.approx(gm * resistance / 2, rel=1e-6)
        assert tank["q"] == pytest.approx(omega * resistance * 1.6e-12, rel=2e-3)


def test_tank_figures_reject_a_tank_that_does_not_resonate_or_loses_nothing():
    hertz, conductance, susceptance = tank_admittance()
    with pytest.raises(ValueError):
        tank_figures(hertz, conductance, susceptance + 1.0, 20e-3)
    with pytest.raises(ValueError):
        tank_figures(hertz, conductance, -susceptance, 20e-3)
    with pytest.raises(ValueError):
        tank_figures(hertz, conductance - 1.0, susceptance, 20e-3)
    with pytest.raises(ValueError):
        tank_figures(hertz, conductance, susceptance, 0.0)
    conductance[5] = np.nan
    with pytest.raises(ValueError):
        tank_figures(hertz, conductance, susceptance, 20e-3)


def test_read_columns(tmp_path):
    table = tmp_path / "tank.txt"
    table.write_text("frequency conductance susceptance\n2.5e9 1e-3 -2e-3\n2.6e9 1.1e-3 -1e-3\n")
    data = read_columns(table, ("frequency", "conductance", "susceptance"))
    assert data["susceptance"][1] == pytest.approx(-1e-3)
    with pytest.raises(ValueError):
        read_columns(table, ("time", "conductance", "susceptance"))
    table.write_text("frequency conductance susceptance\n2.5e9 1e-3 -2e-3\n2.6e9 1.1e-3\n")
    with pytest.raises(ValueError):
        read_columns(table, ("frequency", "conductance", "susceptance"))
    table.write_text("frequency conductance susceptance\n2.6e9 1e-3 -2e-3\n2.5e9 1.1e-3 nan\n")
    with pytest.raises(ValueError):
        read_columns(table, ("frequency", "conductance", "susceptance"))
    with pytest.raises(ValueError):
        read_columns(tmp_path / "absent.txt", ("frequency", "conductance", "susceptance"))


# cells the bench needs
CELL_PORTS = {
    "vco": "vdd vss en vctrl vmid b0 b1 b2 b3 ib_vco tp tn ct",
    "bias": "vdd vss en ib_cp ib_vco vmid",
    "clkbuf": "vdd vss inp inn ck ckb",
    "etspc_div2": "vdd vss ck rstb q qb",
    "tspc_div2": "vdd vss ck rstb q qb",
    "pfd": "vdd vss ref fb en up upb dn dnb",
}


def run_bench_on(tmp_path, ports):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join(f".subckt {name} {text}\nr1 vdd vss 1k\n.ends\n" for name, text in ports.items()))
    header = tmp_path / "header.spice"
    header.write_text("* nokit\n")
    folder = tmp_path / "run"
    environment = dict(os.environ, SIGNOFF_CORNER="tt", SIGNOFF_VDD="1.8", SIGNOFF_HEADER=str(header),
                       SIGNOFF_NETLIST=str(netlist), SIGNOFF_DIR=str(folder))
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "vco.py")], cwd=ROOT, env=environment,
                            stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True, timeout=60)
    return result, folder


@pytest.mark.parametrize("missing", ["bias", "clkbuf", "pfd"])
def test_bench_fails_without_a_cell(tmp_path, missing):
    print(f"oscillator bench without {missing}")
    ports = {name: text for name, text in CELL_PORTS.items() if name != missing}
    result, folder = run_bench_on(tmp_path, ports)
    assert result.returncode == 1
    assert missing in result.stderr
    assert not list(folder.glob("*.sp"))


def test_bench_fails_on_wrong_ports(tmp_path):
    ports = dict(CELL_PORTS, bias="vdd vss en ib_cp ib_vco ib_buf vmid")
    result, folder = run_bench_on(tmp_path, ports)
    assert result.returncode == 1
    assert "bias ports" in result.stderr
    assert not list(folder.glob("*.sp"))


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
