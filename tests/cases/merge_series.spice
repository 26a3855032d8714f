* bars of xhigh_po resistors joined by wires, and chains that must stay apart
.subckt ladder A B C D E VSS
X1 A n1 VSS sky130_fd_pr__res_xhigh_po_1p41 l=10
X2 n2 n1 VSS sky130_fd_pr__res_xhigh_po_1p41 l=10
X3 n2 B VSS sky130_fd_pr__res_xhigh_po_1p41 l=10
X4 C m1 VSS sky130_fd_pr__res_xhigh_po_1p41 l=20
X5 m1 D VSS sky130_fd_pr__res_xhigh_po_1p41 l=5
C1 n1 VSS 3f
C2 n2 m1 8f
X6 C E VSS sky130_fd_pr__res_xhigh_po_1p41 l=7
X7 E D VSS sky130_fd_pr__res_xhigh_po_1p41 l=7
X8 A p1 VSS sky130_fd_pr__res_xhigh_po_1p41 l=4
X9 p1 B VSS sky130_fd_pr__res_xhigh_po_1p41 l=4
X10 D p1 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 as=0.29 pd=2.58 ps=2.58 w=1 l=1
X11 A q1 VSS sky130_fd_pr__res_xhigh_po_1p41 l=3
X12 q1 B VSS sky130_fd_pr__res_xhigh_po_2p85 l=3
X13 A r1 VSS sky130_fd_pr__res_high_po_0p35 l=3
X14 r1 B VSS sky130_fd_pr__res_high_po_0p35 l=3
.ends ladder
