# Procedures shared by the layout scripts of the analog blocks: one kit device with its
# contacts and banks, rows of them, routing channels above the rows, risers, tap rings,
# painting, port labels and the GDS. A block's script sets its cell, its rows and its pairs.

set out_dir [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
drc off
snap internal

# grid and painting
proc g {v} {expr {round($v * 200.0) / 200.0}}

set shapes {}
proc rect {layer x1 y1 x2 y2} {
    global shapes
    lappend shapes [list $layer [g $x1] [g $y1] [g $x2] [g $y2]]
}

# stack pitch and pad
set pitch 0.8
set pad 0.4

# rows: every element, its stacks and its nets
set stacks {}
proc stack {x yc net} {
    global stacks pad
    rect m1 $x [expr {$yc - $pad / 2}] [expr {$x + $pad}] [expr {$yc + $pad / 2}]
    lappend stacks [list [g $x] [g $yc] $net]
}

# strip nets of a device
proc sd {source drain nf} {
    set nets {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend nets [expr {$k % 2 ? $drain : $source}]
    }
    return $nets
}

# interleaved drains of two devices that share gate and source
proc interleave {source a b nf} {
    set nets {}
    for {set k 0} {$k <= $nf} {incr k} {
        if {$k % 2 == 0} {
            lappend nets $source
        } elseif {($k / 2) % 2 == 0} {
            lappend nets $a
        } else {
            lappend nets $b
        }
    }
    return $nets
}

set placed {}
proc place_gencell {name device x y params} {
    global placed
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::$device $name {*}$params
    lappend placed [list $name $device $x $y $params]
}

# MOS device with its banks, returns its slot width
proc mos {name device w l nf strips gate bulk x y} {
    global pitch pad
    set p [expr {$l + 0.29}]
    set width [expr {$nf * $p + 1.14}]
    set pmos [string match pfet* $device]
    set gpad [expr {$pmos ? 0.205 : 0.16}]

    # banks: source net on the left, the rest on the right
    set left_net [lindex $strips 0]
    set right_nets {}
    foreach net $strips {
        if {$net ne $left_net && [lsearch $right_nets $net] < 0} {lappend right_nets $net}
    }
    set left_width [expr {$pad + 0.5 + 0.4}]
    set x0 [expr {$x + $left_width}]
    place_gencell $name sky130_fd_pr__$device $x0 $y \
        [list w $w l $l nf $nf botc 0 topc 1 viagb 100 guard 1]
    set right_x [expr {$x0 + $width + 0.5}]

    # strip levels
    set nets [concat [list $left_net] $right_nets]
    set level {}
    if {$nf == 1} {
        foreach net $nets {dict set level $net [expr {$y + 0.475 + $w / 2.0}]}
    } else {
        set j 0
        foreach net $nets {
            set yc [expr {$y + 0.475 + 0.4 + $j * 0.7}]
            if {$yc + 0.16 > $y + 0.475 + $w} {error "$name: no room for strip level $j"}
            dict set level $net $yc
            incr j
        }
    }

    # strips to their levels
    set first {}
    set last {}
    for {set k 0} {$k <= $nf} {incr k} {
        set net [lindex $strips $k]
        set sx [expr {$x0 + 0.57 + $k * $p}]
        set yc [dict get $level $net]
        rect via1 [expr {$sx - 0.13}] [expr {$yc - 0.16}] [expr {$sx + 0.13}] [expr {$yc + 0.16}]
        if {![dict exists $first $net]} {dict set first $net $sx}
        dict set last $net $sx
    }

    # source level goes left
    set yc [dict get $level $left_net]
    set sx [expr {$x + 0.4}]
    rect m2 $sx [expr {$yc - 0.16}] [expr {[dict get $last $left_net] + 0.13}] [expr {$yc + 0.16}]
    stack $sx $yc $left_net

    # gate bar along the top pads
    set yp [expr {$y + 0.475 + $w + $gpad}]
    set half [expr {max($l / 2.0 - 0.02, 0.145)}]
    set gx1 [expr {$x0 + 0.715 + $l / 2.0 - $half}]
    set gx2 [expr {$x0 + 0.715 + ($nf - 1) * $p + $l / 2.0 + $half}]
    if {$gx2 - $gx1 < 0.32} {set gx2 [expr {$gx1 + 0.32}]}
    rect m1 $gx1 $yp $gx2 [expr {$yp + 0.4}]
    rect via1 [expr {$gx2 - 0.32}] [expr {$yp + 0.04}] $gx2 [expr {$yp + 0.36}]

    # right bank: gate, bulk, then the drains
    set i 0
    set bx [expr {$right_x + $i * $pitch}]
    rect m2 [expr {$gx2 - 0.32}] [expr {$yp + 0.04}] $bx [expr {$yp + 0.36}]
    stack $bx [expr {$yp + 0.2}] $gate
    incr i
    set bx [expr {$right_x + $i * $pitch}]
    rect m1 [expr {$x0 + 0.025}] [expr {$y - 0.115}] $bx [expr {$y + 0.115}]
    stack $bx $y $bulk
    incr i
    foreach net $right_nets {
        set bx [expr {$right_x + $i * $pitch}]
        set yc [dict get $level $net]
        rect m2 [expr {[dict get $first $net] - 0.13}] [expr {$yc - 0.16}] $bx [expr {$yc + 0.16}]
        stack $bx $yc $net
        incr i
    }
    set height [expr {$w + ($pmos ? 1.31 : 1.26)}]
    return [list [expr {$right_x + $i * $pitch - $x + 0.1}] $height $pmos]
}

# both heads of a serpentine on metal1 with contacts and a via up, and the lower left head
# carried on metal2 to a stack at the element's left edge x
proc resistor_heads {rw xa ya xb yb x net} {
    foreach {hx yc} [list $xa $ya $xb $yb] {
        rect m1 [expr {$hx - 0.05}] [expr {$yc - 0.35}] [expr {$hx + $rw + 0.05}] [expr {$yc + 0.35}]
        rect mcon [expr {$hx + 0.04}] [expr {$yc - 0.25}] [expr {$hx + $rw - 0.04}] [expr {$yc + 0.25}]
        rect via1 [expr {$hx + $rw / 2 - 0.16}] [expr {$yc - 0.16}] [expr {$hx + $rw / 2 + 0.16}] [expr {$yc + 0.16}]
    }
    set sx [expr {$x + 0.4}]
    rect m2 $sx [expr {$ya - 0.16}] [expr {$xa + $rw / 2 + 0.16}] [expr {$ya + 0.16}]
    stack $sx $ya $net
}

# serpentine xhigh_po resistor, ends at the lower left and upper right
proc res {name device segments length a b bulk x y} {
    global pitch pad
    set rw [expr {[string match *0p35 $device] ? 0.35 : 0.69}]
    set x0 [expr {$x + $pad + 0.9}]
    place_gencell $name sky130_fd_pr__$device $x0 $y \
        [list l $length nx $segments snake 1 viagb 100 guard 1]
    # generator's outline for the two sizes used here
    if {$rw < 0.5} {
        set width 6.46
        set height 31.49
    } else {
        set width 6.5
        set height 16.89
    }

    # terminal heads to metal2
    set ya [expr {$y + 1.645}]
    set yb [expr {$y + $height - 1.645}]
    set xa [expr {$x0 + 0.565}]
    set xb [expr {$x0 + $width - 0.565 - $rw}]
    resistor_heads $rw $xa $ya $xb $yb $x $a
    set right_x [expr {$x0 + $width + 0.5}]
    rect m1 [expr {$x0 + 0.025}] [expr {$y - 0.115}] $right_x [expr {$y + 0.115}]
    stack $right_x $y $bulk
    set bx [expr {$right_x + $pitch}]
    rect m2 [expr {$xb + $rw / 2 - 0.16}] [expr {$yb - 0.16}] $bx [expr {$yb + 0.16}]
    stack $bx $yb $b
    return [list [expr {$bx + $pitch - $x + 0.1}] $height 0]
}

# ring of tap: diffusion with contacts and metal1
# The contacts run narrower than the diffusion, local interconnect and metal1 so
# that every enclosure holds at the corners too.
proc tap_ring {kind x1 y1 x2 y2 width} {
    set diffusion [expr {$kind eq "psc" ? "psd" : "nsd"}]
    foreach {inset layer} [list 0.0 $diffusion 0.1 li 0.1 m1 0.25 $kind 0.3 mcon] {
        set w [expr {$width - 2 * $inset}]
        set a [expr {$x1 + $inset}]
        set b [expr {$y1 + $inset}]
        set c [expr {$x2 - $inset}]
        set d [expr {$y2 - $inset}]
        rect $layer $a $b $c [expr {$b + $w}]
        rect $layer $a [expr {$d - $w}] $c $d
        rect $layer $a $b [expr {$a + $w}] $d
        rect $layer [expr {$c - $w}] $b $c $d
    }
}

# deep n-well with its n-well ring, tied to VDD by a stack on the top side
proc iso_ring {x1 y1 x2 y2} {
    rect dnwell [expr {$x1 + 0.5}] [expr {$y1 + 0.5}] [expr {$x2 - 0.5}] [expr {$y2 - 0.5}]
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1 + 2.0}] \
                          $x1 [expr {$y2 - 2.0}] $x2 $y2 \
                          $x1 $y1 [expr {$x1 + 2.0}] $y2 \
                          [expr {$x2 - 2.0}] $y1 $x2 $y2] {
        rect nwell $a $b $c $d
    }
    tap_ring nsc [expr {$x1 + 0.55}] [expr {$y1 + 0.55}] [expr {$x2 - 0.55}] [expr {$y2 - 0.55}] 0.9
    stack [expr {$x1 + 0.8}] [expr {$y2 - 1.0}] VDD
}

# one element: a device, a resistor or a device in its own isolated p-well
proc element {spec x y} {
    set kind [lindex $spec 0]
    switch $kind {
        mos {return [mos {*}[lrange $spec 1 end] $x $y]}
        res {return [res {*}[lrange $spec 1 end] $x $y]}
        bars {return [bars {*}[lrange $spec 1 end] $x $y]}
        mim {return [mim_array {*}[lrange $spec 1 end] $x $y]}
        serpentine {return [serpentine {*}[lrange $spec 1 end] $x $y]}
        plate {return [mim_plate {*}[lrange $spec 1 end] $x $y]}
        iso {
            set inner [lindex $spec 1]
            set size [element $inner [expr {$x + 3.2}] $y]
            set width [expr {[lindex $size 0] + 6.4}]
            iso_ring $x [expr {$y - 3.4}] [expr {$x + $width}] [expr {$y + [lindex $size 1] + 3.2}]
            return [list $width [expr {[lindex $size 1] + 3.2}] 0]
        }
    }
}

# a row of elements, returns its top
set row_stacks {}
proc row {elements x y {gap 0.0}} {
    global stacks
    set top $y
    set runs {}
    set run {}
    foreach spec $elements {
        if {$spec eq "gap"} {
            set x [expr {$x + 6.0}]
            continue
        }
        set size [element $spec $x $y]
        set x_end [expr {$x + [lindex $size 0]}]
        set y_end [expr {$y + [lindex $size 1]}]
        set top [expr {max($top, $y_end)}]

        # PMOS slots side by side share one n-well
        if {[lindex $size 2]} {
            if {$run eq ""} {
                set run [list $x $x_end $y_end]
            } else {
                set run [list [lindex $run 0] $x_end [expr {max([lindex $run 2], $y_end)}]]
            }
        } elseif {$run ne ""} {
            lappend runs $run
            set run {}
        }
        set x [expr {$x_end + $gap}]
    }
    if {$run ne ""} {lappend runs $run}
    foreach run $runs {
        lassign $run x1 x2 y2
        rect nwell [expr {$x1 - 0.2}] [expr {$y - 0.6}] [expr {$x2 + 0.2}] [expr {$y2 + 0.5}]
        set top [expr {max($top, $y2 + 0.5)}]
    }
    return [list $top $x]
}

# order of tracks or risers, with VSS shields around the differential pairs of the block
# A switching line that runs beside one side of a pair for a hundred microns couples some
# 20 fF to it and nothing to the other side. So the pairs that a block lists in $pairs go
# last, each pair between two shields, and every other net stays outside them.
if {![info exists pairs]} {set pairs {}}
proc arrange {nets} {
    global pairs
    set paired [concat {*}$pairs]
    set order [lsort [lmap net $nets {if {$net in $paired} continue; set net}]]
    set shielded 0
    foreach pair $pairs {
        set present [lmap net $pair {if {$net ni $nets} continue; set net}]
        if {$present eq ""} continue
        lappend order shield {*}$present
        set shielded 1
    }
    if {$shielded} {lappend order shield}
    return $order
}

# channel above a row: stubs from the row's stacks, one track a net
# Every stub has its own x, so metal3 never crosses metal3 and the tracks can run
# under all of them. Direction -1 puts the channel below a row whose terminals sit at the
# bottom and returns its bottom.
set channels {}
set shield_tracks {}
proc channel {first y {direction 1}} {
    global stacks channels shield_tracks pitch pad
    set nets {}
    foreach s [lrange $stacks $first end] {
        set net [lindex $s 2]
        if {[lsearch $nets $net] < 0} {lappend nets $net}
    }
    set tracks {}
    set shields {}
    set t 0
    foreach net [arrange $nets] {
        set ty [expr {$y + $direction * (0.2 + $t * $pitch)}]
        if {$net eq "shield"} {
            lappend shields $ty
        } else {
            dict set tracks $net [list $ty 1e9 -1e9]
        }
        incr t
    }
    foreach s [lrange $stacks $first end] {
        lassign $s sx sy net
        lassign [dict get $tracks $net] ty lo hi
        set ends [list [expr {$sy + $direction * $pad / 2}] [expr {$ty - $direction * $pad / 2}]]
        rect m3 $sx [tcl::mathfunc::min {*}$ends] [expr {$sx + $pad}] [tcl::mathfunc::max {*}$ends]
        rect via2 $sx [expr {$ty - $pad / 2}] [expr {$sx + $pad}] [expr {$ty + $pad / 2}]
        dict set tracks $net [list $ty [expr {min($lo, $sx)}] [expr {max($hi, $sx + $pad)}]]
    }
    set left [tcl::mathfunc::min {*}[lmap {net track} $tracks {lindex $track 1}]]
    foreach ty $shields {lappend shield_tracks [list $ty [expr {$left - 2 * $pitch}]]}
    lappend channels $tracks
    return [expr {$y + $direction * ($t * $pitch + 0.4)}]
}

# risers, guard ring, painting, port labels on their first track, and the GDS
proc finish {cell ports y_top} {
    global shapes stacks channels shield_tracks pitch pad out_dir
    # right edge of everything placed so far
    set x_right 0
    foreach s $shapes {set x_right [expr {max($x_right, [lindex $s 3])}]}

    # risers for nets that span channels, and for VSS down to the guard ring
    set riser_nets {}
    foreach net [lsort -unique [concat {*}[lmap c $channels {dict keys $c}]]] {
        set n 0
        foreach c $channels {if {[dict exists $c $net]} {incr n}}
        if {$n > 1 || $net eq "VSS"} {lappend riser_nets $net}
    }
    set ring_y1 2.0
    set riser_x [expr {$x_right + 1.5}]
    set riser_at {}
    set shield_risers {}
    foreach net [arrange $riser_nets] {
        if {$net eq "shield"} {
            lappend shield_risers $riser_x
        } else {
            dict set riser_at $net $riser_x
        }
        set riser_x [expr {$riser_x + $pitch}]
    }
    set ring_x2 [expr {$riser_x + 1.0}]
    set ring_y2 [expr {$y_top + 1.5}]

    # tracks, extended to their risers
    set labelled {}
    foreach c $channels {
        dict for {net track} $c {
            lassign $track ty lo hi
            if {[dict exists $riser_at $net]} {
                set rx [dict get $riser_at $net]
                set hi [expr {$rx + $pad}]
                rect via2 $rx [expr {$ty - $pad / 2}] $hi [expr {$ty + $pad / 2}]
            }
            if {[lsearch $labelled $net] < 0} {set lo [expr {$lo - 2 * $pitch}]}
            rect m2 $lo [expr {$ty - $pad / 2}] $hi [expr {$ty + $pad / 2}]
            if {[lsearch $labelled $net] < 0} {
                lappend labelled $net
                lappend labels [list $net $lo $ty]
            }
        }
    }

    # shield tracks run from the left end of their channel to the VSS riser
    set vss_x [dict get $riser_at VSS]
    foreach shield $shield_tracks {
        lassign $shield ty lo
        rect m2 $lo [expr {$ty - $pad / 2}] [expr {$vss_x + $pad}] [expr {$ty + $pad / 2}]
        rect via2 $vss_x [expr {$ty - $pad / 2}] [expr {$vss_x + $pad}] [expr {$ty + $pad / 2}]
    }

    foreach net $riser_nets {
        set rx [dict get $riser_at $net]
        set ys {}
        foreach c $channels {if {[dict exists $c $net]} {lappend ys [lindex [dict get $c $net] 0]}}
        if {$net eq "VSS"} {
            lappend ys {*}[lmap shield $shield_tracks {lindex $shield 0}]
            lappend ys [expr {$ring_y1 + 0.3}]
            rect m1 $rx [expr {$ring_y1 + 0.1}] [expr {$rx + $pad}] [expr {$ring_y1 + 0.5}]
            lappend stacks [list $rx [expr {$ring_y1 + 0.3}] VSS]
        }
        rect m3 $rx [expr {[tcl::mathfunc::min {*}$ys] - $pad / 2}] [expr {$rx + $pad}] [expr {[tcl::mathfunc::max {*}$ys] + $pad / 2}]
    }

    # shield risers from the guard ring to the top channel
    foreach rx $shield_risers {
        rect m1 $rx [expr {$ring_y1 + 0.1}] [expr {$rx + $pad}] [expr {$ring_y1 + 0.5}]
        lappend stacks [list $rx [expr {$ring_y1 + 0.3}] VSS]
        rect m3 $rx [expr {$ring_y1 + 0.1}] [expr {$rx + $pad}] [expr {$y_top - 0.8}]
    }

    # guard ring around the core, on VSS
    tap_ring psc 2.0 $ring_y1 $ring_x2 $ring_y2 0.9

    # paint by layer, contacts last so that no metal covers them
    foreach s $stacks {
        lassign $s sx sy net
        rect via1 $sx [expr {$sy - $pad / 2}] [expr {$sx + $pad}] [expr {$sy + $pad / 2}]
        rect via2 $sx [expr {$sy - $pad / 2}] [expr {$sx + $pad}] [expr {$sy + $pad / 2}]
    }
    foreach layer {dnwell nwell psd nsd li m1 m2 m3 m4 psc nsc mcon via1 via2 via3} {
        foreach s $shapes {
            lassign $s l x1 y1 x2 y2
            if {$l ne $layer} continue
            box ${x1}um ${y1}um ${x2}um ${y2}um
            paint $layer
        }
    }

    # port labels on their first track
    set index 1
    foreach port $ports {
        foreach l $labels {
            lassign $l net lx ly
            if {$net ne $port} continue
            box ${lx}um [g [expr {$ly - 0.2}]]um [g [expr {$lx + 0.4}]]um [g [expr {$ly + 0.2}]]um
            label $net c metal2
            port make $index
            incr index
            break
        }
    }

    select top cell
    puts "$cell size [box width] x [box height]"
    file mkdir $out_dir
    gds write $out_dir/$cell.gds
    quit -noprompt
}

# straight poly resistor bars in one generator array, joined in series by metal
# Each bar in $order belongs to the resistor of that key, and a bar marked D is a dummy with
# both heads on the bulk. $ends gives each resistor's two nets, the first bar's bottom head
# first. Heads climb on metal2 to metal1 lines below and above the array, and a net that
# leaves the array ends in a stack on the right.
proc bars {name device length order ends bulk x y} {
    global pitch pad
    regexp {_(\d)p(\d+)$} $device -> whole fraction
    set rw [expr {double("$whole.$fraction")}]

    # generator's outline: bars 0.48 um apart, the first 0.565 um in, heads 2.645 um long
    set step [expr {$rw + 0.48}]
    set height [expr {$length + 5.29}]
    set count [llength $order]
    set x0 [expr {$x + 0.6}]

    # heads to join: end (0 bottom, 1 top), net, columns, and whether the net leaves
    set groups {}
    foreach key [lsort -unique $order] {
        set columns [lsearch -all -exact $order $key]
        if {$key eq "D"} {
            foreach end {0 1} {lappend groups [list $end $bulk $columns 1]}
            continue
        }
        lassign [dict get $ends $key] a b
        lappend groups [list 0 $a [lindex $columns 0] 1]
        set end 0
        for {set j 0} {$j < [llength $columns] - 1} {incr j} {
            set end [expr {1 - $end}]
            lappend groups [list $end ${name}_${key}_$j [lrange $columns $j [expr {$j + 1}]] 0]
        }
        lappend groups [list [expr {1 - $end}] $b [lindex $columns end] 1]
    }

    # one line a net and end for the nets that leave
    set lines {}
    foreach group $groups {
        lassign $group end net columns leaves
        set key "$end $net"
        if {[dict exists $lines $key]} {
            dict set lines $key [list $end $net [concat [lindex [dict get $lines $key] 2] $columns] $leaves]
        } else {
            dict set lines $key [list $end $net $columns $leaves]
        }
    }

    # levels: links packed inwards, then one level for each net that leaves
    set array_width [expr {($count - 1) * $step + $rw + 1.13}]
    set right_x [expr {$x0 + $array_width + 0.5}]
    set levels {0 {} 1 {}}
    set placed {}
    set stack_index 1
    foreach end {0 1} {
        set used {}
        set links [lmap line [dict values $lines] {
            if {[lindex $line 0] != $end || [lindex $line 3]} continue
            set line
        }]
        foreach line [lsort -command {apply {{p q} {
            expr {[tcl::mathfunc::min {*}[lindex $p 2]] - [tcl::mathfunc::min {*}[lindex $q 2]]}
        }}} $links] {
            set lo [tcl::mathfunc::min {*}[lindex $line 2]]
            set hi [tcl::mathfunc::max {*}[lindex $line 2]]
            set level 0
            while {$level < [llength $used] && [lindex $used $level] >= $lo} {incr level}
            if {$level == [llength $used]} {lappend used $hi} else {lset used $level $hi}
            lappend placed [list $line $level {}]
        }
        set level [llength $used]
        foreach line [dict values $lines] {
            if {[lindex $line 0] != $end || ![lindex $line 3]} continue
            lappend placed [list $line $level [expr {$right_x + $stack_index * $pitch}]]
            incr level
            incr stack_index
        }
        dict set levels $end $level
    }

    # heights of the levels and of the array
    set below [dict get $levels 0]
    set above [dict get $levels 1]
    set y0 [expr {$below > 0 ? $y + 0.66 + ($below - 1) * 0.7 + 0.91 : $y + 0.5}]
    set top [expr {$above > 0 ? $y0 + $height + 0.91 + ($above - 1) * 0.7 + 0.46 : $y0 + $height + 0.3}]

    place_gencell $name sky130_fd_pr__$device $x0 $y0 [list l $length nx $count snake 0 viagb 100 guard 1]
    rect m1 [expr {$x0 + 0.025}] [expr {$y0 - 0.115}] $right_x [expr {$y0 + 0.115}]
    stack $right_x $y0 $bulk

    # risers from the heads and the lines
    foreach item $placed {
        lassign $item line level sx
        lassign $line end net columns leaves
        if {$end == 0} {
            set yl [expr {$y + 0.66 + ($below - 1 - $level) * 0.7}]
            set yh [expr {$y0 + 1.6475}]
        } else {
            set yl [expr {$y0 + $height + 0.91 + $level * 0.7}]
            set yh [expr {$y0 + $height - 1.6475}]
        }
        set xs {}
        foreach column $columns {
            set cx [expr {$x0 + 0.565 + $column * $step + $rw / 2}]
            lappend xs $cx
            rect m2 [expr {$cx - 0.16}] [expr {min($yh, $yl) - 0.16}] [expr {$cx + 0.16}] [expr {max($yh, $yl) + 0.16}]
            rect via1 [expr {$cx - 0.16}] [expr {$yh - 0.16}] [expr {$cx + 0.16}] [expr {$yh + 0.16}]
            rect via1 [expr {$cx - 0.16}] [expr {$yl - 0.16}] [expr {$cx + 0.16}] [expr {$yl + 0.16}]
        }
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.16}]
        set x2 [expr {$leaves ? $sx + 0.2 : [tcl::mathfunc::max {*}$xs] + 0.16}]
        rect m1 $x1 [expr {$yl - 0.16}] $x2 [expr {$yl + 0.16}]
        if {$leaves} {stack $sx $yl $net}
    }
    return [list [expr {$right_x + $stack_index * $pitch - $x + 0.1}] [expr {$top - $y}] 0]
}

# array of MIM plates from the generator, top plates on metal4 and bottom plates on metal3
# The contacts are narrow strips down the plates' middles (ccov 1) under 1 um columns of metal4,
# because Magic counts metal4 over a bottom plate as capacitance beside the plate's own.
# The plates abut side by side, and metal3 painted over the whole array joins the bottom
# plates across the gaps between the rows. A metal4 strip down each column joins the top
# plates to a bus above the array, and both nets leave by stacks above the bus. Other metal3
# keeps 1.2 um from the bottom plates and 1.34 um from the top plates.
proc mim_array {name w rows columns top bottom x y} {
    global pitch pad
    set x0 [expr {$x + 1.5}]
    set y0 [expr {$y + 1.5}]
    set cell_w [expr {$w + 1.86}]
    set cell_h [expr {$w + 0.4}]
    set row_pitch [expr {$cell_h + 0.5}]
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $columns} {incr c} {
            place_gencell ${name}_${r}_$c sky130_fd_pr__cap_mim_m3_1 \
                [expr {$x0 + $c * $cell_w}] [expr {$y0 + $r * $row_pitch}] [list w $w l $w ccov 1]
        }
    }
    set sheet_top [expr {$y0 + ($rows - 1) * $row_pitch + $cell_h}]
    rect m3 $x0 $y0 [expr {$x0 + $columns * $cell_w}] $sheet_top

    # top plates to the bus
    set bus_y1 [expr {$sheet_top + 1.5}]
    set bus_y2 [expr {$bus_y1 + 1.2}]
    for {set c 0} {$c < $columns} {incr c} {
        set cx [expr {$x0 + $c * $cell_w + 0.2 + $w / 2.0}]
        rect m4 [expr {$cx - 0.5}] [expr {$y0 + 0.4}] [expr {$cx + 0.5}] $bus_y2
    }
    rect m4 [expr {$x0 + 0.4}] $bus_y1 [expr {$cx + 0.5}] $bus_y2

    # stacks above the bus
    set sy [expr {$bus_y2 + 0.6}]
    set tx [expr {$x0 + 1.0}]
    set bx [expr {$tx + 2 * $pitch}]
    set bus_c [expr {($bus_y1 + $bus_y2) / 2.0}]
    rect via3 $tx [expr {$bus_c - 0.2}] [expr {$tx + $pad}] [expr {$bus_c + 0.2}]
    rect m3 $tx [expr {$bus_c - 0.2}] [expr {$tx + $pad}] $sy
    stack $tx $sy $top
    rect m3 $bx [expr {$sheet_top - 0.2}] [expr {$bx + $pad}] $sy
    stack $bx $sy $bottom
    return [list [expr {$columns * $cell_w + 3.0}] [expr {$sy + 0.5 - $y}] 0]
}

# MIM plates
# The kit's generator draws one plate, and its cell is placed as often as needed. The cell's
# lower left corner is its origin, metal3 (the bottom plate) covers all of it with 0.2 um
# around the top plate, and the bottom plate comes up to metal4 along the right edge.
# Magic's extraction does not see the top plate between metal4 and metal3, so it adds the
# overlap of the top plate's metal4 with the bottom plate to the capacitor, 88 fF on a 30 um
# plate. The contact and its metal4 are therefore drawn as one narrow strip down the middle
# (ccov 1), which leaves about 5 fF. Returns the cell, its size and the middle of the strip.
proc plate_cell {w l} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 plate_proto w $w l $l ccov 1
    set cell [instance list celldef plate_proto]
    select cell plate_proto
    set size [list [expr {[box width] / 200.0}] [expr {[box height] / 200.0}]]
    delete
    return [list $cell {*}$size [expr {0.2 + $w / 2.0}]]
}

# a row of plates, each with a top plate and a bottom plate net
# Both plates reach the channel above on metal3: the bottom plate directly, the top plate
# through a metal4 tab from its strip. Any other metal3 must keep 1.2 um from a bottom plate
# and 1.34 um from a top plate, so the tab lands 1.25 um above the row, and plates sit at
# least 1.2 um apart.
set plate_stubs {}
proc plate_row {plate nets x y gap} {
    global plate_stubs pad
    lassign $plate cell width height middle
    set top_y [expr {$y + $height}]
    foreach pair $nets {
        lassign $pair top bottom
        box ${x}um ${y}um ${x}um ${y}um
        getcell $cell child ll
        # outline for the extent that finish takes, never painted
        rect outline $x $y [expr {$x + $width}] $top_y

        set tx [expr {$x + $middle - $pad / 2}]
        rect m4 $tx [expr {$top_y - 0.6}] [expr {$tx + $pad}] [expr {$top_y + 1.65}]
        rect via3 $tx [expr {$top_y + 1.25}] [expr {$tx + $pad}] [expr {$top_y + 1.65}]
        lappend plate_stubs [list $tx [expr {$top_y + 1.65}] $top]
        set bx [expr {$x + round(0.75 * $width)}]
        lappend plate_stubs [list $bx [expr {$top_y - 0.1}] $bottom]
        set x [expr {$x + $width + $gap}]
    }
    return $top_y
}

# channel above a row of plates, every track across the whole row in the given order
# "shield" is a VSS track without stubs and "gap" an empty slot. Returns the top of the
# channel, 1.2 um above the last track, where the next row of plates may start.
proc plate_channel {order y} {
    global plate_stubs channels shield_tracks pitch pad
    set lo [tcl::mathfunc::min {*}[lmap s $plate_stubs {lindex $s 0}]]
    set hi [expr {[tcl::mathfunc::max {*}[lmap s $plate_stubs {lindex $s 0}]] + $pad}]
    set tracks {}
    set t 0
    foreach net $order {
        set ty [expr {$y + 0.2 + $t * $pitch}]
        if {$net eq "gap"} {
            incr t
            continue
        }
        if {$net eq "shield"} {
            lappend shield_tracks [list $ty [expr {$lo - 2 * $pitch}]]
        } else {
            dict set tracks $net [list $ty $lo $hi]
        }
        incr t
    }
    foreach s $plate_stubs {
        lassign $s sx sy net
        set ty [lindex [dict get $tracks $net] 0]
        rect m3 $sx $sy [expr {$sx + $pad}] [expr {$ty - $pad / 2}]
        rect via2 $sx [expr {$ty - $pad / 2}] [expr {$sx + $pad}] [expr {$ty + $pad / 2}]
    }
    set plate_stubs {}
    lappend channels $tracks
    return [expr {$y + $t * $pitch + 0.8}]
}

# serpentine xhigh_po units for resistor arrays
# The kit's generator draws one unit of nx segments, and its cell is placed as often as needed.
# The poly's lower left corner is the cell's origin, and with an even nx both heads sit at the
# bottom, 2.16 um tall and as wide as a segment. Segments are 0.48 um apart, and so are the
# units of a row. Returns the cell, the segment width, the unit's width and its height.
proc unit_cell {device segment nx} {
    regexp {_(\d+)p(\d+)$} $device -> whole fraction
    set rw [expr {double("$whole.$fraction")}]
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$device unit_proto l $segment nx $nx snake 1 guard 0
    set cell [instance list celldef unit_proto]
    select cell unit_proto
    set height [expr {[box height] / 200.0}]
    delete
    return [list $cell $rw [expr {$nx * $rw + ($nx - 1) * 0.48}] $height]
}

# a row of units, each given as the nets of its left and right head
# Every head gets metal1 over its contacts and a stack for the channel below the row.
# Returns the row's top.
proc unit_row {unit nets x y} {
    lassign $unit cell rw width height
    set yc [expr {$y + 1.08}]
    foreach pair $nets {
        box ${x}um ${y}um ${x}um ${y}um
        getcell $cell child ll
        rect outline $x $y [expr {$x + $width}] [expr {$y + 2.16}]
        foreach hx [list $x [expr {$x + $width - $rw}]] net $pair {
            rect m1 [expr {$hx - 0.05}] [expr {$yc - 0.35}] [expr {$hx + $rw + 0.05}] [expr {$yc + 0.35}]
            rect mcon [expr {$hx + 0.04}] [expr {$yc - 0.25}] [expr {$hx + $rw - 0.04}] [expr {$yc + 0.25}]
            stack [expr {$hx + $rw / 2 - 0.2}] $yc $net
        }
        set x [expr {$x + $width + 0.48}]
    }
    return [expr {$y + $height}]
}

# counts of shapes, stacks and generator cells placed so far, for mirror
proc marks {} {
    global shapes stacks placed
    return [list [llength $shapes] [llength $stacks] [llength $placed]]
}

# mirror image about x = sum / 2 of what was placed between two marks, with the nets of
# each pair exchanged and the generators' cells placed again and flipped
proc mirror {from to sum swaps} {
    global shapes stacks placed pad
    set renames {}
    foreach pair $swaps {
        lassign $pair a b
        dict set renames $a $b
        dict set renames $b $a
    }
    lassign $from first_shape first_stack first_cell
    lassign $to last_shape last_stack last_cell

    foreach s [lrange $shapes $first_shape [expr {$last_shape - 1}]] {
        lassign $s layer x1 y1 x2 y2
        lappend shapes [list $layer [g [expr {$sum - $x2}]] $y1 [g [expr {$sum - $x1}]] $y2]
    }
    foreach s [lrange $stacks $first_stack [expr {$last_stack - 1}]] {
        lassign $s sx sy net
        if {[dict exists $renames $net]} {set net [dict get $renames $net]}
        lappend stacks [list [g [expr {$sum - $sx - $pad}]] $sy $net]
    }

    # Magic flips a selection in place, so the copy goes where the flipped cell must end up.
    foreach cell [lrange $placed $first_cell [expr {$last_cell - 1}]] {
        lassign $cell name device x y params
        lassign [cell_box $name] left bottom right top
        place_gencell ${name}_mirror $device [g [expr {$sum - $right - ($left - $x)}]] $y $params
        select cell ${name}_mirror
        sideways
    }
    select clear
}

# pairs of the last channel of a block drawn as its own mirror image about x = sum / 2
# The second net's track is made the mirror image of the first net's, including the length
# that finish adds to the left of every net's first track, and the stubs of the lower net are
# carried up to the height of the upper one, so that both nets of a pair have the same wire.
proc match_pairs {first sum} {
    global channels pairs stacks pitch pad
    set tracks [lindex $channels end]
    set earlier [concat {*}[lmap c [lrange $channels 0 end-1] {dict keys $c}]]
    foreach pair $pairs {
        lassign $pair a b
        if {![dict exists $tracks $a] || ![dict exists $tracks $b]} continue
        lassign [dict get $tracks $a] ya lo_a hi_a
        lassign [dict get $tracks $b] yb lo_b hi_b
        if {abs($lo_b - ($sum - $hi_a)) > 0.01 || abs($hi_b - ($sum - $lo_a)) > 0.01} {
            error "$a and $b are not mirror images"
        }
        set shift [expr {[lsearch $earlier $a] < 0 ? 2 * $pitch : 0.0}]
        dict set tracks $b [list $yb [expr {$sum - $hi_a + $shift}] [expr {$sum - $lo_a + $shift}]]

        set lower [expr {$ya < $yb ? $a : $b}]
        set y1 [expr {min($ya, $yb)}]
        set y2 [expr {max($ya, $yb) + $pad / 2}]
        foreach s [lrange $stacks $first end] {
            lassign $s sx sy net
            if {$net eq $lower} {rect m3 $sx $y1 [expr {$sx + $pad}] $y2}
        }
    }
    lset channels end $tracks
}

# bounding box of a placed generator cell, in um
proc cell_box {name} {
    box 0um 0um 1um 1um
    set scale [expr {double([lindex [box values] 2])}]
    select cell $name
    set values [lmap v [box values] {expr {$v / $scale}}]
    select clear
    return $values
}

# serpentine poly resistor of an odd number of segments, ends at the lower left and upper
# right, with the heads found from the generator's own outline, so any size will do
proc serpentine {name device segments length a b bulk x y} {
    global pitch pad
    if {$segments % 2 == 0} {error "$name: an even serpentine has both ends on one side"}
    set rw [expr {[string match *0p35 $device] ? 0.35 : 0.69}]
    set x0 [expr {$x + $pad + 0.9}]
    place_gencell $name sky130_fd_pr__$device $x0 $y \
        [list l $length nx $segments snake 1 viagb 100 guard 1]
    lassign [cell_box $name] bx1 by1 bx2 by2

    # terminal heads to metal2
    set xa [expr {$bx1 + 0.83}]
    set ya [expr {$by1 + 1.91}]
    set xb [expr {$bx2 - 0.83 - $rw}]
    set yb [expr {$by2 - 1.91}]
    resistor_heads $rw $xa $ya $xb $yb $x $a

    # guard ring to its bulk stack, then the upper end
    set right_x [expr {$bx2 + 0.235}]
    set yg [expr {$by1 + 0.265}]
    rect m1 [expr {$x0 + 0.025}] [expr {$yg - 0.115}] $right_x [expr {$yg + 0.115}]
    stack $right_x $yg $bulk
    set bx [expr {$right_x + $pitch}]
    rect m2 [expr {$xb + $rw / 2 - 0.16}] [expr {$yb - 0.16}] $bx [expr {$yb + 0.16}]
    stack $bx $yb $b
    return [list [expr {$bx + $pitch - $x + 0.1}] [expr {$by2 - $by1 - 0.53}] 0]
}

# one MIM plate, its top plate (metal4) to a stack on the left and its bottom plate (metal3)
# to a stack on the right, both near the top edge
# The bottom plate keeps 1.2 um from any other metal3 and the top plate 1.34 um, hence the
# wider left bank.
proc mim_plate {name size top bottom x y} {
    global pitch pad
    set xc [expr {$x + 2 * $pad + 1.6}]
    place_gencell $name sky130_fd_pr__cap_mim_m3_1 $xc $y [list w $size l $size ccov 1]
    lassign [cell_box $name] bx1 by1 bx2 by2
    set yc [expr {$by2 - 1.5}]

    # The strap to the top plate crosses the bottom plate's rim on metal4, the only layer
    # that reaches the top plate, and ends on the contact strip down the plate's middle.
    # Magic counts metal4 over the bottom plate as capacitance beside the plate's own, so
    # the contact is that narrow strip (ccov 1) and not the generator's full cover.
    set sx [expr {$x + 0.4}]
    rect m4 $sx [expr {$yc - 0.2}] [expr {$bx1 + 0.5 + $size / 2.0}] [expr {$yc + 0.2}]
    rect via3 $sx [expr {$yc - $pad / 2}] [expr {$sx + $pad}] [expr {$yc + $pad / 2}]
    stack $sx $yc $top

    set rx [expr {$bx2 + 0.5}]
    rect m3 [expr {$bx2 - 0.2}] [expr {$yc - 0.2}] [expr {$rx + $pad}] [expr {$yc + 0.2}]
    stack $rx $yc $bottom
    return [list [expr {$rx + $pitch - $x + 0.1}] [expr {$by2 - $by1}] 0]
}

# Compact cells
# The procedures below paint the kit's own layers (diffusion, poly, contacts) so that a block
# can share diffusion between devices and keep its wires a few microns long. Coordinates are
# the centres of contacts and the edges of everything else.

# contact to diffusion or tap, centred on x from y1 to y2, with local interconnect over it
proc contact {layer x y1 y2} {
    rect $layer [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
    rect li [expr {$x - 0.085}] [expr {$y1 - 0.08}] [expr {$x + 0.085}] [expr {$y2 + 0.08}]
}

# poly contact with its poly and local interconnect pads, each 0.08 um longer along x or y
proc poly_contact {x y {li_along y} {poly_along y}} {
    rect pc [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    lassign [if {$poly_along eq "y"} {list 0.135 0.165} {list 0.165 0.135}] px py
    rect poly [expr {$x - $px}] [expr {$y - $py}] [expr {$x + $px}] [expr {$y + $py}]
    lassign [if {$li_along eq "y"} {list 0.085 0.165} {list 0.165 0.085}] lx ly
    rect li [expr {$x - $lx}] [expr {$y - $ly}] [expr {$x + $lx}] [expr {$y + $ly}]
}

# local interconnect to metal1
proc li_m1 {x y} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect m1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
}

# metal1 to metal2
proc m1_m2 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    foreach layer {m1 m2} {
        rect $layer [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    }
}

# straight wire of width w centred on the line between two points, with square ends
proc wire {layer x1 y1 x2 y2 w} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {min($y1, $y2) - $h}] [expr {max($x1, $x2) + $h}] [expr {max($y1, $y2) + $h}]
}

# paint, label and write a compact cell, its lower left corner moved to the origin
# Each label is a net, a layer and the box of the label. Contacts go last, so that the
# layers painted before them do not cover them, and nfetlvt after poly turns the gates that
# it covers into low-threshold ones.
proc finish_compact {cell ports labels} {
    global shapes out_dir
    set dx [tcl::mathfunc::min {*}[lmap s $shapes {lindex $s 1}]]
    set dy [tcl::mathfunc::min {*}[lmap s $shapes {lindex $s 2}]]
    foreach layer {nwell ndiff pdiff psd nsd poly nfetlvt li m1 m2 ndc pdc pc psc nsc mcon via1} {
        foreach s $shapes {
            lassign $s l x1 y1 x2 y2
            if {$l ne $layer} continue
            box [g [expr {$x1 - $dx}]]um [g [expr {$y1 - $dy}]]um [g [expr {$x2 - $dx}]]um [g [expr {$y2 - $dy}]]um
            paint $layer
        }
    }
    set index 1
    foreach port $ports {
        foreach l $labels {
            lassign $l net layer x1 y1 x2 y2
            if {$net ne $port} continue
            box [g [expr {$x1 - $dx}]]um [g [expr {$y1 - $dy}]]um [g [expr {$x2 - $dx}]]um [g [expr {$y2 - $dy}]]um
            label $net c $layer
            port make $index
            incr index
        }
    }
    select top cell
    puts "$cell size [box width] x [box height]"
    file mkdir $out_dir
    gds write $out_dir/$cell.gds
    quit -noprompt
}
