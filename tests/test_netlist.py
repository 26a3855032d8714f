import pytest

from panbrix.netlist import NetlistError, read_pin_orders, to_spice

KIT = """
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
.ends
.subckt sky130_fd_sc_hd__dfrtn_1 CLK_N D RESET_B VGND VNB VPB VPWR Q
.ends
.subckt sky130_fd_sc_hd__buf_4 A VGND VNB VPB VPWR X
.ends
.subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X
.ends
"""

GATES = """
module ctl(clk, d, y, z);
  input clk;
  input d;
  output y;
  output z;
  wire [1:0] n;
  sky130_fd_sc_hd__inv_1 _1_ (
    .A(d),
    .Y(n[0])
  );
  sky130_fd_sc_hd__dfrtn_1 _2_ (
    .CLK_N(clk),
    .D(n[0]),
    .Q(y),
    .RESET_B(d)
  );
  assign z = clk;
endmodule
"""

PORTS = {"clk": "CLK", "d": "D", "y": "Y", "z": "Z"}


def lines_of(text):
    return [line.split() for line in text.splitlines()]


def test_pins_follow_kit_order_and_supplies():
    text = to_spice(GATES, read_pin_orders(KIT), PORTS)
    rows = lines_of(text)
    assert rows[0] == [".subckt", "ctl", "VDD", "VSS", "CLK", "D", "Y", "Z"]
    assert ["X1_", "d_buf", "VSS", "VSS", "VDD", "VDD", "n_0", "sky130_fd_sc_hd__inv_1"] in rows
    assert ["X2_", "clk_buf", "n_0", "d_buf", "VSS", "VSS", "VDD", "VDD", "y_int", "sky130_fd_sc_hd__dfrtn_1"] in rows


def test_inputs_are_buffered():
    rows = lines_of(to_spice(GATES, read_pin_orders(KIT), PORTS))
    assert ["Xin_clk_buf", "CLK", "VSS", "VSS", "VDD", "VDD", "clk_buf", "sky130_fd_sc_hd__buf_2"] in rows
    assert ["Xin_d_buf", "D", "VSS", "VSS", "VDD", "VDD", "d_buf", "sky130_fd_sc_hd__buf_2"] in rows
    # no cell but the input buffers sees the raw pins
    for row in rows[1:]:
        if row and row[0].startswith("X") and not row[0].startswith("Xin_"):
            assert "CLK" not in row[1:-1] and "D" not in row[1:-1]


def test_outputs_are_buffered_and_assigns_resolved():
    rows = lines_of(to_spice(GATES, read_pin_orders(KIT), PORTS))
    assert ["Xout_y", "y_int", "VSS", "VSS", "VDD", "VDD", "Y", "sky130_fd_sc_hd__buf_4"] in rows
    assert ["Xout_z", "clk_buf", "VSS", "VSS", "VDD", "VDD", "Z", "sky130_fd_sc_hd__buf_4"] in rows


def test_every_net_has_a_wire_load():
    text = to_spice(GATES, read_pin_orders(KIT), PORTS)
    loaded = {row[1] for row in lines_of(text) if row and row[0].startswith("Cwire")}
    assert {"CLK", "D", "Y", "Z", "n_0", "y_int", "clk_buf", "d_buf"} <= loaded


def test_unknown_cell_fails():
    with pytest.raises(NetlistError):
        to_spice(GATES.replace("inv_1", "inv_9"), read_pin_orders(KIT), PORTS)


def test_missing_port_name_fails():
    with pytest.raises(NetlistError):
        to_spice(GATES, read_pin_orders(KIT), {"clk": "CLK"})


def test_garbled_netlist_fails():
    with pytest.raises(NetlistError):
        to_spice("module broken(", read_pin_orders(KIT), PORTS)
    with pytest.raises(NetlistError):
        to_spice(GATES.replace(".A(d)", ".A(d & clk)"), read_pin_orders(KIT), PORTS)

