"""Loop model: linear equations and the SystemVerilog model's runner"""

import math
import re
import shutil
import subprocess
from dataclasses import dataclass
from typing import Optional
from pathlib import Path

import numpy as np

from sawyer.deck import BenchError
from sawyer.loopmeas import edge_offsets_ps

ROOT = Path(__file__).resolve().parent.parent
MODEL_SOURCES = [ROOT / "model" / "pll_model.sv", ROOT / "model" / "pll_tb.sv"]

F_REF = 125e6
N_DIV = 32
F_TARGET = F_REF * N_DIV
CODES = 16

# The divider toggles f16 every eighth oscillator cycle and fb on every rising f16
TOGGLE_CYCLES = N_DIV // 4

# Start the divider 24 cycles back, so the first feedback edge comes about one reference period in
START_CYCLES = TOGGLE_CYCLES - N_DIV

# Detector slopes are taken at these lags on either side of the null
SLOPE_LAG = 60e-12


class ModelError(BenchError):
    pass


# Linear loop
@dataclass
class LoopParameters:
    """Small-signal loop at the locking point, in SI units.

    slope_a is the detector and pump's charge a cycle per second of lag at the null (C/s, so A).
    kvco_hz_per_v is the oscillator's gain with its sign; the detector's inputs are swapped for a
    negative gain, so only a negative gain closes a stable loop.
    """

    slope_a: float
    r_ohm: float
    c1_f: float
    c2_f: float
    kvco_hz_per_v: float
    n_div: int = N_DIV
    f_ref: float = F_REF
    sampling_lag: bool = True

    def __post_init__(self):
        for name in ("slope_a", "r_ohm", "c1_f", "f_ref"):
            value = getattr(self, name)
            if not (math.isfinite(value) and value > 0):
                raise ValueError(f"{name} must be positive, not {value!r}")
        if not (math.isfinite(self.c2_f) and self.c2_f >= 0):
            raise ValueError(f"c2_f must not be negative, not {self.c2_f!r}")
        if not (math.isfinite(self.kvco_hz_per_v) and self.kvco_hz_per_v < 0):
            raise ValueError(
                f"kvco_hz_per_v is {self.kvco_hz_per_v!r}: the swapped detector inputs need a negative gain"
            )
        if int(self.n_div) != self.n_div or self.n_div < 1:
            raise ValueError(f"n_div must be a whole number, not {self.n_div!r}")


def filter_impedance(p, omega):
    """Impedance of R in series with C1, all in parallel with C2."""
    s = 1j * np.asarray(omega, dtype=float)
    return 1 / (s * p.c2_f + 1 / (p.r_ohm + 1 / (s * p.c1_f)))


def open_loop_gain(p, f_hz):
    """Loop gain at f_hz, with the half-period lag of the sampling detector."""
    omega = 2 * math.pi * np.asarray(f_hz, dtype=float)
    if np.any(omega <= 0):
        raise ValueError("frequencies must be positive")
    s = 1j * omega

    # Detector p.slope_a/(2 pi) A/rad, oscillator 2 pi |K|/s rad/(V s), divider 1/N
    gain = p.slope_a * -p.kvco_hz_per_v * filter_impedance(p, omega) / (p.n_div * s)
    if p.sampling_lag:
        gain = gain * np.exp(-s / (2 * p.f_ref))
    return gain


def closed_loop_gain(p, f_hz):
    """Reference phase to output phase, divided by N so it is one at DC."""
    gain = open_loop_gain(p, f_hz)
    return gain / (1 + gain)


def _bisect_log(function, low, high, count=200):
    """Frequency where a function of one frequency turns from positive to negative."""
    if not (function(low) > 0 and function(high) < 0):
        raise ValueError(f"no crossing between {low:.4g} and {high:.4g} Hz")
    for _ in range(count):
        middle = math.sqrt(low * high)
        if function(middle) > 0:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def crossover_hz(p):
    return _bisect_log(lambda f: abs(open_loop_gain(p, f)) - 1, 1e3, p.f_ref / 2)


def phase_margin_deg(p):
    crossing = crossover_hz(p)
    return 180 + math.degrees(float(np.angle(open_loop_gain(p, crossing))))


def bandwidth_hz(p):
    """Lowest frequency at which the closed loop falls 3 dB below its DC gain."""
    limit = 1 / math.sqrt(2)
    grid = np.geomspace(1e3, p.f_ref / 2, 4000)
    magnitude = np.abs(closed_loop_gain(p, grid))
    below = np.flatnonzero(magnitude < limit)
    if below.size == 0 or below[0] == 0:
        raise ValueError("closed loop has no -3 dB point below half the reference frequency")
    k = below[0]
    return _bisect_log(lambda f: abs(closed_loop_gain(p, f)) - limit, grid[k - 1], grid[k])


def sampled_step_offsets_ps(p, step_ps, cycles):
    """Edge offsets of the linear loop, sampled once a reference cycle, for a reference step.

    The reference moves step_ps early from cycle 0 on. Each cycle the detector delivers its
    charge as an impulse at the reference edge, and the filter and oscillator move exactly
    between edges, so this is the loop's own sampled form, without the half-period approximation.
    """
    if int(cycles) != cycles or cycles < 2:
        raise ValueError(f"cycles must be a whole number of at least 2, not {cycles!r}")
    if p.c2_f <= 0:
        raise ValueError("the sampled loop needs C2, which takes each cycle's charge")
    period = 1 / p.f_ref
    f_out = p.n_div * p.f_ref
    c_total = p.c1_f + p.c2_f
    tau = p.r_ohm * p.c1_f * p.c2_f / c_total
    decay = math.exp(-period / tau)
    step = step_ps * 1e-12

    # State: charge on both capacitors, voltage across R, feedback edge deviation
    charge, across, feedback = 0.0, 0.0, 0.0
    offsets = []
    for _ in range(int(cycles)):
        lag = feedback - (-step)
        offsets.append(lag * 1e12)

        # Deliver the cycle's charge, then let the filter run one period
        pulse = -p.slope_a * lag
        charge += pulse
        across += pulse / p.c2_f
        area = (charge * period + p.c1_f * across * tau * (1 - decay)) / c_total
        across *= decay

        # Move the next feedback edge by the cycles gained over the period
        feedback -= p.kvco_hz_per_v / f_out * area
    return np.array(offsets)


def sampled_open_loop_gain(p, f_hz):
    """Loop gain of the sampled form at f_hz, from one reference edge's lag to the next edges.

    The state is the charge on both capacitors, the voltage across R and the feedback edge's
    deviation, stepped once a period as in sampled_step_offsets_ps.
    """
    if p.c2_f <= 0:
        raise ValueError("the sampled loop needs C2, which takes each cycle's charge")
    period = 1 / p.f_ref
    f_out = p.n_div * p.f_ref
    c_total = p.c1_f + p.c2_f
    tau = p.r_ohm * p.c1_f * p.c2_f / c_total
    decay = math.exp(-period / tau)
    spread = p.c1_f * tau * (1 - decay) / c_total
    move = -p.kvco_hz_per_v / f_out
    kick = -p.slope_a / p.c2_f
    state = np.array([
        [1.0, 0.0, 0.0],
        [0.0, decay, 0.0],
        [move * period / c_total, move * spread, 1.0],
    ])
    drive = np.array([-p.slope_a, decay * kick, move * (-p.slope_a * period / c_total + spread * kick)])
    gains = []
    for f in np.atleast_1d(np.asarray(f_hz, dtype=float)):
        if f <= 0:
            raise ValueError("frequencies must be positive")
        z = np.exp(2j * math.pi * f * period)
        gains.append(-np.linalg.solve(z * np.eye(3) - state, drive)[2])
    gains = np.array(gains)
    return gains if np.ndim(f_hz) else gains[0]


def sampled_phase_margin_deg(p):
    crossing = _bisect_log(lambda f: abs(sampled_open_loop_gain(p, f)) - 1, 1e3, p.f_ref / 2)
    return 180 + math.degrees(float(np.angle(sampled_open_loop_gain(p, crossing))))


# Step response and bandwidth from edge offsets
def step_response(offsets_ps, baseline_ps, step_ps):
    """Output phase as a share of a reference step, from offsets that start at the step."""
    offsets = np.asarray(offsets_ps, dtype=float)
    if offsets.ndim != 1 or offsets.size < 2 or not np.all(np.isfinite(offsets)):
        raise ValueError("offsets must be a finite 1-D array of two cycles at least")
    if not (math.isfinite(step_ps) and step_ps != 0):
        raise ValueError("step must be finite and not zero")
    return (baseline_ps + step_ps - offsets) / step_ps


def sampled_bandwidth_hz(response, period, settled=2e-3):
    """-3 dB bandwidth of a sampled step response, one sample a reference period.

    The differences of the step response are the impulse response, whose transform is the
    closed loop's response. The last tenth of the run must have settled within `settled`.
    """
    response = np.asarray(response, dtype=float)
    if response.ndim != 1 or response.size < 20 or not np.all(np.isfinite(response)):
        raise ValueError("step response must be a finite 1-D array of 20 samples at least")
    if not (math.isfinite(period) and period > 0):
        raise ValueError("period must be positive")
    tail = response[-max(2, response.size // 10):]
    if np.max(np.abs(tail - 1)) > settled:
        raise ValueError(
            f"step response has not settled: last tenth lies {np.max(np.abs(tail - 1)):.2e} from one"
        )
    impulse = np.diff(np.concatenate(([0.0], response)))
    index = np.arange(impulse.size)

    def magnitude(f):
        return abs(np.sum(impulse * np.exp(-2j * math.pi * f * period * index)))

    dc = magnitude(0.0)
    limit = dc / math.sqrt(2)
    grid = np.geomspace(1e-5 / period, 0.5 / period, 3000)
    values = np.array([magnitude(f) for f in grid])
    below = np.flatnonzero(values < limit)
    if below.size == 0 or below[0] == 0:
        raise ValueError("sampled response has no -3 dB point below half the sampling rate")
    k = below[0]
    return _bisect_log(lambda f: magnitude(f) - limit, grid[k - 1], grid[k], count=80)


def step_error_pct(transistor_offsets_ps, model_offsets_ps, step_ps):
    """RMS difference of two edge-offset records, cycle by cycle, as a percentage of the step."""
    first = np.asarray(transistor_offsets_ps, dtype=float)
    second = np.asarray(model_offsets_ps, dtype=float)
    for name, values in (("transistor", first), ("model", second)):
        if values.ndim != 1 or values.size < 2:
            raise ValueError(f"{name} offsets must be a 1-D array of two cycles at least")
        if not np.all(np.isfinite(values)):
            raise ValueError(f"{name} offsets hold a non-finite value")
    if first.size != second.size:
        raise ValueError(f"{first.size} transistor cycles against {second.size} model cycles")
    if not (math.isfinite(step_ps) and step_ps != 0):
        raise ValueError("step must be finite and not zero")
    return float(np.sqrt(np.mean((first - second) ** 2)) / abs(step_ps) * 100)


# Model parameters
@dataclass
class ModelParameters:
    """Everything the SystemVerilog model reads, in SI units.

    The detector and pump deliver a charge a cycle whose slope against the lag (feedback edge
    minus reference edge) runs linearly through slope_minus60_a at -60 ps, slope_null_a at the
    null lag and slope_plus60_a at +60 ps, and stays flat outside. The source and sink currents
    are the two outer slopes, at vmid, and source_share and sink_share scale them on the band
    table's grid of vctrl. band_hz holds each code's frequency on that grid, fitted between
    table_low_v and table_high_v. startup_s is the time from en to a running oscillator, and
    header the comment line that opens the parameter file.
    """

    corner: str
    vdd: float
    vmid: float
    compliance_low_v: float
    compliance_high_v: float
    null_lag_s: float
    slope_null_a: float
    slope_minus60_a: float
    slope_plus60_a: float
    reset_s: float
    r_ohm: float
    c1_f: float
    c2_f: float
    preset_s: float
    grid_start_v: float
    grid_step_v: float
    band_hz: np.ndarray
    lock_code: int
    startup_s: float = 0.0
    table_low_v: Optional[float] = None
    table_high_v: Optional[float] = None
    source_share: Optional[np.ndarray] = None
    sink_share: Optional[np.ndarray] = None
    header: str = ""

    def __post_init__(self):
        self.band_hz = np.asarray(self.band_hz, dtype=float)
        if self.band_hz.ndim != 2 or self.band_hz.shape[0] != CODES or self.band_hz.shape[1] < 2:
            raise ValueError(f"band table must hold {CODES} codes of two points at least")
        if not np.all(np.isfinite(self.band_hz)) or np.any(self.band_hz <= 0):
            raise ValueError("band table holds a frequency that is not positive and finite")

        # Without a fit, the table is taken as fitted over the compliance and the pump as flat
        if self.table_low_v is None:
            self.table_low_v = self.compliance_low_v
        if self.table_high_v is None:
            self.table_high_v = self.compliance_high_v
        points = self.band_hz.shape[1]
        for name in ("source_share", "sink_share"):
            value = getattr(self, name)
            value = np.ones(points) if value is None else np.asarray(value, dtype=float)
            if value.shape != (points,) or not np.all(np.isfinite(value)) or np.any(value < 0):
                raise ValueError(f"{name} must hold one share of at least 0 for each of the {points} grid points")
            setattr(self, name, value)
        if "\n" in self.header:
            raise ValueError("header must be one line")
        numbers = [self.vdd, self.vmid, self.compliance_low_v, self.compliance_high_v, self.null_lag_s,
                   self.slope_null_a, self.slope_minus60_a, self.slope_plus60_a, self.reset_s, self.r_ohm,
                   self.c1_f, self.c2_f, self.preset_s, self.grid_start_v, self.grid_step_v, self.startup_s,
                   self.table_low_v, self.table_high_v]
        if not all(math.isfinite(value) for value in numbers):
            raise ValueError("a model parameter is not finite")
        if int(self.lock_code) != self.lock_code or not 0 <= self.lock_code < CODES:
            raise ValueError(f"lock code {self.lock_code!r} is not a 4-bit code")
        if self.grid_step_v <= 0:
            raise ValueError("grid step must be positive")

    def grid(self):
        return self.grid_start_v + self.grid_step_v * np.arange(self.band_hz.shape[1])

    def frequency(self, code, volts):
        """Oscillator frequency as the model interpolates it."""
        return float(np.interp(volts, self.grid(), self.band_hz[code]))

    def gain(self, code, volts):
        """Slope of the grid segment that holds volts, in Hz/V with its sign."""
        k = int(math.floor((volts - self.grid_start_v) / self.grid_step_v))
        if not 0 <= k < self.band_hz.shape[1] - 1:
            raise ValueError(f"{volts} V lies outside the band table")
        return float((self.band_hz[code][k + 1] - self.band_hz[code][k]) / self.grid_step_v)

    def vctrl_for(self, code, hertz, near=None):
        """Control voltage at which the code's table gives hertz, nearest `near` if it crosses twice."""
        volts, table = self.grid(), self.band_hz[code] - hertz
        found = []
        for k in range(volts.size - 1):
            a, b = table[k], table[k + 1]
            if a == 0:
                found.append(volts[k])
            elif a * b < 0:
                found.append(volts[k] + self.grid_step_v * a / (a - b))
        if not found:
            raise ValueError(f"code {code:04b} never reaches {hertz / 1e9:.4f} GHz")
        near = self.vmid if near is None else near
        return float(min(found, key=lambda v: abs(v - near)))

    def lock_vctrl(self):
        return self.vctrl_for(self.lock_code, F_TARGET)

    def pump_share(self, volts):
        """Mean of the source and sink shares at volts, which scales the detector's slope there."""
        grid = self.grid()
        return float((np.interp(volts, grid, self.source_share) + np.interp(volts, grid, self.sink_share)) / 2)

    def linear(self):
        """Small-signal loop at the locking point of the lock code."""
        vctrl = self.lock_vctrl()
        return LoopParameters(
            slope_a=self.slope_null_a * self.pump_share(vctrl),
            r_ohm=self.r_ohm,
            c1_f=self.c1_f,
            c2_f=self.c2_f,
            kvco_hz_per_v=self.gain(self.lock_code, vctrl),
        )

    def write(self, path):
        """Parameter file of the SystemVerilog model: one 'name value' a line, then the band table."""
        scalars = {
            "vdd": self.vdd,
            "vmid": self.vmid,
            "compliance_low": self.compliance_low_v,
            "compliance_high": self.compliance_high_v,
            "null_lag": self.null_lag_s,
            "slope_null": self.slope_null_a,
            "slope_minus60": self.slope_minus60_a,
            "slope_plus60": self.slope_plus60_a,
            "reset": self.reset_s,
            "r": self.r_ohm,
            "c1": self.c1_f,
            "c2": self.c2_f,
            "preset": self.preset_s,
            "startup": self.startup_s,
            "grid_start": self.grid_start_v,
            "grid_step": self.grid_step_v,
            "table_low": self.table_low_v,
            "table_high": self.table_high_v,
        }
        lines = [f"# {self.header or 'loop model parameters'}", f"# corner {self.corner}"]
        lines += [f"{name} {value:.12e}" for name, value in scalars.items()]
        lines.append(f"grid_points {self.band_hz.shape[1]}")
        for code in range(CODES):
            lines += [f"band {code} {k} {hertz:.12e}" for k, hertz in enumerate(self.band_hz[code])]
        lines += [f"pump {k} {source:.9f} {sink:.9f}"
                  for k, (source, sink) in enumerate(zip(self.source_share, self.sink_share))]
        lines.append("end")
        Path(path).write_text("\n".join(lines) + "\n")


# SystemVerilog model runs
@dataclass
class ModelRun:
    reference: np.ndarray
    feedback: np.ndarray
    log: str

    def offsets_ps(self):
        return edge_offsets_ps(self.reference, self.feedback, last=self.reference.size)


def compile_model(folder):
    """Compile the model and its testbench with Icarus into the folder."""
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise ModelError("Icarus Verilog (iverilog and vvp) is not on PATH")
    for source in MODEL_SOURCES:
        if not source.is_file():
            raise ModelError(f"{source} does not exist")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "pll_model.vvp"
    result = subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-o", str(image), *map(str, MODEL_SOURCES)],
        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
    )
    (folder / "iverilog.log").write_text(result.stdout)
    if result.returncode != 0 or not image.is_file():
        raise ModelError("iverilog failed:\n" + result.stdout[-2000:])
    return image


def read_edges(path):
    """Reference and feedback edge times (s) from the testbench's record, which must end in 'end'."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: the model wrote no edge record")
    lines = path.read_text().splitlines()
    if not lines or lines[-1].split() != ["end"]:
        raise ModelError(f"{path}: record does not end in 'end', so the run stopped early")
    edges = {"reference": [], "feedback": []}
    for number, line in enumerate(lines[:-1], start=1):
        words = line.split()
        if len(words) != 2 or words[0] not in edges:
            raise ModelError(f"{path}: line {number} is not 'reference|feedback TIME': {line!r}")
        try:
            value = float(words[1])
        except ValueError:
            raise ModelError(f"{path}: line {number} holds a non-number: {line!r}") from None
        if not math.isfinite(value):
            raise ModelError(f"{path}: line {number} holds a non-finite time")
        edges[words[0]].append(value * 1e-9)
    for name, times in edges.items():
        if len(times) < 2:
            raise ModelError(f"{path}: {len(times)} {name} edges")
        if np.any(np.diff(times) <= 0):
            raise ModelError(f"{path}: {name} edges do not increase")
    return np.array(edges["reference"]), np.array(edges["feedback"])


LOG_FAILURES = re.compile(r"\b(error|fatal|warning|assert)", re.I)


def run_model(parameters, folder, code, vctrl_v, cycles, step_ps=0.0, step_cycle=0, lag_ps=0.0,
              name="model", image=None, preset=False, modulation=None):
    """Run the model from a preset vctrl and return its edges.

    The loop filter starts with both nodes at vctrl_v and the divider is placed so that the first
    feedback edge lags the first nominal reference edge by lag_ps. From cycle step_cycle on, every
    reference edge comes step_ps early. modulation, where given, is (amplitude in ps, period in
    reference cycles, first cycle): from that cycle on, each reference edge also comes early by
    the amplitude times the sine of its phase. The run ends half a period after the last reference
    edge. With preset set, the pump is held off and vctrl settles towards vmid. Any assertion,
    warning or error in the log fails the run.
    """
    if int(cycles) != cycles or cycles < 2:
        raise ValueError(f"cycles must be a whole number of at least 2, not {cycles!r}")
    if not abs(step_ps) < 0.5e12 / F_REF:
        raise ValueError("step must be under half a reference period")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = image or compile_model(folder)
    parameter_file = folder / f"{name}.par"
    edge_file = folder / f"{name}_edges.txt"
    log_file = folder / f"{name}.log"
    parameters.write(parameter_file)
    edge_file.unlink(missing_ok=True)

    # Place the first reference edge from the divider's first edge at the preset frequency
    start_hz = parameters.frequency(code, vctrl_v)
    first_feedback = (TOGGLE_CYCLES - START_CYCLES) / start_hz
    first_reference = first_feedback - lag_ps * 1e-12

    plusargs = {
        "pll_parameters": parameter_file.name,
        "edges": edge_file.name,
        "code": str(int(code)),
        "vctrl": f"{vctrl_v:.12e}",
        "start_cycles": f"{START_CYCLES:.1f}",
        "first_ns": f"{first_reference * 1e9:.9f}",
        "period_ns": f"{1e9 / F_REF:.9f}",
        "step_ps": f"{step_ps:.9f}",
        "step_cycle": str(int(step_cycle)),
        "cycles": str(int(cycles)),
        "preset": "1" if preset else "0",
    }
    if modulation is not None:
        amplitude, period_cycles, first = modulation
        if not (math.isfinite(amplitude) and math.isfinite(period_cycles) and period_cycles >= 2):
            raise ValueError(f"modulation {modulation!r} needs a finite amplitude and a period of 2 cycles at least")
        plusargs.update({"modulation_ps": f"{amplitude:.9f}", "modulation_cycles": f"{period_cycles:.9f}",
                         "modulation_start": str(int(first))})
    command = ["vvp", "-n", str(Path(image).resolve())] + [f"+{key}={value}" for key, value in plusargs.items()]
    result = subprocess.run(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log_file.write_text(result.stdout)
    bad = [line for line in result.stdout.splitlines() if LOG_FAILURES.search(line)]
    if result.returncode != 0 or bad:
        tail = "\n".join((bad or result.stdout.splitlines())[-8:])
        raise ModelError(f"model run {name} failed (exit {result.returncode}):\n{tail}")
    reference, feedback = read_edges(edge_file)
    if reference.size != cycles:
        raise ModelError(f"model run {name}: {reference.size} reference edges, {cycles} expected")
    return ModelRun(reference, feedback, result.stdout)


def model_offsets_ps(parameters, folder, vctrl_v, step_ps, cycles, code=None, name="step"):
    """Reference-to-feedback edge offsets of the model, cycle by cycle, for the loop bench.

    The model starts as the transistor loop does: filter preset to vctrl_v, the first feedback
    edge step_ps after the first reference edge, and the pump free from the start.
    """
    code = parameters.lock_code if code is None else code
    run = run_model(parameters, folder, code, vctrl_v, cycles, step_ps=step_ps, step_cycle=0, name=name)
    return run.offsets_ps()


# Closed-loop checks of the model against its linear form
SETTLE_CYCLES = 16
SMALL_STEP_PS = 2.0
RESPONSE_CYCLES = 600


def small_step(parameters, folder, step_ps=SMALL_STEP_PS, cycles=RESPONSE_CYCLES, name="small_step"):
    """Model's step response to a small reference step, taken from lock at the null.

    The model runs twice, with the step and without it, and the response is their difference as
    a share of the step, one sample a reference cycle from the step on. What is left of the start
    therefore drops out. Returns the response and the unstepped offset at the step.
    """
    code = parameters.lock_code
    vctrl = parameters.lock_vctrl()
    image = compile_model(folder)
    total = SETTLE_CYCLES + cycles
    records = []
    for label, step in ((name, step_ps), (f"{name}_none", 0.0)):
        run = run_model(parameters, folder, code, vctrl, total, step_ps=step, step_cycle=SETTLE_CYCLES,
                        lag_ps=parameters.null_lag_s * 1e12, name=label, image=image)
        records.append(run.offsets_ps()[SETTLE_CYCLES:])
    stepped, unstepped = records
    return step_response(stepped - unstepped, 0.0, step_ps), float(unstepped[0])


# Closed-loop response to a sinusoidal reference phase modulation
MODULATION_PS = 3.0
MODULATION_WINDOW = 512
MODULATION_SETTLE = 240
MODULATION_RATIOS = (0.7, 0.85, 1.0, 1.15, 1.3)


def modulation_bins(bandwidth_hz, ratios=MODULATION_RATIOS, window=MODULATION_WINDOW):
    """Whole numbers of modulation periods in the window nearest each ratio of the bandwidth, no two alike."""
    bins = sorted({max(1, round(ratio * bandwidth_hz * window / F_REF)) for ratio in ratios})
    if len(bins) < 2:
        raise ValueError("the modulation frequencies must give at least two distinct bins")
    if bins[-1] >= window // 2:
        raise ValueError("a modulation frequency reaches half the reference frequency")
    return bins


def phase_transfer(modulated_offsets, plain_offsets, amplitude_ps, periods, window, first=0):
    """Closed-loop transfer, output phase over reference phase, at one modulation bin.

    Both offset records (feedback edge minus reference edge, ps) cover the window, whole periods
    of the modulation, one sample a reference cycle, the first of them `first` cycles after the
    modulation began. The reference edges came early by amplitude times the sine of the phase, so
    the output edge moved by the difference of the two records minus that same amount.
    """
    modulated = np.asarray(modulated_offsets, dtype=float)
    plain = np.asarray(plain_offsets, dtype=float)
    if modulated.shape != (window,) or plain.shape != (window,):
        raise ValueError(f"both records must hold the {window} cycles of the window")
    if not (np.all(np.isfinite(modulated)) and np.all(np.isfinite(plain))):
        raise ValueError("an offset record holds a non-finite value")
    if not (math.isfinite(amplitude_ps) and amplitude_ps > 0):
        raise ValueError("the modulation amplitude must be positive")
    if int(periods) != periods or not 0 < periods < window / 2:
        raise ValueError(f"{periods!r} periods in {window} cycles is not a whole bin below half the rate")
    phase = 2 * math.pi * periods * (first + np.arange(window)) / window
    reference = -amplitude_ps * np.sin(phase)
    output = modulated - plain + reference
    basis = np.exp(-1j * phase)
    return complex(np.sum(output * basis) / np.sum(reference * basis))


@dataclass
class SineResponse:
    frequency_hz: np.ndarray
    transfer: np.ndarray

    def bandwidth_hz(self):
        """-3 dB frequency between the two points that straddle it, linear in dB against log frequency."""
        level = 20 * np.log10(np.abs(self.transfer)) + 10 * math.log10(2)
        below = np.flatnonzero(level < 0)
        if below.size == 0 or below[0] == 0:
            points = ", ".join(f"{f / 1e6:.3f} MHz {20 * math.log10(abs(h)):+.2f} dB"
                               for f, h in zip(self.frequency_hz, self.transfer))
            raise ValueError(f"the -3 dB point does not lie among the modulation frequencies: {points}")
        k = below[0]
        low, high = np.log(self.frequency_hz[k - 1]), np.log(self.frequency_hz[k])
        share = level[k - 1] / (level[k - 1] - level[k])
        return float(np.exp(low + share * (high - low)))


def sine_response(parameters, folder, bandwidth_hz, amplitude_ps=MODULATION_PS, ratios=MODULATION_RATIOS,
                  window=MODULATION_WINDOW, settle=MODULATION_SETTLE, log=print):
    """Model's closed-loop transfer at modulation frequencies around bandwidth_hz.

    The model runs from lock at the null once without modulation and once at each frequency,
    each a whole number of periods in the window, which opens after `settle` cycles of modulation.
    """
    code = parameters.lock_code
    vctrl = parameters.lock_vctrl()
    image = compile_model(folder)
    total = SETTLE_CYCLES + settle + window
    lag = parameters.null_lag_s * 1e12
    plain = run_model(parameters, folder, code, vctrl, total, lag_ps=lag, name="sine_none", image=image)
    plain_offsets = plain.offsets_ps()[-window:]
    frequencies, transfers = [], []
    for periods in modulation_bins(bandwidth_hz, ratios, window):
        hertz = periods * F_REF / window
        run = run_model(parameters, folder, code, vctrl, total, lag_ps=lag, name=f"sine_{periods}", image=image,
                        modulation=(amplitude_ps, window / periods, SETTLE_CYCLES))
        transfer = phase_transfer(run.offsets_ps()[-window:], plain_offsets, amplitude_ps, periods, window, settle)
        log(f"  {hertz / 1e6:7.3f} MHz: {20 * math.log10(abs(transfer)):+7.3f} dB, "
            f"{math.degrees(np.angle(transfer)):+7.2f} deg", flush=True)
        frequencies.append(hertz)
        transfers.append(transfer)
    return SineResponse(np.array(frequencies), np.array(transfers))


def sampled_closed_loop_gain(p, f_hz):
    gain = sampled_open_loop_gain(p, f_hz)
    return gain / (1 + gain)


def sampled_loop_bandwidth_hz(p):
    """Lowest frequency at which the sampled linear loop's closed loop falls 3 dB below one."""
    limit = 1 / math.sqrt(2)
    grid = np.geomspace(1e4, p.f_ref / 2, 400)
    magnitude = np.abs(sampled_closed_loop_gain(p, grid))
    below = np.flatnonzero(magnitude < limit)
    if below.size == 0 or below[0] == 0:
        raise ValueError("sampled closed loop has no -3 dB point below half the reference frequency")
    k = below[0]
    return _bisect_log(lambda f: abs(sampled_closed_loop_gain(p, f)) - limit, grid[k - 1], grid[k], count=60)
