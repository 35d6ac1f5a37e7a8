#!/usr/bin/env python3
"""Start-up bench"""

import argparse
import importlib.util
import os
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sawyer.deck import (  # noqa: E402
    SPICE_LEVELS, BenchError, Corner, CpuParts, cell_library, children_cpu, corner_from_environment, missing_cells,
    ports_of, print_figures, run_bench, run_ngspice,
)
from sawyer.startup_measure import (  # noqa: E402
    Unsettled, division_start, duty_settling, first_rise, full_swing_edges, full_swing_start, latest, noise_tones,
    printed_number, settled_run, settling_time, tail_value, top_level, window_duties, windows,
)
from sawyer.vco_measure import frequency  # noqa: E402
from sawyer.waves import crossings, read_wrdata  # noqa: E402
from sawyer.wiring import estimate_lines, stage_views  # noqa: E402

CELLS = ["bias", "pfd", "chargepump", "loopfilter", "vco", "clkbuf", "etspc_div2", "tspc_div2", "outdiv", "outbuf", "dcc"]
PLL_PORTS = "vdd vss en ref band0 band1 band2 band3 preset m1 m2 m3 load rstb stage_rstb clk_out fb f16".split()
OUTDIV_PORTS = "vdd vss ck ckb rstb load m1 m2 m3 o active s1 s2 s3".split()
OUTBUF_PORTS = "vdd vss a trim y".split()
DCC_PORTS = "vdd vss rstb active y trim s1 s2 s3".split()
DRIVEN = ("en", "ref", "band0", "band1", "band2", "band3", "preset", "rstb", "stage_rstb")
SOURCE_OHMS = 1e3

# Bank codes: fully on (the weakest start) and the sequencer's first code
WEAKEST = 0b1111
FIRST = 0b1000
CODES = (WEAKEST, FIRST)

# Output stage held in reset, so only its clock gates load the output clkbuf
OUTPUT_STAGE = ("xoutdiv", "xoutbuf", "xdcc")
CLOCK_EDGE = 100e-12

# Preset: supply ramp with en low, then en at once at full supply, code 1000
SUPPLY_RAMP = 100e-9
POWER_UP_RUN = 5e-6
PRESET_BAND = 10e-3
TANK_QUIET = 10e-3

# Start: en from the logic after the supply has settled. A start still moving at the end of its run
# is run again for the next length, so the bias current's slow tail when cold is settled before it is read
EN_AT = 5e-9
EN_EDGE = 100e-12
START_RUNS = (200e-9, 450e-9, 900e-9)
STEP = 40e-12

# Tank noise, sized by .noise at the enabled operating point and given as seeded tones across the band
NOISE_SEED = 16
NOISE_BAND = (2.5e9, 5.5e9)
NOISE_TONES = 48

# Operating point strategies, tried in turn while the varactor model overflows. The last one, with
# 50 fixed source steps, is the only one that passes the ff corner's noise run at code 1111
START_OPTIONS = ("gminsteps=0", "noopiter", "noopiter gminsteps=0", "gminsteps=0 srcsteps=50")
POWER_UP_OPTIONS = ("noopiter", "gminsteps=0")

# Settling windows and bands
WINDOW = 1e-9
TAIL = 20e-9
HOLD = 20e-9
BIAS_BAND = 0.02
SWING_BAND = 0.10
DRIFT = 0.1

# The pump's reference current is still rising at the end of the start run, so the supply current
# is read over the last 20 ns and only a gross drift fails
SUPPLY_DRIFT = 0.1
RAIL_SHARE = 0.10
LEAST_SWING = 0.1
CLOCKS = ("ckfb", "ckfbb", "ckout", "ckoutb")

# Feedback divider output, released from reset with en
DIVIDED = "f16"
DIVIDER_RATIO = 16
DIVIDER_CYCLES = 10

# Output stage start in divide-by-1. The sequencer raises rstb 16 logic cycles of 16 ns after en, and
# stage_rstb with the preset's release once the band search has ended, about 9 us after en. A transistor
# run that long is out of reach, so stage_rstb rises at the end of the 64-cycle start step, where the
# sequencer releases it when the bank override skips the search
RESET_CYCLES = 16
STAGE_CYCLES = 64
LOGIC_CYCLE = 16e-9
RELEASE = EN_AT + RESET_CYCLES * LOGIC_CYCLE
STAGE_RELEASE = EN_AT + STAGE_CYCLES * LOGIC_CYCLE
STAGE_RUN = 400e-9
STAGE_STEP = 5e-12
STAGE_LOAD = "150f"
STAGE_VECTORS = ("tp", "tn", "clk_out", "trim", "f16", "rstb", "stage_rstb")

# f16 is counted against the tank from shortly after rstb until stage_rstb, and must agree within a count
COUNT_FROM = RELEASE + 20e-9
COUNT_SLACK = 1
TANK_HYSTERESIS = 0.05
DUTY_WINDOW = 20e-9
# The first full-swing rise may come this long after stage_rstb rises, as in the outdiv bench
STAGE_LATENCY = 2.5e-9
DUTY_BAND = 0.5

# The last window always agrees with itself, so the duty counts as settled only over three windows
DUTY_HOLD = 3


def logic(name, high, supply):
    """A logic output through its output resistance, its high level following the supply."""
    return [f"v{name} {name}_drive 0 {supply if high else 0}", f"r{name} {name}_drive {name} {SOURCE_OHMS:g}"]


def rising(name, at, vdd):
    """A logic output that rises with a real edge at a given time."""
    return [f"v{name} {name}_drive 0 pwl(0 0 {at:.4e} 0 {at + EN_EDGE:.4e} {vdd})",
            f"r{name} {name}_drive {name} {SOURCE_OHMS:g}"]


def figure_name(name, code):
    """Figure name for a code: the plain name for 1111, the code before the unit otherwise."""
    if code == WEAKEST:
        return name
    stem, unit = name.rsplit("_", 1)
    return f"{stem}_{code:04b}_{unit}"


def clock_load(corner):
    """Charge that the output divider's clock inputs take on a rising edge, held in reset, as capacitance."""
    vdd = corner.vdd
    lines = [
        f"Output divider clock inputs in reset, {corner.name} at {vdd} V",
        "",
        "* includes",
        f".include {corner.header}",
        ".include startup_cells.spice",
        "",
        "* supply and logic, divide-by-1 selected and held in reset",
        f"vdd vdd 0 {vdd}",
        *logic("m1", True, vdd),
        *[line for name in ("m2", "m3", "load", "rstb") for line in logic(name, False, vdd)],
        "",
        "* clock edges one at a time, ck at 1 ns and ckb at 3 ns",
        f"vck ck 0 pwl(0 0 1n 0 {1e-9 + CLOCK_EDGE:.4e} {vdd})",
        f"vckb ckb 0 pwl(0 0 3n 0 {3e-9 + CLOCK_EDGE:.4e} {vdd})",
        "",
        "* device under test and its own load",
        "xoutdiv vdd 0 ck ckb rstb load m1 m2 m3 odiv active s1 s2 s3 outdiv",
        "xoutbuf vdd 0 odiv trim clk_out outbuf",
        "xdcc vdd 0 rstb active clk_out trim s1 s2 s3 dcc",
        "cload clk_out 0 150f",
        "",
        "* estimated wiring of a schematic output stage, none for an extracted one",
        estimate_lines((corner.folder / "startup_cells.spice").read_text(), "xoutdiv.", "xoutbuf.", "ck", "ckb", "odiv"),
        "",
        "* options",
        ".options method=trap",
        "",
        ".control",
        "set num_threads=1",
        "tran 1p 5n",
        "meas tran charge_ck integ i(vck) from=0.9n to=2.5n",
        "meas tran charge_ckb integ i(vckb) from=2.9n to=4.5n",
        "quit",
        ".endc",
        ".end",
    ]
    output = run_ngspice("\n".join(lines) + "\n", corner.folder, "clock_load")

    # A source delivering charge reads negative current in ngspice
    return {net: -printed_number(output, f"charge_{net}") / vdd for net in ("ck", "ckb")}


def circuit_lines(corner, supply, load, code, stage=False):
    """Supply, logic and pll lines, with the output stage held in reset and modelled by its clock load,
    or with the whole stage, its 150 fF load and its wiring estimate when stage is set."""
    lines = [
        "* includes",
        f".include {corner.header}",
        ".include startup_cells.spice",
        "",
        "* supply",
        f"vdd vdd 0 {supply}",
        "",
        f"* logic: code {code:04b}, preset held, reference low",
    ]
    for bit in range(4):
        lines += logic(f"band{bit}", code >> bit & 1, supply)
    lines += logic("preset", True, supply)
    lines += logic("ref", False, supply)
    if stage:
        return lines + stage_lines(corner, supply)
    lines += [
        "",
        "* pll top level without its output stage, an ammeter between bias and oscillator",
        *top_level(SPICE_LEVELS[1].read_text(), "pll", PLL_PORTS, OUTPUT_STAGE, DRIVEN, ("xvco", "ib_vco")),
        "",
        "* output divider clock gates in reset",
        f"cdivck ckout 0 {load['ck']:.4e}",
        f"cdivckb ckoutb 0 {load['ckb']:.4e}",
    ]
    return lines


def stage_lines(corner, supply):
    return [
        "",
        "* divide-by-1 selected, load low",
        *logic("m1", True, supply),
        *[line for name in ("m2", "m3", "load") for line in logic(name, False, supply)],
        "",
        "* pll top level with its output stage, an ammeter between bias and oscillator",
        *top_level(SPICE_LEVELS[1].read_text(), "pll", PLL_PORTS, (), DRIVEN, ("xvco", "ib_vco")),
        "",
        "* the ADC's clock load",
        f"cload clk_out 0 {STAGE_LOAD}",
        "",
        "* estimated wiring of a schematic output stage, none for an extracted one",
        estimate_lines((corner.folder / "startup_cells.spice").read_text(), "xoutdiv.", "xoutbuf.", "ckout", "ckoutb",
                       "odiv"),
    ]


def operating_point_lines(vdd, code):
    # Guess the tank at one Vgs and vctrl at vmid, the same on both sides so nothing is kicked
    guess = " ".join(f"v({net})={vdd * 0.42:.3f}" for net in ("tp", "tn", "ct"))

    # Guess each bank switch's nodes at 0 V when on and at vmid when off, without which code 1000 at ff
    # finds no operating point
    bank = " ".join(f"v(xvco.{node}{bit})={0 if code >> bit & 1 else vdd / 2:.3f}"
                    for bit in range(4) for node in ("sp", "sn", "sm"))
    return [f".nodeset {guess} v(vctrl)={vdd / 2:.3f} v(vmid)={vdd / 2:.3f}", f".nodeset {bank}"]


def run_with_options(corner, name, build, strategies):
    """Run a deck, repeating it with the next operating point strategy on a varactor overflow.

    The kit varactor's series resistance holds a cosh that a wild Newton step in the operating
    point can overflow. ngspice recovers, but the bench takes every error as a failure, so such a run
    is repeated with another way into the operating point. Any other failure stops the bench.
    """
    for options in strategies:
        try:
            return run_ngspice(build(options), corner.folder, name)
        except BenchError as error:
            if "out of range for cosh" not in str(error) or options == strategies[-1]:
                raise
            print(f"{name}: varactor model overflowed with options '{options}', repeated with the next", flush=True)


def noise_density(corner, load, code, stage=False):
    """Differential noise current across the tank, referred to tp-tn, at its resonance with en high."""
    output = run_with_options(corner, f"noise_{code:04b}",
                              lambda options: noise_deck(corner, load, code, options, stage), START_OPTIONS)
    return printed_number(output, "density"), printed_number(output, "resonance")


def noise_deck(corner, load, code, options, stage=False):
    vdd = corner.vdd
    resets = ("rstb", "stage_rstb") if stage else ("rstb",)
    lines = [
        f"Tank noise at the enabled operating point, code {code:04b}, {corner.name} at {vdd} V"
        + (", output stage in place" if stage else ""),
        "",
        *circuit_lines(corner, vdd, load, code, stage),
        *logic("en", True, vdd),
        "",
        "* dividers held in reset, since their dynamic nodes out of reset leave the operating point undecided",
        *[line for name in resets for line in logic(name, False, vdd)],
        "",
        "* noise input across the tank",
        "iinput tp tn dc 0 ac 1",
        "",
        "* options",
        *operating_point_lines(vdd, code),
        f".options sparse {options}",
        "",
        ".control",
        "set num_threads=1",
        f"noise v(tp,tn) iinput lin 61 {NOISE_BAND[0]:.4e} {NOISE_BAND[1]:.4e}",
        "setplot noise1",
        "let peak = vecmax(onoise_spectrum)",
        "let weight = onoise_spectrum ge peak",
        "let density = mean(inoise_spectrum * weight) / mean(weight)",
        "let resonance = mean(frequency * weight) / mean(weight)",
        "print density resonance",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def power_up_deck(corner, load, options):
    vdd = corner.vdd
    ramp = f"pwl(0 0 {SUPPLY_RAMP:.4e} {vdd})"
    vectors = "v(en) v(vctrl) v(vmid) v(tp) v(tn)"
    lines = [
        f"Preset settling from en at full supply after a {SUPPLY_RAMP * 1e9:.0f} ns ramp, code {FIRST:04b}, "
        f"{corner.name} at {vdd} V",
        "",
        *circuit_lines(corner, ramp, load, FIRST),
        *logic("rstb", False, vdd),
        "",
        "* enable from the logic as soon as the supply is up",
        *rising("en", SUPPLY_RAMP, vdd),
        "",
        "* options",
        f".options method=gear {options}",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {vectors}",
        f"tran 1n {POWER_UP_RUN:.4e} 0 10n",
        f"wrdata power_up.txt {vectors}",
        "rusage everything",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run_name(code, run):
    """Name of a start run's deck: the first length bare, the longer ones with their length."""
    name = f"start_{code:04b}"
    return name if run == START_RUNS[0] else f"{name}_{run * 1e9:.0f}ns"


def tank_noise(density):
    hertz, amplitude, phase = noise_tones(density, *NOISE_BAND, NOISE_TONES, NOISE_SEED)
    return [
        f"* tank noise, {density * 1e12:.2f} pA/sqrt(Hz) from {NOISE_BAND[0] / 1e9:g} to {NOISE_BAND[1] / 1e9:g} GHz, "
        f"{NOISE_TONES} tones, seed {NOISE_SEED}",
        *[f"inoise{k} tp tn sin(0 {a:.4e} {f:.6e} 0 0 {p:.3f})"
          for k, (f, a, p) in enumerate(zip(hertz, amplitude, phase))],
    ]


def start_deck(corner, load, code, density, options, run):
    vectors = "v(en) v(tp) v(tn) i(vsense) i(vdd) " + " ".join(f"v({name})" for name in CLOCKS + (DIVIDED,))
    title = f"Start from en with the supply settled, code {code:04b} with preset, tank noise only, {corner.name} at {corner.vdd} V"
    return from_en_deck(corner, title, circuit_lines(corner, corner.vdd, load, code), {"rstb": EN_AT}, code, density,
                        options, vectors, STEP, EN_AT + run, run_name(code, run))


def from_en_deck(corner, title, circuit, releases, code, density, options, vectors, step, stop, name):
    """A run from en with tank noise, each reset in releases rising at its time, writing the vectors to name.txt."""
    vdd = corner.vdd
    lines = [
        title,
        "",
        *circuit,
        "",
        "* enable, and the dividers or the output stage released as the logic does",
        *rising("en", EN_AT, vdd),
        *[line for reset, at in releases.items() for line in rising(reset, at, vdd)],
        "",
        *tank_noise(density),
        "",
        "* options",
        *operating_point_lines(vdd, code),
        f".options method=trap {options}",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        f"save {vectors}",
        f"tran {step:.3e} {stop:.5e} 0 {step:.3e}",
        f"wrdata {name}.txt {vectors}",
        "rusage everything",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def check_ports(corner):
    text = corner.netlist.read_text()
    for name, ports in (("outdiv", OUTDIV_PORTS), ("outbuf", OUTBUF_PORTS), ("dcc", DCC_PORTS)):
        if ports_of(text, name) != ports:
            raise BenchError(f"{name} ports are {ports_of(text, name)}, expected {ports}")


def power_up(corner, load):
    """Time from en to vctrl within 10 mV of its final value, and where it ends."""
    output = run_with_options(corner, "power_up", lambda options: power_up_deck(corner, load, options),
                              POWER_UP_OPTIONS)
    report_effort(output)
    wave = read_wrdata(corner.folder / "power_up.txt")
    times = wave["time"]
    enable = first_rise(times, wave["v(en)"], corner.vdd / 2)

    # Refuse a run in which the tank started, since its 10 ns step can't follow it
    tank = np.abs(wave["v(tp)"] - wave["v(tn)"])[times >= enable].max()
    if tank > TANK_QUIET:
        raise BenchError(f"the tank started in the preset run ({tank * 1e3:.1f} mV across it)")

    # Settle vctrl in 10 ns windows from en
    cut = windows(times, wave["v(vctrl)"], enable, 10 * WINDOW)
    middle = windows(times, wave["v(vmid)"], enable, 10 * WINDOW)
    share = PRESET_BAND / corner.vdd
    final = tail_value(cut.ends, cut.means, 10 * TAIL, DRIFT * share)
    settled = settling_time(cut.starts, cut.ends, cut.means, final, PRESET_BAND / final, 10 * HOLD) - enable
    return {
        "preset_time_ns": settled * 1e9,
        "preset_vctrl_v": final,
        "preset_vctrl_from_vmid_mv": (final - tail_value(middle.ends, middle.means, 10 * TAIL, DRIFT * share)) * 1e3,
    }


def report_effort(output):
    for line in output.splitlines():
        if "Total analysis time" in line or "Accepted timepoints" in line:
            print("  " + line.strip(), flush=True)


def start(corner, load, code, density, runs):
    """Start from en at one code, run for the first of the lengths at which every part settles."""
    print(f"start at {corner.name}, code {code:04b}: en at {EN_AT * 1e9:.0f} ns, "
          f"run to {(EN_AT + runs[0]) * 1e9:.0f} ns", flush=True)

    def attempt(run):
        name = run_name(code, run)
        if run != runs[0]:
            print(f"start at {corner.name}, code {code:04b}: run to {(EN_AT + run) * 1e9:.0f} ns", flush=True)
        output = run_with_options(corner, name, lambda options: start_deck(corner, load, code, density, options, run),
                                  START_OPTIONS)
        report_effort(output)
        return start_figures(read_wrdata(corner.folder / f"{name}.txt"), corner.vdd, code)

    try:
        run, (figures, worst, which, slowest) = settled_run(runs, attempt)
    except Unsettled as error:
        raise BenchError(f"start at code {code:04b} not settled {runs[-1] * 1e9:.0f} ns after en: {error}") from None

    # Print only the settled run's figures
    print(f"code {code:04b}: settled in the {run * 1e9:.0f} ns run, slowest clock {slowest}, slowest part: {which}",
          flush=True)
    print_figures(figures)
    return worst, run


def start_figures(wave, vdd, code):
    """Figures of one start run, and the time from en until every part has settled.

    Raises Unsettled where a part still moves at the end of the run.
    """
    times = wave["time"]
    tank = wave["v(tp)"] - wave["v(tn)"]

    # Cut the run after en into windows
    enable = first_rise(times, wave["v(en)"], vdd / 2)
    bias = windows(times, wave["i(vsense)"], enable, WINDOW)
    swing = windows(times, tank, enable, WINDOW)
    supply = windows(times, -wave["i(vdd)"], enable, WINDOW)

    # Values at the end of the run
    if swing.swings[-1] < LEAST_SWING:
        raise Unsettled(f"the oscillator had not started at code {code:04b}: {swing.swings[-1]:.3g} V differential "
                        f"peak at the end")
    final = {
        "ib_vco_ua": tail_value(bias.ends, bias.means, TAIL, DRIFT * BIAS_BAND) * 1e6,
        "swing_diff_vpk": tail_value(swing.ends, swing.swings, TAIL, DRIFT * SWING_BAND),
        "supply_ma": tail_value(supply.ends, supply.means, TAIL, SUPPLY_DRIFT) * 1e3,
        "frequency_ghz": frequency(times, tank, times[-1] - TAIL, times[-1]) / 1e9,
    }

    # Settle the bias current and the tank swing
    settled = {
        "bias": settling_time(bias.starts, bias.ends, bias.means, final["ib_vco_ua"] / 1e6, BIAS_BAND, HOLD),
        "swing": settling_time(swing.starts, swing.ends, swing.swings, final["swing_diff_vpk"], SWING_BAND, HOLD),
    }

    # Clocks at full swing, the latest of the four buffer outputs
    clocks = {}
    for name in CLOCKS:
        try:
            clocks[name] = full_swing_start(times, wave[f"v({name})"], vdd, RAIL_SHARE)
        except Unsettled as error:
            raise Unsettled(f"{name} not yet at full swing at code {code:04b}: {error}") from None
        except ValueError as error:
            raise BenchError(f"{name} does not run at full swing at code {code:04b}: {error}") from None
    slowest, settled["clocks"] = latest(clocks)

    # Divider output at full swing and dividing ckfb by exactly 16, to the end of the run
    divided = wave[f"v({DIVIDED})"]
    try:
        settled["divider"] = max(
            full_swing_start(times, divided, vdd, RAIL_SHARE, DIVIDER_CYCLES),
            division_start(times, wave["v(ckfb)"], divided, vdd / 2, DIVIDER_RATIO, DIVIDER_CYCLES,
                           RAIL_SHARE * vdd / 2),
        )
    except Unsettled as error:
        raise Unsettled(f"{DIVIDED} not yet dividing ckfb by {DIVIDER_RATIO} at code {code:04b}: {error}") from None
    except ValueError as error:
        raise BenchError(f"{DIVIDED} does not divide ckfb by {DIVIDER_RATIO} at code {code:04b}: {error}") from None

    which, worst = latest(settled)
    figures = {figure_name(name, code): value for name, value in final.items()}
    for figure, part in (("bias_time_ns", "bias"), ("swing_time_ns", "swing"), ("clock_time_ns", "clocks"),
                         ("divider_time_ns", "divider")):
        figures[figure_name(figure, code)] = (settled[part] - enable) * 1e9
    figures[f"time_{code:04b}_ns"] = (worst - enable) * 1e9
    return figures, worst - enable, which, slowest


def start_bench():
    began = time.process_time()
    corner = corner_from_environment()
    absent = missing_cells(corner, CELLS)
    if absent:
        raise BenchError("cells missing from the netlist: " + ", ".join(absent))
    check_ports(corner)
    (corner.folder / "startup_cells.spice").write_text(cell_library(corner))

    # Measure the output divider's clock load
    load = clock_load(corner)
    print(f"output divider clock load in reset: ck {load['ck'] * 1e15:.1f} fF, ckb {load['ckb'] * 1e15:.1f} fF",
          flush=True)

    # Settle the preset from en at full supply
    print(f"preset at {corner.name}: {SUPPLY_RAMP * 1e9:.0f} ns supply ramp, en at its top, code {FIRST:04b}, "
          f"{POWER_UP_RUN * 1e6:.0f} us", flush=True)
    print_figures(power_up(corner, load))

    # Start from en at each code, its tank noise sized at the enabled operating point. The second code
    # begins at the length that the first one needed, since the two codes settle alike
    times = {}
    runs = START_RUNS
    for code in CODES:
        density, resonance = noise_density(corner, load, code)
        print(f"code {code:04b}: tank noise {density * 1e12:.2f} pA/sqrt(Hz) at {resonance / 1e9:.3f} GHz", flush=True)
        times[f"{code:04b}"], run = start(corner, load, code, density, runs)
        runs = runs[runs.index(run):]

    # Take the slower code as the start time
    which, worst = latest(times)
    print(f"slower start at code {which}", flush=True)
    print_figures({"time_ns": worst * 1e9})
    print(f"bench CPU {time.process_time() - began:.1f} s in python, {children_cpu():.1f} s in ngspice")


# output stage start
def duty_bench():
    """The duty bench's module, for its signoff run reader and its record writer."""
    spec = importlib.util.spec_from_file_location("outdiv_bench", ROOT / "benches" / "outdiv.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def stage_start_deck(corner, code, density, options):
    title = (f"Output stage start from en, code {code:04b} with preset, divide-by-1, rstb {RESET_CYCLES} and "
             f"stage_rstb {STAGE_CYCLES} logic cycles after en, {corner.name} at {corner.vdd} V")
    vectors = " ".join(f"v({name})" for name in STAGE_VECTORS)
    return from_en_deck(corner, title, circuit_lines(corner, corner.vdd, None, code, stage=True),
                        {"rstb": RELEASE, "stage_rstb": STAGE_RELEASE}, code, density, options, vectors, STAGE_STEP,
                        STAGE_RELEASE + STAGE_RUN, "stage_start")


def stage_figures(wave, vdd):
    """Figures of the output stage's start, with the reason in place of any that could not be read."""
    times = wave["time"]
    tank = wave["v(tp)"] - wave["v(tn)"]
    output = wave["v(clk_out)"]
    trim = wave["v(trim)"]

    # Read the tank at the stage's release, and its frequency after it, which sets the divide-by-1 period
    figures = {"swing": windows(times, tank, STAGE_RELEASE - WINDOW, WINDOW).swings[0]}
    try:
        figures["hertz"] = frequency(times, tank, STAGE_RELEASE, times[-1])
    except ValueError as error:
        figures["hertz"] = f"not measured: {error}"

    # Count f16 against the tank over 16 while only the feedback divider runs
    divided = [at for at, sign in full_swing_edges(times, wave["v(f16)"], vdd, RAIL_SHARE) if sign > 0]
    first = [at for at in divided if at >= RELEASE]
    figures["f16_first"] = first[0] - RELEASE if first else "no full-swing rising edge of f16 after rstb"
    figures["f16_rises"] = sum(1 for at in divided if COUNT_FROM <= at < STAGE_RELEASE)
    cycles = crossings(times, tank, 0.0, "rise", hysteresis=TANK_HYSTERESIS)
    figures["tank_sixteenths"] = np.count_nonzero((cycles >= COUNT_FROM) & (cycles < STAGE_RELEASE)) / DIVIDER_RATIO

    # Count the output's edges and its highest level before the stage's release, and find its first rise after
    edges = full_swing_edges(times, output, vdd, RAIL_SHARE)
    figures["early_edges"] = sum(1 for at, _ in edges if at < STAGE_RELEASE)
    figures["early_peak"] = float(output[times < STAGE_RELEASE].max())
    first = [at for at, sign in edges if sign > 0 and at >= STAGE_RELEASE]
    figures["first_rise"] = first[0] - STAGE_RELEASE if first else "no full-swing rising edge after stage_rstb"

    # Read trim at the stage's release and at the end
    figures["trim_release"] = float(np.interp(STAGE_RELEASE, times, trim))
    figures["trim_end"] = float(trim[-1])

    # Read the duty in windows from the stage's release and the time it settles
    if isinstance(figures["hertz"], str):
        count = int(np.floor((times[-1] - STAGE_RELEASE) / DUTY_WINDOW + 1e-6))
        figures["windows"] = [(STAGE_RELEASE + index * DUTY_WINDOW, None, "no tank frequency")
                              for index in range(count)]
    else:
        figures["windows"] = window_duties(times, output, STAGE_RELEASE, DUTY_WINDOW, 1 / figures["hertz"], vdd=vdd,
                                           latency=STAGE_LATENCY)
    try:
        figures["settled"] = duty_settling([duty for _, duty, _ in figures["windows"]], DUTY_WINDOW, DUTY_BAND,
                                           DUTY_HOLD)
    except Unsettled as error:
        figures["settled"] = f"not settled within the run: {error}"
    return figures


def stage_failures(figures):
    failures = []
    if abs(figures["f16_rises"] - figures["tank_sixteenths"]) > COUNT_SLACK:
        failures.append(f"f16 rose {figures['f16_rises']} times while stage_rstb was low, against "
                        f"{figures['tank_sixteenths']:.2f} sixteenths of the tank's cycles")
    if figures["early_edges"]:
        failures.append(f"clk_out gave {figures['early_edges']} full-swing edges before stage_rstb")
    for name in ("f16_first", "first_rise", "settled"):
        if isinstance(figures[name], str):
            failures.append(figures[name])
    return failures


def stage_start(folder, record, corner_name):
    """Run the whole pll with its output stage from en through both resets and write the corner's section of the
    record."""
    outdiv = duty_bench()
    folder = Path(folder).resolve()
    header, vdd, temp, init = outdiv.signoff_run(folder, corner_name, run="base", bench="startup")
    os.environ["SPICE_USERINIT_DIR"] = str(init)
    netlist = header.parent / "cells.spice"
    if not netlist.is_file():
        raise BenchError(f"the signoff sim run wrote no {netlist}")
    corner = Corner(name=corner_name, vdd=vdd, header=header, netlist=netlist, folder=folder / "start")
    corner.folder.mkdir(parents=True, exist_ok=True)
    absent = missing_cells(corner, CELLS)
    if absent:
        raise BenchError("cells missing from the netlist: " + ", ".join(absent))
    check_ports(corner)
    (corner.folder / "startup_cells.spice").write_text(cell_library(corner))
    view = stage_views(netlist.read_text())
    cpu = CpuParts()

    # Size the tank noise with the stage in place
    density, resonance = noise_density(corner, None, FIRST, stage=True)
    print(f"code {FIRST:04b}: tank noise {density * 1e12:.2f} pA/sqrt(Hz) at {resonance / 1e9:.3f} GHz", flush=True)
    cpu.close("noise run")

    # Run from en through the stage's release
    stop = STAGE_RELEASE + STAGE_RUN
    print(f"output stage start at {corner_name}, {vdd} V, {temp:g} C: en at {EN_AT * 1e9:g} ns, rstb at "
          f"{RELEASE * 1e9:g} ns, stage_rstb at {STAGE_RELEASE * 1e9:g} ns, run to {stop * 1e9:g} ns", flush=True)
    stale = corner.folder / "stage_start.txt"
    if stale.exists():
        stale.unlink()
    output = run_with_options(corner, "stage_start", lambda options: stage_start_deck(corner, FIRST, density, options),
                              START_OPTIONS)
    report_effort(output)
    cpu.close("start run")

    figures = stage_figures(read_wrdata(corner.folder / "stage_start.txt"), vdd)
    seconds = sum(cpu.parts.values())
    failures = stage_failures(figures)
    write_stage_record(outdiv, Path(record), corner, temp, view, density, figures, failures, seconds)
    for failure in failures:
        print(f"output stage start at {corner_name}: {failure}", flush=True)
    print(f"output stage start at {corner_name}: {'FAIL' if failures else 'pass'}, {seconds:.0f} s of ngspice CPU, "
          f"record in {record}", flush=True)
    return 1 if failures else 0


def number(value, unit, scale=1.0, digits=3):
    """A figure with its unit, or the reason it was not measured."""
    return value if isinstance(value, str) else f"{value * scale:.{digits}f} {unit}"


def write_stage_record(outdiv, record, corner, temp, view, density, figures, failures, seconds):
    """Replace this corner's section of the record and keep the others."""
    run = corner.folder.relative_to(ROOT)
    base = (corner.folder.parent / "base").relative_to(ROOT)
    lines = [
        f"## {corner.name}",
        "",
        f"Run in `{run}` at {corner.name}, {corner.vdd:g} V and {temp:g} °C, with the header and start-up file of "
        f"the signoff sim startup run in `{base}` and the {view} netlists of that run. The tank noise was sized "
        f"at {density * 1e12:.2f} pA/sqrt(Hz). `en` rises at {EN_AT * 1e9:g} ns, `rstb` at {RELEASE * 1e9:g} ns and "
        f"`stage_rstb` at {STAGE_RELEASE * 1e9:g} ns, and the run ends at {(STAGE_RELEASE + STAGE_RUN) * 1e9:g} ns. "
        f"It took {seconds:.0f} s of ngspice CPU. This section is written by `make stage-start CORNER={corner.name}`.",
        "",
        "| Figure | Value |",
        "|---|---|",
        f"| First full-swing rise of `f16` after `rstb` | {number(figures['f16_first'], 'ns', 1e9)} |",
        f"| Rises of `f16` from {(COUNT_FROM - EN_AT) * 1e9:g} ns after `en` until `stage_rstb` | "
        f"{figures['f16_rises']} |",
        f"| Tank cycles over 16 in the same stretch | {figures['tank_sixteenths']:.2f} |",
        f"| Tank differential peak over the 1 ns before `stage_rstb` | {number(figures['swing'], 'V')} |",
        f"| Full-swing edges of `clk_out` before `stage_rstb` | {figures['early_edges']} |",
        f"| Highest level of `clk_out` before `stage_rstb` | {number(figures['early_peak'], 'V')} |",
        f"| Tank frequency after `stage_rstb` | {number(figures['hertz'], 'GHz', 1e-9, 4)} |",
        f"| First rising edge of `clk_out` after `stage_rstb` | {number(figures['first_rise'], 'ns', 1e9)} |",
        f"| `trim` at `stage_rstb` (half the supply is {corner.vdd / 2:g} V) | "
        f"{number(figures['trim_release'], 'V', 1, 4)} |",
        f"| `trim` at the end of the run | {number(figures['trim_end'], 'V', 1, 4)} |",
        "",
        "| Window after `stage_rstb`, ns | Duty, % |",
        "|---|---|",
    ]
    for opens, duty, reason in figures["windows"]:
        start = (opens - STAGE_RELEASE) * 1e9
        value = f"{duty:.2f}" if duty is not None else f"not measured: {reason}"
        lines.append(f"| {start:.0f} to {start + DUTY_WINDOW * 1e9:.0f} | {value} |")
    lines.append("")
    settled = figures["settled"]
    if isinstance(settled, str):
        lines.append(f"The duty is {settled}.")
    else:
        last = figures["windows"][-1][1]
        lines.append(f"The duty settles {settled * 1e9:.0f} ns after `stage_rstb`, from where every window lies "
                     f"within {DUTY_BAND:g} points of the last window's {last:.2f}%.")
    lines.append("")
    if failures:
        lines.append("The run fails: " + "; ".join(failures) + ".")
    else:
        lines.append("The run passes: `f16` counted the tank over 16 while `stage_rstb` was low, `clk_out` gave no "
                     "full-swing edge before `stage_rstb`, and it started and settled after it.")
    section = "\n".join(lines) + "\n"

    # Keep the other corners' sections
    title = [
        "# Output stage start-up",
        "",
        f"The sequencer raises `rstb` {RESET_CYCLES} logic cycles ({RESET_CYCLES * LOGIC_CYCLE * 1e9:g} ns) after "
        "`en`, which starts `fbdiv`, so that `f16` counts for the band search. It holds the output stage (`outdiv` "
        "and `dcc`) in reset with `stage_rstb` until the search has ended, and raises it with the release of "
        "`preset`, about 9 µs after `en`. A transistor run of 9 µs at 4 GHz is out of reach, so these runs raise "
        f"`stage_rstb` {STAGE_CYCLES} logic cycles ({STAGE_CYCLES * LOGIC_CYCLE * 1e9:g} ns) after `en`, at the end "
        "of the start step, where the sequencer raises it when the bank override skips the search. That time "
        "stands in for the end of the search. The runs hold the bank at code 1000 throughout, whereas the search "
        "steps the code through the bank while the stage is held, so they show the stage held still beside a "
        "running `fbdiv` and its start from a running oscillator, not the search itself.",
        "",
        "Each section comes from one transistor run of the whole pll with its output stage (`outdiv`, `outbuf` and "
        "`dcc`), 150 fF on `clk_out` and the output stage's wiring estimate where the stage is a schematic. `preset` "
        "is high, the reference is low and divide-by-1 is selected. The tank is started by its own noise, as in the "
        "start-up bench, and every logic input is driven through 1 kΩ.",
        "",
        f"`f16` is counted from {(COUNT_FROM - RELEASE) * 1e9:g} ns after `rstb` until `stage_rstb` and must agree "
        f"with the tank's rising zero crossings over 16 within {COUNT_SLACK} count. A full-swing edge runs from "
        "within 10% of one rail to within 10% of the other, and `clk_out` must give none before `stage_rstb`. The "
        f"duty of `clk_out` is read in {DUTY_WINDOW * 1e9:g} ns windows from `stage_rstb`, the first from the third "
        "rising edge after `stage_rstb`, as the duty bench reads a mode that has just started, and the others over "
        "their whole cycles. Every cycle must lie within 5% of the tank's period, so a window that holds a wrong "
        "cycle is not measured. The duty has settled from the start of the stretch of windows, running to the end "
        f"of the run, that lie within {DUTY_BAND:g} points of the last window, and the stretch must last at least "
        f"{DUTY_HOLD} windows.",
        "",
    ]
    outdiv.replace_section(record, title, corner.name, section)


def main():
    parser = argparse.ArgumentParser(description="Start-up bench")
    parser.add_argument("--stage-start", metavar="FOLDER", help="run the output stage's start from a signoff sim run")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--record", default=str(ROOT / "runs" / "output_stage_start.md"))
    arguments = parser.parse_args()
    if arguments.stage_start:
        sys.exit(stage_start(arguments.stage_start, arguments.record, arguments.corner))
    start_bench()


if __name__ == "__main__":
    run_bench(main, "startup")
