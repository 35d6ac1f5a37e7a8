#!/usr/bin/env python3
"""Closed transistor loop at one corner: preset, phase step, lock."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sawyer.deck import BenchError, cell_library, corner_from_environment, missing_cells, run_bench, run_ngspice
from sawyer import loopmeas, waves
from sawyer.fit import loop_parameters
from sawyer.loopmodel import model_offsets_ps, step_error_pct
from sawyer.pfdcp_measure import spur_dbc, tone_amplitude

F_REF = 125e6
N_DIV = 32
F_TARGET = F_REF * N_DIV
PHASE_STEP = 200e-12
LAST_CYCLES = 16
CELLS = ["bias", "pfd", "chargepump", "loopfilter", "vco", "clkbuf", "etspc_div2", "tspc_div2", "outdiv", "outbuf"]
BEHAVIOURAL = os.environ.get("LOOP_BEHAVIOURAL", "").split()
RUN_NS = 500
STOP_NS = float(os.environ.get("LOOP_STOP_NS", RUN_NS))
CPU_RECORD = os.environ.get("LOOP_CPU_RECORD")
OSC_SEARCH_RUNS = 6
VCTRL_SEARCH_RUNS = 4


def header_lines(corner):
    return [
        f".include {corner.header}",
        ".include loop_cells.spice",
        ".options method=trap reltol=1e-4",
    ]


def bits(code):
    return [(code >> bit) & 1 for bit in range(4)]


def oscillator_deck(corner, code, vctrl):
    """Oscillator, coil and both buffer loads, control forced through 1 kOhm."""
    vdd = corner.vdd
    band = "\n".join(f"vb{bit} b{bit} 0 {vdd * level}" for bit, level in enumerate(bits(code)))
    return "\n".join([
        f"* oscillator at code {code:04b} and vctrl {vctrl:.4f} V, corner {corner.name}",
        *header_lines(corner),
        f"vdd vdd 0 {vdd}",
        f"ven en 0 {vdd}",
        band,
        f"vctrl vctrlsrc 0 {vctrl}",
        "rctrl vctrlsrc vctrl 1k",
        "xbias vdd 0 en ib_cp ib_vco vmid bias",
        ".ic v(tp)=0.75 v(tn)=0.65",
        "xvco vdd 0 en vctrl vmid b0 b1 b2 b3 ib_vco tp tn ct vco",
        "xcoil tp tn ct coil",
        "xbuffb vdd 0 tp tn ck1 ck1b clkbuf",
        "xbufout vdd 0 tp tn ck2 ck2b clkbuf",
        "cwtp tp 0 20f",
        "cwtn tn 0 20f",
        "cl1 ck1 0 10f",
        "cl1b ck1b 0 10f",
        "cl2 ck2 0 30f",
        "cl2b ck2b 0 30f",
        "rib_cp ib_cp vdd 10k",
        ".control",
        "set num_threads=1",
        "save v(tp) v(tn)",
        "tran 5p 14n 0",
        "meas tran tstart when v(tp)=v(tn) rise=10",
        "meas tran tstop when v(tp)=v(tn) rise=50",
        "let fosc = 40/(tstop-tstart)",
        "print fosc",
        ".endc",
        ".end",
    ])


def printed_value(output, label):
    """Number after '=' on the first line of ngspice output that starts with the label."""
    for line in output.splitlines():
        if line.strip().startswith(label) and "=" in line:
            return float(line.split("=")[1].split()[0])
    raise BenchError(f"ngspice printed no '{label}'")


def oscillator_frequency(corner, code, vctrl, count):
    output = run_ngspice(oscillator_deck(corner, code, vctrl), corner.folder, f"osc_{count:02d}")
    try:
        return printed_value(output, "fosc")
    except BenchError:
        raise BenchError(f"no frequency measured at code {code:04b}, vctrl {vctrl}") from None


def choose_band(corner, vmid):
    """Binary band search at vmid, then the nearer of the two codes around 4.0 GHz."""
    count = 0
    measured = {}

    def frequency(code):
        nonlocal count
        if code not in measured:
            if count >= OSC_SEARCH_RUNS:
                raise BenchError("band search ran out of runs")
            measured[code] = oscillator_frequency(corner, code, vmid, count)
            count += 1
            print(f"  code {code:04b} at vmid: {measured[code] / 1e9:.4f} GHz", flush=True)
        return measured[code]

    code = 0
    for bit in (3, 2, 1, 0):
        trial = code | (1 << bit)
        # a higher code adds capacitance, so keep the bit while the frequency stays above target
        if frequency(trial) > F_TARGET:
            code = trial
    neighbour = code + 1 if code < 15 else code - 1
    best = min((code, neighbour), key=lambda c: abs(frequency(c) - F_TARGET))
    return best, measured


def find_vctrl(corner, code, vmid, first):
    """Secant search of vctrl for 4.0 GHz at the chosen code."""
    low, high = 0.35, corner.vdd - 0.41
    points = [(vmid, first)]
    vctrl = vmid + 0.05
    for count in range(VCTRL_SEARCH_RUNS):
        frequency = oscillator_frequency(corner, code, vctrl, 20 + count)
        print(f"  vctrl {vctrl:.4f} V: {frequency / 1e9:.5f} GHz", flush=True)
        points.append((vctrl, frequency))
        (v0, f0), (v1, f1) = points[-2], points[-1]
        if abs(f1 - F_TARGET) < 0.2e6:
            break
        if f1 == f0:
            raise BenchError("oscillator frequency does not move with vctrl")
        vctrl = v1 + (F_TARGET - f1) * (v1 - v0) / (f1 - f0)
        vctrl = min(max(vctrl, low), high)
    vctrl, frequency = min(points, key=lambda point: abs(point[1] - F_TARGET))
    gain = (points[-1][1] - points[-2][1]) / (points[-1][0] - points[-2][0])
    return vctrl, frequency, gain


def loop_deck(corner, code, vctrl, ref_delay, stop_ns, wrdata=None, probe_first_edge=False):
    """Whole PLL in divide-by-1 mode into the ADC's 150 fF load."""
    vdd = corner.vdd
    band = "\n".join(f"vb{bit} band{bit} 0 {vdd * level}" for bit, level in enumerate(bits(code)))
    rise = 50e-12
    if probe_first_edge:
        reference = "vref refsrc 0 0"
    else:
        reference = f"vref refsrc 0 pulse(0 {vdd} {ref_delay - rise / 2:.6e} {rise} {rise} {0.5 / F_REF - rise:.6e} {1 / F_REF})"
    control = [
        ".control",
        "set num_threads=1",
        "save v(ref) v(fb) i(vdd) v(xpll.vctrl)",
    ]
    if probe_first_edge:
        control += [f"tran 5p {stop_ns}n 0", "meas tran tfirst when v(fb)=" + f"{vdd / 2}" + " rise=1"]
    else:
        control += [
            f"tran 5p {stop_ns}n 0",
            "set wr_singlescale",
            "set wr_vecnames",
            "option numdgt=12",
            f"wrdata {wrdata} v(ref) v(fb) i(vdd) v(xpll.vctrl)",
        ]
    control += ["rusage everything", ".endc", ".end"]
    return "\n".join([
        f"* whole loop at {corner.name}, code {code:04b}, preset vctrl {vctrl:.4f} V, divide-by-1",
        *header_lines(corner),
        f"vdd vdd 0 {vdd}",
        f"ven ensrc 0 {vdd}",
        "ren ensrc en 1k",
        f"vrstb rstbsrc 0 pwl(0 0 3n 0 3.05n {vdd})",
        "rrstb rstbsrc rstb 1k",
        f"vload loadsrc 0 pwl(0 0 4n 0 4.05n {vdd} 5n {vdd} 5.05n 0)",
        "rload loadsrc load 1k",
        "vpreset preset 0 0",
        f"vm1 m1 0 {vdd}",
        "vm2 m2 0 0",
        "vm3 m3 0 0",
        band,
        reference,
        "rref refsrc ref 1k",
        "xpll vdd 0 en ref band0 band1 band2 band3 preset m1 m2 m3 load rstb clk_out fb f16 pll",
        "cload clk_out 0 150f",
        f".ic v(xpll.vctrl)={vctrl:.5f} v(xpll.xlf.zero)={vctrl:.5f} v(xpll.tp)=0.75 v(xpll.tn)=0.65",
        *control,
    ])


def record_cpu_time(corner, output, stop_ns):
    """Write the timing record that decides between the whole loop and the two-run form."""
    seconds = printed_value(output, "Total analysis time (seconds)")
    accepted = printed_value(output, "Accepted timepoints")
    rejected = printed_value(output, "Rejected timepoints")
    cycles = stop_ns * 1e-9 * F_TARGET
    per_run = seconds * RUN_NS / stop_ns
    text = "\n".join([
        "# CPU time of the whole transistor loop",
        "",
        f"Written by `make cpu-time` (benches/loop.py with LOOP_CPU_RECORD set): {stop_ns:.0f} ns of the whole",
        f"transistor deck at {corner.name}, closed loop from the bench's own preset, one ngspice thread,",
        "with the stock ngspice build that CI runs.",
        "",
        "| Figure | Value |",
        "|---|---|",
        f"| Simulated time | {stop_ns:.0f} ns ({cycles:.0f} oscillator cycles) |",
        f"| Accepted steps | {accepted:.0f} |",
        f"| Rejected steps | {rejected:.0f} |",
        f"| Accepted steps a cycle | {accepted / cycles:.1f} |",
        f"| CPU time | {seconds:.1f} s |",
        f"| CPU time for the bench's {RUN_NS} ns, extrapolated | {per_run / 60:.1f} min |",
        "",
    ])
    Path(CPU_RECORD).write_text(text)
    print(text, flush=True)


def main():
    corner = corner_from_environment()
    absent = missing_cells(corner, CELLS, BEHAVIOURAL)
    if absent:
        raise BenchError("cells missing from the netlist: " + ", ".join(absent))
    # Keep the loop library apart from the run folder's cells.spice, which the fitting benches include
    (corner.folder / "loop_cells.spice").write_text(cell_library(corner, BEHAVIOURAL))
    if BEHAVIOURAL:
        print("behavioural blocks: " + " ".join(BEHAVIOURAL), flush=True)
    vmid = corner.vdd / 2

    print(f"loop at {corner.name}: band search at vmid", flush=True)
    code, measured = choose_band(corner, vmid)
    print(f"  chosen code {code:04b}", flush=True)
    vctrl, frequency, gain = find_vctrl(corner, code, vmid, measured[code])
    print(f"  preset vctrl {vctrl:.4f} V for {frequency / 1e9:.5f} GHz, gain {gain / 1e6:.1f} MHz/V", flush=True)

    # Fit the model at this corner before the long run, so a failed fit costs little
    model_fit = None
    if not CPU_RECORD:
        print("model parameters at this corner", flush=True)
        model_fit, shift = loop_parameters(corner, corner.folder / "fit", code, vctrl, frequency)
        for note in model_fit.notes:
            print(f"  {note}", flush=True)

    print("first feedback edge with the loop open", flush=True)
    output = run_ngspice(loop_deck(corner, code, vctrl, 0, 30, probe_first_edge=True), corner.folder, "loop_probe")
    try:
        first = printed_value(output, "tfirst")
    except BenchError:
        raise BenchError("the feedback divider gave no edge in 30 ns") from None
    print(f"  first feedback edge at {first * 1e9:.4f} ns", flush=True)

    print(f"closed loop for {STOP_NS:.0f} ns, reference {PHASE_STEP * 1e12:.0f} ps early", flush=True)
    data = corner.folder / "loop.txt"
    output = run_ngspice(loop_deck(corner, code, vctrl, first - PHASE_STEP, STOP_NS, wrdata=data.name), corner.folder, "loop")
    for line in output.splitlines():
        if "Total analysis time" in line or "Accepted timepoints" in line:
            print("  " + line.strip(), flush=True)

    if CPU_RECORD:
        record_cpu_time(corner, output, STOP_NS)
        return

    waveforms = waves.read_wrdata(data)
    time = waveforms["time"]
    ref_edges = waves.crossings(time, waveforms["v(ref)"], corner.vdd / 2, "rise")
    fb_edges = waves.crossings(time, waveforms["v(fb)"], corner.vdd / 2, "rise")
    offsets = loopmeas.edge_offsets_ps(ref_edges, fb_edges)
    lock_error = loopmeas.lock_error_ps(ref_edges, fb_edges, last=LAST_CYCLES)
    frequency_error = loopmeas.frequency_error_ppm(fb_edges, F_REF, last=LAST_CYCLES, absolute=True)
    window_end = ref_edges[-1]
    window_start = ref_edges[-1 - LAST_CYCLES]
    power = loopmeas.power_mw(time, waveforms["i(vdd)"], corner.vdd, window_start, window_end)
    drift = loopmeas.settling_drift_ps(ref_edges, fb_edges, window=LAST_CYCLES, absolute=True)

    # Take the spur from the loop's own control ripple over the last window
    ripple = tone_amplitude(time, waveforms["v(xpll.vctrl)"], F_REF, window_start, LAST_CYCLES)
    spur = spur_dbc(gain, ripple, F_REF)

    print(f"first offset {offsets[0]:.1f} ps, last offset {offsets[-1]:.1f} ps", flush=True)

    # Compare the whole phase-step response with the model's, cycle by cycle
    response = loopmeas.edge_offsets_ps(ref_edges, fb_edges, last=ref_edges.size)
    print(f"model response over {response.size} reference cycles", flush=True)
    model = model_offsets_ps(model_fit.parameters, corner.folder / "model", vctrl, PHASE_STEP * 1e12, response.size)
    step_error = step_error_pct(response, model, PHASE_STEP * 1e12)
    with open(corner.folder / "step_response.txt", "w") as record:
        record.write("cycle transistor_ps model_ps\n")
        for cycle, (ours, theirs) in enumerate(zip(response, model)):
            record.write(f"{cycle} {ours:.3f} {theirs:.3f}\n")
    figures = {
        "band_code": f"{code}",
        "preset_vctrl_v": f"{vctrl:.4f}",
        "vco_gain_mhz_per_v": f"{gain / 1e6:.2f}",
        "lock_error_ps": f"{lock_error:.3f}",
        "frequency_error_ppm": f"{frequency_error:.3f}",
        "power_mw": f"{power:.3f}",
        "settle_drift_ps": f"{drift:.3f}",
        "ripple_mv": f"{ripple * 1e3:.4f}",
        "spur_dbc": f"{spur:.2f}",
        "step_error_pct": f"{step_error:.2f}",
    }
    text = "".join(f"{name} = {value}\n" for name, value in figures.items())
    print(text, end="")

    # Record the figures, which marks a finished run for make loop
    (corner.folder / "figures.txt").write_text(text)


if __name__ == "__main__":
    run_bench(main, "loop")
