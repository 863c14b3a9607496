# ==============================================================================
#  test_ctrl_netlist.py    Routed controller netlist conversion
# ==============================================================================

import pytest

from posta import ctrl_netlist
from posta.ctrl_netlist import NetlistError

PORTS = ", ".join(ctrl_netlist.PORTS)

VERILOG = f"""\
module posta_ctrl ({PORTS});
 input clk; input rst_n; input mode;
 output mode_sync; output rst_pre; output rst_lna; output rst_bpf; output park; output valid;
 wire \\count[0] ;
 wire _007_;
 // a comment ( with brackets );
 sky130_fd_sc_hd__inv_1 _080_ (.A(\\count[0] ),
    .Y(_007_));
 sky130_fd_sc_hd__dfrtp_1 \\count[0]$_DFF_PN0_  (.D(_007_),
    .Q(\\count[0] ),
    .RESET_B(rst_n),
    .CLK(clk));
 sky130_fd_sc_hd__inv_1 _081_ (.A(_007_),
    .Y());
 assign valid = \\count[0] ;
endmodule
"""

SPEF = """\
*SPEF "ieee 1481-1999"
*C_UNIT 1 PF
*NAME_MAP
*1 count\\[0\\]
*2 _007_
*PORTS
*D_NET *1 0.00118995
*D_NET *2 0.0000001
"""

LIBRARY = """\
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
.subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR Q
X0 Q D VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends
.subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR Y
.ends
"""


def build(verilog=VERILOG, spef=SPEF, library=LIBRARY):
    return ctrl_netlist.build(verilog, spef, library, "a test netlist")


def test_instances_follow_the_kit_pin_order():
    lines = build().splitlines()
    assert f".subckt posta_ctrl {' '.join(ctrl_netlist.PORTS)} vdd vss" in lines
    # the assign renames the register output to its port
    assert "X_080_ valid vss vss vdd vdd _007_ sky130_fd_sc_hd__inv_1" in lines
    assert "Xcount_0___DFF_PN0_ clk _007_ rst_n vss vss vdd vdd valid sky130_fd_sc_hd__dfrtp_1" in lines
    assert "X_081_ _007_ vss vss vdd vdd open_1 sky130_fd_sc_hd__inv_1" in lines


def test_wire_loads_in_femtofarads():
    text = build()
    assert "Cw_valid valid vss 1.190f" in text
    # below the smallest load
    assert "Cw__007_" not in text
    assert "Cw_valid valid vss 1.190f" in build(spef=SPEF.replace("*C_UNIT 1 PF", "*C_UNIT 1 FF")
                                                  .replace("0.00118995", "1.18995"))


def test_only_used_cells_with_estimated_junctions():
    text = build()
    assert "nand2_1" not in text
    # 0.42 um wide: 0.42 * 0.29 um2 and 2 * (0.42 + 0.29) um
    assert "X0 Q D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42" in text
    assert "sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58" in text


@pytest.mark.parametrize("verilog, spef, library", [
    ("", SPEF, LIBRARY),
    (VERILOG.replace("module posta_ctrl", "module other"), SPEF, LIBRARY),
    (VERILOG.replace(", valid)", ")"), SPEF, LIBRARY),
    (VERILOG, SPEF.replace("*C_UNIT 1 PF\n", ""), LIBRARY),
    (VERILOG, SPEF.replace("*C_UNIT 1 PF", "*C_UNIT 1 XF"), LIBRARY),
    (VERILOG, "*C_UNIT 1 PF\n", LIBRARY),
    (VERILOG, SPEF, LIBRARY.split(".subckt sky130_fd_sc_hd__dfrtp_1")[0]),
    (VERILOG.replace("assign valid = \\count[0] ;", "assign valid = park;"), SPEF, LIBRARY),
])
def test_missing_or_garbled_input_fails(verilog, spef, library):
    with pytest.raises(NetlistError):
        build(verilog, spef, library)


def test_command_fails_on_a_missing_file(tmp_path):
    out = tmp_path / "posta_ctrl.spice"
    assert ctrl_netlist.main(["--verilog", str(tmp_path / "none.v"), "--spef", str(tmp_path / "none.spef"),
                              "--out", str(out)]) == 1
    assert not out.exists()
