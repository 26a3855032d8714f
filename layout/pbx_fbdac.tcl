# pbx_fbdac layout from the PDK's Magic device generators

source [file join [file dirname [info script]] devices.tcl]
load pbx_fbdac -force

# Matching: XRP and XRN interdigitated as five bars each (P N N P P N N P P N) with a dummy bar at each end, XRFH and XRFL alike (H L L H H L L H H L), XMNP beside XMNN and XMPP beside XMPN with their drains facing, and C_F as one array of 28 plates.

# DP and DN swing between the references whenever Q changes, and OUTP and OUTN are the virtual grounds, so both pairs run shielded.
set pairs {{DP DN} {OUTP OUTN}}

set x_left 6.0
set y 8.0

# drivers and resistors
set first [llength $stacks]
lassign [row [list \
    [list mos xmnp nfet_01v8 1 0.15 1 {REFL DP} Q VSS] \
    [list mos xmnn nfet_01v8 1 0.15 1 {DN REFL} QB VSS] gap \
    [list mos xmpp pfet_01v8 4.2 0.15 1 {REFH DP} Q VDD] \
    [list mos xmpn pfet_01v8 4.2 0.15 1 {DN REFH} QB VDD] gap \
    [list bars xrdac res_xhigh_po_1p41 20.64 {D P N N P P N N P P N D} {P {DP OUTP} N {DN OUTN}} VSS] gap \
    [list bars xrf res_xhigh_po_1p41 20.64 {D H L L H H L L H H L D} {H {VDD REFH} L {REFL VSS}} VSS]] $x_left $y 1.0] top right
set y [expr {[channel $first [expr {$top + 0.6}]] + 1.0}]

# C_F
set first [llength $stacks]
lassign [row [list [list mim xcf 29.85 4 7 REFH REFL]] $x_left $y] top right
set y_top [channel $first [expr {$top + 0.6}]]

finish pbx_fbdac {VDD VSS Q QB OUTP OUTN} $y_top
