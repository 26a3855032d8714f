# pbx_bias layout from the PDK's Magic device generators

source [file join [file dirname [info script]] devices.tcl]
load pbx_bias -force

# Matching: XMN1, XMN2's four units and the sinks XMO1 (six units) and XMO2 (two) share one centroid in a row of single units with a dummy at each end, XMP1 and XMP2 are one two-finger device on a common source, XRB lies between two dummy bars, and XRV1 to XRV4 are interdigitated bar by bar (1234 4321 1234 4321 1234) with a dummy bar at each end.

# NMOS units of XMN1's size, common centroid on XMN1
proc unit {name key} {
    set nets {mn1 {VSS VGN} mn2 {NS VGP} mo1 {VSS IB_OTA1} mo2 {VSS IB_OTA2}}
    lassign [dict get $nets $key] source drain
    return [list mos $name nfet_01v8 2 2 1 [sd $source $drain 1] VGN VSS]
}
set elements [list [list mos xdummy_l nfet_01v8 2 2 1 [sd VSS VSS 1] VSS VSS]]
set count {}
foreach key {mo1 mo2 mo1 mn2 mo1 mn2 mn1 mn2 mo1 mn2 mo1 mo2 mo1} {
    dict incr count $key
    lappend elements [unit x${key}_[dict get $count $key] $key]
}
lappend elements [list mos xdummy_r nfet_01v8 2 2 1 [sd VSS VSS 1] VSS VSS]

set x_left 6.0
set y 8.0

# mirror row
set first [llength $stacks]
lassign [row $elements $x_left $y] top right
set y [expr {[channel $first [expr {$top + 0.6}]] + 1.0}]

# start-up, VCM divider, XRB, the VCM capacitor and the PMOS mirror with its reservoir
set divider [list D {*}[lrepeat 4 1 2 3 4 4 3 2 1] 1 2 3 4 D]
set first [llength $stacks]
lassign [row [list \
    [list mos xmd nfet_01v8 10 0.15 1 [sd VSS X 1] VGN VSS] \
    [list mos xms nfet_01v8 0.42 1 1 [sd VSS VGP 1] X VSS] \
    [list mos xcn nfet_01v8 5 5 1 [sd VSS VSS 1] VGN VSS] \
    [list bars xrv res_high_po_0p35 121.11 $divider {1 {VDD VCM} 2 {VCM X} 3 {X LEG} 4 {LEG VSS}} VSS] \
    [list bars xrb res_high_po_0p69 122 {D B D} {B {NS VSS}} VSS] \
    [list mim xcv 22 1 1 VCM VSS] \
    [list mos xmp pfet_01v8 2 1 2 {VGN VDD VGP} VGP VDD] \
    [list mos xcp pfet_01v8 5 5 1 [sd VDD VDD 1] VGP VDD]] $x_left [expr {$y + 0.6}] 1.0] top right
set y_top [channel $first [expr {$top + 0.6}]]

finish pbx_bias {VDD VSS VCM IB_OTA1 IB_OTA2} $y_top
