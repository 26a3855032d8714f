* three fingers of one input device, one drawn with drain and source swapped
.subckt amp VDD VSS INP INN OUT
X0 d1 g1 tail tail sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.29 as=1.16 ps=8.29 w=8 l=0.5
X1 tail g1 d1 tail sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.29 as=1.16 ps=8.29 w=8 l=0.5
X2 d2 g2 tail tail sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.29 as=1.16 ps=8.29 w=8 l=0.5
X3 tail tail tail tail sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.29 as=1.16 ps=8.29 w=8 l=0.5
X4 d1 g1 VSS VSS sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.29 as=1.16 ps=8.29 w=8 l=0.5
X5 d1 g1 tail tail sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.29
+ as=1.16 ps=8.29 w=8 l=0.5
.ends amp

.subckt other A B
X9 d1 g1 tail tail sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5
.ends other
