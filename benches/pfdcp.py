#!/usr/bin/env python3
"""Detector and pump bench"""

import os
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sawyer.deck import (  # noqa: E402
    BenchError, corner_from_environment, ports_of, print_figures, run_bench, run_ngspice, split_subcircuits,
)
from sawyer.pfdcp_measure import (  # noqa: E402
    ZeroSearch, charge_per_cycle, spur_dbc, tone_amplitude, worst_magnitude,
)
from sawyer.waves import read_wrdata  # noqa: E402

PORTS = {
    "bias": "vdd vss en ib_cp ib_vco vmid".split(),
    "pfd": "vdd vss ref fb en up upb dn dnb".split(),
    "chargepump": "vdd vss up upb dn dnb ib_cp preset vmid out".split(),
    "loopfilter": "vctrl vss".split(),
}

# Clocks and pump window
REFERENCE_HZ = 125e6
PERIOD = 1 / REFERENCE_HZ
# Edges sit off the time grid, and stops fall between edges, so no two breakpoints nearly meet
FIRST_EDGE = 2.0013e-9
EDGE = 50e-12
SOURCE_OHMS = 1e3
CONTROL_LOW = 0.35
CONTROL_HEADROOM = 0.41

# Held runs: settle, then integrate the pump current over whole cycles
HELD_SETTLE_CYCLES = 2
HELD_CYCLES = 3
STEP = 10e-12
PUMP_SLOPE = -300e-6
TOLERANCE = 0.3e-12
SEARCH_COUNT = 7

# Spur run with the real filter
SPUR_SETTLE_CYCLES = 8
SPUR_CYCLES = 8
KVCO_MHZ_PER_V = 150.0

# Control block opening of every deck
CONTROL_HEAD = ["* control", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]

# Windows begin a quarter cycle before a reference edge, clear of both clock edges
WINDOW_LEAD = PERIOD / 4


def pulse(delay, vdd):
    return f"pulse(0 {vdd} {delay:.6e} {EDGE:.3e} {EDGE:.3e} {PERIOD / 2 - EDGE:.6e} {PERIOD:.6e})"


def bench_lines(corner, title):
    vdd = corner.vdd
    return [
        title,
        "",
        "* includes",
        f".include {corner.header}",
        f".include {corner.netlist}",
        "",
        "* options",
        ".options method=trap",
        "",
        "* supplies and logic",
        "vsup vdd 0 {vdd}",
        "ven en 0 {vdd}",
        "vpreset preset 0 0",
        "",
        "* clocks through 1 kOhm with 50 ps edges, feedback into the detector's ref as in the pll",
        f"vreference reference_source 0 {pulse(FIRST_EDGE, vdd)}",
        f"vfeedback feedback_source 0 {pulse(FIRST_EDGE, vdd)}",
        f"rreference reference_source fb {SOURCE_OHMS:g}",
        f"rfeedback feedback_source ref {SOURCE_OHMS:g}",
        "",
        "* device under test",
        "xbias vdd 0 en ib_cp ib_vco vmid bias",
        "xpfd vdd 0 ref fb en up upb dn dnb pfd",
        "xcp vdd 0 up upb dn dnb ib_cp preset vmid out chargepump",
        "vsense out vctrl 0",
        "",
        "* oscillator mirror input on ib_vco, a diode-connected PMOS",
        "xvcomirror ib_vco ib_vco vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=20 nf=2",
        "",
        "* wiring estimates of the pll level",
        "cwvctrl vctrl 0 10f",
        "cwup up 0 3f",
        "cwupb upb 0 3f",
        "cwdn dn 0 3f",
        "cwdnb dnb 0 3f",
        "cwfb fb 0 5f",
        "cwref ref 0 5f",
        "cwvmid vmid 0 10f",
    ]


def held_deck(corner, runs):
    """One deck of transients, each with vctrl held by a source at one level and one offset."""
    stop = FIRST_EDGE + (HELD_SETTLE_CYCLES + HELD_CYCLES + 0.1) * PERIOD
    lines = bench_lines(corner, f"Detector and pump, vctrl held, {corner.name} at {corner.vdd} V")
    lines += [
        "",
        "* vctrl held by an ideal source in place of the loop filter, for the charge a cycle",
        "vhold vctrl 0 0.9",
        "",
        *CONTROL_HEAD,
        "save i(vsense)",
    ]
    for name, level, offset in runs:
        lines += [
            f"echo run {name} at {level:.4f} V, feedback lags by {offset * 1e12:.3f} ps",
            f"alter vhold dc = {level:.6f}",
            f"alter @vfeedback[pulse] = [ 0 {corner.vdd} {FIRST_EDGE + offset:.6e} "
            f"{EDGE:.3e} {EDGE:.3e} {PERIOD / 2 - EDGE:.6e} {PERIOD:.6e} ]",
            f"tran {STEP:.3e} {stop:.6e} 0 {STEP:.3e}",
            f"wrdata {name}.txt i(vsense)",
            "destroy all",
        ]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def spur_deck(corner, offset):
    """Real filter in lock at vmid, started at vmid, with the measured offset."""
    vdd = corner.vdd
    stop = FIRST_EDGE + (SPUR_SETTLE_CYCLES + SPUR_CYCLES + 0.1) * PERIOD
    lines = bench_lines(corner, f"Detector, pump and loop filter in lock, {corner.name} at {vdd} V")
    lines[lines.index(f"vfeedback feedback_source 0 {pulse(FIRST_EDGE, vdd)}")] = (
        f"vfeedback feedback_source 0 {pulse(FIRST_EDGE + offset, vdd)}")
    lines += [
        "",
        "* loop filter, and 0.25 pF standing in for the oscillator's varactors",
        "xlf vctrl 0 loopfilter",
        "cvaractor vctrl 0 0.25p",
        f".ic v(vctrl)={vdd / 2:.6f} v(xlf.zero)={vdd / 2:.6f}",
        "",
        *CONTROL_HEAD,
        "save v(vctrl) v(vmid)",
        f"tran {STEP:.3e} {stop:.6e} 0 {STEP:.3e}",
        "wrdata spur.txt v(vctrl) v(vmid)",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def held_charge(folder, name):
    wave = read_wrdata(folder / f"{name}.txt")
    start = FIRST_EDGE + HELD_SETTLE_CYCLES * PERIOD - WINDOW_LEAD
    return charge_per_cycle(wave["time"], wave["i(vsense)"], start, PERIOD, HELD_CYCLES)


def main():
    began = time.process_time()
    corner = corner_from_environment()
    netlist_text = corner.netlist.read_text()
    cells = split_subcircuits(netlist_text)

    # Check the cells and their ports
    for name, ports in PORTS.items():
        if name not in cells:
            raise BenchError(f"netlist has no {name} cell")
        if ports_of(netlist_text, name) != ports:
            raise BenchError(f"{name} ports are {ports_of(netlist_text, name)}, expected {ports}")
    kvco = float(os.environ.get("PFDCP_KVCO_MHZ_PER_V", KVCO_MHZ_PER_V)) * 1e6

    # Search each level for the offset that nulls the net charge
    vdd = corner.vdd
    levels = {"low": CONTROL_LOW, "mid": vdd / 2, "high": vdd - CONTROL_HEADROOM}
    searches = {name: ZeroSearch(0.0, PUMP_SLOPE, TOLERANCE, SEARCH_COUNT) for name in levels}
    iteration = 0
    while not all(search.done for search in searches.values()):
        iteration += 1
        runs = [(f"held_{name}_{iteration}", levels[name], search.next_point())
                for name, search in searches.items() if not search.done]
        print(f"search step {iteration}: {len(runs)} held runs", flush=True)
        run_ngspice(held_deck(corner, runs), corner.folder, f"held_{iteration}")
        for run, level, offset in runs:
            name = run.split("_")[1]
            charge = held_charge(corner.folder, run)
            print(f"  {name} {level:.3f} V: lag {offset * 1e12:8.3f} ps, {charge * 1e15:8.4f} fC a cycle")
            searches[name].add(offset, charge)
    errors = {name: search.root * 1e12 for name, search in searches.items()}

    # Ripple in lock with the real filter at vmid
    print("spur run with the loop filter at vmid", flush=True)
    run_ngspice(spur_deck(corner, searches["mid"].root), corner.folder, "spur")
    wave = read_wrdata(corner.folder / "spur.txt")
    start = FIRST_EDGE + SPUR_SETTLE_CYCLES * PERIOD - WINDOW_LEAD
    ripple = tone_amplitude(wave["time"], wave["v(vctrl)"], REFERENCE_HZ, start, SPUR_CYCLES)
    print(f"vctrl at 125 MHz: {ripple * 1e3:.4f} mV, Kvco {kvco / 1e6:g} MHz/V")

    # Print the figures
    worst_name, worst = worst_magnitude(errors)
    print(f"largest phase error at the {worst_name} level")
    figures = {
        "phase_error_ps": abs(worst),
        "phase_error_ps_low": errors["low"],
        "phase_error_ps_mid": errors["mid"],
        "phase_error_ps_high": errors["high"],
        "ripple_mv": ripple * 1e3,
        "spur_dbc": spur_dbc(kvco, ripple, REFERENCE_HZ),
    }
    print_figures(figures)
    print(f"bench CPU {time.process_time() - began:.1f} s in python, ngspice in its own logs")


if __name__ == "__main__":
    run_bench(main, "pfdcp")
