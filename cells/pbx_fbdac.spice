* pbx_fbdac: feedback DAC, one xhigh_po resistor a side switched at its rail end
.subckt pbx_fbdac VDD VSS Q QB OUTP OUTN

* rail-end drivers
* Each state uses one PMOS and one NMOS across the two sides, so their on-resistance only
* scales full scale and never shifts the two states apart.
XMPP DP Q VDD VDD sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 nf=1 ad=1.22 as=1.22 pd=8.98 ps=8.98 $ matches the NMOS, about 0.8 kOhm or 0.3% of R_DAC
XMNP DP Q VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 5 fF on Q with XMPP
XMPN DN QB VDD VDD sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 nf=1 ad=1.22 as=1.22 pd=8.98 ps=8.98
XMNN DN QB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* R_DAC
* The length includes the heads and the driver, so each path is 306.25 kOhm at tt.
XRP DP OUTP VSS sky130_fd_pr__res_xhigh_po_1p41 w=1.41 l=206.85
XRN DN OUTN VSS sky130_fd_pr__res_xhigh_po_1p41 w=1.41 l=206.85

* wire load estimates
CWP DP VSS 5f
CWN DN VSS 5f
.ends pbx_fbdac
