"""Estimated wiring of the output stage, and the wiring of its extracted netlist"""

import re
import string
from collections import defaultdict
from pathlib import Path

from sawyer.deck import BenchError, split_subcircuits

ROOT = Path(__file__).resolve().parent.parent
ESTIMATE = ROOT / "spice" / "outstage_wiring.spice"
STAGE_CELLS = ("outdiv", "outbuf")
NODE_FF = 5.0
CLOCK_FF = 50.0
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18}

# outdiv's ports that the estimate loads by their own names: the clocks in and the bus to outbuf
PORT_NETS = ("ck", "ckb", "o")


def is_extracted(cell_text):
    """True when a cell holds plain capacitors, which only the extraction writes."""
    return any(re.match(r"c\w*\s", line.strip(), re.I) for line in cell_text.splitlines())


def stage_views(netlist_text):
    """'schematic' or 'extracted' for each cell of the stage; both must agree."""
    cells = split_subcircuits(netlist_text)
    missing = [name for name in STAGE_CELLS if name not in cells]
    if missing:
        raise BenchError("the netlist has no " + ", ".join(missing))
    views = {name: "extracted" if is_extracted(cells[name]) else "schematic" for name in STAGE_CELLS}
    if len(set(views.values())) != 1:
        raise BenchError("outdiv and outbuf come from different views: " + str(views))
    return views["outdiv"]


def estimate_nodes(path=ESTIMATE):
    """Nets that the estimate loads, as (cell, net, kind): kind 'node' or 'clock'.

    The clock ports and the output bus are outdiv's nets ck, ckb and o.
    """
    nodes = []
    for line in Path(path).read_text().splitlines():
        found = re.match(r"cw_\w+\s+\$\{(\w+)\}(\w*)\s+\S+\s+\$\{(node|clock)\}f\s*$", line)
        if not found:
            continue
        holder, net, kind = found.groups()
        if holder in PORT_NETS and not net:
            nodes.append(("outdiv", holder, kind))
        elif holder in ("div", "buf") and net:
            nodes.append(("outdiv" if holder == "div" else "outbuf", net, kind))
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
    """Fail unless the estimate names exactly the wired nets of each schematic cell, the spine as clocks."""
    cells = split_subcircuits(netlist_text)
    listed = defaultdict(set)
    for cell, net, kind in estimate_nodes(path):
        listed[cell].add(net)
    problems = []
    for cell in STAGE_CELLS:
        wired = wired_nets(cells[cell])
        named = listed[cell] - (set(PORT_NETS) if cell == "outdiv" else set())
        if wired - named:
            problems.append(f"{cell} nets with no estimate: {', '.join(sorted(wired - named))}")
        if named - wired:
            problems.append(f"estimate names nets that {cell} lacks: {', '.join(sorted(named - wired))}")
    if problems:
        raise BenchError(f"{path}: " + "; ".join(problems))


def estimate_lines(netlist_text, div, buf, ck, ckb, o, vss="0", node=NODE_FF, clock=CLOCK_FF, path=ESTIMATE):
    """The estimate for a schematic stage, with instance paths such as 'xdiv.', or '' for an extracted one."""
    if stage_views(netlist_text) == "extracted":
        return ""
    check_estimate(netlist_text, path)
    values = dict(div=div, buf=buf, ck=ck, ckb=ckb, o=o, vss=vss, node=f"{node:g}", clock=f"{clock:g}")
    try:
        return string.Template(Path(path).read_text()).substitute(values)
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


def largest_wiring(netlist_text, path=ESTIMATE):
    """Largest wiring in fF on the listed inner nodes and on the listed clock nets, as simulated.

    An extracted stage gives its own capacitors. A schematic stage gives the estimate's values.
    """
    if stage_views(netlist_text) == "schematic":
        return {"node_net": "estimate", "node_ff": NODE_FF, "clock_net": "estimate", "clock_ff": CLOCK_FF}
    cells = split_subcircuits(netlist_text)
    wiring = {name: net_wiring(cells[name]) for name in STAGE_CELLS}
    listed = [(cell, net, kind, wiring[cell].get(net.lower(), 0.0)) for cell, net, kind in estimate_nodes(path)]
    worst = {}
    for kind in ("node", "clock"):
        found = [item for item in listed if item[2] == kind]
        if not found:
            raise BenchError(f"{path} lists no {kind} net")
        cell, net, _, value = max(found, key=lambda item: item[3])
        worst[kind] = (f"{cell}.{net}", value)
    return {"node_net": worst["node"][0], "node_ff": worst["node"][1], "clock_net": worst["clock"][0],
            "clock_ff": worst["clock"][1]}
