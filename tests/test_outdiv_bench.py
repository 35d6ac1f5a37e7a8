"""Output stage bench helpers"""

import importlib.util
import math

import numpy as np
import pytest

from sawyer.deck import ROOT, BenchError
from sawyer.duty import MeasurementError

SPEC = importlib.util.spec_from_file_location("outdiv_bench", ROOT / "benches" / "outdiv.py")
outdiv = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(outdiv)

PERIOD = outdiv.PERIOD
NS = 1e-9


def clock_from(edges, stop, step=2e-12, edge=20e-12, high=1.8):
    """Trapezoid trace through a list of (time, +1 or -1) edges."""
    time = np.arange(0.0, stop, step)
    value = np.zeros_like(time)
    level = 0.0
    for at, sign in edges:
        target = high if sign > 0 else 0.0
        ramp = np.clip((time - at) / edge + 0.5, 0.0, 1.0)
        value = np.where(time >= at - edge / 2, level + (target - level) * ramp, value)
        level = target
    return {"time": time, "v(y)": value}


def divided(mode, start, stop):
    """Edges of a clean divide-by-`mode` output from `start` to `stop`, in seconds."""
    edges, at = [], start
    while at + mode * PERIOD <= stop:
        edges += [(at, 1), (at + mode * PERIOD / 2, -1)]
        at += mode * PERIOD
    return edges


# source impedance
def test_half_tank_resonates_at_the_tank_frequency():
    print("checking that one side is real at the tank's frequency and capacitive at 4.0 GHz")
    network = outdiv.half_tank(3.7e9)
    at_tank = outdiv.side_impedance(network, 3.7e9)
    assert abs(at_tank.imag) < 1e-6 * abs(at_tank)
    inductance = network["lside"]
    assert inductance == pytest.approx(1.0e-9, rel=1e-3)
    assert 1 / (2 * math.pi * math.sqrt(inductance * network["ctank"])) == pytest.approx(3.7e9, rel=0.02)
    assert outdiv.side_impedance(network, 4.0e9).imag < 0


def test_coil_without_its_parameters_fails(tmp_path):
    coil = tmp_path / "coil.spice"
    coil.write_text(".subckt coil tp tn ct\n.param lhalf=0.6667n kmutual=0.5\n.ends coil\n")
    with pytest.raises(BenchError):
        outdiv.coil_parameters(coil)


def test_missing_oscillator_cells_fail():
    print("checking that a netlist without vco and bias stops the bench")
    text = "".join(f".subckt {name} {' '.join(ports)}\n.ends\n" for name, ports in outdiv.CELL_PORTS.items()
                   if name not in ("vco", "bias"))
    with pytest.raises(BenchError, match="vco, bias"):
        outdiv.check_cells(text)
    swapped = text.replace("ck ckb rstb", "ckb ck rstb")
    swapped += "".join(f".subckt {name} {' '.join(outdiv.CELL_PORTS[name])}\n.ends\n" for name in ("vco", "bias"))
    with pytest.raises(BenchError, match="outdiv ports"):
        outdiv.check_cells(swapped)


# stimulus
def test_change_cases_step_by_one_clock_and_skew_the_bits():
    cases = [outdiv.change_case(3, 1, phase, 0.3) for phase in outdiv.PHASES]
    rises = [case["rise"] for case in cases]
    assert np.diff(rises) == pytest.approx([PERIOD / NS] * 2)
    (mode, bits, rise, fall, rising) = cases[0]["changes"][0]
    assert mode == 1 and rise - bits == pytest.approx(0.15) and rising - bits == pytest.approx(0.3)
    assert fall - rise == pytest.approx(16.0)
    waves = outdiv.control_waves(1.8, 3, cases[0]["changes"], 1.0)
    assert waves["m3"].split()[:2] == ["0", "1.8"]
    assert waves["m1"].split()[:2] == ["0", "0"]


def test_every_change_and_phase_is_run():
    cases = {(a, b, p, s) for a, b in outdiv.CHANGES for p in outdiv.PHASES for s in outdiv.SKEWS}
    assert len(cases) == 36
    assert {(a, b) for a, b, _, _ in cases} == {(a, b) for a in (1, 2, 3) for b in (1, 2, 3) if a != b}
    names = [case["name"] for case in outdiv.change_cases()]
    assert len(names) == len(set(names)) == 45
    assert sorted(name for name in names if name.startswith("r")) == [f"r{m}_p{p}" for m in (1, 2, 3) for p in (0, 1, 2)]


def test_cases_can_be_picked_by_name():
    assert [case["name"] for case in outdiv.change_cases(["r2_p0", "m31_p1_s*"])] == \
        ["m31_p1_s0", "m31_p1_s300", "r2_p0"]
    with pytest.raises(BenchError, match="no case matches"):
        outdiv.change_cases(["r4_*"])


def test_reset_cases_step_by_one_clock_and_reset_dcc_too():
    cases = [outdiv.reset_case(2, phase) for phase in outdiv.RESET_PHASES]
    assert np.diff([case["fall"] for case in cases]) == pytest.approx([PERIOD / NS] * 2)
    case = cases[1]
    assert case["rise"] - case["fall"] == pytest.approx(outdiv.RESET_HOLD)
    waves = outdiv.reset_waves(1.8, case)
    assert waves["rstb"].split()[:2] == ["0", "0"]
    assert f"{case['fall']:.4f}n 1.8" in waves["rstb"] and f"{case['rise']:.4f}n 0" in waves["rstb"]
    assert waves["dcc_rstb"].split()[:2] == ["0", "1.8"]
    assert f"{case['fall']:.4f}n 1.8" in waves["dcc_rstb"] and f"{case['rise']:.4f}n 0" in waves["dcc_rstb"]
    assert waves["m2"].split()[:2] == ["0", "1.8"]


def reset_trace(case, mode, parked=0.0, after=0.5, glitch=None):
    """Clean output of a mode before and after a reset, `parked` volts in it, new edges `after` ns from release."""
    old = divided(mode, 2.0 * NS, case["fall"] * NS)
    new = divided(mode, (case["rise"] + after) * NS, case["stop"] * NS)
    wave = clock_from(old + new, case["stop"] * NS)
    held = (wave["time"] > (case["fall"] + 0.3) * NS) & (wave["time"] < case["rise"] * NS)
    wave["v(y)"] = np.where(held, parked, wave["v(y)"])
    if glitch is not None:
        wave["v(y)"] = np.where((wave["time"] > glitch[0] * NS) & (wave["time"] < glitch[1] * NS), 1.8,
                                wave["v(y)"])
    return wave


def test_clean_reset_passes():
    print("checking a divide-by-3 reset with y low throughout and clean cycles on both sides")
    case = outdiv.reset_case(3, 0)
    result = outdiv.judge_reset(case, reset_trace(case, 3), 1.8)
    assert result["failures"] == []
    assert result["runts"] == 0 and result["parked_v"] < 0.01
    assert float(result["old"]) == pytest.approx(50.0, abs=0.5) and float(result["new"]) == pytest.approx(50.0, abs=0.5)


def test_reset_that_parks_y_high_fails():
    print("checking a divide-by-2 reset that holds y at the supply")
    case = outdiv.reset_case(2, 1)
    result = outdiv.judge_reset(case, reset_trace(case, 2, parked=1.8), 1.8)
    assert any("y reaches 1.80 V during the reset" in failure for failure in result["failures"])


def test_runt_after_a_reset_fails():
    print("checking a 40 ps pulse just after a divide-by-1 reset is released")
    case = outdiv.reset_case(1, 2)
    wave = reset_trace(case, 1, after=0.6, glitch=(case["rise"] + 0.2, case["rise"] + 0.24))
    result = outdiv.judge_reset(case, wave, 1.8)
    assert result["runts"] == 1
    assert any("runts" in failure for failure in result["failures"])


# judging a mode change
def test_clean_change_passes_and_gives_its_gap():
    print("checking a clean change from divide-by-3 to divide-by-1")
    case = outdiv.change_case(3, 1, 0, 0.0)
    old = divided(3, 2.0 * NS, case["rise"] * NS)
    restart = (case["fall"] + 0.5) * NS
    new = divided(1, restart, case["stop"] * NS)
    result = outdiv.judge_change(case, clock_from(old + new, case["stop"] * NS), 1.8)
    assert result["failures"] == []
    assert result["runts"] == 0
    assert result["gap_ns"] == pytest.approx((restart - old[-1][0]) / NS, abs=0.01)
    assert result["first_high_ns"] == pytest.approx(PERIOD / 2 / NS, abs=0.01)


def test_runt_after_a_change_fails():
    print("checking a 30 ps pulse in the gap, under 40% of the divide-by-1 half period")
    case = outdiv.change_case(3, 1, 0, 0.0)
    old = divided(3, 2.0 * NS, case["rise"] * NS)
    glitch = [(case["rise"] * NS + 1e-9, 1), (case["rise"] * NS + 1.03e-9, -1)]
    new = divided(1, (case["fall"] + 0.5) * NS, case["stop"] * NS)
    result = outdiv.judge_change(case, clock_from(old + glitch + new, case["stop"] * NS), 1.8)
    assert result["runts"] == 1
    assert result["failures"]


def test_new_mode_that_stops_fails():
    print("checking a change into divide-by-1 whose output stops low 2 ns after it starts")
    case = outdiv.change_case(3, 1, 0, 0.0)
    old = divided(3, 2.0 * NS, case["rise"] * NS)
    new = divided(1, (case["fall"] + 0.5) * NS, (case["fall"] + 2.5) * NS)
    result = outdiv.judge_change(case, clock_from(old + new, case["stop"] * NS), 1.8)
    assert result["new"] == "fails"
    assert any("stopped" in failure and "stayed low" in failure for failure in result["failures"])


def test_half_swing_pulse_in_the_gap_is_a_runt():
    print("checking a 400 ps pulse to 1.1 V in the gap of a change from divide-by-3 to divide-by-1")
    case = outdiv.change_case(3, 1, 0, 0.0)
    old = divided(3, 2.0 * NS, case["rise"] * NS)
    new = divided(1, (case["fall"] + 0.5) * NS, case["stop"] * NS)
    wave = clock_from(old + new, case["stop"] * NS)
    glitch = (wave["time"] > case["rise"] * NS + 3e-9) & (wave["time"] < case["rise"] * NS + 3.4e-9)
    wave["v(y)"] = np.where(glitch, 1.1, wave["v(y)"])
    result = outdiv.judge_change(case, wave, 1.8)
    assert result["runts"] == 1
    assert result["failures"]


def test_new_mode_at_the_wrong_ratio_fails():
    print("checking a change into divide-by-2 that divides by 3")
    case = outdiv.change_case(1, 2, 0, 0.0)
    old = divided(1, 2.0 * NS, case["rise"] * NS)
    new = divided(3, (case["fall"] + 0.5) * NS, case["stop"] * NS)
    result = outdiv.judge_change(case, clock_from(old + new, case["stop"] * NS), 1.8)
    assert result["new"] == "fails"


def test_printed_figures_reads_bench_lines(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("divide by 1: trim 0.8 V\nduty1_pct = 50.5\nduty2_pct = 49.25\nnot a figure = x\n")
    assert outdiv.printed_figures(log) == {"duty1_pct": 50.5, "duty2_pct": 49.25}


def stand_in_search(monkeypatch, rate, mode=1, vdd=1.71, **options):
    """find_rest against a stand-in run whose trim drifts at rate(level) V/s."""
    tried = []

    def fake_run(corner, drive, network, mode, level, name, wiring=None, timing=outdiv.LOOP_REST,
                 hertz=outdiv.HERTZ):
        tried.append(level)
        time = np.linspace(0, timing.stop * 1e-9, 2601)
        return {"time": time, "v(trim)": level + rate(level) * time}, ""

    monkeypatch.setattr(outdiv, "rest_run", fake_run)
    corner = type("Corner", (), {"vdd": vdd})()
    return outdiv.find_rest(corner, None, None, mode, "test", **options), tried


def saturating(rest_at, width):
    return lambda level: -1.9e6 * np.tanh((level - rest_at) / width)


def clipped(rest_at, slope_per_us, limit=1.9e6):
    """Drift of slope_per_us mV/us for each mV of trim from the rest, clipped at the OTA's slew."""
    return lambda level: float(np.clip(slope_per_us * 1e6 * (level - rest_at), -limit, limit))


def test_rest_search_settles_on_a_saturated_drift(monkeypatch):
    print("checking the loop's ten-run search against a drift that saturates 20 mV from its rest")
    rest, tried = stand_in_search(monkeypatch, saturating(0.62, 0.02))
    assert abs(rest["drift"]) <= outdiv.REST_SETTLED
    assert rest["trim"] == pytest.approx(0.62, abs=0.002)
    assert len(tried) <= outdiv.REST_RUNS


def test_rest_search_on_a_gentle_drift(monkeypatch):
    rest, tried = stand_in_search(monkeypatch, saturating(1.02, 0.5))
    assert abs(rest["drift"]) <= outdiv.REST_SETTLED
    assert len(tried) <= 4


def duty_search(monkeypatch, rate, mode=1, vdd=1.71, start=None):
    timing = outdiv.RestTiming(13.0, 20.0)
    return stand_in_search(monkeypatch, rate, mode, vdd, timing=timing, runs=outdiv.DUTY_REST_RUNS, start=start,
                           step=outdiv.duty_step)


def test_duty_search_first_step_follows_the_trim_slope(monkeypatch):
    print("checking that a drift of exactly the divide-by-3 slope at tt rests after one step")
    rest, tried = duty_search(monkeypatch, clipped(0.80, outdiv.REST_SLOPE[3]), mode=3)
    assert tried == pytest.approx([0.855, 0.80], abs=1e-4)
    assert abs(rest["drift"]) < 1.0 and rest["runs"] == 2


def test_duty_search_starts_where_it_is_told(monkeypatch):
    _, tried = duty_search(monkeypatch, clipped(0.80, outdiv.REST_SLOPE[3]), mode=3, start=0.83)
    assert tried == pytest.approx([0.83, 0.80], abs=1e-4)


def test_duty_search_closes_from_a_saturated_start(monkeypatch):
    print("checking divide by 1 as at tt: its slope at tt, saturated at 1.9 V/us, rest 82 mV under half the supply")
    rest, tried = duty_search(monkeypatch, clipped(0.818, outdiv.REST_SLOPE[1]), vdd=1.8)
    assert abs(rest["drift"]) <= outdiv.REST_SETTLED
    assert rest["trim"] == pytest.approx(0.818, abs=1.5e-3)


def test_duty_search_keeps_to_the_bracket(monkeypatch):
    print("checking divide by 1 as at ss: 34 mV/us a mV, rest 25 mV over half the supply, overshot by the first step")
    rest, tried = duty_search(monkeypatch, clipped(0.8798, -34.0))
    assert tried[1] > 0.8798 > tried[0]
    assert abs(rest["drift"]) <= outdiv.REST_SETTLED


def test_duty_search_keeps_a_bracket_with_one_saturated_end(monkeypatch):
    print("checking divide by 1 at 34 mV/us a mV, saturated at 1.9 V/us, from a first run 75 mV under its rest: "
          "the saturated drift takes the longest step, and the bracket of two saturated drifts is halved")
    rest, tried = duty_search(monkeypatch, clipped(0.9283, -34.0), start=0.8535)
    assert tried[1] == pytest.approx(0.8535 + outdiv.REST_FIRST_STEP, abs=1e-4)
    assert tried[2] == pytest.approx(0.8535 + outdiv.REST_FIRST_STEP / 2, abs=1e-4)
    assert abs(rest["drift"]) < 100.0


def test_duty_search_halves_a_bracket_of_saturated_drifts():
    pairs = [(0.80, 1900.0), (0.95, -1900.0)]
    assert outdiv.duty_step(pairs, 1, 0.1, 1.61) == pytest.approx(0.875)


def test_duty_search_never_repeats_a_trial():
    print("checking divide by 2 as slow and cold: -294 mV/us at 1.074 V and -331 mV/us at 1.037 V, where the step "
          "from the least drift would run 1.037 V again")
    pairs = [(1.074, -293.6), (1.0373, -331.0)]
    following = outdiv.duty_step(pairs, 2, 0.1, 1.61)
    assert following < 1.0373 - outdiv.REST_REPEAT
    assert following == pytest.approx(1.0373 - 331.0 / abs(outdiv.REST_SLOPE[2] * 1e3), abs=1e-6)
    assert outdiv.duty_step(list(reversed(pairs)), 2, 0.1, 1.61) == pytest.approx(1.0373 - 293.6 / 8000.0, abs=1e-6)


def test_duty_search_on_a_shallow_drift_near_its_rest(monkeypatch):
    print("checking divide by 1 as at ff: 21 mV/us a mV, rest 8 mV under half the supply")
    rest, tried = duty_search(monkeypatch, clipped(0.9367, -21.0), vdd=1.89)
    assert abs(rest["drift"]) <= outdiv.REST_SETTLED


def test_duty_search_takes_the_secant_on_a_linear_drift(monkeypatch):
    print("checking divide by 3 as at ss: 3.5 mV/us a mV, from a start 92 mV over its rest")
    rest, tried = duty_search(monkeypatch, clipped(0.734, -3.5), mode=3, start=0.8255)
    assert len(tried) == 3
    assert abs(rest["drift"]) <= outdiv.REST_SETTLED


def test_duty_search_stops_at_its_run_limit_and_keeps_the_least_drift(monkeypatch):
    print("checking a drift a tenth as steep as the divide-by-1 slope from a rest 0.65 V away, which the runs can't close")
    rate = clipped(0.20, -4.0)
    rest, tried = duty_search(monkeypatch, rate)
    assert len(tried) == outdiv.DUTY_REST_RUNS and len(set(tried)) == len(tried)
    drifts = {level: rate(level) * 1e-3 for level in tried}
    closest = min(tried, key=lambda level: abs(drifts[level]))
    assert abs(drifts[closest]) > outdiv.REST_SETTLED
    assert rest["trim"] == closest and rest["drift"] == pytest.approx(drifts[closest], rel=1e-6)
    assert rest["runs"] == outdiv.DUTY_REST_RUNS and rest["window"] == (13.0, 19.99)


def test_duty_search_closes_a_gentle_drift_within_its_runs(monkeypatch):
    print("checking a drift a tenth as steep as the divide-by-1 slope from a rest 0.25 V away")
    rest, tried = duty_search(monkeypatch, clipped(0.60, -4.0))
    assert abs(rest["drift"]) <= outdiv.REST_SETTLED
    assert len(tried) <= outdiv.DUTY_REST_RUNS


def test_duty_search_settles_far_from_half_the_supply(monkeypatch):
    print("checking a drift of 17 mV/us a mV that saturates 0.1 V from a rest 0.23 V under half the supply, "
          "as divide by 1 does slow and cold")
    rest, _ = duty_search(monkeypatch, clipped(0.627, -17.0))
    assert abs(rest["drift"]) <= 100.0


# rest window
def run_wave(rise_ns, fall_ns=None, vdd=1.8, stop_ns=20.0):
    time = np.linspace(0, stop_ns * NS, 4001)
    run = np.where(time >= rise_ns * NS, vdd, 0.0) if rise_ns is not None else np.zeros_like(time)
    if fall_ns is not None:
        run = np.where(time >= fall_ns * NS, 0.0, run)
    return {"time": time, "v(xdcc.run)": run}


def test_run_must_rise_before_the_window():
    timing = outdiv.RestTiming(13.0, 20.0)
    assert outdiv.check_run_rose(run_wave(12.2), timing, 1.8) == pytest.approx(12.2 * NS, abs=0.01 * NS)
    with pytest.raises(BenchError, match="rose at 13.39"):
        outdiv.check_run_rose(run_wave(13.4), timing, 1.8)
    with pytest.raises(BenchError, match="never rose"):
        outdiv.check_run_rose(run_wave(None), timing, 1.8)
    with pytest.raises(BenchError, match="fell inside"):
        outdiv.check_run_rose(run_wave(12.2, fall_ns=16.0), timing, 1.8)


def test_rest_windows_follow_the_corner(monkeypatch):
    slow = outdiv.rest_timing("ss", 125)
    fast = outdiv.rest_timing("ff", -40)
    assert fast.open < slow.open
    for timing in (slow, fast):
        assert timing.stop - timing.open == pytest.approx(outdiv.REST_LENGTH)
        assert timing.window[1] - timing.window[0] >= 9 * 3 * PERIOD / NS - 0.01
    assert outdiv.rest_timing("sf", 60).open == max(outdiv.REST_OPENS.values())
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    with pytest.raises(BenchError, match="SIGNOFF_TEMP"):
        outdiv.bench_timing(outdiv.Corner("ss", 1.71, None, None, None))
    monkeypatch.setenv("SIGNOFF_TEMP", "-40")
    monkeypatch.setenv("SIGNOFF_PROCESS", "ss")
    assert outdiv.bench_timing(outdiv.Corner("ss", 1.71, None, None, None)).open == outdiv.REST_OPENS[("ss", -40.0)]


# trim limits
def limit_corner(tmp_path):
    return outdiv.Corner(name="tt", vdd=1.8, header=tmp_path / "header.spice", netlist=tmp_path / "cells.spice",
                         folder=tmp_path)


def test_limit_deck_holds_y_at_each_rail(tmp_path):
    corner = limit_corner(tmp_path)
    low, high = outdiv.limit_deck(corner, 0), outdiv.limit_deck(corner, 1)
    assert "vy y 0 0\n" in low and "vy y 0 1.8\n" in high
    for deck in (low, high):
        assert "xdcc vdd vss rstb active y trim s1 vss vss dcc" in deck and "vs1 s1 0 1.8" in deck
        assert "vrstb rstb 0 1.8" in deck and "vactive active 0 1.8" in deck
        assert ".ic v(trim)=0.90000 v(xdcc.h1)=0.90000 v(xdcc.h2)=0.90000 v(xdcc.h3)=0.90000" in deck


def test_trim_limits_read_each_run(tmp_path, monkeypatch):
    print("y low ends at 1.75 V, rising 50 mV over the last 0.5 us; y high ends at 0.25 V, still")
    printed = {"limit_y_low": "trim_early = 1.70\ntrim_end = 1.75\n",
               "limit_y_high": "trim_end = 0.25\ntrim_early = 0.25\n"}
    monkeypatch.setattr(outdiv, "run_ngspice", lambda deck, folder, name: printed[name])
    limits = outdiv.trim_limits(limit_corner(tmp_path))
    assert limits["low"] == pytest.approx((1.75, 0.05))
    assert limits["high"] == pytest.approx((0.25, 0.0))


@pytest.mark.parametrize("output", ["", "trim_end = 1.75\n", "trim_early = 1.7\ntrim_end = nan\n",
                                    "trim_early = 1.7\ntrim_end = 1.75\ntrim_end = 1.75\n"])
def test_trim_limits_refuse_a_run_without_its_figures(tmp_path, monkeypatch, output):
    monkeypatch.setattr(outdiv, "run_ngspice", lambda deck, folder, name: output)
    with pytest.raises(BenchError):
        outdiv.trim_limits(limit_corner(tmp_path))


# power by block
def power_log(clkbuf=3.1, outdiv=25.4, outbuf=4.6, dcc=0.05):
    return (f"clkbuf_power_mw     =  {clkbuf:e} from=  1.85e-08 to=  2.599e-08\n"
            f"outdiv_power_mw     =  {outdiv:e} from=  1.85e-08 to=  2.599e-08\n"
            f"outbuf_power_mw     =  {outbuf:e} from=  1.85e-08 to=  2.599e-08\n"
            f"dcc_power_mw        =  {dcc:e} from=  1.85e-08 to=  2.599e-08\n")


def test_block_powers_read_each_block():
    powers = outdiv.block_powers(power_log())
    assert powers == pytest.approx({"clkbuf": 3.1, "outdiv": 25.4, "outbuf": 4.6, "dcc": 0.05})


def test_power_figures_sum_the_blocks_and_take_the_largest_mode():
    print("checking the stage total of each mode and the largest, with the largest mode first and last")
    for largest in (1, 3):
        outputs = {1: power_log(outdiv=20.0), 2: power_log(outdiv=12.0), 3: power_log(outdiv=8.0)}
        outputs[largest] = power_log(outdiv=30.0)
        figures = outdiv.power_figures({mode: {"output": text} for mode, text in outputs.items()})
        assert figures["outdiv_power2_mw"] == pytest.approx(12.0)
        assert figures["stage_power2_mw"] == pytest.approx(3.1 + 12.0 + 4.6 + 0.05)
        assert figures["stage_power_mw"] == pytest.approx(3.1 + 30.0 + 4.6 + 0.05)
        assert figures[f"stage_power{largest}_mw"] == figures["stage_power_mw"]


@pytest.mark.parametrize("output", [
    "",
    power_log().replace("dcc_power_mw", "dcc_current"),
    power_log().replace("2.540000e+01", "nan"),
    power_log().replace("2.540000e+01", "25,4"),
    power_log() + "outbuf_power_mw = 4.6\n",
])
def test_block_powers_refuse_a_missing_or_garbled_line(output):
    with pytest.raises(BenchError):
        outdiv.block_powers(output)


def deck_corner(tmp_path):
    return outdiv.Corner(name="tt", vdd=1.8, header=tmp_path / "header.spice", netlist=tmp_path / "cells.spice",
                         folder=tmp_path)


def deck_drive():
    drive = outdiv.Drive(swing=0.55, common_mode=0.56, second_ratio=0.02, second_phase_deg=20.0, tank_hertz=3.7e9)
    drive.amplitude = 0.58
    return drive, outdiv.half_tank(3.7e9)


def test_deck_puts_each_block_on_its_own_supply(tmp_path):
    drive, network = deck_drive()
    waves = outdiv.control_waves(1.8, 1, [], 2.0)
    text = outdiv.deck_text(deck_corner(tmp_path), drive, network, waves, 20.0, "y.txt", (13.0, 20.0), wiring="",
                            trim=0.8)
    assert "Xdcc vdd_dcc vss dcc_rstb active y trim s1 s2 s3 dcc" in text
    assert "Vdcc vdd_dcc 0 {vdd}" in text and "Xout vdd_out vss o trim y outbuf" in text
    for block, source in (("clkbuf", "Vclk"), ("outdiv", "Vdiv"), ("outbuf", "Vout"), ("dcc", "Vdcc")):
        assert f"let {block}_power = -1e3 * 1.8 * i({source})" in text
        assert f"meas tran {block}_power_mw avg {block}_power from=13n to=20n" in text
    assert "v(xdcc.run)" in text and ".ic v(trim)=0.80000 v(xdcc.h1)=0.80000 v(xdcc.h2)=0.80000" in text
    assert "Vdccrstb dcc_rstb_src 0 PWL(0 1.8)" in text


def test_deck_with_held_trim_has_no_corrector(tmp_path):
    drive, network = deck_drive()
    waves = outdiv.control_waves(1.8, 2, [], 2.0)
    text = outdiv.deck_text(deck_corner(tmp_path), drive, network, waves, 15.0, "y.txt", (12.0, 15.0), wiring="",
                            held=1.1)
    assert "Vtrim trim 0 1.1000" in text
    assert "Xdcc" not in text and "xdcc" not in text


def test_mode_change_deck_starts_each_capacitor_at_its_mode_rest(tmp_path):
    drive, network = deck_drive()
    waves = outdiv.control_waves(1.8, 3, [], 2.0)
    text = outdiv.deck_text(deck_corner(tmp_path), drive, network, waves, 20.0, "y.txt", (13.0, 20.0), wiring="",
                            trim=0.71, caps={1: 0.93, 2: 0.84, 3: 0.71})
    assert ".ic v(trim)=0.71000 v(xdcc.h1)=0.93000 v(xdcc.h2)=0.84000 v(xdcc.h3)=0.71000" in text


def test_initial_trim_in_the_pll():
    line = outdiv.initial_trim(0.85, prefix="xpll.")
    assert line == ".ic v(xpll.trim)=0.85000 v(xpll.xdcc.h1)=0.85000 v(xpll.xdcc.h2)=0.85000 v(xpll.xdcc.h3)=0.85000"


def test_run_names_follow_signoff_sim_folders():
    assert outdiv.run_name("ss") == "ss"
    assert outdiv.run_name("ss", temp=-40) == "ss_temp_-40.0"
    assert outdiv.run_name("ff", temp=125, vdd=1.71) == "ff_temp_125.0_vdd_1.71"
    assert outdiv.run_name("ss", sample=3) == "ss_sample_3"


def test_record_headings_of_run_folders():
    assert outdiv.heading_of("ss_temp_125.0") == "ss"
    assert outdiv.heading_of("ss_temp_-40.0") == "ss at -40 °C"
    assert outdiv.heading_of("ff_temp_125.0_vdd_1.71") == "ff at 125 °C and 1.71 V"
    assert outdiv.heading_of("ss_sample_10") == "ss sample 10"
    assert outdiv.heading_of("tt") == "tt"
    assert outdiv.heading_of("ss_temp_125.0_vdd_1.71") == "ss"
    assert outdiv.heading_of("ss_temp_-40.0_vdd_1.71") == "ss at -40 °C"


def test_record_keeps_samples_in_number_order(tmp_path):
    record = tmp_path / "record.md"
    for heading in ("ss sample 10", "ss sample 2", "tt", "ss", "ff"):
        outdiv.replace_section(record, ["# Title", ""], heading, f"## {heading}\n\nbody\n")
    headings = [line[3:] for line in record.read_text().splitlines() if line.startswith("## ")]
    assert headings == ["tt", "ss", "ss sample 2", "ss sample 10", "ff"]


def test_loop_search_steps_towards_the_rest_when_the_drift_grows_towards_it():
    print("checking divide by 1 slow and cold: +3368 mV/us at 0.855 V and +5182 at 0.939 V, where the secant "
          "turned back to 0.699 V")
    pairs = [(0.855, 3368.0), (0.9392, 5181.9)]
    following = outdiv.loop_step(pairs, 1, 0.1, 1.61)
    assert following > 0.9392
    assert following == pytest.approx(0.9392 + 0.0842, abs=1e-3)
    falling = [(0.855, -3368.0), (0.7708, -5181.9)]
    assert outdiv.loop_step(falling, 1, 0.1, 1.61) == pytest.approx(0.7708 - 0.0842, abs=1e-3)
