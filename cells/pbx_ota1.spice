* pbx_ota1: chopped folded cascode with continuous-time CMFB
* The CMFB sense gates are pins, so that a testbench can break the common-mode loop
* there. pbx_top ties them to the outputs.
.subckt pbx_ota1 VDD VSS INP INN OUTP OUTN SENSEP SENSEN CHOP RST IB VCM

* bias from the IB sink
* PMOS unit 4/2 carries 5 uA and NMOS unit 4/2 carries 2.5 uA. Every mirror that sets a
* current balance is built from whole units so that the ratios hold at every corner.
XMPB0 IB IB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ IB diode, one unit
XMPB1 nb pbf VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 5 uA into the NMOS reference
XMNB0 nb nb VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16  $ NMOS reference, two units
XMPB2 vcn pbf VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ about 1.2 uA
XMNCB vcn vcn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ weak diode, keeps the load sinks 0.25 V from VSS
XMNB2 vcp nb VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ about 1.2 uA
XMPCB vcp vcp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ weak diode, keeps the folding sources 0.4 V from VDD
XMPB3 vci pbf VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2.5 uA into the replica
XMNCR vci vci tail tail sky130_fd_pr__nfet_01v8_lvt w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ holds the input pair drains about 0.25 V above the tail

* IB noise filter
* The IB line is low-passed near 45 kHz before it reaches any mirror. Noise of the bias
* current is common mode, but the DAC current makes the two output branches unequal (10 +/- 2.8 uA),
* and that turns it into 7 nV/rtHz of differential input noise when unfiltered.
XRF IB pbf VSS sky130_fd_pr__res_xhigh_po_0p35 l=175
XMCF VDD pbf VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ about 3.4 pF, 3.4 us with XRF
* The filter would take the mirrors about 20 us past the bias to settle at power-up, so it is
* bypassed while the integrators are held in reset.
XMFB IB RST pbf VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ NMOS, IB sits near 0.4 V at ss_cold; small so its charge moves pbf by 0.2 mV

* input chopper, phase A while CHOP is low
* LVT switches reach 200 Ohm at mid-rail at ss_cold, within the 240 Ohm the noise budget allows.
XMSNA1 INP chb g1 VSS sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
XMSPA1 INP cha g1 VDD sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 nf=6 ad=6.96 as=9.28 pd=49.74 ps=66.32
XMSNA2 INN chb g2 VSS sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
XMSPA2 INN cha g2 VDD sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 nf=6 ad=6.96 as=9.28 pd=49.74 ps=66.32
XMSNB1 INP cha g2 VSS sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
XMSPB1 INP chb g2 VDD sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 nf=6 ad=6.96 as=9.28 pd=49.74 ps=66.32
XMSNB2 INN cha g1 VSS sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
XMSPB2 INN chb g1 VDD sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 nf=6 ad=6.96 as=9.28 pd=49.74 ps=66.32

* input pair in deep n-well, bulk on the tail
* Wide and short for gm/Id near 22 in weak inversion, which gives 1.32 mS at ss_hot from 5 uA on IB.
XMNT tail nb VSS VSS sky130_fd_pr__nfet_01v8 w=196 l=2 nf=49 ad=29 as=29 pd=214.5 ps=214.5  $ 49 units, 120 uA for the pair and 2.5 uA of replica
XM1 d1 g1 tail tail sky130_fd_pr__nfet_01v8_lvt w=1280 l=0.5 nf=160 ad=185.6 as=187.92 pd=1326.4 ps=1342.98
XM2 d2 g2 tail tail sky130_fd_pr__nfet_01v8_lvt w=1280 l=0.5 nf=160 ad=185.6 as=187.92 pd=1326.4 ps=1342.98
* The cascodes lift the pair's 30 uS drain conductance off the folding nodes, which
* otherwise takes 12% of the signal current from the 10 uA folding cascodes.
XMC1 f1 vci d1 tail sky130_fd_pr__nfet_01v8_lvt w=160 l=0.5 nf=20 ad=23.2 as=25.52 pd=165.8 ps=182.38
XMC2 f2 vci d2 tail sky130_fd_pr__nfet_01v8_lvt w=160 l=0.5 nf=20 ad=23.2 as=25.52 pd=165.8 ps=182.38

* folding sources, fixed part and CMFB part
XMPF1 f1 pbf VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=2 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9  $ 8 units, 40 uA
XMPF2 f2 pbf VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=2 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9  $ 8 units, 40 uA
XMPC1 f1 cmy VDD VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=2 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32  $ 6 x MPY, 30 uA at balance
XMPC2 f2 cmy VDD VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=2 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32  $ 6 x MPY, 30 uA at balance

* output branches, 10 uA each
XMPK1 o1 vcp f1 VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74  $ weak inversion, most gm per uA for the folding pole
XMPK2 o2 vcp f2 VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74  $ weak inversion, most gm per uA for the folding pole
XMNK1 o1 vcn n1 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16  $ two 5 um units in the layout
XMNK2 o2 vcn n2 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16  $ two 5 um units in the layout
XMNL1 n1 nb VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74  $ 4 units
XMNL2 n2 nb VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74  $ 4 units

* output chopper
* LVT, because standard switches are below threshold at mid-rail at ss_cold.
XMONA1 o1 chb OUTN VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMOPA1 o1 cha OUTN VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
XMONA2 o2 chb OUTP VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMOPA2 o2 cha OUTP VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
XMONB1 o1 cha OUTP VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMOPB1 o1 chb OUTP VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
XMONB2 o2 cha OUTN VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMOPB2 o2 chb OUTN VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32

* common-mode feedback, degenerated difference pairs
* 150 kOhm between the sources keeps each pair linear over VCM +/- 0.3 V. The loads are LVT
* diodes because a standard PMOS diode puts the drains near 0.5 V and drives the sense
* devices into triode on the high side, which lifts the common mode by 0.1 V at full swing.
XMDA1 cmx SENSEP sa1 sa1 sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMDA2 cmy VCM sa2 sa2 sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRA sa1 sa2 VSS sky130_fd_pr__res_xhigh_po_0p69 l=52
XMDTA1 sa1 nb VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMDTA2 sa2 nb VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMDB1 cmx SENSEN sb1 sb1 sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMDB2 cmy VCM sb2 sb2 sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRB sb1 sb2 VSS sky130_fd_pr__res_xhigh_po_0p69 l=52
XMDTB1 sb1 nb VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMDTB2 sb2 nb VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPX cmx cmx VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPY cmy cmy VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* chopper phase drivers
XMIN1 chb CHOP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIP1 chb CHOP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMIN2 cha chb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMIP2 cha chb VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends pbx_ota1
