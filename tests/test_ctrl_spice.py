import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("ctrl_spice", ROOT / "scripts/ctrl_spice.py")
ctrl_spice = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(ctrl_spice)

# Two nets in OpenRCX's layout: the coupling between them is listed under both.
SPEF = """\
*SPEF "ieee 1481-1999"
*DESIGN "ratchop_ctrl"
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 OHM

*NAME_MAP
*1 gate_open
*2 net3
*3 _08_
*4 _11_
*5 output4

*PORTS
ck O

*D_NET *1 0.000235
*CONN
*I *3:B I *D sky130_fd_sc_hd__and2_0
*I *4:Q O *D sky130_fd_sc_hd__dlxtp_1
*CAP
1 *3:B 0.0001
2 *4:Q 0.0001
3 *3:B *2:4 0.00003
4 *1:2 *3:B 0.000005
*RES
1 *4:Q *3:B 20.9
*END

*D_NET *2 0.00043
*CONN
*I *3:X O *D sky130_fd_sc_hd__and2_0
*I *5:A I *D sky130_fd_sc_hd__clkdlybuf4s15_1
*CAP
1 *3:X 0.0002
2 *2:4 0.0002
3 *3:B *2:4 0.00003
*RES
1 *3:X *2:4 10.0
2 *2:4 *5:A 12.0
*END
"""


def test_spef_lumps_nets_and_counts_coupling_once():
    ground, couplings = ctrl_spice.read_spef(SPEF)
    assert ground == pytest.approx({"gate_open": 0.2e-15, "net3": 0.4e-15}, rel=1e-9)
    assert list(couplings) == [("gate_open", "net3")]
    assert couplings[("gate_open", "net3")] == pytest.approx(0.03e-15, rel=1e-9)


def test_spef_units():
    ground, _ = ctrl_spice.read_spef(SPEF.replace("*C_UNIT 1 PF", "*C_UNIT 1 FF"))
    assert ground["net3"] == pytest.approx(0.4e-18, rel=1e-9)


@pytest.mark.parametrize("old, new", [
    ("*C_UNIT 1 PF\n", ""),
    ("*D_NET *2 0.00043", "*D_NET *2 0.00086"),
    ("2 *4:Q 0.0001", "2 *9:Q 0.0001"),
    ("1 *3:X 0.0002\n2 *2:4 0.0002", "1 *3:X 0.0002\n2 *2:4 0.0002 0.1 0.2"),
    ("*D_NET *1", "*D_NET *2"),
])
def test_spef_garbled(old, new):
    with pytest.raises(ValueError):
        ctrl_spice.read_spef(SPEF.replace(old, new))


def test_spef_coupling_listed_twice_unequal():
    text = SPEF.replace("*D_NET *2 0.00043", "*D_NET *2 0.00044")
    text = text.replace("3 *3:B *2:4 0.00003\n*RES\n1 *3:X", "3 *3:B *2:4 0.00004\n*RES\n1 *3:X")
    with pytest.raises(ValueError, match="listed as"):
        ctrl_spice.read_spef(text)


def test_spef_empty():
    with pytest.raises(ValueError):
        ctrl_spice.read_spef("*C_UNIT 1 PF\n")


ROUTED = """\
module ratchop_ctrl (ck, clk, en, pd, rdy, rst);
 output ck;
 input clk;
 input en;
 output pd;
 input rdy;
 output rst;
 wire gate_open;
 wire net3;
 sky130_fd_sc_hd__and2_0 _08_ (.A(clk),
    .B(gate_open),
    .X(net3));
 sky130_fd_sc_hd__dlxtp_1 _11_ (.D(en),
    .Q(gate_open),
    .GATE(rdy));
 sky130_fd_sc_hd__clkdlybuf4s15_1 output4 (.A(net3),
    .X(ck));
 sky130_fd_sc_hd__inv_1 _12_ (.A(en),
    .Y(pd));
 sky130_fd_sc_hd__inv_1 _13_ (.A(rdy),
    .Y(rst));
 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_TAPCELL_ROW_0_0 ();
 sky130_fd_sc_hd__decap_4 FILLER_0_0 ();
endmodule
"""


def test_convert_routed(tmp_path):
    (tmp_path / "routed.v").write_text(ROUTED)
    (tmp_path / "routed.spef").write_text(SPEF)
    ctrl_spice.convert(tmp_path / "routed.v", tmp_path / "routed.spef", tmp_path / "ctrl.sp")
    lines = (tmp_path / "ctrl.sp").read_text().splitlines()
    assert ".subckt ratchop_ctrl clk en rdy ck pd rst vdd vss" in lines
    assert "x08 clk gate_open vss vss vdd vdd net3 sky130_fd_sc_hd__and2_0" in lines
    assert "cg_net3 net3 vss 4.0000e-16" in lines
    assert "cc_gate_open_net3 gate_open net3 3.0000e-17" in lines
    assert not any("TAP" in line or "FILLER" in line for line in lines)
    assert any(line.startswith(".subckt sky130_fd_sc_hd__dlxtp_1 ") for line in lines)


def test_convert_unknown_spef_net(tmp_path):
    (tmp_path / "routed.v").write_text(ROUTED.replace("net3", "net7"))
    (tmp_path / "routed.spef").write_text(SPEF)
    with pytest.raises(ValueError, match="net3"):
        ctrl_spice.convert(tmp_path / "routed.v", tmp_path / "routed.spef", tmp_path / "ctrl.sp")


def test_convert_other_ports(tmp_path):
    (tmp_path / "routed.v").write_text(ROUTED.replace("(ck, clk,", "(ck, clock,").replace("input clk;", "input clock;"))
    (tmp_path / "routed.spef").write_text(SPEF)
    with pytest.raises(ValueError, match="ports"):
        ctrl_spice.convert(tmp_path / "routed.v", tmp_path / "routed.spef", tmp_path / "ctrl.sp")


# An extracted cell as Magic writes it: a header, the subcircuit and its capacitances.
EXTRACTED = """\
* NGSPICE file created from sky130_fd_sc_hd__clkinv_1.ext - technology: sky130A

.subckt sky130_fd_sc_hd__clkinv_1 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.3 as=0.1 ps=1.3 w=0.42 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.2 pd=2.5 as=0.2 ps=2.5 w=1 l=0.15
C0 A Y 0.0512f
.ends
"""


def test_extracted_cell_keeps_devices_and_capacitance():
    lines = ctrl_spice.subcircuit(EXTRACTED, "sky130_fd_sc_hd__clkinv_1")
    assert lines[0].startswith(".subckt sky130_fd_sc_hd__clkinv_1 A VGND")
    assert lines[-1] == ".ends"
    assert any(line.startswith("C0 A Y") for line in lines)
    # Diffusion is already there, so no junctions are added on top of it.
    assert all(ctrl_spice.with_junctions(line) == line for line in lines)


@pytest.mark.parametrize("text", [
    EXTRACTED.replace(".ends\n", ""),
    EXTRACTED.replace("sky130_fd_sc_hd__clkinv_1 A", "sky130_fd_sc_hd__clkinv_2 A"),
    EXTRACTED + EXTRACTED,
    "\n".join(line for line in EXTRACTED.splitlines() if not line.startswith("X")),
])
def test_extracted_cell_unreadable_fails(text):
    with pytest.raises(ValueError):
        ctrl_spice.subcircuit(text, "sky130_fd_sc_hd__clkinv_1")


def test_cell_without_layout_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(ValueError, match="no layout"):
        ctrl_spice.extract_cells(["sky130_fd_sc_hd__clkinv_1"], str(tmp_path / "cells"))
