"""Output stage wiring: estimate lines and the extracted wiring figures"""

from pathlib import Path

import pytest

from sawyer.deck import BenchError
from sawyer.wiring import (
    check_estimate, estimate_lines, estimate_nodes, is_extracted, largest_wiring, net_wiring, stage_views, value_of,
    wired_nets,
)

ROOT = Path(__file__).resolve().parent.parent

SCHEMATIC = """
.subckt outdiv vdd vss ck ckb rstb load m1 m2 m3 o
XM1 div2_x ck vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1
XM2 div2_x ck vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
.ends
.subckt outbuf vdd vss a y
XM1 b1 a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1
XM2 b1 a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
.ends
"""


def extracted(div2_x="2f", div3a_y="3f", ck_ckb="8e-15", ck="30e-15", ckb="20e-15"):
    return f"""
.subckt outdiv vdd vss ck ckb rstb load m1 m2 m3 o
XM1 div2_x ck vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1
Cw0 ck ckb {ck_ckb}
Cw1 ck vss {ck}
Cw2 ckb vss {ckb}
Cw3 div2_x vss {div2_x}
Cw4 div3a_y div2_x 1f
Cw5 div3a_y vss {div3a_y}
.ends
.subckt outbuf vdd vss a y
XM1 b1 a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1
Cw0 b1 vss 1f
.ends
"""


TEMPLATE = """* estimate
cw_ck ${ck} ${vss} {${scale}*12.0f} ; trunk, 130 um
cw_ckb ${ckb} ${vss} {${scale}*11.0f} ; trunk, 120 um
cw_div2_x ${div}div2_x ${vss} {${scale}*1.5f} ; group, 16 um
cw_o ${o} ${vss} {${scale}*3.0f} ; between, 33 um
cw_b1 ${buf}b1 ${vss} {${scale}*2.0f} ; between, 22 um
"""


@pytest.fixture
def template(tmp_path):
    path = tmp_path / "wiring.spice"
    path.write_text(TEMPLATE)
    return path


def test_estimate_fills_paths_and_values(template):
    text = estimate_lines(SCHEMATIC, "xdiv.", "xout.", "ck", "ckb", "o", scale=1.5, path=template)
    assert "cw_ck ck 0 {1.5*12.0f}" in text
    assert "cw_div2_x xdiv.div2_x 0 {1.5*1.5f}" in text
    assert "cw_b1 xout.b1 0 {1.5*2.0f}" in text
    assert "cw_o o 0 {1.5*3.0f}" in text
    assert "${" not in text


def test_estimate_needs_a_positive_scale(template):
    for scale in (0, -1.0):
        with pytest.raises(BenchError):
            estimate_lines(SCHEMATIC, "xdiv.", "xout.", "ck", "ckb", "o", scale=scale, path=template)


def test_estimate_is_empty_for_an_extracted_stage():
    assert estimate_lines(extracted(), "xdiv.", "xout.", "ck", "ckb", "o") == ""


def drawn_outdiv():
    return extracted().split(".subckt outbuf")[0] + ".subckt outbuf" + SCHEMATIC.split(".subckt outbuf")[1]


def drawn_outbuf():
    return SCHEMATIC.split(".subckt outbuf")[0] + ".subckt outbuf" + extracted().split(".subckt outbuf")[1]


def test_estimate_leaves_out_a_drawn_cell(template):
    only_outbuf = estimate_lines(drawn_outdiv(), "xdiv.", "xout.", "ck", "ckb", "o", path=template)
    assert "cw_b1 xout.b1 0 {1*2.0f}" in only_outbuf
    assert "cw_ck " not in only_outbuf and "cw_o " not in only_outbuf and "div2_x" not in only_outbuf
    only_outdiv = estimate_lines(drawn_outbuf(), "xdiv.", "xout.", "ck", "ckb", "o", path=template)
    assert "cw_ck ck 0 {1*12.0f}" in only_outdiv and "cw_o o 0 {1*3.0f}" in only_outdiv
    assert "b1" not in only_outdiv


def test_mixed_stage_takes_each_cell_from_its_own_view(tmp_path):
    path = tmp_path / "wiring.spice"
    path.write_text(WORST)
    assert stage_views(drawn_outbuf()) == "extracted outbuf, schematic outdiv"
    figures = largest_wiring(drawn_outbuf(), path, scale=1.5)
    assert figures["between"] == ("outdiv.o", pytest.approx(4.5))
    assert largest_wiring(drawn_outbuf(), path)["between"] == ("outdiv.o", pytest.approx(3.0))
    assert largest_wiring(drawn_outdiv(), path)["between"] == ("outbuf.b1", pytest.approx(2.0))
    assert largest_wiring(drawn_outdiv(), path)["group"] == ("outdiv.div3a_y", pytest.approx(4.0))


def test_missing_cell_fails():
    with pytest.raises(BenchError):
        estimate_lines(SCHEMATIC.split(".subckt outbuf")[0], "xdiv.", "xout.", "ck", "ckb", "o")


def test_wired_nets_are_gates_and_joined_nets():
    cell = """.subckt inv2 vdd vss a y
XM1 m a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1
XM2 m a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
XM3 y m vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1
XM4 y m s vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
XM5 s k vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
.ends
"""
    assert wired_nets(cell) == {"m", "k"}


def test_the_stage_as_committed_is_covered():
    stage = "".join((ROOT / "build" / "xschem" / f"{name}.spice").read_text() for name in ("outdiv", "outbuf"))
    check_estimate(stage)


def test_a_net_left_out_of_the_estimate_fails(template):
    inverter = ("XM3 div3a_x div2_x vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1\n"
                "XM4 div3a_x div2_x vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1\n")
    grown = SCHEMATIC.replace("XM1 div2_x ck", inverter + "XM1 div2_x ck")
    with pytest.raises(BenchError, match="div3a_x"):
        estimate_lines(grown, "xdiv.", "xout.", "ck", "ckb", "o", path=template)


def test_an_estimate_on_a_missing_net_fails(template):
    template.write_text(TEMPLATE + "cw_b2 ${buf}b2 ${vss} {${scale}*1.0f} ; between, 11 um\n")
    with pytest.raises(BenchError, match="b2"):
        estimate_lines(SCHEMATIC, "xdiv.", "xout.", "ck", "ckb", "o", path=template)


def test_template_with_an_unknown_name_fails(tmp_path):
    template = tmp_path / "wiring.spice"
    template.write_text("cw_x ${div}x ${vss} {${scales}*1.0f} ; group, 11 um\n")
    with pytest.raises(BenchError):
        estimate_lines(SCHEMATIC, "xdiv.", "xout.", "ck", "ckb", "o", path=template)


def test_values_and_units():
    assert value_of("8.8e-15") == pytest.approx(8.8e-15)
    assert value_of("3.2f") == pytest.approx(3.2e-15)
    assert value_of("1p") == pytest.approx(1e-12)
    for garbled in ("fF", "3.2x", "", "1e-15e"):
        with pytest.raises(BenchError):
            value_of(garbled)


def test_couplings_count_on_both_nets():
    wiring = net_wiring(extracted().split(".subckt outbuf")[0])
    assert wiring["ck"] == pytest.approx(38.0)
    assert wiring["ckb"] == pytest.approx(28.0)
    assert wiring["div2_x"] == pytest.approx(3.0)
    assert wiring["div3a_y"] == pytest.approx(4.0)


def test_short_capacitor_line_fails():
    with pytest.raises(BenchError):
        net_wiring("Cw0 ck 1f\n")


WORST = """cw_ck ${ck} ${vss} {${scale}*12.0f} ; trunk, 130 um
cw_ckb ${ckb} ${vss} {${scale}*11.0f} ; trunk, 120 um
cw_div2_x ${div}div2_x ${vss} {${scale}*1.5f} ; group, 16 um
cw_div3a_y ${div}div3a_y ${vss} {${scale}*1.2f} ; group, 13 um
cw_o ${o} ${vss} {${scale}*3.0f} ; between, 33 um
cw_b1 ${buf}b1 ${vss} {${scale}*2.0f} ; between, 22 um
"""


def test_largest_picks_the_worst_in_both_orders(tmp_path):
    path = tmp_path / "wiring.spice"
    path.write_text(WORST)
    first = largest_wiring(extracted(div2_x="9f", div3a_y="3f"), path)
    assert first["group"] == ("outdiv.div2_x", pytest.approx(10.0))
    second = largest_wiring(extracted(div2_x="2f", div3a_y="9f"), path)
    assert second["group"] == ("outdiv.div3a_y", pytest.approx(10.0))
    assert largest_wiring(extracted(ck="30e-15", ckb="20e-15"), path)["trunk"][0] == "outdiv.ck"
    assert largest_wiring(extracted(ck="20e-15", ckb="30e-15"), path)["trunk"][0] == "outdiv.ckb"
    assert largest_wiring(extracted(), path)["between"] == ("outbuf.b1", pytest.approx(1.0))


def test_schematic_reports_the_estimate_times_its_scale(tmp_path):
    path = tmp_path / "wiring.spice"
    path.write_text(WORST)
    figures = largest_wiring(SCHEMATIC, path)
    assert figures == {"group": ("outdiv.div2_x", 1.5), "between": ("outdiv.o", 3.0), "trunk": ("outdiv.ck", 12.0)}
    assert largest_wiring(SCHEMATIC, path, scale=1.5)["trunk"] == ("outdiv.ck", pytest.approx(18.0))


def test_a_class_with_no_net_fails(tmp_path):
    path = tmp_path / "wiring.spice"
    path.write_text("\n".join(line for line in WORST.splitlines() if "; between" not in line) + "\n")
    with pytest.raises(BenchError, match="between"):
        largest_wiring(SCHEMATIC, path)


def test_every_listed_node_is_named_once():
    nodes = [(cell, net) for cell, net, _, _ in estimate_nodes()]
    assert len(nodes) == len(set(nodes))
    assert ("outdiv", "r3_s") in nodes and ("outdiv", "r3c_s") in nodes
    listed = {(cell, net): kind for cell, net, kind, _ in estimate_nodes()}
    assert listed["outdiv", "cks"] == "trunk" and listed["outdiv", "ckbs"] == "trunk"


def test_unreadable_estimate_line_fails(tmp_path):
    template = tmp_path / "wiring.spice"
    for garbled in ("cw_x ${div} ${vss} {${scale}*1.0f} ; group, 11 um\n",
                    "cw_x ${div}x ${vss} 1.0f $ group, 11 um\n",
                    "cw_x ${div}x ${vss} {${scale}*1.0f}\n",
                    "cx_x ${div}x ${vss} {${scale}*1.0f} ; group, 11 um\n"):
        template.write_text(garbled)
        with pytest.raises(BenchError):
            estimate_nodes(template)


def test_an_unknown_class_or_a_figure_over_its_class_fails(tmp_path):
    template = tmp_path / "wiring.spice"
    for wrong in ("cw_x ${div}x ${vss} {${scale}*1.0f} ; spine, 11 um\n",
                  "cw_x ${div}x ${vss} {${scale}*1.6f} ; group, 18 um\n",
                  "cw_x ${div}x ${vss} {${scale}*4.5f} ; between, 50 um\n",
                  "cw_x ${div}x ${vss} {${scale}*21.0f} ; trunk, 233 um\n"):
        template.write_text(wrong)
        with pytest.raises(BenchError):
            estimate_nodes(template)


def test_is_extracted():
    assert is_extracted("Cw0 a b 1f\n")
    assert not is_extracted("XC1 a b sky130_fd_pr__cap_mim_m3_1 W=8 L=8\n")
