"""Output stage reset at the top level and in the decks that place pll"""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from sawyer import fit
from sawyer.deck import ROOT, Corner, ports_of

PLL = (ROOT / "spice" / "pll.spice").read_text()
VDD = 1.8


def bench(name):
    spec = importlib.util.spec_from_file_location(f"{name}_bench", ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def instances(text, subcircuit):
    """Instance lines of one .subckt as word lists."""
    found, inside = {}, False
    for line in text.splitlines():
        words = line.split()
        if words[:2] == [".subckt", subcircuit]:
            inside = True
        elif inside and words and words[0] == ".ends":
            return found
        elif inside and words and words[0][0] in "xX":
            found[words[0].lower()] = words
    raise AssertionError(f"no complete .subckt {subcircuit}")


# pll level
def test_pll_has_stage_rstb_after_rstb():
    ports = ports_of(PLL, "pll")
    print("pll ports: " + " ".join(ports))
    assert ports.index("stage_rstb") == ports.index("rstb") + 1


def test_stage_rstb_resets_the_output_stage_alone():
    placed = instances(PLL, "pll")
    on_rstb = sorted(name for name, words in placed.items() if "rstb" in words[1:-1])
    on_stage = sorted(name for name, words in placed.items() if "stage_rstb" in words[1:-1])
    print(f"rstb: {on_rstb}, stage_rstb: {on_stage}")
    assert on_rstb == ["xfbdiv"]
    assert on_stage == ["xdcc", "xoutdiv"]


def test_benches_list_the_pll_ports():
    ports = ports_of(PLL, "pll")
    assert bench("startup").PLL_PORTS == ports
    assert fit.PLL_PORTS == ports


# loop bench's transistor run
def test_transistor_run_drives_stage_rstb_like_rstb(tmp_path, monkeypatch):
    loop = bench("loop")
    monkeypatch.setattr(loop, "estimate_lines", lambda *arguments: "* no wiring estimate")
    monkeypatch.setattr(loop, "detector_reset", lambda *arguments: "v(xpll.x)=0")
    corner = Corner(name="tt", vdd=VDD, header=tmp_path / "header.spice", netlist=tmp_path / "cells.spice",
                    folder=tmp_path)
    (tmp_path / "loop_cells.spice").write_text("* cells\n")
    start = {"zero": 0.9, "vctrl": 0.9, "trim": 0.9}
    deck = loop.transistor_deck(corner, 8, start, 1e-9, 10e-9, "run.txt", "v(fb)").splitlines()

    # Nodes of the pll instance against its ports, vss on ground
    placed = next(line.split() for line in deck if line.startswith("xpll "))
    ports = ["0" if port == "vss" else port for port in ports_of(PLL, "pll")]
    assert placed[1:-1] == ports and placed[-1] == "pll"

    # Both resets from the same edge through 1 kOhm
    def source(net):
        drive = next(line.split() for line in deck if line.split()[:3] == [f"r{net}", f"{net}src", net])
        assert drive[3] == "1k"
        return next(line.split()[3:] for line in deck if line.split()[:2] == [f"v{net}", f"{net}src"])

    print(f"rstb {' '.join(source('rstb'))}, stage_rstb {' '.join(source('stage_rstb'))}")
    assert source("stage_rstb") == source("rstb")


# stage-start run
def stage_wave(f16_from=None, output_from=None, step=2e-12):
    """Tank at 3.95 GHz from 100 ns, f16 from 1 ns after rstb, clk_out at half duty from 1.5 ns after stage_rstb."""
    startup = bench("startup")
    f16_from = startup.RELEASE + 1e-9 if f16_from is None else f16_from
    output_from = startup.STAGE_RELEASE + 1.5e-9 if output_from is None else output_from
    time = np.arange(0.0, startup.STAGE_RELEASE + startup.STAGE_RUN + step / 2, step)
    hertz = 3.95e9
    cycles = time * hertz
    tank = np.where(time >= 100e-9, 0.6, 0.0) * np.sin(2 * np.pi * cycles)

    def square(start, period_cycles):
        phase = ((time - start) * hertz / period_cycles) % 1
        return np.where((time >= start) & (phase < 0.5), VDD, 0.0)

    return {
        "time": time, "v(tp)": 0.7 + tank, "v(tn)": 0.7 - tank,
        "v(f16)": square(f16_from, 16), "v(clk_out)": square(output_from, 1),
        "v(trim)": np.full_like(time, VDD / 2),
    }


def test_stage_start_deck_releases_the_stage_after_fbdiv(tmp_path, monkeypatch):
    startup = bench("startup")
    monkeypatch.setattr(startup, "estimate_lines", lambda *arguments: "* no wiring estimate")
    (tmp_path / "startup_cells.spice").write_text("* cells\n")
    corner = Corner(name="tt", vdd=VDD, header=tmp_path / "header.spice", netlist=tmp_path / "cells.spice",
                    folder=tmp_path)
    deck = startup.stage_start_deck(corner, startup.FIRST, 17e-12, "gminsteps=0").splitlines()

    def rise(net):
        source = next(line for line in deck if line.startswith(f"v{net} {net}_drive 0 pwl("))
        return float(source.split("pwl(")[1].split()[2])

    print(f"rstb rises at {rise('rstb') * 1e9:.1f} ns, stage_rstb at {rise('stage_rstb') * 1e9:.1f} ns")
    assert rise("rstb") == pytest.approx(startup.RELEASE)
    assert rise("stage_rstb") == pytest.approx(startup.STAGE_RELEASE)
    assert startup.STAGE_RELEASE > startup.RELEASE + 500e-9
    placed = {line.split()[0]: line.split() for line in deck if line.startswith("x")}
    assert "rstb" in placed["xfbdiv"] and "stage_rstb" not in placed["xfbdiv"]
    assert "stage_rstb" in placed["xoutdiv"] and "stage_rstb" in placed["xdcc"]
    stop = next(line.split()[2] for line in deck if line.startswith("tran "))
    assert float(stop) == pytest.approx(startup.STAGE_RELEASE + startup.STAGE_RUN)


def test_stage_figures_of_a_known_start():
    startup = bench("startup")
    figures = startup.stage_figures(stage_wave(), VDD)
    print(f"f16 {figures['f16_rises']} rises against {figures['tank_sixteenths']:.2f}, first clk_out rise "
          f"{figures['first_rise'] * 1e9:.3f} ns after stage_rstb")
    assert figures["f16_rises"] > 150
    assert abs(figures["f16_rises"] - figures["tank_sixteenths"]) <= 1
    assert figures["f16_first"] == pytest.approx(1e-9, abs=0.01e-9)
    assert figures["early_edges"] == 0 and figures["early_peak"] == 0.0
    assert figures["first_rise"] == pytest.approx(1.5e-9, abs=0.01e-9)
    assert figures["hertz"] == pytest.approx(3.95e9, rel=1e-4)
    assert figures["settled"] == 0.0
    assert startup.stage_failures(figures) == []


def test_stage_figures_fail_a_stopped_f16_and_an_early_output():
    startup = bench("startup")

    # f16 held in reset with the stage
    figures = startup.stage_figures(stage_wave(f16_from=startup.STAGE_RELEASE + 1e-9), VDD)
    failures = startup.stage_failures(figures)
    print("\n".join(failures))
    assert figures["f16_rises"] == 0
    assert any(failure.startswith("f16 rose 0 times") for failure in failures)

    # Output released with fbdiv
    figures = startup.stage_figures(stage_wave(output_from=startup.RELEASE + 1.5e-9), VDD)
    failures = startup.stage_failures(figures)
    print("\n".join(failures))
    assert figures["early_edges"] > 100
    assert any("before stage_rstb" in failure for failure in failures)
