"""Settling run tests"""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from sawyer import loopmeas

from sawyer.deck import ROOT, BenchError, run_ngspice
from sawyer.waves import crossings, read_wrdata

# Load the bench as a module
SPEC = importlib.util.spec_from_file_location("loop_bench", ROOT / "benches" / "loop.py")
loop = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(loop)

PLL = (ROOT / "spice" / "pll.spice").read_text()
FBDIV = (ROOT / "spice" / "fbdiv.spice").read_text()


def element(lines, name):
    found = [line.split() for line in lines if line.split()[0] == name]
    assert len(found) == 1, f"{name} appears {len(found)} times"
    return found[0]


# Top level around the detector
def test_circuit_keeps_the_pll_detector_wiring():
    print("settling circuit from the pll and fbdiv levels")
    lines = loop.settling_circuit()
    pfd = element(lines, "xpfd")
    assert pfd[1:5] == ["vdd", "0", "fb", "ref"]
    assert element(lines, "xcp")[-2:] == ["vctrl", "chargepump"]
    assert element(lines, "Xd5")[1:6] == ["vdd", "0", "f16", "rstb", "fb"]
    assert element(lines, "cwvctrl")[1:3] == ["vctrl", "0"]
    assert element(lines, "Cw4")[1:3] == ["f16", "0"]
    names = {line.split()[0].lower() for line in lines}
    assert not names & {"xvco", "xcoil", "xbuffb", "xfbdiv", "xbufout", "xoutdiv", "xoutbuf", "cwtp", "cwckfb"}


def test_circuit_follows_a_swapped_detector(tmp_path):
    print("settling circuit of a pll with its detector inputs swapped")
    level = tmp_path / "pll.spice"
    level.write_text(PLL.replace("xpfd vdd vss fb ref", "xpfd vdd vss ref fb"))
    lines = loop.settling_circuit(pll_level=level)
    assert element(lines, "xpfd")[3:5] == ["ref", "fb"]


@pytest.mark.parametrize(
    "level, text",
    [
        ("pll", PLL.replace("xpfd ", "* xpfd ")),
        ("pll", PLL.replace("xlf vctrl vss loopfilter", "xlf vctrl vss loopfilter\nxlf vctrl vss loopfilter")),
        ("pll", PLL.replace(".ends", "")),
        ("pll", PLL.replace("xfbdiv ", "* xfbdiv ")),
        ("fbdiv", FBDIV.replace("Xd5 vdd vss f16 rstb fb", "Xd5 vdd vss f16 rstb fbx")),
        ("fbdiv", FBDIV.replace("d5b tspc_div2", "d5b etspc_div2")),
        ("fbdiv", FBDIV.replace("Xd5 vdd vss f16 rstb fb d5b tspc_div2", "Xd5 vdd vss f16\n+ rstb fb d5b tspc_div2")),
    ],
)
def test_circuit_rejects_garbled_levels(tmp_path, level, text):
    print(f"settling circuit from a garbled {level} level")
    path = tmp_path / f"{level}.spice"
    path.write_text(text)
    with pytest.raises(BenchError):
        loop.settling_circuit(**{f"{level}_level": path})


# Behavioural oscillator and divider
def oscillator_deck(vctrl_source, stop):
    table = loop.oscillator_model([0.5, 1.3], [3.84e9, 4.16e9])
    return "\n".join([
        "Behavioural oscillator and divider by 16 at a held control voltage",
        "",
        "* includes",
        f".include {loop.SETTLING_OSCILLATOR}",
        "",
        "* options",
        ".options method=trap reltol=1e-4",
        *table,
        "",
        "* supply, control and the oscillator's load",
        "vdd vdd 0 1.71",
        vctrl_source,
        "xoscillator vdd 0 vctrl f16 settling_oscillator ctrl_cap=0.25p",
        "cload f16 0 5f",
        "",
        ".control",
        "set num_threads=1",
        "save v(f16) v(vctrl)",
        f"tran 10p {stop} 0 100p",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        "wrdata oscillator.txt v(f16) v(vctrl)",
        ".endc",
        ".end",
        "",
    ])


@pytest.mark.parametrize("vctrl, expected", [(0.7, 3.92e9), (1.1, 4.08e9), (0.3, 3.76e9)])
def test_oscillator_follows_its_tuning_line(tmp_path, vctrl, expected):
    print(f"behavioural oscillator at {vctrl} V")
    run_ngspice(oscillator_deck(f"vctrl vctrl 0 {vctrl}", "400n"), tmp_path, "oscillator")
    wave = read_wrdata(tmp_path / "oscillator.txt")
    rises = crossings(wave["time"], wave["v(f16)"], 1.71 / 2, "rise")
    assert rises.size > 90
    frequency = (rises.size - 1) / (rises[-1] - rises[0])
    assert frequency == pytest.approx(expected / 16, rel=1e-6)
    settled = wave["time"] > 10e-9
    assert np.max(wave["v(f16)"][settled]) == pytest.approx(1.71, abs=1e-3)
    assert np.min(wave["v(f16)"][settled]) == pytest.approx(0.0, abs=1e-3)


def test_oscillator_loads_vctrl_with_its_capacitance(tmp_path):
    print("behavioural oscillator's capacitance on vctrl")
    run_ngspice(oscillator_deck("ivctrl 0 vctrl 1u", "20n"), tmp_path, "oscillator")
    wave = read_wrdata(tmp_path / "oscillator.txt")
    slope = np.polyfit(wave["time"], wave["v(vctrl)"], 1)[0]
    assert slope == pytest.approx(1e-6 / 0.25e-12, rel=1e-3)


def test_oscillator_model_rejects_a_short_table():
    with pytest.raises(BenchError):
        loop.oscillator_model([0.9], [4.0e9])
    with pytest.raises(BenchError):
        loop.oscillator_model([0.5, 0.9], [4.0e9])


# Detector cleared at the start
def test_detector_starts_cleared_on_its_evaluate_nodes(tmp_path):
    print("initial conditions of the detector's flip-flops")
    netlist = tmp_path / "cells.spice"
    netlist.write_text((ROOT / "build" / "xschem" / "pfd.spice").read_text())
    assert loop.detector_reset(netlist, "xpll.", 1.71) == "v(xpll.xpfd.ub)=1.71 v(xpll.xpfd.db)=1.71"
    assert loop.detector_reset(netlist, "", 1.8) == "v(xpfd.ub)=1.8 v(xpfd.db)=1.8"


@pytest.mark.parametrize("text", [".subckt other a b\n.ends\n", ".subckt pfd vdd vss ref fb en up upb dn dnb\n"
                                  "XMU4 Ux Ua vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8\n.ends\n"])
def test_detector_without_evaluate_nodes_fails(tmp_path, text):
    print("detector cell missing or without its evaluate nodes")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(text)
    with pytest.raises(BenchError):
        loop.detector_reset(netlist, "", 1.8)


# Output edges before the power
def output_wave(swallowed=None, stopped=False, drift=0.0):
    # Build 4 GHz clk_out over ten feedback periods, with fb 100 ps after each reference edge and
    # the output's rises moved later by up to drift over the run
    time = np.arange(0.0, 84e-9, 4e-12)
    fb = 2.1e-9 + loop.PERIOD * np.arange(11)
    rises = 1.0e-9 + np.arange(0.0, 83e-9, 250e-12)
    rises = rises + drift * rises / rises[-1]
    tops = np.full(rises.size, 1.8)
    if swallowed is not None:
        first = fb.size - 1 - loop.POWER_CYCLES
        tops[int((fb[first + swallowed - 1] + 3e-9 - 1.0e-9) // 250e-12)] = 0.0
    if stopped:
        tops[:] = 0.0
    corners = np.stack([rises, rises + 20e-12, rises + 125e-12, rises + 145e-12], axis=1).ravel()
    levels = np.stack([np.zeros_like(tops), tops, tops, np.zeros_like(tops)], axis=1).ravel()
    wave = {"time": time, "v(clk_out)": np.interp(time, corners, levels)}
    reference = fb - 100e-12
    return wave, fb, reference[-1 - loop.POWER_CYCLES], reference[-1]


def test_output_edges_of_a_running_clock():
    print("clk_out at 4 GHz through the power window")
    wave, fb, start, stop = output_wave()
    counts = loop.output_edge_counts(wave, 1.8, fb, start, stop)
    assert list(counts) == [32] * loop.POWER_CYCLES


@pytest.mark.parametrize("swallowed, stopped, message", [
    (3, False, "31 full-swing rising edges in feedback period 3 of 8"),
    (8, False, "31 full-swing rising edges in feedback period 8 of 8"),
    (None, True, "no full-swing rising edge in the power window"),
])
def test_output_edges_refuse_the_power(swallowed, stopped, message):
    print(f"clk_out with a swallowed pulse in period {swallowed}, stopped {stopped}")
    wave, fb, start, stop = output_wave(swallowed, stopped)
    with pytest.raises(BenchError, match=message):
        loop.output_edge_counts(wave, 1.8, fb, start, stop)


def test_output_edges_drifting_across_the_feedback_edges():
    print("clk_out rises 10 ps before the feedback edges at the start, drifting to 20 ps after them")
    wave, fb, start, stop = output_wave(drift=30e-12)
    # The rises cross vdd/2 at 10 ps into their ramps, 90 ps before fb; move fb 80 ps earlier
    fb, start, stop = fb - 80e-12, start - 80e-12, stop - 80e-12
    window = fb[(fb > start - loop.PERIOD / 2) & (fb < stop + loop.PERIOD / 2)]
    fixed = loopmeas.full_swing_counts(wave["time"], wave["v(clk_out)"], 1.8, window)
    assert list(fixed) != [32] * loop.POWER_CYCLES
    counts = loop.output_edge_counts(wave, 1.8, fb, start, stop)
    assert list(counts) == [32] * loop.POWER_CYCLES


def test_output_edges_need_every_feedback_period():
    print("a feedback edge missing from the power window")
    wave, fb, start, stop = output_wave()
    with pytest.raises(BenchError, match="7 feedback periods, 8 expected"):
        loop.output_edge_counts(wave, 1.8, np.delete(fb, 6), start, stop)
