# pbx_cmp layout, drawn in the kit's layers with short local wiring

source [file join [file dirname [info script]] devices.tcl]
load pbx_cmp -force

# Matching: XM1 and XM2 as a common-centroid quad of units over two rows between lvt dummies on VSS; XM3/XM4, XM5/XM6, the precharge devices, buffers and NAND latch mirrored about the middle, so that XP/XN and A/B see equal wiring, load and kickback; buffers and SR latch above the StrongARM

# We draw each side from the middle outwards in u, where x = side * u (the procedures ending
# in _u). The left side is the A side (XP, A, AI, SN, Q, INP) and the right side its mirror
# image with the nets of each pair exchanged. Four pairs must cross the middle (the drains
# of the quad, its gates, the cross-coupled gates and the latch outputs), and the two nets
# of a pair cannot cross at the same place, so each crossing runs on two tracks at
# different heights. The tracks lie between shields, and whatever runs across them reaches
# past both, so that the two nets of a pair see the same wiring but for the order of their
# tracks.
set side -1
proc x_of {u} {
    global side
    expr {$side * $u}
}
proc rect_u {layer u1 y1 u2 y2} {
    set x1 [x_of $u1]
    set x2 [x_of $u2]
    rect $layer [expr {min($x1, $x2)}] $y1 [expr {max($x1, $x2)}] $y2
}
proc contact_u {layer u y1 y2} {contact $layer [x_of $u] $y1 $y2}
proc poly_contact_u {u y {li y} {poly y}} {poly_contact [x_of $u] $y $li $poly}
proc li_m1_u {u y} {li_m1 [x_of $u] $y}
proc m1_m2_u {u y} {m1_m2 [x_of $u] $y}
proc wire_u {layer u1 y1 u2 y2 w} {wire $layer [x_of $u1] $y1 [x_of $u2] $y2 $w}

# height of a crossing track, looked up by the side whose net owns it
proc own {values} {
    global side
    dict get $values $side
}
proc other {values} {
    global side
    dict get $values [expr {-$side}]
}

# heights above the bottom of the lower quad row: upper quad row, precharge row, first
# buffer input, latch PMOS top, latch NMOS bottom and the guard ring
set y_up 2.0
set y_pre [expr {$y_up + 2.32}]
set y_a [expr {$y_pre + 2.175}]
set y_lp [expr {$y_a + 1.16}]
set y_ln [expr {$y_lp + 1.44}]
set y_top [expr {$y_ln + 2.425}]
set y_bottom -2.75

# contacts, rails and shields
set y_gate [expr {$y_up + 0.775}]
set y_clock [expr {$y_pre + 1.415}]
set y_rail [expr {$y_pre + 1.835}]
set y_ai [expr {$y_lp + 0.665}]
set y_sn [expr {$y_ln + 1.275}]
set shields_quad {-0.505 -0.365 -1.585 -1.445 0.6 0.74 1.62 1.76}
set shields_hops [list [expr {$y_up + 1.045}] [expr {$y_up + 1.185}] [expr {$y_up + 2.065}] [expr {$y_up + 2.205}]]

# crossing tracks
set input_track {-1 -1.175 1 -0.775}
set drain_track {-1 1.365 1 0.995}
set output_hop [list -1 [expr {$y_up + 1.81}] 1 [expr {$y_up + 1.44}]]
set latch_hop [list -1 [expr {$y_lp + 1.165}] 1 [expr {$y_lp + 0.615}]]
set y_clk [expr {([dict get $input_track -1] + [dict get $input_track 1]) / 2}]

proc draw_side {} {
    global y_up y_pre y_a y_lp y_ln y_top y_clk y_gate y_clock y_rail y_ai y_sn
    global input_track drain_track output_hop latch_hop shields_hops

    # lower quad row: VSS, dummy, VSS, XMT half, TAIL, unit of the other side's input, drain
    rect_u ndiff 0.215 0 2.765 0.5
    rect_u poly 0.5 -1.34 1.0 0.63
    rect_u nfetlvt 0.5 0 1.0 0.5
    rect_u poly 1.415 -1.7 1.565 0.63
    rect_u poly 1.98 -0.13 2.48 [expr {$y_up + 0.63}]
    rect_u nfetlvt 1.98 0 2.48 0.5
    foreach u {0.36 1.205 1.775 2.62} {contact_u ndc $u 0.165 0.335}

    # upper quad row: TAIL, unit of this side's input, drain, XM3 or XM4, output
    rect_u ndiff 0 $y_up 1.85 [expr {$y_up + 0.5}]
    rect_u poly 0.5 [expr {$y_up - 0.13}] 1.0 [expr {$y_gate + 0.165}]
    rect_u nfetlvt 0.5 $y_up 1.0 [expr {$y_up + 0.5}]
    rect_u poly 1.415 [expr {$y_up - 0.13}] 1.565 [expr {$y_pre + 1.13}]
    foreach u {1.205 1.705} {contact_u ndc $u [expr {$y_up + 0.165}] [expr {$y_up + 0.335}]}

    # TAIL down to the bar under the lower row
    rect_u li 1.12 -0.255 1.29 0.415

    # input gates: this side's lower unit belongs to the other input, and both metal2
    # risers reach the lower track
    set low [expr {min([own $input_track], [other $input_track])}]
    poly_contact_u 0.75 [other $input_track]
    poly_contact_u 0.75 $y_gate
    li_m1_u 0.75 $y_gate
    m1_m2_u 0.75 $y_gate
    m1_m2_u 0.75 [own $input_track]
    wire_u m2 0.75 $low 0.75 $y_gate 0.14
    wire_u m1 0.75 [own $input_track] -0.75 [own $input_track] 0.14
    li_m1_u -0.75 [own $input_track]

    # clock of the tail half, contacted level with the middle of the input tracks, and of the
    # precharge devices, on a metal2 riser at the edge
    poly_contact_u 1.49 $y_clk x y
    li_m1_u 1.49 $y_clk
    wire_u m1 1.49 $y_clk 2.9 $y_clk 0.23
    m1_m2_u 2.9 $y_clk
    wire_u m2 2.9 $y_clk 2.9 $y_clock 0.14
    m1_m2_u 2.9 $y_clock
    wire_u m1 2.55 $y_clock 2.9 $y_clock 0.23
    poly_contact_u 2.55 $y_clock
    li_m1_u 2.55 $y_clock

    # drains of the quad: stubs across both tracks, this side's track to the other side
    rect_u li 1.12 0.91 1.29 [expr {$y_up + 0.085}]
    rect_u li 0.275 0.415 0.445 1.45
    li_m1_u 1.205 [own $drain_track]
    li_m1_u -0.36 [own $drain_track]
    wire_u m1 1.205 [own $drain_track] -0.36 [own $drain_track] 0.14

    # VSS of the lower row and its dummies, to both shields
    rect_u li 1.69 0.415 1.86 1.775
    li_m1_u 1.775 0.67
    li_m1_u 1.775 1.69
    rect_u li 2.535 0.415 2.705 0.755
    li_m1_u 2.62 0.67
    poly_contact_u 2.23 1.69
    li_m1_u 2.23 1.69

    # drain up to its precharge device on metal2, clear of the hops' gate contacts
    set y_xp [expr {$y_pre + 0.21}]
    li_m1_u 1.205 [expr {$y_up + 0.25}]
    m1_m2_u 1.205 [expr {$y_up + 0.25}]
    wire_u m2 1.205 [expr {$y_up + 0.25}] 1.205 $y_xp 0.14
    wire_u m2 0.785 $y_xp 1.205 $y_xp 0.14
    li_m1_u 0.785 $y_xp
    m1_m2_u 0.785 $y_xp

    # output spine from XM3 to XM5 and on to the first buffer
    rect_u li 1.62 [expr {$y_up + 0.415}] 1.79 [expr {$y_a + 0.085}]
    rect_u li 1.62 [expr {$y_a - 0.085}] 2.23 [expr {$y_a + 0.085}]

    # cross-coupled gates: this side's gate belongs to the other output
    poly_contact_u 1.365 [other $output_hop]
    li_m1_u 1.705 [own $output_hop]
    li_m1_u -1.365 [own $output_hop]
    wire_u m1 1.705 [own $output_hop] -1.365 [own $output_hop] 0.23

    # VDD of the outer precharge device, down to both shields of the hops
    lassign $shields_hops lo1 lo2 hi1 hi2
    rect_u li 2.11 [expr {$lo1 - 0.015}] 2.28 [expr {$y_rail + 0.085}]
    li_m1_u 2.195 [expr {($lo1 + $lo2) / 2}]
    li_m1_u 2.195 [expr {($hi1 + $hi2) / 2}]
    li_m1_u 2.195 $y_rail

    # precharge row: XP precharge, VDD, XM5, output, A precharge, VDD
    set narrow [list [expr {$y_pre + 0.125}] [expr {$y_pre + 0.295}]]
    set wide [list [expr {$y_pre + 0.415}] [expr {$y_pre + 0.585}]]
    rect_u pdiff 0.64 $y_pre 2.34 [expr {$y_pre + 0.42}]
    rect_u pdiff 1.15 $y_pre 1.83 [expr {$y_pre + 1.0}]
    rect_u poly 0.925 [expr {$y_pre - 0.13}] 1.075 [expr {$y_pre + 1.49}]
    rect_u poly 1.905 [expr {$y_pre - 0.13}] 2.055 [expr {$y_pre + 1.49}]
    contact_u pdc 0.785 {*}$narrow
    contact_u pdc 1.275 {*}$wide
    contact_u pdc 1.705 {*}$wide
    contact_u pdc 2.195 {*}$narrow
    rect_u li 1.19 [expr {$y_pre + 0.585}] 1.36 [expr {$y_rail + 0.085}]
    li_m1_u 1.275 $y_rail

    # nwell tap under the VDD rail
    rect_u nsd 0.4 [expr {$y_rail - 0.15}] 0.95 [expr {$y_rail + 0.15}]
    contact_u nsc 0.675 [expr {$y_rail - 0.085}] [expr {$y_rail + 0.085}]
    li_m1_u 0.675 $y_rail

    # latch PMOS: QB or Q gate, output, SN or RN gate, VDD; buffer PMOS: SN, AI, VDD, A, AI
    set top [list [expr {$y_lp - 0.23}] [expr {$y_lp - 0.06}]]
    rect_u pdiff 0 [expr {$y_lp - 1.0}] 1.005 $y_lp
    rect_u pdiff 1.275 [expr {$y_lp - 0.84}] 2.425 $y_lp
    rect_u poly 0.14 [expr {$y_lp - 1.13}] 0.29 [expr {$y_ln + 1.13}]
    rect_u poly 0.57 [expr {$y_lp - 1.13}] 0.72 [expr {$y_sn + 0.165}]
    rect_u poly 1.56 [expr {$y_lp - 0.97}] 1.71 [expr {$y_ln + 0.55}]
    rect_u poly 1.99 [expr {$y_a - 0.165}] 2.14 [expr {$y_ln + 0.55}]
    contact_u pdc 0.43 {*}$top
    contact_u pdc 0.86 [expr {$y_lp - 0.94}] [expr {$y_lp - 0.77}]
    contact_u pdc 1.42 {*}$top
    contact_u pdc 1.85 [expr {$y_lp - 0.78}] [expr {$y_lp - 0.61}]
    contact_u pdc 2.28 {*}$top
    li_m1_u 0.86 [expr {$y_lp - 0.855}]
    wire_u m1 0.86 $y_rail 0.86 [expr {$y_lp - 0.855}] 0.23
    li_m1_u 1.85 [expr {$y_lp - 0.695}]
    wire_u m1 1.85 $y_rail 1.85 [expr {$y_lp - 0.695}] 0.23

    # latch NMOS: QB or Q gate, QS or BS, SN or RN gate, output; buffer NMOS
    rect_u ndiff 0 $y_ln 1.005 [expr {$y_ln + 1.0}]
    rect_u ndiff 1.275 $y_ln 2.425 [expr {$y_ln + 0.42}]
    contact_u ndc 0.86 [expr {$y_ln + 0.06}] [expr {$y_ln + 0.23}]
    foreach u {1.42 1.85 2.28} {contact_u ndc $u [expr {$y_ln + 0.125}] [expr {$y_ln + 0.295}]}
    rect_u li 1.765 [expr {$y_ln + 0.295}] 1.935 [expr {$y_top - 0.7}]

    # first buffer input
    poly_contact_u 2.065 $y_a x y

    # AI to the second buffer
    rect_u li 2.195 [expr {$y_lp - 0.31}] 2.365 [expr {$y_ln + 0.375}]
    rect_u li 1.55 [expr {$y_ai - 0.085}] 2.365 [expr {$y_ai + 0.085}]
    poly_contact_u 1.635 $y_ai

    # SN to the latch, past the latch NMOS
    li_m1_u 1.42 [expr {$y_lp - 0.145}]
    li_m1_u 1.42 [expr {$y_ln + 0.21}]
    wire_u m1 1.42 [expr {$y_lp - 0.145}] 1.42 [expr {$y_ln + 0.21}] 0.23
    rect_u li 1.335 [expr {$y_ln + 0.045}] 1.505 [expr {$y_sn + 0.085}]
    rect_u li 0.48 [expr {$y_sn - 0.085}] 1.505 [expr {$y_sn + 0.085}]
    poly_contact_u 0.645 $y_sn x y

    # latch output and its crossing
    rect_u li 0.345 [expr {$y_lp - 0.31}] 0.515 [expr {$y_lp + 0.36}]
    rect_u li 0.345 [expr {$y_lp + 0.19}] 0.945 [expr {$y_lp + 0.36}]
    rect_u li 0.775 [expr {$y_lp + 0.19}] 0.945 [expr {$y_ln + 0.31}]
    poly_contact_u 0.215 [other $latch_hop] x y
    li_m1_u 0.86 [own $latch_hop]
    li_m1_u -0.215 [own $latch_hop]
    wire_u m1 0.86 [own $latch_hop] -0.215 [own $latch_hop] 0.23
}

foreach side {-1 1} {draw_side}

# middle: TAIL contact, spine and bars, clock, shields, VDD rail and the latch's shared supplies
# TAIL has a second bar below the input tracks, the mirror image of the first about the
# middle of the tracks, because it moves at the clock edge and the upper track alone would
# otherwise couple to it.
contact ndc 0 [expr {$y_up + 0.165}] [expr {$y_up + 0.335}]
rect li -0.085 -1.865 0.085 [expr {$y_up + 0.085}]
rect li -1.29 -0.255 1.29 -0.085
rect li -1.29 -1.865 1.29 -1.695
rect poly -2.685 [expr {$y_pre + 1.34}] 2.685 [expr {$y_pre + 1.49}]
foreach {y1 y2} $shields_quad {rect m1 -3.3 $y1 3.3 $y2}
foreach {y1 y2} $shields_hops {rect m1 -2.3 $y1 2.3 $y2}
rect m1 -2.6 [expr {$y_rail - 0.15}] 2.6 [expr {$y_rail + 0.15}]
contact pdc 0 [expr {$y_lp - 0.94}] [expr {$y_lp - 0.77}]
li_m1 0 [expr {$y_lp - 0.855}]
wire m1 0 $y_rail 0 [expr {$y_lp - 0.855}] 0.23
contact ndc 0 [expr {$y_ln + 0.77}] [expr {$y_ln + 0.94}]
rect li -0.085 [expr {$y_ln + 0.94}] 0.085 [expr {$y_top - 0.7}]

# wells and guard ring
rect nwell -2.7 [expr {$y_pre - 0.3}] 2.7 [expr {$y_lp + 0.5}]
tap_ring psc -3.9 $y_bottom 3.9 $y_top 0.8

set labels [list \
    [list VDD m1 -2.6 [expr {$y_rail - 0.15}] -2.2 [expr {$y_rail + 0.15}]] \
    [list VSS m1 -3.8 [expr {$y_bottom + 0.1}] -3.2 [expr {$y_bottom + 0.7}]] \
    [list INP m2 -0.82 -0.5 -0.68 0.5] \
    [list INN m2 0.68 -0.5 0.82 0.5] \
    [list CLK m2 -2.97 0.0 -2.83 0.3] \
    [list Q m1 -0.4 [expr {[dict get $latch_hop -1] - 0.115}] -0.1 [expr {[dict get $latch_hop -1] + 0.115}]] \
    [list QB m1 0.1 [expr {[dict get $latch_hop 1] - 0.115}] 0.4 [expr {[dict get $latch_hop 1] + 0.115}]]]
finish_compact pbx_cmp {VDD VSS INP INN CLK Q QB} $labels
