import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import controller_netlist  # noqa: E402

LIBRARY = """\
.subckt sg13g2_buf_1 X A VDD VSS
.ends
.subckt sg13g2_lgcp_1 GCLK CLK GATE VDD VSS
.ends
.subckt sg13g2_tiehi L_HI VDD VSS
.ends
"""

PORTS = """\
 input clk;
 input decision;
 output done;
 output excite;
 output latch;
 input meta;
 output mts;
 output reset;
 input rst_n;
 input start;
 output [9:0] code;
 output [9:0] dac;
 output [3:0] decisions;
"""

VERILOG = f"""\
module sar_controller (clk, decision, done, excite, latch, meta, mts, reset, rst_n, start, code, dac, decisions);
{PORTS}
 wire \\state_gate.clk ;
 wire net1;

 sg13g2_lgcp_1 \\state_gate.integrated  (.GATE(start),
    .CLK(clk),
    .GCLK(\\state_gate.clk ));
 sg13g2_buf_1 \\out[0]  (.A(\\state_gate.clk ),
    .X(dac[3]));
 sg13g2_tiehi tie (.L_HI(net1));
endmodule
"""

SPEF = """\
*SPEF "ieee 1481-1999"
*C_UNIT 1 PF
*NAME_MAP
*1 state_gate\\.clk
*2 dac[3]
*3 net1
*4 clk
*5 start

*D_NET *1 0.00125
*END
*D_NET *2 0.0005
*END
*D_NET *3 0
*END
*D_NET *4 0.002
*END
*D_NET *5 0.001
*END
"""


def files(tmp_path, verilog=VERILOG, spef=SPEF):
    (tmp_path / "6_final.v").write_text(verilog)
    (tmp_path / "6_final.spef").write_text(spef)
    (tmp_path / "cells.spice").write_text(LIBRARY)
    return tmp_path, tmp_path / "cells.spice"


def test_cells_take_the_kit_pin_order(tmp_path):
    results, library = files(tmp_path)
    lines = controller_netlist.netlist_text(results, library).splitlines()
    assert lines[1].split()[:4] == [".subckt", "sar_controller_cells", "dvdd", "dvss"]
    assert "Xstate_gate_integrated state_gate_clk clk start dvdd dvss sg13g2_lgcp_1" in lines
    assert "Xout0 dac3 state_gate_clk dvdd dvss sg13g2_buf_1" in lines
    assert "Xtie net1 dvdd dvss sg13g2_tiehi" in lines
    assert lines[-1] == ".ends sar_controller_cells"


def test_wires_get_their_spef_capacitance(tmp_path):
    results, library = files(tmp_path)
    lines = controller_netlist.netlist_text(results, library).splitlines()
    assert "Cstate_gate_clk state_gate_clk dvss 1.25f" in lines
    assert "Cdac3 dac3 dvss 0.5f" in lines
    assert not [line for line in lines if line.startswith("Cnet1")]


def test_same_results_give_the_same_text(tmp_path):
    results, library = files(tmp_path)
    assert controller_netlist.netlist_text(results, library) == controller_netlist.netlist_text(results, library)


@pytest.mark.parametrize("change", [
    lambda verilog, spef: (verilog.replace("sg13g2_buf_1 \\out[0]", "sg13g2_buf_9 \\out[0]"), spef),
    lambda verilog, spef: (verilog.replace("    .X(dac[3]));", "    .Z(dac[3]));"), spef),
    lambda verilog, spef: (verilog.replace(" output mts;\n", ""), spef),
    lambda verilog, spef: (verilog.replace(" wire net1;", " wire net1;\n assign net1 = start;"), spef),
    lambda verilog, spef: (verilog, spef.replace("*D_NET *1 0.00125\n", "")),
    lambda verilog, spef: (verilog, spef.replace("*C_UNIT 1 PF\n", "")),
])
def test_unexpected_netlists_fail(tmp_path, change):
    results, library = files(tmp_path, *change(VERILOG, SPEF))
    with pytest.raises(controller_netlist.NetlistError):
        controller_netlist.netlist_text(results, library)


def test_committed_netlist_has_every_port():
    text = controller_netlist.NETLIST.read_text()
    header = next(line for line in text.splitlines() if line.startswith(".subckt"))
    assert header.split()[2:] == [controller_netlist.spice_name(port) for port in controller_netlist.PORTS]
