"""Outstage bench helpers: wiring figures and the wiring sweep"""

import importlib.util
import math

import pytest

from sawyer.deck import ROOT, BenchError

SPEC = importlib.util.spec_from_file_location("outstage_bench", ROOT / "benches" / "outstage.py")
outstage = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(outstage)
outdiv = outstage.outdiv


# wiring figures
def test_stage_wiring_passes_its_scale(monkeypatch, tmp_path):
    print("checking that the duty deck's estimate is asked for at the sweep's scale")
    asked = []
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")

    def stand_in(text, div, buf, ck, ckb, o, vss="0", scale=1.0):
        asked.append((div, buf, ck, ckb, o, vss, scale))
        return f"cw_x {div}x {vss} {{{scale}*1.2f}}"

    monkeypatch.setattr(outdiv, "estimate_lines", stand_in)
    corner = outdiv.Corner("ss", 1.71, tmp_path / "header.spice", netlist, tmp_path)
    assert outdiv.stage_wiring(corner, scale=1.5) == "cw_x xdiv.x vss {1.5*1.2f}"
    assert outdiv.stage_wiring(corner) == "cw_x xdiv.x vss {1.0*1.2f}"
    assert asked == [("xdiv.", "xout.", "ck", "ckb", "o", "vss", 1.5), ("xdiv.", "xout.", "ck", "ckb", "o", "vss", 1.0)]


def test_wiring_figures_take_each_class(monkeypatch):
    wiring = {"group": ("outdiv.r3_m", 1.2), "between": ("outdiv.div3", 3.6), "trunk": ("outdiv.cks", 18.0)}
    monkeypatch.setattr(outstage, "largest_wiring", lambda text: wiring)
    assert outstage.wiring_figures("") == {"wiring_group_max_ff": 1.2, "wiring_between_max_ff": 3.6,
                                           "wiring_trunk_max_ff": 18.0}


@pytest.mark.parametrize("wiring", [
    {"group": ("a", 1.2), "between": ("b", 3.6)},
    {"group": ("a", 1.2), "between": ("b", 3.6), "trunk": ("c", None)},
    {"group": ("a", 1.2), "between": ("b", math.nan), "trunk": ("c", 18.0)},
    {"group": ("a", -1.2), "between": ("b", 3.6), "trunk": ("c", 18.0)},
    {"group": 1.2, "between": ("b", 3.6), "trunk": ("c", 18.0)},
])
def test_wiring_figures_refuse_a_missing_or_garbled_class(monkeypatch, wiring):
    monkeypatch.setattr(outstage, "largest_wiring", lambda text: wiring)
    with pytest.raises(BenchError):
        outstage.wiring_figures("")


# wiring sweep
def test_sweep_plan_follows_the_corner():
    assert outstage.sweep_plan("ss") == [("rest", 1.0, 4.0e9), ("rest", 1.5, 4.0e9), ("count", 1.5, 4.5e9)]
    assert outstage.sweep_plan("ff") == [("rest", 1.0, 4.0e9), ("rest", 1.5, 4.0e9), ("count", 1.5, "highest")]
    assert outstage.sweep_plan("tt") == [("rest", 1.0, 4.0e9), ("rest", 1.5, 4.0e9)]


def sweep_rows():
    return [
        {"label": "1 times the estimate, 4.000 GHz, at rest", "duties": {1: 50.6, 2: 50.2, 3: 49.9},
         "missing": {}, "failures": [], "drift": 23.9},
        {"label": "1.5 times the estimate, 4.000 GHz, at rest", "duties": {1: 56.1, 2: 50.4},
         "missing": {3: "divide by 3 at rest: stopped"}, "failures": ["divide by 3 at rest: stopped"], "drift": 41.0},
        {"label": "1.5 times the estimate, 4.500 GHz, count", "duties": {2: 50.7, 3: 51.0}, "missing": {},
         "failures": [], "drift": None},
    ]


def test_sweep_record_names_each_temperature_and_keeps_the_others(tmp_path):
    print("checking that ss and slow and cold take their own sections and a rerun replaces only its own")
    record = tmp_path / "outstage_wiring.md"
    record.write_text("# Output stage wiring sweep\n\nold text\n\n## ss\n\nold ss section\n\n## ff\n\nff section\n")
    drive = outdiv.Drive(swing=0.5, common_mode=0.56, second_ratio=0.01, second_phase_deg=20.0, tank_hertz=3.6e9)
    folder = outdiv.ROOT / "build" / "sweep-test"
    corner = outdiv.Corner("ss", 1.71, tmp_path / "header.spice", tmp_path / "cells.spice", folder)
    outstage.write_sweep(record, corner, 125.0, drive, sweep_rows(), 812.0)
    outstage.write_sweep(record, corner, -40.0, drive, sweep_rows(), 905.0)
    text = record.read_text()
    assert "old ss section" not in text and "ff section" in text
    headings = [line for line in text.splitlines() if line.startswith("## ")]
    assert headings == ["## ss", "## ss at -40 °C", "## ff"]
    assert "| 1 times the estimate, 4.000 GHz, at rest | 49.90 | 50.20 | 50.60 | 23.9 | counts, duty met |" in text
    assert ("| 1.5 times the estimate, 4.000 GHz, at rest | no count | 50.40 | 56.10 | 41.0 | no count in divide by 3; "
            "outside the limits in divide by 1 |") in text
    assert "| 1.5 times the estimate, 4.500 GHz, count | 51.00 | 50.70 |  |  | counts |" in text
    assert "1.5 times the estimate, 4.000 GHz, at rest: divide by 3 at rest: stopped" in text


def test_a_row_whose_run_stops_reads_no_count():
    row = outstage.failed_row("count", 1.5, 4.5e9, outdiv.BenchError("ngspice failed on count_1.5x.sp:\nmore"))
    assert row["missing"] == {3: "ngspice failed on count_1.5x.sp:", 2: "ngspice failed on count_1.5x.sp:"}
    assert row["duties"] == {} and row["drift"] is None


def test_highest_frequency_runs_code_0000_at_the_bottom_of_the_window(tmp_path):
    corner = outdiv.Corner("ff", 1.89, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
    deck = outdiv.tank_deck(corner, 100, code=0b0000, level=outdiv.vco.CONTROL_LOW)
    assert deck.splitlines()[0] == "Tank at ff, 1.89 V: code 0000, vctrl 0.350 V, both clkbuf cells as load"
    assert "\n".join(outdiv.vco.bank_lines(0b0000)) in deck
    least = outdiv.tank_deck(corner, 100)
    assert "code 1111, vctrl 1.480 V" in least.splitlines()[0]
