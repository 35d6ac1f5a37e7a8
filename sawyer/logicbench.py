"""Logic benches: cases around the loop model, their runs in Icarus and their results"""

import math
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from sawyer.deck import BenchError

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
MODEL = ROOT / "model" / "pll_model.sv"
LOGIC_BENCH = ROOT / "benches" / "logic" / "logic_tb.sv"
RESET_BENCH = ROOT / "benches" / "logic" / "reset_tb.sv"

CODES = 16
N_DIV = 32
F_TARGET = 4.0e9

# The last windows count 512 on target, so one count is the target over 512
LONG_TARGET = 512

# The search flags an end code whose count lies more than this many counts beyond the target
PULL_COUNTS = 3

# Placements inside a bank step, and the distance from a code on either side of its boundary
STEP_PLACES = (0.1, 0.5, 0.9)
BOUNDARY_PLACE = 0.05

# Margins of the calibration cases around the search's threshold and the end code's reach, in counts
INSIDE_COUNTS = 2.5
OUTSIDE_COUNTS = 0.5
OUTSIDE_LEAST_COUNTS = 4.5

# Checks of the output stage's reset that every case must print, so a case that skips them fails
STAGE_CHECKS = ("stage_sequence", "stage_edges", "f16_in_stage_reset")


class LogicError(BenchError):
    pass


@dataclass
class BandTable:
    """What the logic's cases need from the model's parameter file."""

    vmid: float
    compliance_low: float
    compliance_high: float
    grid_start: float
    grid_step: float
    band_hz: np.ndarray

    def frequency(self, code, volts):
        grid = self.grid_start + self.grid_step * np.arange(self.band_hz.shape[1])
        return float(np.interp(volts, grid, self.band_hz[code]))

    def at_vmid(self):
        return np.array([self.frequency(code, self.vmid) for code in range(CODES)])


def read_band_table(path):
    """Read vmid, the compliance, the grid and the band table from a model parameter file.

    Scalars are 'name value' lines and band lines 'band CODE INDEX HERTZ'. Other tables of the
    model (lines of a name and several numbers) are the model's own and are passed over. The file
    must end in 'end', and every line must be a name followed by numbers.
    """
    path = Path(path)
    if not path.is_file():
        raise LogicError(f"{path}: no parameter file")
    scalars, band = {}, {}
    ended = False
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if words == ["end"]:
            ended = True
            break
        try:
            values = [float(word) for word in words[1:]]
        except ValueError:
            raise LogicError(f"{path}: line {number} is not a name and numbers: {line!r}") from None
        if not values or not all(math.isfinite(value) for value in values):
            raise LogicError(f"{path}: line {number} holds no finite number: {line!r}")
        if words[0] == "band":
            if len(values) != 3 or values[0] != int(values[0]) or values[1] != int(values[1]):
                raise LogicError(f"{path}: line {number} is not 'band CODE INDEX HERTZ'")
            band[(int(values[0]), int(values[1]))] = values[2]
        elif len(values) == 1:
            scalars[words[0]] = values[0]
    if not ended:
        raise LogicError(f"{path}: no 'end' line")
    needed = ["vmid", "compliance_low", "compliance_high", "grid_start", "grid_step", "grid_points"]
    missing = [name for name in needed if name not in scalars]
    if missing:
        raise LogicError(f"{path}: lacks " + ", ".join(missing))
    points = int(scalars["grid_points"])
    try:
        table = np.array([[band[(code, k)] for k in range(points)] for code in range(CODES)])
    except KeyError as error:
        raise LogicError(f"{path}: band table lacks code and point {error.args[0]}") from None
    if points < 2 or np.any(table <= 0) or scalars["grid_step"] <= 0:
        raise LogicError(f"{path}: band table is not usable")
    return BandTable(scalars["vmid"], scalars["compliance_low"], scalars["compliance_high"],
                     scalars["grid_start"], scalars["grid_step"], table)


@dataclass
class Case:
    """One run of the logic testbench."""

    name: str
    kind: str
    reference_hz: float
    codes: tuple = ()
    plusargs: dict = field(default_factory=dict)

    def arguments(self):
        mask = sum(1 << code for code in self.codes)
        values = {"case": self.kind, "reference_hz": f"{self.reference_hz:.6f}", "codes": str(mask)}
        values.update(self.plusargs)
        return [f"+{key}={value}" for key, value in values.items()]


def crossing(table, hertz):
    """Code k whose frequency at vmid lies at or above hertz while k + 1 lies below."""
    middle = table.at_vmid()
    if np.any(np.diff(middle) >= 0):
        raise LogicError("band table does not fall from code to code at vmid")
    for code in range(CODES - 1):
        if middle[code] >= hertz > middle[code + 1]:
            return code
    raise LogicError(f"{hertz / 1e9:.4f} GHz lies outside the codes at vmid")


def placement(name, target_hz, codes):
    return Case(name, "cold_start", target_hz / N_DIV, tuple(codes))


def cold_start_cases(table):
    """Reference placed so that 32 times it falls at 0.1, 0.5 and 0.9 of the step around 4.0 GHz,
    and just above and below the boundary code nearest 4.0 GHz."""
    middle = table.at_vmid()
    code = crossing(table, F_TARGET)
    step = middle[code] - middle[code + 1]
    cases = []
    for place in STEP_PLACES:
        codes = [code] if place < 0.5 else [code + 1] if place > 0.5 else [code, code + 1]
        cases.append(placement(f"step_{place:g}", middle[code] - place * step, codes))
    boundary = code if middle[code] - F_TARGET < F_TARGET - middle[code + 1] else code + 1
    if not 0 < boundary < CODES - 1:
        raise LogicError(f"boundary code {boundary:04b} has no neighbour on one side")
    above = middle[boundary - 1] - middle[boundary]
    below = middle[boundary] - middle[boundary + 1]
    cases.append(placement("boundary_above", middle[boundary] + BOUNDARY_PLACE * above, [boundary]))
    cases.append(placement("boundary_below", middle[boundary] - BOUNDARY_PLACE * below, [boundary]))
    return cases


def calibration_cases(table):
    """References just inside the search's threshold and just outside each end code's reach.

    One count is the target over 512. The reach of an end code is its pull from vmid to the
    compliance end. Outside cases lie beyond both the reach and the threshold, so the loop can't
    lock and the search must flag them. Inside cases lie within the threshold, which is within
    every reach, so the loop must lock on the end code.
    """
    slow_end = table.frequency(CODES - 1, table.vmid)
    slow_reach = slow_end - table.frequency(CODES - 1, table.compliance_high)
    fast_end = table.frequency(0, table.vmid)
    fast_reach = table.frequency(0, table.compliance_low) - fast_end
    if slow_reach <= 0 or fast_reach <= 0:
        raise LogicError("an end code does not pull towards its compliance end")

    def outside(end, reach, sign):
        # Solve for the target whose distance from the end code is the larger margin, in its own counts
        counts = max(reach / (end / LONG_TARGET) + OUTSIDE_COUNTS, OUTSIDE_LEAST_COUNTS)
        return end / (1 + sign * counts / LONG_TARGET)

    def inside(end, sign):
        return end / (1 + sign * INSIDE_COUNTS / LONG_TARGET)

    return [
        Case("slow_outside", "calibration_error", outside(slow_end, slow_reach, 1) / N_DIV,
             plusargs={"end_code": str(CODES - 1)}),
        Case("slow_inside", "cold_start", inside(slow_end, 1) / N_DIV, (CODES - 1,)),
        Case("fast_outside", "calibration_error", outside(fast_end, fast_reach, -1) / N_DIV,
             plusargs={"end_code": "0"}),
        Case("fast_inside", "cold_start", inside(fast_end, -1) / N_DIV, (0,)),
    ]


def sequence_cases(table):
    """Cases of the sequencer, the lock detector and the registers, at one corner."""
    middle = table.at_vmid()
    code = crossing(table, F_TARGET)
    step = middle[code] - middle[code + 1]
    nearer = code if middle[code] - F_TARGET < F_TARGET - middle[code + 1] else code + 1
    reference = F_TARGET / N_DIV
    return [
        Case("reference_28mhz", "calibration_error", 28e6, plusargs={"end_code": str(CODES - 1)}),
        Case("slip_200ppm", "slip", reference, plusargs={"logic_ppm": "200"}),
        Case("slip_4000ppm", "slip", reference, plusargs={"logic_ppm": "-4000"}),
        Case("lock", "lock", reference),
        Case("recalibrate", "recalibrate", (middle[code] - 0.3 * step) / N_DIV, (code,),
             plusargs={"move_hz": f"{(middle[code] - 0.7 * step) / N_DIV:.6f}", "move_codes": str(1 << (code + 1))}),
        Case("override", "override", reference,
             plusargs={"bank": str(nearer), "new_bank": str(code + 1 if nearer == code else code)}),
        Case("restart", "restart", reference),
    ]


# Icarus runs
def rtl_sources():
    sources = sorted(RTL.glob("*.sv"))
    if not sources:
        raise LogicError(f"{RTL} holds no SystemVerilog")
    return sources


def compile_bench(folder, bench=LOGIC_BENCH, model=True, rtl=None):
    """Compile the logic with a testbench (and the model) into an image in the folder."""
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise LogicError("Icarus Verilog (iverilog and vvp) is not on PATH")
    sources = list(rtl or rtl_sources()) + ([MODEL] if model else []) + [bench]
    for source in sources:
        if not Path(source).is_file():
            raise LogicError(f"{source} does not exist")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / (Path(bench).stem + ".vvp")
    result = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image), *map(str, sources)],
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / (Path(bench).stem + "_iverilog.log")).write_text(result.stdout)
    if result.returncode != 0 or not image.is_file():
        raise LogicError("iverilog failed:\n" + result.stdout[-2000:])
    return image


@dataclass
class RunResult:
    """What one testbench run printed."""

    checks: list
    failed: list
    model_errors: list
    figures: dict

    @property
    def failures(self):
        return len(self.failed) + len(self.model_errors)


CHECK = re.compile(r"^check (\S+) (\S+): (pass|FAIL) \((.*)\)( at .*)?$")
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$")
MODEL_FAILURE = re.compile(r"\b(error|warning|fatal|failed|failure)\b|assert", re.I)
PASSED_OVER = (
    re.compile(r"^pll_model: "),
    re.compile(r"^logic_tb: |^reset_tb: "),
    re.compile(r"^\s+Time: \d+"),
    re.compile(r": \$finish called at \d+"),
)


def parse_run(text, source="run"):
    """Read a testbench log: its checks, the model's error lines and its figures.

    The log must end with 'end' after a 'failures = N' line that agrees with the failed checks.
    Every other line must be a known one, or the run counts as unread.
    """
    checks, failed, model_errors, figures = [], [], [], {}
    ended = False
    for line in text.splitlines():
        if not line.strip():
            continue
        if ended and not PASSED_OVER[3].search(line):
            raise LogicError(f"{source}: line after 'end': {line!r}")
        if line.strip() == "end":
            ended = True
            continue
        match = CHECK.match(line)
        if match:
            checks.append(line)
            if match.group(3) == "FAIL":
                failed.append(line)
            continue
        match = FIGURE.match(line)
        if match:
            try:
                value = float(match.group(2))
            except ValueError:
                raise LogicError(f"{source}: figure {match.group(1)} is not a number: {line!r}") from None
            if not math.isfinite(value) or match.group(1) in figures:
                raise LogicError(f"{source}: figure {match.group(1)} is repeated or not finite")
            figures[match.group(1)] = value
            continue
        if MODEL_FAILURE.search(line):
            model_errors.append(line)
            continue
        if any(pattern.search(line) for pattern in PASSED_OVER):
            continue
        raise LogicError(f"{source}: unread line {line!r}")
    if not ended:
        raise LogicError(f"{source}: the log has no 'end' line, so the run stopped early")
    if "failures" not in figures:
        raise LogicError(f"{source}: no 'failures' line")
    if figures["failures"] != len(failed):
        raise LogicError(f"{source}: 'failures = {figures['failures']:g}' against {len(failed)} failed checks")
    return RunResult(checks, failed, model_errors, figures)


def missing_checks(result, wanted=STAGE_CHECKS):
    """Names of the wanted checks that a run did not print, passed or failed."""
    printed = {CHECK.match(line).group(2) for line in result.checks}
    return [name for name in wanted if name not in printed]


def run_image(image, folder, name, arguments):
    """Run a compiled testbench and read its log. A non-zero exit fails the run."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    command = ["vvp", "-n", str(Path(image).resolve())] + list(arguments)
    result = subprocess.run(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / f"{name}.log").write_text(" ".join(command) + "\n" + result.stdout)
    if result.returncode != 0:
        tail = "\n".join(result.stdout.splitlines()[-8:])
        raise LogicError(f"{name}: vvp exited with {result.returncode}:\n{tail}")
    return parse_run(result.stdout, name)


def run_case(image, folder, parameter_file, case):
    arguments = [f"+pll_parameters={Path(parameter_file).resolve()}"] + case.arguments()
    return run_image(image, folder, case.name, arguments)
