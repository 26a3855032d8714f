# pbx_trim layout: two R-2R ladders of xhigh_po units, their bit buffers and rail drivers

source [file join [file dirname [info script]] devices.tcl]
load pbx_trim -force

# Matching: each n ladder unit one unit right of its p twin (same gradient), every 2R leg two units about its section's centre, dummy units at every row end, n switches mirroring p.

# The outputs are the virtual grounds, so their tracks and risers sit between VSS shields
# and see the same neighbours.
set pairs {{OUTP OUTN}}

# bit buffers and rail drivers, p side on the left and n side mirrored on the right
proc driver {name device w source drain gate} {
    set bulk [expr {[string match pfet* $device] ? "VDD" : "VSS"}]
    return [list mos $name $device $w 0.35 1 [sd $source $drain 1] $gate $bulk]
}
proc inverter {name device w source k} {
    set bulk [expr {[string match pfet* $device] ? "VDD" : "VSS"}]
    return [list mos $name $device $w 0.15 1 [sd $source tb$k 1] TRIM$k $bulk]
}

set nmos [list [driver xtermp nfet_01v8 8 VSS dpt VDD]]
set pmos {}
for {set k 0} {$k < 7} {incr k} {
    lappend nmos [driver xmnp$k nfet_01v8 8 VSS dp$k tb$k]
    lappend pmos [driver xmpp$k pfet_01v8 24 VDD dp$k tb$k]
}
for {set k 0} {$k < 7} {incr k} {
    lappend nmos [inverter xmn0_$k nfet_01v8 0.42 VSS $k]
    lappend pmos [inverter xmp0_$k pfet_01v8 0.84 VDD $k]
}
for {set k 6} {$k >= 0} {incr k -1} {
    lappend nmos [driver xmnn$k nfet_01v8 8 VSS dn$k TRIM$k]
    lappend pmos [driver xmpn$k pfet_01v8 24 VDD dn$k TRIM$k]
}
lappend pmos [driver xtermn pfet_01v8 24 VDD dnt VSS]

set x_left 6.0
set y 8.0
set first [llength $stacks]
lassign [row $nmos $x_left $y] top right
set y [expr {[channel $first [expr {$top + 0.6}]] + 1.6}]
set first [llength $stacks]
lassign [row $pmos $x_left $y] top right
set y [channel $first [expr {$top + 0.6}]]

# each ladder's units by position, as the nets of their left and right heads (D bit,
# N node, M middle of a 2R leg)
proc units {ladder elements} {
    set d [expr {$ladder eq "p" ? "dp" : "dn"}]
    set out [expr {$ladder eq "p" ? "OUTP" : "OUTN"}]
    set nets {}
    foreach element $elements {
        lappend nets [string map [list D $d N ${ladder}n M ${ladder}m OUT $out] $element]
    }
    return $nets
}
proc interleave_row {elements} {
    set nets [list {VSS VSS}]
    foreach p [units p $elements] n [units n $elements] {
        lappend nets $p $n
    }
    lappend nets {VSS VSS}
    return $nets
}
proc track_count {nets} {
    return [llength [lsort -unique [concat {*}$nets]]]
}

# Magic counts each bend of a serpentine a little short, and the generator snaps the bends
# to the grid, so these segments were found by extraction: they give 534.97 um for the
# schematic's 534.96 um and 1086.37 um for its 1086.39 um.
set narrow [unit_cell res_xhigh_po_2p85 135.22 4]
set wide [unit_cell res_xhigh_po_5p73 140.24 8]

# narrow section: bits 0 to 3, the termination and the first three series units
# A second dummy at each end makes the row as wide as the wide ones.
set row_nets [interleave_row {
    {N0 N1} {Dt Mt} {D0 M0} {D1 M1} {D2 M2} {D3 M3} {N2 N3}
    {M3 N3} {M2 N2} {M1 N1} {M0 N0} {Mt N0} {N1 N2}}]
set row_nets [list {VSS VSS} {*}$row_nets {VSS VSS}]

# wide section: bits 4 to 6 and their series units, three rows whose centre is XRS5
set wide_rows {
    {{D4 M4} {D6 M6} {N3 N4}}
    {{D5 M5} {N5 OUT} {M5 N5}}
    {{N4 N5} {M6 OUT} {M4 N4}}
}

set sections [list [list $narrow $row_nets]]
foreach elements $wide_rows {lappend sections [list $wide [interleave_row $elements]]}
foreach section $sections {
    lassign $section unit nets
    set y [expr {$y + 1.6 + [track_count $nets] * $pitch}]
    set first [llength $stacks]
    set top [unit_row $unit $nets $x_left $y]
    channel $first [expr {$y - 1.0}] -1
    set y $top
}

finish pbx_trim {VDD VSS TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 OUTP OUTN} [expr {$y + 0.6}]
