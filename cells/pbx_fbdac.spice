* pbx_fbdac: feedback DAC, one xhigh_po resistor a side switched between two filtered references
.subckt pbx_fbdac VDD VSS Q QB OUTP OUTN

* reference filter
* Exactly one side hangs off each reference in either state, so both carry a constant current
* and the filter sees no bit. C_F sits across the two references because then it filters their
* difference, which is what the DAC feeds back, with twice the time constant of a cap to VSS.
XRFH VDD REFH VSS sky130_fd_pr__res_xhigh_po_1p41 w=1.41 l=103.21 $ R_F, half of each path, which gives the largest R_F || R_DAC and puts the references at 3/4 and 1/4 of VDD
XRFL REFL VSS VSS sky130_fd_pr__res_xhigh_po_1p41 w=1.41 l=103.21 $ R_F, equal to XRFH so that no common-mode current reaches the virtual grounds
XCF REFH REFL sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85 mult=28 m=28 $ C_F, 50 pF, a 20.8 kHz corner at tt with R_F || R_DAC on each plate, 10 times below the worst ripple

* drivers
* Each state uses one PMOS and one NMOS across the two sides, so their on-resistance only
* scales full scale and never shifts the two states apart.
XMPP DP Q REFH VDD sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 nf=1 ad=1.22 as=1.22 pd=8.98 ps=8.98 $ about 1.4 kOhm with its source at REFH, 0.5% of the path
XMNP DP Q REFL VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 5 fF on Q with XMPP
XMPN DN QB REFH VDD sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 nf=1 ad=1.22 as=1.22 pd=8.98 ps=8.98
XMNN DN QB REFL VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* R_DAC
* R_F, the driver and R_DAC make each path 306.25 kOhm at tt with the heads counted.
XRP DP OUTP VSS sky130_fd_pr__res_xhigh_po_1p41 w=1.41 l=103.21
XRN DN OUTN VSS sky130_fd_pr__res_xhigh_po_1p41 w=1.41 l=103.21

.ends pbx_fbdac
