* A flat OTA2 in the form of a merged extraction, for the CMFB loop opener's tests
.subckt pbx_ota2 VDD VSS INP INN OUTP OUTN RST IB VCM
X0 xcore_cmx OUTN VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.145 as=0.145 pd=1.58 ps=1.58 w=0.5 l=3.5 nf=1
X1 xcore_rtri VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.145 as=0.145 pd=1.58 ps=1.58 w=0.5 l=3.5 nf=1
X2 OUTP xcore_ncas xcore_csa VSS sky130_fd_pr__nfet_01v8_lvt ad=0.725 as=0.725 pd=5.58 ps=5.58 w=2.5 l=1 nf=1
X3 xcore_cmx OUTP VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.145 as=0.145
+ pd=1.58 ps=1.58 w=0.5 l=3.5 nf=1
X4 OUTP RST OUTN VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 as=0.58 pd=4.58 ps=4.58 w=2 l=0.5 nf=1
C0 OUTP VSS 21.3f
C1 OUTN xcore_cmx 0.4f
.ends pbx_ota2
