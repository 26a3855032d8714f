* pbx_ota2: degenerated folded-cascode Gm-C integrator with triode-pair CMFB
.subckt pbx_ota2 VDD VSS INP INN OUTP OUTN RST IB VCM
Xcore VDD VSS INP INN OUTP OUTN OUTP OUTN RST IB VCM pbx_ota2_core
.ends pbx_ota2

* The CMFB sense gates are ports of the core so that a testbench can break the
* common-mode loop there. pbx_ota2 ties them to the outputs.
.subckt pbx_ota2_core VDD VSS INP INN OUTP OUTN SENSEP SENSEN RST IB VCM

* Units are 1.25 uA: PMOS 5/8 LVT and NMOS 5/8. L = 8 puts them in moderate inversion,
* where a unit spreads by about 1%. The tail is a mirror of one PMOS unit, so the folded
* current (source minus tail) is exactly one unit at every corner. Matched devices of the
* two half circuits and of the replica are separate instances, so that each draws its own
* mismatch.

* bias from the 2 uA IB sink
XMPB IB IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ LVT keeps IB near VDD-0.85 V at ss_cold
XMPT NTAIL IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=8 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMNT NTAIL NTAIL VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=8 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMPN NCAS IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNN NCAS NCAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ weak diode puts NCAS near 0.9 V
XMNP PCAS NTAIL VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPP PCAS PCAS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=12 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak diode at 0.5 uA leaves about 0.35 V across the top sources

* degenerated input pair
XMNTA SA NTAIL VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=8 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMNTB SB NTAIL VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=8 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* The pair sits in its own p-well in deep n-well with bulk on source. With the
* bulk on VSS the body effect alone divides G_m2 by about 1.3, and that factor
* would not track R_Z2.
XM1A FN INP SA SA sky130_fd_pr__nfet_01v8_lvt w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ weak inversion, 2/gm small against the degeneration
XM1B FP INN SB SB sky130_fd_pr__nfet_01v8_lvt w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* 600 kOhm puts G_m2 near 3 uS at tt, low enough that an untrimmed read keeps V2 linear
Xdeg SA SB VSS pbx_ota2_r600k

* folded cascode
XMP3A1 FP IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=8 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ two units, tail plus one
XMP3A2 FP IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=8 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMP3B1 FN IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=8 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMP3B2 FN IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=8 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMP4A OUTP PCAS FP VDD sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP4B OUTN PCAS FN VDD sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN6A OUTP NCAS CSA VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=1 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ LVT keeps the sinks saturated at ss_hot, where CMX is highest
XMN6B OUTN NCAS CSB VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=1 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMN5A CSA RDRAIN CMX VSS sky130_fd_pr__nfet_01v8 w=5 l=8 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMN5B CSB RDRAIN CMX VSS sky130_fd_pr__nfet_01v8 w=5 l=8 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* triode sense pair
* LVT 0.5/3.5 holds CMX at 0.1 to 0.16 V over the corners. The sinks are then well
* degenerated, so the sense is steep, and the low output keeps its device on at full swing.
XMTP CMX SENSEP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=3.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMTN CMX SENSEN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=3.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* CMFB replica
* A whole half circuit with its input at VCM, so that the top source, tail and sink see the
* same drain voltages as the real ones and the output common mode lands on VCM without
* trimming.
XMP3R1 FR IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=8 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMP3R2 FR IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=8 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM1R FR VCM SR SR sky130_fd_pr__nfet_01v8_lvt w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMNTR SR NTAIL VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=8 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMP4R RDRAIN PCAS FR VDD sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNRC RDRAIN NCAS RMID VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=1 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMNR RMID RDRAIN RTRI VSS sky130_fd_pr__nfet_01v8 w=5 l=8 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMTR RTRI VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=3.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* integrating load
* C2 is 5 pF across CP and CN, which the differential signal sees as 10 pF a side. Across the
* two sides it carries no common-mode charge, so the CMFB holds the outputs at VCM through the
* supply ramp and the reset instead of charging 10 pF a side after the bias starts.
Xrzp OUTP CP VSS pbx_ota2_r160k
Xrzn OUTN CN VSS pbx_ota2_r160k
XC2A1 CP CN sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ 1.25 pF plates, two with the top plate on each side so that both see the bottom plate's load
XC2A2 CP CN sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC2B1 CN CP sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC2B2 CN CP sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* reset
XMRO OUTP RST OUTN VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ LVT, the body effect at VDD/2 nearly turns off a standard device at ss_cold
XMRC CP RST CN VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends pbx_ota2_core

* 40 kOhm unit, shared by R_Z2 and the degeneration so that G_m2 tracks 1/R_Z2
* high_po, because the kit's behavioural xhigh_po turns negative near 100 V across a unit and
* let Newton settle on false solutions above the supply.
.subckt pbx_ota2_unit A B SUB
XR A B SUB sky130_fd_pr__res_high_po w=0.69 l=83.9
.ends pbx_ota2_unit

.subckt pbx_ota2_r160k A B SUB
XU1 A N1 SUB pbx_ota2_unit
XU2 N1 N2 SUB pbx_ota2_unit
XU3 N2 N3 SUB pbx_ota2_unit
XU4 N3 B SUB pbx_ota2_unit
.ends pbx_ota2_r160k

.subckt pbx_ota2_r600k A B SUB
XU1 A N1 SUB pbx_ota2_unit
XU2 N1 N2 SUB pbx_ota2_unit
XU3 N2 N3 SUB pbx_ota2_unit
XU4 N3 N4 SUB pbx_ota2_unit
XU5 N4 N5 SUB pbx_ota2_unit
XU6 N5 N6 SUB pbx_ota2_unit
XU7 N6 N7 SUB pbx_ota2_unit
XU8 N7 N8 SUB pbx_ota2_unit
XU9 N8 N9 SUB pbx_ota2_unit
XU10 N9 N10 SUB pbx_ota2_unit
XU11 N10 N11 SUB pbx_ota2_unit
XU12 N11 N12 SUB pbx_ota2_unit
XU13 N12 N13 SUB pbx_ota2_unit
XU14 N13 N14 SUB pbx_ota2_unit
XU15 N14 B SUB pbx_ota2_unit
.ends pbx_ota2_r600k
