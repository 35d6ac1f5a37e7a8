"""Cold-start harness: lock times of the logic around the model"""

import math

import numpy as np
import pytest

from sawyer import coldstart, logicbench as lb
from sawyer.loopmodel import ModelParameters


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


def test_lock_times_follow_the_search(tmp_path):
    parameters = loop_parameters(tmp_path / "loop.par")
    result = coldstart.lock_times(parameters, tmp_path / "run")
    assert sorted(result.times_us) == sorted(["step_0.1", "step_0.5", "step_0.9", "boundary_above", "boundary_below"])

    # No placement lies within 100 ppm of a code at vmid, so nothing is in the band before the preset
    # is released after the start step and the search (562 logic cycles of two reference periods)
    for name, time in result.times_us.items():
        release = 562 * 2 / result.references_hz[name] * 1e6
        print(f"{name}: lock {time:.3f} us, release {release:.3f} us")
        assert release < time < release + 3.0
    assert result.worst_us == max(result.times_us.values())
    assert not result.misses


def test_worst_is_the_largest_in_either_order():
    first = coldstart.ColdStarts({"step_0.1": 9.5, "step_0.9": 11.25}, {})
    second = coldstart.ColdStarts({"step_0.1": 11.25, "step_0.9": 9.5}, {})
    assert first.worst_us == 11.25 and first.worst_name == "step_0.9"
    assert second.worst_us == 11.25 and second.worst_name == "step_0.1"


def test_a_placement_that_never_locks_reads_infinity(tmp_path, monkeypatch):
    parameters = loop_parameters(tmp_path / "loop.par")
    log = "check cold_start locked_in_time: FAIL (never within the band) at 25.0 us\nfailures = 1\nend\n"
    monkeypatch.setattr(lb, "compile_bench", lambda folder: tmp_path / "image.vvp")
    monkeypatch.setattr(coldstart, "compile_bench", lambda folder: tmp_path / "image.vvp")
    monkeypatch.setattr(coldstart, "run_case", lambda image, folder, parameter_file, case: lb.parse_run(log))
    result = coldstart.lock_times(parameters, tmp_path / "run")
    assert math.isinf(result.worst_us)
    assert all("never within the band" in lines[0] for lines in result.misses.values())


def test_refuses_a_missing_or_garbled_parameter_file(tmp_path):
    with pytest.raises(lb.LogicError, match="no parameter file"):
        coldstart.lock_times(tmp_path / "absent.par", tmp_path / "run")
    garbled = loop_parameters(tmp_path / "loop.par")
    garbled.write_text(garbled.read_text().replace("vmid ", "vmid x"))
    with pytest.raises(lb.LogicError):
        coldstart.lock_times(garbled, tmp_path / "run")


def test_a_run_that_stops_early_fails(tmp_path, monkeypatch):
    parameters = loop_parameters(tmp_path / "loop.par")
    monkeypatch.setattr(coldstart, "compile_bench", lambda folder: tmp_path / "image.vvp")
    monkeypatch.setattr(coldstart, "run_case",
                        lambda image, folder, parameter_file, case: lb.parse_run("lock_time_us = 9.1\n"))
    with pytest.raises(lb.LogicError, match="no 'end' line"):
        coldstart.lock_times(parameters, tmp_path / "run")
