#!/usr/bin/env python3
"""Output stage bench"""

import argparse
import importlib.util
import math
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
from sawyer.vco_measure import frequency  # noqa: E402
from sawyer.wiring import largest_wiring, stage_views  # noqa: E402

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

# Classes of the floorplan's wiring estimate, each printed as its largest wiring
WIRING_CLASSES = ("group", "between", "trunk")

# Wiring sweep at one corner: every mode at rest with the estimate and with 1.5 times it, and the
# dividers' count with 1.5 times it at 4.5 GHz slow (ss at either temperature) or, at ff, at the
# oscillator's highest frequency, code 0000 with vctrl at the bottom of the pump's window
SWEEP_SCALES = (1.0, 1.5)
FAST_SCALE = 1.5
SLOW_FAST_HERTZ = 4.5e9
FAST_WINDOWS = {3: (4.0, 14.0), 2: (16.15, 24.0)}
CORNER_TEMPS = {"tt": 27.0, "ss": 125.0, "ff": -40.0}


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


def wiring_figures(netlist_text):
    """Largest wiring in fF of each class of the estimate on the stage's listed nets, as simulated."""
    wiring = largest_wiring(netlist_text)
    figures = {}
    for kind in WIRING_CLASSES:
        try:
            net, value = wiring[kind]
            value = float(value)
        except (KeyError, TypeError, ValueError):
            raise BenchError(f"the stage's wiring gives no {kind} figure: {wiring!r}") from None
        if not (math.isfinite(value) and value >= 0):
            raise BenchError(f"the stage's {kind} wiring reads {value!r} fF on {net}")
        figures[f"wiring_{kind}_max_ff"] = value
        print(f"largest {kind} wiring: {value:.2f} fF on {net}", flush=True)
    return figures


def main_bench():
    began = clock.process_time()
    cpu = CpuParts()
    corner = stage_corner(corner_from_environment())
    view = stage_views(corner.netlist.read_text())
    print(f"outstage bench: outdiv and outbuf, {view}"
          + (", with the wiring estimate" if "schematic" in view else ""), flush=True)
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
    figures.update(wiring_figures(corner.netlist.read_text()))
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


def sweep_plan(corner_name):
    """The sweep's rows at one corner: (kind, scale of the estimate, clock), kind 'rest' or 'count'.

    A count row's clock is a frequency in Hz, or 'highest' for the oscillator's own highest.
    """
    rows = [("rest", scale, outdiv.HERTZ) for scale in SWEEP_SCALES]
    if corner_name == "ss":
        rows.append(("count", FAST_SCALE, SLOW_FAST_HERTZ))
    elif corner_name == "ff":
        rows.append(("count", FAST_SCALE, "highest"))
    return rows


def highest_frequency(corner):
    """The oscillator's highest frequency: code 0000 with vctrl at the bottom of the pump's window, from its own run."""
    wave = outdiv.run_tank(corner, code=0b0000, level=outdiv.vco.CONTROL_LOW, name="fastest_tank")
    hertz = frequency(wave["time"], wave["v(tp)"] - wave["v(tn)"], outdiv.TANK_STOP - outdiv.TANK_WINDOW,
                      outdiv.TANK_STOP)
    print(f"tank: code 0000 with vctrl at {outdiv.vco.CONTROL_LOW:g} V runs at {hertz / 1e9:.4f} GHz", flush=True)
    return hertz


def sweep_row(corner, drive, network, cpu, timing, kind, scale, clock):
    """One row of the sweep: each mode's duty or the reason it gives none, and the largest drift of a rest row."""
    wiring = outdiv.stage_wiring(corner, scale=scale)
    hertz = highest_frequency(corner) if clock == "highest" else clock
    label = f"{scale:g} times the estimate, {hertz / 1e9:.3f} GHz"
    if kind == "rest":
        prefix = f"rest_{scale:g}x_"
        rests = outdiv.rest_modes(corner, drive, network, cpu, timing, prefix=prefix, wiring=wiring, hertz=hertz)
        measured, failures = outdiv.measure_rest(rests, corner.vdd, hertz=hertz)
        duties = {mode: measured[f"duty{mode}_pct"] for mode in (1, 2, 3) if f"duty{mode}_pct" in measured}
        missing = {mode: reason for mode in (1, 2, 3) for reason in failures
                   if reason.startswith(f"divide by {mode} ")}
        return {"label": label + ", at rest", "duties": duties, "missing": missing, "failures": failures,
                "drift": measured["trim_drift_mv_us"]}
    duties, missing = run_modes(corner, drive, network, f"count_{scale:g}x", wiring=wiring, hertz=hertz,
                                windows=FAST_WINDOWS)
    cpu.close(f"count at {hertz / 1e9:.3f} GHz")
    return {"label": label + ", count", "duties": duties, "missing": missing, "failures": list(missing.values()),
            "drift": None}


def failed_row(kind, scale, clock, error):
    """A row whose runs stopped, with the reason in place of every mode it reads."""
    modes = (1, 2, 3) if kind == "rest" else tuple(FAST_WINDOWS)
    reason = str(error).splitlines()[0]
    return {"label": f"{scale:g} times the estimate, {clock}, {'at rest' if kind == 'rest' else 'count'}",
            "duties": {}, "missing": {mode: reason for mode in modes}, "failures": [reason], "drift": None}


def wiring_sweep(folder, record, corner_name):
    """Every mode at rest with the estimate and 1.5 times it, and the dividers' count at a higher clock."""
    folder = Path(folder).resolve()
    corner, temp = sweep_corner(folder, corner_name)
    cpu = CpuParts()
    drive, network = outdiv.prepare_drive(corner, cpu)
    timing = outdiv.rest_timing(corner_name, temp)
    rows = []
    for plan in sweep_plan(corner_name):
        try:
            rows.append(sweep_row(corner, drive, network, cpu, timing, *plan))
        except (BenchError, ValueError) as error:
            print(f"wiring sweep: {plan} failed: {error}", flush=True)
            rows.append(failed_row(*plan, error))
    write_sweep(Path(record), corner, temp, drive, rows, sum(cpu.parts.values()))
    failed = sum(1 for row in rows if row["missing"])
    print(f"wiring sweep at {corner_name}, {temp:g} C: {len(rows) - failed} of {len(rows)} rows count in every mode "
          "they read", flush=True)
    return 0


def sweep_heading(corner, temp):
    """The corner's name at its own temperature, and the temperature after it otherwise."""
    return corner.name if CORNER_TEMPS.get(corner.name) == float(temp) else f"{corner.name} at {temp:g} °C"


def write_sweep(record, corner, temp, drive, rows, seconds):
    """Replace this corner's section of the sweep record and keep the others."""
    limits = {1: (45, 55), 2: (47, 53), 3: (47, 53)}
    lines = [
        f"## {sweep_heading(corner, temp)}",
        "",
        f"Run in `{corner.folder.relative_to(ROOT)}` at {corner.name}, {corner.vdd:g} V and {temp:g} °C, on the "
        f"schematic netlists of `build/xschem`. The tank gave {drive.swing:.4f} V a side on "
        f"{drive.common_mode:.4f} V at code {outdiv.TANK_CODE:04b}. The runs took {seconds:.0f} s of ngspice CPU.",
        "",
        "| Wiring and clock | Divide by 3, % | Divide by 2, % | Divide by 1, % | Largest drift, mV/µs | Result |",
        "|---|---|---|---|---|---|",
    ]
    for row in rows:
        duties, missing = row["duties"], row["missing"]
        cells = [f"{duties[mode]:.2f}" if mode in duties else ("no count" if mode in missing else "")
                 for mode in (3, 2, 1)]
        drift = "" if row["drift"] is None else f"{row['drift']:.1f}"
        low = [mode for mode, duty in duties.items() if not limits[mode][0] <= duty <= limits[mode][1]]
        parts = []
        if missing:
            parts.append("no count in divide by " + ", ".join(map(str, sorted(missing, reverse=True))))
        if low and row["drift"] is not None:
            parts.append("outside the limits in divide by " + ", ".join(map(str, sorted(low, reverse=True))))
        verdict = "; ".join(parts) or ("counts, duty met" if row["drift"] is not None else "counts")
        lines.append(f"| {row['label']} | " + " | ".join(cells) + f" | {drift} | {verdict} |")
    for row in rows:
        for reason in row["failures"]:
            lines += ["", f"{row['label']}: {reason}"]
    section = "\n".join(lines) + "\n"
    title = [
        "# Output stage wiring sweep",
        "",
        "Written by `make outstage-wiring CORNER=... [TEMP=...]` (`benches/outstage.py --wiring-sweep`), one section "
        "a corner and temperature. Each run drives the schematic stage through `clkbuf` from the tank's least swing, "
        "as the `outstage` bench does, with the wiring estimate of `spice/outstage_wiring.spice` scaled as its row "
        "says. A row at rest finds each mode's rest with the outdiv bench's rest search and reads its duty there "
        "with the full-swing reader. A count row runs the `load` schedule with trim from half the supply and reads "
        "only whether divide by 3 and 2 give whole cycles of their period, at 4.5 GHz at ss and at the oscillator's "
        "highest frequency at ff (code 0000 with `vctrl` at the bottom of the pump's window, from the oscillator's "
        "own run in the target). 'No count' means that the output stopped, swung short of 10% or 90% of the supply "
        "or ran off the mode's period.",
        "",
    ]
    outdiv.replace_section(record, title, sweep_heading(corner, temp), section)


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
