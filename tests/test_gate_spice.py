import pytest

from orange_sweep import gate_spice
from orange_sweep.gate_spice import NetlistError

LIBRARY = """
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
.subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR Q
.ends
.subckt sky130_fd_sc_hd__conb_1 VGND VNB VPB VPWR HI LO
.ends
.subckt sky130_fd_sc_hd__tapvpwrvgnd_1 VGND VPWR
.ends
.subckt sky130_fd_sc_hd__decap_4 VGND VNB VPB VPWR
.ends
"""

LIBERTY = """
cell ("sky130_fd_sc_hd__inv_1") { pg_pin ("VGND") { } pin ("A") { direction : "input"; } pin ("Y") { direction : "output"; } }
cell ("sky130_fd_sc_hd__dfrtp_1") { pin ("CLK") { direction : "input"; } pin ("D") { direction : "input"; }
  pin ("RESET_B") { direction : "input"; } pin ("Q") { direction : "output"; } }
cell ("sky130_fd_sc_hd__conb_1") { pin ("HI") { direction : "output"; } pin ("LO") { direction : "output"; } }
"""

NETLIST = r"""
/* routed */
module top (clk, addr, data, flag);
 input clk;
 input [1:0] addr;
 output [1:0] data;
 output flag;
 wire _01_;
 wire \core.state[0] ;
 wire high;
 (* keep *)
 sky130_fd_sc_hd__inv_1 _5_ (.A(addr[1]), .Y(_01_));
 sky130_fd_sc_hd__dfrtp_1 \core.state_reg[0]  (.CLK(clk), .D(_01_), .RESET_B(high),
    .Q(\core.state[0] ));
 sky130_fd_sc_hd__inv_1 _6_ (.A(\core.state[0] ), .Y(data[0]));
 sky130_fd_sc_hd__inv_1 _7_ (.A(addr[0]), .Y(data[1]));
 sky130_fd_sc_hd__conb_1 tie (.HI(high));
 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_1 ();
 sky130_fd_sc_hd__decap_4 FILLER_0 ();
 assign flag = \core.state[0] ;
endmodule
"""


def convert(netlist=NETLIST, library=LIBRARY, liberty=LIBERTY, order=None):
    module = gate_spice.read_verilog(netlist)
    return gate_spice.write_spice(module, gate_spice.read_cell_pins(library),
                                  gate_spice.read_pin_directions(liberty), "test.v", order)


def instance(text, name):
    lines = [line for line in text.splitlines() if line.startswith(f"x{name} ")]
    assert len(lines) == 1, text
    return lines[0].split()[1:]


# KNOWN ANSWER

def test_ports_split_most_significant_first():
    text = convert()
    header = text[text.index(".subckt"):text.index("\nx")].replace("\n+", " ").split()
    assert header == [".subckt", "top", "clk", "addr1", "addr0", "data1", "data0", "flag", "VDD", "VSS"]


def test_pins_follow_the_library_order_with_rails():
    text = convert()
    assert instance(text, "_5_") == ["addr1", "VSS", "VSS", "VDD", "VDD", "_01_", "sky130_fd_sc_hd__inv_1"]
    assert instance(text, "_7_") == ["addr0", "VSS", "VSS", "VDD", "VDD", "data1", "sky130_fd_sc_hd__inv_1"]
    assert instance(text, "TAP_1") == ["VSS", "VDD", "sky130_fd_sc_hd__tapvpwrvgnd_1"]
    assert instance(text, "FILLER_0") == ["VSS", "VSS", "VDD", "VDD", "sky130_fd_sc_hd__decap_4"]


def test_assign_to_a_port_names_the_net_after_the_port():
    text = convert()
    flop = instance(text, "core_state_reg_0_")
    assert flop[:3] == ["clk", "_01_", "high"]
    assert flop[-2] == "flag"
    assert instance(text, "_6_")[0] == "flag"


def test_open_output_gets_its_own_node():
    text = convert()
    assert instance(text, "tie") == ["VSS", "VSS", "VDD", "VDD", "high", "open_tie_LO", "sky130_fd_sc_hd__conb_1"]


def test_constant_goes_to_a_rail():
    netlist = NETLIST.replace(".RESET_B(high)", ".RESET_B(1'b1)").replace(".A(addr[0])", ".A(1'b0)")
    text = convert(netlist)
    assert instance(text, "core_state_reg_0_")[2] == "VDD"
    assert instance(text, "_7_")[0] == "VSS"


def test_sanitised_names_stay_distinct():
    ring = (" wire \\x[1] ;\n wire x_1_;\n"
            " sky130_fd_sc_hd__inv_1 _8_ (.A(\\x[1] ), .Y(x_1_));\n"
            " sky130_fd_sc_hd__inv_1 _9_ (.A(x_1_), .Y(\\x[1] ));\n")
    text = convert(NETLIST.replace(" assign flag", ring + " assign flag"))
    first, second = instance(text, "_8_")[0], instance(text, "_8_")[-2]
    assert first != second
    assert instance(text, "_9_")[0] == second and instance(text, "_9_")[-2] == first


RTL = """
// A block
module other (input logic x);
endmodule

module top #(
  parameter int DEPTH = (4 + 2)   // a parenthesised default
) (
  input  logic       clk,
  input  logic [1:0] addr,        // address, most significant first
  output logic       flag,
  output logic [1:0] data
);
endmodule
"""


def test_rtl_header_gives_the_pin_order():
    assert gate_spice.rtl_port_pins(RTL, "top") == ["clk", "addr1", "addr0", "flag", "data1", "data0"]


def test_pins_follow_the_rtl_order():
    order = gate_spice.rtl_port_pins(RTL, "top")
    text = convert(order=order)
    header = text[text.index(".subckt"):text.index("\nx")].replace("\n+", " ").split()
    assert header == [".subckt", "top", "clk", "addr1", "addr0", "flag", "data1", "data0", "VDD", "VSS"]
    assert instance(text, "_7_") == ["addr0", "VSS", "VSS", "VDD", "VDD", "data1", "sky130_fd_sc_hd__inv_1"]


@pytest.mark.parametrize("order", [
    ["clk", "addr1", "addr0", "flag", "data1"],
    ["clk", "addr1", "addr0", "flag", "data1", "data0", "extra"],
    ["clk", "addr1", "addr0", "flag", "data1", "data1"],
])
def test_rtl_order_of_other_pins_fails(order):
    with pytest.raises(NetlistError):
        convert(order=order)


@pytest.mark.parametrize("text", [RTL.replace("module top", "module topper"), RTL.replace("output logic       flag", "flag")])
def test_unreadable_rtl_header_fails(text):
    with pytest.raises(NetlistError):
        gate_spice.rtl_port_pins(text, "top")


# GARBLED OR INCOMPLETE INPUT

@pytest.mark.parametrize("change", [
    ("endmodule", ""),
    ("sky130_fd_sc_hd__inv_1 _7_", "sky130_fd_sc_hd__nand9_1 _7_"),
    (".A(addr[0]), .Y(data[1])", "addr[0], data[1]"),
    (".A(addr[0]), ", ""),
    ("addr[1]", "addr[2]"),
    ("wire high;", "wire high"),
    ("assign flag", "assign data"),
    (".A(addr[0])", ".A(1'bx)"),
    ("module top", "module top (x);\nendmodule\nmodule other"),
    ("input clk;", "input clk; @"),
    ("input [1:0] addr;", "input [1:0] addr; input [2:0] addr;"),
])
def test_garbled_netlist_fails(change):
    old, new = change
    assert old in NETLIST
    with pytest.raises(NetlistError):
        convert(NETLIST.replace(old, new, 1))


def test_output_without_a_driver_fails():
    with pytest.raises(NetlistError):
        convert(NETLIST.replace(".Y(data[1])", ".Y(_01_)"))


def test_open_input_fails():
    with pytest.raises(NetlistError):
        convert(NETLIST.replace(".A(addr[0])", ".A()"))


def test_empty_library_fails():
    with pytest.raises(NetlistError):
        convert(library="* nothing\n")
    with pytest.raises(NetlistError):
        convert(liberty="library (x) { }")


def test_command_line_fails_on_a_missing_file(tmp_path, capsys):
    library = tmp_path / "cells.spice"
    liberty = tmp_path / "cells.lib"
    library.write_text(LIBRARY)
    liberty.write_text(LIBERTY)
    assert gate_spice.main([str(tmp_path / "missing.v"), str(library), str(liberty), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()
    netlist = tmp_path / "top.v"
    netlist.write_text(NETLIST)
    assert gate_spice.main([str(netlist), str(library), str(liberty), str(tmp_path / "out.spice")]) == 0
    assert ".ends top" in (tmp_path / "out.spice").read_text()
