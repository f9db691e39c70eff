import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))

import routed_spice  # noqa: E402
from routed_spice import NetlistError  # noqa: E402

CASE = os.path.join(HERE, "cases", "routed", "seq_small.v")
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.ref", "sky130_fd_sc_hd", "spice")

CELLS = """
.subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR Q
X0 Q D VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
.subckt sky130_fd_sc_hd__clkinv_1 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends
.subckt sky130_fd_sc_hd__buf_1 A VGND VNB VPB VPWR X
X0 X A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends
.subckt sky130_fd_sc_hd__tapvpwrvgnd_1 VGND VPWR
.ends
"""


def convert(tmp_path, verilog=CASE, cells=CELLS):
    library = tmp_path / "cells.spice"
    library.write_text(cells)
    out = tmp_path / "routed.sp"
    instances, aliases = routed_spice.read_verilog(verilog, "denlog_seq")
    routed_spice.write_spice(instances, aliases, routed_spice.read_cells([library]), out, [library])
    return out.read_text().splitlines()


def test_known_netlist(tmp_path):
    lines = convert(tmp_path)
    assert ".subckt denlog_seq_routed clk rst_n tcode0 tcode1 tcode2 tcode3 tcode4 strobe VDDT VSS" in lines
    # the flip-flop's Q is the port through the assign, in the kit's pin order, supplies on VDDT and VSS
    assert "xphase_reg_0_ clk n__1_ rst_n VSS VSS VDDT VDDT tcode0 sky130_fd_sc_hd__dfrtp_1" in lines
    assert "x_2_ tcode0 VSS VSS VDDT VDDT n__1_ sky130_fd_sc_hd__inv_1" in lines
    assert "x_3_ tcode0 VSS VSS VDDT VDDT strobe sky130_fd_sc_hd__buf_1" in lines
    assert not any(line.startswith("xTAP_1") for line in lines)


def test_junction_areas_from_the_width(tmp_path):
    lines = convert(tmp_path)
    device = next(line for line in lines if line.startswith("X1 Y A VPWR"))
    assert "ad=0.29 as=0.29 pd=2.58 ps=2.58" in device
    device = next(line for line in lines if line.startswith("X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u"))
    assert "ad=0.1885 " in device


def test_open_output_is_kept_apart(tmp_path):
    lines = convert(tmp_path)
    load = next(line for line in lines if line.startswith("xclkload0"))
    assert load.split()[-2] == "n_open_clkload0_Y"


def test_open_input_fails(tmp_path):
    verilog = tmp_path / "open.v"
    verilog.write_text(open(CASE).read().replace("(.A(\\phase[0] ), .Y(_1_))", "(.Y(_1_))"))
    with pytest.raises(NetlistError, match="input A"):
        convert(tmp_path, verilog)


def test_unknown_cell_fails(tmp_path):
    with pytest.raises(NetlistError, match="not in the kit"):
        convert(tmp_path, cells=CELLS.replace("sky130_fd_sc_hd__buf_1 ", "sky130_fd_sc_hd__buf_9 "))


def test_cut_netlist_fails(tmp_path):
    verilog = tmp_path / "cut.v"
    verilog.write_text(open(CASE).read().replace("endmodule", ""))
    with pytest.raises(NetlistError, match="no module"):
        convert(tmp_path, verilog)


def test_kit_cells_of_the_flow_are_there():
    cells = routed_spice.read_cells(sorted(os.path.join(KIT, name) for name in os.listdir(KIT)))
    assert cells["sky130_fd_sc_hd__dfrtp_1"]["ports"] == ["CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"]


def test_names_that_clean_alike_fail(tmp_path):
    verilog = tmp_path / "alike.v"
    text = open(CASE).read().replace(".A(_1_), .X(tcode[3])", ".A(x_1_), .X(tcode[3])")
    verilog.write_text(text.replace(".A(_1_), .X(tcode[4])", ".A(\\x[1] ), .X(tcode[4])"))
    with pytest.raises(NetlistError, match="both become n_x_1_"):
        convert(tmp_path, verilog)


def test_constant_assign_fails(tmp_path):
    verilog = tmp_path / "constant.v"
    verilog.write_text(open(CASE).read().replace("assign tcode[0] = \\phase[0] ;", "assign tcode[1] = 1'b0;"))
    with pytest.raises(NetlistError, match="constant"):
        convert(tmp_path, verilog)


def test_port_that_reaches_no_cell_fails(tmp_path):
    verilog = tmp_path / "port.v"
    verilog.write_text(open(CASE).read().replace(".X(strobe)", ".X(_4_)"))
    with pytest.raises(NetlistError, match="port strobe reaches no cell"):
        convert(tmp_path, verilog)
