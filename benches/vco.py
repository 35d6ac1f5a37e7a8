#!/usr/bin/env python3
"""Oscillator bench"""

import resource
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sawyer.deck import (  # noqa: E402
    COIL, BenchError, corner_from_environment, ports_of, print_figures, run_bench, run_ngspice, split_subcircuits,
)
from sawyer.vco_measure import (  # noqa: E402
    codes_by_distance, divides_cleanly, frequency, least_overlap, least_passing, lock_gain, nearest_gain,
    pulse_capacitance, slope_at, steepest, swing_margin, tank_drive, value_at, window_mean, worst_magnitude,
)
from sawyer.waves import crossings, read_wrdata  # noqa: E402

BIAS_PORTS = "vdd vss en ib_cp ib_vco vmid".split()
CLKBUF_PORTS = "vdd vss inp inn ck ckb".split()
DIVIDER_PORTS = "vdd vss ck rstb q qb".split()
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
CAP_TAIL = 1.0e-9
FINE_LEVELS = 12
SHORT_LEVELS = 3
PROFILE_CODES = (0b0000, 0b1000, 0b1111)
LOCK_CANDIDATES = 3
STRESS_CODES = (0b0000, 0b1111)
STEPS_PER_CYCLE = 50
HIGHEST_FREQUENCY = 4.6e9
TARGET = 4.0e9

# Staircase order: the window's ends, vmid, vmid again to settle, the small pulse and back, then the fine levels
MIDDLE = 2
PULSE = (3, 4, 5)
FIRST_FINE = 6

# Swing search: tank-like sines into the feedback clkbuf and the first two divider stages
SEARCH_HERTZ = 5.0e9
SEARCH_CYCLES = 32
SEARCH_JUDGED = 20
SEARCH_LOW = 0.02
SEARCH_HIGH = 1.0
SEARCH_STEPS = 7
SOURCE_OHMS = 75
RESET_RELEASE = 0.5e-9


def code_name(code):
    return format(code, "04b")


def levels(vdd):
    low, high, middle = CONTROL_LOW, vdd - CONTROL_HEADROOM, vdd / 2
    fine = list(np.linspace(low, high, FINE_LEVELS + 2)[1:-1])
    return [low, high, middle, middle, middle + CAP_STEP, middle] + fine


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


def build_deck(corner, cells, steps, code, count, per_cycle):
    vdd = corner.vdd
    name = code_name(code)
    lines = [
        f"Oscillator bench, {corner.name} at {vdd} V, code {name} over {count} control levels",
        "",
        "* includes",
        f".include {corner.header}",
        f".include {corner.netlist}",
        f".include {COIL}",
        "",
        "* options",
        ".options method=trap",
        "",
        "* supplies and logic",
        "vosc vdd_osc 0 {vdd}",
        "vsup vdd 0 {vdd}",
        "ven en 0 {vdd}",
    ]

    # Bank bits from logic drivers over their wiring
    for bit in range(4):
        level = "{vdd}" if code >> bit & 1 else "0"
        lines += [f"vb{bit} drive{bit} 0 {level}", f"rb{bit} drive{bit} b{bit} 1k", f"cwb{bit} b{bit} 0 20f"]

    # Control voltage through 200 Ohm, with the filter's C2 remainder as the stand-in load
    lines += [
        "",
        "* control staircase",
        f"vctl drivec 0 pwl({staircase(steps[:count])})",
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
            "iosc ib_vco 0 60u",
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

    # Loads: feedback and output clkbuf with their dividers, and the wiring of the loop
    lines += [
        "",
        "* loads",
        "xbuffb vdd 0 tp tn ckfb ckfbb clkbuf",
        "cdivfb ckfb 0 10f",
        "xbufout vdd 0 tp tn ckout ckoutb clkbuf",
        "cdivout ckout 0 30f",
        "cdivoutb ckoutb 0 30f",
    ]
    lines += [f"cw{net} {net} 0 10f" for net in ("ckfb", "ckfbb", "ckout", "ckoutb")]
    lines += ["cwtp tp 0 20f", "cwtn tn 0 20f", "cwct ct 0 10f"]

    # Kick the symmetric tank out of its operating point
    lines += ["", "* start-up kick", "ikick tp tn pulse(0 200u 20p 20p 20p 100p 1)"]

    # One transient, saving only what is measured
    step = 1 / (per_cycle * HIGHEST_FREQUENCY)
    vectors = "v(tp) v(tn) v(vctrl) v(vmid)"
    if count > SHORT_LEVELS:
        vectors += " i(vsense) i(vosc)"
    if code in STRESS_CODES:
        vectors += " " + " ".join(" ".join(nodes) for nodes in stress_nodes().values())
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {vectors}",
        f"tran {step:.4e} {level_end(count - 1):.4e} 0 {step:.4e}",
        f"wrdata code{name}.txt {vectors}",
        "quit",
        ".endc",
        ".end",
    ]
    return lines


def profile(points):
    """Control voltages and frequencies of the ends and fine levels of a whole staircase.

    The vmid levels and the small pulse lie within a few tens of mV of a fine level, so a slope
    taken across them is mostly noise. They are left out.
    """
    kept = points[:MIDDLE] + points[FIRST_FINE:]
    return np.array([v for v, _ in kept]), np.array([f for _, f in kept])


def run_code(corner, cells, steps, code, count):
    """Run one bank code in its own ngspice process and measure its levels.

    The kit varactor's series resistance depends on its own voltage, and now and then a Newton
    step sends it far enough to overflow the model's cosh. Such a run is repeated once at twice
    the time steps a cycle, and any other failure stops the bench.
    """
    name = code_name(code)
    print(f"code {name}: {count} levels", flush=True)
    for per_cycle in (STEPS_PER_CYCLE, 2 * STEPS_PER_CYCLE):
        deck = build_deck(corner, cells, steps, code, count, per_cycle)
        try:
            run_ngspice("\n".join(deck) + "\n", corner.folder, f"vco_code{name}")
            break
        except BenchError as error:
            if "out of range for cosh" not in str(error) or per_cycle != STEPS_PER_CYCLE:
                raise
            print(f"code {name}: varactor model overflowed, repeated at {2 * STEPS_PER_CYCLE} steps a cycle")
    wave = read_wrdata(corner.folder / f"code{name}.txt")
    return {"wave": wave, "points": measure_levels(wave, count, steps)}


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


def search_deck(corner, amplitude, drive):
    """Feedback clkbuf and the first two divider stages, driven by tank-like sines."""
    vdd = corner.vdd
    cycles = SEARCH_CYCLES / SEARCH_HERTZ
    second = drive["second_ratio"] * amplitude
    phase = drive["second_phase_deg"]
    step = 1 / (STEPS_PER_CYCLE * SEARCH_HERTZ)
    return [
        f"Clock buffer swing search, {corner.name} at {vdd} V, {amplitude:.4f} V a side at "
        f"{SEARCH_HERTZ / 1e9:.1f} GHz into etspc_div2 and tspc_div2",
        "",
        "* includes",
        f".include {corner.header}",
        f".include {corner.netlist}",
        "",
        "* options",
        ".options method=trap",
        "",
        "* supply and reset",
        "vsup vdd 0 {vdd}",
        f"vrst rstdrive 0 pwl(0 0 {RESET_RELEASE:.4e} 0 {RESET_RELEASE + EDGE:.4e} {{vdd}})",
        "rrst rstdrive rstb 1k",
        "",
        "* tank-like sines with the tank's own common mode and second harmonic, each side through its source",
        f"vtp tpfund 0 sin({drive['common_mode']:.5f} {amplitude:.5f} {SEARCH_HERTZ:.4e} 0 0 0)",
        f"vtp2 tpdrive tpfund sin(0 {second:.5f} {2 * SEARCH_HERTZ:.4e} 0 0 {phase:.2f})",
        f"rtp tpdrive tp {SOURCE_OHMS}",
        f"vtn tnfund 0 sin({drive['common_mode']:.5f} {amplitude:.5f} {SEARCH_HERTZ:.4e} 0 0 180)",
        f"vtn2 tndrive tnfund sin(0 {second:.5f} {2 * SEARCH_HERTZ:.4e} 0 0 {phase:.2f})",
        f"rtn tndrive tn {SOURCE_OHMS}",
        "cwtp tp 0 20f",
        "cwtn tn 0 20f",
        "",
        "* device under test and its divider load, with the loop's wiring",
        "xbuf vdd 0 tp tn ck ckb clkbuf",
        "xdiv1 vdd 0 ck rstb q1 q1b etspc_div2",
        "xdiv2 vdd 0 q1 rstb q2 q2b tspc_div2",
        "cwck ck 0 10f",
        "cwckb ckb 0 10f",
        "cwq1 q1 0 3f",
        "cwq2 q2 0 3f",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save v(q1) v(q2)",
        f"tran {step:.4e} {cycles:.4e} 0 {step:.4e}",
        "wrdata search.txt v(q1) v(q2)",
        "quit",
        ".endc",
        ".end",
    ]


def search_swing(corner, drive):
    """Least swing a side at which clkbuf still drives both divider stages at the search frequency."""
    stop = SEARCH_CYCLES / SEARCH_HERTZ
    start = stop - SEARCH_JUDGED / SEARCH_HERTZ

    def passes(amplitude):
        run_ngspice("\n".join(search_deck(corner, amplitude, drive)) + "\n", corner.folder, "vco_search")
        wave = read_wrdata(corner.folder / "search.txt")
        good = all(
            divides_cleanly(wave["time"], wave[node], corner.vdd, SEARCH_HERTZ, ratio, start, stop)
            for node, ratio in (("v(q1)", 2), ("v(q2)", 4)))
        print(f"swing search: {amplitude:.4f} V a side {'divides' if good else 'fails'}", flush=True)
        return good

    return least_passing(passes, SEARCH_LOW, SEARCH_HIGH, SEARCH_STEPS)


def main():
    began = time.process_time()
    corner = corner_from_environment()
    netlist_text = corner.netlist.read_text()
    cells = split_subcircuits(netlist_text)

    # Check the cells present and name the stand-ins
    if "vco" not in cells:
        raise BenchError("netlist has no vco cell")
    expected = {"vco": VCO_PORTS, "bias": BIAS_PORTS, "clkbuf": CLKBUF_PORTS, "etspc_div2": DIVIDER_PORTS,
                "tspc_div2": DIVIDER_PORTS}
    for name, ports in expected.items():
        if name in cells and ports_of(netlist_text, name) != ports:
            raise BenchError(f"{name} ports are {ports_of(netlist_text, name)}, expected {ports}")
    absent = [name for name in ("clkbuf", "etspc_div2", "tspc_div2") if name not in cells]
    if absent:
        raise BenchError("the swing search needs " + ", ".join(absent) + " in the netlist")
    if "bias" in cells:
        print("bias: bias cell, its ib_cp drain tied to vdd")
    else:
        print("bias: stand-in, ideal 60 uA sink on ib_vco and vdd/2 through 10 kOhm on vmid")
    print("loads: two clkbuf cells, 10 fF of divider on the feedback ck, 30 fF on each output ck, "
          "the loop's wiring estimates")

    # Run every code in its own process, the profile codes over the whole staircase
    steps = levels(corner.vdd)
    print(f"running 16 codes at {corner.name}", flush=True)
    results = {}
    for code in range(16):
        count = len(steps) if code in PROFILE_CODES else SHORT_LEVELS
        results[code] = run_code(corner, cells, steps, code, count)

    # Band edges and overlap on the short levels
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
        volts, hertz = profile(results[code]["points"])
        vmid = window_mean(wave["time"], wave["v(vmid)"], level_end(1), level_end(len(steps) - 1))
        peak_at, _ = steepest(volts, hertz)
        at_mid = value_at(volts, hertz, vmid)
        name = code_name(code)
        figures[f"kvco_peak_from_vmid_v_code{name}"] = peak_at - vmid
        figures[f"kvco_vmid_mhz_per_v_code{name}"] = abs(slope_at(volts, hertz, vmid)) / 1e6
        figures[f"pull_below_mhz_code{name}"] = abs(hertz[0] - at_mid) / 1e6
        figures[f"pull_above_mhz_code{name}"] = abs(at_mid - hertz[1]) / 1e6

    # Charge moved by the small pulse at code 1000, read once a cycle at the settled end of each level
    wave = results[0b1000]["wave"]
    edges = crossings(wave["time"], wave["v(tp)"] - wave["v(tn)"], 0.0, "rise")
    windows = [(level_end(index) - 50e-12 - CAP_TAIL, level_end(index) - 50e-12) for index in PULSE]
    capacitance, up, down = pulse_capacitance(
        wave["time"], wave["i(vsense)"], wave["v(vctrl)"], edges, windows)
    figures["ctrl_cap_pf"] = capacitance * 1e12
    print(f"control capacitance {up * 1e12:.4f} pF on the rising edge, {down * 1e12:.4f} pF on the falling edge")

    # Swing, common mode and supply at code 1000 on vmid
    stop = level_end(MIDDLE) - 50e-12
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

    # Tank swing of every code on the short levels, and the drive of the least
    drives = []
    for code in range(16):
        wave = results[code]["wave"]
        for index, (_, hertz) in enumerate(results[code]["points"][:SHORT_LEVELS]):
            stop = level_end(index) - 50e-12
            drive = tank_drive(wave["time"], wave["v(tp)"], wave["v(tn)"], hertz, stop - MEASURE, stop)
            drives.append((drive, code, index))
    drive, code, index = min(drives, key=lambda entry: entry[0]["swing"])
    print(f"least tank swing {drive['swing']:.4f} V a side at code {code_name(code)}, {steps[index]:.3f} V, "
          f"common mode {drive['common_mode']:.3f} V, second harmonic {100 * drive['second_ratio']:.1f}% "
          f"at {drive['second_phase_deg']:.0f} deg", flush=True)

    # Least swing at which the feedback clkbuf still drives its dividers
    needed = search_swing(corner, drive)
    if needed is None:
        print(f"clkbuf does not drive the dividers at any swing up to {SEARCH_HIGH} V a side")
        figures["tank_least_swing_v"] = drive["swing"]
        figures["swing_margin"] = 0.0
    else:
        tank, margin = swing_margin([entry[0]["swing"] for entry in drives], needed)
        figures["tank_least_swing_v"] = tank
        figures["clkbuf_least_swing_v"] = needed
        figures["swing_margin"] = margin

    # Locking point: the code nearest 4.0 GHz at vmid whose range holds 4.0 GHz, then its whole staircase
    middle = [results[code]["points"][MIDDLE][1] for code in range(16)]
    nearest = codes_by_distance(middle, TARGET)[:LOCK_CANDIDATES]
    candidates = [code for code in nearest if ranges[code][0] <= TARGET <= ranges[code][1]]
    code = candidates[0] if candidates else nearest[0]
    if len(results[code]["points"]) < len(steps):
        results[code] = run_code(corner, cells, steps, code, len(steps))
    volts, hertz = profile(results[code]["points"])
    if candidates:
        try:
            vlock, gain = lock_gain(volts, hertz, TARGET, steps[MIDDLE])
        except ValueError as error:
            raise BenchError(f"code {code_name(code)} does not reach 4.0 GHz in the control window: {error}") from None
    else:
        # The loop would rail at the window's edge nearest 4.0 GHz, so the gain is read there
        vlock, gain = nearest_gain(volts, hertz, TARGET)
        print(f"none of codes {', '.join(code_name(c) for c in nearest)} reaches 4.0 GHz in the control window; "
              f"gain read at {vlock:.3f} V, nearest 4.0 GHz at code {code_name(code)}")
    figures["lock_code"] = code
    figures["lock_vctrl_v"] = vlock
    figures["lock_gain_mhz_per_v"] = gain / 1e6
    text = " ".join(f"{v:.3f} V {f / 1e9:.4f} GHz" for v, f in sorted(zip(volts, hertz)))
    print(f"lock code {code_name(code)}: {text}")

    # Print the figures
    print_figures(figures)
    spice = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"bench CPU {time.process_time() - began:.1f} s in python, {spice.ru_utime + spice.ru_stime:.1f} s in ngspice")


if __name__ == "__main__":
    run_bench(main, "vco")
