#!/usr/bin/env python3
"""Loop model bench"""

import math
import resource
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sawyer.deck import BenchError, corner_from_environment, print_figures, run_bench, split_subcircuits  # noqa: E402
from sawyer.fit import fit_model  # noqa: E402
from sawyer.loopmodel import (  # noqa: E402
    F_REF, SMALL_STEP_PS, ModelError, bandwidth_hz, crossover_hz, model_offsets_ps, phase_margin_deg,
    sampled_bandwidth_hz, sampled_phase_margin_deg, sampled_step_offsets_ps, small_step, step_response,
)

CELLS = ["bias", "pfd", "chargepump", "loopfilter", "vco", "clkbuf", "etspc_div2", "tspc_div2", "outdiv", "outbuf"]

# Agreement of the model's simulated response with its linear forms
SAMPLED_BANDWIDTH_TOLERANCE = 0.02
SAMPLED_STEP_TOLERANCE_PCT = 2.0

# Large step from the preset, as the transistor loop runs it
LARGE_STEP_PS = 200.0
LARGE_STEP_CYCLES = 62


def main():
    began = time.process_time()
    corner = corner_from_environment()
    cells = split_subcircuits(corner.netlist.read_text())
    absent = [name for name in CELLS if name not in cells]
    if absent:
        raise BenchError("cells missing from the netlist: " + ", ".join(absent))

    # Fit the parameters from the blocks at this corner
    fit = fit_model(corner, corner.folder)
    for note in fit.notes:
        print(f"fallback: {note}")
    parameters = fit.parameters
    linear = parameters.linear()
    lock_vctrl = parameters.lock_vctrl()
    print(f"model at {corner.name}: code {parameters.lock_code:04b} locks at {lock_vctrl:.4f} V, "
          f"gain {linear.kvco_hz_per_v / 1e6:.2f} MHz/V, slope at the null {linear.slope_a * 1e6:.1f} uA, "
          f"R {linear.r_ohm / 1e3:.2f} kOhm, C1 {linear.c1_f * 1e12:.3f} pF, C2 {linear.c2_f * 1e12:.4f} pF", flush=True)

    # Simulate a small reference step from lock and take the bandwidth from it
    print(f"model: {SMALL_STEP_PS:g} ps reference step from lock at the null", flush=True)
    folder = corner.folder / "model"
    response, _ = small_step(parameters, folder)
    bandwidth = sampled_bandwidth_hz(response, 1 / F_REF)

    # Compare with the linear loop, sampled and continuous
    sampled = step_response(sampled_step_offsets_ps(linear, SMALL_STEP_PS, response.size), 0.0, SMALL_STEP_PS)
    sampled_bandwidth = sampled_bandwidth_hz(sampled, 1 / F_REF)
    step_difference = float(np.sqrt(np.mean((response - sampled) ** 2)) * 100)
    margin = phase_margin_deg(linear)
    linear_bandwidth = bandwidth_hz(linear)
    print(f"  bandwidth {bandwidth / 1e6:.4f} MHz simulated, {sampled_bandwidth / 1e6:.4f} MHz sampled linear, "
          f"{linear_bandwidth / 1e6:.4f} MHz continuous with the half-period lag", flush=True)
    print(f"  step response against the sampled linear loop: {step_difference:.3f}% of the step rms")
    if abs(bandwidth / sampled_bandwidth - 1) > SAMPLED_BANDWIDTH_TOLERANCE:
        raise ModelError("model and sampled linear loop disagree on the bandwidth")
    if step_difference > SAMPLED_STEP_TOLERANCE_PCT:
        raise ModelError("model and sampled linear loop disagree on the step response")

    # Run the transistor loop's large step and check that the model locks
    print(f"model: {LARGE_STEP_PS:g} ps step from the preset, {LARGE_STEP_CYCLES} cycles", flush=True)
    offsets = model_offsets_ps(parameters, folder, lock_vctrl, LARGE_STEP_PS, LARGE_STEP_CYCLES)
    settled = float(np.max(np.abs(offsets[-16:])))
    print("  offsets (ps) every 8 cycles: " + " ".join(f"{value:.1f}" for value in offsets[::8]))
    print(f"  largest offset over the last 16 cycles {settled:.2f} ps")

    # Print the figures
    figures = {
        "bw_mhz": bandwidth / 1e6,
        "pm_deg": margin,
        "pm_sampled_deg": sampled_phase_margin_deg(linear),
        "bw_linear_mhz": linear_bandwidth / 1e6,
        "bw_sampled_mhz": sampled_bandwidth / 1e6,
        "crossover_mhz": crossover_hz(linear) / 1e6,
        "step_difference_pct": step_difference,
        "large_step_last_ps": settled,
        "lock_code": parameters.lock_code,
        "lock_vctrl_v": lock_vctrl,
        "kvco_mhz_per_v": -linear.kvco_hz_per_v / 1e6,
        "slope_null_ua": parameters.slope_null_a * 1e6,
        "slope_minus60_ua": parameters.slope_minus60_a * 1e6,
        "slope_plus60_ua": parameters.slope_plus60_a * 1e6,
        "null_lag_ps": parameters.null_lag_s * 1e12,
        "reset_ps": parameters.reset_s * 1e12,
        "r_kohm": parameters.r_ohm / 1e3,
        "c1_pf": parameters.c1_f * 1e12,
        "c2_pf": parameters.c2_f * 1e12,
        "c2_mim_pf": fit.filter.c2_mim_f * 1e12,
        "varactor_pf": fit.oscillator.ctrl_cap_f * 1e12,
        "pump_cap_pf": fit.filter.pump_f * 1e12,
        "wiring_pf": fit.wiring_f * 1e12,
        "filter_fit_error_pct": fit.filter.worst_error * 100,
    }
    if math.isfinite(fit.pump.icp_a):
        figures["icp_ua"] = fit.pump.icp_a * 1e6
    print_figures(figures)
    spice = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"bench CPU {time.process_time() - began:.1f} s in python, "
          f"{spice.ru_utime + spice.ru_stime:.1f} s in its sub-benches, ngspice and the model")


if __name__ == "__main__":
    run_bench(main, "model")
