"""Routed sequencer netlist as SPICE"""
import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("write_spice", Path(__file__).resolve().parents[2] / "flow" / "write_spice.py")
write_spice = importlib.util.module_from_spec(spec)
spec.loader.exec_module(write_spice)

KIT = [
    ".subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR Q",
    ".ends",
    ".subckt sky130_fd_sc_hd__conb_1 VGND VNB VPB VPWR HI LO",
    ".ends",
    ".subckt sky130_fd_sc_hd__nor2_1 A B VGND VNB VPB VPWR Y",
    ".ends",
]

ROUTED = """module nagsteer_seq (clk, pd, test_en, t);
 input clk;
 input pd;
 input test_en;
 output [11:0] t;
 wire net1;
 wire \\state[2] ;
 sky130_fd_sc_hd__conb_1 tie (.HI(net1));
 sky130_fd_sc_hd__dfrtp_1 \\state[2]$_DFF_PN0_  (.D(net1),
    .RESET_B(test_en),
    .Q(\\state[2] ),
    .CLK(clk));
 sky130_fd_sc_hd__nor2_1 out (.A(\\state[2] ), .B(pd), .Y(t[0]));
 sky130_fd_sc_hd__nor2_1 out1 (.A(\\state[2] ), .B(pd), .Y(t[1]));
 sky130_fd_sc_hd__nor2_1 out2 (.A(\\state[2] ), .B(pd), .Y(t[2]));
 sky130_fd_sc_hd__nor2_1 out3 (.A(\\state[2] ), .B(pd), .Y(t[3]));
 sky130_fd_sc_hd__nor2_1 out4 (.A(\\state[2] ), .B(pd), .Y(t[4]));
 sky130_fd_sc_hd__nor2_1 out5 (.A(\\state[2] ), .B(pd), .Y(t[5]));
 sky130_fd_sc_hd__nor2_1 out6 (.A(\\state[2] ), .B(pd), .Y(t[6]));
 sky130_fd_sc_hd__nor2_1 out7 (.A(\\state[2] ), .B(pd), .Y(t[7]));
 sky130_fd_sc_hd__nor2_1 out8 (.A(\\state[2] ), .B(pd), .Y(t[8]));
 sky130_fd_sc_hd__nor2_1 out9 (.A(\\state[2] ), .B(pd), .Y(t[9]));
 sky130_fd_sc_hd__nor2_1 out10 (.A(\\state[2] ), .B(pd), .Y(t[10]));
 sky130_fd_sc_hd__nor2_1 out11 (.A(\\state[2] ), .B(pd), .Y(t[11]));
endmodule
"""


def cards(lines):
    return {line.split()[0]: line.split()[1:] for line in lines if line.startswith("x")}


def test_ports_follow_the_kit_order_and_the_top_level_names():
    print("a flop, a tie cell and twelve output gates")
    lines, count = write_spice.convert(ROUTED, KIT)
    assert count == 14
    assert lines[1] == ".subckt nagsteer_seq VDD VSS CLK TEST_EN PD " + " ".join(f"T{i}" for i in range(12))
    assert lines[-1] == ".ends nagsteer_seq"
    flop = cards(lines)["xstate_2___DFF_PN0_"]
    assert flop == ["CLK", "n_net1", "TEST_EN", "VSS", "VSS", "VDD", "VDD", "n_state_2_", "sky130_fd_sc_hd__dfrtp_1"]
    assert cards(lines)["xout10"][-2] == "T10" and cards(lines)["xout1"][-2] == "T1"


def test_an_open_pin_gets_a_net_of_its_own():
    print("the tie cell's unused LO")
    lines, _ = write_spice.convert(ROUTED, KIT)
    tie = cards(lines)["xtie"]
    assert tie[4] == "n_net1" and tie[5] == "nc_tie_LO"


def test_a_cell_missing_from_the_kit_fails():
    print("an unknown cell")
    with pytest.raises(ValueError, match="not in the kit"):
        write_spice.convert(ROUTED.replace("nor2_1 out5", "nor3_1 out5"), KIT)


def test_a_port_left_unconnected_fails():
    print("T11 driven by no cell")
    with pytest.raises(ValueError, match="T11"):
        write_spice.convert(ROUTED.replace(".Y(t[11])", ".Y(spare)"), KIT)


def test_a_garbled_netlist_fails():
    print("no module, then no instance")
    with pytest.raises(ValueError, match="no module"):
        write_spice.convert("module other (a); endmodule", KIT)
    with pytest.raises(ValueError, match="no cell instances"):
        write_spice.convert("module nagsteer_seq (clk); input clk; endmodule", KIT)
