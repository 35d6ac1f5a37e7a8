#!/usr/bin/env python3
"""Output stage bench"""

import argparse
import importlib.util
import os
import sys
import time as clock
from dataclasses import replace
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sawyer.deck import (  # noqa: E402
    BenchError, Corner, CpuParts, check_cell_ports, children_cpu, corner_from_environment, print_figures,
    run_bench, run_ngspice,
)
from sawyer.duty import MeasurementError, settled_duty  # noqa: E402
from sawyer.waves import read_wrdata  # noqa: E402
from sawyer.wiring import CLOCK_FF, NODE_FF, largest_wiring, stage_views  # noqa: E402

SPEC = importlib.util.spec_from_file_location("outdiv_bench", ROOT / "benches" / "outdiv.py")
outdiv = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(outdiv)

STAGE_PORTS = {name: outdiv.CELL_PORTS[name] for name in ("outdiv", "outbuf", "dcc")}
DRIVER_CELLS = ("vco", "bias", "clkbuf")
PERIOD = outdiv.PERIOD
NS = 1e-9

# Schedule in ns: reset with divide-by-3 on the mode bits, then an 8-cycle load strobe, which
# is twice the least that the stage takes. Divide-by-2 and 1 follow, each loaded the same way.
RESET_RELEASE = 1.0
FIRST_LOAD = (2.0, 4.0)
CHANGES = [(2, 14.0, 14.15, 16.15, 14.0), (1, 24.0, 24.15, 26.15, 24.0)]
WINDOWS = {3: (4.0, 14.0), 2: (16.15, 24.0), 1: (26.15, 30.8)}
STOP = 31.0
LEAST_CYCLES = 8

# Wiring sweep at one corner: fF on every listed inner node, the clocks at their estimate, and
# one run of the dividers with the tank at 5.0 GHz at the estimate itself
SWEEP_NODE_FF = (0, 1, 2, 3, 4, 5, 6, 7, 8)
FAST_HERTZ = 5.0e9
FAST_WINDOWS = {3: (4.0, 14.0), 2: (16.15, 24.0)}


def stage_corner(corner):
    """The corner with a netlist of the stage under test and the schematic oscillator and clkbuf that drive it.

    The configuration of the drawn stage lists outdiv, outbuf and dcc alone, so the driving cells
    come from their netlisted schematics in build/xschem.
    """
    text = corner.netlist.read_text()
    check_cell_ports(text, STAGE_PORTS, lambda absent: f"the outstage bench needs {absent} in its netlist")
    parts = [text]
    for name in DRIVER_CELLS:
        path = ROOT / "build" / "xschem" / f"{name}.spice"
        if not path.is_file():
            raise BenchError(f"{path} does not exist; run make netlist")
        parts.append(path.read_text())
    netlist = corner.folder / "outstage_cells.spice"
    netlist.write_text("\n".join(parts))
    outdiv.check_cells(netlist.read_text())
    return replace(corner, netlist=netlist)


def control(vdd):
    """Reset into divide-by-3, one load strobe, then the later modes."""
    waves = outdiv.control_waves(vdd, 3, CHANGES, RESET_RELEASE)
    strobes = [(0.0, 0), (FIRST_LOAD[0], 1), (FIRST_LOAD[1], 0)]
    for _, _, rise, fall, _ in CHANGES:
        strobes += [(rise, 1), (fall, 0)]
    waves["load"] = outdiv.pwl(strobes, vdd)
    return waves


def run_modes(corner, drive, network, name, wiring=None, hertz=outdiv.HERTZ, windows=WINDOWS):
    """One run of the schedule; the duty of each mode that divides, and the reasons for those that don't."""
    waveform = f"{name}_y.txt"
    stale = corner.folder / waveform
    if stale.exists():
        stale.unlink()
    power = (WINDOWS[1][1] - 2, WINDOWS[1][1])
    text = outdiv.deck_text(corner, drive, network, control(corner.vdd), STOP, waveform, power, wiring=wiring,
                            hertz=hertz)
    run_ngspice(text, corner.folder, name)
    wave = read_wrdata(corner.folder / waveform)
    period = 1 / hertz
    duties, missing = {}, {}
    for mode, (start, stop) in windows.items():
        try:
            duty, opened = settled_duty(wave["time"], wave["v(y)"], start * NS, stop * NS, mode * period,
                                        vdd=corner.vdd, least_cycles=LEAST_CYCLES, latency=outdiv.LOAD_LATENCY * NS)
            duties[mode] = duty
            print(f"{name}: divide by {mode} from {opened / NS:.3f} ns to {stop:g} ns", flush=True)
        except MeasurementError as error:
            missing[mode] = f"divide by {mode} after {start:g} ns: {error}"
    return duties, missing


def main_bench():
    began = clock.process_time()
    cpu = CpuParts()
    corner = stage_corner(corner_from_environment())
    view = stage_views(corner.netlist.read_text())
    print(f"outstage bench: outdiv and outbuf from their {view}"
          + (", with the wiring estimate" if view == "schematic" else ""), flush=True)
    drive, network = outdiv.prepare_drive(corner, cpu)

    # Find the divide-by-3 rest and measure there. The other modes and crossings are judged once, by
    # the outdiv bench in the loop's configuration.
    timing = outdiv.bench_timing(corner)
    print(f"outstage bench: corrector at rest in divide by 3, {timing.stop:g} ns runs read from {timing.open:g} ns "
          f"at {corner.vdd} V", flush=True)
    rests = outdiv.rest_modes(corner, drive, network, cpu, timing, prefix="outstage", modes=(3,))
    measured, failures = outdiv.measure_rest(rests, corner.vdd)

    # Figures: the divide-by-3 duty, and the wiring that the run carried
    figures = {name: value for name, value in measured.items() if not name.startswith("r3c_")}
    wiring = largest_wiring(corner.netlist.read_text())
    figures["wiring_node_max_ff"] = wiring["node_ff"]
    figures["wiring_clock_max_ff"] = wiring["clock_ff"]
    print(f"largest wiring: {wiring['node_ff']:.2f} fF on {wiring['node_net']}, "
          f"{wiring['clock_ff']:.2f} fF on {wiring['clock_net']}", flush=True)
    print_figures(figures)
    print("\n".join(cpu.report("outstage")))
    print(f"bench CPU {clock.process_time() - began:.1f} s in python, {children_cpu():.1f} s in ngspice")
    if failures:
        raise BenchError("; ".join(failures))


def sweep_corner(folder, corner_name):
    """The corner of the signoff sim run that a wiring sweep starts from, on the schematic stage."""
    header, vdd, temp, init = outdiv.signoff_run(folder, corner_name, run="base", bench="outstage")
    os.environ["SPICE_USERINIT_DIR"] = str(init)
    netlist = Path(folder) / "stage.spice"
    netlist.write_text("\n".join((ROOT / "build" / "xschem" / f"{cell}.spice").read_text()
                                 for cell in ("outdiv", "outbuf", "dcc")))
    sweep = Path(folder) / "sweep"
    sweep.mkdir(parents=True, exist_ok=True)
    corner = stage_corner(Corner(name=corner_name, vdd=vdd, header=header, netlist=netlist, folder=sweep))
    if stage_views(corner.netlist.read_text()) != "schematic":
        raise BenchError("the wiring sweep runs on the stage's schematic")
    return corner, temp


def wiring_sweep(folder, record, corner_name):
    """Duty of each mode against the estimated wiring on every inner node, and the dividers at 5.0 GHz."""
    folder = Path(folder).resolve()
    corner, temp = sweep_corner(folder, corner_name)
    cpu = CpuParts()
    drive, network = outdiv.prepare_drive(corner, cpu)
    rows = []
    bare = outdiv.stage_wiring(corner, node=0, clock=0)
    duties, missing = run_modes(corner, drive, network, "bare", wiring=bare)
    rows.append(("none, 4.0 GHz", duties, missing))
    for node in SWEEP_NODE_FF:
        wiring = outdiv.stage_wiring(corner, node=node, clock=CLOCK_FF)
        duties, missing = run_modes(corner, drive, network, f"node_{node}ff", wiring=wiring)
        rows.append((f"{node} fF a node, {CLOCK_FF:g} fF a clock, 4.0 GHz", duties, missing))
    fast_wiring = outdiv.stage_wiring(corner)
    duties, missing = run_modes(corner, drive, network, "fast", wiring=fast_wiring, hertz=FAST_HERTZ,
                                windows=FAST_WINDOWS)
    rows.append((f"{NODE_FF:g} fF a node, {CLOCK_FF:g} fF a clock, {FAST_HERTZ / 1e9:g} GHz", duties, missing))
    cpu.close("sweep")
    write_sweep(Path(record), corner, temp, drive, rows, sum(cpu.parts.values()))
    failed = sum(1 for _, duties, missing in rows if missing)
    print(f"wiring sweep at {corner_name}: {len(rows) - failed} of {len(rows)} runs divide in every mode", flush=True)
    return 0


def write_sweep(record, corner, temp, drive, rows, seconds):
    """Replace this corner's section of the sweep record and keep the others."""
    limits = {1: (45, 55), 2: (47, 53), 3: (47, 53)}
    lines = [
        f"## {corner.name}",
        "",
        f"Run in `{corner.folder.relative_to(ROOT)}` at {corner.name}, {corner.vdd:g} V and {temp:g} °C, on the "
        f"schematic netlists of `build/xschem`. The tank gave {drive.swing:.4f} V a side on "
        f"{drive.common_mode:.4f} V at code {outdiv.TANK_CODE:04b}. The runs took {seconds:.0f} s of ngspice CPU.",
        "",
        "| Wiring | Divide by 3, % | Divide by 2, % | Divide by 1, % | Result |",
        "|---|---|---|---|---|",
    ]
    for label, duties, missing in rows:
        cells = []
        for mode in (3, 2, 1):
            cells.append(f"{duties[mode]:.2f}" if mode in duties else ("no count" if mode in missing else ""))
        low = [mode for mode, duty in duties.items() if not limits[mode][0] <= duty <= limits[mode][1]]
        parts = []
        if missing:
            parts.append("no count in divide by " + ", ".join(map(str, sorted(missing, reverse=True))))
        if low:
            parts.append("outside the limits in divide by " + ", ".join(map(str, sorted(low, reverse=True))))
        verdict = "; ".join(parts) or "counts, duty met"
        lines.append(f"| {label} | " + " | ".join(cells) + f" | {verdict} |")
    section = "\n".join(lines) + "\n"
    title = [
        "# Output stage wiring sweep",
        "",
        "Written by `make outstage-wiring CORNER=...` (`benches/outstage.py --wiring-sweep`), one section a corner. "
        "Each run drives the schematic stage through `clkbuf` from the tank's least swing, as the `outstage` bench "
        "does, with the estimated wiring of `spice/outstage_wiring.spice` set to the value in its row on every "
        "listed inner node and 50 fF on each clock net. A mode that gives no whole cycles of the right period "
        "reads 'no count'. The first row has no wiring at all, and the last clocks the dividers from the tank at "
        "5.0 GHz with the estimate and reads divide by 3 and 2.",
        "",
    ]
    outdiv.replace_section(record, title, corner.name, section)


def main():
    parser = argparse.ArgumentParser(description="Output stage bench")
    parser.add_argument("--wiring-sweep", metavar="FOLDER", help="sweep the wiring estimate from a signoff sim run")
    parser.add_argument("--corner", default="ss")
    parser.add_argument("--record", default=str(ROOT / "runs" / "outstage_wiring.md"))
    arguments = parser.parse_args()
    if arguments.wiring_sweep:
        sys.exit(wiring_sweep(arguments.wiring_sweep, arguments.record, arguments.corner))
    main_bench()


if __name__ == "__main__":
    run_bench(main, "outstage")
