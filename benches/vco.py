#!/usr/bin/env python3
"""Oscillator bench"""

import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sawyer.deck import COIL, BenchError, corner_from_environment, run_ngspice, split_subcircuits  # noqa: E402
from sawyer.vco_measure import (  # noqa: E402
    frequency, least_overlap, slope_at, steepest, step_capacitance, value_at, window_mean,
    worst_magnitude,
)
from sawyer.waves import crossings, read_wrdata  # noqa: E402

BIAS_PORTS = "vdd vss en ib_cp ib_vco vmid".split()
CLKBUF_PORTS = "vdd vss inp inn ck ckb".split()
VCO_PORTS = "vdd vss en vctrl vmid b0 b1 b2 b3 ib_vco tp tn ct".split()

# Control window of the pump at every corner
CONTROL_LOW = 0.35
CONTROL_HEADROOM = 0.41

# Staircase timing: start-up level, then settle and measure on every later level
START_LEVEL = 5e-9
LEVEL = 2.5e-9
MEASURE = 1.5e-9
EDGE = 30e-12
CAP_STEP = 0.02
FINE_LEVELS = 12
SHORT_LEVELS = 3
PROFILE_CODES = (0b0000, 0b1000, 0b1111)
STRESS_CODES = (0b0000, 0b1111)
STEPS_PER_CYCLE = 50
HIGHEST_FREQUENCY = 4.6e9


def code_name(code):
    return format(code, "04b")


def ports_of(text, name):
    for line in text.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == name:
            return [word for word in words[2:] if "=" not in word]
    raise BenchError(f"no .subckt {name}")


def levels(vdd):
    low, high, middle = CONTROL_LOW, vdd - CONTROL_HEADROOM, vdd / 2
    fine = list(np.linspace(low, high, FINE_LEVELS + 2)[1:-1])
    return [low, high, middle, middle + CAP_STEP] + fine


def level_start(index):
    return 0.0 if index == 0 else START_LEVEL + (index - 1) * LEVEL


def level_end(index):
    return START_LEVEL + index * LEVEL


def staircase(values):
    points = [(0.0, values[0])]
    for index in range(1, len(values)):
        start = level_start(index)
        points += [(start, values[index - 1]), (start + EDGE, values[index])]
    return " ".join(f"{t:.4e} {v:.5f}" for t, v in points)


def stress_nodes():
    nodes = {}
    for bit in range(4):
        plus, minus, gate = f"v(x1.sp{bit})", f"v(x1.sn{bit})", f"v(b{bit})"
        nodes[f"switch{bit}"] = (plus, minus, gate)
    return nodes


def build_deck(corner, cells, steps):
    vdd = corner.vdd
    lines = [
        f"Oscillator bench, {corner.name} at {vdd} V, every bank code over the control staircase",
        "",
        "* includes",
        f".include {corner.header}",
        f".include {corner.netlist}",
        f".include {COIL}",
        "",
        "* options",
        ".options method=trap xmu=0.45",
        "",
        "* supplies and logic",
        "vosc vdd_osc 0 {vdd}",
        "vsup vdd 0 {vdd}",
        "ven en 0 {vdd}",
    ]
    for bit in range(4):
        lines += [f"vb{bit} drive{bit} 0 0", f"rb{bit} drive{bit} b{bit} 100"]

    # Control voltage through 200 Ohm, with the filter's C2 remainder as the stand-in load
    lines += [
        "",
        "* control staircase",
        f"vctl drivec 0 pwl({staircase(steps)})",
        "rctl drivec vctrl 200",
        "cctl vctrl 0 0.3p",
        "vsense vctrl vctrl_pin 0",
    ]

    # Bias: the bias cell when built, otherwise a stand-in
    lines += ["", "* bias"]
    if "bias" in cells:
        lines += ["vcp vdd ib_cp 0", "xbias vdd 0 en ib_cp ib_vco vmid bias"]
    else:
        lines += [
            "iosc ib_vco 0 50u",
            "vmidsrc middrive 0 {vdd/2}",
            "rmid middrive vmid 10k",
            "cmid vmid 0 10p",
        ]

    # Device under test and coil
    lines += [
        "",
        "* device under test",
        "x1 vdd_osc 0 en vctrl_pin vmid b0 b1 b2 b3 ib_vco tp tn ct vco",
        "xcoil tp tn ct coil",
    ]

    # Loads: two clkbuf inputs and the tank wiring estimate
    lines += ["", "* loads"]
    if "clkbuf" in cells:
        for index in (1, 2):
            lines += [
                f"xbuf{index} vdd 0 tp tn ck{index} ckb{index} clkbuf",
                f"cck{index} ck{index} 0 10f",
                f"cckb{index} ckb{index} 0 10f",
            ]
    else:
        lines += ["cbufp tp 0 30f", "cbufn tn 0 30f"]
    lines += ["cwirep tp 0 10f", "cwiren tn 0 10f"]

    # Kick the symmetric tank out of its operating point
    lines += ["", "* start-up kick", "ikick tp tn pulse(0 200u 20p 20p 20p 100p 1)"]
    return lines


def control_block(runs, vdd):
    step = 1 / (STEPS_PER_CYCLE * HIGHEST_FREQUENCY)
    basic = "v(tp) v(tn) v(vctrl) v(vmid)"
    stress = " ".join(f"{plus} {minus} {gate}" for plus, minus, gate in stress_nodes().values())
    lines = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             f"save {basic} i(vsense) i(vosc) {stress}"]
    for code, count in runs:
        stop = level_end(count - 1)
        vectors = basic
        if code in PROFILE_CODES:
            vectors += " i(vsense) i(vosc)"
        if code in STRESS_CODES:
            vectors += " " + stress
        for bit in range(4):
            lines.append(f"alter vb{bit} dc = {vdd if code >> bit & 1 else 0}")
        lines += [
            f"echo run code {code_name(code)}",
            f"tran {step:.4e} {stop:.4e} 0 {step:.4e}",
            f"wrdata code{code_name(code)}.txt {vectors}",
            "destroy all",
        ]
    lines += ["quit", ".endc", ".end"]
    return lines


def measure_levels(wave, count, steps):
    """Frequency and mean control voltage on each level of one run."""
    points = []
    diff = wave["v(tp)"] - wave["v(tn)"]
    for index in range(count):
        stop = level_end(index) - 50e-12
        start = stop - MEASURE
        hertz = frequency(wave["time"], diff, start, stop)
        volts = window_mean(wave["time"], wave["v(vctrl)"], start, stop)
        if abs(volts - steps[index]) > 5e-3:
            raise BenchError(f"control level {index} read {volts:.4f} V, driven {steps[index]:.4f} V")
        points.append((volts, hertz))
    return points


def main():
    began = time.process_time()
    corner = corner_from_environment()
    netlist_text = corner.netlist.read_text()
    cells = split_subcircuits(netlist_text)

    # Check the cells present and name the stand-ins
    if "vco" not in cells:
        raise BenchError("netlist has no vco cell")
    expected = {"vco": VCO_PORTS, "bias": BIAS_PORTS, "clkbuf": CLKBUF_PORTS}
    for name, ports in expected.items():
        if name in cells and ports_of(netlist_text, name) != ports:
            raise BenchError(f"{name} ports are {ports_of(netlist_text, name)}, expected {ports}")
    if "bias" in cells:
        print("bias: bias cell, its ib_cp drain tied to vdd")
    else:
        print("bias: stand-in, ideal 50 uA sink on ib_vco and vdd/2 through 10 kOhm on vmid")
    if "clkbuf" in cells:
        print("loads: two clkbuf cells, 10 fF on each output, 10 fF wiring a side")
    else:
        print("loads: stand-in, 30 fF a side for two clkbuf inputs, 10 fF wiring a side")

    # Write and run one deck for all codes
    steps = levels(corner.vdd)
    runs = [(code, len(steps) if code in PROFILE_CODES else SHORT_LEVELS) for code in range(16)]
    deck = build_deck(corner, cells, steps) + [""] + control_block(runs, corner.vdd)
    print(f"running {len(runs)} oscillator runs at {corner.name}", flush=True)
    run_ngspice("\n".join(deck) + "\n", corner.folder, "vco")

    # Measure every code on the short levels
    low, high = steps[0], steps[1]
    results = {}
    for code, count in runs:
        wave = read_wrdata(corner.folder / f"code{code_name(code)}.txt")
        points = measure_levels(wave, count, steps)
        results[code] = {"wave": wave, "points": points}
    ranges = []
    for code in range(16):
        hertz = [f for _, f in results[code]["points"][:SHORT_LEVELS]]
        ranges.append((min(hertz), max(hertz)))
    overlap, where = least_overlap(ranges)
    figures = {
        "fmin_ghz": min(r[0] for r in ranges) / 1e9,
        "fmax_ghz": max(r[1] for r in ranges) / 1e9,
        "overlap_mhz": overlap / 1e6,
    }
    for code in range(16):
        text = " ".join(f"{v:.3f} V {f / 1e9:.4f} GHz" for v, f in results[code]["points"][:SHORT_LEVELS])
        print(f"code {code_name(code)}: {text}")
    print(f"least overlap between codes {code_name(where)} and {code_name(where + 1)}")

    # Gain profile, pull and control capacitance
    for code in PROFILE_CODES:
        wave = results[code]["wave"]
        volts = np.array([v for v, _ in results[code]["points"]])
        hertz = np.array([f for _, f in results[code]["points"]])
        vmid = window_mean(wave["time"], wave["v(vmid)"], level_end(1), level_end(len(steps) - 1))
        peak_at, _ = steepest(volts, hertz)
        at_mid = value_at(volts, hertz, vmid)
        name = code_name(code)
        figures[f"kvco_peak_from_vmid_v_code{name}"] = peak_at - vmid
        figures[f"kvco_vmid_mhz_per_v_code{name}"] = abs(slope_at(volts, hertz, vmid)) / 1e6
        figures[f"pull_below_mhz_code{name}"] = abs(hertz[0] - at_mid) / 1e6
        figures[f"pull_above_mhz_code{name}"] = abs(at_mid - hertz[1]) / 1e6

    # Charge drawn by the small step at code 1000, read once a cycle
    wave = results[0b1000]["wave"]
    edges = crossings(wave["time"], wave["v(tp)"] - wave["v(tn)"], 0.0, "rise")
    edges = edges[(edges > level_end(2) - MEASURE) & (edges < level_end(3) - 50e-12)]
    figures["ctrl_cap_pf"] = step_capacitance(
        wave["time"], wave["i(vsense)"], wave["v(vctrl)"], edges, level_start(3), LEVEL - MEASURE) * 1e12

    # Swing, common mode and supply at code 1000 on vmid
    stop = level_end(2) - 50e-12
    start = stop - MEASURE
    inside = (wave["time"] >= start) & (wave["time"] <= stop)
    diff = (wave["v(tp)"] - wave["v(tn)"])[inside]
    figures["swing_diff_vpk_code1000"] = (diff.max() - diff.min()) / 2
    figures["common_mode_v_code1000"] = window_mean(
        wave["time"], (wave["v(tp)"] + wave["v(tn)"]) / 2, start, stop)
    figures["supply_ma_code1000"] = -window_mean(wave["time"], wave["i(vosc)"], start, stop) * 1e3

    # Stress over the settled part of codes 0000 and 1111
    pair = {"vgd": {}, "vds": {}}
    switch = {"vgd": {}, "vds": {}}
    for code in STRESS_CODES:
        wave = results[code]["wave"]
        settled = wave["time"] >= START_LEVEL - MEASURE
        tp, tn = wave["v(tp)"][settled], wave["v(tn)"][settled]
        name = code_name(code)
        pair["vgd"][f"pair {name}"] = tn - tp
        pair["vds"][f"pair {name} tp"] = tp
        pair["vds"][f"pair {name} tn"] = tn
        for bit, (plus, minus, gate) in stress_nodes().items():
            a, b, g = wave[plus][settled], wave[minus][settled], wave[gate][settled]
            switch["vds"][f"{bit} {name} across"] = a - b
            switch["vds"][f"{bit} {name} plus"] = a
            switch["vds"][f"{bit} {name} minus"] = b
            switch["vgd"][f"{bit} {name} plus"] = g - a
            switch["vgd"][f"{bit} {name} minus"] = g - b
    for label, group in (("pair", pair), ("switch", switch)):
        for kind in ("vgd", "vds"):
            peak, where = worst_magnitude(group[kind])
            figures[f"{label}_{kind}_max_v"] = peak
            print(f"worst {label} {kind} at {where}")
            for code in STRESS_CODES:
                name = code_name(code)
                part = {key: value for key, value in group[kind].items() if f" {name}" in key}
                figures[f"{label}_{kind}_max_v_code{name}"] = worst_magnitude(part)[0]

    # Locking code and control voltage for 4.0 GHz
    target = 4.0e9
    best = None
    for code in range(16):
        volts = np.array([v for v, _ in results[code]["points"]])
        hertz = np.array([f for _, f in results[code]["points"]])
        order = np.argsort(volts)
        volts, hertz = volts[order], hertz[order]
        if not hertz.min() <= target <= hertz.max():
            continue
        vlock = float(np.interp(target, hertz[::-1], volts[::-1])) if hertz[0] > hertz[-1] else None
        if vlock is None:
            continue
        distance = abs(vlock - steps[2])
        if best is None or distance < best[0]:
            best = (distance, code, vlock)
    if best is None:
        raise BenchError("no code reaches 4.0 GHz with a falling tuning curve")
    figures["lock_code"] = best[1]
    figures["lock_vctrl_v"] = best[2]

    # Print the figures
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"bench CPU {time.process_time() - began:.1f} s in python, ngspice in its own log")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, KeyError, OSError) as error:
        print(f"vco bench failed: {error}", file=sys.stderr)
        sys.exit(1)
