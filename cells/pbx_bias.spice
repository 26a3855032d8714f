* pbx_bias: constant-gm beta multiplier, start-up, VCM divider and current sinks
.subckt pbx_bias VDD VSS VCM IB_OTA1 IB_OTA2

* PMOS mirror
XMP1 VGN VGP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ VGP about 1.1 V below VDD at 1 uA
XMP2 VGP VGP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* NMOS pair, K = 4
XMN1 VGN VGN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ moderate inversion at 1 uA, L=2 for the output mirror
XMN2 VGP VGN NS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* sets the core current, 1 uA a branch at tt
XRB NS VSS VSS sky130_fd_pr__res_high_po_0p69 w=0.69 l=122 $ 61 kOhm

* Gate reservoirs to the rails. They hold VGP at VDD and VGN at VSS while the supply ramps,
* so the zero-current state persists until the start-up device acts.
XCP VDD VGP VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ about 0.2 pF
XCN VSS VGN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* start-up
* The detector XMD shorts the bottom leg of the VCM divider once VGN is up. While the core is
* off, that leg holds X at VDD/2 and XMS pulls VGP down. The start-up draws no current of its own.
XMD X VGN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ about 5 kOhm at VGN
XMS VGP X VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ tens of uA at X = VDD/2

* output sinks, unit XMN1
XMO1 IB_OTA1 VGN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 m=6 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 6 uA, keeps g_m1 above 1.3 mS at the slow corners
XMO2 IB_OTA2 VGN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 uA

* VCM divider, 0.4 uA at 1.8 V
* XMD on-resistance raises VCM by about 2 mV. high_po, because the behavioural xhigh_po gave
* false operating points in dc sweeps at ss_cold.
XRV1 VDD VCM VSS sky130_fd_pr__res_high_po w=0.35 l=1090 $ 1.1 MOhm each
XRV2 VCM X VSS sky130_fd_pr__res_high_po w=0.35 l=1090
XRV3 X LEG VSS sky130_fd_pr__res_high_po w=0.35 l=1090
XRV4 LEG VSS VSS sky130_fd_pr__res_high_po w=0.35 l=1090
XCV VCM VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ about 1 pF against kickback from the CMFB gates

.ends pbx_bias
