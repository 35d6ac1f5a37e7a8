"""Loop model parameters from block simulations"""

import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from sawyer.deck import COIL, FIT_ONLY, SPICE_LEVELS, BenchError, CpuParts, run_ngspice
from sawyer.loopmodel import CODES, ModelParameters, SLOPE_LAG
from sawyer.startup_measure import (
    first_rise, full_swing_start, latest, noise_tones, printed_number, settling_time, tail_value, top_level, windows,
)
from sawyer.waves import read_wrdata

ROOT = Path(__file__).resolve().parent.parent
PLL_LEVEL = ROOT / "spice" / "pll.spice"

# Pump compliance, as the oscillator and pump benches take it
CONTROL_LOW = 0.35
CONTROL_HEADROOM = 0.41

# Band table grid of the model
GRID_STEP = 0.005

# Preset: both filter nodes start at the pump's low compliance end with the pump held in preset
PRESET_RUN = 12e-6
PRESET_STEP = 5e-9
PRESET_TAIL = 1e-6

# Start-up: bias, oscillator and clock buffers from en with the bank fully on, started by tank noise
START_CODE = 0b1111
START_EN_AT = 5e-9
START_EN_EDGE = 100e-12
START_RUNS = (170e-9, 450e-9, 900e-9)
START_STEP = 20e-12
START_NOISE_SEED = 16
START_NOISE_BAND = (2.5e9, 5.5e9)
START_NOISE_TONES = 48
START_OPTIONS = ("gminsteps=0", "noopiter", "noopiter gminsteps=0")
START_WINDOW = 1e-9
START_TAIL = 20e-9
START_HOLD = 20e-9
START_DRIFT = 0.1
START_BIAS_BAND = 0.02
START_SWING_BAND = 0.10
START_RAIL_SHARE = 0.10
START_LEAST_SWING = 0.1
START_CLOCKS = ("ckfb", "ckfbb", "ckout", "ckoutb")
PLL_PORTS = "vdd vss en ref band0 band1 band2 band3 preset m1 m2 m3 load rstb stage_rstb clk_out fb f16".split()
START_LEFT_OUT = ("xpfd", "xfbdiv", "xoutdiv", "xoutbuf")
START_DRIVEN = ("en", "band0", "band1", "band2", "band3", "preset", "up", "upb", "dn", "dnb")

FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$")
CODE_LINE = re.compile(r"^code ([01]{4}): (.*)$")
LOCK_LINE = re.compile(r"^lock code ([01]{4}): (.*)$")
POINT = re.compile(r"(-?[0-9.]+(?:e-?\d+)?) V (-?[0-9.]+(?:e-?\d+)?) GHz")
HELD_LINE = re.compile(r"^\s*(\w+) (-?[0-9.]+) V: lag\s+(-?[0-9.]+) ps,\s+(-?[0-9.]+) fC a cycle$")
SPICE_VALUE = re.compile(r"^(-?[0-9.]+(?:e-?\d+)?)(meg|[fpnumk])?$", re.I)
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, None: 1.0}


class FitError(BenchError):
    pass


# Sub-bench runs
def figures_of(text):
    """Figures a bench printed as 'name = number'; a repeated name must not differ."""
    figures = {}
    for line in text.splitlines():
        found = FIGURE.match(line.strip())
        if not found:
            continue
        name, value = found.groups()
        try:
            number = float(value)
        except ValueError:
            raise FitError(f"figure {name} is not a number: {value!r}") from None
        if not math.isfinite(number):
            raise FitError(f"figure {name} is not finite")
        if name in figures and figures[name] != number:
            raise FitError(f"figure {name} printed twice with different values")
        figures[name] = number
    return figures


def run_sub_bench(name, corner, folder):
    """Run benches/NAME.py in its fit form, in its own folder at this corner, and return its output.

    The fit form leaves out the runs that feed only the bench's own rows, and prints every figure
    that a fit reads exactly as the whole bench does. Its output goes to a log and not to this
    bench's output, so its figures are not read as this bench's.
    """
    folder = Path(folder) / name
    folder.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ)
    environment["SIGNOFF_DIR"] = str(folder.resolve())
    script = ROOT / "benches" / f"{name}.py"
    if not script.is_file():
        raise FitError(f"{script} does not exist")
    result = subprocess.run(
        [sys.executable, str(script), FIT_ONLY], cwd=ROOT, env=environment,
        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
    )
    (folder / "bench.log").write_text(result.stdout)
    if result.returncode != 0:
        tail = "\n".join(result.stdout.splitlines()[-6:])
        raise FitError(f"{name} bench failed at {corner.name} (exit {result.returncode}):\n{tail}")
    return result.stdout


# Detector and pump
@dataclass
class PumpFit:
    null_lag_s: float
    slope_null_a: float
    slope_minus60_a: float
    slope_plus60_a: float
    icp_a: float = float("nan")
    notes: list = field(default_factory=list)


def held_points(text, level="mid"):
    """Lag (s) and charge a cycle (C) of every held run the pump bench printed at one level."""
    points = []
    for line in text.splitlines():
        found = HELD_LINE.match(line)
        if found and found.group(1) == level:
            points.append((float(found.group(3)) * 1e-12, float(found.group(4)) * 1e-15))
    return points


def slope_near_null(points, null, span=20e-12):
    """Least-squares slope (A) of charge against lag over the held runs within span of the null."""
    near = [(lag, charge) for lag, charge in points if abs(lag - null) <= span]
    lags = {lag for lag, _ in near}
    if len(lags) < 2:
        raise FitError(f"{len(lags)} held runs within {span * 1e12:.0f} ps of the null, two needed")
    lag, charge = np.array(near).T
    return float(-np.polyfit(lag, charge, 1)[0])


def pump_fit(text):
    """Charge slopes and null of the detector and pump from the pump bench's output.

    Slopes are read as magnitudes. Where the bench prints no slope at the null, the slope is
    taken from its held runs near the null at vmid. Where it prints none at +-60 ps, the
    characteristic is taken as flat at the null's slope. Each fallback is noted.
    """
    figures = figures_of(text)
    notes = []
    if "phase_error_ps_mid" not in figures:
        raise FitError("pump bench printed no phase_error_ps_mid")
    null = figures["phase_error_ps_mid"] * 1e-12
    if not abs(null) < SLOPE_LAG:
        raise FitError(f"null at {null * 1e12:.1f} ps lies outside the +-60 ps of the slopes")

    if "slope_null_ua" in figures:
        slope_null = abs(figures["slope_null_ua"]) * 1e-6
    else:
        slope_null = slope_near_null(held_points(text), null)
        notes.append(f"slope at the null from the pump bench's held runs at vmid ({slope_null * 1e6:.1f} uA), "
                     "since it prints no slope_null_ua")
    if "slope_minus60_ua" in figures and "slope_plus60_ua" in figures:
        minus = abs(figures["slope_minus60_ua"]) * 1e-6
        plus = abs(figures["slope_plus60_ua"]) * 1e-6
    else:
        minus = plus = slope_null
        notes.append("slopes at -60 and +60 ps taken equal to the null's, since the pump bench prints neither")
    icp = abs(figures["icp_ua"]) * 1e-6 if "icp_ua" in figures else float("nan")
    if "icp_ua" not in figures:
        notes.append("no icp_ua from the pump bench")
    for name, value in (("null", slope_null), ("-60 ps", minus), ("+60 ps", plus)):
        if not 10e-6 < value < 5e-3:
            raise FitError(f"charge slope at {name} is {value * 1e6:.2f} uA")
    return PumpFit(null, slope_null, minus, plus, icp, notes)


# Oscillator
@dataclass
class OscillatorFit:
    points: dict
    lock_code: int
    lock_vctrl_v: float
    lock_gain_hz_per_v: float
    ctrl_cap_f: float


def oscillator_fit(text):
    """Per-code tuning points, the lock code's whole profile and the figures at lock."""
    figures = figures_of(text)
    for name in ("lock_code", "lock_vctrl_v", "lock_gain_mhz_per_v", "ctrl_cap_pf"):
        if name not in figures:
            raise FitError(f"oscillator bench printed no {name}")
    points = {}
    lock_profile = None
    for line in text.splitlines():
        line = line.strip()
        for pattern in (CODE_LINE, LOCK_LINE):
            found = pattern.match(line)
            if not found:
                continue
            if pattern is CODE_LINE and re.fullmatch(r"\d+ levels", found.group(2)):
                continue
            code = int(found.group(1), 2)
            pairs = [(float(v), float(f) * 1e9) for v, f in POINT.findall(found.group(2))]
            if len(pairs) < 2 or len(POINT.sub("", found.group(2)).split()) != 0:
                raise FitError(f"garbled tuning line: {line!r}")
            if pattern is LOCK_LINE:
                lock_profile = (code, pairs)
            else:
                points[code] = pairs
    missing = [code for code in range(CODES) if code not in points]
    if missing:
        raise FitError("oscillator bench printed no tuning line for codes " + ", ".join(f"{c:04b}" for c in missing))
    code = int(figures["lock_code"])
    if lock_profile is None or lock_profile[0] != code:
        raise FitError(f"oscillator bench printed no profile of lock code {code:04b}")
    points[code] = lock_profile[1]
    capacitance = figures["ctrl_cap_pf"] * 1e-12
    if not 0.02e-12 < capacitance < 2e-12:
        raise FitError(f"capacitance on vctrl read {capacitance * 1e12:.4f} pF")
    return OscillatorFit(points, code, figures["lock_vctrl_v"], -abs(figures["lock_gain_mhz_per_v"]) * 1e6, capacitance)


def tuning_curve(pairs, grid):
    """Frequency on the grid from sampled points, its slope linear between the samples' midpoints.

    The slope runs on linearly from the outer midpoints to the outer samples and is held beyond
    them, so through three points this is the parabola that holds them. The curve is anchored at
    the sample nearest the middle of the samples.
    """
    pairs = sorted(pairs)
    volts = np.array([v for v, _ in pairs])
    hertz = np.array([f for _, f in pairs])
    if volts.size < 2 or np.any(np.diff(volts) <= 0):
        raise FitError("tuning points need two distinct control voltages")
    nodes = 0.5 * (volts[1:] + volts[:-1])
    slope = np.diff(hertz) / np.diff(volts)
    if nodes.size >= 2:
        first = slope[0] + (slope[1] - slope[0]) * (volts[0] - nodes[0]) / (nodes[1] - nodes[0])
        last = slope[-1] + (slope[-1] - slope[-2]) * (volts[-1] - nodes[-1]) / (nodes[-1] - nodes[-2])
        nodes = np.concatenate(([volts[0]], nodes, [volts[-1]]))
        slope = np.concatenate(([first], slope, [last]))

    # Integrate the slope on a grid that holds every node, so the trapezoids are exact
    fine = np.union1d(np.linspace(grid[0], grid[-1], 20 * (grid.size - 1) + 1), nodes)
    gain = np.interp(fine, nodes, slope)
    curve = np.concatenate(([0.0], np.cumsum(0.5 * (gain[1:] + gain[:-1]) * np.diff(fine))))
    anchor = int(np.argmin(np.abs(volts - volts.mean())))
    curve += hertz[anchor] - np.interp(volts[anchor], fine, curve)
    return np.interp(grid, fine, curve)


def band_table(oscillator, vdd):
    grid = np.arange(0.0, vdd + GRID_STEP / 2, GRID_STEP)
    table = np.array([tuning_curve(oscillator.points[code], grid) for code in range(CODES)])
    return grid, table


# Filter and wiring
def spice_value(text):
    found = SPICE_VALUE.match(text.strip())
    if not found:
        raise FitError(f"not a SPICE value: {text!r}")
    return float(found.group(1)) * SCALE[found.group(2).lower() if found.group(2) else None]


def wiring_capacitance(path=PLL_LEVEL):
    """Estimated wiring on vctrl in the pll level (its cwvctrl line)."""
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == "cwvctrl":
            if len(words) != 4 or "vctrl" not in words[1:3]:
                raise FitError(f"unexpected wiring line: {line!r}")
            return spice_value(words[3])
    raise FitError(f"{path} has no cwvctrl")


def admittance_deck(corner):
    vdd = corner.vdd
    return "\n".join([
        f"Loop filter alone and with the pump at rest, admittance on vctrl, {corner.name} at {vdd} V",
        "",
        "* includes",
        f".include {corner.header}",
        f".include {corner.netlist}",
        "",
        "* filter alone, driven at vmid",
        f"vfilter nf 0 dc {vdd / 2} ac 1",
        "xfilter nf 0 loopfilter",
        "",
        "* filter with bias, detector and pump, no clocks, so both switches are off",
        f"vsup vdd 0 {vdd}",
        f"ven en 0 {vdd}",
        "vpreset preset 0 0",
        "vref ref 0 0",
        "vfb fb 0 0",
        "xbias vdd 0 en ib_cp ib_vco vmid bias",
        "xvcomirror ib_vco ib_vco vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=20 nf=2",
        "xpfd vdd 0 ref fb en up upb dn dnb pfd",
        "xcp vdd 0 up upb dn dnb ib_cp preset vmid np chargepump",
        f"vpump np 0 dc {vdd / 2} ac 1",
        "xloaded np 0 loopfilter",
        "",
        "* control",
        ".control",
        "set num_threads=1",
        "ac dec 20 1k 300meg",
        "let yfr = real(-i(vfilter))",
        "let yfi = imag(-i(vfilter))",
        "let ypr = real(-i(vpump))",
        "let ypi = imag(-i(vpump))",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=10",
        "wrdata admittance.txt yfr yfi ypr ypi",
        "quit",
        ".endc",
        ".end",
        "",
    ])


def read_columns(path, names):
    """Columns of a single-scale wrdata file whose header must be exactly `names`."""
    lines = [line for line in Path(path).read_text().splitlines() if line.strip()]
    if not lines or lines[0].split() != names:
        raise FitError(f"{path}: header is not {' '.join(names)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise FitError(f"{path}: line {number} holds a non-number") from None
        if len(row) != len(names) or not all(math.isfinite(value) for value in row):
            raise FitError(f"{path}: line {number} is garbled")
        rows.append(row)
    if len(rows) < 10:
        raise FitError(f"{path}: {len(rows)} rows")
    data = np.array(rows)
    return {name: data[:, k] for k, name in enumerate(names)}


def fit_filter(frequency, admittance):
    """R, C1 and C2 of C2 parallel to R and C1 in series, by least squares on the admittance."""
    omega = 2 * math.pi * np.asarray(frequency, dtype=float)
    measured = np.asarray(admittance, dtype=complex)

    def model(values):
        r, c1, c2 = np.exp(values)
        return 1j * omega * c2 + 1j * omega * c1 / (1 + 1j * omega * r * c1)

    # Start from the low-frequency total and the peak of the conductance
    total = measured[0].imag / omega[0]
    r = 1 / np.max(measured.real)
    values = np.log([r, 0.95 * total, 0.05 * total])
    for _ in range(60):
        base = model(values)
        error = (base - measured) / np.abs(measured)
        jacobian = []
        for k in range(3):
            shifted = values.copy()
            shifted[k] += 1e-6
            jacobian.append((model(shifted) - base) / np.abs(measured) / 1e-6)
        jacobian = np.array(jacobian).T
        stacked = np.vstack([jacobian.real, jacobian.imag])
        residual = np.concatenate([error.real, error.imag])
        step = np.linalg.lstsq(stacked, -residual, rcond=None)[0]
        values += step
        if np.max(np.abs(step)) < 1e-10:
            break
    worst = float(np.max(np.abs(model(values) - measured) / np.abs(measured)))
    r, c1, c2 = np.exp(values)
    return float(r), float(c1), float(c2), worst


@dataclass
class FilterFit:
    r_ohm: float
    c1_f: float
    c2_mim_f: float
    pump_f: float
    worst_error: float


def filter_fit(corner, folder):
    """Fit R, C1 and the MIM part of C2, and read the pump's own capacitance on vctrl."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    run_ngspice(admittance_deck(corner), folder, "admittance")
    names = ["frequency", "yfr", "yfi", "ypr", "ypi"]
    table = read_columns(folder / "admittance.txt", names)
    frequency = table["frequency"]
    filter_alone = table["yfr"] + 1j * table["yfi"]
    loaded = table["ypr"] + 1j * table["ypi"]
    r, c1, c2, worst = fit_filter(frequency, filter_alone)
    if worst > 0.03:
        raise FitError(f"loop filter does not fit R, C1 and C2: worst admittance error {worst:.1%}")

    # Pump capacitance between 100 kHz and 10 MHz, where the filter is best known
    band = (frequency >= 1e5) & (frequency <= 1e7)
    pump = (loaded - filter_alone)[band]
    capacitance = float(np.mean(pump.imag / (2 * math.pi * frequency[band])))
    if not -0.01e-12 < capacitance < 0.5e-12:
        raise FitError(f"pump capacitance on vctrl read {capacitance * 1e12:.4f} pF")
    return FilterFit(r, c1, c2, max(capacitance, 0.0), worst)


# Detector reset pulse
def reset_deck(corner, edge=50e-12, period=8e-9):
    vdd = corner.vdd
    clock = f"pulse(0 {vdd} 2.0013n {edge:.3e} {edge:.3e} {period / 2 - edge:.6e} {period:.6e})"
    return "\n".join([
        f"Detector reset pulse with both clocks in phase, {corner.name} at {vdd} V",
        "",
        "* includes",
        f".include {corner.header}",
        f".include {corner.netlist}",
        "",
        "* options",
        ".options method=trap",
        "",
        "* supplies",
        f"vsup vdd 0 {vdd}",
        f"ven en 0 {vdd}",
        "vpreset preset 0 0",
        "",
        "* clocks in phase through 1 kOhm with 50 ps edges",
        f"vreference reference_source 0 {clock}",
        f"vfeedback feedback_source 0 {clock}",
        "rreference reference_source fb 1k",
        "rfeedback feedback_source ref 1k",
        "",
        "* device under test, with the pump and filter as its load",
        "xbias vdd 0 en ib_cp ib_vco vmid bias",
        "xvcomirror ib_vco ib_vco vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=20 nf=2",
        "xpfd vdd 0 ref fb en up upb dn dnb pfd",
        "xcp vdd 0 up upb dn dnb ib_cp preset vmid vctrl chargepump",
        "xlf vctrl 0 loopfilter",
        "",
        "* 0.25 pF standing in for the varactors, and the pll level's wiring estimates",
        "cvaractor vctrl 0 0.25p",
        "cwvctrl vctrl 0 10f",
        "cwup up 0 3f",
        "cwupb upb 0 3f",
        "cwdn dn 0 3f",
        "cwdnb dnb 0 3f",
        "cwfb fb 0 5f",
        "cwref ref 0 5f",
        f".ic v(vctrl)={vdd / 2} v(xlf.zero)={vdd / 2}",
        "",
        "* control",
        ".control",
        "set num_threads=1",
        "save v(upb) v(dn)",
        "tran 5p 26.1n",
        "",
        "* measures: the source drives out while upb is low, the sink while dn is high",
        f"meas tran upb_fall when v(upb)={vdd / 2} fall=3",
        f"meas tran upb_rise when v(upb)={vdd / 2} rise=3",
        f"meas tran dn_rise when v(dn)={vdd / 2} rise=3",
        f"meas tran dn_fall when v(dn)={vdd / 2} fall=3",
        "let reset_up = upb_rise - upb_fall",
        "let reset_dn = dn_fall - dn_rise",
        "print reset_up reset_dn",
        "quit",
        ".endc",
        ".end",
        "",
    ])


def reset_pulse(corner, folder):
    """Mean time that the source and the sink drive out with both detector inputs in phase."""
    output = run_ngspice(reset_deck(corner), Path(folder), "reset")
    widths = []
    for name in ("reset_up", "reset_dn"):
        found = re.search(rf"^{name}\s*=\s*(\S+)", output, re.M)
        if not found:
            raise FitError(f"reset deck printed no {name}")
        widths.append(float(found.group(1)))
    if not all(20e-12 < width < 1e-9 for width in widths):
        raise FitError(f"reset pulses of {widths[0] * 1e12:.1f} and {widths[1] * 1e12:.1f} ps")
    return sum(widths) / 2


# Pump currents against the output voltage
def pump_current_deck(corner):
    vdd = corner.vdd
    return "\n".join([
        f"Pump source and sink current against the output voltage, {corner.name} at {vdd} V",
        "",
        "* includes",
        f".include {corner.header}",
        f".include {corner.netlist}",
        "",
        "* supplies",
        f"vsup vdd 0 {vdd}",
        f"ven en 0 {vdd}",
        "vpreset preset 0 0",
        "",
        "* detector outputs through 1 kOhm, both switches off to begin with",
        *[line for name, level in (("up", 0), ("upb", vdd), ("dn", 0), ("dnb", vdd))
          for line in (f"v{name} {name}_drive 0 {level}", f"r{name} {name}_drive {name} 1k")],
        "",
        "* device under test with its bias",
        "xbias vdd 0 en ib_cp ib_vco vmid bias",
        "xvcomirror ib_vco ib_vco vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=20 nf=2",
        "xcp vdd 0 up upb dn dnb ib_cp preset vmid out chargepump",
        f"vout out 0 {vdd / 2}",
        "",
        "* control: both off, source on, sink on",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=10",
        # At tt 1056 of the 1083 points fail direct Newton and are found by gmin stepping, so noopiter
        # skips the second direct attempt of up to 100 iterations at each
        "option noopiter",
        "save i(vout)",
        f"dc vout 0 {vdd} {GRID_STEP}",
        "wrdata pump_off.txt i(vout)",
        f"alter vup dc={vdd}",
        "alter vupb dc=0",
        f"dc vout 0 {vdd} {GRID_STEP}",
        "wrdata pump_source.txt i(vout)",
        "alter vup dc=0",
        f"alter vupb dc={vdd}",
        f"alter vdn dc={vdd}",
        "alter vdnb dc=0",
        f"dc vout 0 {vdd} {GRID_STEP}",
        "wrdata pump_sink.txt i(vout)",
        "quit",
        ".endc",
        ".end",
        "",
    ])


def read_sweep(path):
    """Output voltage and the current that ngspice's source takes at each point of a DC sweep."""
    lines = [line for line in Path(path).read_text().splitlines() if line.strip()] if Path(path).is_file() else []
    if not lines or len(lines[0].split()) != 2 or lines[0].split()[1] != "i(vout)":
        raise FitError(f"{path}: missing, or its header is not a sweep of i(vout)")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            raise FitError(f"{path}: line {number} holds a non-number") from None
        if len(row) != 2 or not all(math.isfinite(value) for value in row):
            raise FitError(f"{path}: line {number} is garbled")
        rows.append(row)
    if len(rows) < 10:
        raise FitError(f"{path}: {len(rows)} sweep points")
    volts, current = np.array(rows).T
    if np.any(np.diff(volts) <= 0):
        raise FitError(f"{path}: the sweep does not rise")
    return volts, current


@dataclass
class PumpCurrents:
    volts: np.ndarray
    source_a: np.ndarray
    sink_a: np.ndarray

    def shares(self, grid, vmid):
        """Source and sink currents on the grid as shares of their values at vmid."""
        source = np.interp(grid, self.volts, self.source_a) / np.interp(vmid, self.volts, self.source_a)
        sink = np.interp(grid, self.volts, self.sink_a) / np.interp(vmid, self.volts, self.sink_a)
        return np.clip(source, 0.0, None), np.clip(sink, 0.0, None)

    def compliance(self, vmid, share=0.9):
        """Output voltages below and above vmid at which the sink and the source fall to a share of their current."""
        source, sink = self.shares(self.volts, vmid)
        above = self.volts > vmid
        below = self.volts < vmid
        high = self.volts[above][source[above] < share]
        low = self.volts[below][sink[below] < share]
        return (float(low.max()) if low.size else float(self.volts[0]),
                float(high.min()) if high.size else float(self.volts[-1]))


def pump_currents_from(off, source, sink, vmid):
    """Source and sink currents (both positive) from the three sweeps, each net of the pump at rest.

    Current that the pump drives into out flows on through vout, which ngspice reads as positive.
    """
    volts = off[0]
    for name, sweep in (("source", source), ("sink", sink)):
        if sweep[0].shape != volts.shape or np.max(np.abs(sweep[0] - volts)) > 1e-9:
            raise FitError(f"{name} sweep has other voltage points than the pump at rest")
    source_a = source[1] - off[1]
    sink_a = -(sink[1] - off[1])
    currents = PumpCurrents(volts, source_a, sink_a)
    for name, values in (("source", source_a), ("sink", sink_a)):
        at_vmid = float(np.interp(vmid, volts, values))
        if not 10e-6 < at_vmid < 5e-3:
            raise FitError(f"pump {name} current at vmid reads {at_vmid * 1e6:.2f} uA")
    return currents


def pump_currents(corner, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    run_ngspice(pump_current_deck(corner), folder, "pump_current")
    sweeps = [read_sweep(folder / f"pump_{name}.txt") for name in ("off", "source", "sink")]
    return pump_currents_from(*sweeps, corner.vdd / 2)


# Preset settling
def preset_deck(corner, start_v, varactor_f, wiring_f):
    vdd = corner.vdd
    return "\n".join([
        f"Loop filter pulled to vmid by the pump's preset from {start_v} V, {corner.name} at {vdd} V",
        "",
        "* includes",
        f".include {corner.header}",
        f".include {corner.netlist}",
        "",
        "* supplies, bias running, detector outputs off through 1 kOhm",
        f"vsup vdd 0 {vdd}",
        f"ven en 0 {vdd}",
        f"vpreset preset_drive 0 {vdd}",
        "rpreset preset_drive preset 1k",
        *[line for name, level in (("up", 0), ("upb", vdd), ("dn", 0), ("dnb", vdd))
          for line in (f"v{name} {name}_drive 0 {level}", f"r{name} {name}_drive {name} 1k")],
        "",
        "* device under test: bias, pump in preset, filter",
        "xbias vdd 0 en ib_cp ib_vco vmid bias",
        "xvcomirror ib_vco ib_vco vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=20 nf=2",
        "xcp vdd 0 up upb dn dnb ib_cp preset vmid vctrl chargepump",
        "xlf vctrl 0 loopfilter",
        "",
        "* the oscillator's varactors as measured while it runs, and the pll level's wiring",
        f"cvaractor vctrl 0 {varactor_f:.4e}",
        f"cwvctrl vctrl 0 {wiring_f:.4e}",
        "cwvmid vmid 0 10f",
        f".ic v(vctrl)={start_v} v(xlf.zero)={start_v}",
        "",
        "* options",
        ".options method=trap",
        "",
        "* control",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=10",
        "save v(vctrl) v(xlf.zero) v(vmid)",
        f"tran {PRESET_STEP:.3e} {PRESET_RUN:.4e} 0 {PRESET_STEP:.3e}",
        "wrdata preset.txt v(vctrl) v(xlf.zero) v(vmid)",
        "quit",
        ".endc",
        ".end",
        "",
    ])


def exponential_fit(time, values, final):
    """Time constant of one exponential from values[0] to final, by least squares, and its rms error.

    The error is a share of the step. The search runs over a decade either side of the time
    at which the trace has covered 1 - 1/e of its step.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if not (np.isfinite(values).all() and abs(values[0] - final) >= 1e-6):
        raise FitError("preset trace has no step to fit")
    share = (values - final) / (values[0] - final)
    crossing = np.flatnonzero(share < math.exp(-1))
    if crossing.size == 0:
        raise FitError("preset trace never covers 1 - 1/e of its step")
    guess = time[crossing[0]] - time[0]
    if guess <= 0:
        raise FitError("preset trace jumps by more than 1 - 1/e at its first point")

    def error(tau):
        return float(np.sqrt(np.mean((share - np.exp(-(time - time[0]) / tau)) ** 2)))

    low, high = math.log(guess / 10), math.log(guess * 10)
    for _ in range(100):
        first, second = low + (high - low) * 0.382, low + (high - low) * 0.618
        if error(math.exp(first)) < error(math.exp(second)):
            high = second
        else:
            low = first
    tau = math.exp((low + high) / 2)
    return tau, error(tau)


@dataclass
class PresetFit:
    tau_s: float
    vmid_v: float
    error: float


def preset_fit(corner, folder, start_v, varactor_f, wiring_f):
    """Preset time constant of the loop filter towards vmid, and the vmid that the bias cell gives.

    The time constant is fitted to C1's node (zero), which settles last. vctrl first moves
    quickly through the preset gate and then follows C1 through R, so a fit to vctrl would give
    the fast part alone wherever the preset gate and the vmid source are strong.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    run_ngspice(preset_deck(corner, start_v, varactor_f, wiring_f), folder, "preset")
    wave = read_wrdata(folder / "preset.txt")
    time, vctrl, zero, vmid = wave["time"], wave["v(vctrl)"], wave["v(xlf.zero)"], wave["v(vmid)"]
    tail = time > time[-1] - PRESET_TAIL
    for name, values in (("vctrl", vctrl), ("C1", zero)):
        if abs(values[tail][-1] - values[tail][0]) > 1e-3:
            raise FitError(f"{name} still moves by {abs(values[tail][-1] - values[tail][0]) * 1e3:.2f} mV "
                           f"in the last {PRESET_TAIL * 1e6:g} us of the preset run")
    tau, worst = exponential_fit(time, zero, float(np.mean(zero[tail])))
    return PresetFit(tau, float(np.mean(vmid[tail])), worst)


# Start-up from en
def start_circuit(corner, supply):
    logic = []
    for name, high in [(f"band{bit}", START_CODE >> bit & 1) for bit in range(4)] + [("preset", 1)]:
        logic += [f"v{name} {name}_drive 0 {supply if high else 0}", f"r{name} {name}_drive {name} 1k"]
    for name, level in (("up", 0), ("upb", supply), ("dn", 0), ("dnb", supply)):
        logic += [f"v{name} {name}_drive 0 {level}", f"r{name} {name}_drive {name} 1k"]
    return [
        "* includes",
        f".include {corner.header}",
        f".include {corner.netlist}",
        f".include {COIL}",
        "",
        "* supply",
        f"vdd vdd 0 {supply}",
        "",
        "* logic through 1 kOhm: code 1111, preset held, pump switches off",
        *logic,
        "",
        "* pll top level without the detector and dividers, an ammeter between bias and oscillator",
        *top_level(SPICE_LEVELS[1].read_text(), "pll", PLL_PORTS, START_LEFT_OUT, START_DRIVEN, ("xvco", "ib_vco")),
        "",
        "* divider clock inputs, as the oscillator bench loads the buffers",
        "cdivfb ckfb 0 10f",
        "cdivout ckout 0 30f",
        "cdivoutb ckoutb 0 30f",
    ]


def start_noise_deck(corner, options):
    vdd = corner.vdd
    return "\n".join([
        f"Tank noise at the enabled operating point, code 1111, {corner.name} at {vdd} V",
        "",
        *start_circuit(corner, vdd),
        f"ven en_drive 0 {vdd}",
        "ren en_drive en 1k",
        "",
        "* noise input across the tank",
        "iinput tp tn dc 0 ac 1",
        "",
        "* options",
        f".nodeset v(tp)={vdd * 0.42:.3f} v(tn)={vdd * 0.42:.3f} v(ct)={vdd * 0.42:.3f} v(vctrl)={vdd / 2:.3f}",
        f".options sparse {options}",
        "",
        ".control",
        "set num_threads=1",
        f"noise v(tp,tn) iinput lin 61 {START_NOISE_BAND[0]:.4e} {START_NOISE_BAND[1]:.4e}",
        "setplot noise1",
        "let peak = vecmax(onoise_spectrum)",
        "let weight = onoise_spectrum ge peak",
        "let density = mean(inoise_spectrum * weight) / mean(weight)",
        "print density",
        "quit",
        ".endc",
        ".end",
        "",
    ])


def start_deck(corner, density, options, run=START_RUNS[0]):
    vdd = corner.vdd
    hertz, amplitude, phase = noise_tones(density, *START_NOISE_BAND, START_NOISE_TONES, START_NOISE_SEED)
    tones = [f"inoise{k} tp tn sin(0 {a:.4e} {f:.6e} 0 0 {p:.3f})"
             for k, (f, a, p) in enumerate(zip(hertz, amplitude, phase))]
    vectors = "v(en) v(tp) v(tn) i(vsense) " + " ".join(f"v({name})" for name in START_CLOCKS)
    return "\n".join([
        f"Start of bias, oscillator and clock buffers from en, code 1111 with preset, {corner.name} at {vdd} V",
        "",
        *start_circuit(corner, vdd),
        "",
        "* enable from the logic",
        f"ven en_drive 0 pwl(0 0 {START_EN_AT:.4e} 0 {START_EN_AT + START_EN_EDGE:.4e} {vdd})",
        "ren en_drive en 1k",
        "",
        f"* tank noise, {density * 1e12:.2f} pA/sqrt(Hz), {START_NOISE_TONES} tones, seed {START_NOISE_SEED}",
        *tones,
        "",
        "* options",
        f".nodeset v(tp)={vdd * 0.42:.3f} v(tn)={vdd * 0.42:.3f} v(ct)={vdd * 0.42:.3f} v(vctrl)={vdd / 2:.3f}",
        f".options method=trap {options}",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        f"save {vectors}",
        f"tran {START_STEP:.3e} {START_EN_AT + run:.5e} 0 {START_STEP:.3e}",
        f"wrdata start.txt {vectors}",
        "quit",
        ".endc",
        ".end",
        "",
    ])


def run_with_options(corner, folder, name, build):
    """Run a deck, with the next operating point strategy where the varactor model overflows."""
    for options in START_OPTIONS:
        try:
            return run_ngspice(build(options), folder, name)
        except BenchError as error:
            if "out of range for cosh" not in str(error) or options == START_OPTIONS[-1]:
                raise
            print(f"{name}: varactor model overflowed with options '{options}', repeated with the next", flush=True)


def start_times(time, enable_v, bias_a, tank_v, clocks, vdd):
    """Times from en to a settled bias current, a settled tank swing and full-swing clocks."""
    enable = first_rise(time, enable_v, vdd / 2)
    bias = windows(time, bias_a, enable, START_WINDOW)
    swing = windows(time, tank_v, enable, START_WINDOW)
    if swing.swings[-1] < START_LEAST_SWING:
        raise FitError(f"the oscillator did not start: {swing.swings[-1]:.3g} V differential peak at the end")
    final_bias = tail_value(bias.ends, bias.means, START_TAIL, START_DRIFT * START_BIAS_BAND)
    final_swing = tail_value(swing.ends, swing.swings, START_TAIL, START_DRIFT * START_SWING_BAND)
    settled = {
        "bias": settling_time(bias.starts, bias.ends, bias.means, final_bias, START_BIAS_BAND, START_HOLD),
        "swing": settling_time(swing.starts, swing.ends, swing.swings, final_swing, START_SWING_BAND, START_HOLD),
    }
    runs = {}
    for name, values in clocks.items():
        try:
            runs[name] = full_swing_start(time, values, vdd, START_RAIL_SHARE)
        except ValueError as error:
            raise FitError(f"{name} does not run at full swing: {error}") from None
    settled["clocks"] = latest(runs)[1]
    return {name: value - enable for name, value in settled.items()}


def startup_time(corner, folder, runs=START_RUNS, log=print):
    """Time from en to full swing with the bank fully on, and its parts.

    A start that has not settled by the end of the run is run again for the next of the run
    lengths, and only the last run's failure stops the fit.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    output = run_with_options(corner, folder, "start_noise", lambda options: start_noise_deck(corner, options))
    density = printed_number(output, "density")
    for run in runs:
        run_with_options(corner, folder, "start", lambda options: start_deck(corner, density, options, run))
        wave = read_wrdata(folder / "start.txt")
        try:
            times = start_times(wave["time"], wave["v(en)"], wave["i(vsense)"], wave["v(tp)"] - wave["v(tn)"],
                                {name: wave[f"v({name})"] for name in START_CLOCKS}, corner.vdd)
        except (FitError, ValueError) as error:
            if run == runs[-1]:
                raise FitError(f"start-up not settled {run * 1e9:.0f} ns after en: {error}") from None
            log(f"  start-up not settled {run * 1e9:.0f} ns after en ({error}), run again for longer", flush=True)
            continue
        return times, density, run


# Whole fit
@dataclass
class Fit:
    parameters: ModelParameters
    pump: PumpFit
    oscillator: OscillatorFit
    filter: FilterFit
    wiring_f: float
    notes: list
    currents: PumpCurrents = None
    preset: PresetFit = None
    start: dict = None
    noise_density: float = float("nan")
    cpu: dict = field(default_factory=dict)


def table_span(oscillator):
    """Control voltages between which every code's tuning curve rests on the oscillator bench's points."""
    low = max(min(v for v, _ in pairs) for pairs in oscillator.points.values())
    high = min(max(v for v, _ in pairs) for pairs in oscillator.points.values())
    return low, high


def assemble(corner, pump, oscillator, filter_part, wiring, reset, currents=None, preset=None, startup=0.0,
             header=""):
    """Model parameters from the block fits. Without pump currents the pump is taken as flat, and
    without a preset fit vmid is taken as half the supply with the preset's time constant R C1."""
    grid, table = band_table(oscillator, corner.vdd)
    c2 = filter_part.c2_mim_f + oscillator.ctrl_cap_f + wiring + filter_part.pump_f
    low, high = table_span(oscillator)
    if currents is not None:
        source, sink = currents.shares(grid, corner.vdd / 2)
    else:
        source = sink = np.ones(grid.size)
    parameters = ModelParameters(
        corner=corner.name,
        vdd=corner.vdd,
        vmid=preset.vmid_v if preset else corner.vdd / 2,
        compliance_low_v=CONTROL_LOW,
        compliance_high_v=corner.vdd - CONTROL_HEADROOM,
        null_lag_s=pump.null_lag_s,
        slope_null_a=pump.slope_null_a,
        slope_minus60_a=pump.slope_minus60_a,
        slope_plus60_a=pump.slope_plus60_a,
        reset_s=reset,
        r_ohm=filter_part.r_ohm,
        c1_f=filter_part.c1_f,
        c2_f=c2,
        preset_s=preset.tau_s if preset else filter_part.r_ohm * filter_part.c1_f,
        grid_start_v=float(grid[0]),
        grid_step_v=GRID_STEP,
        band_hz=table,
        lock_code=oscillator.lock_code,
        startup_s=startup,
        table_low_v=low,
        table_high_v=high,
        source_share=source,
        sink_share=sink,
        header=header,
    )
    return parameters


def fit_model(corner, folder, log=print, start=True, header=""):
    """Measure every block at this corner and fit the model's parameters.

    With start unset, the start-up run is left out and the model's oscillator runs from en at once.
    """
    folder = Path(folder)
    notes = []
    cpu = CpuParts()
    log("detector and pump bench", flush=True)
    pump = pump_fit(run_sub_bench("pfdcp", corner, folder))
    notes += pump.notes
    cpu.close("pump bench")
    log("oscillator bench", flush=True)
    oscillator = oscillator_fit(run_sub_bench("vco", corner, folder))
    cpu.close("oscillator bench")
    log("pump currents against the output voltage", flush=True)
    currents = pump_currents(corner, folder / "filter")
    cpu.close("pump current sweep")
    log("loop filter and pump admittance", flush=True)
    filter_part = filter_fit(corner, folder / "filter")
    cpu.close("filter admittance")
    log("detector reset pulse", flush=True)
    reset = reset_pulse(corner, folder / "filter")
    cpu.close("detector reset pulse")
    wiring = wiring_capacitance()
    log("preset settling", flush=True)
    preset = preset_fit(corner, folder / "filter", CONTROL_LOW, oscillator.ctrl_cap_f, wiring)
    cpu.close("preset run")
    times, density = None, float("nan")
    if start:
        log("start-up from en with the bank fully on", flush=True)
        times, density, run = startup_time(corner, folder / "start", log=log)
        log(f"  start-up settled within a run of {run * 1e9:.0f} ns after en", flush=True)
        cpu.close("start-up runs")
    else:
        notes.append("start-up not run, so the model's oscillator runs from en at once")
    parameters = assemble(corner, pump, oscillator, filter_part, wiring, reset, currents, preset,
                          max(times.values()) if times else 0.0, header)
    return Fit(parameters, pump, oscillator, filter_part, wiring, notes, currents, preset, times, density, cpu.parts)


def move_to_point(parameters, code, vctrl, frequency, limit=20e6):
    """Shift one code's tuning curve so that it runs through (vctrl, frequency), and lock on it."""
    shift = frequency - parameters.frequency(code, vctrl)
    if abs(shift) > limit:
        raise FitError(f"tuning curve of code {code:04b} lies {shift / 1e6:.1f} MHz from the point given")
    parameters.band_hz[code] = parameters.band_hz[code] + shift
    parameters.lock_code = code
    return shift


def loop_parameters(corner, folder, code, vctrl, frequency, log=print):
    """Model parameters for the loop bench's comparison at its own locking point.

    The pump, filter and oscillator are measured here as for the model bench, and the code that
    the loop bench chose is moved onto its own point (vctrl, frequency). The shift is noted.
    """
    fit = fit_model(corner, folder, log, start=False)
    if code != fit.parameters.lock_code:
        fit.notes.append(f"loop bench chose code {code:04b}, the oscillator bench {fit.parameters.lock_code:04b}")
    shift = move_to_point(fit.parameters, code, vctrl, frequency)
    fit.notes.append(f"code {code:04b} moved by {shift / 1e6:+.3f} MHz to the loop bench's point")
    return fit, shift
