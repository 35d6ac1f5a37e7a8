#!/usr/bin/env python3
"""Loop model bench"""

import math
import os
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sawyer.deck import (  # noqa: E402
    BenchError, CpuParts, children_cpu, corner_from_environment, print_figures, run_bench, split_subcircuits,
)
from sawyer.coldstart import lock_times  # noqa: E402
from sawyer.fit import fit_model  # noqa: E402
from sawyer.loopmodel import (  # noqa: E402
    ModelError, bandwidth_hz, closed_loop_gain, crossover_hz, model_offsets_ps, phase_margin_deg,
    sampled_closed_loop_gain, sampled_phase_margin_deg, sine_response,
)

CELLS = ["bias", "pfd", "chargepump", "loopfilter", "vco", "clkbuf", "etspc_div2", "tspc_div2", "outdiv", "outbuf", "dcc"]

# The sampled loop's bandwidth lies 2.6 to 10.1% below the half-period lag form's over the loops
# that the bandwidth and margin rows admit, never above it
BANDWIDTH_CHECK_PCT = (-12.0, 2.0)

# The model against its own sampled linear loop at each modulation frequency
SINE_MAGNITUDE_PCT = 2.0
SINE_PHASE_DEG = 1.0

# Large step from the preset, as the transistor loop runs it
LARGE_STEP_PS = 200.0
LARGE_STEP_CYCLES = 62

PARAMETER_FILE = "pll_model.par"


def header_line(corner):
    folder = os.path.relpath(corner.folder.resolve(), ROOT)
    return (f"written by benches/model.py from its run at {corner.name} "
            f"(signoff sim signoff/pll.toml model --corner {corner.name}), run folder {folder}")


def loop_figures(parameters):
    """Bandwidth and margin from the loop's equations with the half-period sampling lag."""
    linear = parameters.linear()
    return linear, {
        "bw_mhz": bandwidth_hz(linear) / 1e6,
        "pm_deg": phase_margin_deg(linear),
        "crossover_mhz": crossover_hz(linear) / 1e6,
        "pm_sampled_deg": sampled_phase_margin_deg(linear),
    }


def sine_figures(parameters, linear, folder, bandwidth):
    """The model's own closed loop from a small sinusoidal reference phase modulation."""
    response = sine_response(parameters, folder, bandwidth)
    sampled = sampled_closed_loop_gain(linear, response.frequency_hz)
    continuous = closed_loop_gain(linear, response.frequency_hz)
    magnitude = np.abs(np.abs(response.transfer) / np.abs(sampled) - 1) * 100
    phase = np.abs(np.degrees(np.angle(response.transfer / sampled)))
    model_bandwidth = response.bandwidth_hz()
    for f, model, equation in zip(response.frequency_hz, response.transfer, continuous):
        print(f"  {f / 1e6:7.3f} MHz: model {20 * math.log10(abs(model)):+7.3f} dB, "
              f"equations {20 * math.log10(abs(equation)):+7.3f} dB")
    return {
        "bw_model_mhz": model_bandwidth / 1e6,
        "bw_check_pct": (model_bandwidth / bandwidth - 1) * 100,
        "sine_magnitude_error_pct": float(magnitude.max()),
        "sine_phase_error_deg": float(phase.max()),
    }


def large_step_figures(parameters, folder):
    """The transistor loop's 200 ps step from the preset, which the model must settle."""
    offsets = model_offsets_ps(parameters, folder, parameters.lock_vctrl(), LARGE_STEP_PS, LARGE_STEP_CYCLES)
    print("  offsets (ps) every 8 cycles: " + " ".join(f"{value:.1f}" for value in offsets[::8]))
    return {"large_step_last_ps": float(np.max(np.abs(offsets[-16:])))}


def fit_figures(fit):
    parameters = fit.parameters
    vctrl = parameters.lock_vctrl()
    low, high = fit.currents.compliance(parameters.vdd / 2)
    middle = parameters.vdd / 2
    figures = {
        "lock_code": parameters.lock_code,
        "lock_vctrl_v": vctrl,
        "kvco_mhz_per_v": -parameters.gain(parameters.lock_code, vctrl) / 1e6,
        "slope_null_ua": parameters.slope_null_a * 1e6,
        "slope_minus60_ua": parameters.slope_minus60_a * 1e6,
        "slope_plus60_ua": parameters.slope_plus60_a * 1e6,
        "pump_share_at_lock": parameters.pump_share(vctrl),
        "null_lag_ps": parameters.null_lag_s * 1e12,
        "reset_ps": parameters.reset_s * 1e12,
        "source_ua": float(np.interp(middle, fit.currents.volts, fit.currents.source_a)) * 1e6,
        "sink_ua": float(np.interp(middle, fit.currents.volts, fit.currents.sink_a)) * 1e6,
        "pump_low_v": low,
        "pump_high_v": high,
        "r_kohm": parameters.r_ohm / 1e3,
        "c1_pf": parameters.c1_f * 1e12,
        "c2_pf": parameters.c2_f * 1e12,
        "c2_mim_pf": fit.filter.c2_mim_f * 1e12,
        "varactor_pf": fit.oscillator.ctrl_cap_f * 1e12,
        "pump_cap_pf": fit.filter.pump_f * 1e12,
        "wiring_pf": fit.wiring_f * 1e12,
        "filter_fit_error_pct": fit.filter.worst_error * 100,
        "vmid_v": parameters.vmid,
        "preset_us": parameters.preset_s * 1e6,
        "preset_fit_error_pct": fit.preset.error * 100,
        "table_low_v": parameters.table_low_v,
        "table_high_v": parameters.table_high_v,
        "startup_ns": parameters.startup_s * 1e9,
    }
    for name in ("bias", "swing", "clocks"):
        figures[f"startup_{name}_ns"] = fit.start[name] * 1e9
    figures["tank_noise_pa"] = fit.noise_density * 1e12
    if math.isfinite(fit.pump.icp_a):
        figures["icp_ua"] = fit.pump.icp_a * 1e6
    return figures


def main():
    began = time.process_time()
    corner = corner_from_environment()
    cells = split_subcircuits(corner.netlist.read_text())
    absent = [name for name in CELLS if name not in cells]
    if absent:
        raise BenchError("cells missing from the netlist: " + ", ".join(absent))

    # Fit the parameters from the blocks at this corner
    fit = fit_model(corner, corner.folder, header=header_line(corner))
    cpu = CpuParts()
    for note in fit.notes:
        print(f"fallback: {note}")
    parameters = fit.parameters
    linear = parameters.linear()
    print(f"model at {corner.name}: code {parameters.lock_code:04b} locks at {parameters.lock_vctrl():.4f} V, "
          f"gain {linear.kvco_hz_per_v / 1e6:.2f} MHz/V, slope at the null {linear.slope_a * 1e6:.1f} uA, "
          f"R {linear.r_ohm / 1e3:.2f} kOhm, C1 {linear.c1_f * 1e12:.3f} pF, C2 {linear.c2_f * 1e12:.4f} pF, "
          f"start-up {parameters.startup_s * 1e9:.1f} ns, preset {parameters.preset_s * 1e6:.3f} us", flush=True)

    # Write the corner's parameter file, which every later run of the model reads
    parameter_file = corner.folder / PARAMETER_FILE
    parameters.write(parameter_file)
    print(f"parameters written to {parameter_file}", flush=True)

    # Take bandwidth and margin from the loop's equations
    linear, figures = loop_figures(parameters)

    # Check them against the model's response to a sinusoidal phase modulation
    folder = corner.folder / "model"
    print(f"model: 3 ps reference phase modulation around {figures['bw_mhz']:.3f} MHz", flush=True)
    figures.update(sine_figures(parameters, linear, folder, figures["bw_mhz"] * 1e6))
    cpu.close("model, phase modulation")

    # Settle the transistor loop's large step
    print(f"model: {LARGE_STEP_PS:g} ps step from the preset, {LARGE_STEP_CYCLES} cycles", flush=True)
    figures.update(large_step_figures(parameters, folder))
    cpu.close("model, large step")

    # Start cold under the logic at each reference placement
    print("model: cold start under the logic, from en to lock", flush=True)
    starts = lock_times(parameter_file, corner.folder / "coldstart")
    cpu.close("model, cold start under the logic")
    for name, misses in starts.misses.items():
        for line in misses:
            print(f"cold start {name}: {line}")
    if not math.isfinite(starts.worst_us):
        raise ModelError(f"cold start {starts.worst_name} never locked")
    figures["lock_time_us"] = starts.worst_us

    figures.update(fit_figures(fit))
    print_figures(figures)
    print("\n".join(f"model CPU, {name}: {seconds:.1f} s" for name, seconds in fit.cpu.items()))
    print("\n".join(cpu.report("model")))
    print(f"bench CPU {time.process_time() - began:.1f} s in python, "
          f"{children_cpu():.1f} s in its sub-benches, ngspice and the model")

    # Judge the model against its equations
    low, high = BANDWIDTH_CHECK_PCT
    if not low <= figures["bw_check_pct"] <= high:
        raise ModelError(f"model bandwidth {figures['bw_model_mhz']:.3f} MHz lies {figures['bw_check_pct']:+.1f}% "
                         f"from the equations' {figures['bw_mhz']:.3f} MHz, outside {low:g} to {high:+g}%")
    if figures["sine_magnitude_error_pct"] > SINE_MAGNITUDE_PCT or figures["sine_phase_error_deg"] > SINE_PHASE_DEG:
        raise ModelError("model and its sampled linear loop disagree on the modulation response: "
                         f"{figures['sine_magnitude_error_pct']:.2f}% and {figures['sine_phase_error_deg']:.2f} deg")
    if figures["large_step_last_ps"] > 100:
        raise ModelError(f"model did not settle the {LARGE_STEP_PS:g} ps step: "
                         f"{figures['large_step_last_ps']:.1f} ps over the last 16 cycles")
    if starts.misses:
        raise ModelError("cold start runs reported failed checks or model errors: " + ", ".join(starts.misses))
    print(f"model checks passed at {corner.name}; parameters in {parameter_file}")


if __name__ == "__main__":
    run_bench(main, "model")
