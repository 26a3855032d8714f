# pbx_cmp layout from the PDK's Magic device generators

source [file join [file dirname [info script]] devices.tcl]
load pbx_cmp -force

# Matching: XM1 and XM2 as a cross-coupled quad of units with dummies, the B side the mirror image of the A side
set pairs {{XP XN} {A B} {INP INN} {AI BI} {SN RN} {Q QB} {QS BS} {XP.u XN.u} {INP.u INN.u} {XP.c XN.c} {AI.c BI.c}}

# A tenth of a femtofarad more between INP and XP than between INN and XN moves the
# threshold by about 3 mV through the kickback, so the B side is the A side mirrored. Each
# row's nets that continue in another row carry its own suffix and meet only in the risers
# of the middle gap, which keeps them off the risers at the right edge.
proc nmos {name w l source drain gate} {
    return [list mos $name nfet_01v8 $w $l 1 [sd $source $drain 1] $gate VSS]
}
proc pmos {name w l source drain gate} {
    return [list mos $name pfet_01v8 $w $l 1 [sd $source $drain 1] $gate VDD]
}
proc input_unit {name drain gate tail} {
    return [list mos $name nfet_01v8_lvt 0.5 0.5 1 [sd $tail $drain 1] $gate VSS]
}
proc dummy {name} {
    return [list mos $name nfet_01v8_lvt 0.5 0.5 1 [sd VSS VSS 1] VSS VSS]
}

# The supply and clock tracks run on to the risers at the right edge, so they also start
# left of every device, where both sides pass over them alike.
proc anchors {nets x y} {
    global pitch
    foreach net $nets {
        set x [expr {$x - $pitch}]
        stack $x $y $net
    }
}

# gap in the middle, with a riser for each net that joins two rows
# The risers of the inputs and of XP and XN run between VSS shields, because XP beside INP
# over 20 um coupled 3.8 fF, and the kickback through it took drive from the input pair.
set risers {AI shield_a XP shield_l INP shield_c TAIL shield_d INN shield_r XN shield_b BI}
proc pins {y suffix nets} {
    global risers axis pad pitch pin_x
    set k -6
    foreach net $risers {
        set x [g [expr {$axis - $pad / 2 + $k * $pitch}]]
        incr k
        dict set pin_x $net $x
        if {$net ni $nets} continue
        stack $x $y [expr {[string match shield* $net] ? "VSS" : "$net$suffix"}]
    }
}
proc riser {net y1 y2} {
    global pin_x pad
    set x [dict get $pin_x $net]
    rect m3 $x $y1 [expr {$x + $pad}] $y2
}

set x_left 9.0
set y 4.5

# lower row, A side: latch, second buffer, half of the clocked tail and the lower A unit
set side [list \
    [nmos xmqn2 1 0.15 VSS QS QB] \
    [nmos xmqn1 1 0.15 QS Q SN] \
    [pmos xmqp2 1 0.15 VDD Q QB] \
    [pmos xmqp1 1 0.15 VDD Q SN] \
    [nmos xmsa2 0.42 0.15 VSS SN AI] \
    [pmos xmsa1 0.84 0.15 VDD SN AI] \
    [nmos xmt_0 0.5 0.15 VSS TAIL CLK]]
set from [marks]
lassign [row $side $x_left $y] top_1 x_pair
lassign [row [list [dummy xdummy_0] [input_unit xm1_0 XP INP TAIL]] $x_pair $y] top_pair x_gap
set to [marks]
set slot [expr {($x_pair - $x_left) / [llength $side]}]

set sum [expr {2 * $x_gap + 14 * $pitch}]
set axis [expr {$sum / 2}]
mirror $from $to $sum $pairs
anchors {CLK VDD VSS} $x_left [expr {$y + 1.0}]
set y_pin_1 [expr {$y + 1.0}]
pins $y_pin_1 "" $risers
set y_top [channel 0 [expr {max($top_1, $top_pair) + 0.6}]]
match_pairs 0 $sum

# middle row: the upper B unit over the lower A unit, so that both input devices share one
# centroid
set first [llength $stacks]
set y [expr {$y_top + 1.0}]
set from [marks]
lassign [row [list [dummy xdummy_1] [input_unit xm2_1 XN.u INN.u TAIL.u]] $x_pair $y] top_2
set to [marks]
mirror $from $to $sum $pairs
set y_pin_2 [expr {$y + 1.0}]
pins $y_pin_2 .u {shield_l INP shield_c XP TAIL shield_d XN INN shield_r}
set y_top [channel $first [expr {$top_2 + 0.6}]]
match_pairs $first $sum

# upper row, A side: first buffer, precharge and the cross-coupled pair, next to the gap so
# that A and B stay short
set side [list \
    [nmos xmia2 0.42 0.15 VSS AI.c A] \
    [pmos xmia1 0.84 0.15 VDD AI.c A] \
    [pmos xmpa 0.42 0.15 VDD A CLK] \
    [pmos xmpxp 0.42 0.15 VDD XP.c CLK] \
    [pmos xm5 1 0.15 VDD A B] \
    [nmos xm3 0.5 0.15 XP.c A B]]
set first [llength $stacks]
set y [expr {$y_top + 1.0}]
set x_start [expr {$x_gap - [llength $side] * $slot}]
set from [marks]
lassign [row $side $x_start $y] top_3 x_end
if {abs($x_end - $x_gap) > 0.001} {error "upper row ends at $x_end, not $x_gap"}
set to [marks]
mirror $from $to $sum $pairs
anchors {CLK VDD VSS} $x_start [expr {$y + 1.0}]
set y_pin_3 [expr {$y + 1.0}]
pins $y_pin_3 .c {AI shield_a XP XN shield_b BI}
set y_top [channel $first [expr {$top_3 + 0.6}]]
match_pairs $first $sum

foreach net {shield_l INP shield_c TAIL shield_d INN shield_r} {riser $net $y_pin_1 $y_pin_2}
foreach net {AI shield_a XP XN shield_b BI} {riser $net $y_pin_1 $y_pin_3}

finish pbx_cmp {VDD VSS INP INN CLK Q QB} $y_top
