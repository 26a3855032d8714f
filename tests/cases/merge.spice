* two fingers of one device, the second drawn with drain and source swapped, two units and a
* two-finger device with its source shared, and dummies
.subckt amp VDD VSS INP OUT
X0 d1 g1 tail VSS sky130_fd_pr__nfet_01v8_lvt ad=1 pd=3 as=2 ps=4 w=8 l=0.5
X1 tail g1 d1 VSS sky130_fd_pr__nfet_01v8_lvt ad=2 pd=4 as=1 ps=3 w=8 l=0.5
X2 d1 g1 tail VSS sky130_fd_pr__nfet_01v8_lvt ad=1 pd=3 as=2 ps=4 w=8 l=1
X3 d2 g1 tail VSS sky130_fd_pr__nfet_01v8_lvt ad=1 pd=3 as=2 ps=4 w=8 l=0.5
X4 OUT INP VDD VDD sky130_fd_pr__pfet_01v8 ad=1.5u pd=2 as=1.5u ps=2 w=4 l=0.15
X5 VDD INP OUT VDD sky130_fd_pr__pfet_01v8 ad=1.5u pd=2
+ as=1.5u ps=2 w=4 l=0.15
X7 IB vgn VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=2
X8 IB vgn VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=2
X9 VDD vgp vgn VDD sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.29 as=0.58 ps=4.58 w=2 l=1
X10 vgn vgp VDD VDD sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.29 ps=2.29 w=2 l=1
X11 VSS VSS VSS sky130_fd_pr__res_xhigh_po_5p73 l=1086.39
X12 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=2
X13 VDD VDD VDD VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=2
X6 pbf IB VSS sky130_fd_pr__res_xhigh_po_0p35 l=175
Cw0 d1 g1 5.5e-14
.ends amp
