"""Bench forms and CPU parts"""

import importlib.util
import subprocess
import sys
from types import SimpleNamespace

import pytest

from sawyer import fit
from sawyer.deck import FIT_ONLY, ROOT, BenchError, CpuParts, fit_only_form, mismatch_seed

# Load the loop bench as a module
SPEC = importlib.util.spec_from_file_location("loop_bench", ROOT / "benches" / "loop.py")
loop = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(loop)


# fit form
def test_fit_form_only_when_asked():
    assert fit_only_form([]) is False
    assert fit_only_form([FIT_ONLY]) is True


def test_unknown_bench_argument_fails():
    with pytest.raises(BenchError):
        fit_only_form(["--fast"])
    with pytest.raises(BenchError):
        fit_only_form([FIT_ONLY, "extra"])


def test_sub_bench_runs_in_fit_form(tmp_path, monkeypatch):
    benches = tmp_path / "benches"
    benches.mkdir()
    (benches / "echo.py").write_text("import sys\nprint('arguments ' + ' '.join(sys.argv[1:]))\n")
    monkeypatch.setattr(fit, "ROOT", tmp_path)
    output = fit.run_sub_bench("echo", SimpleNamespace(name="tt"), tmp_path / "run")
    assert output.strip() == f"arguments {FIT_ONLY}"
    assert (tmp_path / "run" / "echo" / "bench.log").read_text() == output


def test_failed_sub_bench_raises(tmp_path, monkeypatch):
    benches = tmp_path / "benches"
    benches.mkdir()
    (benches / "broken.py").write_text("raise SystemExit(3)\n")
    monkeypatch.setattr(fit, "ROOT", tmp_path)
    with pytest.raises(fit.FitError):
        fit.run_sub_bench("broken", SimpleNamespace(name="tt"), tmp_path / "run")


# mismatch samples
def test_nominal_run_has_no_seed(monkeypatch):
    monkeypatch.setenv("SIGNOFF_SEED", "")
    assert mismatch_seed() is None
    monkeypatch.delenv("SIGNOFF_SEED")
    assert mismatch_seed() is None


def test_sample_run_gives_its_seed(monkeypatch):
    monkeypatch.setenv("SIGNOFF_SEED", "7")
    assert mismatch_seed() == "7"


# CPU parts
def test_child_cpu_is_charged_to_its_part():
    cpu = CpuParts()
    cpu.close("idle")
    subprocess.run([sys.executable, "-c", "sum(range(3_000_000))"], check=True)
    cpu.close("child")
    assert cpu.parts["child"] > 0
    assert cpu.parts["idle"] < cpu.parts["child"]


def test_repeated_part_adds_up():
    cpu = CpuParts()
    subprocess.run([sys.executable, "-c", "sum(range(1_000_000))"], check=True)
    cpu.close("runs")
    first = cpu.parts["runs"]
    subprocess.run([sys.executable, "-c", "sum(range(1_000_000))"], check=True)
    cpu.close("runs")
    assert list(cpu.parts) == ["runs"]
    assert cpu.parts["runs"] > first


def test_cpu_lines_are_not_read_as_figures():
    cpu = CpuParts()
    cpu.parts = {"held runs": 12.5, "spur runs": 3.0}
    lines = cpu.report("pfdcp")
    assert lines == ["pfdcp CPU, held runs: 12.5 s", "pfdcp CPU, spur runs: 3.0 s"]
    assert fit.figures_of("\n".join(lines)) == {}


# pump current sweep
def test_pump_sweeps_skip_the_second_direct_attempt():
    corner = SimpleNamespace(name="tt", vdd=1.8, header="header.spice", netlist="cells.spice")
    lines = fit.pump_current_deck(corner).splitlines()
    sweeps = [number for number, line in enumerate(lines) if line.startswith("dc vout")]
    assert len(sweeps) == 3
    assert lines.index("option noopiter") < sweeps[0]


# loop CPU record
def test_record_keeps_the_other_benches(tmp_path, monkeypatch):
    record = tmp_path / "cpu_time.md"
    record.write_text("# CPU time\n\n## Loop bench\n\nold rows\n\n## Other benches\n\n| vco | 171 s |\n")
    monkeypatch.setattr(loop, "CPU_RECORD", str(record))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    corner = SimpleNamespace(name="tt", vdd=1.8, folder=tmp_path / "run")
    timing = {"stop": 85.9e-9, "run_steps": 19514, "run_seconds": 136.6}
    loop.record_cpu_time(corner, {"settling run": 46.0, "transistor run": 153.0}, timing)
    text = record.read_text()
    assert "old rows" not in text
    assert "| transistor run | 153 s |" in text
    assert "| Whole bench | 199 s (3.3 min) |" in text
    assert text.endswith("## Other benches\n\n| vco | 171 s |\n")
    assert text.count("## Other benches") == 1


def test_first_record_has_no_kept_section(tmp_path):
    assert loop.kept_section(tmp_path / "absent.md") == ""
    plain = tmp_path / "plain.md"
    plain.write_text("# CPU time\n\n## Loop bench\n")
    assert loop.kept_section(plain) == ""
