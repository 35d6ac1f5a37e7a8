"""Output stage reset at the top level and in the decks that place pll"""

import importlib.util
from pathlib import Path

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
