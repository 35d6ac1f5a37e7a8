"""Model fit tests: bench output, tuning curves, filter admittance"""

import math

import numpy as np
import pytest

from sawyer import fit

CODE_ROWS = "\n".join(
    f"code {code:04b}: 0.350 V {4.30 - 0.04 * code:.4f} GHz 1.390 V {4.20 - 0.04 * code:.4f} GHz "
    f"0.900 V {4.26 - 0.04 * code:.4f} GHz"
    for code in range(16)
)
LOCK_ROW = "lock code 0111: 0.350 V 4.0200 GHz 0.700 V 4.0100 GHz 0.900 V 4.0000 GHz 1.390 V 3.9200 GHz"
FIGURE_ROWS = "lock_code = 7\nlock_vctrl_v = 0.9\nlock_gain_mhz_per_v = 70.0\nctrl_cap_pf = 0.18\n"
OSCILLATOR_TEXT = "running 16 codes at tt\ncode 0000: 16 levels\ncode 0001: 3 levels\n" + CODE_ROWS + "\n" + LOCK_ROW + "\n" + FIGURE_ROWS


def held_text(slope=300e-6, null=10e-12, lags=(0.0, 14.0, 10.3, 9.9)):
    """Pump bench output as printed today: held runs on a straight charge line, no slope figures."""
    lines = ["search step 1: 3 held runs"]
    for lag in lags:
        charge = -slope * (lag * 1e-12 - null)
        lines.append(f"  mid 0.900 V: lag {lag:8.3f} ps, {charge * 1e15:8.4f} fC a cycle")
        lines.append(f"  low 0.350 V: lag {lag:8.3f} ps, {5 * charge * 1e15:8.4f} fC a cycle")
    lines += [f"phase_error_ps = {null * 1e12 + 3:.4f}", f"phase_error_ps_mid = {null * 1e12:.4f}", "spur_dbc = -70.0"]
    return "\n".join(lines) + "\n"


# Printed figures
def test_figures_are_read_and_checked():
    text = "some words = more words\nalpha = 1.5\n  beta = -2e-3\nalpha = 1.5\n"
    assert fit.figures_of(text) == {"alpha": 1.5, "beta": -2e-3}
    with pytest.raises(fit.FitError):
        fit.figures_of("alpha = 1.5\nalpha = 1.6\n")
    with pytest.raises(fit.FitError):
        fit.figures_of("alpha = 1.5x\n")
    with pytest.raises(fit.FitError):
        fit.figures_of("alpha = nan\n")


# Detector and pump
def test_pump_slope_from_the_held_runs():
    pump = fit.pump_fit(held_text())
    assert pump.null_lag_s == pytest.approx(10e-12)
    assert pump.slope_null_a == pytest.approx(300e-6, rel=1e-3)
    assert pump.slope_minus60_a == pump.slope_plus60_a == pump.slope_null_a
    assert len(pump.notes) == 3
    doubled = fit.pump_fit(held_text(slope=600e-6))
    assert doubled.slope_null_a == pytest.approx(600e-6, rel=1e-3)


def test_pump_slopes_printed_by_the_bench_win():
    text = held_text() + "icp_ua = 205\nslope_null_ua = -230\nslope_minus60_ua = 210\nslope_plus60_ua = 198\n"
    pump = fit.pump_fit(text)
    assert pump.slope_null_a == pytest.approx(230e-6)
    assert pump.slope_minus60_a == pytest.approx(210e-6)
    assert pump.slope_plus60_a == pytest.approx(198e-6)
    assert pump.icp_a == pytest.approx(205e-6)
    assert pump.notes == []

    # The two outer slopes are kept apart, in either order
    for minus, plus in ((210, 198), (198, 210)):
        text = held_text() + f"slope_null_ua = 230\nslope_minus60_ua = {minus}\nslope_plus60_ua = {plus}\n"
        pump = fit.pump_fit(text)
        assert pump.slope_minus60_a == pytest.approx(minus * 1e-6)
        assert pump.slope_plus60_a == pytest.approx(plus * 1e-6)


def test_pump_fit_refuses_missing_or_bad_input():
    with pytest.raises(fit.FitError):
        fit.pump_fit(held_text().replace("phase_error_ps_mid", "phase_error_ps_middle"))
    with pytest.raises(fit.FitError):
        fit.pump_fit(held_text(lags=(0.0, 40.0)))
    with pytest.raises(fit.FitError):
        fit.pump_fit(held_text(null=70e-12, lags=(60.0, 70.0, 80.0)))
    with pytest.raises(fit.FitError):
        fit.pump_fit(held_text() + "slope_null_ua = 0.5\nslope_minus60_ua = 200\nslope_plus60_ua = 200\n")


# Oscillator
def test_oscillator_output_is_read():
    oscillator = fit.oscillator_fit(OSCILLATOR_TEXT)
    assert oscillator.lock_code == 7
    assert oscillator.lock_gain_hz_per_v == pytest.approx(-70e6)
    assert oscillator.ctrl_cap_f == pytest.approx(0.18e-12)
    assert len(oscillator.points[7]) == 4
    assert oscillator.points[3][0] == (0.35, pytest.approx(4.18e9))


def test_oscillator_output_must_be_whole():
    with pytest.raises(fit.FitError):
        fit.oscillator_fit(OSCILLATOR_TEXT.replace("code 0101: 0.350", "code 0101 0.350"))
    with pytest.raises(fit.FitError):
        fit.oscillator_fit(OSCILLATOR_TEXT.replace("1.390 V 4.0000 GHz", "1.390 V 4.0000 GHz junk", 1))
    with pytest.raises(fit.FitError):
        fit.oscillator_fit(OSCILLATOR_TEXT.replace(LOCK_ROW, ""))
    with pytest.raises(fit.FitError):
        fit.oscillator_fit(OSCILLATOR_TEXT.replace("ctrl_cap_pf = 0.18", ""))
    with pytest.raises(fit.FitError):
        fit.oscillator_fit(OSCILLATOR_TEXT.replace("ctrl_cap_pf = 0.18", "ctrl_cap_pf = -0.014"))


def test_tuning_curve_holds_a_parabola():
    grid = np.arange(0.0, 1.8025, 0.005)

    def parabola(v):
        return 4.0e9 - 100e6 * (v - 0.9) + 40e6 * (v - 0.9) ** 2

    points = [(v, parabola(v)) for v in (1.39, 0.35, 0.9)]
    curve = fit.tuning_curve(points, grid)
    inside = (grid >= 0.35) & (grid <= 1.39)
    assert np.max(np.abs(curve[inside] - parabola(grid[inside]))) < 1e3
    slope = np.diff(curve) / 0.005
    k = int(round(0.9 / 0.005))
    assert slope[k] == pytest.approx(-100e6 + 40e6 * 0.005, rel=1e-3)

    # Outside the samples the slope is held
    assert slope[10] == pytest.approx(slope[20], rel=1e-6)


def test_tuning_curve_refuses_one_voltage():
    with pytest.raises(fit.FitError):
        fit.tuning_curve([(0.9, 4e9), (0.9, 4.1e9)], np.linspace(0, 1.8, 10))


def test_band_table_from_the_oscillator_output():
    oscillator = fit.oscillator_fit(OSCILLATOR_TEXT)
    grid, table = fit.band_table(oscillator, 1.8)
    assert table.shape == (16, grid.size)
    assert grid[0] == 0.0 and grid[-1] == pytest.approx(1.8)
    assert np.interp(0.9, grid, table[7]) == pytest.approx(4.0e9, abs=1e3)
    assert np.interp(0.9, grid, table[3]) == pytest.approx(4.14e9, abs=1e3)


# Filter and wiring
def admittance(frequency, r, c1, c2):
    omega = 2 * math.pi * frequency
    return 1j * omega * c2 + 1j * omega * c1 / (1 + 1j * omega * r * c1)


def test_filter_fit_recovers_r_c1_c2():
    frequency = np.geomspace(1e3, 3e8, 111)
    for values in ((22e3, 15e-12, 0.21e-12), (22e3, 3.75e-12, 0.21e-12), (26e3, 16.5e-12, 0.4e-12)):
        r, c1, c2, worst = fit.fit_filter(frequency, admittance(frequency, *values))
        assert (r, c1, c2) == pytest.approx(values, rel=1e-6)
        assert worst < 1e-6


def test_filter_fit_reports_a_network_it_cannot_fit():
    frequency = np.geomspace(1e3, 3e8, 111)
    measured = admittance(frequency, 22e3, 15e-12, 0.21e-12) + 1 / 1e4
    assert fit.fit_filter(frequency, measured)[3] > 0.03


def test_spice_values_and_wiring(tmp_path):
    assert fit.spice_value("10f") == pytest.approx(1e-14)
    assert fit.spice_value("2.5p") == pytest.approx(2.5e-12)
    assert fit.spice_value("1meg") == pytest.approx(1e6)
    with pytest.raises(fit.FitError):
        fit.spice_value("10ff")
    assert fit.wiring_capacitance() > 0
    level = tmp_path / "pll.spice"
    level.write_text(".subckt pll vdd vss vctrl\ncwvctrl vctrl vss 12f\n.ends\n")
    assert fit.wiring_capacitance(level) == pytest.approx(12e-15)
    level.write_text(".subckt pll vdd vss vctrl\ncwother vctrl vss 12f\n.ends\n")
    with pytest.raises(fit.FitError):
        fit.wiring_capacitance(level)


def test_admittance_columns_must_be_whole(tmp_path):
    names = ["frequency", "yfr", "yfi", "ypr", "ypi"]
    rows = "\n".join(f" {1e3 * 1.1 ** k:.6e} 1e-10 1e-7 1e-10 1e-7" for k in range(12))
    (tmp_path / "good.txt").write_text(" " + " ".join(names) + "\n" + rows + "\n")
    table = fit.read_columns(tmp_path / "good.txt", names)
    assert table["yfi"][0] == pytest.approx(1e-7)
    (tmp_path / "bad.txt").write_text(" " + " ".join(names) + "\n" + rows.replace("1e-7", "x", 1) + "\n")
    with pytest.raises(fit.FitError):
        fit.read_columns(tmp_path / "bad.txt", names)
    (tmp_path / "header.txt").write_text(" frequency yfr\n" + rows + "\n")
    with pytest.raises(fit.FitError):
        fit.read_columns(tmp_path / "header.txt", names)


# Loop bench's locking point
def test_move_to_point_shifts_one_code():
    from sawyer.loopmodel import ModelParameters
    grid = np.arange(0.0, 1.8025, 0.005)
    table = np.array([4.0e9 + (8 - code) * 40e6 - 100e6 * (grid - 0.9) for code in range(16)])
    parameters = ModelParameters(
        corner="test", vdd=1.8, vmid=0.9, compliance_low_v=0.35, compliance_high_v=1.39, null_lag_s=0.0,
        slope_null_a=2e-4, slope_minus60_a=2e-4, slope_plus60_a=2e-4, reset_s=150e-12, r_ohm=22e3,
        c1_f=15e-12, c2_f=0.5e-12, preset_s=0.2e-6, grid_start_v=0.0, grid_step_v=0.005,
        band_hz=table.copy(), lock_code=8,
    )
    shift = fit.move_to_point(parameters, 7, 0.95, 4.036e9)
    assert shift == pytest.approx(4.036e9 - (4.04e9 - 5e6))
    assert parameters.frequency(7, 0.95) == pytest.approx(4.036e9)
    assert parameters.lock_code == 7
    assert parameters.lock_vctrl() == pytest.approx(0.95 + 0.036e9 / 100e6)
    assert np.array_equal(parameters.band_hz[8], table[8])
    with pytest.raises(fit.FitError):
        fit.move_to_point(parameters, 7, 0.95, 4.1e9)


# Pump currents against the output voltage
def write_sweep(path, volts, current, header="v-sweep i(vout)"):
    rows = "\n".join(f" {v:.6e} {i:.6e}" for v, i in zip(volts, current))
    path.write_text(f" {header}\n{rows}\n")


def pump_sweeps(source=200e-6, sink=210e-6, rest=1e-9):
    """Sweeps as ngspice writes them: a source falling above 1.4 V and a sink falling below 0.3 V."""
    volts = np.arange(0.0, 1.8001, 0.005)
    source_a = source * np.clip((1.75 - volts) / 0.35, 0.0, 1.0)
    sink_a = sink * np.clip(volts / 0.3, 0.0, 1.0)
    return (volts, np.full(volts.size, rest)), (volts, rest + source_a), (volts, rest - sink_a)


def test_pump_currents_from_the_three_sweeps():
    off, source, sink = pump_sweeps()
    currents = fit.pump_currents_from(off, source, sink, 0.9)
    assert np.interp(0.9, currents.volts, currents.source_a) == pytest.approx(200e-6)
    assert np.interp(0.9, currents.volts, currents.sink_a) == pytest.approx(210e-6)

    # Shares against vmid, and the ends where each falls to 90%
    grid = np.arange(0.0, 1.8025, 0.005)
    source_share, sink_share = currents.shares(grid, 0.9)
    assert np.interp(1.575, grid, source_share) == pytest.approx(0.5, abs=1e-6)
    assert np.interp(0.15, grid, sink_share) == pytest.approx(0.5, abs=1e-6)
    assert np.interp(0.9, grid, source_share) == pytest.approx(1.0)
    low, high = currents.compliance(0.9)
    assert low == pytest.approx(0.265, abs=0.006)
    assert high == pytest.approx(1.435, abs=0.006)

    # Source and sink stay apart, in either order
    other = fit.pump_currents_from(*pump_sweeps(source=210e-6, sink=200e-6), 0.9)
    assert np.interp(0.9, other.volts, other.source_a) == pytest.approx(210e-6)
    assert np.interp(0.9, other.volts, other.sink_a) == pytest.approx(200e-6)


def test_pump_currents_refuse_swapped_or_unequal_sweeps():
    off, source, sink = pump_sweeps()
    with pytest.raises(fit.FitError):
        fit.pump_currents_from(off, sink, source, 0.9)
    with pytest.raises(fit.FitError):
        fit.pump_currents_from(off, (source[0][:-1], source[1][:-1]), sink, 0.9)


def test_sweep_file_must_be_whole(tmp_path):
    off, _, _ = pump_sweeps()
    write_sweep(tmp_path / "good.txt", *off)
    volts, current = fit.read_sweep(tmp_path / "good.txt")
    assert volts.size == off[0].size and current[0] == pytest.approx(1e-9)
    write_sweep(tmp_path / "header.txt", *off, header="v-sweep i(vother)")
    (tmp_path / "garbled.txt").write_text((tmp_path / "good.txt").read_text().replace("e-09", "e-0x", 1))
    write_sweep(tmp_path / "falling.txt", off[0][::-1], off[1])
    for name in ("header.txt", "garbled.txt", "falling.txt", "missing.txt"):
        with pytest.raises(fit.FitError):
            fit.read_sweep(tmp_path / name)


# Preset settling
def test_exponential_fit_recovers_the_time_constant():
    time = np.linspace(0.0, 8e-6, 1601)
    for tau in (0.55e-6, 1.2e-6):
        values = 0.9 + (0.35 - 0.9) * np.exp(-time / tau)
        fitted, error = fit.exponential_fit(time, values, 0.9)
        assert fitted == pytest.approx(tau, rel=1e-4)
        assert error < 1e-6

    # Two time constants fit between them, with the error reported
    values = 0.9 - 0.55 * (0.5 * np.exp(-time / 0.2e-6) + 0.5 * np.exp(-time / 1.0e-6))
    fitted, error = fit.exponential_fit(time, values, 0.9)
    assert 0.2e-6 < fitted < 1.0e-6
    assert error > 0.01


def test_exponential_fit_refuses_a_trace_without_a_step():
    time = np.linspace(0.0, 8e-6, 101)
    with pytest.raises(fit.FitError):
        fit.exponential_fit(time, np.full(time.size, 0.9), 0.9)
    with pytest.raises(fit.FitError):
        fit.exponential_fit(time, 0.35 + 0.1 * time / 8e-6, 0.9)


# Start-up from en
def start_signals(bias_tau=10e-9, clock_from=30e-9, vdd=1.8):
    """en at 5 ns, a bias current settling with bias_tau, a tank growing from 10 ns, clocks from clock_from."""
    time = np.arange(0.0, 175e-9, 5e-12)
    enable = np.clip((time - 5e-9) / 100e-12, 0.0, 1.0) * vdd
    after = np.clip(time - 5e-9, 0.0, None)
    bias = 50e-6 * (1 - np.exp(-after / bias_tau))
    envelope = 1.0 / (1 + np.exp(-(time - 25e-9) / 1.5e-9))
    tank = envelope * np.sin(2 * np.pi * 3.7e9 * time)
    square = np.where(np.sin(2 * np.pi * 3.7e9 * time) > 0, vdd, 0.0)
    clock = np.where(time >= clock_from, square, vdd / 2)
    clocks = {"ckfb": clock, "ckfbb": vdd - clock}
    return time, enable, bias, tank, clocks


def test_start_times_of_known_signals():
    times = fit.start_times(*start_signals(), 1.8)

    # The bias current is within 2% after tau ln 50, on 1 ns windows
    assert times["bias"] == pytest.approx(10e-9 * math.log(50), abs=1.2e-9)
    assert times["swing"] == pytest.approx(20e-9 + 1.5e-9 * math.log(9), abs=1.2e-9)
    assert times["clocks"] == pytest.approx(25e-9, abs=0.3e-9)

    # A slower bias is the latest part, a later clock moves only the clocks
    slower = fit.start_times(*start_signals(bias_tau=20e-9), 1.8)
    assert slower["bias"] == pytest.approx(2 * times["bias"], rel=0.05)
    later = fit.start_times(*start_signals(clock_from=60e-9), 1.8)
    assert later["clocks"] == pytest.approx(55e-9, abs=0.3e-9)
    assert later["bias"] == times["bias"]


def test_start_times_refuse_a_dead_tank_or_clock():
    time, enable, bias, tank, clocks = start_signals()
    with pytest.raises(fit.FitError):
        fit.start_times(time, enable, bias, tank * 0.01, clocks, 1.8)
    stopped = dict(clocks, ckfb=np.where(time < 100e-9, clocks["ckfb"], 0.0))
    with pytest.raises(fit.FitError):
        fit.start_times(time, enable, bias, tank, stopped, 1.8)


def test_table_span_and_assembled_parameters():
    oscillator = fit.oscillator_fit(OSCILLATOR_TEXT)
    assert fit.table_span(oscillator) == (0.35, 1.39)
    pump = fit.pump_fit(held_text())
    currents = fit.pump_currents_from(*pump_sweeps(), 0.9)
    corner = type("Corner", (), {"name": "test", "vdd": 1.8})()
    part = fit.FilterFit(22e3, 15e-12, 0.2e-12, 0.04e-12, 0.0)
    preset = fit.PresetFit(0.5e-6, 0.899, 0.02)
    parameters = fit.assemble(corner, pump, oscillator, part, 10e-15, 150e-12, currents, preset, 80e-9, "test run")
    assert parameters.vmid == 0.899
    assert parameters.preset_s == 0.5e-6 and parameters.startup_s == 80e-9
    assert parameters.c2_f == pytest.approx(0.2e-12 + 0.18e-12 + 10e-15 + 0.04e-12)
    assert (parameters.table_low_v, parameters.table_high_v) == (0.35, 1.39)
    assert parameters.pump_share(0.9) == pytest.approx(1.0)
    assert parameters.pump_share(1.575) == pytest.approx(0.75, abs=1e-6)
