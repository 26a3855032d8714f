* OTA1 cut down to its choppers, bias lines and one device a side, with couplings like those of
* the first layout
.subckt pbx_ota1 VDD VSS INP INN OUTP OUTN SENSEP SENSEN CHOP RST IB VCM
X0 INP cha g1 VDD sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.29 as=1.16 ps=8.29 w=8 l=0.35
X1 INN chb g1 VDD sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.29 as=1.16 ps=8.29 w=8 l=0.35
X2 INP chb g2 VDD sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.29 as=1.16 ps=8.29 w=8 l=0.35
X3 INN cha g2 VDD sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.29 as=1.16 ps=8.29 w=8 l=0.35
X4 d1 g1 tail tail sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.29 as=1.16 ps=8.29 w=8 l=0.5
X5 d2 g2 tail tail sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.29 as=1.16 ps=8.29 w=8 l=0.5
X6 o1 vcn n1 VSS sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.5
X7 o2 vcn n2 VSS sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.5
X8 nb nb VSS VSS sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=2
X9 IB pbf VSS sky130_fd_pr__res_xhigh_po_0p35 l=175
X10 o1 vcp f1 VDD sky130_fd_pr__pfet_01v8_lvt ad=2.9 pd=21.16 as=2.9 ps=21.16 w=10 l=0.5
X11 o2 vcp f2 VDD sky130_fd_pr__pfet_01v8_lvt ad=2.9 pd=21.16 as=2.9 ps=21.16 w=10 l=0.5
X12 chb CHOP VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
Cw0 cha g1 3.0e-15
Cw1 cha g2 3.2e-15
Cw2 cha o1 1.0e-15
Cw3 o2 cha 1.05e-15
Cw4 chb g1 2.05e-14
Cw5 g2 chb 3.9e-15
Cw6 IB INN 7.4e-15
Cw7 INP IB 5.0e-17
Cw8 nb o1 1.0e-14
Cw9 o1 nb
+ 1.0e-14
Cw10 nb o2 3.0e-16
Cw11 pbf o2 20.6f
Cw12 o1 pbf 0.28f
Cw13 g1 VSS 1.2e-13
Cw14 g2 VSS 1.2e-13
Cw15 cha chb 3.6e-14
Cw16 CHOP f1 2.8e-15
Cw17 f2 CHOP 0.3e-15
.ends pbx_ota1
