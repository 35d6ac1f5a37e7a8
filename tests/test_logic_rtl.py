"""Logic RTL: synthesis, the reset test, and the planted search fault caught around the model"""

import os
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from sawyer import logicbench as lb
from sawyer.loopmodel import ModelParameters

ROOT = Path(__file__).resolve().parent.parent
SEARCH_FAULT = ROOT / "tests" / "faults" / "logic_search_keeps_code_above.patch"
RESET_FAULT = ROOT / "tests" / "faults" / "logic_reset_band_unreset.patch"


def loop_parameters(path):
    """Plan's loop on a table with codes 40 MHz apart, the pump fading to nothing at the rails."""
    grid = np.arange(0.0, 1.8 + 0.0025, 0.005)
    table = np.array([4.01e9 + (8 - code) * 40e6 - 100e6 * (grid - 0.9) for code in range(16)])
    share = np.clip(np.minimum(grid, 1.8 - grid) / 0.3, 0.0, 1.0)
    ModelParameters(
        corner="test", vdd=1.8, vmid=0.9, compliance_low_v=0.35, compliance_high_v=1.39,
        null_lag_s=0.0, slope_null_a=200e-6, slope_minus60_a=200e-6, slope_plus60_a=200e-6,
        reset_s=150e-12, r_ohm=22e3, c1_f=15e-12, c2_f=0.5e-12, preset_s=0.2e-6,
        grid_start_v=0.0, grid_step_v=0.005, band_hz=table, lock_code=8, startup_s=80e-9,
        table_low_v=0.0, table_high_v=1.8, source_share=share, sink_share=share,
    ).write(path)
    return path


def patched_copy(folder, patch):
    """Copy the logic and its testbenches, then apply a deliberate test bug to the copy."""
    for part in ("rtl", "benches/logic"):
        shutil.copytree(ROOT / part, folder / part)
    result = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=folder,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    assert result.returncode == 0, result.stdout
    return sorted((folder / "rtl").glob("*.sv"))


# Synthesis
def synthesise(folder, sources, top):
    """Read the sources with read_slang and synthesise; returns yosys's exit code and log."""
    if shutil.which("yosys") is None:
        pytest.fail("yosys is not on PATH")
    script = (f"read_slang {' '.join(str(path) for path in sources)} --top {top}; synth -top {top}; "
              "check -assert; select -assert-none t:$dlatch t:$_DLATCH_*; stat")
    log = Path(folder) / "yosys.log"
    result = subprocess.run(["yosys", "-q", "-l", str(log), "-p", script], env=dict(os.environ, TMPDIR="/tmp"),
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, timeout=600)
    return result.returncode, log.read_text() if log.is_file() else result.stdout


def test_yosys_synthesises_with_no_latch(tmp_path):
    print("yosys: read_slang, synth, check, no latches")
    code, log = synthesise(tmp_path, lb.rtl_sources(), "sawyer_logic")
    assert code == 0, log[-3000:]
    assert "Build succeeded: 0 errors" in log
    cells = [line.strip() for line in log.splitlines() if "$_DFF" in line and line.split()[0].isdigit()]
    print("\n".join(cells))
    assert cells, "no flip-flop in the synthesised logic"


def test_synthesis_check_refuses_a_latch(tmp_path):
    source = tmp_path / "held.sv"
    source.write_text("module held (input logic gate, input logic d, output logic q);\n"
                      "  always_latch if (gate) q = d;\nendmodule\n")
    code, log = synthesise(tmp_path, [source], "held")
    print(log.splitlines()[-1] if log else "no log")
    assert code != 0


# Reset test
def test_reset_leaves_no_unknown_output(tmp_path):
    image = lb.compile_bench(tmp_path, lb.RESET_BENCH, model=False)
    result = lb.run_image(image, tmp_path, "reset", [])
    print("\n".join(result.checks))
    assert result.figures["unknown_outputs"] == 0
    assert result.failures == 0


def test_reset_test_finds_a_flop_left_without_reset(tmp_path):
    sources = patched_copy(tmp_path / "copy", RESET_FAULT)
    image = lb.compile_bench(tmp_path, tmp_path / "copy" / "benches" / "logic" / "reset_tb.sv", model=False,
                             rtl=sources)
    result = lb.run_image(image, tmp_path, "reset", [])
    print(f"unknown_outputs = {result.figures['unknown_outputs']:g}")
    assert result.figures["unknown_outputs"] == 4


# Band search around the model
@pytest.fixture(scope="module")
def parameters(tmp_path_factory):
    return loop_parameters(tmp_path_factory.mktemp("parameters") / "loop.par")


def step_case(parameters):
    table = lb.read_band_table(parameters)
    return next(case for case in lb.cold_start_cases(table) if case.name == "step_0.9")


def test_search_ends_on_the_nearer_code(tmp_path, parameters):
    case = step_case(parameters)
    image = lb.compile_bench(tmp_path)
    result = lb.run_case(image, tmp_path, parameters, case)
    print("\n".join(result.checks + result.model_errors))
    assert case.codes == (9,)
    assert result.failures == 0

    # Start step and search take 562 logic cycles of two reference periods before the preset is released
    release_us = 562 * 2 / case.reference_hz * 1e6
    print(f"lock time {result.figures['lock_time_us']:.3f} us, preset released near {release_us:.3f} us")
    assert release_us < result.figures["lock_time_us"] < release_us + 3.0


def test_planted_search_fault_is_caught(tmp_path, parameters):
    sources = patched_copy(tmp_path / "copy", SEARCH_FAULT)
    image = lb.compile_bench(tmp_path, tmp_path / "copy" / "benches" / "logic" / "logic_tb.sv", rtl=sources)
    result = lb.run_case(image, tmp_path, parameters, step_case(parameters))
    print("\n".join(result.failed))
    assert any("check cold_start code: FAIL" in line for line in result.failed)
