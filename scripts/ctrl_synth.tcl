# pbx_ctrl to sky130_fd_sc_hd at the typical corner
yosys -import
set lib $::env(HD_LIB)

read_verilog -sv rtl/pbx_ctrl.sv
synth -top pbx_ctrl -flatten
dfflibmap -liberty $lib
abc -liberty $lib -dont_use sky130_fd_sc_hd__lpflow_*
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge
tee -o build/ctrl/stat.txt stat -liberty $lib
write_verilog -noattr -noexpr build/ctrl/pbx_ctrl.v
