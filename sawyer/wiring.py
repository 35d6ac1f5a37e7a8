"""Estimated wiring of the output stage, and the wiring of its extracted netlist"""

import re
import string
from collections import defaultdict
from pathlib import Path

from sawyer.deck import BenchError, split_subcircuits

ROOT = Path(__file__).resolve().parent.parent
ESTIMATE = ROOT / "spice" / "outstage_wiring.spice"
STAGE_CELLS = ("outdiv", "outbuf")
CLASSES = ("group", "between", "trunk")
CLASS_LIMIT_FF = {"group": 1.5, "between": 4.0, "trunk": 20.0}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18}

# outdiv's ports that the estimate loads by their own names: the clocks in and the bus to outbuf
PORT_NETS = ("ck", "ckb", "o")
LINE = re.compile(r"cw_\w+\s+\$\{(\w+)\}(\w*)\s+\$\{vss\}\s+\{\$\{scale\}\*([0-9.]+)f\}\s+;\s+(\w+),\s+([0-9.]+) um\s*$")


def is_extracted(cell_text):
    """True when a cell holds plain capacitors, which only the extraction writes."""
    return any(re.match(r"c\w*\s", line.strip(), re.I) for line in cell_text.splitlines())


def cell_views(netlist_text):
    """'schematic' or 'extracted' for each cell of the stage, by name."""
    cells = split_subcircuits(netlist_text)
    missing = [name for name in STAGE_CELLS if name not in cells]
    if missing:
        raise BenchError("the netlist has no " + ", ".join(missing))
    return {name: "extracted" if is_extracted(cells[name]) else "schematic" for name in STAGE_CELLS}


def stage_views(netlist_text):
    """'schematic' or 'extracted' where both cells agree, else 'extracted outbuf, schematic outdiv' and so on."""
    views = cell_views(netlist_text)
    if len(set(views.values())) == 1:
        return views["outdiv"]
    return ", ".join(f"{view} {name}" for name, view in sorted(views.items()))


def estimate_nodes(path=ESTIMATE):
    """Nets that the estimate loads, as (cell, net, class, fF), class 'group', 'between' or 'trunk'.

    The clock ports and the output bus are outdiv's nets ck, ckb and o.
    """
    nodes = []
    for line in Path(path).read_text().splitlines():
        if not line.startswith("cw_"):
            if line.strip() and not line.startswith("*"):
                raise BenchError(f"{path}: unreadable line {line!r}")
            continue
        found = LINE.match(line)
        if not found:
            raise BenchError(f"{path}: unreadable line {line!r}")
        holder, net, femtofarads, kind, _ = found.groups()
        if kind not in CLASSES:
            raise BenchError(f"{path}: unknown class {kind!r} in {line!r}")
        value = float(femtofarads)
        if value > CLASS_LIMIT_FF[kind]:
            raise BenchError(f"{path}: {value:g} fF is over the {kind} class's {CLASS_LIMIT_FF[kind]:g} fF in {line!r}")
        if holder in PORT_NETS and not net:
            nodes.append(("outdiv", holder, kind, value))
        elif holder in ("div", "buf") and net:
            nodes.append(("outdiv" if holder == "div" else "outbuf", net, kind, value))
        else:
            raise BenchError(f"{path}: unreadable line {line!r}")
    if not nodes:
        raise BenchError(f"{path} names no node of the stage")
    return nodes


def wired_nets(cell_text):
    """Inner nets of a schematic cell that need wiring: each net that drives a gate or joins PMOS to NMOS."""
    lines = cell_text.replace("\n+", " ").splitlines()
    ports = set(lines[0].split()[2:]) if lines and lines[0].lower().startswith(".subckt") else set()
    gates, kinds = set(), defaultdict(set)
    for line in lines:
        words = line.split()
        if not words or not re.match(r"xm\w*$", words[0], re.I) or len(words) < 6:
            continue
        drain, gate, source = words[1:4]
        kind = "p" if "pfet" in words[5].lower() else "n"
        gates.add(gate)
        for net in (drain, source):
            kinds[net].add(kind)
    joined = {net for net, found in kinds.items() if len(found) == 2}
    return (gates | joined) - ports - {"vdd", "vss"}


def check_estimate(netlist_text, path=ESTIMATE):
    """Fail unless the estimate names exactly the wired nets of each schematic cell."""
    cells = split_subcircuits(netlist_text)
    views = cell_views(netlist_text)
    listed = defaultdict(set)
    for cell, net, _, _ in estimate_nodes(path):
        listed[cell].add(net)
    problems = []
    for cell in STAGE_CELLS:
        if views[cell] != "schematic":
            continue
        wired = wired_nets(cells[cell])
        named = listed[cell] - (set(PORT_NETS) if cell == "outdiv" else set())
        if wired - named:
            problems.append(f"{cell} nets with no estimate: {', '.join(sorted(wired - named))}")
        if named - wired:
            problems.append(f"estimate names nets that {cell} lacks: {', '.join(sorted(named - wired))}")
    if problems:
        raise BenchError(f"{path}: " + "; ".join(problems))


def holder_cell(line):
    """The stage cell whose net an estimate line loads, or None for a comment."""
    found = LINE.match(line)
    if not found:
        return None
    return "outbuf" if found.group(1) == "buf" else "outdiv"


def estimate_lines(netlist_text, div, buf, ck, ckb, o, vss="0", scale=1.0, path=ESTIMATE):
    """The estimate times scale on the nets of the schematic cells, with instance paths such as 'xdiv.'.

    An extracted cell carries its own wiring, so its lines are left out, and a stage drawn whole gets ''.
    """
    views = cell_views(netlist_text)
    if set(views.values()) == {"extracted"}:
        return ""
    if not scale > 0:
        raise BenchError(f"wiring scale {scale!r} is not positive")
    check_estimate(netlist_text, path)
    kept = [line for line in Path(path).read_text().splitlines()
            if holder_cell(line) is None or views[holder_cell(line)] == "schematic"]
    values = dict(div=div, buf=buf, ck=ck, ckb=ckb, o=o, vss=vss, scale=f"{scale:g}")
    try:
        return string.Template("\n".join(kept) + "\n").substitute(values)
    except (KeyError, ValueError) as error:
        raise BenchError(f"{path}: {error}") from None


def value_of(text):
    """A SPICE capacitance such as 8.8e-15 or 3.2f, in farads."""
    found = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)([a-z]*)", text.strip().lower())
    if not found:
        raise BenchError(f"unreadable capacitance {text!r}")
    number, suffix = found.groups()
    if suffix and suffix[0] not in SCALE:
        raise BenchError(f"unreadable capacitance {text!r}")
    return float(number) * (SCALE[suffix[0]] if suffix else 1.0)


def net_wiring(cell_text):
    """Total capacitance in fF of the plain capacitors on each net of one cell, couplings included."""
    total = defaultdict(float)
    for line in cell_text.splitlines():
        words = line.split()
        if not words or not re.match(r"c\w*$", words[0], re.I):
            continue
        if len(words) < 4:
            raise BenchError(f"capacitor line too short: {line}")
        farads = value_of(words[3])
        for net in words[1:3]:
            total[net.lower()] += farads * 1e15
    return dict(total)


def largest_wiring(netlist_text, path=ESTIMATE, scale=1.0):
    """Largest wiring in fF of each class of the estimate's nets, as (cell.net, fF), as simulated.

    An extracted cell gives its own capacitors on the listed nets. A schematic cell gives the
    estimate's values times scale.
    """
    views = cell_views(netlist_text)
    cells = split_subcircuits(netlist_text)
    wiring = {name: net_wiring(cells[name]) for name in STAGE_CELLS if views[name] == "extracted"}
    worst = {}
    for kind in CLASSES:
        found = [(f"{cell}.{net}", wiring[cell].get(net.lower(), 0.0) if cell in wiring else value * scale)
                 for cell, net, listed, value in estimate_nodes(path) if listed == kind]
        if not found:
            raise BenchError(f"{path} lists no {kind} net")
        worst[kind] = max(found, key=lambda item: item[1])
    return worst
