# pbx_ctrl at 1 MHz
current_design pbx_ctrl

create_clock -name clk -period 1000 [get_ports clk]
set_clock_uncertainty 0.5 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clk]
}

# forwarded clock to the comparator
create_generated_clock -name cmp_clk -source [get_ports clk] -combinational [get_ports cmp_clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.05 [all_outputs]

# comparator decision, settled within 10 ns of the rising edge
set_input_delay -clock clk -max 10 [get_ports q]
set_input_delay -clock clk -min 1 [get_ports q]

# CHOP_EN is a test pin that the tester moves only while CLK is low, which keeps CHOP free of glitches.
# CHOP gets no generated clock, because one on the port would end the CHOP_EN path before the
# output buffer and leave it untimed.
set_input_delay -clock clk -clock_fall -max 10 [get_ports chop_en]
set_input_delay -clock clk -clock_fall -min 0 [get_ports chop_en]
set_max_delay 50 -from [get_ports chop_en] -to [get_ports chop]

# RST_N is asynchronous and its release is synchronised, so only its flight time is bounded.
set_input_delay -clock clk 0 [get_ports rst_n]
set_max_delay 20 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# bitstream to the decimator, integrator reset to the analog blocks
set_output_delay -clock clk -max 50 [get_ports {bs int_rst}]
set_output_delay -clock clk -min 0 [get_ports {bs int_rst}]
