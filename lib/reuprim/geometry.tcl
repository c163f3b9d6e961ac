# Geometry arithmetic
#
# Nothing in this file calls Magic, so the placement and the shapes can be
# tested in a plain tclsh.  A shape is {layer x1 y1 x2 y2} in um, a label is
# {text layer x1 y1 x2 y2}.

namespace eval reuprim {}

proc reuprim::snap {value} {
    set grid [rule grid]
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}

proc reuprim::on_grid {value step} {
    set units [expr {$value / $step}]
    return [expr {abs($units - round($units)) < 1e-6}]
}

proc reuprim::rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    return [list $layer [snap $x1] [snap $y1] [snap $x2] [snap $y2]]
}

proc reuprim::bbox {shapes} {
    set first 1
    foreach shape $shapes {
        lassign $shape layer x1 y1 x2 y2
        if {$first} {
            lassign [list $x1 $y1 $x2 $y2] left bottom right top
            set first 0
            continue
        }
        set left [expr {min($left, $x1)}]
        set bottom [expr {min($bottom, $y1)}]
        set right [expr {max($right, $x2)}]
        set top [expr {max($top, $y2)}]
    }
    if {$first} {
        error "bbox of no shapes"
    }
    return [list $left $bottom $right $top]
}

proc reuprim::grow {box amount} {
    lassign $box x1 y1 x2 y2
    return [list [snap [expr {$x1 - $amount}]] [snap [expr {$y1 - $amount}]] \
                 [snap [expr {$x2 + $amount}]] [snap [expr {$y2 + $amount}]]]
}

# Four rectangles of the frame between box grown by inner and by outer
proc reuprim::frame {layer box inner outer} {
    lassign [grow $box $inner] ix1 iy1 ix2 iy2
    lassign [grow $box $outer] ox1 oy1 ox2 oy2
    return [list \
        [rect $layer $ox1 $oy1 $ix1 $oy2] \
        [rect $layer $ix2 $oy1 $ox2 $oy2] \
        [rect $layer $ix1 $oy1 $ix2 $iy1] \
        [rect $layer $ix1 $iy2 $ix2 $oy2]]
}

# Device layers
proc reuprim::device_layers {type} {
    switch -- $type {
        n {
            return {diff ndiff diffcont ndc tap psd tapcont psc well {} \
                    model sky130_fd_pr__nfet_01v8}
        }
        p {
            return {diff pdiff diffcont pdc tap nsd tapcont nsc well nwell \
                    model sky130_fd_pr__pfet_01v8}
        }
    }
    error "unknown device type \"$type\""
}

# Tap ring shapes around box, whose edges are the ring's inner edges
proc reuprim::ring_shapes {tap width box {fill_well 1}} {
    set surround [expr {($width - [rule contact]) / 2.0}]
    switch -- $tap {
        p {set diff psd; set cont psc}
        n {set diff nsd; set cont nsc}
        default {error "unknown tap type \"$tap\""}
    }
    set shapes {}
    if {$tap eq "n" && $fill_well} {
        lassign [grow $box [expr {$width + [rule well_surround]}]] x1 y1 x2 y2
        lappend shapes [rect nwell $x1 $y1 $x2 $y2]
    }
    lappend shapes {*}[frame $diff $box 0 $width]
    lappend shapes {*}[frame $cont $box $surround [expr {$width - $surround}]]
    lappend shapes {*}[frame li $box 0 $width]
    lappend shapes {*}[frame mcon $box $surround [expr {$width - $surround}]]
    lappend shapes {*}[frame m1 $box 0 $width]
    return $shapes
}

# Label box on the middle of the ring's left side
proc reuprim::ring_label {name width box} {
    lassign $box x1 y1 x2 y2
    set middle [expr {($y1 + $y2) / 2.0}]
    return [list $name m1 [snap [expr {$x1 - $width}]] [snap [expr {$middle - 0.1}]] \
                 [snap $x1] [snap [expr {$middle + 0.1}]]]
}

# Finger pattern of a common-centroid pair
#
# A pair cell is one finger of each side around a shared source (D1 A S B D2).
# Pair cells are mirrored one after the other along a row, so neighbouring
# cells share a drain and the row reads A B B A A B B A.  In two rows the
# second row is the first with the sides exchanged.
proc reuprim::ccpair_pattern {fingers rows} {
    set per_row [expr {$fingers * 2 / $rows}]
    set row {}
    for {set cell 0} {[llength $row] < $per_row} {incr cell} {
        if {$cell % 2 == 0} {
            lappend row A B
        } else {
            lappend row B A
        }
    }
    set pattern [list $row]
    if {$rows == 2} {
        lappend pattern [string map {A B B A} $row]
    }
    return $pattern
}

# Nets of the diffusion regions of one row, ends included
proc reuprim::row_nets {letters} {
    set drain {A D1 B D2}
    set count [llength $letters]
    set nets [list [dict get $drain [lindex $letters 0]]]
    for {set region 1} {$region < $count} {incr region} {
        set left [lindex $letters [expr {$region - 1}]]
        set right [lindex $letters $region]
        if {$region % 2 == 1} {
            lappend nets S
        } else {
            if {$left ne $right} {
                error "fingers $region and [expr {$region + 1}] of \"$letters\" would share a drain across sides"
            }
            lappend nets [dict get $drain $left]
        }
    }
    lappend nets [dict get $drain [lindex $letters end]]
    return $nets
}

# Gate-area centroid of each side, in finger pitches and rows
proc reuprim::centroids {pattern} {
    set sums {A {0 0 0} B {0 0 0}}
    set y 0
    foreach row $pattern {
        set x 0
        foreach letter $row {
            lassign [dict get $sums $letter] sx sy count
            dict set sums $letter [list [expr {$sx + $x}] [expr {$sy + $y}] [incr count]]
            incr x
        }
        incr y
    }
    set result {}
    foreach letter {A B} {
        lassign [dict get $sums $letter] sx sy count
        lappend result $letter [list [expr {double($sx) / $count}] [expr {double($sy) / $count}]]
    }
    return $result
}

# Width of a source or drain region between two gates
proc reuprim::ccpair_sd_width {length} {
    set pad [expr {max($length, [rule contact] + 2 * [rule poly_cont_surround])}]
    set width [expr {[rule contact] + 2 * [rule gate_to_cont]}]
    set width [expr {max($width, $pad + [rule poly_spacing] - $length)}]
    set width [expr {max($width, [rule via1] + [rule m1_spacing] - $length)}]
    return [format %.2f [expr {ceil($width / 0.01 - 1e-6) * 0.01}]]
}

# Rectangle centred on a point
proc reuprim::centred {layer x y width height} {
    return [rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
                        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]]
}

# Poly pad with its contact and local interconnect
proc reuprim::poly_contact {x y pad_width} {
    set cont [rule contact]
    return [list \
        [centred poly $x $y $pad_width [expr {$cont + 2 * [rule poly_cont_end]}]] \
        [centred pc $x $y $cont $cont] \
        [centred li $x $y $cont [expr {$cont + 2 * [rule li_pad_end]}]]]
}

# Diffusion contact column from y1 to y2 with local interconnect and mcon
proc reuprim::diff_contact {layer x y1 y2} {
    set cont [rule contact]
    set low [expr {min($y1, $y2)}]
    set high [expr {max($y1, $y2)}]
    set half [expr {$cont / 2.0}]
    return [list \
        [rect $layer [expr {$x - $half}] $low [expr {$x + $half}] $high] \
        [rect li [expr {$x - $half}] [expr {$low - [rule li_cont_end]}] \
                 [expr {$x + $half}] [expr {$high + [rule li_cont_end]}]] \
        [rect mcon [expr {$x - $half}] $low [expr {$x + $half}] $high]]
}

# Via from m1 to m2, centred
proc reuprim::via1 {x y} {
    return [centred via1 $x $y [rule via1] [rule via1]]
}

# Pitch, pads and tracks of a finger row, as variables for dict with
proc reuprim::finger_metrics {width length} {
    set sd [ccpair_sd_width $length]
    set track [rule m2_track]
    return [dict create \
        sd $sd \
        pitch [expr {$length + $sd}] \
        half_cont [expr {[rule contact] / 2.0}] \
        half_via [expr {[rule via1] / 2.0}] \
        pad [expr {max($length, [rule contact] + 2 * [rule poly_cont_surround])}] \
        pad_half [expr {[rule contact] / 2.0 + [rule poly_cont_end]}] \
        track $track \
        track_pitch [expr {$track + [rule m2_spacing]}] \
        contact_y [expr {$width + [rule gate_to_polycont]}]]
}

# Vertical m1 strap with a via onto each m2 track span {bottom top}
proc reuprim::strap {x1 spans} {
    set x2 [expr {$x1 + [rule via1]}]
    set shapes {}
    set bottoms {}
    set tops {}
    foreach span $spans {
        lassign $span bottom top
        lappend bottoms $bottom
        lappend tops $top
        lappend shapes [via1 [expr {$x1 + [rule via1] / 2.0}] [expr {($bottom + $top) / 2.0}]]
    }
    lappend shapes [rect m1 $x1 [tcl::mathfunc::min {*}$bottoms] $x2 [tcl::mathfunc::max {*}$tops]]
    return $shapes
}

# Shapes, labels, ports and devices of a common-centroid pair
#
# Each row has its gate tracks on the far side and its source and drain
# tracks on the near side.  Two rows face each other across one group of
# source and drain tracks.  A column of the lower row and the same column of
# the upper row belong to opposite drains, so each row has drain tracks of
# its own next to it, and straps at the row ends join them.
proc reuprim::ccpair_layout {parameters} {
    set type [dict get $parameters type]
    set width [dict get $parameters w]
    set length [dict get $parameters l]
    set fingers [dict get $parameters nf]
    set rows [dict get $parameters rows]
    set ring_width [dict get $parameters ring]
    set layers [device_layers $type]
    set diff [dict get $layers diff]
    set diffcont [dict get $layers diffcont]
    set model [dict get $layers model]

    set metrics [finger_metrics $width $length]
    dict with metrics {}

    set pattern [ccpair_pattern $fingers $rows]
    set count [expr {[llength [lindex $pattern 0]] + 2}]
    set row_right [expr {$count * $pitch}]

    # Source and drain tracks of each row, by index from the bottom
    if {$rows == 2} {
        set row_tracks {{D1 0 D2 1 S 2} {S 2 D1 3 D2 4}}
        set track_nets {D1 D2 S D1 D2}
        set group_top [expr {4 * $track_pitch + $track}]
        set rowplan [list [list -1 [expr {-[rule sd_track_space]}]] \
                          [list 1 [expr {$group_top + [rule sd_track_space]}]]]
    } else {
        set row_tracks {{D1 0 S 1 D2 2}}
        set track_nets {D1 S D2}
        set group_top [expr {2 * $track_pitch + $track}]
        set rowplan [list [list 1 [expr {$group_top + [rule sd_track_space]}]]]
    }

    set shapes {}
    set labels {}
    set devices {}
    set dummy_pads {}
    set gate_spans {G1 {} G2 {}}
    set serial {A 0 B 0 DUM 0}

    foreach letters $pattern plan $rowplan tracks $row_tracks {
        lassign $plan sense edge
        set nets [row_nets $letters]

        # Map a height above the diffusion edge to the layout
        set to_y [list apply {{edge sense local} {expr {$edge + $sense * $local}}} $edge $sense]

        # Diffusion
        lappend shapes [rect $diff [expr {-$sd}] [{*}$to_y 0] $row_right [{*}$to_y $width]]

        # Gate fingers, dummies at both ends
        for {set finger 0} {$finger < $count} {incr finger} {
            set left [expr {$finger * $pitch}]
            set centre [expr {$left + $length / 2.0}]
            lappend shapes [rect poly $left [{*}$to_y [expr {-[rule poly_endcap]}]] \
                [expr {$left + $length}] [{*}$to_y [expr {$contact_y + $pad_half}]]]
            lappend shapes {*}[poly_contact $centre [{*}$to_y $contact_y] $pad]
            if {$finger == 0 || $finger == $count - 1} {
                set drain [lindex $nets [expr {$finger == 0 ? 0 : "end"}]]
                dict incr serial DUM
                lappend devices [list XDUM[dict get $serial DUM] $drain B $drain B $model $width $length]
                lappend dummy_pads [list $centre [{*}$to_y $contact_y] [expr {$finger == 0 ? -1 : 1}]]
                continue
            }

            # Gate stub out to its own track
            set letter [lindex $letters [expr {$finger - 1}]]
            set gate [dict get {A G1 B G2} $letter]
            set drain [dict get {A D1 B D2} $letter]
            dict incr serial $letter
            lappend devices [list X$letter[dict get $serial $letter] $drain $gate S B $model $width $length]
            set track_bottom [expr {$contact_y + [rule via_track_space] + [dict get {G1 0 G2 1} $gate] * $track_pitch}]
            lappend shapes [centred mcon $centre [{*}$to_y $contact_y] [rule mcon] [rule mcon]]
            lappend shapes [rect m1 [expr {$centre - $half_via}] \
                [{*}$to_y [expr {$contact_y - $half_cont - [rule m1_mcon_end]}]] \
                [expr {$centre + $half_via}] [{*}$to_y [expr {$track_bottom + $track}]]]
            lappend shapes [via1 $centre [{*}$to_y [expr {$track_bottom + $track / 2.0}]]]
            set span [lsort -real [list [{*}$to_y $track_bottom] [{*}$to_y [expr {$track_bottom + $track}]]]]
            if {[lsearch -exact [dict get $gate_spans $gate] $span] < 0} {
                dict lappend gate_spans $gate $span
            }
        }

        # Source and drain regions out to their tracks
        for {set region 0} {$region <= $count} {incr region} {
            set centre [expr {$region * $pitch - $sd / 2.0}]
            if {$region == 0} {
                set net [lindex $nets 0]
            } elseif {$region == $count} {
                set net [lindex $nets end]
            } else {
                set net [lindex $nets [expr {$region - 1}]]
            }
            lappend shapes {*}[diff_contact $diffcont $centre [{*}$to_y [rule diff_cont_surround]] \
                [{*}$to_y [expr {$width - [rule diff_cont_surround]}]]]
            set track_bottom [expr {[dict get $tracks $net] * $track_pitch}]
            set track_end [expr {$sense > 0 ? $track_bottom : $track_bottom + $track}]
            lappend shapes [rect m1 [expr {$centre - $half_via}] $track_end \
                [expr {$centre + $half_via}] [{*}$to_y $width]]
            lappend shapes [via1 $centre [expr {$track_bottom + $track / 2.0}]]
        }
    }

    # Straps: drains inside, gates outside, side 1 on the left
    set track_left [expr {-$sd - 0.1}]
    set track_right [expr {$row_right + 0.1}]
    set strap_step [expr {[rule strap_space] + [rule via1]}]
    set reach {D1 {} D2 {} G1 {} G2 {}}
    if {$rows == 2} {
        dict set reach D1 [expr {-$sd - $strap_step}]
        dict set reach G1 [expr {-$sd - 2 * $strap_step}]
        dict set reach D2 [expr {$row_right + $strap_step - [rule via1]}]
        dict set reach G2 [expr {$row_right + 2 * $strap_step - [rule via1]}]
    }

    # Source and drain tracks
    set middle [expr {$row_right / 2.0 - $sd / 2.0}]
    set drain_spans {D1 {} D2 {}}
    foreach net $track_nets {
        set bottom [expr {[lsearch -exact $track_nets $net] * $track_pitch}]
        set index [lsearch -all -exact $track_nets $net]
        foreach position $index {
            set bottom [expr {$position * $track_pitch}]
            set span [list $bottom [expr {$bottom + $track}]]
            if {$net ne "S" && [lsearch -exact [dict get $drain_spans $net] $span] < 0} {
                dict lappend drain_spans $net $span
            }
        }
    }
    set labelled {}
    foreach net {D1 S D2} {
        set spans [expr {$net eq "S" ? [list [list [expr {[lsearch -exact $track_nets S] * $track_pitch}] \
            [expr {[lsearch -exact $track_nets S] * $track_pitch + $track}]]] : [dict get $drain_spans $net]}]
        foreach span $spans {
            lassign $span y1 y2
            set left $track_left
            set right $track_right
            if {$net eq "D1" && $rows == 2} {set left [expr {[dict get $reach D1] - 0.05}]}
            if {$net eq "D2" && $rows == 2} {set right [expr {[dict get $reach D2] + [rule via1] + 0.05}]}
            lappend shapes [rect m2 $left $y1 $right $y2]
        }
        lassign [lindex $spans 0] y1 y2
        lappend labels [list $net m2 [snap [expr {$middle - 0.1}]] [snap $y1] [snap [expr {$middle + 0.1}]] [snap $y2]]
        if {$rows == 2 && $net ne "S"} {
            lappend shapes {*}[strap [dict get $reach $net] $spans]
        }
    }

    # Gate tracks
    foreach gate {G1 G2} {
        set spans [dict get $gate_spans $gate]
        foreach span $spans {
            lassign $span y1 y2
            set left $track_left
            set right $track_right
            if {$gate eq "G1" && $rows == 2} {set left [expr {[dict get $reach G1] - 0.05}]}
            if {$gate eq "G2" && $rows == 2} {set right [expr {[dict get $reach G2] + [rule via1] + 0.05}]}
            lappend shapes [rect m2 $left $y1 $right $y2]
        }
        lassign [lindex $spans 0] y1 y2
        lappend labels [list $gate m2 [snap [expr {$middle - 0.1}]] [snap $y1] [snap [expr {$middle + 0.1}]] [snap $y2]]
        if {$rows == 2} {
            lappend shapes {*}[strap [dict get $reach $gate] $spans]
        }
    }

    # Ring, and the dummy gates tied to it
    set inner [grow [bbox $shapes] [rule ring_clearance]]
    lassign $inner ring_x1 ring_y1 ring_x2 ring_y2
    foreach entry $dummy_pads {
        lassign $entry centre y side
        set end [expr {$side < 0 ? $ring_x1 - $ring_width / 2.0 : $ring_x2 + $ring_width / 2.0}]
        lappend shapes [rect li $centre [expr {$y - $half_cont}] $end [expr {$y + $half_cont}]]
    }
    lappend shapes {*}[ring_shapes [dict get {n p p n} $type] $ring_width $inner]
    lappend labels [ring_label B $ring_width $inner]

    return [dict create shapes $shapes labels $labels ports {D1 D2 G1 G2 S B} \
        devices $devices box [grow $inner $ring_width] pitch $pitch pattern $pattern]
}
