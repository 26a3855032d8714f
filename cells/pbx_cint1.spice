* pbx_cint1: first-integrator capacitors and their reset switches
.subckt pbx_cint1 INP INN OUTP OUTN RST VSS

* C1, 70 pF a side
* 39 plates of 29.85 um square, within the 30 um the kit's generator draws. The bottom
* plate (c1) faces the OTA output so that its substrate capacitance stays off the virtual ground.
XC1P INP OUTN sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85 mult=39 m=39
XC1N INN OUTP sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85 mult=39 m=39

* reset
XMRP INP RST OUTN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ a few kOhm, C1 clears well inside the two reset clocks
XMRN INN RST OUTP VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ a few kOhm, C1 clears well inside the two reset clocks
.ends pbx_cint1
