#!/usr/bin/env python3
"""Oscillator bench"""

import re
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sawyer.deck import (  # noqa: E402
    COIL, SPICE_LEVELS, BenchError, CpuParts, check_cell_ports, children_cpu, corner_from_environment, fit_only_form,
    print_figures, run_bench, run_ngspice,
)
from sawyer.vco_measure import (  # noqa: E402
    clock_margin, codes_by_distance, divides_cleanly, frequency, largest_step, least_overlap, least_passing,
    lock_gain, nearest_gain, pulse_capacitance, read_columns, slope_at, steepest, tank_drive, tank_figures, value_at,
    window_mean, worst_magnitude, worst_ratio,
)
from sawyer.waves import crossings, read_wrdata  # noqa: E402

BIAS_PORTS = "vdd vss en ib_cp ib_vco vmid".split()
CLKBUF_PORTS = "vdd vss inp inn ck ckb".split()
DIVIDER_PORTS = "vdd vss ck rstb q qb".split()
PFD_PORTS = "vdd vss ref fb en up upb dn dnb".split()
VCO_PORTS = "vdd vss en vctrl vmid b0 b1 b2 b3 ib_vco tp tn ct".split()
CELL_PORTS = {"vco": VCO_PORTS, "bias": BIAS_PORTS, "clkbuf": CLKBUF_PORTS, "etspc_div2": DIVIDER_PORTS,
              "tspc_div2": DIVIDER_PORTS, "pfd": PFD_PORTS}
FBDIV = SPICE_LEVELS[0]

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
SPAN_LOW = 3.90e9
SPAN_HIGH = 4.10e9

# Staircase order: the window's ends, vmid, vmid again to settle, the small pulse and back, then the fine levels
MIDDLE = 2
PULSE = (3, 4, 5)
FIRST_FINE = 6

# Swing search: tank-like sines into the feedback clkbuf and the first two divider stages
SEARCH_HERTZ = 5.0e9
SEARCH_CYCLES = 32
SEARCH_JUDGED = 20
SEARCH_LOW = 0.005
SEARCH_HIGH = 1.0
SEARCH_STEPS = 8
SOURCE_OHMS = 75
RESET_RELEASE = 0.5e-9

# Whole feedback divider at the search frequency, from the least tank swing
FBDIV_RATIO = 32
FBDIV_SETTLE = 48
FBDIV_CYCLES = 176

# Start-up gain and tank Q: AC run at the non-oscillating operating point, bank fully on
AC_CODE = 0b1111
AC_POINTS = 801
AC_LOW = 2.5e9
AC_HIGH = 5.0e9
PAIR_GM = "@m.x1.xm1.msky130_fd_pr__nfet_01v8[gm]"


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


def build_deck(corner, steps, code, count, per_cycle):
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

    lines += bank_lines(code)
    lines += ["", "* control staircase", *control_lines(f"pwl({staircase(steps[:count])})")]
    lines += ["", *oscillator_lines()]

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


def bank_lines(code):
    """Bank bits from logic drivers over their wiring."""
    lines = []
    for bit in range(4):
        level = "{vdd}" if code >> bit & 1 else "0"
        lines += [f"vb{bit} drive{bit} 0 {level}", f"rb{bit} drive{bit} b{bit} 1k", f"cwb{bit} b{bit} 0 20f"]
    return lines


def control_lines(source):
    """Control voltage through 200 Ohm, with the filter's C2 remainder as its load."""
    return [f"vctl drivec 0 {source}", "rctl drivec vctrl 200", "cctl vctrl 0 0.3p", "vsense vctrl vctrl_pin 0"]


def oscillator_lines():
    """Bias cell, oscillator, coil and both clock buffers with the loop's wiring."""
    lines = [
        "* bias, its ib_cp drain tied to vdd",
        "vcp vdd ib_cp 0",
        "xbias vdd 0 en ib_cp ib_vco vmid bias",
        "",
        "* device under test",
        "x1 vdd_osc 0 en vctrl_pin vmid b0 b1 b2 b3 ib_vco tp tn ct vco",
        "xcoil tp tn ct coil",
        "",
        "* loads: feedback and output clkbuf with their dividers' inputs",
        "xbuffb vdd 0 tp tn ckfb ckfbb clkbuf",
        "cdivfb ckfb 0 10f",
        "xbufout vdd 0 tp tn ckout ckoutb clkbuf",
        "cdivout ckout 0 30f",
        "cdivoutb ckoutb 0 30f",
    ]
    lines += [f"cw{net} {net} 0 10f" for net in ("ckfb", "ckfbb", "ckout", "ckoutb")]
    return lines + ["cwtp tp 0 20f", "cwtn tn 0 20f", "cwct ct 0 10f"]


def profile(points):
    """Control voltages and frequencies of the ends and fine levels of a whole staircase.

    The vmid levels and the small pulse lie within a few tens of mV of a fine level, so a slope
    taken across them is mostly noise. They are left out.
    """
    kept = points[:MIDDLE] + points[FIRST_FINE:]
    return np.array([v for v, _ in kept]), np.array([f for _, f in kept])


def run_code(corner, steps, code, count):
    """Run one bank code in its own ngspice process and measure its levels.

    The kit varactor's series resistance depends on its own voltage, and now and then a Newton
    step sends it far enough to overflow the model's cosh. Such a run is repeated once at twice
    the time steps a cycle, and any other failure stops the bench.
    """
    name = code_name(code)
    print(f"code {name}: {count} levels", flush=True)
    for per_cycle in (STEPS_PER_CYCLE, 2 * STEPS_PER_CYCLE):
        deck = build_deck(corner, steps, code, count, per_cycle)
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


def drive_lines(amplitude, drive):
    """Tank-like sines with the tank's own common mode and second harmonic, each side through its source."""
    second = drive["second_ratio"] * amplitude
    phase = drive["second_phase_deg"]
    common = drive["common_mode"]
    return [
        f"vtp tpfund 0 sin({common:.5f} {amplitude:.5f} {SEARCH_HERTZ:.4e} 0 0 0)",
        f"vtp2 tpdrive tpfund sin(0 {second:.5f} {2 * SEARCH_HERTZ:.4e} 0 0 {phase:.2f})",
        f"rtp tpdrive tp {SOURCE_OHMS}",
        f"vtn tnfund 0 sin({common:.5f} {amplitude:.5f} {SEARCH_HERTZ:.4e} 0 0 180)",
        f"vtn2 tndrive tnfund sin(0 {second:.5f} {2 * SEARCH_HERTZ:.4e} 0 0 {phase:.2f})",
        f"rtn tndrive tn {SOURCE_OHMS}",
        "cwtp tp 0 20f",
        "cwtn tn 0 20f",
    ]


def clocked_deck(corner, title, load, cycles, vectors, output):
    """The feedback clkbuf driven from tank-like sines, with a divider load, over whole input cycles."""
    step = 1 / (STEPS_PER_CYCLE * SEARCH_HERTZ)
    return [
        title,
        "",
        "* includes",
        f".include {corner.header}",
        f".include {corner.netlist}",
        *[f".include {path}" for path in load["includes"]],
        "",
        "* options",
        ".options method=trap",
        "",
        "* supply and reset",
        "vsup vdd 0 {vdd}",
        f"vrst rstdrive 0 pwl(0 0 {RESET_RELEASE:.4e} 0 {RESET_RELEASE + EDGE:.4e} {{vdd}})",
        "rrst rstdrive rstb 1k",
        "",
        "* tank-like drive",
        *load["drive"],
        "",
        "* device under test and its divider load, with the loop's wiring",
        "xbuf vdd 0 tp tn ck ckb clkbuf",
        "cwck ck 0 10f",
        "cwckb ckb 0 10f",
        *load["lines"],
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {vectors}",
        f"tran {step:.4e} {cycles / SEARCH_HERTZ:.4e} 0 {step:.4e}",
        f"wrdata {output} {vectors}",
        "quit",
        ".endc",
        ".end",
    ]


def search_deck(corner, amplitude, drive):
    """Feedback clkbuf and the first two divider stages, driven by tank-like sines."""
    load = {
        "includes": [],
        "drive": drive_lines(amplitude, drive),
        "lines": [
            "xdiv1 vdd 0 ck rstb q1 q1b etspc_div2",
            "xdiv2 vdd 0 q1 rstb q2 q2b tspc_div2",
            "cwq1 q1 0 3f",
            "cwq2 q2 0 3f",
        ],
    }
    title = (f"Clock buffer swing search, {corner.name} at {corner.vdd} V, {amplitude:.4f} V a side at "
             f"{SEARCH_HERTZ / 1e9:.1f} GHz into etspc_div2 and tspc_div2")
    return clocked_deck(corner, title, load, SEARCH_CYCLES, "v(tp) v(tn) v(ck) v(q1) v(q2)", "search.txt")


def fbdiv_deck(corner, amplitude, drive):
    """Feedback clkbuf and the whole fbdiv, with the detector's input on fb."""
    load = {
        "includes": [FBDIV],
        "drive": drive_lines(amplitude, drive),
        "lines": [
            "xfbdiv vdd 0 ck rstb fb f16 fbdiv",
            "xpfd vdd 0 fb 0 vdd up upb dn dnb pfd",
            "cwfb fb 0 5f",
            "cwf16 f16 0 5f",
        ],
    }
    title = (f"Feedback divider speed, {corner.name} at {corner.vdd} V, clkbuf and fbdiv from {amplitude:.4f} V "
             f"a side at {SEARCH_HERTZ / 1e9:.1f} GHz")
    return clocked_deck(corner, title, load, FBDIV_CYCLES, "v(tp) v(tn) v(ck) v(f16) v(fb)", "fbdiv.txt")


def search_swing(corner, drive):
    """Least swing a side at the buffer's pins at which it still drives both divider stages.

    A drive passes when ck rises once an input cycle and q1 and q2 once every two and four,
    each swinging to within 10% of both rails. The swing is read at the pins, as the tank's is,
    so the source resistance shapes the drive but does not scale the figure.
    """
    stop = SEARCH_CYCLES / SEARCH_HERTZ
    start = stop - SEARCH_JUDGED / SEARCH_HERTZ
    at_pins = {}

    def passes(amplitude):
        run_ngspice("\n".join(search_deck(corner, amplitude, drive)) + "\n", corner.folder, "vco_search")
        wave = read_wrdata(corner.folder / "search.txt")
        at_pins[amplitude] = tank_drive(
            wave["time"], wave["v(tp)"], wave["v(tn)"], SEARCH_HERTZ, start, stop)["swing"]
        good = all(
            divides_cleanly(wave["time"], wave[node], corner.vdd, SEARCH_HERTZ, ratio, start, stop)
            for node, ratio in (("v(ck)", 1), ("v(q1)", 2), ("v(q2)", 4)))
        print(f"swing search: {amplitude:.4f} V a side from the source, {at_pins[amplitude]:.4f} V at the pins, "
              f"{'divides' if good else 'fails'}", flush=True)
        return good

    least = least_passing(passes, SEARCH_LOW, SEARCH_HIGH, SEARCH_STEPS)
    if least == SEARCH_LOW:
        print(f"swing search: the floor of {SEARCH_LOW} V passes, so the margin reads low")
    return None if least is None else at_pins[least]


def divider_speed(corner, drive):
    """Worst fb period, in input cycles, with clkbuf and fbdiv driven from the least tank swing."""
    deck = fbdiv_deck(corner, drive["swing"], drive)
    run_ngspice("\n".join(deck) + "\n", corner.folder, "vco_fbdiv")
    wave = read_wrdata(corner.folder / "fbdiv.txt")
    # Judge from one and a half fb periods on, because the first period after reset is short by the stages' delay
    start, stop = FBDIV_SETTLE / SEARCH_HERTZ, FBDIV_CYCLES / SEARCH_HERTZ
    ratio = worst_ratio(wave["time"], wave["v(fb)"], corner.vdd, SEARCH_HERTZ, FBDIV_RATIO, start, stop)
    half = worst_ratio(wave["time"], wave["v(f16)"], corner.vdd, SEARCH_HERTZ, FBDIV_RATIO // 2, start, stop)
    print(f"fbdiv at {SEARCH_HERTZ / 1e9:.1f} GHz from {drive['swing']:.4f} V a side: worst fb period "
          f"{ratio:.3f} input cycles, worst f16 period {half:.3f}", flush=True)
    return ratio, half


def ac_deck(corner, vmid):
    """Oscillator with the bank fully on and vctrl at vmid, driven by a differential AC current."""
    return [
        f"Oscillator tank admittance, {corner.name} at {corner.vdd} V, code {code_name(AC_CODE)}, "
        f"vctrl at {vmid:.4f} V, not oscillating",
        "",
        "* includes",
        f".include {corner.header}",
        f".include {corner.netlist}",
        f".include {COIL}",
        "",
        "* supplies and logic",
        "vosc vdd_osc 0 {vdd}",
        "vsup vdd 0 {vdd}",
        "ven en 0 {vdd}",
        *bank_lines(AC_CODE),
        "",
        "* control at vmid",
        *control_lines(f"{vmid:.5f}"),
        "",
        *oscillator_lines(),
        "",
        "* differential probe current",
        "iac tn tp dc 0 ac 1",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "op",
        f"print {PAIR_GM}",
        f"ac lin {AC_POINTS} {AC_LOW:.4e} {AC_HIGH:.4e}",
        "let conductance = real(1 / (v(tp) - v(tn)))",
        "let susceptance = imag(1 / (v(tp) - v(tn)))",
        "wrdata tank.txt conductance susceptance",
        "quit",
        ".endc",
        ".end",
    ]


def tank_at_startup(corner, vmid):
    """Start-up loop gain and loaded Q with the bank fully on."""
    output = run_ngspice("\n".join(ac_deck(corner, vmid)) + "\n", corner.folder, "vco_tank")
    found = re.search(r"\[gm\]\s*=\s*(\S+)", output)
    if not found:
        raise BenchError("the AC run printed no gm for the pair device x1.xm1")
    gm = float(found.group(1))
    data = read_columns(corner.folder / "tank.txt", ("frequency", "conductance", "susceptance"))
    tank = tank_figures(data["frequency"], data["conductance"], data["susceptance"], gm)
    print(f"tank at code {code_name(AC_CODE)}: {tank['hertz'] / 1e9:.4f} GHz, gm {gm * 1e3:.2f} mS of one pair "
          f"device, loss {tank['loss'] * 1e3:.3f} mS", flush=True)
    return tank


def check_cells(netlist_text):
    """Every cell the bench needs, with its ports, and the feedback divider's SPICE level."""
    check_cell_ports(netlist_text, CELL_PORTS, lambda absent: f"the oscillator bench needs {absent} in the netlist; "
                                                            "it puts no ideal part in their place")
    if not FBDIV.is_file():
        raise BenchError(f"{FBDIV} does not exist")


def main():
    began = time.process_time()
    cpu = CpuParts()
    corner = corner_from_environment()
    fit_only = fit_only_form()
    check_cells(corner.netlist.read_text())
    if fit_only:
        print("fit form: no tank AC run, clkbuf swing search or fbdiv run", flush=True)
    print("bias: bias cell, its ib_cp drain tied to vdd")
    print("loads: two clkbuf cells, 10 fF of divider on the feedback ck, 30 fF on each output ck, "
          "the loop's wiring estimates")

    # Run every code in its own process, the profile codes over the whole staircase
    steps = levels(corner.vdd)
    print(f"running 16 codes at {corner.name}", flush=True)
    results = {}
    for code in range(16):
        count = len(steps) if code in PROFILE_CODES else SHORT_LEVELS
        results[code] = run_code(corner, steps, code, count)
    cpu.close("code staircases")

    # Band edges, overlap and steps on the short levels
    ranges = []
    for code in range(16):
        hertz = [f for _, f in results[code]["points"][:SHORT_LEVELS]]
        ranges.append((min(hertz), max(hertz)))
    overlap, where = least_overlap(ranges)
    middle = [results[code]["points"][MIDDLE][1] for code in range(16)]
    step, lower = largest_step(middle)
    figures = {
        "fmin_ghz": min(r[0] for r in ranges) / 1e9,
        "fmax_ghz": max(r[1] for r in ranges) / 1e9,
        "overlap_mhz": overlap / 1e6,
        "spare_below_mhz": (SPAN_LOW - min(r[0] for r in ranges)) / 1e6,
        "spare_above_mhz": (max(r[1] for r in ranges) - SPAN_HIGH) / 1e6,
        "bank_step_max_mhz": step / 1e6,
    }
    for code in range(16):
        text = " ".join(f"{v:.3f} V {f / 1e9:.4f} GHz" for v, f in results[code]["points"][:SHORT_LEVELS])
        print(f"code {code_name(code)}: {text}")
    print(f"least overlap between codes {code_name(where)} and {code_name(where + 1)}")
    print(f"largest step at vmid between codes {code_name(lower)} and {code_name(lower + 1)}")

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
    varactor = {"vgw": {}}
    for code in STRESS_CODES:
        wave = results[code]["wave"]
        settled = wave["time"] >= START_LEVEL - MEASURE
        tp, tn, control = wave["v(tp)"][settled], wave["v(tn)"][settled], wave["v(vctrl)"][settled]
        name = code_name(code)
        pair["vgd"][f"pair {name}"] = tn - tp
        pair["vds"][f"pair {name} tp"] = tp
        pair["vds"][f"pair {name} tn"] = tn
        varactor["vgw"][f"varactor {name} tp"] = control - tp
        varactor["vgw"][f"varactor {name} tn"] = control - tn
        for bit, (plus, minus, gate) in stress_nodes().items():
            a, b, g = wave[plus][settled], wave[minus][settled], wave[gate][settled]
            switch["vds"][f"{bit} {name} across"] = a - b
            switch["vds"][f"{bit} {name} plus"] = a
            switch["vds"][f"{bit} {name} minus"] = b
            switch["vgd"][f"{bit} {name} plus"] = g - a
            switch["vgd"][f"{bit} {name} minus"] = g - b
    for label, group in (("pair", pair), ("switch", switch), ("varactor", varactor)):
        for kind in group:
            peak, where = worst_magnitude(group[kind])
            figures[f"{label}_{kind}_max_v"] = peak
            print(f"worst {label} {kind} at {where}")
            for code in STRESS_CODES:
                name = code_name(code)
                part = {key: value for key, value in group[kind].items() if f" {name}" in key}
                figures[f"{label}_{kind}_max_v_code{name}"] = worst_magnitude(part)[0]
    figures["stress_max_v_code0000"] = max(
        value for name, value in figures.items() if name.endswith("_max_v_code0000"))

    # Start-up gain and loaded Q with the bank fully on, vctrl at that code's own vmid
    if not fit_only:
        wave = results[AC_CODE]["wave"]
        vmid = window_mean(wave["time"], wave["v(vmid)"], level_end(0), level_end(SHORT_LEVELS - 1))
        tank = tank_at_startup(corner, vmid)
        cpu.close("tank AC run")
        figures["startup_gain_code1111"] = tank["loop_gain"]
        figures["tank_q_code1111"] = tank["q"]

    # Tank swing of every code on every level, and the drive of the least
    drives = []
    for code in range(16):
        wave = results[code]["wave"]
        for index, (_, hertz) in enumerate(results[code]["points"]):
            stop = level_end(index) - 50e-12
            drive = tank_drive(wave["time"], wave["v(tp)"], wave["v(tn)"], hertz, stop - MEASURE, stop)
            drives.append((drive, code, index))
    drive, code, index = min(drives, key=lambda entry: entry[0]["swing"])
    print(f"least tank swing {drive['swing']:.4f} V a side at code {code_name(code)}, {steps[index]:.3f} V, "
          f"common mode {drive['common_mode']:.3f} V, second harmonic {100 * drive['second_ratio']:.1f}% "
          f"at {drive['second_phase_deg']:.0f} deg", flush=True)
    figures["tank_least_swing_v"] = drive["swing"]

    # Least swing at which the feedback clkbuf still drives its dividers
    if not fit_only:
        needed = search_swing(corner, drive)
        if needed is None:
            print(f"clkbuf does not drive the dividers at any swing up to {SEARCH_HIGH} V a side")
            figures["clock_margin"] = 0.0
        else:
            _, margin = clock_margin([entry[0]["swing"] for entry in drives], needed)
            figures["clkbuf_least_swing_v"] = needed
            figures["clock_margin"] = margin
        cpu.close("clkbuf swing search")

    # The whole feedback divider behind clkbuf, from the least tank swing
    if not fit_only:
        figures["fbdiv_ratio_5ghz"], figures["f16_ratio_5ghz"] = divider_speed(corner, drive)
        cpu.close("fbdiv at 5.0 GHz")

    # Locking point: the code nearest 4.0 GHz at vmid whose range holds 4.0 GHz, then its whole staircase
    nearest = codes_by_distance(middle, TARGET)[:LOCK_CANDIDATES]
    candidates = [code for code in nearest if ranges[code][0] <= TARGET <= ranges[code][1]]
    code = candidates[0] if candidates else nearest[0]
    if len(results[code]["points"]) < len(steps):
        results[code] = run_code(corner, steps, code, len(steps))
        cpu.close("lock code staircase")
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
    print("\n".join(cpu.report("vco")))
    print(f"bench CPU {time.process_time() - began:.1f} s in python, {children_cpu():.1f} s in ngspice")


if __name__ == "__main__":
    run_bench(main, "vco")
