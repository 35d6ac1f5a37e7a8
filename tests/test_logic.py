"""Logic bench helpers: parameter reading, reference placements and the testbench's log"""

import math

import numpy as np
import pytest

from sawyer import logicbench as lb
from sawyer.loopmodel import ModelParameters

STEP_HZ = 40e6
GAIN_HZ_PER_V = -100e6


def table_hz(step=STEP_HZ, top=4.01e9, vdd=1.8, grid_step=0.005):
    """Codes STEP apart at vmid, code 8 at 4.01 GHz, each falling 100 MHz/V."""
    grid = np.arange(0.0, vdd + grid_step / 2, grid_step)
    return np.array([top + (8 - code) * step + GAIN_HZ_PER_V * (grid - vdd / 2) for code in range(16)])


def write_parameters(path, **changes):
    values = dict(
        corner="test", vdd=1.8, vmid=0.9, compliance_low_v=0.35, compliance_high_v=1.39,
        null_lag_s=0.0, slope_null_a=200e-6, slope_minus60_a=200e-6, slope_plus60_a=200e-6,
        reset_s=150e-12, r_ohm=22e3, c1_f=15e-12, c2_f=0.5e-12, preset_s=0.2e-6,
        grid_start_v=0.0, grid_step_v=0.005, band_hz=table_hz(), lock_code=8,
    )
    values.update(changes)
    ModelParameters(**values).write(path)
    return path


@pytest.fixture
def table(tmp_path):
    return lb.read_band_table(write_parameters(tmp_path / "test.par"))


# Parameter file
def test_reads_the_band_table(table):
    middle = table.at_vmid()
    print("codes at vmid (GHz): " + " ".join(f"{value / 1e9:.3f}" for value in middle))
    assert table.vmid == pytest.approx(0.9)
    assert table.compliance_high == pytest.approx(1.39)
    assert middle[8] == pytest.approx(4.01e9, rel=1e-9)
    assert middle[9] == pytest.approx(3.97e9, rel=1e-9)
    assert table.frequency(8, 0.35) == pytest.approx(4.01e9 + 55e6, rel=1e-9)


@pytest.mark.parametrize("change, reason", [
    (lambda text: text.replace("\nend\n", "\n"), "no 'end'"),
    (lambda text: text.replace("vmid 9", "vmid nine"), "not a name and numbers"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("band 3 7 ")) + "\n",
     "lacks code and point"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("grid_step ")) + "\n",
     "lacks grid_step"),
    (lambda text: text.replace("band 2 5 ", "band 2 5 nan "), "no finite number"),
])
def test_refuses_a_garbled_parameter_file(tmp_path, change, reason):
    path = write_parameters(tmp_path / "test.par")
    path.write_text(change(path.read_text()))
    print(f"garbled: {reason}")
    with pytest.raises(lb.LogicError, match=reason):
        lb.read_band_table(path)


def test_refuses_a_missing_parameter_file(tmp_path):
    with pytest.raises(lb.LogicError, match="no parameter file"):
        lb.read_band_table(tmp_path / "absent.par")


# Placements
def test_cold_start_placements_fall_where_asked(table):
    cases = {case.name: case for case in lb.cold_start_cases(table)}
    print("placements: " + ", ".join(f"{name} {case.reference_hz / 1e6:.4f} MHz" for name, case in cases.items()))

    # 4.0 GHz lies between code 8 (4.01) and code 9 (3.97), and code 8 is the nearer boundary
    assert cases["step_0.1"].reference_hz * 32 == pytest.approx(4.006e9, rel=1e-12)
    assert cases["step_0.5"].reference_hz * 32 == pytest.approx(3.990e9, rel=1e-12)
    assert cases["step_0.9"].reference_hz * 32 == pytest.approx(3.974e9, rel=1e-12)
    assert cases["boundary_above"].reference_hz * 32 == pytest.approx(4.012e9, rel=1e-12)
    assert cases["boundary_below"].reference_hz * 32 == pytest.approx(4.008e9, rel=1e-12)
    assert cases["step_0.1"].codes == (8,)
    assert cases["step_0.5"].codes == (8, 9)
    assert cases["step_0.9"].codes == (9,)
    assert cases["boundary_above"].codes == (8,) and cases["boundary_below"].codes == (8,)
    assert "+codes=256" in cases["step_0.1"].arguments()


def test_boundary_follows_the_nearer_code(tmp_path):
    # With code 8 at 4.03 GHz, 4.0 GHz lies nearer code 9 at 3.99 GHz
    table = lb.read_band_table(write_parameters(tmp_path / "test.par", band_hz=table_hz(top=4.03e9)))
    cases = {case.name: case for case in lb.cold_start_cases(table)}
    assert cases["boundary_above"].codes == (9,)
    assert cases["boundary_above"].reference_hz * 32 == pytest.approx(3.99e9 + 0.05 * STEP_HZ, rel=1e-12)


def test_placement_refuses_a_table_that_misses_4ghz(tmp_path):
    table = lb.read_band_table(write_parameters(tmp_path / "test.par", band_hz=table_hz(top=3.5e9)))
    with pytest.raises(lb.LogicError, match="outside the codes"):
        lb.cold_start_cases(table)


def test_calibration_cases_straddle_threshold_and_reach(table):
    cases = {case.name: case for case in lb.calibration_cases(table)}
    slow_end, fast_end = 4.01e9 - 7 * STEP_HZ, 4.01e9 + 8 * STEP_HZ
    slow_reach = -GAIN_HZ_PER_V * (1.39 - 0.9)
    fast_reach = -GAIN_HZ_PER_V * (0.9 - 0.35)
    for name, case in cases.items():
        print(f"{name}: {case.reference_hz * 32 / 1e9:.5f} GHz")

    # Outside: beyond the reach by half a count of the end code's own count
    slow_counts = slow_reach / (slow_end / 512) + 0.5
    assert cases["slow_outside"].reference_hz * 32 == pytest.approx(slow_end / (1 + slow_counts / 512), rel=1e-12)
    assert cases["slow_outside"].reference_hz * 32 < slow_end - slow_reach
    fast_counts = fast_reach / (fast_end / 512) + 0.5
    assert cases["fast_outside"].reference_hz * 32 == pytest.approx(fast_end / (1 - fast_counts / 512), rel=1e-12)
    assert cases["fast_outside"].reference_hz * 32 > fast_end + fast_reach

    # Inside: within the search's threshold on the right side of each end code
    assert slow_end / (1 + 3 / 512) < cases["slow_inside"].reference_hz * 32 < slow_end
    assert fast_end < cases["fast_inside"].reference_hz * 32 < fast_end / (1 - 3 / 512)
    assert cases["slow_outside"].plusargs["end_code"] == "15" and cases["fast_outside"].plusargs["end_code"] == "0"
    assert cases["slow_inside"].codes == (15,) and cases["fast_inside"].codes == (0,)


def test_outside_case_keeps_clear_of_the_threshold_where_the_reach_is_short(tmp_path):
    # A reach of one count would put the outside case inside the threshold, so 4.5 counts are kept
    grid = np.arange(0.0, 1.8 + 0.0025, 0.005)
    weak = table_hz()[:, [180]] - 2e6 * (grid - 0.9)
    table = lb.read_band_table(write_parameters(tmp_path / "test.par", band_hz=weak))
    case = next(case for case in lb.calibration_cases(table) if case.name == "slow_outside")
    slow_end = table.at_vmid()[15]
    assert case.reference_hz * 32 == pytest.approx(slow_end / (1 + 4.5 / 512), rel=1e-12)


def test_sequence_cases_move_and_slip_both_ways(table):
    cases = {case.name: case for case in lb.sequence_cases(table)}
    assert float(cases["slip_200ppm"].plusargs["logic_ppm"]) == 200
    assert float(cases["slip_4000ppm"].plusargs["logic_ppm"]) == -4000
    assert cases["reference_28mhz"].reference_hz == 28e6
    assert cases["override"].plusargs["bank"] == "8" and cases["override"].plusargs["new_bank"] == "9"
    recalibrate = cases["recalibrate"]
    assert recalibrate.reference_hz * 32 == pytest.approx(4.01e9 - 0.3 * STEP_HZ, rel=1e-12)
    assert float(recalibrate.plusargs["move_hz"]) * 32 == pytest.approx(4.01e9 - 0.7 * STEP_HZ, rel=1e-9)
    assert recalibrate.codes == (8,) and recalibrate.plusargs["move_codes"] == str(1 << 9)


# Testbench log
GOOD_LOG = """pll_model: parameters from tt.par
logic_tb: case cold_start, reference 125.000000 MHz, logic's reference +0.0 ppm
check cold_start code: pass (code 0111, allowed 0111)
check cold_start locked_in_time: FAIL (never within the band) at 25.252 us
ERROR: model/pll_model.sv:281: pll_model: vctrl 1.9 V outside the band table's fitted span
       Time: 9239000000  Scope: logic_tb.model.advance
lock_time_us = 10.4320
failures = 1
end
benches/logic/logic_tb.sv:376: $finish called at 12644000000 (1fs)
"""


def test_reads_a_log_and_counts_model_errors():
    result = lb.parse_run(GOOD_LOG)
    print(f"{len(result.checks)} checks, {len(result.failed)} failed, {len(result.model_errors)} model errors")
    assert len(result.checks) == 2
    assert len(result.failed) == 1 and "locked_in_time" in result.failed[0]
    assert len(result.model_errors) == 1
    assert result.failures == 2
    assert result.figures["lock_time_us"] == pytest.approx(10.432)


@pytest.mark.parametrize("change, reason", [
    (lambda text: text.replace("end\n", ""), "no 'end' line"),
    (lambda text: text.replace("failures = 1", "failures = 0"), "against 1 failed checks"),
    (lambda text: text.replace("failures = 1\n", ""), "no 'failures' line"),
    (lambda text: text.replace("lock_time_us = 10.4320", "lock_time_us = ten"), "is not a number"),
    (lambda text: text.replace("lock_time_us = 10.4320", "lock_time_us = nan"), "repeated or not finite"),
    (lambda text: text.replace("check cold_start code: pass", "check cold_start code: maybe"), "unread line"),
    (lambda text: text + "stray line\n", "line after 'end'"),
])
def test_refuses_a_garbled_log(change, reason):
    with pytest.raises(lb.LogicError, match=reason):
        lb.parse_run(change(GOOD_LOG))


def test_a_model_line_that_reports_a_failure_counts():
    text = GOOD_LOG.replace("lock_time_us", "pll_model: up and dn both high past the reset pulse, failed\nlock_time_us")
    text = text.replace("pll_model: parameters from tt.par", "pll_model: parameters from tt.par\npll_model: note")
    result = lb.parse_run(text)
    assert len(result.model_errors) == 2
    assert result.failures == 3


def test_a_case_that_fails_is_counted_not_dropped():
    text = GOOD_LOG.replace("check cold_start code: pass (code 0111, allowed 0111)",
                            "check cold_start code: FAIL (code 0110, allowed 0111) at 9.0 us")
    text = text.replace("failures = 1", "failures = 2")
    result = lb.parse_run(text)
    assert result.failures == 3
    assert not math.isnan(result.figures["failures"])
