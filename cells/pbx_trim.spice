* pbx_trim: offset trim, two 7-bit R-2R xhigh_po ladders into the virtual grounds
.subckt pbx_trim VDD VSS TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 OUTP OUTN

* bit buffers, P follows the pin and N is its complement
XBIT6 VDD VSS TRIM6 DP6 DN6 pbx_trim_bit
XBIT5 VDD VSS TRIM5 DP5 DN5 pbx_trim_bit
XBIT4 VDD VSS TRIM4 DP4 DN4 pbx_trim_bit
XBIT3 VDD VSS TRIM3 DP3 DN3 pbx_trim_bit
XBIT2 VDD VSS TRIM2 DP2 DN2 pbx_trim_bit
XBIT1 VDD VSS TRIM1 DP1 DN1 pbx_trim_bit
XBIT0 VDD VSS TRIM0 DP0 DN0 pbx_trim_bit

* Ladder ends go to the rails through a device of driver size, so the termination leg matches
* the bit legs. What remains is the driver resistance against the series units, about
* 0.013 LSB at the 63/64 step.
XTERMP DPT VDD VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XTERMN DNT VSS VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=0.35 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58

* p ladder, code
XLADP VSS DP6 DP5 DP4 DP3 DP2 DP1 DP0 DPT OUTP pbx_trim_ladder

* n ladder, inverted code
XLADN VSS DN6 DN5 DN4 DN3 DN2 DN1 DN0 DNT OUTN pbx_trim_ladder
.ends pbx_trim

* one bit, complement and rail drivers
.subckt pbx_trim_bit VDD VSS T P N
XMP0 TB T VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMN0 TB T VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* rail drivers, about 150 Ohm against a 766 kOhm leg
* L = 0.35 keeps their leakage at ff_hot near 0.1 uA in all.
XMPP P TB VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=0.35 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMNP P TB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPN N T VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=0.35 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMNN N T VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends pbx_trim_bit

* R-2R ladder
* R is 383 kOhm, the ladder's output resistance into the virtual ground, which sets the 0.25 Ohm
* step. Each 2R leg is one resistor of twice the length, as matched as two units in series, and
* its length makes it exactly 2R with the heads counted. The series units and legs that set the
* top three bits are twice as wide and long (four times the area), because their mismatch sets
* the mid-scale step. The worst code (85) draws about 9 uA at tt.
.subckt pbx_trim_ladder VSS D6 D5 D4 D3 D2 D1 D0 DT OUT
XRT DT N0 VSS sky130_fd_pr__res_xhigh_po_2p85 w=2.85 l=1069.99
XR0 D0 N0 VSS sky130_fd_pr__res_xhigh_po_2p85 w=2.85 l=1069.99
XRS0 N0 N1 VSS sky130_fd_pr__res_xhigh_po_2p85 w=2.85 l=534.96
XR1 D1 N1 VSS sky130_fd_pr__res_xhigh_po_2p85 w=2.85 l=1069.99
XRS1 N1 N2 VSS sky130_fd_pr__res_xhigh_po_2p85 w=2.85 l=534.96
XR2 D2 N2 VSS sky130_fd_pr__res_xhigh_po_2p85 w=2.85 l=1069.99
XRS2 N2 N3 VSS sky130_fd_pr__res_xhigh_po_2p85 w=2.85 l=534.96
XR3 D3 N3 VSS sky130_fd_pr__res_xhigh_po_2p85 w=2.85 l=1069.99
XRS3 N3 N4 VSS sky130_fd_pr__res_xhigh_po_5p73 w=5.73 l=1086.39
XR4 D4 N4 VSS sky130_fd_pr__res_xhigh_po_5p73 w=5.73 l=2172.86
XRS4 N4 N5 VSS sky130_fd_pr__res_xhigh_po_5p73 w=5.73 l=1086.39
XR5 D5 N5 VSS sky130_fd_pr__res_xhigh_po_5p73 w=5.73 l=2172.86
XRS5 N5 OUT VSS sky130_fd_pr__res_xhigh_po_5p73 w=5.73 l=1086.39
XR6 D6 OUT VSS sky130_fd_pr__res_xhigh_po_5p73 w=5.73 l=2172.86
.ends pbx_trim_ladder
