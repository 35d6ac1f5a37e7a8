"""Loop model parameters from block simulations"""

import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from sawyer.deck import BenchError, run_ngspice
from sawyer.loopmodel import CODES, ModelParameters, SLOPE_LAG

ROOT = Path(__file__).resolve().parent.parent
PLL_LEVEL = ROOT / "spice" / "pll.spice"

# Pump compliance, as the oscillator and pump benches take it
CONTROL_LOW = 0.35
CONTROL_HEADROOM = 0.41

# Band table grid of the model
GRID_STEP = 0.005

# Preset settling of vctrl towards vmid, set by the vmid divider in bias; not fitted yet
PRESET_TIME = 0.2e-6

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
    """Run benches/NAME.py in its own folder at this corner and return its output.

    Its output goes to a log and not to this bench's output, so its figures are not read as
    this bench's.
    """
    folder = Path(folder) / name
    folder.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ)
    environment["SIGNOFF_DIR"] = str(folder.resolve())
    script = ROOT / "benches" / f"{name}.py"
    if not script.is_file():
        raise FitError(f"{script} does not exist")
    result = subprocess.run(
        [sys.executable, str(script)], cwd=ROOT, env=environment,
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


# Whole fit
@dataclass
class Fit:
    parameters: ModelParameters
    pump: PumpFit
    oscillator: OscillatorFit
    filter: FilterFit
    wiring_f: float
    notes: list


def assemble(corner, pump, oscillator, filter_part, wiring, reset):
    grid, table = band_table(oscillator, corner.vdd)
    c2 = filter_part.c2_mim_f + oscillator.ctrl_cap_f + wiring + filter_part.pump_f
    parameters = ModelParameters(
        corner=corner.name,
        vdd=corner.vdd,
        vmid=corner.vdd / 2,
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
        preset_s=PRESET_TIME,
        grid_start_v=float(grid[0]),
        grid_step_v=GRID_STEP,
        band_hz=table,
        lock_code=oscillator.lock_code,
    )
    return parameters


def fit_model(corner, folder, log=print):
    """Measure every block at this corner and fit the model's parameters."""
    folder = Path(folder)
    log("detector and pump bench", flush=True)
    pump = pump_fit(run_sub_bench("pfdcp", corner, folder))
    log("oscillator bench", flush=True)
    oscillator = oscillator_fit(run_sub_bench("vco", corner, folder))
    log("loop filter and pump admittance", flush=True)
    filter_part = filter_fit(corner, folder / "filter")
    log("detector reset pulse", flush=True)
    reset = reset_pulse(corner, folder / "filter")
    wiring = wiring_capacitance()
    parameters = assemble(corner, pump, oscillator, filter_part, wiring, reset)
    return Fit(parameters, pump, oscillator, filter_part, wiring, list(pump.notes))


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
    fit = fit_model(corner, folder, log)
    if code != fit.parameters.lock_code:
        fit.notes.append(f"loop bench chose code {code:04b}, the oscillator bench {fit.parameters.lock_code:04b}")
    shift = move_to_point(fit.parameters, code, vctrl, frequency)
    fit.notes.append(f"code {code:04b} moved by {shift / 1e6:+.3f} MHz to the loop bench's point")
    return fit, shift
