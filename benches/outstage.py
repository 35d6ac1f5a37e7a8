#!/usr/bin/env python3
"""Drawn output stage bench"""

import importlib.util
import string
import sys
import time as clock
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sawyer.deck import (  # noqa: E402
    BenchError, CpuParts, check_cell_ports, children_cpu, corner_from_environment, print_figures, run_bench,
    run_ngspice,
)
from sawyer.duty import MeasurementError, settled_duty  # noqa: E402
from sawyer.waves import read_wrdata  # noqa: E402

SPEC = importlib.util.spec_from_file_location("outdiv_bench", ROOT / "benches" / "outdiv.py")
outdiv = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(outdiv)

CELL_PORTS = {name: outdiv.CELL_PORTS[name] for name in ("outdiv", "outbuf")}
TEMPLATE = ROOT / "benches" / "outstage.sp"
PERIOD = outdiv.PERIOD
NS = 1e-9

# The clock sources stand for clkbuf's ck and ckb drivers. 150 Ohm lies between their
# on-resistance at the rail and at mid-rail at tt (nfet 10 um: 82 and 199 Ohm, pfet 25 um:
# 137 and 239 Ohm, from an operating-point run of the two devices).
SOURCE_OHMS = 150

# Schedule in ns: reset with divide-by-3 on the mode bits, then an 8-cycle load strobe, which
# is twice the least that the stage takes. Divide-by-2 and 1 follow, each loaded the same way.
RESET_RELEASE = 1.0
FIRST_LOAD = (2.0, 4.0)
CHANGES = [(2, 14.0, 14.15, 16.15, 14.0), (1, 24.0, 24.15, 26.15, 24.0)]
WINDOWS = {3: (4.0, 14.0), 2: (16.15, 24.0), 1: (26.15, 30.8)}
STOP = 31.0
STEP = "5p"
LEAST_CYCLES = 8


def check_cells(netlist_text):
    check_cell_ports(netlist_text, CELL_PORTS, lambda absent: f"the outstage bench needs {absent} in its netlist")


def control(vdd):
    """Reset into divide-by-3, one load strobe, then the later modes."""
    waves = outdiv.control_waves(vdd, 3, CHANGES, RESET_RELEASE)
    strobes = [(0.0, 0), (FIRST_LOAD[0], 1), (FIRST_LOAD[1], 0)]
    for _, _, rise, fall, _ in CHANGES:
        strobes += [(rise, 1), (fall, 0)]
    waves["load"] = outdiv.pwl(strobes, vdd)
    return waves


def main():
    began = clock.process_time()
    cpu = CpuParts()
    corner = corner_from_environment()
    check_cells(corner.netlist.read_text())

    # Simulate the three modes
    waveform = "outstage_y.txt"
    stale = corner.folder / waveform
    if stale.exists():
        stale.unlink()
    values = dict(control(corner.vdd), corner=corner.name, vdd=corner.vdd, header=corner.header.resolve(),
                  netlist=corner.netlist.resolve(), source_ohms=SOURCE_OHMS, step=STEP, stop=f"{STOP:g}n",
                  waveform=waveform)
    print(f"outstage bench: simulating {STOP:g} ns at {corner.vdd} V, clocks through {SOURCE_OHMS} Ohm", flush=True)
    run_ngspice(string.Template(TEMPLATE.read_text()).substitute(values), corner.folder, "outstage")
    cpu.close("transient")

    # Measure each mode from its third rise
    wave = read_wrdata(corner.folder / waveform)
    figures, missing = {}, []
    for mode, (start, stop) in WINDOWS.items():
        try:
            duty, opened = settled_duty(wave["time"], wave["v(y)"], corner.vdd / 2, start * NS, stop * NS,
                                        mode * PERIOD, least_cycles=LEAST_CYCLES)
            figures[f"duty{mode}_pct"] = duty
            print(f"divide by {mode}: window opens at {opened / NS:.3f} ns, closes at {stop:g} ns", flush=True)
        except MeasurementError as error:
            missing.append((mode, f"divide by {mode} after {start:g} ns: {error}"))
    print_figures(figures)
    print("\n".join(cpu.report("outstage")))
    print(f"bench CPU {clock.process_time() - began:.1f} s in python, {children_cpu():.1f} s in ngspice")

    # Only divide-by-3 feeds a row, but every mode that did not divide is reported
    for _, reason in missing:
        print(f"not measured: {reason}", flush=True)
    if any(mode == 3 for mode, _ in missing):
        raise BenchError("; ".join(reason for _, reason in missing))


if __name__ == "__main__":
    run_bench(main, "outstage")
