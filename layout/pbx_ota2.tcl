# pbx_ota2 layout from the PDK's Magic device generators

source [file join [file dirname [info script]] devices.tcl]
load pbx_ota2 -force

# Matching: XM1A XM1B XM1R as ABRRBA units with dummies over a centred degeneration, XMTP XMTR XMTN, XMP3 ABBA, R_Z2 halves side by side, C2 ABBA

# SA and SB each get their own shields, because a coupling between them bypasses the degeneration.
set pairs {{INP INN} {SA} {SB} {FP FN} {CSA CSB} {OUTP OUTN} {CP CN}}

proc nmos {name device w l source drain gate} {
    return [list mos $name $device $w $l 1 [sd $source $drain 1] $gate VSS]
}
proc pmos {name device w l source drain gate} {
    return [list mos $name $device $w $l 1 [sd $source $drain 1] $gate VDD]
}
proc input_unit {name source drain gate} {
    return [list iso [list mos $name nfet_01v8_lvt 8 1 1 [sd $source $drain 1] $gate $source]]
}
# Three segments of 27.555 um extract as 83.905 um, the schematic's 83.9 um within 1%.
proc unit {name a b} {
    return [list serpentine $name res_high_po_0p69 3 27.555 $a $b VSS]
}

set x_left 6.0
set y 8.0

# SA and SB join their three rows on risers in the middle, between VSS shields, to keep them
# short, because their load gives G_m2 a phase lead that raises a1.
set risers {VSS SA VSS SB VSS}
proc pins {y suffix} {
    global risers axis pad pitch
    foreach net $risers k {-2 -1 0 1 2} {
        set x [g [expr {$axis - $pad / 2 + $k * $pitch}]]
        stack $x $y [expr {$net eq "VSS" ? $net : "$net$suffix"}]
    }
}

# input pair and replica, each unit in its own isolated p-well, the right half the mirror
# image of the left
# Deep n-wells keep 6.3 um apart, so the units stand a gap apart.
set first [llength $stacks]
set from [marks]
lassign [row [list \
    [list iso [list mos xdummy_p nfet_01v8_lvt 8 1 1 [sd VSS VSS 1] VSS VSS]] gap \
    [input_unit xm1a_0 SA FN INP] gap \
    [input_unit xm1b_0 SB FP INN] gap \
    [input_unit xm1r_0 SR FR VCM]] $x_left $y] top x_half
set to [marks]
set half 3.0
set sum [expr {2 * ($x_half + $half)}]
set axis [expr {$sum / 2}]
mirror $from $to $sum {}
set y_pin_1 [expr {$y + 1.0}]
pins $y_pin_1 ""
set y [expr {[channel $first [expr {$top + 0.6}]] + 1.0}]

# tail sinks either side of the risers, bias NMOS
set first [llength $stacks]
lassign [row [list \
    [nmos xmnn nfet_01v8 0.5 20 VSS NCAS NCAS] \
    [nmos xmnp nfet_01v8 2 8 VSS PCAS NTAIL] \
    [nmos xmnt nfet_01v8 5 8 VSS NTAIL NTAIL] \
    [nmos xmnta nfet_01v8 5 8 VSS SA.t NTAIL]] $x_left $y] top_left right
if {$right > $axis - $half} {error "tail row reaches the risers"}
lassign [row [list \
    [nmos xmntb nfet_01v8 5 8 VSS SB.t NTAIL] \
    [nmos xmntr nfet_01v8 5 8 VSS SR NTAIL]] [expr {$axis + $half}] $y] top_right right
set y_pin_2 [expr {$y + 1.0}]
pins $y_pin_2 .t
set y [expr {[channel $first [expr {max($top_left, $top_right) + 0.6}]] + 1.0}]

# degeneration, fifteen units in series from SA to SB, both ends next to the risers and the
# middle node (d8) across the row, where the differential signal hardly moves it
set nodes [list SA.d]
for {set k 1} {$k < 15} {incr k} {lappend nodes d$k}
lappend nodes SB.d
set first [llength $stacks]
set units {}
for {set k 15} {$k >= 9} {incr k -1} {
    lappend units [unit xdeg_$k [lindex $nodes [expr {$k - 1}]] [lindex $nodes $k]]
}
lappend units [unit xrdummy_dr VSS VSS]
lassign [row $units [expr {$axis + $half}] $y] top right
set slot [expr {($right - $axis - $half) / [llength $units]}]
set units [list [unit xrdummy_dl VSS VSS]]
for {set k 8} {$k >= 1} {incr k -1} {
    lappend units [unit xdeg_$k [lindex $nodes [expr {$k - 1}]] [lindex $nodes $k]]
}
lassign [row $units [expr {$axis - $half - [llength $units] * $slot}] $y] top right
if {abs($right - ($axis - $half)) > 0.001} {error "degeneration row not centred"}
set y_pin_3 [expr {$y + 1.0}]
pins $y_pin_3 .d
foreach k {-2 -1 0 1 2} {
    set x [g [expr {$axis - $pad / 2 + $k * $pitch}]]
    rect m3 $x $y_pin_1 [expr {$x + $pad}] $y_pin_3
}
set y [expr {[channel $first [expr {$top + 0.6}]] + 1.0}]

# output sinks with the replica's between them, cascodes, triode sense and reset switches
set first [llength $stacks]
lassign [row [list \
    [nmos xmn5a nfet_01v8 5 8 CMX CSA RDRAIN] \
    [nmos xmnr nfet_01v8 5 8 RTRI RMID RDRAIN] \
    [nmos xmn5b nfet_01v8 5 8 CMX CSB RDRAIN] \
    [nmos xmn6a nfet_01v8_lvt 2.5 1 CSA OUTP NCAS] \
    [nmos xmnrc nfet_01v8_lvt 2.5 1 RMID RDRAIN NCAS] \
    [nmos xmn6b nfet_01v8_lvt 2.5 1 CSB OUTN NCAS] \
    [nmos xdummy_tl nfet_01v8_lvt 0.5 3.5 VSS VSS VSS] \
    [nmos xmtp nfet_01v8_lvt 0.5 3.5 VSS CMX OUTP] \
    [nmos xmtr nfet_01v8_lvt 0.5 3.5 VSS RTRI VCM] \
    [nmos xmtn nfet_01v8_lvt 0.5 3.5 VSS CMX OUTN] \
    [nmos xdummy_tr nfet_01v8_lvt 0.5 3.5 VSS VSS VSS] \
    [nmos xmro nfet_01v8_lvt 2 0.5 OUTN OUTP RST] \
    [nmos xmrc nfet_01v8_lvt 2 0.5 CN CP RST]] $x_left $y] top right
set y [expr {[channel $first [expr {$top + 0.6}]] + 1.0}]

# bias PMOS, folding sources, replica source and cascodes
set first [llength $stacks]
lassign [row [list \
    [pmos xmpb pfet_01v8_lvt 8 8 VDD IB IB] \
    [pmos xmpt pfet_01v8_lvt 5 8 VDD NTAIL IB] \
    [pmos xmpn pfet_01v8_lvt 1 8 VDD NCAS IB] \
    [pmos xmpp pfet_01v8 0.42 12 VDD PCAS PCAS] \
    [list mos xmp3 pfet_01v8_lvt 5 8 4 {FP VDD FN VDD FP} IB VDD] \
    [list mos xmp3r pfet_01v8_lvt 5 8 2 {VDD FR VDD} IB VDD] \
    [pmos xmp4a pfet_01v8 4 1 FP OUTP PCAS] \
    [pmos xmp4r pfet_01v8 4 1 FR RDRAIN PCAS] \
    [pmos xmp4b pfet_01v8 4 1 FN OUTN PCAS]] [expr {$x_left + 0.6}] [expr {$y + 0.6}]] top right
set y [expr {[channel $first [expr {$top + 0.6}]] + 1.0}]

# R_Z2, its two halves side by side about the pair's centre line
set first [llength $stacks]
set from [marks]
lassign [row [list \
    [unit xrzn_4 rn3 CN] [unit xrzn_3 rn2 rn3] [unit xrzn_2 rn1 rn2] [unit xrzn_1 OUTN rn1] \
    [unit xrdummy_z VSS VSS]] $axis $y] top right
set to [marks]
mirror $from $to [expr {2 * $axis}] {{OUTP OUTN} {CP CN} {rp1 rn1} {rp2 rn2} {rp3 rn3}}
set y [expr {[channel $first [expr {$top + 0.6}]] + 1.0}]

# C2, A B B A
set first [llength $stacks]
set from [marks]
lassign [row [list [list plate xc2b 25 CN CP] [list plate xc2a 25 CP CN]] $axis $y] top right
set to [marks]
mirror $from $to [expr {2 * $axis}] {}

set y_top [channel $first [expr {$top + 0.6}]]

finish pbx_ota2 {VDD VSS INP INN OUTP OUTN RST IB VCM} $y_top
