"""Logic bench script: the figures it gathers from its runs"""

import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

from sawyer import logicbench as lb

ROOT = Path(__file__).resolve().parent.parent


def load_bench():
    spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def table():
    grid = np.arange(0.0, 1.8 + 0.0025, 0.005)
    band = np.array([4.01e9 + (8 - code) * 40e6 - 100e6 * (grid - 0.9) for code in range(16)])
    return lb.BandTable(0.9, 0.35, 1.39, 0.0, 0.005, band)


def log(failed=0, figures="", stage=True):
    lines = [f"check case part{k}: FAIL (made up) at 1.0 us" for k in range(failed)]
    lines += [f"check case {name}: pass (made up)" for name in (lb.STAGE_CHECKS if stage else ())]
    lines += ["check case other: pass (made up)", figures, f"failures = {failed}", "end"]
    return "\n".join(line for line in lines if line) + "\n"


@pytest.fixture
def bench(tmp_path, monkeypatch):
    """The bench with its Icarus runs replaced by made-up logs, each chosen by case name."""
    module = load_bench()
    logs = {}
    monkeypatch.setattr(module, "compile_bench", lambda folder, *rest, **options: tmp_path / "image.vvp")
    monkeypatch.setattr(module, "read_band_table", lambda path: table())
    monkeypatch.setattr(module, "run_case", lambda image, folder, parameters, case: lb.parse_run(
        logs.get(case.name, log(figures="lock_time_us = 10.0")), case.name))
    monkeypatch.setattr(module, "run_image", lambda image, folder, name, arguments: lb.parse_run(
        logs.get("reset", log(figures="unknown_outputs = 0")), name))
    monkeypatch.setattr(sys, "argv", ["logic.py", "--out", str(tmp_path / "run")])
    logs["tt_slow_outside"] = log(figures="cal_error_flagged = 1")
    return module, logs


def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


def test_sums_failures_over_cases_and_the_reset_test(bench, capsys):
    module, logs = bench
    logs["ss_step_0.9"] = log(failed=2, figures="lock_time_us = 11.0")
    logs["tt_lock"] = log(failed=1)
    logs["reset"] = log(failed=1, figures="unknown_outputs = 3")
    module.main()
    printed = figures(capsys.readouterr().out)
    print(printed)
    assert printed["failures"] == 4
    assert printed["unknown_outputs"] == 3
    assert printed["cal_error_flagged"] == 1


def test_takes_the_flag_from_the_slow_case_at_tt_alone(bench, capsys):
    module, logs = bench
    logs["tt_slow_outside"] = log(failed=1, figures="cal_error_flagged = 0")
    logs["ss_slow_outside"] = log(figures="cal_error_flagged = 1")
    module.main()
    printed = figures(capsys.readouterr().out)
    assert printed["cal_error_flagged"] == 0
    assert printed["failures"] == 1


def test_counts_a_model_error_as_a_failure(bench, capsys):
    module, logs = bench
    logs["ff_boundary_above"] = log(figures="lock_time_us = 9.0").replace(
        "failures = 0", "ERROR: pll_model.sv:281: pll_model: vctrl outside\nfailures = 0")
    module.main()
    assert figures(capsys.readouterr().out)["failures"] == 1


def test_counts_a_case_without_the_stage_reset_checks(bench, capsys):
    module, logs = bench
    logs["tt_override"] = log(stage=False)
    logs["ff_step_0.1"] = log(figures="lock_time_us = 10.0").replace("check case stage_edges: pass (made up)\n", "")
    module.main()
    out = capsys.readouterr().out
    print(out)
    assert figures(out)["failures"] == len(lb.STAGE_CHECKS) + 1
    assert "miss: no stage_edges check in the log" in out


def test_missing_checks_reads_passed_and_failed_checks():
    text = ("check restart stage_sequence: FAIL (made up) at 1.0 us\ncheck restart f16_in_stage_reset: pass (made up)\n"
            "failures = 1\nend\n")
    assert lb.missing_checks(lb.parse_run(text)) == ["stage_edges"]


def test_fails_without_the_flag_or_the_reset_figure(bench):
    module, logs = bench
    logs["tt_slow_outside"] = log()
    with pytest.raises(lb.LogicError, match="cal_error_flagged"):
        module.main()
    logs["tt_slow_outside"] = log(figures="cal_error_flagged = 1")
    logs["reset"] = log()
    with pytest.raises(lb.LogicError, match="unknown_outputs"):
        module.main()


def test_a_run_that_stops_early_stops_the_bench(bench):
    module, logs = bench
    logs["tt_step_0.5"] = "check cold_start code: pass (made up)\n"
    with pytest.raises(lb.LogicError, match="no 'end' line"):
        module.main()
