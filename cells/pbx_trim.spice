* pbx_trim: offset trim, one 7-bit current-mode R-2R xhigh_po ladder steered into the virtual grounds
.subckt pbx_trim VDD VSS TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 OUTP OUTN

* complements, the P switches take the pins straight
XBIT6 VDD VSS TRIM6 GN6 pbx_trim_bit
XBIT5 VDD VSS TRIM5 GN5 pbx_trim_bit
XBIT4 VDD VSS TRIM4 GN4 pbx_trim_bit
XBIT3 VDD VSS TRIM3 GN3 pbx_trim_bit
XBIT2 VDD VSS TRIM2 GN2 pbx_trim_bit
XBIT1 VDD VSS TRIM1 GN1 pbx_trim_bit
XBIT0 VDD VSS TRIM0 GN0 pbx_trim_bit

* ladder
* R is 191.5 kOhm, so the ladder draws (VDD - VDD/2)/R and one code moves the output difference
* by VDD/(128 R), the 0.25 Ohm step. Lengths are fitted to the kit model's resistance at tt, heads
* included. Each leg is 2R less 84 Ohm, which centres the 63/64 step. 53 Ohm of that is its switch
* at tt, and the rest is the model's substrate term, because the series elements end higher above
* VSS than the legs. The top three bits use the widest xhigh_po, because their mismatch sets the
* mid-scale step. The bit-6 series resistor and leg are each two resistors of twice the value in
* parallel, which doubles their area, because 5.73 um is the widest xhigh_po and the bit-6 leg alone
* set a mid-scale step sigma of about 0.04 LSB.
XRS6A VDD N5 VSS sky130_fd_pr__res_xhigh_po_5p73 w=5.73 l=1085.91
XRS6B VDD N5 VSS sky130_fd_pr__res_xhigh_po_5p73 w=5.73 l=1085.91
XRS5 N5 N4 VSS sky130_fd_pr__res_xhigh_po_5p73 w=5.73 l=542.91
XRS4 N4 N3 VSS sky130_fd_pr__res_xhigh_po_5p73 w=5.73 l=542.91
XRS3 N3 N2 VSS sky130_fd_pr__res_xhigh_po_2p85 w=2.85 l=267.32
XRS2 N2 N1 VSS sky130_fd_pr__res_xhigh_po_2p85 w=2.85 l=267.32
XRS1 N1 N0 VSS sky130_fd_pr__res_xhigh_po_2p85 w=2.85 l=267.32
XR6A VDD L6 VSS sky130_fd_pr__res_xhigh_po_5p73 w=5.73 l=2171.43
XR6B VDD L6 VSS sky130_fd_pr__res_xhigh_po_5p73 w=5.73 l=2171.43
XR5 N5 L5 VSS sky130_fd_pr__res_xhigh_po_5p73 w=5.73 l=1085.67
XR4 N4 L4 VSS sky130_fd_pr__res_xhigh_po_5p73 w=5.73 l=1085.67
XR3 N3 L3 VSS sky130_fd_pr__res_xhigh_po_2p85 w=2.85 l=534.59
XR2 N2 L2 VSS sky130_fd_pr__res_xhigh_po_2p85 w=2.85 l=534.59
XR1 N1 L1 VSS sky130_fd_pr__res_xhigh_po_2p85 w=2.85 l=534.59
XR0 N0 L0 VSS sky130_fd_pr__res_xhigh_po_2p85 w=2.85 l=534.59
XRT N0 LT VSS sky130_fd_pr__res_xhigh_po_2p85 w=2.85 l=534.59

* steering switches
* Both outputs sit within millivolts of VDD/2, so an off switch has almost no drain-source
* voltage and leaks almost nothing. The on-resistance is in series with the legs only.
XSP6 L6 TRIM6 OUTP VSS pbx_trim_switch
XSN6 L6 GN6 OUTN VSS pbx_trim_switch
XSP5 L5 TRIM5 OUTP VSS pbx_trim_switch
XSN5 L5 GN5 OUTN VSS pbx_trim_switch
XSP4 L4 TRIM4 OUTP VSS pbx_trim_switch
XSN4 L4 GN4 OUTN VSS pbx_trim_switch
XSP3 L3 TRIM3 OUTP VSS pbx_trim_switch
XSN3 L3 GN3 OUTN VSS pbx_trim_switch
XSP2 L2 TRIM2 OUTP VSS pbx_trim_switch
XSN2 L2 GN2 OUTN VSS pbx_trim_switch
XSP1 L1 TRIM1 OUTP VSS pbx_trim_switch
XSN1 L1 GN1 OUTN VSS pbx_trim_switch
XSP0 L0 TRIM0 OUTP VSS pbx_trim_switch
XSN0 L0 GN0 OUTN VSS pbx_trim_switch

* termination, always on, so it sees the same series switch as every leg
XST LT VDD OUTN VSS pbx_trim_switch

* wire load estimates
CWP OUTP VSS 20f
CWN OUTN VSS 20f
CWN5 N5 VSS 10f
CWN4 N4 VSS 10f
CWN3 N3 VSS 10f
CWN2 N2 VSS 10f
CWN1 N1 VSS 10f
CWN0 N0 VSS 10f
.ends pbx_trim

* one bit, the complement for the N switch
.subckt pbx_trim_bit VDD VSS T GN
XMP GN T VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMN GN T VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends pbx_trim_bit

* leg switch
* LVT and wide, because its source sits at VDD/2 with the body at VSS. In the top leg it is 53 Ohm
* at tt, 115 Ohm at ss_cold and 36 Ohm at ff_hot, against a 383 kOhm leg.
.subckt pbx_trim_switch D G S VSS
XM D G S VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 nf=12 ad=8.7 as=10.15 pd=3.5 ps=14.1
.ends pbx_trim_switch
