# pbx_cint1 layout: C1 as an array of the PDK's MIM plates, and the reset switches

source [file join [file dirname [info script]] devices.tcl]
load pbx_cint1 -force

# Matching: the 39 plates of each side share one centroid and second moments in a 9 x 9 array inside a ring of dummy plates on VSS, bottom plates on OUTN and OUTP.
# In the switch channel and the riser bank each input sits beside its own side's output,
# between VSS shields, so that the wiring adds to C1 and not across the sides.
set pairs {{INP OUTN} {OUTP INN}}

# reset switches
set x_left 6.0
set y 8.0
set first [llength $stacks]
lassign [row [list \
    [list mos xmrp nfet_01v8 4 0.15 1 [sd INP OUTN 1] RST VSS] \
    [list mos xmrn nfet_01v8 4 0.15 1 [sd INN OUTP 1] RST VSS]] $x_left $y 4.0] top right
set y [expr {[channel $first [expr {$top + 0.6}]] + 2.0}]

# plate array, rows from the bottom
# P is C1 of the p side (top plate INP, bottom plate OUTN), N the n side and D a dummy. The
# centre and two corners of the inner array are dummies too, because 39 plates a side cannot
# share a centroid in an array with no hole.
set pattern {
    DDDDDDDDDDD
    DNNPNPNPNDD
    DPPNPPPNPND
    DPNPNNNPPPD
    DNPNPNNNPND
    DPPPNDPNNPD
    DNNNPNPPPND
    DPNPNPNNNPD
    DNPNPNPNPPD
    DDNPPPNPNND
    DDDDDDDDDDD
}
set pattern [lreverse $pattern]
set plate [plate_cell 29.85 29.85]
set gap 1.2
# In the channels above the plates each input sits beside its own side's output, the outputs
# lie apart, and the dummies' VSS track keeps an empty slot from either input, which takes
# 0.12 pF a side off the virtual grounds.
set order {OUTN INP gap VSS gap INN OUTP}
foreach line $pattern {
    set nets {}
    foreach kind [split $line ""] {
        switch $kind {
            P {lappend nets {INP OUTN}}
            N {lappend nets {INN OUTP}}
            default {lappend nets {VSS VSS}}
        }
    }
    set top [plate_row $plate $nets $x_left $y $gap]
    set y [plate_channel $order [expr {$top + 1.7}]]
}

finish pbx_cint1 {INP INN OUTP OUTN RST VSS} $y
