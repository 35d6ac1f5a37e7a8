"""Bench decks: corner environment, cell library, ngspice runs."""

import os
import re
import resource
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SPICE_LEVELS = [ROOT / "spice" / "fbdiv.spice", ROOT / "spice" / "pll.spice"]
COIL = ROOT / "models" / "coil.spice"
BEHAVIOURAL = ROOT / "behav" / "blocks.spice"
BEHAVIOURAL_COIL = ROOT / "behav" / "coil.spice"


class BenchError(RuntimeError):
    pass


@dataclass
class Corner:
    name: str
    vdd: float
    header: Path
    netlist: Path
    folder: Path


def corner_from_environment():
    """Read the corner that signoff (or a make target) sets."""
    names = ["SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("environment lacks " + ", ".join(missing))
    corner = Corner(
        name=os.environ["SIGNOFF_CORNER"],
        vdd=float(os.environ["SIGNOFF_VDD"]),
        header=Path(os.environ["SIGNOFF_HEADER"]),
        netlist=Path(os.environ["SIGNOFF_NETLIST"]),
        folder=Path(os.environ["SIGNOFF_DIR"]),
    )
    for path in (corner.header, corner.netlist):
        if not path.is_file():
            raise BenchError(f"{path} does not exist")
    corner.folder.mkdir(parents=True, exist_ok=True)
    return corner


def split_subcircuits(text):
    """Map each top-level .subckt name to its text, in order."""
    blocks = {}
    name = None
    lines = []
    for line in text.splitlines():
        word = line.split()[0].lower() if line.split() else ""
        if name is None and word == ".subckt":
            name = line.split()[1]
            lines = [line]
        elif name is not None:
            lines.append(line)
            if word == ".ends":
                blocks[name] = "\n".join(lines) + "\n"
                name = None
    if name is not None:
        raise BenchError(f"subcircuit {name} has no .ends")
    return blocks


def ports_of(text, name):
    """Port names of one .subckt in a netlist's text."""
    for line in text.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == name:
            return [word for word in words[2:] if "=" not in word]
    raise BenchError(f"no .subckt {name}")


def check_cell_ports(netlist_text, cell_ports, absent_message):
    """Every cell of cell_ports in the netlist, each with its ports in that order.

    absent_message(names) gives the error for the cells that are missing.
    """
    cells = split_subcircuits(netlist_text)
    absent = [name for name in cell_ports if name not in cells]
    if absent:
        raise BenchError(absent_message(", ".join(absent)))
    for name, ports in cell_ports.items():
        if ports_of(netlist_text, name) != ports:
            raise BenchError(f"{name} ports are {ports_of(netlist_text, name)}, expected {ports}")


def behavioural_blocks():
    return split_subcircuits(BEHAVIOURAL.read_text())


def cell_library(corner, behavioural=()):
    """Text of every cell the loop needs, with the named blocks behavioural."""
    cells = split_subcircuits(corner.netlist.read_text())
    stand_ins = behavioural_blocks()
    parts = []
    for name in behavioural:
        if name not in stand_ins:
            raise BenchError(f"no behavioural block named {name}")
        parts.append(stand_ins[name])
    for name, text in cells.items():
        if name not in behavioural:
            parts.append(text)
    coil = BEHAVIOURAL_COIL if "vco" in behavioural else COIL
    levels = [path for path in SPICE_LEVELS if path.stem not in behavioural]
    for path in [coil] + levels:
        if not path.is_file():
            raise BenchError(f"{path} does not exist")
        parts.append(path.read_text())
    return "\n".join(parts)


def missing_cells(corner, needed, behavioural=()):
    """Leaf cells that neither the netlist nor a behavioural block gives."""
    present = set(split_subcircuits(corner.netlist.read_text())) | set(behavioural)
    if "fbdiv" in behavioural:
        present |= {"etspc_div2", "tspc_div2"}
    return [name for name in needed if name not in present]


def run_ngspice(deck_text, folder, name):
    """Run one deck in batch mode and fail on any ngspice error."""
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text)
    result = subprocess.run(
        ["ngspice", "-b", deck.name],
        cwd=folder,
        stdout=subprocess.PIPE,
        stderr=subprocess.STDOUT,
        text=True,
    )
    log.write_text(result.stdout)
    bad = [
        line
        for line in result.stdout.splitlines()
        if re.search(r"\berror\b|could not|singular matrix|timestep too small|aborted", line, re.I)
        and "warning" not in line.lower()
    ]
    if result.returncode != 0 or bad:
        tail = "\n".join((bad or result.stdout.splitlines())[-8:])
        raise BenchError(f"ngspice failed on {deck}:\n{tail}")
    return result.stdout


FIT_ONLY = "--fit-only"


def fit_only_form(arguments=None):
    """True when a bench is run for a fit alone, which run_sub_bench asks for with --fit-only."""
    arguments = sys.argv[1:] if arguments is None else list(arguments)
    unknown = [word for word in arguments if word != FIT_ONLY]
    if unknown:
        raise BenchError("unknown bench arguments: " + " ".join(unknown))
    return FIT_ONLY in arguments


def mismatch_seed():
    """The seed of a mismatch sample, or None for a nominal run, in which signoff leaves SIGNOFF_SEED empty."""
    return os.environ.get("SIGNOFF_SEED", "").strip() or None


def children_cpu():
    """CPU seconds of every finished child process: ngspice, Icarus and sub-benches."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


class CpuParts:
    """Child CPU time of a bench, part by part, in the order the parts first ran."""

    def __init__(self):
        self.mark = children_cpu()
        self.parts = {}

    def close(self, name):
        """Charge the child CPU since the last mark to a part."""
        now = children_cpu()
        self.parts[name] = self.parts.get(name, 0.0) + now - self.mark
        self.mark = now

    def report(self, bench):
        """Lines 'BENCH CPU, PART: N s', which no figure reader takes for a figure."""
        return [f"{bench} CPU, {name}: {seconds:.1f} s" for name, seconds in self.parts.items()]


def print_figures(figures):
    """Print each figure as the line 'name = number' that signoff reads."""
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def run_bench(main, name):
    """Run a bench and exit 1 with the reason on any failure that it names."""
    try:
        main()
    except (BenchError, ValueError, KeyError, OSError) as error:
        print(f"{name} bench failed: {error}", file=sys.stderr)
        sys.exit(1)
