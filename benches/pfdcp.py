#!/usr/bin/env python3
"""Detector and pump bench"""

import re
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sawyer.deck import (  # noqa: E402
    BenchError, CpuParts, children_cpu, corner_from_environment, fit_only_form, mismatch_seed, ports_of,
    print_figures, run_bench, run_ngspice, split_subcircuits,
)
from sawyer.fit import band_table, oscillator_fit, run_sub_bench  # noqa: E402
from sawyer.pfdcp_measure import (  # noqa: E402
    charge_per_cycle, charge_slope, cycle_lags, farthest_from_one, find_null, gain_at_level, gain_error_pct,
    mean_point, slope_ratio, spur_dbc, tone_amplitude, worst_magnitude, worst_spur,
)
from sawyer.waves import crossings, read_wrdata  # noqa: E402

PORTS = {
    "bias": "vdd vss en ib_cp ib_vco vmid".split(),
    "pfd": "vdd vss ref fb en up upb dn dnb".split(),
    "chargepump": "vdd vss up upb dn dnb ib_cp preset vmid out".split(),
    "loopfilter": "vctrl vss".split(),
    "tspc_div2": "vdd vss ck rstb q qb".split(),
}

# Bench nodes for the oscillator ports that its varactors may use
VARACTOR_NODES = {"vctrl": "vctrl", "tp": "tankp", "tn": "tankn", "vss": "0", "vdd": "vdd", "vmid": "vmid"}

# Clocks: the divider's last stage runs from 250 MHz, the reference comes in at 125 MHz
REFERENCE_HZ = 125e6
PERIOD = 1 / REFERENCE_HZ
EDGE = 50e-12
SOURCE_OHMS = 1e3
# rstb rises before the first 250 MHz edge, which takes q high; edges stay off the time grid
RESET_RELEASE = 1.0e-9
CLOCK_START = 3.0013e-9
PROBE_STOP = 12e-9

# Control levels
CONTROL_LOW = 0.35
CONTROL_HEADROOM = 0.41

# Held runs: each lag is held for some cycles and the charge of its last cycle is kept
STEP_MAX = 200e-12
HELD_OPTIONS = "method=trap reltol=5e-4 chgtol=1e-16"
FIRST_LAGS = (0.0, 20e-12)
SPAN = 5e-12
OUTER = 60e-12
SETTLE_HOLD = 2
NULL_TOLERANCE = 10e-12
# A null search needs a slope of at least a tenth of Icp and a null within 1 ns of zero lag
LEAST_SLOPE_FRACTION = 0.1
NULL_REACH = 1e-9

# Spur runs: real filter, varactor wells driven like the tank
SPUR_SETTLE_CYCLES = 1
SPUR_CYCLES = 1
SPUR_STEP = 12.5e-12
SPUR_RETRY_STEP = 6.25e-12
TANK_HZ = 4.0e9
TANK_OHMS = 20.0
# Tank swing a side and common mode at code 1000 on vmid, from the oscillator testbench on the
# schematic (half its swing_diff_vpk_code1000 and its common_mode_v_code1000); keep with the vco page
TANK_DRIVE = {"tt": (0.585, 0.577), "ss": (0.555, 0.575), "ff": (0.625, 0.589)}

# Windows begin a quarter cycle before a reference edge, clear of both clock edges
WINDOW_LEAD = PERIOD / 4

CONTROL_HEAD = ["* control", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]


def clock_pulse(vdd):
    """The divider's 250 MHz input, half a reference period a cycle."""
    cycle = PERIOD / 2
    return f"pulse(0 {vdd} {CLOCK_START:.6e} {EDGE:.3e} {EDGE:.3e} {cycle / 2 - EDGE:.6e} {cycle:.6e})"


def reference_pwl(vdd, edges, stop):
    """Reference source rising at each edge (its midpoint) and falling half a period later."""
    points = ["0 0"]
    for edge in edges:
        start = edge - EDGE / 2
        points += [f"{start:.6e} 0", f"{start + EDGE:.6e} {vdd}",
                   f"{start + PERIOD / 2:.6e} {vdd}", f"{start + PERIOD / 2 + EDGE:.6e} 0"]
    if edges[-1] + PERIOD / 2 + EDGE >= stop:
        raise BenchError("reference pattern runs past the stop time")
    return "pwl(" + " ".join(points) + ")"


def varactor_cell(netlist_text):
    """The oscillator's varactors as a cell of their own, on the ports they use."""
    cells = split_subcircuits(netlist_text)
    if "vco" not in cells:
        raise BenchError("netlist has no vco cell")
    ports = ports_of(netlist_text, "vco")
    devices = []
    for line in cells["vco"].replace("\n+", " ").splitlines():
        words = line.split()
        models = [word for word in words if "cap_var" in word.lower()]
        if words and words[0][0] in "xX" and models:
            nodes = words[1:words.index(models[0])]
            inside = [node for node in nodes if node not in ports]
            if inside:
                raise BenchError(f"varactor {words[0]} uses nodes inside the vco cell: {' '.join(inside)}")
            devices.append((words[0], nodes, " ".join(words[words.index(models[0]):])))
    if not devices:
        raise BenchError("the vco cell holds no cap_var device")
    used = [port for port in ports if any(port in nodes for _, nodes, _ in devices)]
    unknown = [port for port in used if port not in VARACTOR_NODES]
    if unknown:
        raise BenchError(f"vco varactors use ports the bench does not drive: {' '.join(unknown)}")
    lines = [f".subckt pfdcp_varactors {' '.join(used)}"]
    lines += [f"{name} {' '.join(nodes)} {model}" for name, nodes, model in devices]
    lines += [".ends"]
    instance = "xvaractors " + " ".join(VARACTOR_NODES[port] for port in used) + " pfdcp_varactors"
    return "\n".join(lines) + "\n", instance, len(devices)


def bench_lines(corner, title, reference, options, gates="up upb dn dnb"):
    """Opening of every deck. Every deck instances the same cells in the same order, so a
    mismatch sample draws the same devices in each of them."""
    vdd = corner.vdd
    return [
        title,
        "",
        "* includes",
        f".include {corner.header}",
        f".include {corner.netlist}",
        "",
        "* options",
        f".options {options}",
        "",
        "* supplies and logic",
        "vsup vdd 0 {vdd}",
        "ven en 0 {vdd}",
        "vpreset preset 0 0",
        f"vrstb rstb_source 0 pwl(0 0 {RESET_RELEASE:.4e} 0 {RESET_RELEASE + EDGE:.4e} {vdd})",
        f"rrstb rstb_source rstb {SOURCE_OHMS:g}",
        "",
        "* clocks through 1 kOhm with 50 ps edges",
        f"vclock clock_source 0 {clock_pulse(vdd)}",
        f"rclock clock_source f16 {SOURCE_OHMS:g}",
        f"vreference reference_source 0 {reference}",
        f"rreference reference_source refpin {SOURCE_OHMS:g}",
        "",
        "* last divider stage into the detector's ref, the reference into its fb, as in the pll",
        "xdivider vdd 0 f16 rstb fbpin fbpinb tspc_div2",
        "xbias vdd 0 en ib_cp ib_vco vmid bias",
        f"xpfd vdd 0 fbpin refpin en {gates} pfd",
        "xcp vdd 0 up upb dn dnb ib_cp preset vmid out chargepump",
        "vsense out vctrl 0",
        "",
        "* oscillator mirror input on ib_vco, a diode-connected PMOS",
        "xvcomirror ib_vco ib_vco vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=20 nf=2",
        "",
        "* wiring estimates of the pll and fbdiv levels",
        "cwf16 f16 0 3f",
        "cwvctrl vctrl 0 10f",
        "cwup up 0 3f",
        "cwupb upb 0 3f",
        "cwdn dn 0 3f",
        "cwdnb dnb 0 3f",
        "cwfb fbpin 0 5f",
        "cwref refpin 0 5f",
        "cwvmid vmid 0 10f",
    ]


def window_starts(first_edge, cycles):
    return [first_edge + cycle * PERIOD - WINDOW_LEAD for cycle in range(cycles)]


def probe_deck(corner):
    """Divider alone against a quiet reference, for the time of its edges."""
    lines = bench_lines(corner, f"Detector and pump, divider edge probe, {corner.name} at {corner.vdd} V",
                        "0", HELD_OPTIONS)
    lines += ["", "vhold vctrl 0 {vdd / 2}", "", *CONTROL_HEAD, "save v(fbpin)",
              f"tran {STEP_MAX:.3e} {PROBE_STOP:.6e} 0 {STEP_MAX:.3e}",
              "wrdata probe.txt v(fbpin)", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def feedback_edge(corner):
    """Where the divider's first rising edge after reset would sit in steady running.

    The first edge after reset comes a few ps early, so the time is taken from the second.
    Every held and spur run spends its first cycle settling.
    """
    run_ngspice(probe_deck(corner), corner.folder, "probe")
    wave = read_wrdata(corner.folder / "probe.txt")
    edges = crossings(wave["time"], wave["v(fbpin)"], corner.vdd / 2, "rise")
    edges = edges[edges > RESET_RELEASE]
    if edges.size != 2:
        raise BenchError(f"the divider gave {edges.size} rising edges after reset, two expected")
    if abs(edges[1] - edges[0] - PERIOD) > 20e-12:
        raise BenchError(f"divider edges {edges[0]:.4e} and {edges[1]:.4e} s are not one reference period apart")
    return float(edges[1] - PERIOD)


def held_deck(corner, name, level, edges, stop):
    lines = bench_lines(corner, f"Detector and pump, vctrl held at {level:.3f} V, {corner.name} at {corner.vdd} V",
                        reference_pwl(corner.vdd, edges, stop), HELD_OPTIONS)
    lines += [
        "",
        "* vctrl held by an ideal source in place of the loop filter, for the charge a cycle",
        f"vhold vctrl 0 {level:.6f}",
        "",
        *CONTROL_HEAD,
        "save i(vsense) v(fbpin) v(refpin)",
        f"tran {STEP_MAX:.3e} {stop:.6e} 0 {STEP_MAX:.3e}",
        f"wrdata {name}.txt i(vsense) v(fbpin) v(refpin)",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def held_points(corner, name, level, plan, first_edge, correction):
    """Run one level through a plan of (lag, hold) and return the measured (lag, charge) of each.

    correction is added to every commanded lag, so that the measured lags land on the plan.
    """
    cycles = [lag for lag, hold in plan for _ in range(hold)]
    feedback = [first_edge + cycle * PERIOD for cycle in range(len(cycles))]
    edges = [edge - lag - correction for edge, lag in zip(feedback, cycles)]
    stop = first_edge + (len(cycles) - 0.2) * PERIOD
    run_ngspice(held_deck(corner, name, level, edges, stop), corner.folder, name)
    wave = read_wrdata(corner.folder / f"{name}.txt")
    starts = window_starts(first_edge, len(cycles))
    lags = cycle_lags(wave["time"], wave["v(fbpin)"], wave["v(refpin)"], corner.vdd / 2, starts, PERIOD)
    points = []
    last = -1
    for lag, hold in plan:
        last += hold
        charge = charge_per_cycle(wave["time"], wave["i(vsense)"], starts[last], PERIOD, 1)
        points.append((float(lags[last]), charge))
    return points, float(lags[last] - cycles[last] - correction)


def show(label, level, points):
    for lag, charge in points:
        print(f"  {label} {level:.3f} V: lag {lag * 1e12:8.3f} ps, {charge * 1e15:8.4f} fC a cycle", flush=True)


def characterise(corner, label, level, first_edge, icp):
    """Null lag and the charge slopes at the null and 60 ps either side of it, at one level.

    A first run finds the null from two lags. The second holds each slope's lower lag, steps
    to the upper one for a cycle and back, so a slow drift after the jump between pairs
    cancels in the mean of the two lower cycles.
    """
    points, offset = held_points(corner, f"held_{label}_0", level, [(FIRST_LAGS[0], SETTLE_HOLD),
                                                                    (FIRST_LAGS[1], 1)], first_edge, 0.0)
    show(label, level, points)
    centre = search_null(label, points, icp)
    correction = -offset

    # Hold each lower lag, step up for a cycle and back
    plan = []
    for middle in (centre - OUTER, centre, centre + OUTER):
        plan += [(middle - SPAN, SETTLE_HOLD), (middle + SPAN, 1), (middle - SPAN, 1)]
    points, offset = held_points(corner, f"held_{label}_1", level, plan, first_edge, correction)
    show(label, level, points)
    pairs = [(mean_point(points[index], points[index + 2]), points[index + 1]) for index in (0, 3, 6)]
    null = search_null(label, pairs[1], icp)
    if abs(null - centre) > NULL_TOLERANCE:
        raise BenchError(f"the null at {label} lies {(null - centre) * 1e12:.1f} ps from the first run's, "
                         f"more than {NULL_TOLERANCE * 1e12:g} ps")
    slopes = {name: charge_slope(*pair) for name, pair in zip(("minus60", "null", "plus60"), pairs)}
    return null, slopes, correction - offset


def search_null(label, points, icp):
    try:
        return find_null(*points, icp, LEAST_SLOPE_FRACTION, NULL_REACH)
    except ValueError as error:
        raise BenchError(f"no null at {label}: {error}") from None


def icp_deck(corner):
    """Pump with its switches held by DC gate levels and the detector's outputs left open, out at vdd/2."""
    vdd = corner.vdd
    lines = bench_lines(corner, f"Pump current with the switches held on, out at vdd/2, {corner.name} at {vdd} V",
                        "0", "method=trap", gates="open_up open_upb open_dn open_dnb")
    lines += [
        "",
        "* gate levels with the source on, vctrl held",
        "vup up 0 {vdd}",
        "vupb upb 0 0",
        "vdn dn 0 0",
        "vdnb dnb 0 {vdd}",
        f"vhold vctrl 0 {vdd / 2:.6f}",
        "",
        *CONTROL_HEAD[:3],
        "op",
        "let source_current = i(vsense)",
        "print source_current",
        "alter vup dc = 0",
        f"alter vupb dc = {vdd}",
        f"alter vdn dc = {vdd}",
        "alter vdnb dc = 0",
        "op",
        "let sink_current = -i(vsense)",
        "print sink_current",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def pump_current(corner):
    """Icp as the mean of the source and sink currents, each with its switches held on."""
    output = run_ngspice(icp_deck(corner), corner.folder, "icp")
    currents = {}
    for name in ("source_current", "sink_current"):
        found = re.search(rf"^{name}\s*=\s*(\S+)", output, re.M)
        if not found:
            raise BenchError(f"the pump current deck printed no {name}")
        currents[name] = float(found.group(1))
    if not all(value > 0 for value in currents.values()):
        raise BenchError(f"pump currents of the wrong sign: {currents}")
    return currents["source_current"], currents["sink_current"]


def spur_deck(corner, label, level, lag, first_edge, varactors, instance, step):
    """Real filter from the level in lock at the level's null, varactor wells driven like the tank."""
    vdd = corner.vdd
    cycles = SPUR_SETTLE_CYCLES + SPUR_CYCLES
    stop = first_edge + (cycles - 0.2) * PERIOD
    edges = [first_edge + cycle * PERIOD - lag for cycle in range(cycles)]
    swing, common = TANK_DRIVE[corner.name]
    lines = bench_lines(corner, f"Detector, pump, filter and varactors from {level:.3f} V in lock, "
                        f"{corner.name} at {vdd} V", reference_pwl(vdd, edges, stop), "method=trap")
    lines += [
        "",
        "* loop filter and the oscillator's varactors on vctrl",
        "xlf vctrl 0 loopfilter",
        varactors.rstrip("\n"),
        instance,
        "",
        f"* tank nodes: {TANK_HZ / 1e9:g} GHz sines of the tank's swing on its common mode",
        f"vtankp tankp_source 0 sin({common:.4f} {swing:.4f} {TANK_HZ:.4e} 0 0 0)",
        f"vtankn tankn_source 0 sin({common:.4f} {swing:.4f} {TANK_HZ:.4e} 0 0 180)",
        f"rtankp tankp_source tankp {TANK_OHMS:g}",
        f"rtankn tankn_source tankn {TANK_OHMS:g}",
        f".ic v(vctrl)={level:.6f} v(xlf.zero)={level:.6f}",
        "",
        *CONTROL_HEAD,
        "save v(vctrl)",
        f"tran {step:.3e} {stop:.6e} 0 {step:.3e}",
        f"wrdata spur_{label}.txt v(vctrl)",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def control_ripple(corner, label, level, lag, first_edge, varactors, instance):
    """Ripple at 125 MHz on vctrl, repeated once at a shorter step if the varactor model overflows.

    lag is the commanded one, the null with the reference path's own delay taken out.
    """
    name = f"spur_{label}"
    try:
        run_ngspice(spur_deck(corner, label, level, lag, first_edge, varactors, instance, SPUR_STEP),
                    corner.folder, name)
    except BenchError as error:
        if "cosh" not in str(error):
            raise
        print(f"  spur run at {label} stopped in the varactor model; repeated at {SPUR_RETRY_STEP * 1e12:g} ps",
              flush=True)
        run_ngspice(spur_deck(corner, label, level, lag, first_edge, varactors, instance, SPUR_RETRY_STEP),
                    corner.folder, name)
    wave = read_wrdata(corner.folder / f"spur_{label}.txt")
    start = first_edge + SPUR_SETTLE_CYCLES * PERIOD - WINDOW_LEAD
    return tone_amplitude(wave["time"], wave["v(vctrl)"], REFERENCE_HZ, start, SPUR_CYCLES)


def level_figures(levels, nulls, slopes, icp):
    """Gain error, slope ratios and phase errors over every level."""
    worst_slope, gain_error = gain_error_pct(slopes, icp)
    print(f"largest gain error at {worst_slope}", flush=True)

    # Slope at the null over the slopes 60 ps either side, farthest from 1 over the levels
    ratios = {}
    for side in ("minus60", "plus60"):
        each = {label: slope_ratio(slopes[f"{label}_null"], slopes[f"{label}_{side}"]) for label in levels}
        print(f"  slope at the null over the slope at {side}: "
              + ", ".join(f"{label} {ratio:.4f}" for label, ratio in each.items()), flush=True)
        ratios[side] = farthest_from_one(each)[1]
    worst_side, ratio = farthest_from_one(ratios)
    print(f"slope ratio farthest from 1 at {worst_side}", flush=True)

    errors = {label: null * 1e12 for label, null in nulls.items()}
    worst_name, worst = worst_magnitude(errors)
    print(f"largest phase error at the {worst_name} level", flush=True)
    figures = {
        "gain_error_pct": gain_error,
        "slope_ratio_minus60": ratios["minus60"],
        "slope_ratio_plus60": ratios["plus60"],
        "slope_ratio": ratio,
        "phase_error_ps": abs(worst),
    }
    figures.update({f"phase_error_ps_{label}": errors[label] for label in levels})
    return figures


def level_gains(corner, levels):
    """Oscillator gain at each control level, on the code that would lock 4.0 GHz there."""
    oscillator = oscillator_fit(run_sub_bench("vco", corner, corner.folder))
    grid, curves = band_table(oscillator, corner.vdd)
    gains = {}
    for label, level in levels.items():
        code, gains[label] = gain_at_level(grid, curves, level, TANK_HZ)
        print(f"  gain at {label} ({level:.3f} V): {gains[label] / 1e6:.1f} MHz/V on code {code:04b}", flush=True)
    return gains


def spur_figures(corner, levels, lags, first_edge, varactors, instance, gains):
    """Ripple in lock with the real filter and varactors at each level, and its spur."""
    ripples = {}
    spurs = {}
    for label, level in levels.items():
        print(f"spur run at {label}", flush=True)
        ripples[label] = control_ripple(corner, label, level, lags[label], first_edge, varactors, instance)
        spurs[label] = spur_dbc(gains[label], ripples[label], REFERENCE_HZ)
        print(f"  vctrl at 125 MHz: {ripples[label] * 1e3:.4f} mV, {spurs[label]:.2f} dBc at "
              f"{abs(gains[label]) / 1e6:.1f} MHz/V", flush=True)
    worst_level, spur = worst_spur(spurs)
    print(f"highest spur at the {worst_level} level", flush=True)
    figures = {"ripple_mv": max(ripples.values()) * 1e3}
    figures.update({f"gain_mhz_per_v_{label}": abs(gains[label]) / 1e6 for label in levels})
    figures.update({f"spur_dbc_{label}": spurs[label] for label in levels})
    figures["spur_dbc"] = spur
    return figures


def main():
    began = time.process_time()
    cpu = CpuParts()
    corner = corner_from_environment()
    netlist_text = corner.netlist.read_text()
    cells = split_subcircuits(netlist_text)

    # Check the cells and their ports
    for name, ports in PORTS.items():
        if name not in cells:
            raise BenchError(f"netlist has no {name} cell")
        if ports_of(netlist_text, name) != ports:
            raise BenchError(f"{name} ports are {ports_of(netlist_text, name)}, expected {ports}")
    if corner.name not in TANK_DRIVE:
        raise BenchError(f"no tank drive known for corner {corner.name}")
    varactors, instance, count = varactor_cell(netlist_text)
    print(f"{count} varactors taken from the vco cell", flush=True)

    # Choose the form. A fit reads the vmid level alone, and the spur runs feed only rows that
    # are judged on the nominal run.
    fit_only = fit_only_form()
    seed = mismatch_seed()
    if fit_only:
        print("fit form: held runs at vmid alone, no spur runs", flush=True)
    elif seed:
        print(f"mismatch sample {seed}: no spur runs", flush=True)

    # Pump current with the switches held on
    source, sink = pump_current(corner)
    icp = (source + sink) / 2
    cpu.close("pump current")
    print(f"pump current at vdd/2: source {source * 1e6:.2f} uA, sink {sink * 1e6:.2f} uA", flush=True)

    # Time the divider's edges
    first_edge = feedback_edge(corner)
    cpu.close("divider edge probe")
    print(f"divider edge at {first_edge * 1e9:.4f} ns", flush=True)

    # Null and slopes at each level
    vdd = corner.vdd
    levels = {"low": CONTROL_LOW, "mid": vdd / 2, "high": vdd - CONTROL_HEADROOM}
    if fit_only:
        levels = {"mid": levels["mid"]}
    nulls = {}
    corrections = {}
    slopes = {}
    for label, level in levels.items():
        print(f"held runs at {label}", flush=True)
        nulls[label], found, corrections[label] = characterise(corner, label, level, first_edge, icp)
        for where, slope in found.items():
            slopes[f"{label}_{where}"] = slope
        print(f"  {label}: null at {nulls[label] * 1e12:.3f} ps, slopes (fC/ps) "
              + ", ".join(f"{where} {slope * 1e3:.4f}" for where, slope in found.items())
              + f", Icp {icp * 1e3:.4f}", flush=True)
    cpu.close("held runs")
    figures = {
        "icp_ua": icp * 1e6,
        "slope_null_ua": slopes["mid_null"] * 1e6,
        "slope_minus60_ua": slopes["mid_minus60"] * 1e6,
        "slope_plus60_ua": slopes["mid_plus60"] * 1e6,
    }
    if fit_only:
        figures["phase_error_ps_mid"] = nulls["mid"] * 1e12
    else:
        figures.update(level_figures(levels, nulls, slopes, icp))

    # Spur runs from each level's commanded null
    # The spur scales with the oscillator's gain, which differs from level to level, so the
    # oscillator bench's tuning lines give the gain of the code that would lock at each level
    if not (fit_only or seed):
        print("oscillator bench, fit form, for the gain at each level", flush=True)
        gains = level_gains(corner, levels)
        cpu.close("oscillator gains")
        lags = {label: nulls[label] + corrections[label] for label in levels}
        figures.update(spur_figures(corner, levels, lags, first_edge, varactors, instance, gains))
        cpu.close("spur runs")

    # Print the figures
    print_figures(figures)
    print("\n".join(cpu.report("pfdcp")))
    print(f"bench CPU {time.process_time() - began:.1f} s in python, {children_cpu():.1f} s in ngspice")


if __name__ == "__main__":
    run_bench(main, "pfdcp")
