#!/usr/bin/env python3
"""Loop bench in two runs"""

import dataclasses
import importlib.util
import os
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sawyer.deck import (  # noqa: E402
    ROOT, SPICE_LEVELS, BenchError, cell_library, children_cpu, corner_from_environment, missing_cells, run_bench,
    run_ngspice, split_subcircuits,
)
from sawyer import loopmeas, waves  # noqa: E402
from sawyer.fit import fit_model  # noqa: E402
from sawyer.loopmodel import model_offsets_ps, step_error_pct  # noqa: E402
from sawyer.pfdcp_measure import integral, spur_dbc, tone_amplitude  # noqa: E402
from sawyer.wiring import estimate_lines  # noqa: E402

# The output stage's bench, whose rest search starts the corrector in the transistor run
OUTDIV_SPEC = importlib.util.spec_from_file_location("outdiv_bench", ROOT / "benches" / "outdiv.py")
outdiv = importlib.util.module_from_spec(OUTDIV_SPEC)
OUTDIV_SPEC.loader.exec_module(outdiv)

F_REF = 125e6
PERIOD = 1 / F_REF
N_DIV = 32
F_TARGET = F_REF * N_DIV
PHASE_STEP = 200e-12
LAST_CYCLES = 16
EDGE = 50e-12
CELLS = ["bias", "pfd", "chargepump", "loopfilter", "vco", "clkbuf", "etspc_div2", "tspc_div2", "outdiv", "outbuf", "dcc"]
BEHAVIOURAL = os.environ.get("LOOP_BEHAVIOURAL", "").split()
CPU_RECORD = os.environ.get("LOOP_CPU_RECORD")
KEPT_HEADING = "## Other benches"

# Settling run: pll instances kept on transistors, the rest behavioural apart from the last divider stage
SETTLING_OSCILLATOR = ROOT / "behav" / "settling.spice"
SETTLING_INSTANCES = ("xbias", "xpfd", "xcp", "xlf")
SETTLING_RESET = 3e-9
SETTLING_PROBE = 20e-9
SETTLING_CYCLES = 200
SETTLING_STEP = 10e-12
SETTLING_MAX_STEP = 200e-12
SETTLING_RELTOL = 5e-4

# Transistor run: dividers held in reset while the tank starts, its frequency read before release
RESET_RELEASE = 3e-9
LOAD_PULSE = (4e-9, 5e-9)
TANK_WINDOW = (1e-9, 3e-9)
TANK_HYSTERESIS = 0.05
PROBE_AFTER_RELEASE = 3e-9
TRANSISTOR_CYCLES = 10
TRANSISTOR_STEP = 5e-12
POWER_CYCLES = 8
# Start far enough from lock that the errors after the first cycle spread by more than the
# least spread that decides the correction's sign, at every corner and crossing
DELIBERATE_OFFSET = 100e-12
LEAST_SPREAD_PS = 5.0
CONTROL_CYCLES = 4

# Evaluate nodes of the detector's flip-flops, high while cleared
DETECTOR_NODES = ("ub", "db")


def printed_value(output, label):
    """Number after '=' on the first line of ngspice output that starts with the label."""
    for line in output.splitlines():
        if line.strip().startswith(label) and "=" in line:
            return float(line.split("=")[1].split()[0])
    raise BenchError(f"ngspice printed no '{label}'")


def bits(code):
    return [(code >> bit) & 1 for bit in range(4)]


def detector_reset(netlist, prefix, vdd):
    """Initial conditions that start the detector's two flip-flops cleared.

    Their evaluate nodes are dynamic, so only leakage sets them at the operating point (1.63 V at
    tt), and a flip-flop left set would run the pump until the first reference edge.
    """
    cells = split_subcircuits(Path(netlist).read_text())
    if "pfd" not in cells:
        raise BenchError("netlist has no pfd cell")
    nodes = {word.lower() for line in cells["pfd"].splitlines() if line[:1] in "xX" for word in line.split()[1:5]}
    missing = [node for node in DETECTOR_NODES if node not in nodes]
    if missing:
        raise BenchError("pfd has no evaluate node " + ", ".join(missing) + " to start cleared")
    return " ".join(f"v({prefix}xpfd.{node})={vdd}" for node in DETECTOR_NODES)


def reference_source(vdd, first_edge):
    """Reference source whose rising edges (their midpoints) fall at first_edge and every period on."""
    if first_edge is None:
        return "vref refsrc 0 0"
    return (f"vref refsrc 0 pulse(0 {vdd} {first_edge - EDGE / 2:.6e} {EDGE} {EDGE} "
            f"{PERIOD / 2 - EDGE:.6e} {PERIOD:.6e})")


# Settling run
def level_lines(path, name):
    """Element lines of one .subckt as word lists, with vss put on ground."""
    inside, lines = False, []
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name:
            inside = True
            ports = words[2:]
            continue
        if not inside:
            continue
        if words[0].lower() == ".ends":
            return ports, lines
        if words[0].startswith("+"):
            raise BenchError(f"{path} continues a line in {name}, which the settling run does not read")
        lines.append([words[0]] + ["0" if word == "vss" else word for word in words[1:]])
    raise BenchError(f"{path} has no complete .subckt {name}")


def settling_circuit(pll_level=SPICE_LEVELS[1], fbdiv_level=SPICE_LEVELS[0]):
    """The pll's detector, pump, filter and bias with their wiring, and fbdiv's last stage.

    Wiring capacitors are kept on every net that a kept instance touches.
    """
    _, pll = level_lines(pll_level, "pll")
    names = [words[0].lower() for words in pll]
    for name in SETTLING_INSTANCES + ("xfbdiv",):
        if names.count(name) != 1:
            raise BenchError(f"pll holds {names.count(name)} instances named {name}, expected one")
    kept = [words for words in pll if words[0].lower() in SETTLING_INSTANCES]

    # Take fbdiv's stage that drives fb, on the pll's own net names
    ports, fbdiv = level_lines(fbdiv_level, "fbdiv")
    placed = next(words for words in pll if words[0].lower() == "xfbdiv")
    nets = dict(zip(ports, placed[1:-1]))
    nets["0"] = "0"
    if len(ports) != len(placed) - 2:
        raise BenchError(f"xfbdiv has {len(placed) - 2} nodes, fbdiv {len(ports)} ports")
    stages = [words for words in fbdiv if words[0][0] in "xX" and "fb" in words[1:-1]]
    if len(stages) != 1:
        raise BenchError(f"fbdiv holds {len(stages)} instances on fb, expected one")
    stage = [[stages[0][0]] + [nets.get(node, f"fbdiv_{node}") for node in stages[0][1:-1]] + [stages[0][-1]]]
    if stage[0][-1] != "tspc_div2":
        raise BenchError(f"fbdiv drives fb from {stage[0][-1]}, not tspc_div2")
    stage += [[words[0]] + [nets.get(node, f"fbdiv_{node}") for node in words[1:3]] + words[3:]
              for words in fbdiv if words[0][0] in "cC" and words[1] in stages[0][1:-1]]

    used = {node for words in kept + stage for node in words[1:-1]}
    wiring = [words for words in pll if words[0][0] in "cC" and words[1] in used]
    return [" ".join(words) for words in kept + wiring + stage]


def oscillator_model(volts, hertz):
    """d_osc table of the oscillator's frequency over 16 against vctrl, from its tuning line."""
    if len(volts) != len(hertz) or len(volts) < 2:
        raise BenchError("the tuning line needs two points at least, each with a frequency")
    hertz = [f / (N_DIV // 2) for f in hertz]
    control = " ".join(f"{v:.4f}" for v in volts)
    frequency = " ".join(f"{f:.10e}" for f in hertz)
    return [
        f".model fitted_oscillator d_osc(cntl_array=[{control}]",
        f"+ freq_array=[{frequency}]",
        "+ duty_cycle=0.5 init_phase=0 rise_delay=1e-12 fall_delay=1e-12)",
    ]


def settling_deck(corner, parameters, code, vctrl, ctrl_cap, first_reference, stop, wrdata):
    vdd = corner.vdd
    lines = [
        f"Settling run at {corner.name}: transistor bias, detector, pump and filter, behavioural oscillator "
        f"and divider by 16 at code {code:04b}, preset vctrl {vctrl:.4f} V",
        "",
        "* includes",
        f".include {corner.header}",
        f".include {corner.netlist}",
        f".include {SETTLING_OSCILLATOR}",
        "",
        "* options",
        f".options method=trap reltol={SETTLING_RELTOL:g}",
        "",
        "* oscillator fitted at this corner",
        *oscillator_model(parameters.grid(), parameters.band_hz[code]),
        "",
        "* supplies and logic",
        f"vdd vdd 0 {vdd}",
        f"ven ensrc 0 {vdd}",
        "ren ensrc en 1k",
        f"vrstb rstbsrc 0 pwl(0 0 {SETTLING_RESET:.4e} 0 {SETTLING_RESET + EDGE:.4e} {vdd})",
        "rrstb rstbsrc rstb 1k",
        "vpreset preset 0 0",
        "",
        "* reference through 1 kOhm with 50 ps edges",
        reference_source(vdd, first_reference),
        "rref refsrc ref 1k",
        "",
        "* pll level around the detector, and the divider stage that drives fb",
        *settling_circuit(),
        "",
        "* oscillator mirror input on ib_vco, as in the pump bench",
        "xvcomirror ib_vco ib_vco vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=20 nf=2",
        "",
        "* behavioural oscillator and divider by 16",
        f"xoscillator vdd 0 vctrl f16 settling_oscillator ctrl_cap={ctrl_cap:.4e}",
        "",
        f".ic v(vctrl)={vctrl:.5f} v(xlf.zero)={vctrl:.5f} {detector_reset(corner.netlist, '', vdd)}",
        "",
        "* control",
        ".control",
        "set num_threads=1",
        "save v(ref) v(fb) v(vctrl)",
        f"tran {SETTLING_STEP:.3e} {stop:.6e} 0 {SETTLING_MAX_STEP:.3e}",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        f"wrdata {wrdata} v(ref) v(fb) v(vctrl)",
        "rusage everything",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def first_feedback_edge(corner, wave, after, name):
    edges = waves.crossings(wave["time"], wave["v(fb)"], corner.vdd / 2, "rise")
    edges = edges[edges > after]
    if edges.size == 0:
        raise BenchError(f"{name}: the feedback divider gave no edge after reset")
    return float(edges[0])


def settling_run(corner, fit):
    """Closed loop from the preset vctrl, reference 200 ps early, until settled."""
    parameters = fit.parameters
    code = parameters.lock_code
    vctrl = parameters.lock_vctrl()
    ctrl_cap = fit.oscillator.ctrl_cap_f
    print(f"settling run: code {code:04b}, preset vctrl {vctrl:.4f} V from the tuning line, "
          f"{ctrl_cap * 1e12:.4f} pF on vctrl", flush=True)

    # Find the first feedback edge with the reference held low
    deck = settling_deck(corner, parameters, code, vctrl, ctrl_cap, None, SETTLING_PROBE, "settling_probe.txt")
    run_ngspice(deck, corner.folder, "settling_probe")
    wave = waves.read_wrdata(corner.folder / "settling_probe.txt")
    first = first_feedback_edge(corner, wave, SETTLING_RESET, "settling probe")
    print(f"  first feedback edge at {first * 1e9:.4f} ns", flush=True)

    # Close the loop with the reference 200 ps early
    reference = first - PHASE_STEP
    stop = reference + (SETTLING_CYCLES - 1) * PERIOD + PERIOD / 4
    deck = settling_deck(corner, parameters, code, vctrl, ctrl_cap, reference, stop, "settling.txt")
    output = run_ngspice(deck, corner.folder, "settling")
    print(f"  {SETTLING_CYCLES} reference cycles in {printed_value(output, 'Total analysis time'):.1f} s, "
          f"{printed_value(output, 'Accepted timepoints'):.0f} steps", flush=True)
    wave = waves.read_wrdata(corner.folder / "settling.txt")
    return code, vctrl, wave


def settling_figures(corner, fit, code, preset, wave):
    time_points = wave["time"]
    ref_edges = waves.crossings(time_points, wave["v(ref)"], corner.vdd / 2, "rise")
    fb_edges = waves.crossings(time_points, wave["v(fb)"], corner.vdd / 2, "rise")
    window_start = ref_edges[-1 - LAST_CYCLES]
    gain = fit.oscillator.lock_gain_hz_per_v

    # Lock, drift and spur over the last window
    lock_error = loopmeas.lock_error_ps(ref_edges, fb_edges, last=LAST_CYCLES)
    frequency_error = loopmeas.frequency_error_ppm(fb_edges, F_REF, last=LAST_CYCLES, absolute=True)
    drift = loopmeas.settling_drift_ps(ref_edges, fb_edges, window=LAST_CYCLES, absolute=True)
    settled = loopmeas.settled_offset_ps(ref_edges, fb_edges, last=LAST_CYCLES)
    ripple = tone_amplitude(time_points, wave["v(vctrl)"], F_REF, window_start, LAST_CYCLES)
    spur = spur_dbc(gain, ripple, F_REF)
    lock_vctrl = integral(time_points, wave["v(vctrl)"], window_start, ref_edges[-1]) / (ref_edges[-1] - window_start)
    null = fit.pump.null_lag_s * 1e12

    # Compare the whole phase-step response with the model's, cycle by cycle
    response = loopmeas.edge_offsets_ps(ref_edges, fb_edges, last=ref_edges.size)
    print(f"  offsets {response[0]:.1f} ps first, {settled:.2f} ps settled; model over {response.size} cycles",
          flush=True)
    model = model_offsets_ps(fit.parameters, corner.folder / "model", preset, PHASE_STEP * 1e12, response.size)
    step_error = step_error_pct(response, model, PHASE_STEP * 1e12)
    with open(corner.folder / "step_response.txt", "w") as record:
        record.write("cycle settling_ps model_ps\n")
        for cycle, (ours, theirs) in enumerate(zip(response, model)):
            record.write(f"{cycle} {ours:.3f} {theirs:.3f}\n")

    figures = {
        "band_code": f"{code}",
        "preset_vctrl_v": f"{preset:.4f}",
        "lock_vctrl_v": f"{lock_vctrl:.4f}",
        "vco_gain_mhz_per_v": f"{gain / 1e6:.2f}",
        "lock_error_ps": f"{lock_error:.3f}",
        "frequency_error_ppm": f"{frequency_error:.3f}",
        "settle_drift_ps": f"{drift:.3f}",
        "settled_offset_ps": f"{settled:.3f}",
        "pump_null_ps": f"{null:.3f}",
        "offset_vs_bench_ps": f"{settled - null:.3f}",
        "ripple_mv": f"{ripple * 1e3:.4f}",
        "spur_dbc": f"{spur:.2f}",
        "step_error_pct": f"{step_error:.2f}",
    }
    return figures, lock_vctrl, settled


# Transistor run
def transistor_deck(corner, code, start, first_reference, stop, wrdata, vectors):
    """Whole pll on transistors in divide-by-1 mode into the ADC's 150 fF load.

    start holds the initial voltages of vctrl and of the filter's series capacitor (zero), and
    the corrector's trim.
    """
    vdd = corner.vdd
    band = "\n".join(f"vb{bit} band{bit} 0 {vdd * level}" for bit, level in enumerate(bits(code)))
    load_on, load_off = LOAD_PULSE
    return "\n".join([
        f"Transistor run at {corner.name}: whole pll, code {code:04b}, filter preset to {start['zero']:.4f} V, "
        "divide-by-1",
        "",
        "* includes",
        f".include {corner.header}",
        ".include loop_cells.spice",
        "",
        "* options",
        "* The whole pll's operating point defeats the default gmin steps at ff and -40 C. A gmin of",
        "* 1e-10 S lets source stepping find it and leaks under 0.2 nA at 1.9 V.",
        ".options method=trap reltol=1e-4 gmin=1e-10",
        "",
        "* supplies and logic, feedback divider and output stage released together once the tank runs",
        f"vdd vdd 0 {vdd}",
        f"ven ensrc 0 {vdd}",
        "ren ensrc en 1k",
        f"vrstb rstbsrc 0 pwl(0 0 {RESET_RELEASE:.4e} 0 {RESET_RELEASE + EDGE:.4e} {vdd})",
        "rrstb rstbsrc rstb 1k",
        f"vstage_rstb stage_rstbsrc 0 pwl(0 0 {RESET_RELEASE:.4e} 0 {RESET_RELEASE + EDGE:.4e} {vdd})",
        "rstage_rstb stage_rstbsrc stage_rstb 1k",
        f"vload loadsrc 0 pwl(0 0 {load_on:.4e} 0 {load_on + EDGE:.4e} {vdd} {load_off:.4e} {vdd} "
        f"{load_off + EDGE:.4e} 0)",
        "rload loadsrc load 1k",
        "vpreset preset 0 0",
        f"vm1 m1 0 {vdd}",
        "vm2 m2 0 0",
        "vm3 m3 0 0",
        band,
        "",
        "* reference through 1 kOhm with 50 ps edges",
        reference_source(vdd, first_reference),
        "rref refsrc ref 1k",
        "",
        "* device under test and the ADC's clock load",
        "xpll vdd 0 en ref band0 band1 band2 band3 preset m1 m2 m3 load rstb stage_rstb clk_out fb f16 pll",
        "cload clk_out 0 150f",
        "",
        "* estimated wiring of a schematic output stage, none for an extracted one",
        estimate_lines((corner.folder / "loop_cells.spice").read_text(), "xpll.xoutdiv.", "xpll.xoutbuf.", "xpll.ckout",
                       "xpll.ckoutb", "xpll.odiv"),
        "",
        "* the tank pulls charge from vctrl as it starts, so vctrl may begin off its series capacitor",
        f".ic v(xpll.vctrl)={start['vctrl']:.5f} v(xpll.xlf.zero)={start['zero']:.5f} v(xpll.tp)=0.75 v(xpll.tn)=0.65",
        "" if "pfd" in BEHAVIOURAL else f".ic {detector_reset(corner.folder / 'loop_cells.spice', 'xpll.', vdd)}",
        "",
        "* corrector's trim and divide-by-1 capacitor at that mode's rest, as in lock, since its integrator has no",
        "* DC level; the other modes' capacitors at the same level",
        outdiv.initial_trim(start["trim"], prefix="xpll."),
        "",
        "* control",
        ".control",
        "set num_threads=1",
        f"save {vectors}",
        f"tran {TRANSISTOR_STEP:.3e} {stop:.6e} 0",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        f"wrdata {wrdata} {vectors}",
        "rusage everything",
        ".endc",
        ".end",
        "",
    ])


def tank_edges(wave):
    return waves.crossings(wave["time"], wave["v(xpll.tp)"] - wave["v(xpll.tn)"], 0.0, "rise",
                           hysteresis=TANK_HYSTERESIS)


def transistor_probe(corner, code, start, name, release):
    """Tank frequency and mean vctrl before the dividers are released, and the first feedback edge
    after, with the reference held low."""
    stop = RESET_RELEASE + PROBE_AFTER_RELEASE if release else RESET_RELEASE
    vectors = "v(fb) v(xpll.tp) v(xpll.tn) v(xpll.vctrl)"
    deck = transistor_deck(corner, code, start, None, stop, f"{name}.txt", vectors)
    run_ngspice(deck, corner.folder, name)
    wave = waves.read_wrdata(corner.folder / f"{name}.txt")
    tank = loopmeas.edge_frequency(tank_edges(wave), *TANK_WINDOW)
    control = integral(wave["time"], wave["v(xpll.vctrl)"], *TANK_WINDOW) / (TANK_WINDOW[1] - TANK_WINDOW[0])
    first = first_feedback_edge(corner, wave, RESET_RELEASE, name) if release else None
    return tank, control, first


def output_rest(corner):
    """The corrector's divide-by-1 rest, by the outdiv bench's rest search on this run's cells.

    The transistor run starts in lock, long after the logic released the output stage, so the
    corrector has settled there too. Its settling from half the supply is the make target
    settling. Slow and cold, divide by 1 rests near 0.6 V, far from half the supply, where it
    reads about 62% at first.
    """
    folder = corner.folder / "rest"
    folder.mkdir(exist_ok=True)
    stage = dataclasses.replace(corner, folder=folder)
    drive, network = outdiv.prepare_drive(stage, outdiv.CpuParts())
    rest = outdiv.find_rest(stage, drive, network, 1, "rest")
    if abs(rest["drift"]) > outdiv.REST_SETTLED:
        raise BenchError(f"the corrector's divide-by-1 rest search ended at {rest['trim']:.4f} V still drifting "
                         f"{rest['drift']:+.1f} mV/us")
    print(f"  corrector at rest in divide by 1 at trim {rest['trim']:.4f} V after {rest['runs']} runs", flush=True)
    return rest["trim"]


def transistor_run(corner, fit, lock_vctrl, settled_offset, trim):
    """Ten reference cycles of the whole pll, started in lock with a small deliberate offset."""
    parameters = fit.parameters
    code = parameters.lock_code

    # Read the tank against the tuning line, and how far vctrl moves as the tank starts
    start = {"vctrl": lock_vctrl, "zero": lock_vctrl, "trim": trim}
    tank, control, _ = transistor_probe(corner, code, start, "transistor_tank", release=False)
    shift = tank - parameters.frequency(code, control)
    displacement = control - lock_vctrl
    print(f"transistor run: from the settling run's lock vctrl {lock_vctrl:.4f} V the control moves "
          f"{displacement * 1e3:+.1f} mV as the tank starts, and the tank runs {shift / F_TARGET * 1e6:+.0f} ppm "
          "from the tuning line", flush=True)

    # Preset the filter for 4.0 GHz on the shifted tuning line, the control ahead of the move
    vctrl = parameters.vctrl_for(code, F_TARGET - shift, near=lock_vctrl)
    first_start = {"vctrl": vctrl - displacement, "zero": vctrl, "trim": trim}
    tank, moved, first = transistor_probe(corner, code, first_start, "transistor_probe", release=True)
    tank_error = (tank - F_TARGET) / F_TARGET * 1e6
    print(f"  preset {vctrl:.4f} V: control at {moved:.4f} V and tank at {tank / 1e9:.5f} GHz ({tank_error:+.0f} ppm) "
          f"before release, first feedback edge at {first * 1e9:.4f} ns", flush=True)

    # Correct the control's start by the secant through both probes. A few mV move the first
    # feedback edge by about a picosecond, so the second probe's edge still holds.
    step = first_start["vctrl"] - start["vctrl"]
    slope = (moved - control) / step if abs(step) > 1e-3 else 1.0
    if not 0.2 < slope < 2.0:
        print(f"  the control moved {slope:.3f} V a volt of its initial value between the probes; "
              "its start is moved one for one", flush=True)
        slope = 1.0
    start = {"vctrl": first_start["vctrl"] + (vctrl - moved) / slope, "zero": vctrl, "trim": trim}

    # Run ten reference cycles with the feedback edge late by the settled offset and a little more
    lag = settled_offset * 1e-12 + DELIBERATE_OFFSET
    reference = first - lag
    stop = reference + TRANSISTOR_CYCLES * PERIOD + PERIOD / 4
    print(f"  feedback {lag * 1e12:.1f} ps after the reference, {TRANSISTOR_CYCLES} reference cycles", flush=True)
    vectors = "v(ref) v(fb) v(xpll.tp) v(xpll.tn) i(vdd) v(xpll.vctrl) v(xpll.xlf.zero) v(clk_out)"
    deck = transistor_deck(corner, code, start, reference, stop, "transistor.txt", vectors)
    output = run_ngspice(deck, corner.folder, "transistor")
    timing = {
        "run_seconds": printed_value(output, "Total analysis time"),
        "run_steps": printed_value(output, "Accepted timepoints"),
        "stop": stop,
    }
    print(f"  {stop * 1e9:.1f} ns in {timing['run_seconds']:.1f} s, {timing['run_steps']:.0f} steps", flush=True)
    wave = waves.read_wrdata(corner.folder / "transistor.txt")
    held = integral(wave["time"], wave["v(xpll.vctrl)"], *TANK_WINDOW) / (TANK_WINDOW[1] - TANK_WINDOW[0])
    print(f"  control at {held:.4f} V before release", flush=True)
    return vctrl, held, tank_error, wave, timing


def output_edge_counts(wave, vdd, fb_edges, start, stop):
    """Full-swing rising edges of clk_out in each feedback period from start to stop.

    The periods are bounded by feedback edges, not reference edges, since the loop's phase drift
    against the reference could carry an output edge across a reference edge. Both fb and clk_out
    come from the tank, but a clk_out rise can still lie within picoseconds of a feedback edge,
    and the corrector's trim moves it as it settles: at ss and -40 °C in divide by 1 it crossed
    from 7 ps before to 1 ps after one. So every boundary is moved by one shift, under one tank
    cycle, to half a cycle from the mean phase of the output's rises.
    """
    boundaries = fb_edges[(fb_edges > start - PERIOD / 2) & (fb_edges < stop + PERIOD / 2)]
    periods = round((stop - start) / PERIOD)
    if boundaries.size != periods + 1:
        raise BenchError(f"the power window holds {boundaries.size - 1} feedback periods, {periods} expected")
    time, values = wave["time"], wave["v(clk_out)"]
    rises = loopmeas.full_swing_rises(time, values, vdd)
    if not np.any((rises >= boundaries[0]) & (rises < boundaries[-1])):
        raise BenchError("clk_out gave no full-swing rising edge in the power window, so no power is given")
    moved = loopmeas.midway_boundaries(boundaries, rises, PERIOD / N_DIV)
    print(f"  clk_out counted between feedback edges moved {(moved[0] - boundaries[0]) * 1e12:.1f} ps later",
          flush=True)
    counts = loopmeas.full_swing_counts(time, values, vdd, moved)
    print("  clk_out full-swing rising edges a feedback period: " + " ".join(str(count) for count in counts),
          flush=True)

    # Refuse the power of a stopped or stuttering output
    for period, count in enumerate(counts, start=1):
        if count != N_DIV:
            raise BenchError(f"clk_out gave {count} full-swing rising edges in feedback period {period} of "
                             f"{counts.size} in the power window, where {N_DIV} are expected, so no power is given")
    return counts


def transistor_figures(corner, settled_offset, gain, capacitance, wave):
    time_points = wave["time"]
    ref_edges = waves.crossings(time_points, wave["v(ref)"], corner.vdd / 2, "rise")
    fb_edges = waves.crossings(time_points, wave["v(fb)"], corner.vdd / 2, "rise")
    if ref_edges.size != TRANSISTOR_CYCLES + 1:
        raise BenchError(f"transistor run holds {ref_edges.size} reference edges, {TRANSISTOR_CYCLES + 1} expected")

    # Count the tank's cycles in every whole feedback period
    tank = tank_edges(wave)
    counts = loopmeas.cycle_counts(tank, fb_edges)
    errors = loopmeas.count_errors(counts, N_DIV)
    print("  tank cycles a feedback period: " + " ".join(str(count) for count in counts), flush=True)

    # Weigh the control's move over each cycle by that cycle's error from the settled offset. The
    # first feedback edge after reset sits up to 20 ps off the divider's later timing, so the
    # first cycle is left out. The move is the filter's charge over its capacitance, read a
    # quarter period before each reference edge, so the series resistor's lag does not split a
    # pulse between cycles. The varactors put a ripple at twice the tank frequency on vctrl,
    # so each reading is a mean over whole tank cycles rather than one sample.
    offsets = loopmeas.edge_offsets_ps(ref_edges, fb_edges, last=ref_edges.size)
    phase_errors = offsets - settled_offset
    c1, c2 = capacitance
    samples = np.append(ref_edges[1:] - PERIOD / 4, time_points[-1] - CONTROL_CYCLES / F_TARGET)
    control = np.array([
        (c1 * loopmeas.cycle_mean(time_points, wave["v(xpll.xlf.zero)"], tank, at, CONTROL_CYCLES)
         + c2 * loopmeas.cycle_mean(time_points, wave["v(xpll.vctrl)"], tank, at, CONTROL_CYCLES)) / (c1 + c2)
        for at in samples
    ])
    moves = np.diff(control)
    sign = loopmeas.correction_sign(phase_errors[1:], moves, gain, LEAST_SPREAD_PS)
    slope, intercept = loopmeas.correction_slope(phase_errors[1:], moves)
    print("  offsets from the settled one (ps): " + " ".join(f"{error:.1f}" for error in phase_errors), flush=True)
    print("  control moves (mV): " + " ".join(f"{move * 1e3:.3f}" for move in moves), flush=True)
    print(f"  move against error {slope * 1e6:+.2f} uV/ps at {gain / 1e6:.1f} MHz/V, no move at "
          f"{-intercept / slope:+.1f} ps from the settled offset", flush=True)

    # Power over the last reference cycles, once clk_out runs through all of them
    start, stop = ref_edges[-1 - POWER_CYCLES], ref_edges[-1]
    output_edges = output_edge_counts(wave, corner.vdd, fb_edges, start, stop)
    power = loopmeas.power_mw(time_points, wave["i(vdd)"], corner.vdd, start, stop)
    figures = {
        "count_errors": f"{errors}",
        "correction_sign": f"{sign}",
        "phase_error_start_ps": f"{phase_errors[1]:.2f}",
        "phase_error_end_ps": f"{phase_errors[-1]:.2f}",
        "control_change_mv": f"{(control[-1] - control[0]) * 1e3:.3f}",
        "clk_out_edges_min": f"{output_edges.min()}",
        "clk_out_edges_max": f"{output_edges.max()}",
        "power_mw": f"{power:.3f}",
    }
    return figures


def kept_section(path):
    """The section of an earlier record from its KEPT_HEADING on, which make cpu-time does not measure."""
    path = Path(path)
    text = path.read_text() if path.is_file() else ""
    at = text.find("\n" + KEPT_HEADING)
    return text[at + 1:] if at >= 0 else ""


def record_cpu_time(corner, parts, timing):
    """Write the CPU record of the whole bench at one corner, keeping the record's section of the other benches."""
    cycles = timing["stop"] * F_TARGET
    total = sum(parts.values())
    rows = [f"| {name} | {seconds:.0f} s |" for name, seconds in parts.items()]
    folder = os.path.relpath(corner.folder.resolve(), ROOT)
    kept = kept_section(CPU_RECORD)
    text = "\n".join([
        "# CPU time",
        "",
        "## Loop bench",
        "",
        f"Written by `make cpu-time` (benches/loop.py with LOOP_CPU_RECORD set) from its run in `{folder}`: "
        f"the whole loop bench at {corner.name}, {corner.vdd} V and {os.environ.get('SIGNOFF_TEMP', '?')} °C, "
        "on the schematic, sub-benches in their fit form included, one ngspice thread, with the stock ngspice "
        "build that CI runs.",
        "",
        "| Part | CPU |",
        "|---|---|",
        *rows,
        f"| Whole bench | {total:.0f} s ({total / 60:.1f} min) |",
        "",
        f"The transistor run simulated {timing['stop'] * 1e9:.1f} ns ({cycles:.0f} oscillator cycles) in "
        f"{timing['run_steps']:.0f} accepted steps, {timing['run_steps'] / cycles:.1f} a cycle, "
        f"and {timing['run_seconds']:.1f} s of ngspice analysis.",
        "",
        f"Other simulations shared the machine, whose load average over the last 15 minutes was "
        f"{os.getloadavg()[2]:.1f} on {os.cpu_count()} processors when the bench finished.",
        "",
    ])
    if kept:
        text += "\n" + kept
    Path(CPU_RECORD).write_text(text)
    print(text, flush=True)


def main():
    began = time.process_time()
    corner = corner_from_environment()
    absent = missing_cells(corner, CELLS, BEHAVIOURAL)
    if absent:
        raise BenchError("cells missing from the netlist: " + ", ".join(absent))
    # Keep the loop library apart from the run folder's cells.spice, which the fitting benches include
    (corner.folder / "loop_cells.spice").write_text(cell_library(corner, BEHAVIOURAL))
    if BEHAVIOURAL:
        print("behavioural blocks in the transistor run: " + " ".join(BEHAVIOURAL), flush=True)
    parts = {}
    mark = children_cpu()

    # Fit the oscillator and the model at this corner from the block benches
    print(f"loop at {corner.name}: block benches and model fit", flush=True)
    fit = fit_model(corner, corner.folder / "fit", start=False)
    for note in fit.notes:
        print(f"  {note}", flush=True)
    parts.update(fit.cpu)
    mark = children_cpu()

    # Settling run on the behavioural oscillator and dividers
    code, preset, wave = settling_run(corner, fit)
    parts["settling run"] = children_cpu() - mark
    mark = children_cpu()
    figures, lock_vctrl, settled = settling_figures(corner, fit, code, preset, wave)
    parts["model run"] = children_cpu() - mark
    mark = children_cpu()
    print("settling run figures: " + ", ".join(f"{name} {value}" for name, value in figures.items()), flush=True)

    # The corrector's rest, then the transistor run from the settling run's lock
    print("corrector's divide-by-1 rest on the output stage's bench", flush=True)
    trim = output_rest(corner)
    parts["corrector rest"] = children_cpu() - mark
    mark = children_cpu()
    gain = fit.oscillator.lock_gain_hz_per_v
    vctrl, held, tank_error, wave, timing = transistor_run(corner, fit, lock_vctrl, settled, trim)
    parts["transistor run"] = children_cpu() - mark
    capacitance = (fit.filter.c1_f, fit.parameters.c2_f)
    transistor = transistor_figures(corner, settled, gain, capacitance, wave)
    transistor["transistor_preset_v"] = f"{vctrl:.4f}"
    transistor["trim_start_v"] = f"{trim:.4f}"
    transistor["preset_error_mv"] = f"{(held - vctrl) * 1e3:.2f}"
    transistor["tank_error_ppm"] = f"{tank_error:.1f}"
    print("transistor run figures: " + ", ".join(f"{name} {value}" for name, value in transistor.items()),
          flush=True)
    parts["bench itself, python"] = time.process_time() - began

    figures.update(transistor)
    text = "".join(f"{name} = {value}\n" for name, value in figures.items())
    print(text, end="")
    print(f"bench CPU {sum(parts.values()):.0f} s: "
          + ", ".join(f"{name} {seconds:.0f} s" for name, seconds in parts.items()), flush=True)
    if CPU_RECORD:
        record_cpu_time(corner, parts, timing)

    # Record the figures, which marks a finished run for make loop
    (corner.folder / "figures.txt").write_text(text)


if __name__ == "__main__":
    run_bench(main, "loop")
