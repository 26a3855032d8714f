from pathlib import Path

import pytest

from panbrix import liberty
from panbrix.netlist import (NetlistError, flop_delays, function_primitive, kit_copies, main, read_pin_orders, to_spice,
                             to_xspice, with_junctions, with_view)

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


# The XSPICE view, from hand-made Liberty cells whose tables hold a single point each
CELLS_LIB = (Path(__file__).resolve().parent / "cases" / "liberty_cells.lib").read_text()
LOADS = {"Y": 10, "Z": 10}


def xspice_rows(gates=GATES, loads=LOADS):
    return lines_of(to_xspice(gates, liberty.read(CELLS_LIB), PORTS, loads))


def model_of(rows, name):
    found = [row for row in rows if row[:2] == [".model", name]]
    assert len(found) == 1, name
    return " ".join(found[0][2:])


def test_xspice_view_has_the_transistor_views_ports():
    rows = xspice_rows()
    assert rows[0] == [".subckt", "ctl_xspice", "VDD", "VSS", "CLK", "D", "Y", "Z"]
    assert rows[-1] == [".ends", "ctl_xspice"]


def test_xspice_flop_clock_edge_reset_and_delays():
    rows = xspice_rows()
    # the flop clocks on CLK_N's falling edge and clears while RESET_B is low
    assert ["A_2", "n_0", "~clk_buf", "null", "~D_d", "y_int", "null", "m2_dfrtn_1"] in rows
    # clock to Q 0.30 ns rising and 0.35 ns falling, reset to Q 0.40 ns
    assert model_of(rows, "m2_dfrtn_1") == ("d_dff(clk_delay=150.0p rise_delay=150.0p fall_delay=200.0p "
                                             "reset_delay=200.0p set_delay=1.0p ic=0)")


def test_xspice_gates_and_buffers_take_liberty_delays():
    rows = xspice_rows()
    assert ["A_1", "D_d", "n_0", "m1_inv_1"] in rows
    assert model_of(rows, "m1_inv_1") == "d_inverter(rise_delay=50.0p fall_delay=40.0p)"
    assert ["A_in_clk_buf", "CLK_d", "clk_buf", "min_clk_buf_buf_2"] in rows
    assert model_of(rows, "min_clk_buf_buf_2") == "d_buffer(rise_delay=100.0p fall_delay=120.0p)"


def test_xspice_outputs_ramp_as_liberty_and_cross_half_at_its_delay():
    rows = xspice_rows()
    # buf_4: 0.20 ns and 0.11 ns with 20-80% edges of 0.12 ns and 0.06 ns, so full ramps of
    # 0.2 ns and 0.1 ns whose halves come off the digital delay
    assert ["A_out_y", "y_int", "Y_d", "mout_y_buf_4"] in rows
    assert model_of(rows, "mout_y_buf_4") == "d_buffer(rise_delay=100.0p fall_delay=60.0p)"
    assert ["A_pin_y", "[Y_d]", "[%vd(Y", "VSS)]", "pin_y"] in rows
    assert model_of(rows, "pin_y") == "dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=200.0p t_fall=100.0p)"
    assert ["A_out_z", "clk_buf", "Z_d", "mout_z_buf_4"] in rows


def test_xspice_inputs_switch_at_half_the_supply_and_load_as_liberty():
    rows = xspice_rows()
    assert ["A_in", "[%vd(CLK", "VSS)", "%vd(D", "VSS)]", "[CLK_d", "D_d]", "in_bridge"] in rows
    assert model_of(rows, "in_bridge") == "adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1.0p fall_delay=1.0p)"
    # buf_2's 1.7 fF and two pins' wire; the inverter's 2.3 fF, RESET_B's 3.5 fF and three pins' wire
    assert ["Cpin0", "CLK", "VSS", "4.70f"] in rows
    assert ["Cpin1", "D", "VSS", "10.30f"] in rows


def test_xspice_tie_cell_is_a_pullup():
    gates = GATES.replace("  assign z = clk;", "  sky130_fd_sc_hd__conb_1 _3_ (\n    .HI(z)\n  );")
    rows = xspice_rows(gates)
    assert ["A_3_hi", "z_int", "m3_hi_conb_1"] in rows
    assert model_of(rows, "m3_hi_conb_1") == "d_pullup"


def test_xspice_needs_every_output_load():
    with pytest.raises(NetlistError):
        xspice_rows(loads={"Y": 10})


def test_xspice_unknown_function_fails():
    with pytest.raises(NetlistError):
        xspice_rows(gates=GATES.replace("inv_1", "xor2_1"))
    for function in ("(A^B)", "(!A&B)", ""):
        with pytest.raises(NetlistError):
            function_primitive(function)
    assert function_primitive("(A&B)") == ("d_and", ["A", "B"])
    assert function_primitive("!(A|B|C)") == ("d_nor", ["A", "B", "C"])


def test_flop_delay_split_keeps_liberty_sums():
    delays = flop_delays(0.28e-9, 0.32e-9, 0.20e-9)
    assert delays["clk_delay"] + delays["rise_delay"] == pytest.approx(0.28e-9)
    assert delays["clk_delay"] + delays["fall_delay"] == pytest.approx(0.32e-9)
    assert delays["reset_delay"] + delays["fall_delay"] == pytest.approx(0.20e-9)
    assert min(delays.values()) > 0
    with pytest.raises(NetlistError):
        flop_delays(0.1e-9, 0.5e-9, 0.3e-9)


TOP = """* wiring
.subckt top VDD VSS A Y
Xa VDD VSS A m ctl
Xb m Y other
.ends top
"""


def test_top_with_the_view():
    text = with_view(TOP, "top", "ctl", "ctl_xspice")
    rows = lines_of(text)
    assert rows[0] == [".subckt", "top_xspice", "VDD", "VSS", "A", "Y"]
    assert ["Xa", "VDD", "VSS", "A", "m", "ctl_xspice"] in rows
    assert ["Xb", "m", "Y", "other"] in rows
    assert rows[-1] == [".ends", "top_xspice"]


def test_top_without_the_cell_or_with_two_fails():
    with pytest.raises(NetlistError):
        with_view(TOP.replace(" ctl\n", " other\n"), "top", "ctl", "ctl_xspice")
    with pytest.raises(NetlistError):
        with_view(TOP.replace(" other\n", " ctl\n"), "top", "ctl", "ctl_xspice")
    with pytest.raises(NetlistError):
        with_view(TOP, "tip", "ctl", "ctl_xspice")


def test_written_xspice_file(tmp_path):
    (tmp_path / "gates.v").write_text(GATES)
    (tmp_path / "cells.lib").write_text(CELLS_LIB)
    (tmp_path / "top.spice").write_text(TOP)
    ports = ",".join(f"{port}={pin}" for port, pin in PORTS.items())
    out = tmp_path / "ctl_xspice.spice"
    with pytest.raises(NetlistError):
        # the module's outputs Y and Z have no analog load in the netlister
        main(["netlist.py", "--xspice", str(tmp_path / "gates.v"), str(tmp_path / "cells.lib"), ports, str(tmp_path / "top.spice"), str(out)])
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(CELLS_LIB.replace('time_unit : "1ns";', 'time_unit "1ns";'))
    with pytest.raises(NetlistError):
        main(["netlist.py", "--xspice", str(tmp_path / "gates.v"), str(garbled), ports, str(tmp_path / "top.spice"), str(out)])
