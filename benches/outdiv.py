#!/usr/bin/env python3
"""Output stage duty bench"""

import argparse
import fcntl
import fnmatch
import hashlib
import importlib.util
import math
import os
import re
import string
import subprocess
import sys
import time as clock
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sawyer.deck import (  # noqa: E402
    COIL, BenchError, Corner, CpuParts, check_cell_ports, children_cpu, corner_from_environment, print_figures,
    run_bench, run_ngspice, mismatch_seed, split_subcircuits,
)
from sawyer.duty import (  # noqa: E402
    HIGH, LOW, MeasurementError, drift, edge_delays, pulse_widths, runt_pulses, secant_step, settled_duty,
    swing_extremes,
)
from sawyer.startup_measure import Unsettled, duty_settling, printed_number, window_duties  # noqa: E402
from sawyer.vco_measure import frequency, tank_drive  # noqa: E402
from sawyer.waves import crossings, read_wrdata  # noqa: E402
from sawyer.wiring import estimate_lines, is_extracted, stage_views  # noqa: E402

# The oscillator's own deck lines, so that its short run is wired as in the oscillator bench
SPEC = importlib.util.spec_from_file_location("vco_bench", ROOT / "benches" / "vco.py")
vco = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(vco)

CELL_PORTS = {
    "vco": vco.VCO_PORTS,
    "bias": vco.BIAS_PORTS,
    "clkbuf": vco.CLKBUF_PORTS,
    "outdiv": "vdd vss ck ckb rstb load m1 m2 m3 o active s1 s2 s3".split(),
    "outbuf": "vdd vss a trim y".split(),
    "dcc": "vdd vss rstb active y trim s1 s2 s3".split(),
}
TEMPLATE = ROOT / "benches" / "outdiv.sp"

# Blocks on their own supplies in the duty deck, whose power the rest runs print
BLOCKS = ("clkbuf", "outdiv", "outbuf", "dcc")

HERTZ = 4.0e9
PERIOD = 1 / HERTZ
NS = 1e-9
EDGE = 50e-12
STEP = 5e-12

# Tank run: the bank fully on with vctrl at the top of the pump's window. That is the lowest
# frequency of the whole range, where the tank's parallel resistance and so its swing are
# least. The oscillator bench finds its least swing at code 1111 near the top of the window
# at every corner. It reads its top level 2.5 ns after a 1 V step, before the swing has
# settled, so its least figure falls on the highest fine level just below.
TANK_CODE = 0b1111
TANK_STOP = 10e-9
TANK_WINDOW = 2e-9
TANK_SETTLED = 0.01

# Calibration run: the duty deck held in reset, long enough for clkbuf's coupling to settle
CALIBRATION_STOP = 4e-9
CALIBRATION_WINDOW = 2e-9

# Corrector at rest, in ns. Each mode runs from reset with trim placed by .ic and dcc held out of
# its own reset, so trim stays where it was put until the corrector's run rises, and the window
# opens once run has risen and the low-pass has recovered. The drift of trim over the window gives
# the next trial by a secant step. The first step uses the drift's slope against trim near the
# rest at tt, in mV/us for each mV of trim in divide by 1, 2 and 3.
REST_FIRST_STEP = 0.15
REST_LEAST_STEP = 0.05
REST_SLOPE = {1: -24.0, 2: -8.0, 3: -5.0}
REST_BRACKET_MARGIN = 0.1
REST_SATURATED = 0.2
# Drifts under 1 V/us, in mV/us, lie on the OTA's linear part, whose slew limit is about 1.7 to 5 V/us
REST_LINEAR = 1000.0
REST_SETTLED = 30.0
REST_MARGIN = 0.1

# The duty benches stop each search at five runs and measure the run with the least drift. Three
# runs closed tt and ss but left ff drifting 387 mV/us in divide by 2 with the lean outdiv, whose
# rests lie 0.1 to 0.4 V from half the supply there.
# Their window opens 2.5 ns after the latest rise of run seen in the three modes at that process
# and temperature on the stage before its re-sizing (rstb released at 2 ns), since the re-sized
# stage starts later and mismatch moved run by up to 0.3 ns in CI, and lasts 7 ns, eight whole
# divide-by-3 cycles and the wait for the first rise. A process and temperature not listed take
# the latest opening.
DUTY_REST_RUNS = 5
# A trial within this of an earlier one, in V, is no new trial
REST_REPEAT = 0.001
REST_OPENS = {
    ("ff", -40.0): 12.25,
    ("ff", 125.0): 14.0,
    ("tt", 27.0): 15.25,
    ("ss", -40.0): 18.0,
    ("ss", 125.0): 20.0,
}
REST_LENGTH = 7.0

# The loop bench's divide-by-1 rest search keeps its ten runs in 26 ns, read from 18.5 ns, and the
# first step of its earlier slope, so that its runs stay as they were
REST_STOP = 26.0
REST_WINDOW = (18.5, REST_STOP - 0.01)
REST_RUNS = 10
LOOP_SLOPE = -40.0


# Mode changes for the runt count, nominal run only, in ns: each mode as (mode, bits change,
# load rise, load fall, window end). The load strobe lasts one logic cycle (16 ns at 62.5 MHz), and the bit that rises follows
# the bit that falls by 300 ps, the skew allowed between register outputs.
RESET_RELEASE = 2.0
SCHEDULE = [
    (2, 8.0, 9.0, 25.0, 32.0),
    (3, 32.0, 33.0, 49.0, 59.0),
    (1, 59.0, 60.0, 76.0, 80.0),
    (3, 80.0, 81.0, 97.0, 103.0),
]
STOP = 103.0
SKEW = 0.3
LEAST_CYCLES = 8

# Runt windows, each with the faster of its two modes, which sets the shortest whole pulse
RUNT_WINDOWS = [(1, 8.0, 32.0), (2, 32.0, 59.0), (1, 59.0, 80.0), (1, 80.0, STOP - 0.2)]
RUNT_SHARE = 0.4

# Mode changes: every pair of modes, the load strobe at each divide-by-3 phase, the rising
# bit 0 or 300 ps after the falling one. The falling bit moves 150 ps before load rises, so
# with 300 ps of skew the rising bit arrives while load is already high.
CHANGES = [(1, 2), (1, 3), (2, 1), (2, 3), (3, 1), (3, 2)]
PHASES = (0, 1, 2)
SKEWS = (0.0, 0.3)
CHANGE_RESET = 1.0
CHANGE_LOAD = 7.1
CHANGE_BITS_AHEAD = 0.15
CHANGE_STROBE = 16.0
CHANGE_AFTER = 6.0
CHANGE_PROCESSES = 3

# Reset while running, in ns: rstb taken low for 8 ns at each of the three divide-by-3 phases,
# with the stage and dcc reset together, long enough for outdiv's stop to rise (about 4 ns at tt)
# and stop the clock. y must stay under 10% of the supply from 2.5 ns after rstb falls until it
# rises: the reset reaches the dividers through the load retimer, and the running mode finishes
# its pulse and parks within about eight clock cycles.
RESET_PHASES = (0, 1, 2)
RESET_AT = 7.1
RESET_HOLD = 8.0
RESET_PARKED = 2.5
RESET_AFTER = 6.0

# Stage start, in ns: the longest that the output may take for its first full-swing rise after
# rstb rises or load falls, which a window opened at that event allows on top of a period. The
# outdiv bench's runs gave up to 2.62 ns after rstb and 1.93 ns after load, both at ss in divide by 3.
RESET_LATENCY = 2.5
LOAD_LATENCY = 2.0

# Trim range: duty against trim held by a source, in ns and V, read once the stage runs at every corner
RANGE_STOP = 15.0
RANGE_WINDOW = (5.0, RANGE_STOP - 0.01)
RANGE_LEVELS = (0.2, 0.5, 0.8, 1.1, 1.4, 1.7)
# Divide by 1 must stay full swing for trim within 0.3 V of its rest, with 1.5 times the wiring estimate
RANGE_SPAN = (-0.3, -0.15, 0.0, 0.15, 0.3)
RANGE_SCALE = 1.5
CORNER_TEMPS = {"tt": 27.0, "ss": 125.0, "ff": -40.0}
CORNER_VDDS = {"tt": 1.8, "ss": 1.71, "ff": 1.89}
# Trim limit runs: dcc alone with y held at a rail, long enough for the OTA to slew trim to its end
LIMIT_RUN = 3000.0

# Corrector settling, in ns: each mode from reset with trim at its middle, and each of the six
# changes from the old mode's rest, judged in 20 ns windows of the duty from the new mode's start.
# A settled stretch holds at least three windows.
SETTLE_RUN = {1: 500.0, 2: 1000.0, 3: 1500.0}
SETTLE_WINDOW = 20.0
SETTLE_BAND = 0.5
SETTLE_HOLD = 3
SETTLE_LIMIT = 2000.0
SETTLE_PROCESSES = 2
# dcc's reset level as a share of the supply: the tap on its half-supply divider, 0.536 in a scratch
# operating point of dcc alone at ss (0.917 V at 1.71 V); a mode's first entry after reset starts there
RESET_TAP = 0.536


@dataclass
class Drive:
    swing: float
    common_mode: float
    second_ratio: float
    second_phase_deg: float
    tank_hertz: float
    amplitude: float = 0.0
    pin_swing: float = 0.0


# corner and cells
def check_cells(netlist_text):
    check_cell_ports(netlist_text, CELL_PORTS, lambda absent: f"the outdiv bench needs {absent} in its netlist "
                                                            "(the bench's cell list), to run the tank it takes its drive from")


# source impedance
def coil_parameters(path=COIL):
    """The coil's .param values, in SI units."""
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    found = {}
    for line in Path(path).read_text().splitlines():
        if not line.lower().startswith(".param"):
            continue
        for name, number, suffix in re.findall(r"(\w+)\s*=\s*([-+0-9.eE]+)(meg|[fpnumkg])?", line[6:], re.I):
            found[name.lower()] = float(number) * scale.get(suffix.lower(), 1.0)
    needed = ("lhalf", "kmutual", "rhalf", "cox", "rsub")
    missing = [name for name in needed if name not in found]
    if missing:
        raise BenchError(f"{path} gives no " + ", ".join(missing))
    return found


def half_tank(tank_hertz, coil=None):
    """One side of the tank as seen from its buffer, from the coil model and the tank's frequency.

    Each side is half the differential tank: one winding half with its mutual share, its own
    series loss, its substrate branch, and twice the tank capacitance. The capacitance is what
    resonates with the coil at the tank's measured frequency. The core is left out, because
    its current-limited pair drives a fundamental current that a load does not change, and the
    switch, varactor and pair losses are left out too, so the impedance errs high.
    """
    coil = coil or coil_parameters()
    inductance = coil["lhalf"] * (1 + coil["kmutual"])
    omega = 2 * math.pi * tank_hertz
    winding = 1 / complex(coil["rhalf"], omega * inductance)
    substrate = 1 / complex(coil["rsub"], -1 / (omega * coil["cox"]))
    capacitance = -(winding + substrate).imag / omega
    if not capacitance > 0:
        raise BenchError(f"the coil does not resonate at {tank_hertz / 1e9:.3f} GHz with a positive capacitance")
    return {"lside": inductance, "rside": coil["rhalf"], "csub": coil["cox"], "rsub": coil["rsub"],
            "ctank": capacitance}


def side_impedance(network, hertz):
    """Impedance of one side's network at one frequency."""
    omega = 2 * math.pi * hertz
    admittance = (1 / complex(network["rside"], omega * network["lside"])
                  + 1 / complex(network["rsub"], -1 / (omega * network["csub"]))
                  + complex(0, omega * network["ctank"]))
    return 1 / admittance


# tank run
def tank_deck(corner, per_cycle, code=TANK_CODE, level=None):
    """The oscillator's deck at one bank code and vctrl, by default those of the least swing."""
    if level is None:
        level = corner.vdd - vco.CONTROL_HEADROOM
    step = 1 / (per_cycle * vco.HIGHEST_FREQUENCY)
    return "\n".join([
        f"Tank at {corner.name}, {corner.vdd} V: code {code:04b}, vctrl {level:.3f} V, both clkbuf cells as load",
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
        *vco.bank_lines(code),
        "",
        "* control",
        *vco.control_lines(f"{level:.5f}"),
        "",
        *vco.oscillator_lines(),
        "",
        "* start-up kick",
        "ikick tp tn pulse(0 200u 20p 20p 20p 100p 1)",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save v(tp) v(tn)",
        f"tran {step:.4e} {TANK_STOP:.4e} 0 {step:.4e}",
        "wrdata tank.txt v(tp) v(tn)",
        "quit",
        ".endc",
        ".end",
    ]) + "\n"


def run_tank(corner, code=TANK_CODE, level=None, name="outdiv_tank"):
    """The oscillator's run at one code and vctrl, and its waveform.

    A run that overflows the varactor model's cosh is repeated once at twice the steps,
    as the oscillator bench does.
    """
    stale = corner.folder / "tank.txt"
    if stale.exists():
        stale.unlink()
    for per_cycle in (vco.STEPS_PER_CYCLE, 2 * vco.STEPS_PER_CYCLE):
        try:
            run_ngspice(tank_deck(corner, per_cycle, code, level), corner.folder, name)
            break
        except BenchError as error:
            if "out of range for cosh" not in str(error) or per_cycle != vco.STEPS_PER_CYCLE:
                raise
            print("tank: varactor model overflowed, repeated at twice the steps", flush=True)
    return read_wrdata(corner.folder / "tank.txt")


def measure_tank(corner):
    """Swing a side, common mode and second harmonic of the tank at its least swing."""
    wave = run_tank(corner)
    time, plus, minus = wave["time"], wave["v(tp)"], wave["v(tn)"]

    # Compare the last two windows to be sure that the swing has settled
    drives = []
    for stop in (TANK_STOP - TANK_WINDOW, TANK_STOP):
        hertz = frequency(time, plus - minus, stop - TANK_WINDOW, stop)
        drives.append((hertz, tank_drive(time, plus, minus, hertz, stop - TANK_WINDOW, stop)))
    (_, before), (hertz, last) = drives
    if abs(last["swing"] - before["swing"]) > TANK_SETTLED * last["swing"]:
        raise BenchError(f"tank swing still moving: {before['swing']:.4f} V, then {last['swing']:.4f} V a side")
    print(f"tank: code {TANK_CODE:04b} at {hertz / 1e9:.4f} GHz, {last['swing']:.4f} V a side, common mode "
          f"{last['common_mode']:.4f} V, second harmonic {100 * last['second_ratio']:.2f}% at "
          f"{last['second_phase_deg']:.0f} deg", flush=True)
    return Drive(last["swing"], last["common_mode"], last["second_ratio"], last["second_phase_deg"], hertz)


# stimulus
def pwl(points, vdd):
    """Turn (time in ns, level 0 or 1) steps into PWL text with 50 ps edges."""
    level = points[0][1]
    text = ["0 %g" % (level * vdd)]
    for at, new in points[1:]:
        if new == level:
            continue
        text.append("%.4fn %g" % (at, level * vdd))
        text.append("%.4fn %g" % (at + EDGE / NS, new * vdd))
        level = new
    return " ".join(text)


def control_waves(vdd, first, changes, release):
    """The rstb, load and mode sources for a first mode and a list of (mode, bits, rise, fall, rising bit)."""
    bits = {k: [(0.0, 1 if k == first else 0)] for k in (1, 2, 3)}
    load = [(0.0, 0)]
    mode = first
    for new, bits_at, rise, fall, rising_at in changes:
        bits[mode].append((bits_at, 0))
        bits[new].append((rising_at, 1))
        load += [(rise, 1), (fall, 0)]
        mode = new
    for k in bits:
        bits[k].sort()
    waves = {"m%d" % k: pwl(bits[k], vdd) for k in bits}
    waves["load"] = pwl(load, vdd)
    waves["rstb"] = pwl([(0.0, 0), (release, 1)], vdd)
    return waves


def duty_schedule():
    return [(mode, bits, rise, fall, bits + SKEW) for mode, bits, rise, fall, _ in SCHEDULE]


def stage_wiring(corner, scale=1.0):
    """Estimated wiring lines, `scale` times the estimate, when the netlist holds the stage's schematic, none
    when it is extracted."""
    return estimate_lines(corner.netlist.read_text(), "xdiv.", "xout.", "ck", "ckb", "o", vss="vss", scale=scale)


def initial_trim(trim, caps=None, prefix=""):
    """The .ic line that starts dcc out of reset: trim at `trim` and each mode's capacitor at its level in
    `caps` (mode to volts), or at `trim` where `caps` gives none; `prefix` is the path of the cell holding dcc."""
    caps = caps or {}
    levels = " ".join(f"v({prefix}xdcc.h{mode})={caps.get(mode, trim):.5f}" for mode in (1, 2, 3))
    return f".ic v({prefix}trim)={trim:.5f} {levels}"


def deck_text(corner, drive, network, waves, stop, waveform, power, wiring=None, hertz=HERTZ, trim=None, held=None,
              caps=None):
    """The duty deck. `trim` starts dcc there out of its own reset, with each mode's capacitor at its level
    in `caps` or at `trim`, and `held` replaces dcc by a source that holds trim. dcc's reset follows rstb
    unless the waves give it its own (`dcc_rstb`).
    """
    if wiring is None:
        wiring = stage_wiring(corner)
    waves = dict(waves)
    if "dcc_rstb" not in waves:
        waves["dcc_rstb"] = waves["rstb"] if trim is None else pwl([(0.0, 1)], corner.vdd)
    if held is None:
        corrector, probes = "Xdcc vdd_dcc vss dcc_rstb active y trim s1 s2 s3 dcc", "v(xdcc.run)"
    else:
        corrector, probes = f"Vtrim trim 0 {held:.4f}", ""
    values = dict(waves, corner=corner.name, vdd=corner.vdd, header=corner.header.resolve(),
                  netlist=corner.netlist.resolve(), waveform=waveform, step=f"{STEP / 1e-12:g}p",
                  stop=f"{stop:g}n", power_from=f"{power[0]:g}n", power_to=f"{power[1]:g}n",
                  common_mode=f"{drive.common_mode:.5f}", amplitude=f"{drive.amplitude:.5f}",
                  second=f"{drive.second_ratio * drive.swing:.5f}", second_phase=f"{drive.second_phase_deg:.2f}",
                  wiring=wiring, hertz=f"{hertz:.6e}", gigahertz=f"{hertz / 1e9:g}",
                  corrector=corrector, probes=probes,
                  initial="" if trim is None else initial_trim(trim, caps),
                  **{name: f"{value:.6e}" for name, value in network.items()})
    return string.Template(TEMPLATE.read_text()).substitute(values)


def calibrate(corner, drive, network):
    """Source amplitude that gives the tank's swing at clkbuf's pins, from a short run in reset.

    The source's impedance drops part of the swing, and the tank's swing was read at its
    nodes, so the amplitude is scaled once by the ratio found here.
    """
    drive.amplitude = drive.swing
    waves = control_waves(corner.vdd, 1, [], CALIBRATION_STOP / NS + 1)
    stop = CALIBRATION_STOP / NS
    text = deck_text(corner, drive, network, waves, stop, "calibration.txt", (stop - 2, stop))
    run_ngspice(text, corner.folder, "outdiv_calibration")
    wave = read_wrdata(corner.folder / "calibration.txt")
    at_pins = tank_drive(wave["time"], wave["v(tp)"], wave["v(tn)"], HERTZ,
                         CALIBRATION_STOP - CALIBRATION_WINDOW, CALIBRATION_STOP)["swing"]
    drive.amplitude = drive.swing * drive.swing / at_pins
    print(f"drive: {drive.swing:.4f} V a side from the source gave {at_pins:.4f} V at the pins, "
          f"now {drive.amplitude:.4f} V", flush=True)


def prepare_drive(corner, cpu):
    drive = measure_tank(corner)
    cpu.close("tank run")
    network = half_tank(drive.tank_hertz)
    impedance = side_impedance(network, HERTZ)
    print(f"source: each side {network['lside'] * 1e9:.3f} nH with {network['rside']:.2f} Ohm, "
          f"{network['ctank'] * 1e15:.1f} fF, substrate {network['csub'] * 1e15:.0f} fF and {network['rsub']:.0f} Ohm, "
          f"{impedance.real:.1f} {impedance.imag:+.1f}j Ohm at {HERTZ / 1e9:.1f} GHz", flush=True)
    calibrate(corner, drive, network)
    cpu.close("calibration run")
    return drive, network


# corrector at rest
@dataclass
class RestTiming:
    open: float
    stop: float

    @property
    def window(self):
        return (self.open, self.stop - 0.01)


LOOP_REST = RestTiming(REST_WINDOW[0], REST_STOP)


def rest_timing(process, temp):
    """Window of the duty benches' rest runs at one process and temperature, in ns."""
    opens = REST_OPENS.get((process, float(temp)))
    if opens is None:
        opens = max(REST_OPENS.values())
        print(f"rest runs: no window listed for {process} at {temp:g} C, so they open at {opens:g} ns", flush=True)
    return RestTiming(opens, opens + REST_LENGTH)


def bench_timing(corner):
    """Rest window of a signoff run, from its process and temperature."""
    process = os.environ.get("SIGNOFF_PROCESS", "").strip() or corner.name
    try:
        temp = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError):
        raise BenchError("SIGNOFF_TEMP is not set to a temperature, so the rest window can't be chosen") from None
    return rest_timing(process, temp)


def check_run_rose(wave, timing, vdd):
    """Fail unless the corrector's run rose before the window opened and stayed high through it."""
    time, run = wave["time"], wave["v(xdcc.run)"]
    rises = crossings(time, run, vdd / 2, "rise", hysteresis=0.4 * vdd)
    opens = timing.open * NS
    inside = run[(time >= opens) & (time <= timing.window[1] * NS)]
    if rises.size == 0 or rises[0] > opens:
        when = "never rose" if rises.size == 0 else f"rose at {rises[0] / NS:.3f} ns"
        raise BenchError(f"the corrector's run {when}, after the window opened at {timing.open:g} ns, so the drift "
                         "would hold a stretch with trim held")
    if inside.size == 0 or inside.min() < 0.9 * vdd:
        raise BenchError(f"the corrector's run fell inside the window from {timing.open:g} ns")
    return float(rises[0])


def rest_run(corner, drive, network, mode, trim, name, wiring=None, timing=LOOP_REST, hertz=HERTZ):
    """One run of a mode from reset with trim placed at `trim`; its waveform and log."""
    waveform = f"{name}.txt"
    stale = corner.folder / waveform
    if stale.exists():
        stale.unlink()
    waves = control_waves(corner.vdd, mode, [], RESET_RELEASE)
    text = deck_text(corner, drive, network, waves, timing.stop, waveform, timing.window, wiring=wiring, trim=trim,
                     hertz=hertz)
    output = run_ngspice(text, corner.folder, name)
    wave = read_wrdata(corner.folder / waveform)
    check_run_rose(wave, timing, corner.vdd)
    return wave, output


def find_rest(corner, drive, network, mode, prefix, wiring=None, timing=LOOP_REST, runs=REST_RUNS, start=None,
              hertz=HERTZ, step=None):
    """Trim where the corrector rests in one mode, by secant steps on its drift, and the run with the least drift.

    The loop bench's search takes up to ten runs from half the supply and steps by loop_step. The
    duty benches' search takes DUTY_REST_RUNS at most from `start` and steps by duty_step.
    """
    step = step or loop_step
    low, high = REST_MARGIN, corner.vdd - REST_MARGIN
    trials = []
    level = corner.vdd / 2 if start is None else start
    for index in range(runs):
        wave, output = rest_run(corner, drive, network, mode, level, f"{prefix}{mode}_{index}", wiring, timing, hertz)
        slope = drift(wave["time"], wave["v(trim)"], timing.window[0] * NS, timing.window[1] * NS) * 1e-3
        print(f"divide by {mode}: trim from {level:.4f} V drifts {slope:+.1f} mV/us", flush=True)
        trials.append({"trim": level, "drift": slope, "wave": wave, "output": output})
        if abs(slope) <= REST_SETTLED or index == runs - 1:
            break
        level = step([(trial["trim"], trial["drift"]) for trial in trials], mode, low, high)
    best = min(trials, key=lambda trial: abs(trial["drift"]))
    return dict(best, runs=len(trials), window=timing.window)


def furthest_run(pairs, rising):
    """The highest level run so far where `rising`, the lowest otherwise."""
    levels = [pair[0] for pair in pairs]
    return max(levels) if rising else min(levels)


def bracket_step(pairs, low, high):
    """Secant between the closest runs of either sign, or the bracket's middle where it lands near an end.

    The OTA saturates, so a secant through two saturated drifts can land anywhere.
    """
    below = max(pair for pair in pairs if pair[1] > 0)
    above = min(pair for pair in pairs if pair[1] < 0)
    level = secant_step(below[0], below[1], above[0], above[1], low, high)
    near, far = sorted((below[0], above[0]))
    margin = REST_BRACKET_MARGIN * (far - near)
    return level if near + margin <= level <= far - margin else (near + far) / 2


def loop_step(pairs, mode, low, high):
    """Next trial of the loop bench's search, in V, from the (trim, drift) pairs so far."""
    level, slope = pairs[-1]
    if len(pairs) == 1:
        # Step by the drift's slope, kept between the least and the first step so that the two drifts
        # differ by more than the runs' own scatter
        step = min(REST_FIRST_STEP, max(REST_LEAST_STEP, abs(slope / LOOP_SLOPE) * 1e-3))
        return level + (step if slope > 0 else -step)
    if any(pair[1] > 0 for pair in pairs) and any(pair[1] < 0 for pair in pairs):
        return bracket_step(pairs, low, high)

    # Double the step while both drifts sit at the OTA's limit, where a secant says nothing
    (first, first_drift), (second, second_drift) = pairs[-2:]
    if abs(second_drift - first_drift) < REST_SATURATED * max(abs(first_drift), abs(second_drift)):
        level = second + 2 * (second - first)
    else:
        level = secant_step(first, first_drift, second, second_drift, low, high)
    # Every drift so far has one sign, so the rest lies beyond the furthest run in that direction. A drift
    # that grows towards the rest, as divide by 1 gives slow and cold below its rest, turns the secant
    # back, so step on past the furthest run instead
    rising = slope > 0
    furthest = furthest_run(pairs, rising)
    if (level <= furthest) if rising else (level >= furthest):
        step = min(REST_FIRST_STEP, max(REST_LEAST_STEP, abs(second - first)))
        level = furthest + (step if rising else -step)
    return min(high, max(low, level))


def duty_step(pairs, mode, low, high):
    """Next trial of the duty benches' search, in V, from the (trim, drift) pairs so far.

    Once runs of both signs exist, the step is the secant between the closest on either side, and a
    bracket whose two drifts both lie over REST_LINEAR is halved. Without a bracket, the step is a
    Newton step from the run with the least drift, with the secant's slope through the last two runs
    where both drifts lie under REST_LINEAR, and the mode's slope at tt otherwise, because a secant
    through a saturated drift is too shallow and overshoots.
    """
    rising = [pair for pair in pairs if pair[1] > 0]
    falling = [pair for pair in pairs if pair[1] < 0]
    if rising and falling:
        (first, first_drift), (second, second_drift) = max(rising), min(falling)
        if min(abs(first_drift), abs(second_drift)) >= REST_LINEAR:
            return (first + second) / 2
        return secant_step(first, first_drift, second, second_drift, low, high)
    # Step from the latest of the runs with the least drift, within a percent, so that equal
    # saturated drifts move on
    least = min(abs(pair[1]) for pair in pairs)
    level, slope = [pair for pair in pairs if abs(pair[1]) <= 1.01 * least][-1]
    rate = REST_SLOPE[mode] * 1e3
    if len(pairs) > 1:
        (first, first_drift), (second, second_drift) = pairs[-2:]
        if max(abs(first_drift), abs(second_drift)) < REST_LINEAR and first != second:
            secant = (second_drift - first_drift) / (second - first)
            if secant < 0:
                rate = secant
    step = max(-REST_FIRST_STEP, min(REST_FIRST_STEP, -slope / rate))
    if abs(slope) >= REST_LINEAR:
        # A saturated drift gives no distance, so take the longest step towards the rest
        step = REST_FIRST_STEP if slope > 0 else -REST_FIRST_STEP
    following = min(high, max(low, level + step))
    if any(abs(following - tried) < REST_REPEAT for tried, _ in pairs):
        # A drift that grows away from the rest would send the search back to a level it has run, so
        # step on past the furthest run in the drifts' direction, as far as the latest drift says
        step = max(-REST_FIRST_STEP, min(REST_FIRST_STEP, -pairs[-1][1] / (REST_SLOPE[mode] * 1e3)))
        following = min(high, max(low, furthest_run(pairs, step > 0) + step))
    return following


def measure_rest(rests, vdd, hertz=HERTZ):
    """Figures of the modes at rest, and the reasons for any that could not be measured."""
    figures, failures = {}, []
    for mode, rest in sorted(rests.items()):
        wave = rest["wave"]
        start, stop = rest["window"][0] * NS, rest["window"][1] * NS
        figures[f"trim{mode}_v"] = rest["trim"]
        figures[f"trim_drift{mode}_mv_us"] = rest["drift"]
        try:
            duty, opened = settled_duty(wave["time"], wave["v(y)"], start, stop, mode / hertz, vdd=vdd,
                                        least_cycles=LEAST_CYCLES)
            figures[f"duty{mode}_pct"] = duty
            print(f"divide by {mode}: trim {rest['trim']:.4f} V, the best of {rest['runs']} runs, duty {duty:.2f}% "
                  f"from {opened / NS:.3f} ns", flush=True)
        except MeasurementError as error:
            failures.append(f"divide by {mode} at rest: {error}")
            continue
        # Copy's delay over the settled divide-by-3 window
        if mode == 3:
            try:
                rising, falling = edge_delays(wave["time"], wave["v(xdiv.r3_s)"], wave["v(xdiv.r3c_s)"], opened, stop,
                                              vdd=vdd)
                figures["r3c_delay_rise_ps"] = rising / 1e-12
                figures["r3c_delay_fall_ps"] = falling / 1e-12
            except MeasurementError as error:
                failures.append(f"r3_s to r3c_s delay: {error}")
    figures["trim_drift_mv_us"] = max(abs(rest["drift"]) for rest in rests.values())
    return figures, failures


def rest_modes(corner, drive, network, cpu, timing, prefix="rest", wiring=None, modes=(1, 2, 3), hertz=HERTZ):
    """The duty benches' rest search in each mode, DUTY_REST_RUNS at most, each mode from the first one's rest.

    Divide by 2 rests up to 0.4 V from divide by 1 and 3 at ff, so no mode starts from divide by 2's rest.
    """
    rests = {}
    start = None
    for mode in modes:
        rests[mode] = find_rest(corner, drive, network, mode, prefix, wiring, timing, runs=DUTY_REST_RUNS,
                                start=start, hertz=hertz, step=duty_step)
        if start is None:
            start = rests[mode]["trim"]
        cpu.close(f"divide-by-{mode} rest runs")
    return rests


def block_powers(output):
    """Supply power in mW of each block over a run's power window, from the run's log."""
    powers = {}
    for block in BLOCKS:
        try:
            powers[block] = printed_number(output, f"{block}_power_mw")
        except ValueError as error:
            raise BenchError(f"power of {block}: {error}") from None
    return powers


def power_figures(rests):
    """Each block's power and the stage's in every mode at rest, and the largest stage power."""
    figures = {}
    for mode, rest in sorted(rests.items()):
        powers = block_powers(rest["output"])
        for block in BLOCKS:
            figures[f"{block}_power{mode}_mw"] = powers[block]
        figures[f"stage_power{mode}_mw"] = sum(powers.values())
    figures["stage_power_mw"] = max(figures[f"stage_power{mode}_mw"] for mode in rests)
    return figures


# runts over mode changes
def measure_runts(wave, vdd):
    time, output = wave["time"], wave["v(y)"]
    runts = 0
    for fastest, start, stop in RUNT_WINDOWS:
        shortest = RUNT_SHARE * fastest * PERIOD / 2
        runts += runt_pulses(time, output, start * NS, stop * NS, shortest, vdd=vdd)
    return runts


def duty_bench():
    began = clock.process_time()
    cpu = CpuParts()
    corner = corner_from_environment()
    check_cells(corner.netlist.read_text())
    view = stage_views(corner.netlist.read_text())
    dcc_view = "extracted" if is_extracted(split_subcircuits(corner.netlist.read_text())["dcc"]) else "schematic"
    print(f"outdiv bench: outdiv and outbuf, {view}" + (", with the wiring estimate" if "schematic" in view else "")
          + f", dcc {dcc_view}", flush=True)
    drive, network = prepare_drive(corner, cpu)

    # Find each mode's rest and measure there
    timing = bench_timing(corner)
    print(f"outdiv bench: corrector at rest in each mode, {timing.stop:g} ns runs read from {timing.open:g} ns "
          f"at {corner.vdd} V", flush=True)
    rests = rest_modes(corner, drive, network, cpu, timing)
    figures = {"tank_swing_v": drive.swing, "tank_common_mode_v": drive.common_mode,
               "tank_second_pct": 100 * drive.second_ratio, "source_amplitude_v": drive.amplitude}
    measured, failures = measure_rest(rests, corner.vdd)
    figures.update(measured)
    first = rests[1]["wave"]
    figures["pin_swing_v"] = tank_drive(first["time"], first["v(tp)"], first["v(tn)"], HERTZ,
                                        (timing.stop - 4) * NS, timing.window[1] * NS)["swing"]
    try:
        figures.update(power_figures(rests))
    except BenchError as error:
        failures.append(str(error))

    # Count runts over four mode changes, in the nominal run only
    if mismatch_seed() is None:
        waveform = "outdiv_y.txt"
        stale = corner.folder / waveform
        if stale.exists():
            stale.unlink()
        waves = control_waves(corner.vdd, 1, duty_schedule(), RESET_RELEASE)
        text = deck_text(corner, drive, network, waves, STOP, waveform, (STOP - 3, STOP))
        print(f"outdiv bench: simulating {STOP:g} ns of mode changes", flush=True)
        run_ngspice(text, corner.folder, "outdiv")
        cpu.close("mode change run")
        try:
            figures["runt_pulses"] = measure_runts(read_wrdata(corner.folder / waveform), corner.vdd)
        except MeasurementError as error:
            failures.append(f"runt pulses: {error}")
    else:
        print("outdiv bench: mismatch sample, no mode change run", flush=True)

    print_figures(figures)
    print("\n".join(cpu.report("outdiv")))
    print(f"bench CPU {clock.process_time() - began:.1f} s in python, {children_cpu():.1f} s in ngspice")
    if failures:
        raise BenchError("; ".join(failures))


# mode changes
def change_case(first, second, phase, skew):
    """Stimulus and times, in ns, of one mode change."""
    rise = CHANGE_LOAD + phase * PERIOD / NS
    bits = rise - CHANGE_BITS_AHEAD
    fall = rise + CHANGE_STROBE
    return {"first": first, "second": second, "phase": phase, "skew": skew, "rise": rise, "fall": fall,
            "stop": fall + CHANGE_AFTER, "changes": [(second, bits, rise, fall, bits + skew)],
            "name": f"m{first}{second}_p{phase}_s{int(round(skew * 1000))}"}


def reset_case(mode, phase):
    """Stimulus and times, in ns, of one reset with the oscillator running."""
    fall = RESET_AT + phase * PERIOD / NS
    rise = fall + RESET_HOLD
    return {"first": mode, "second": mode, "phase": phase, "reset": True, "fall": fall, "rise": rise,
            "stop": rise + RESET_AFTER, "name": f"r{mode}_p{phase}"}


def reset_waves(vdd, case):
    """Control sources of a reset case: the stage from reset into its mode, then rstb low for a while."""
    waves = control_waves(vdd, case["first"], [], CHANGE_RESET)
    waves["rstb"] = pwl([(0.0, 0), (CHANGE_RESET, 1), (case["fall"], 0), (case["rise"], 1)], vdd)
    waves["dcc_rstb"] = pwl([(0.0, 1), (case["fall"], 0), (case["rise"], 1)], vdd)
    return waves


def judge_reset(case, wave, vdd):
    """Duty before and after a reset with the oscillator running, y during it, and the runts around it."""
    time, output = wave["time"], wave["v(y)"]
    mode = case["first"]
    shortest = RUNT_SHARE * mode * PERIOD / 2
    result = {"runts": None, "parked_v": None, "old": "", "new": "", "failures": []}

    # The mode before the reset and after it, each from its own start
    for key, start, stop, least in (("old", CHANGE_RESET, case["fall"] - 0.3, 2),
                                    ("new", case["rise"], case["stop"] - 0.2, 3)):
        try:
            duty, _ = settled_duty(time, output, start * NS, stop * NS, mode * PERIOD, vdd=vdd, least_cycles=least,
                                   latency=RESET_LATENCY * NS)
            result[key] = f"{duty:.1f}"
        except MeasurementError as error:
            result[key] = "fails"
            result["failures"].append(f"divide by {mode} {'before' if key == 'old' else 'after'} the reset: {error}")

    # y parked low through the reset
    parked = (time >= (case["fall"] + RESET_PARKED) * NS) & (time <= case["rise"] * NS)
    result["parked_v"] = float(output[parked].max())
    if result["parked_v"] > LOW * vdd:
        result["failures"].append(f"y reaches {result['parked_v']:.2f} V during the reset, over {LOW * vdd:.2f} V")

    # Runts on either side of it
    try:
        result["runts"] = runt_pulses(time, output, (CHANGE_RESET + 1.0) * NS, (case["stop"] - 0.2) * NS, shortest,
                                      vdd=vdd)
    except MeasurementError as error:
        result["failures"].append(f"runts: {error}")
    if result["runts"]:
        result["failures"].append(f"{result['runts']} runts under {shortest / 1e-12:.0f} ps or short of a rail")
    return result


def judge_change(case, wave, vdd):
    """Runt count, gap and the two modes' periods of one mode change."""
    time, output = wave["time"], wave["v(y)"]
    result = {"runts": None, "gap_ns": None, "first_high_ns": None, "old": "", "new": "", "failures": []}
    faster = min(case["first"], case["second"])
    shortest = RUNT_SHARE * faster * PERIOD / 2

    # Old mode before the strobe, new mode after it, each from its third rise
    for key, mode, start, stop, least, latency in (
            ("old", case["first"], CHANGE_RESET, case["rise"] - 0.3, 2, RESET_LATENCY * NS),
            ("new", case["second"], case["fall"], case["stop"] - 0.2, 3, LOAD_LATENCY * NS)):
        try:
            duty, _ = settled_duty(time, output, start * NS, stop * NS, mode * PERIOD, vdd=vdd, least_cycles=least,
                                   latency=latency)
            result[key] = f"{duty:.1f}"
        except MeasurementError as error:
            result[key] = "fails"
            result["failures"].append(f"divide by {mode} {key}: {error}")

    # Runts and the low gap between the last old pulse and the first new one
    try:
        start, stop = (CHANGE_RESET + 1.0) * NS, (case["stop"] - 0.2) * NS
        result["runts"] = runt_pulses(time, output, start, stop, shortest, vdd=vdd)
        widths = pulse_widths(time, output, start, stop, vdd=vdd)
        lows = [width for width, level in widths if level < 0]
        if lows:
            result["gap_ns"] = max(lows) / NS
            gap_at = next(index for index, (width, level) in enumerate(widths) if level < 0 and width == max(lows))
            if gap_at + 1 < len(widths):
                result["first_high_ns"] = widths[gap_at + 1][0] / NS
    except MeasurementError as error:
        result["failures"].append(f"runts: {error}")
    if result["runts"]:
        result["failures"].append(f"{result['runts']} runt pulses under {shortest / 1e-12:.0f} ps")
    return result


def run_change(corner, drive, network, case, rests):
    """Run one mode change or reset case from the old mode's rest and judge it."""
    if case.get("reset"):
        waves, judge, power = reset_waves(corner.vdd, case), judge_reset, (case["fall"] - 2, case["fall"])
    else:
        waves = control_waves(corner.vdd, case["first"], case["changes"], CHANGE_RESET)
        judge, power = judge_change, (case["rise"] - 2, case["rise"])
    waveform = f"{case['name']}.txt"
    text = deck_text(corner, drive, network, waves, case["stop"], waveform, power, trim=rests[case["first"]],
                     caps=rests)
    try:
        run_ngspice(text, corner.folder, case["name"])
        result = judge(case, read_wrdata(corner.folder / waveform), corner.vdd)
    except (BenchError, ValueError) as error:
        result = {"runts": None, "gap_ns": None, "first_high_ns": None, "parked_v": None, "old": "", "new": "",
                  "failures": [f"simulation: {str(error).splitlines()[0]}"]}
    verdict = "pass" if not result["failures"] else "FAIL"
    print(f"{case['name']}: {verdict} {'; '.join(result['failures'])}", flush=True)
    return dict(case, **result)


def signoff_run(folder, corner_name, run="duty", bench="outdiv"):
    """Header, supply, temperature and start-up folder of the signoff sim run that a make target starts from."""
    header = Path(folder) / run / "spec" / bench / corner_name / "header.spice"
    if not header.is_file():
        # A run made with the corner's own temperature as --at carries it in its folder name
        found = [path for path in (Path(folder) / run / "spec" / bench).glob(f"{corner_name}_temp_*/header.spice")
                 if re.fullmatch(rf"{corner_name}_temp_[-0-9.]+(_vdd_[0-9.]+)?", path.parent.name)]
        if len(found) > 1:
            # A run given only a temperature also runs the crossing rows' supply; the corner's own is the one
            # without a supply in its name
            found = [path for path in found if "_vdd_" not in path.parent.name]
        header = found[0] if len(found) == 1 else header
    if not header.is_file():
        raise BenchError(f"no signoff sim {bench} run at {corner_name} under {folder}/{run}")
    text = header.read_text()
    vdd = re.search(r"^\.param vdd=(\S+)", text, re.M)
    temp = re.search(r"^\.temp (\S+)", text, re.M)
    init = Path(folder) / run / "spice" / ".spiceinit"
    if not (vdd and temp and init.is_file()):
        raise BenchError(f"{header} gives no supply or temperature, or {init} is missing")
    return header, float(vdd.group(1)), float(temp.group(1)), init.parent


def signoff_rests(folder, corner_name):
    """Each mode's rest trim, as the outdiv bench's own rest search in a make target's signoff sim run printed it."""
    header, _, _, _ = signoff_run(folder, corner_name)
    log = header.parent / "command.log"
    if not log.is_file():
        raise BenchError(f"the signoff sim run left no {log}")
    figures = printed_figures(log)
    missing = [mode for mode in (1, 2, 3) if f"trim{mode}_v" not in figures]
    if missing:
        raise BenchError(f"{log} gives no rest trim in divide by " + ", ".join(map(str, missing)))
    rests = {mode: figures[f"trim{mode}_v"] for mode in (1, 2, 3)}
    print("rest trims from the outdiv bench: " + ", ".join(f"{rests[mode]:.4f} V in divide by {mode}"
                                                            for mode in (1, 2, 3)), flush=True)
    return rests


def target_corner(folder, corner_name, part):
    """The corner of a make target's signoff sim run, on the schematic netlists, with its runs in folder/part."""
    header, vdd, temp, init = signoff_run(folder, corner_name)
    os.environ["SPICE_USERINIT_DIR"] = str(init)
    netlist = folder / "cells.spice"
    cells = ["bias", "vco", "clkbuf", "outdiv", "outbuf", "dcc"]
    netlist.write_text("\n".join((ROOT / "build" / "xschem" / f"{cell}.spice").read_text() for cell in cells))
    check_cells(netlist.read_text())
    corner = Corner(name=corner_name, vdd=vdd, header=header, netlist=netlist, folder=folder / part)
    corner.folder.mkdir(parents=True, exist_ok=True)
    return corner, temp


def change_cases(patterns=None):
    """The 36 mode changes and the 9 resets, or those whose names match one of the patterns."""
    cases = [change_case(a, b, phase, skew) for a, b in CHANGES for phase in PHASES for skew in SKEWS]
    cases += [reset_case(mode, phase) for mode in (1, 2, 3) for phase in RESET_PHASES]
    if patterns:
        cases = [case for case in cases if any(fnmatch.fnmatchcase(case["name"], pattern) for pattern in patterns)]
        if not cases:
            raise BenchError("no case matches " + ", ".join(patterns))
    return cases


def run_name(corner, temp=None, vdd=None, sample=None):
    """The folder that signoff sim names for a corner at a temperature and supply given by --at, or for one
    of its mismatch samples: ss_temp_-40.0, ff_temp_125.0_vdd_1.71, ss_sample_3."""
    if sample is not None:
        return f"{corner}_sample_{int(sample)}"
    name = corner if temp is None else f"{corner}_temp_{float(temp)}"
    return name if vdd is None else f"{name}_vdd_{float(vdd):g}"


# One case of each change and each reset for a mismatch sample: the strobe at the first phase, the rising
# bit 300 ps late
SAMPLE_CASES = [f"m{a}{b}_p0_s300" for a, b in CHANGES] + [f"r{mode}_p0" for mode in (1, 2, 3)]


def mode_changes(folder, record, corner_name, patterns=None, jobs=CHANGE_PROCESSES):
    """Run the mode changes and resets at one corner and write its section of the record."""
    folder = Path(folder).resolve()
    corner, temp = target_corner(folder, corner_name, "changes")
    vdd = corner.vdd
    cpu = CpuParts()
    rests = signoff_rests(folder, corner_name)
    drive, network = prepare_drive(corner, cpu)

    # Run the cases, `jobs` ngspice processes at a time
    cases = change_cases(patterns)
    print(f"mode changes: {len(cases)} runs at {corner_name}, {vdd} V, {temp:g} C", flush=True)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(lambda case: run_change(corner, drive, network, case, rests), cases))
    cpu.close("mode changes")
    seconds = sum(cpu.parts.values())
    write_record(Path(record), corner, temp, drive, rests, results, seconds)
    failed = [result["name"] for result in results if result["failures"]]
    print(f"mode changes at {corner_name}: {len(results) - len(failed)} of {len(results)} pass, "
          f"{seconds:.0f} s of ngspice CPU", flush=True)
    return 1 if failed else 0


# trim range
def range_case(corner, drive, network, mode, level, wiring=None, tag=""):
    """Duty and swing of one mode with trim held at `level` by a source in place of dcc.

    The duty is None where the output can't be read; `high` and `low` are the lowest high and the
    highest low of `y` over the window's periods, and `full` says that every cycle crossed 10% and 90%
    of the supply.
    """
    name = f"range{tag}_m{mode}_{level * 1000:.0f}mv"
    waves = control_waves(corner.vdd, mode, [], RESET_RELEASE)
    text = deck_text(corner, drive, network, waves, RANGE_STOP, f"{name}.txt", (RANGE_STOP - 3, RANGE_STOP),
                     wiring=wiring, held=level)
    run_ngspice(text, corner.folder, name)
    wave = read_wrdata(corner.folder / f"{name}.txt")
    start, stop = RANGE_WINDOW[0] * NS, RANGE_WINDOW[1] * NS
    try:
        duty, _ = settled_duty(wave["time"], wave["v(y)"], start, stop, mode * PERIOD, vdd=corner.vdd,
                               least_cycles=LEAST_CYCLES)
    except MeasurementError:
        duty = None
    high, low = swing_extremes(wave["time"], wave["v(y)"], start, stop, mode * PERIOD)
    full = duty is not None and high >= HIGH * corner.vdd and low <= LOW * corner.vdd
    return {"mode": mode, "level": level, "duty": duty, "high": high, "low": low, "full": full}


def range_cell(found):
    duty = "no count" if found["duty"] is None else f"{found['duty']:.2f}"
    return f"{duty} | {found['high']:.2f} / {found['low']:.2f} | {'yes' if found['full'] else 'no'}"


def limit_deck(corner, rail):
    """dcc alone with y held at one rail for LIMIT_RUN ns, out of reset and active, trim from half the supply."""
    vdd = corner.vdd
    return "\n".join([
        f"trim limit with y held at {rail * vdd:g} V, {corner.name} at {vdd} V",
        f".include {corner.header}",
        f".include {corner.netlist}",
        f"vdd vdd 0 {vdd}",
        "vss vss 0 0",
        f"vrstb rstb 0 {vdd}",
        f"vactive active 0 {vdd}",
        f"vy y 0 {rail * vdd:g}",
        "xdcc vdd vss rstb active y trim s1 vss vss dcc",
        f"vs1 s1 0 {vdd}",
        initial_trim(vdd / 2),
        ".control",
        "set num_threads=1",
        f"tran 2n {LIMIT_RUN:g}n",
        f"meas tran trim_early find v(trim) at={LIMIT_RUN - 500:g}n",
        f"meas tran trim_end find v(trim) at={LIMIT_RUN:g}n",
        ".endc",
        ".end",
        "",
    ])


def trim_limits(corner):
    """Where dcc leaves trim with y held low and held high, in V, and how far it moved over the last 0.5 us."""
    limits = {}
    for rail, name in ((0, "low"), (1, "high")):
        output = run_ngspice(limit_deck(corner, rail), corner.folder, f"limit_y_{name}")
        try:
            early, end = printed_number(output, "trim_early"), printed_number(output, "trim_end")
        except ValueError as error:
            raise BenchError(f"the trim limit run with y {name}: {error}") from None
        limits[name] = (end, end - early)
    return limits


def trim_range(folder, record, corner_name):
    """Duty and swing of each mode against a held trim at one corner, and divide by 1 within RANGE_SPAN of its
    rest with the wiring estimate and with RANGE_SCALE times it."""
    folder = Path(folder).resolve()
    corner, temp = target_corner(folder, corner_name, "range")
    vdd = corner.vdd
    cpu = CpuParts()
    drive, network = prepare_drive(corner, cpu)
    rests = signoff_rests(folder, corner_name)

    # Divide by 1's rest with the scaled estimate, by the duty benches' own search from the bench's rest
    scaled = stage_wiring(corner, RANGE_SCALE)
    timing = rest_timing(corner.name.split("_")[0], temp)
    found_rest = find_rest(corner, drive, network, 1, "range_rest", scaled, timing, runs=DUTY_REST_RUNS,
                           start=rests[1], step=duty_step)
    cpu.close("divide-by-1 rest runs")
    window_rests = {1.0: (rests[1], None), RANGE_SCALE: (found_rest["trim"], found_rest["drift"])}

    cases = [(mode, level, 1.0) for mode in (1, 2, 3) for level in RANGE_LEVELS]
    cases += [(1, round(window_rests[scale][0] + offset, 4), scale) for scale in (1.0, RANGE_SCALE)
              for offset in RANGE_SPAN]

    def run(case):
        mode, level, scale = case
        wiring = None if scale == 1.0 else scaled
        return range_case(corner, drive, network, mode, level, wiring, "" if scale == 1.0 else f"_x{scale:g}")

    with ThreadPoolExecutor(max_workers=CHANGE_PROCESSES) as pool:
        results = dict(zip(cases, pool.map(run, cases)))
    limits = trim_limits(corner)
    cpu.close("range runs")
    print(f"trim with y held low {limits['low'][0]:.4f} V, held high {limits['high'][0]:.4f} V", flush=True)
    window_rows = {scale: [results[1, round(window_rests[scale][0] + offset, 4), scale] for offset in RANGE_SPAN]
                   for scale in (1.0, RANGE_SCALE)}
    window_full = {scale: all(row["full"] for row in rows) for scale, rows in window_rows.items()}
    for scale, rows in window_rows.items():
        print(f"divide by 1 at {scale:g} times the estimate, rest {window_rests[scale][0]:.4f} V: " + ", ".join(
            f"{row['level']:.3f} V {range_cell(row)}" for row in rows), flush=True)

    lines = [
        f"## {heading_of(run_name(corner.name, temp))}",
        "",
        f"Run in `{corner.folder.relative_to(ROOT)}` at {corner.name}, {vdd:g} V and {temp:g} °C, on the schematic "
        f"netlists of `build/xschem`, in {sum(cpu.parts.values()):.0f} s of ngspice CPU. Each cell gives the duty in "
        "percent, the lowest high and highest low of `y` in volts, and whether every cycle crossed 10% and 90% of "
        "the supply.",
        "",
        "| Mode | " + " | ".join(f"{level:.1f} V: duty | high / low | full" for level in RANGE_LEVELS) + " |",
        "|---|" + "---|---|---|" * len(RANGE_LEVELS),
    ]
    for mode in (1, 2, 3):
        lines.append(f"| divide by {mode} | " + " | ".join(range_cell(results[mode, level, 1.0])
                                                         for level in RANGE_LEVELS) + " |")
    lines += [
        "",
        f"Divide by 1 within {max(RANGE_SPAN):g} V of its rest. With the estimate the rest is the `outdiv` bench's "
        f"({rests[1]:.4f} V); with {RANGE_SCALE:g} times it, the rest search's best of {found_rest['runs']} runs "
        f"({found_rest['trim']:.4f} V, drifting {found_rest['drift']:+.1f} mV/µs).",
        "",
        "| Wiring | " + " | ".join(f"{offset:+.2f} V" for offset in RANGE_SPAN) + " | Every cycle full swing |",
        "|---|" + "---|" * len(RANGE_SPAN) + "---|",
    ]
    for scale, rows in window_rows.items():
        lines.append(f"| {scale:g} times | " + " | ".join(
            f"{row['level']:.3f} V: " + range_cell(row).replace(" | ", ", ") for row in rows)
            + f" | {'yes' if window_full[scale] else 'no'} |")
    lines += [
        "",
        f"With `y` held low, `dcc` takes trim to {limits['low'][0]:.4f} V (moving {limits['low'][1] * 1e3:+.2f} mV over "
        f"the last 0.5 µs), and with `y` held high to {limits['high'][0]:.4f} V ({limits['high'][1] * 1e3:+.2f} mV).",
    ]
    title = [
        "# Trim range",
        "",
        "Written by `make dcc-range CORNER=... TEMP=...` (`benches/outdiv.py --trim-range`), one section a corner. "
        "Each run drives the schematic stage through `clkbuf` from the tank's least swing, as the `outdiv` bench "
        "does, with `trim` held by a source in place of `dcc`, and reads the duty at the load in percent over every "
        f"whole cycle from {RANGE_WINDOW[0]:g} ns, counting only edges that cross 10% and 90% of the supply. 'No "
        "count' means that the output stopped, swung short of either threshold or ran off the mode's period "
        "somewhere in the window. Beside each duty stand the lowest high and the highest low of `y` over the "
        "window's periods, and whether every cycle reached 90% and 10% of the supply. The second table holds "
        f"divide by 1 within {max(RANGE_SPAN):g} V of its rest, with the wiring estimate and with {RANGE_SCALE:g} "
        "times it, which the stage is sized for. The limits of trim come from `dcc` alone, out of reset and active, "
        f"with `y` held at one rail for {LIMIT_RUN / 1000:g} µs from trim at half the supply: the OTA's own output "
        "swing is what bounds trim.",
        "",
    ]
    heading = lines[0][3:]
    replace_section(Path(record), title, heading, "\n".join(lines) + "\n")
    return 0 if all(window_full.values()) else 1


# duty spread
def printed_figures(log):
    """The 'name = number' lines that a bench run printed, from its log."""
    figures = {}
    for line in Path(log).read_text().splitlines():
        found = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if found:
            figures[found.group(1)] = float(found.group(2))
    return figures


def spread(folder, record, corner_name):
    """Duty of every mode over the mismatch samples of a signoff sim run, into one section of a record."""
    runs = sorted((Path(folder) / "spec" / "outdiv").glob(f"{corner_name}*_sample_*/command.log"),
                  key=lambda path: int(path.parent.name.rsplit("_", 1)[1]))
    runs = [path for path in runs if re.fullmatch(rf"{corner_name}(_temp_[-0-9.]+)?_sample_\d+", path.parent.name)]
    if not runs:
        raise BenchError(f"no mismatch samples of the outdiv bench at {corner_name} under {folder}")
    rows, failed = [], []
    for path in runs:
        figures = printed_figures(path)
        sample = int(path.parent.name.rsplit("_", 1)[1])
        if not all(f"duty{mode}_pct" in figures for mode in (1, 2, 3)):
            failed.append(sample)
            continue
        rows.append((sample, [figures[f"duty{mode}_pct"] for mode in (1, 2, 3)], figures.get("trim_drift_mv_us")))
    lines = [f"## {corner_name}", "",
             f"Run in `{Path(folder).resolve().relative_to(ROOT)}`, {len(runs)} mismatch samples of the `outdiv` bench "
             f"on the schematic, {len(failed)} of which gave no duty" + (f" (samples {', '.join(map(str, failed))})"
                                                                         if failed else "") + ".", "",
             "| Mode | Least, % | Mean, % | Most, % | Sigma, points |", "|---|---|---|---|---|"]
    for index, mode in enumerate((1, 2, 3)):
        values = np.array([duties[index] for _, duties, _ in rows])
        if values.size:
            lines.append(f"| divide by {mode} | {values.min():.2f} | {values.mean():.2f} | {values.max():.2f} | "
                         f"{values.std(ddof=1) if values.size > 1 else 0.0:.2f} |")
    title = ["# Duty spread", "",
             "Written by `make duty-spread CORNER=...` (`benches/outdiv.py --spread`), one section a corner, from the "
             "duty figures that each mismatch sample of a `signoff sim` run of the `outdiv` bench printed, with the "
             "corrector started at rest.", ""]
    replace_section(Path(record), title, corner_name, "\n".join(lines) + "\n")
    print("\n".join(lines), flush=True)
    return 1 if failed else 0


# corrector settling
def settle_case(corner, drive, network, case, rests):
    """Run one settling case and judge it."""
    if case["old"] is None:
        waves = control_waves(corner.vdd, case["new"], [], CHANGE_RESET)
        begin, trim, caps = CHANGE_RESET, None, None
    else:
        change = change_case(case["old"], case["new"], 0, SKEW)
        waves = control_waves(corner.vdd, case["old"], change["changes"], CHANGE_RESET)
        begin, trim = change["fall"], rests[case["old"]]
        caps = {mode: RESET_TAP * corner.vdd for mode in (1, 2, 3)}
        caps[case["old"]] = trim
    stop = begin + SETTLE_RUN[case["new"]]
    waveform = f"{case['name']}.txt"
    text = deck_text(corner, drive, network, waves, stop, waveform, (stop - 3, stop), trim=trim, caps=caps)
    result = dict(case, begin=begin, stop=stop, failures=[], settle_ns=None, final=None, unread=0)
    try:
        run_ngspice(text, corner.folder, case["name"])
        wave = read_wrdata(corner.folder / waveform)
        latency = RESET_LATENCY if case["old"] is None else LOAD_LATENCY
        found = window_duties(wave["time"], wave["v(y)"], begin * NS, SETTLE_WINDOW * NS, case["new"] * PERIOD,
                              vdd=corner.vdd, latency=latency * NS)
        duties = [duty for _, duty, _ in found]
        result["unread"] = sum(1 for duty in duties if duty is None)
        result["final"] = duties[-1]
        result["trim_start"] = float(wave["v(trim)"][0])
        result["trim_end"] = float(wave["v(trim)"][-1])
        try:
            result["settle_ns"] = duty_settling(duties, SETTLE_WINDOW, SETTLE_BAND, SETTLE_HOLD)
        except Unsettled as error:
            result["failures"].append(f"not settled within the run: {error}")
        else:
            if result["settle_ns"] > SETTLE_LIMIT:
                result["failures"].append(f"settles in {result['settle_ns']:.0f} ns, over {SETTLE_LIMIT:.0f}")
    except (BenchError, MeasurementError, ValueError) as error:
        result["failures"].append(str(error).splitlines()[0])
    verdict = "pass" if not result["failures"] else "FAIL " + "; ".join(result["failures"])
    print(f"{case['name']}: {verdict}", flush=True)
    return result


def settling(folder, record, corner_name):
    """Settle the corrector after reset in each mode and after each mode change, at one corner."""
    folder = Path(folder).resolve()
    corner, temp = target_corner(folder, corner_name, "settling")
    vdd = corner.vdd
    cpu = CpuParts()
    drive, network = prepare_drive(corner, cpu)
    rests = signoff_rests(folder, corner_name)

    # Run each case, a few ngspice processes at a time
    cases = [{"old": None, "new": mode, "name": f"reset_m{mode}"} for mode in (1, 2, 3)]
    cases += [{"old": old, "new": new, "name": f"change_m{old}{new}"} for old, new in CHANGES]
    cases.sort(key=lambda case: -SETTLE_RUN[case["new"]])
    print(f"settling: {len(cases)} runs at {corner_name}, {vdd} V, {temp:g} C", flush=True)
    with ThreadPoolExecutor(max_workers=SETTLE_PROCESSES) as pool:
        results = list(pool.map(lambda case: settle_case(corner, drive, network, case, rests), cases))
    cpu.close("settling runs")
    seconds = sum(cpu.parts.values())
    write_settling(Path(record), corner, temp, drive, rests, results, seconds)
    failed = [result["name"] for result in results if result["failures"]]
    print(f"settling at {corner_name}: {len(results) - len(failed)} of {len(results)} settle within "
          f"{SETTLE_LIMIT / 1000:g} us, {seconds:.0f} s of ngspice CPU", flush=True)
    return 1 if failed else 0


def write_settling(record, corner, temp, drive, rests, results, seconds):
    order = {name: index for index, name in enumerate(
        ["reset_m1", "reset_m2", "reset_m3"] + [f"change_m{old}{new}" for old, new in CHANGES])}
    lines = [
        f"## {heading_of(corner.name)}",
        "",
        f"Run in `{corner.folder.relative_to(ROOT)}` at {corner.name.split('_')[0]}, {corner.vdd:g} V and {temp:g} °C, on the "
        f"schematic netlists of `build/xschem`. The tank gave {drive.swing:.4f} V a side on {drive.common_mode:.4f} V. "
        f"The rest searches put trim at " + ", ".join(f"{rests[mode]:.4f} V in divide by {mode}" for mode in (1, 2, 3))
        + f". The runs took {seconds:.0f} s of ngspice CPU.",
        "",
        "| Start | New mode | Trim at start, V | Trim at end, V | Unread windows | Final duty, % | Settled after, ns | Result |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for result in sorted(results, key=lambda result: order[result["name"]]):
        start = "reset, trim at the tap" if result["old"] is None else f"divide by {result['old']} at rest"
        number = lambda key, form: "" if result.get(key) is None else format(result[key], form)
        verdict = "pass" if not result["failures"] else "fails: " + "; ".join(result["failures"])
        lines.append(f"| {start} | {result['new']} | {number('trim_start', '.4f')} | {number('trim_end', '.4f')} | "
                     f"{result['unread']} | {number('final', '.2f')} | {number('settle_ns', '.0f')} | {verdict} |")
    title = [
        "# Corrector settling",
        "",
        "Written by `make settling CORNER=...` (`benches/outdiv.py --settling`), one section a corner. Each run "
        "drives the schematic stage through `clkbuf` from the tank's least swing, as the `outdiv` bench does, with "
        "`dcc` in place. A reset case starts from the operating point in reset with the new mode selected, so "
        "trim and every capacitor start at `dcc`'s reset tap, 0.53 of the supply. A change case starts in the "
        "old mode with trim and that mode's capacitor at its rest, found by the bench's secant search, and the "
        "new mode's capacitor at the reset tap, as at the mode's first entry after reset, which is its longest "
        "settling; a later entry starts at the new mode's own rest. It changes mode with the `load` strobe at the "
        "first divide-by-3 phase and "
        "300 ps of skew between the mode bits. The phase and skew move only the first pulses, which "
        "`runs/mode_changes.md` judges, so the six changes are run once each here, not at all 36 combinations. "
        "The duty is read in 20 ns windows from the new mode's start (`rstb` rising or `load` falling), each from "
        "its own start with no rise skipped, counting only edges that cross 10% and 90% of the supply. A window "
        f"counts as unread where the output gives no such edge for more than a period (the first rise may come "
        f"up to {RESET_LATENCY:g} ns after `rstb` or {LOAD_LATENCY:g} ns after `load`), or where a cycle lies "
        "more than 5% off the mode's period, and the settling time is the start of the first window after the last unread one from which every window "
        "stays within 0.5 points of the last, in a stretch of at least three windows.",
        "",
    ]
    replace_section(record, title, heading_of(corner.name), "\n".join(lines) + "\n")


def write_record(record, corner, temp, drive, rests, results, seconds):
    """Replace this corner's section of the record and keep the others."""
    source = ROOT / "cells" / "outdiv.sch"
    digest = hashlib.sha256(source.read_bytes()).hexdigest()[:12] if source.is_file() else "absent"
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    text = lambda value: "" if value is None else f"{value:.3f}" if isinstance(value, float) else str(value)
    verdict = lambda result: "pass" if not result["failures"] else "fails: " + "; ".join(result["failures"])
    changes = [result for result in results if not result.get("reset")]
    resets = [result for result in results if result.get("reset")]
    lines = [
        f"## {heading_of(corner.name)}",
        "",
        f"Run in `{corner.folder.relative_to(ROOT)}` at {corner.name.split('_')[0]}, {corner.vdd:g} V and {temp:g} °C, on the "
        f"schematic netlists of `build/xschem` (`cells/outdiv.sch` with SHA-256 {digest}, work tree on commit "
        f"{commit.stdout.strip() or 'unknown'}). The tank gave {drive.swing:.4f} V a side on {drive.common_mode:.4f} V "
        f"at code {TANK_CODE:04b}, driven at {drive.amplitude:.4f} V from the source. Trim started at "
        + ", ".join(f"{rests[mode]:.4f} V in divide by {mode}" for mode in (1, 2, 3))
        + f". The {len(results)} runs took {seconds:.0f} s of ngspice CPU.",
    ]
    if changes:
        lines += [
            "",
            "| Change | Phase | Skew, ps | Old duty, % | New duty, % | Runts | Gap, ns | First high, ns | Result |",
            "|---|---|---|---|---|---|---|---|---|",
        ]
        for result in changes:
            lines.append(f"| {result['first']} to {result['second']} | {result['phase']} | "
                         f"{result['skew'] * 1000:.0f} | {result['old']} | {result['new']} | {text(result['runts'])} | "
                         f"{text(result['gap_ns'])} | {text(result['first_high_ns'])} | {verdict(result)} |")
    if resets:
        lines += [
            "",
            "| Reset in | Phase | Duty before, % | Highest y in reset, V | Duty after, % | Runts | Result |",
            "|---|---|---|---|---|---|---|",
        ]
        for result in resets:
            lines.append(f"| divide by {result['first']} | {result['phase']} | {result['old']} | "
                         f"{text(result['parked_v'])} | {result['new']} | {text(result['runts'])} | {verdict(result)} |")
    section = "\n".join(lines) + "\n"

    # Keep the other corners' sections
    title = [
        "# Mode changes",
        "",
        "Written by `make mode-changes CORNER=... TEMP=... VDD=...` and `make mode-changes-samples CORNER=...` "
        "(`benches/outdiv.py --mode-changes`), one section a corner, crossing or mismatch sample. Each run "
        "resets the stage into the first mode with `dcc` out of reset, `trim` at that mode's rest and each "
        "mode's capacitor at its own rest, which that corner's or sample's `outdiv` bench run found, so every "
        "change starts from the old mode's rest into a mode visited before. A change moves the mode bits 150 ps "
        "before `load` rises, the rising bit 0 or 300 ps after the falling one, and holds `load` for 16 ns. "
        "The strobe is placed at each of the three divide-by-3 phases, a clock cycle apart; a mismatch sample "
        "runs the first phase with 300 ps of skew only, and one reset in each mode. A reset takes `rstb` of the "
        f"stage and of `dcc` low for {RESET_HOLD:g} ns with the oscillator running, at each of the same three "
        f"phases, and `y` must stay under 10% of the supply from {RESET_PARKED:g} ns after `rstb` falls until "
        "it rises. Only edges that cross 10% and "
        "90% of the supply count. A runt is a whole pulse shorter than 40% of the faster mode's half period, "
        "or a pulse that crosses half the supply and misses the far threshold. The gap is the longest low "
        "pulse, and the first high is the pulse after it. The duties before and after are read from the "
        "reset's release or the fall of `load`, over at least two and three whole cycles, with no rise "
        f"skipped, and the first rise may come up to {RESET_LATENCY:g} ns after `rstb` or {LOAD_LATENCY:g} ns "
        "after `load`.",
        "",
    ]
    replace_section(record, title, heading_of(corner.name), section)


def replace_section(record, title, heading, section):
    """Write a record of one section a corner, with this section new and the others kept.

    A section is known by its heading, the corner's name alone or with its conditions after it.
    """
    # Samples run in parallel write one record, so each holds a lock beside it while it rewrites it
    with open(record.with_name(record.name + ".lock"), "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        sections = {}
        if record.is_file():
            for block in re.split(r"(?m)^(?=## )", record.read_text()):
                if block.startswith("## "):
                    sections[block.splitlines()[0][3:].strip()] = block.rstrip("\n") + "\n"
        sections[heading] = section
        corners = ["tt", "ss", "ff"]
        place = lambda name: (corners.index(name.split()[0]) if name.split()[0] in corners else len(corners),
                              name.split()[0], sample_number(name), name)
        record.write_text("\n".join(title) + "\n" + "\n".join(sections[name] for name in sorted(sections, key=place)))


def heading_of(name):
    """A record's heading for a run folder: ss, 'ss at -40 °C', 'ff at 125 °C and 1.71 V', 'ss sample 3'."""
    found = re.fullmatch(r"([a-z]+)(?:_temp_([-0-9.]+))?(?:_vdd_([0-9.]+))?(?:_sample_(\d+))?", name)
    if not found:
        return name
    corner, temp, vdd, sample = found.groups()
    if sample:
        return f"{corner} sample {sample}"
    own_vdd = vdd is None or float(vdd) == CORNER_VDDS.get(corner)
    if temp is None or float(temp) == CORNER_TEMPS.get(corner) and own_vdd:
        return corner
    return f"{corner} at {float(temp):g} °C" + ("" if own_vdd else f" and {float(vdd):g} V")


def sample_number(heading):
    """The sample's number in a heading such as 'ss sample 3', 0 for a heading of no sample, so samples sort
    by number after the corner's own sections."""
    found = re.search(r"\bsample (\d+)$", heading)
    return int(found.group(1)) if found else 0


def main():
    parser = argparse.ArgumentParser(description="Output stage duty bench")
    parser.add_argument("--mode-changes", metavar="FOLDER", help="run the mode changes from a signoff sim run")
    parser.add_argument("--settling", metavar="FOLDER", help="settle the corrector from a signoff sim run")
    parser.add_argument("--trim-range", metavar="FOLDER", help="duty against a held trim from a signoff sim run")
    parser.add_argument("--spread", metavar="FOLDER", help="duty spread over the samples of a signoff sim run")
    parser.add_argument("--cases", help="mode changes: only the cases whose names match these comma-separated "
                                         "patterns, such as r2_p0,m31_*")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float, help="the temperature that the signoff sim run was given by --at")
    parser.add_argument("--vdd", type=float, help="the supply that the signoff sim run was given by --at")
    parser.add_argument("--sample", type=int, help="mode changes: this mismatch sample of the signoff sim run, "
                                                   "one case of each change and reset")
    parser.add_argument("--jobs", type=int, default=CHANGE_PROCESSES, help="ngspice processes at a time")
    parser.add_argument("--record", default=str(ROOT / "runs" / "mode_changes.md"))
    arguments = parser.parse_args()
    if arguments.spread:
        sys.exit(spread(arguments.spread, ROOT / "runs" / "duty_spread.md", arguments.corner))
    if arguments.trim_range:
        sys.exit(trim_range(arguments.trim_range, ROOT / "runs" / "dcc_range.md", arguments.corner))
    if arguments.settling:
        record = arguments.record if arguments.record != str(ROOT / "runs" / "mode_changes.md") else \
            str(ROOT / "runs" / "dcc_settling.md")
        sys.exit(settling(arguments.settling, record, arguments.corner))
    if arguments.mode_changes:
        patterns = arguments.cases.split(",") if arguments.cases else None
        if arguments.sample is not None:
            patterns = patterns or SAMPLE_CASES
        name = run_name(arguments.corner, None if arguments.sample is not None else arguments.temp, arguments.vdd,
                        arguments.sample)
        sys.exit(mode_changes(arguments.mode_changes, arguments.record, name, patterns, arguments.jobs))
    duty_bench()


if __name__ == "__main__":
    run_bench(main, "outdiv")
