import pytest

from panbrix.netlist import NetlistError, kit_copies, main, read_pin_orders, to_spice, with_junctions

KIT = """
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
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
    assert ["X1_", "D", "VSS", "VSS", "VDD", "VDD", "n_0", "sky130_fd_sc_hd__inv_1"] in rows
    assert ["X2_", "clk_buf", "n_0", "D", "VSS", "VSS", "VDD", "VDD", "y_int", "sky130_fd_sc_hd__dfrtn_1"] in rows


def test_only_clock_inputs_are_buffered():
    rows = lines_of(to_spice(GATES, read_pin_orders(KIT), PORTS))
    assert ["Xin_clk_buf", "CLK", "VSS", "VSS", "VDD", "VDD", "clk_buf", "sky130_fd_sc_hd__buf_2"] in rows
    assert not any(row and row[0] == "Xin_d_buf" for row in rows)
    # no cell but the clock buffer sees the raw clock pin, and the data pin goes straight in
    for row in rows[1:]:
        if row and row[0].startswith("X") and not row[0].startswith("Xin_"):
            assert "CLK" not in row[1:-1]
    assert ["X1_", "D", "VSS", "VSS", "VDD", "VDD", "n_0", "sky130_fd_sc_hd__inv_1"] in rows


def test_outputs_are_buffered_and_assigns_resolved():
    rows = lines_of(to_spice(GATES, read_pin_orders(KIT), PORTS))
    assert ["Xout_y", "y_int", "VSS", "VSS", "VDD", "VDD", "Y", "sky130_fd_sc_hd__buf_4"] in rows
    assert ["Xout_z", "clk_buf", "VSS", "VSS", "VDD", "VDD", "Z", "sky130_fd_sc_hd__buf_4"] in rows


def test_every_net_has_a_wire_load():
    text = to_spice(GATES, read_pin_orders(KIT), PORTS)
    loaded = {row[1] for row in lines_of(text) if row and row[0].startswith("Cwire")}
    assert {"CLK", "D", "Y", "Z", "n_0", "y_int", "clk_buf"} <= loaded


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



def sizes_of(line):
    return dict(word.split("=") for word in line.split() if "=" in word)


def test_junctions_follow_each_width():
    text = with_junctions(".subckt cell A Y\n"
                          "X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u\n"
                          "X1 a_1# A VPWR VPB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15\n"
                          "XR0 VGND Y sky130_fd_pr__res_generic_po w=480000u l=45000u\n"
                          ".ends\n")
    rows = text.splitlines()
    wide, narrow = sizes_of(rows[1]), sizes_of(rows[2])
    assert float(wide["ad"]) == pytest.approx(0.1885) and float(wide["as"]) == pytest.approx(0.1885)
    assert float(wide["pd"]) == pytest.approx(1.88) and float(wide["ps"]) == pytest.approx(1.88)
    assert float(narrow["ad"]) == pytest.approx(0.1044) and float(narrow["pd"]) == pytest.approx(1.3)
    assert "ad" not in sizes_of(rows[3])
    assert rows[0] == ".subckt cell A Y" and rows[-1] == ".ends"


def test_device_without_width_fails():
    with pytest.raises(NetlistError):
        with_junctions("X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 l=150000u\n")


def test_width_in_other_units_fails():
    # unscaled metres would give areas 1e12 times too small
    with pytest.raises(NetlistError):
        with_junctions("X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65u l=0.15u\n")
    with pytest.raises(NetlistError):
        with_junctions("X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=65O000u l=150000u\n")


def test_copies_only_the_cells_used():
    netlist = to_spice(GATES, read_pin_orders(KIT), PORTS)
    copies = kit_copies(netlist, KIT)
    names = [line.split()[1] for line in copies.splitlines() if line.startswith(".subckt")]
    assert names == ["sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__buf_4", "sky130_fd_sc_hd__dfrtn_1", "sky130_fd_sc_hd__inv_1"]
    assert "ad=0.1885" in copies and "ad=0.29 " in copies


def test_copy_of_a_missing_cell_fails():
    netlist = to_spice(GATES, read_pin_orders(KIT), PORTS)
    with pytest.raises(NetlistError):
        kit_copies(netlist, KIT.replace("sky130_fd_sc_hd__buf_4 A", "sky130_fd_sc_hd__buf_8 A"))


def test_written_file_holds_the_copies(tmp_path):
    (tmp_path / "gates.v").write_text(GATES)
    (tmp_path / "kit.spice").write_text(KIT)
    out = tmp_path / "ctl.spice"
    ports = ",".join(f"{port}={pin}" for port, pin in PORTS.items())
    assert main(["netlist.py", str(tmp_path / "gates.v"), str(tmp_path / "kit.spice"), ports, str(out)]) == 0
    text = out.read_text()
    assert text.index(".subckt ctl ") < text.index(".subckt sky130_fd_sc_hd__inv_1 ")
    inverter = text[text.index(".subckt sky130_fd_sc_hd__inv_1 "):]
    assert "w=1e+06u l=150000u ad=0.29 as=0.29 pd=2.58 ps=2.58" in inverter
