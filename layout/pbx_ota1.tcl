# pbx_ota1 layout from the PDK's Magic device generators

source [file join [file dirname [info script]] devices.tcl]
load pbx_ota1 -force

# A chopper phase or bias line that runs beside one side of a pair for a hundred microns
# couples 20 fF to it and nothing to the other side, which chopping turns into offset.
set pairs {{g1 g2} {INP INN} {d1 d2} {f1 f2} {n1 n2} {o1 o2}}

# input pair and its cascodes, common centroid, in one isolated p-well on tail
proc pair_unit {name side} {
    set drain [expr {$side eq "A" ? "d1" : "d2"}]
    set gate [expr {$side eq "A" ? "g1" : "g2"}]
    return [list mos $name nfet_01v8_lvt 8 0.5 20 [sd tail $drain 20] $gate tail]
}
proc pair_row {index order} {
    set elements [list [list mos xdummy_${index}l nfet_01v8_lvt 8 0.5 2 [sd tail tail 2] tail tail]]
    set k 0
    foreach side [split $order ""] {
        lappend elements [pair_unit xm[expr {$side eq "A" ? 1 : 2}]_${index}$k $side]
        incr k
    }
    lappend elements [list mos xdummy_${index}r nfet_01v8_lvt 8 0.5 2 [sd tail tail 2] tail tail]
    return $elements
}
proc cascode_unit {name side} {
    set source [expr {$side eq "A" ? "d1" : "d2"}]
    set drain [expr {$side eq "A" ? "f1" : "f2"}]
    return [list mos $name nfet_01v8_lvt 8 0.5 10 [sd $source $drain 10] vci tail]
}

# The generator puts every other gate contact of a 0.15 um multi-finger device on
# the far side, so the NMOS input switches are drawn as single-finger units.
proc switch_units {name source drain gate} {
    set units {}
    for {set k 0} {$k < 4} {incr k} {
        lappend units [list mos ${name}_$k nfet_01v8_lvt 6 0.15 1 [sd $source $drain 1] $gate VSS]
    }
    return $units
}

set x_left 6.0
set y 8.0
set group_x [expr {$x_left + 3.2}]
set group_y [expr {$y - 3.4}]
set group_right 0

foreach {index order} {0 ABBAABBA 1 BAABBAAB} {
    set first [llength $stacks]
    lassign [row [pair_row $index $order] $group_x $y] top right
    set group_right [expr {max($group_right, $right)}]
    set y [expr {[channel $first [expr {$top + 0.6}]] + 1.0}]
}
set first [llength $stacks]
lassign [row [list \
    [cascode_unit xmc1_0 A] [cascode_unit xmc2_0 B] [cascode_unit xmc2_1 B] [cascode_unit xmc1_1 A] \
    [list mos xmncr nfet_01v8_lvt 1 4 1 [sd tail vci 1] vci tail]] $group_x $y] top right
set group_right [expr {max($group_right, $right)}]
iso_ring $x_left $group_y [expr {$group_right + 3.2}] [expr {$top + 3.2}]
set y [expr {[channel $first [expr {$top + 3.8}]] + 3.0}]

# tail source, output sinks and cascodes
set first [llength $stacks]
lassign [row [list \
    [list mos xmnt nfet_01v8 4 2 49 [sd VSS tail 49] nb VSS] \
    [list mos xmnl nfet_01v8 4 2 8 [interleave VSS n1 n2 8] nb VSS] \
    [list mos xmnk1_0 nfet_01v8 5 0.5 1 [sd n1 o1 1] vcn VSS] \
    [list mos xmnk2_0 nfet_01v8 5 0.5 1 [sd n2 o2 1] vcn VSS] \
    [list mos xmnk2_1 nfet_01v8 5 0.5 1 [sd n2 o2 1] vcn VSS] \
    [list mos xmnk1_1 nfet_01v8 5 0.5 1 [sd n1 o1 1] vcn VSS]] $x_left $y] top right
set y [expr {[channel $first [expr {$top + 0.6}]] + 1.0}]

# NMOS switches, CMFB tails and bias
set first [llength $stacks]
lassign [row [list \
    {*}[switch_units xmsna1 g1 INP chb] \
    {*}[switch_units xmsna2 g2 INN chb] \
    {*}[switch_units xmsnb1 g2 INP cha] \
    {*}[switch_units xmsnb2 g1 INN cha] \
    [list mos xmona1 nfet_01v8_lvt 4 0.15 1 [sd OUTN o1 1] chb VSS] \
    [list mos xmona2 nfet_01v8_lvt 4 0.15 1 [sd OUTP o2 1] chb VSS] \
    [list mos xmonb1 nfet_01v8_lvt 4 0.15 1 [sd OUTP o1 1] cha VSS] \
    [list mos xmonb2 nfet_01v8_lvt 4 0.15 1 [sd OUTN o2 1] cha VSS] \
    [list mos xmdta1 nfet_01v8 4 2 1 [sd VSS sa1 1] nb VSS] \
    [list mos xmdta2 nfet_01v8 4 2 1 [sd VSS sa2 1] nb VSS] \
    [list mos xmdtb2 nfet_01v8 4 2 1 [sd VSS sb2 1] nb VSS] \
    [list mos xmdtb1 nfet_01v8 4 2 1 [sd VSS sb1 1] nb VSS] \
    [list mos xmnb0 nfet_01v8 4 2 2 [sd VSS nb 2] nb VSS] \
    [list mos xmnb2 nfet_01v8 4 4 1 [sd VSS vcp 1] nb VSS] \
    [list mos xmncb nfet_01v8 0.42 5 1 [sd VSS vcn 1] vcn VSS] \
    [list mos xmfb nfet_01v8 0.42 0.15 1 [sd pbf IB 1] RST VSS] \
    [list mos xmin1 nfet_01v8 1 0.15 1 [sd VSS chb 1] CHOP VSS] \
    [list mos xmin2 nfet_01v8 2 0.15 1 [sd VSS cha 1] chb VSS]] $x_left $y] top right
set y [expr {[channel $first [expr {$top + 0.6}]] + 5.0}]

# CMFB pairs, each device in its own p-well on its source, the resistors, the
# filter capacitor, bias mirrors, CMFB loads and phase drivers
set first [llength $stacks]
lassign [row [list \
    [list iso [list mos xmda1 nfet_01v8_lvt 8 1 1 [sd sa1 cmx 1] SENSEP sa1]] gap \
    [list iso [list mos xmda2 nfet_01v8_lvt 8 1 1 [sd sa2 cmy 1] VCM sa2]] gap \
    [list iso [list mos xmdb2 nfet_01v8_lvt 8 1 1 [sd sb2 cmy 1] VCM sb2]] gap \
    [list iso [list mos xmdb1 nfet_01v8_lvt 8 1 1 [sd sb1 cmx 1] SENSEN sb1]] gap \
    [list res xra res_xhigh_po_0p69 5 10.33 sa1 sa2 VSS] \
    [list res xrb res_xhigh_po_0p69 5 10.33 sb1 sb2 VSS] \
    [list res xrf res_xhigh_po_0p35 7 24.625 IB pbf VSS] gap \
    [list mos xmcf pfet_01v8 20 20 1 [sd VDD VDD 1] pbf VDD] \
    [list mos xmpb0 pfet_01v8 4 2 1 [sd VDD IB 1] IB VDD] \
    [list mos xmpb1 pfet_01v8 4 2 1 [sd VDD nb 1] pbf VDD] \
    [list mos xmpb2 pfet_01v8 2 4 1 [sd VDD vcn 1] pbf VDD] \
    [list mos xmpb3 pfet_01v8 2 2 1 [sd VDD vci 1] pbf VDD] \
    [list mos xmpcb pfet_01v8_lvt 0.42 2.5 1 [sd VDD vcp 1] vcp VDD] \
    [list mos xmip1 pfet_01v8 2 0.15 1 [sd VDD chb 1] CHOP VDD] \
    [list mos xmip2 pfet_01v8 4 0.15 1 [sd VDD cha 1] chb VDD] \
    [list mos xmpx pfet_01v8_lvt 4 2 1 [sd VDD cmx 1] cmx VDD] \
    [list mos xmpy pfet_01v8_lvt 4 2 1 [sd VDD cmy 1] cmy VDD]] [expr {$x_left + 1.0}] [expr {$y + 3.4}]] top right
set y [expr {[channel $first [expr {$top + 0.6}]] + 5.0}]

# PMOS switches, folding sources and cascodes
set first [llength $stacks]
lassign [row [list \
    [list mos xmspa1 pfet_01v8_lvt 8 0.35 6 [sd g1 INP 6] cha VDD] \
    [list mos xmspa2 pfet_01v8_lvt 8 0.35 6 [sd g2 INN 6] cha VDD] \
    [list mos xmspb1 pfet_01v8_lvt 8 0.35 6 [sd g2 INP 6] chb VDD] \
    [list mos xmspb2 pfet_01v8_lvt 8 0.35 6 [sd g1 INN 6] chb VDD] \
    [list mos xmopa1 pfet_01v8_lvt 4 0.35 2 [sd OUTN o1 2] cha VDD] \
    [list mos xmopa2 pfet_01v8_lvt 4 0.35 2 [sd OUTP o2 2] cha VDD] \
    [list mos xmopb1 pfet_01v8_lvt 4 0.35 2 [sd OUTP o1 2] chb VDD] \
    [list mos xmopb2 pfet_01v8_lvt 4 0.35 2 [sd OUTN o2 2] chb VDD] \
    [list mos xmpf pfet_01v8 4 2 16 [interleave VDD f1 f2 16] pbf VDD] \
    [list mos xmpc pfet_01v8_lvt 4 2 12 [interleave VDD f1 f2 12] cmy VDD] \
    [list mos xmpk1_0 pfet_01v8_lvt 10 0.5 2 [sd f1 o1 2] vcp VDD] \
    [list mos xmpk2_0 pfet_01v8_lvt 10 0.5 2 [sd f2 o2 2] vcp VDD] \
    [list mos xmpk2_1 pfet_01v8_lvt 10 0.5 2 [sd f2 o2 2] vcp VDD] \
    [list mos xmpk1_1 pfet_01v8_lvt 10 0.5 2 [sd f1 o1 2] vcp VDD]] [expr {$x_left + 0.6}] [expr {$y + 0.6}]] top right

set y_top [channel $first [expr {$top + 0.6}]]

finish pbx_ota1 {VDD VSS INP INN OUTP OUTN SENSEP SENSEN CHOP RST IB VCM} $y_top
