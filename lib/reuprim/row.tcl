# Finger row

namespace eval reuprim {}

# Fingers of one row, with their stubs and contacts out to their tracks
#
# row holds:
#   type, w, l      device type, finger width and length (um)
#   fingers         the gate net of each finger, left to right
#   regions         the net of each diffusion region, one more than the fingers
#   tie             the net of the dummies' gates (the ring's)
#   edge, sense     the diffusion edge that the fingers stand on, and 1 when the
#                   row stands above it or -1 when it hangs below it
#   gate_bottom     bottom of the m2 track of each gate net
#   sd_bottom       bottom of the m2 track of each region net
#
# A gate track lies on the far side of the row, where the stub reaches its
# far edge; a source and drain track lies on the near side.  Returns the
# shapes and the pad {x y side} of each finger on the tie net, side -1 in the
# left half and 1 in the right.  A tie finger inside the row (a gate
# isolation between two nets) cannot reach the ring sideways past the other
# gates, so its side is up or down, across the far side of the row.
proc reuprim::finger_row {row} {
    set length [dict get $row l]
    set fingers [dict get $row fingers]
    set regions [dict get $row regions]
    set edge [dict get $row edge]
    set sense [dict get $row sense]
    set gate_bottom [dict get $row gate_bottom]
    set sd_bottom [dict get $row sd_bottom]
    set layers [device_layers [dict get $row type]]
    set count [llength $fingers]
    if {[llength $regions] != $count + 1} {
        error "row of $count fingers needs [expr {$count + 1}] regions, not [llength $regions]"
    }

    set metrics [finger_metrics [dict get $row w] $length]
    dict with metrics {}
    set row_right [expr {$count * $pitch}]

    # Map a height above the diffusion edge to the layout
    set to_y [list apply {{edge sense local} {expr {$edge + $sense * $local}}} $edge $sense]

    # Diffusion
    set shapes [list [rect [dict get $layers diff] [expr {-$sd}] [{*}$to_y 0] $row_right [{*}$to_y [dict get $row w]]]]
    set pads {}

    # Fingers, each gate out to its track
    for {set finger 0} {$finger < $count} {incr finger} {
        set gate [lindex $fingers $finger]
        set left [expr {$finger * $pitch}]
        set centre [expr {$left + $length / 2.0}]
        set pad_y [{*}$to_y $contact_y]
        lappend shapes [rect poly $left [{*}$to_y [expr {-[rule poly_endcap]}]] \
            [expr {$left + $length}] [{*}$to_y [expr {$contact_y + $pad_half}]]]
        lappend shapes {*}[poly_contact $centre $pad_y $pad]

        # A gate on the tie net makes a dummy, whatever the caller meant
        if {$gate eq [dict get $row tie]} {
            if {$finger > 0 && $finger < $count - 1} {
                lappend pads [list $centre $pad_y [expr {$sense > 0 ? "up" : "down"}]]
            } else {
                lappend pads [list $centre $pad_y [expr {$finger < $count / 2 ? -1 : 1}]]
            }
            continue
        }
        if {![dict exists $gate_bottom $gate]} {
            error "finger $finger: gate net $gate has no track"
        }
        set bottom [dict get $gate_bottom $gate]
        set far [expr {$sense > 0 ? $bottom + $track : $bottom}]
        lappend shapes [centred mcon $centre $pad_y [rule mcon] [rule mcon]]
        lappend shapes [rect m1 [expr {$centre - $half_via}] \
            [{*}$to_y [expr {$contact_y - $half_cont - [rule m1_mcon_end]}]] [expr {$centre + $half_via}] $far]
        lappend shapes [via1 $centre [expr {$bottom + $track / 2.0}]]
    }

    # Source and drain regions out to their tracks
    for {set region 0} {$region <= $count} {incr region} {
        set net [lindex $regions $region]
        set centre [expr {$region * $pitch - $sd / 2.0}]
        lappend shapes {*}[diff_contact [dict get $layers diffcont] $centre \
            [{*}$to_y [rule diff_cont_surround]] [{*}$to_y [expr {[dict get $row w] - [rule diff_cont_surround]}]]]
        if {![dict exists $sd_bottom $net]} {
            error "region $region: net $net has no track"
        }
        set bottom [dict get $sd_bottom $net]
        set near [expr {$sense > 0 ? $bottom : $bottom + $track}]
        lappend shapes [rect m1 [expr {$centre - $half_via}] $near \
            [expr {$centre + $half_via}] [{*}$to_y [dict get $row w]]]
        lappend shapes [via1 $centre [expr {$bottom + $track / 2.0}]]
    }
    return [dict create shapes $shapes pads $pads]
}

# Tap ring around shapes, with each dummy pad tied to it on li, sideways or
# straight up or down
#
# Returns the shapes with the ties and the ring, the ring's label on net,
# and the ring's outer box.
proc reuprim::row_ring {type ring_width net shapes pads} {
    set half_cont [expr {[rule contact] / 2.0}]
    set inner [grow [bbox $shapes] [rule ring_clearance]]
    set reach [tap_distance $shapes $inner]
    if {$reach >= [rule tap_reach]} {
        error [format "diffusion lies %.2f um from the tap ring, and the latch-up rules allow less than %g um" \
            $reach [rule tap_reach]]
    }
    lassign $inner ring_x1 ring_y1 ring_x2 ring_y2
    foreach entry $pads {
        lassign $entry centre y side
        switch -- $side {
            up {
                lappend shapes [rect li [expr {$centre - $half_cont}] $y \
                    [expr {$centre + $half_cont}] [expr {$ring_y2 + $ring_width / 2.0}]]
            }
            down {
                lappend shapes [rect li [expr {$centre - $half_cont}] [expr {$ring_y1 - $ring_width / 2.0}] \
                    [expr {$centre + $half_cont}] $y]
            }
            default {
                set end [expr {$side < 0 ? $ring_x1 - $ring_width / 2.0 : $ring_x2 + $ring_width / 2.0}]
                lappend shapes [rect li $centre [expr {$y - $half_cont}] $end [expr {$y + $half_cont}]]
            }
        }
    }
    lappend shapes {*}[ring_shapes [dict get {n p p n} $type] $ring_width $inner]
    return [dict create shapes $shapes label [ring_label $net $ring_width $inner] \
        box [grow $inner $ring_width]]
}

# Largest distance from a device diffusion to the edges of the ring's inner box
#
# The point of a rectangle farthest from the nearest box edge has each
# coordinate as near the box's centre as the rectangle allows, so x and y can
# be taken one at a time.
proc reuprim::tap_distance {shapes inner} {
    lassign $inner x1 y1 x2 y2
    set centre_x [expr {($x1 + $x2) / 2.0}]
    set centre_y [expr {($y1 + $y2) / 2.0}]
    set reach 0.0
    foreach shape $shapes {
        lassign $shape layer left bottom right top
        if {$layer ni {ndiff pdiff}} continue
        set x [expr {min(max($centre_x, $left), $right)}]
        set y [expr {min(max($centre_y, $bottom), $top)}]
        set distance [expr {min($x - $x1, $x2 - $x, $y - $y1, $y2 - $y)}]
        set reach [expr {max($reach, $distance)}]
    }
    return $reach
}

# Cut an order of units into rows of equal length, the bottom row first
#
# An order that reads the same from either end, cut in reading order into
# rows of one length and stacked with their left ends aligned, makes a grid
# that is point-symmetric about its centre: the unit in row r, column c is the
# unit in row R-1-r, column C-1-c.  Every kind of unit then has its centroid
# at the centre, in x and in y.  Other orders and unequal cuts are refused,
# with a reason that reads on from "parameter rows = R".
proc reuprim::fold_rows {order rows} {
    set count [llength $order]
    if {$rows > 1 && $order ne [lreverse $order]} {
        error "cannot keep the common centroid: the order \"$order\" does not read the same from either end"
    }
    if {$count % $rows != 0} {
        error "does not divide the $count units of the order \"$order\" into rows of equal length"
    }
    set length [expr {$count / $rows}]
    set result {}
    for {set row 0} {$row < $rows} {incr row} {
        lappend result [lrange $order [expr {$row * $length}] [expr {($row + 1) * $length - 1}]]
    }
    return $result
}

# Gate-area centroid of each letter, in finger pitches and rows
#
# pattern holds the rows, bottom first, each a letter for each finger.
proc reuprim::centroids {pattern} {
    set sums {}
    set y 0
    foreach row $pattern {
        set x 0
        foreach letter $row {
            if {![dict exists $sums $letter]} {
                dict set sums $letter {0 0 0}
            }
            lassign [dict get $sums $letter] sx sy count
            dict set sums $letter [list [expr {$sx + $x}] [expr {$sy + $y}] [incr count]]
            incr x
        }
        incr y
    }
    set result {}
    foreach letter [lsort [dict keys $sums]] {
        lassign [dict get $sums $letter] sx sy count
        lappend result $letter [list [expr {double($sx) / $count}] [expr {double($sy) / $count}]]
    }
    return $result
}

# Rows of fingers with their tracks, labels and ring, from a dictionary:
#   type, w, l      device type, finger width and length (um)
#   fingers         for each row, bottom first, {gate device} for each finger,
#                   left to right; a finger whose gate is the ring's net is a
#                   dummy named device
#   regions         for each row, the net of each diffusion region, one more
#                   than the fingers
#   devices         {device drain gate source} for each finger that is not a dummy
#   sd_tracks       nets of the source and drain tracks below each row, nearest first
#   gate_tracks     nets of the gate tracks above each row, nearest first
#   ports           the labelled nets in port order, the ring's net last
#   ring            width of the guard ring (um)
#
# Every row has tracks of its own, and the rows stack at one pitch with their
# left ends aligned.  With more than one row, an m1 strap beyond the row ends
# joins the tracks of each net, the nets taking the left and the right side in
# turn, nearest first.  Only the bottom row's tracks are labelled.
proc reuprim::row_layout {spec} {
    set type [dict get $spec type]
    set width [dict get $spec w]
    set length [dict get $spec l]
    set sd_tracks [dict get $spec sd_tracks]
    set gate_tracks [dict get $spec gate_tracks]
    set ports [dict get $spec ports]
    set model [dict get [device_layers $type] model]
    set ring_net [lindex $ports end]
    set rows [llength [dict get $spec fingers]]
    set count [llength [lindex [dict get $spec fingers] 0]]
    foreach fingers [dict get $spec fingers] {
        if {[llength $fingers] != $count} {
            error "rows of [llength $fingers] and $count fingers: every row needs the same count"
        }
    }

    set metrics [finger_metrics $width $length]
    dict with metrics {}
    set row_right [expr {$count * $pitch}]

    # Tracks below the row, the nearest at the top, and the row's pitch
    set group_top [expr {([llength $sd_tracks] - 1) * $track_pitch + $track}]
    set edge [expr {$group_top + [rule sd_track_space]}]
    set gate_top [expr {$edge + $contact_y + [rule via_track_space] + ([llength $gate_tracks] - 1) * $track_pitch + $track}]
    set row_pitch [expr {$gate_top + [rule m2_spacing]}]

    set shapes {}
    set pads {}
    set spans {}
    set edges {}
    set device_list {}
    for {set row 0} {$row < $rows} {incr row} {
        set fingers [lindex [dict get $spec fingers] $row]
        set regions [lindex [dict get $spec regions] $row]
        set base [expr {$row * $row_pitch}]
        set sd_bottom {}
        set position [llength $sd_tracks]
        foreach net $sd_tracks {
            incr position -1
            dict set sd_bottom $net [expr {$base + $position * $track_pitch}]
        }
        set gate_bottom {}
        set position 0
        foreach net $gate_tracks {
            dict set gate_bottom $net [expr {$base + $edge + $contact_y + [rule via_track_space] + $position * $track_pitch}]
            incr position
        }
        set drawn [finger_row [dict create type $type w $width l $length \
            fingers [lmap finger $fingers {lindex $finger 0}] regions $regions tie $ring_net \
            edge [expr {$base + $edge}] sense 1 gate_bottom $gate_bottom sd_bottom $sd_bottom]]
        lappend shapes {*}[dict get $drawn shapes]
        lappend pads {*}[dict get $drawn pads]
        lappend edges [expr {$base + $edge}]
        foreach {net bottom} [concat $sd_bottom $gate_bottom] {
            dict lappend spans $net [list $bottom [expr {$bottom + $track}]]
        }

        # The dummies of each row, the other devices after all rows
        for {set finger 0} {$finger < $count} {incr finger} {
            lassign [lindex $fingers $finger] gate name
            if {$gate eq $ring_net} {
                set net [lindex $regions $finger]
                lappend device_list [list $name $net $gate $net $ring_net $model $width $length]
            }
        }
    }
    foreach device [dict get $spec devices] {
        lassign $device name drain gate source
        lappend device_list [list $name $drain $gate $source $ring_net $model $width $length]
    }

    # Tracks, their straps and the bottom row's labels
    set track_left [expr {-$sd - 0.1}]
    set track_right [expr {$row_right + 0.1}]
    set strap_step [expr {[rule strap_space] + [rule via1]}]
    set middle [expr {$row_right / 2.0 - $sd / 2.0}]
    set labels {}
    set straps {}
    set index 0
    dict for {net net_spans} $spans {
        set left $track_left
        set right $track_right
        if {$rows > 1} {
            set slot [expr {$index / 2 + 1}]
            if {$index % 2 == 0} {
                set reach [expr {-$sd - $slot * $strap_step}]
                set left [expr {$reach - 0.05}]
            } else {
                set reach [expr {$row_right + $slot * $strap_step - [rule via1]}]
                set right [expr {$reach + [rule via1] + 0.05}]
            }
            lappend straps {*}[strap $reach $net_spans]
        }
        foreach span $net_spans {
            lassign $span bottom top
            lappend shapes [rect m2 $left $bottom $right $top]
        }
        if {$net in $ports} {
            lassign [lindex $net_spans 0] bottom top
            lappend labels [list $net m2 [snap [expr {$middle - 0.1}]] [snap $bottom] \
                [snap [expr {$middle + 0.1}]] [snap $top]]
        }
        incr index
    }
    lappend shapes {*}$straps

    set ring [row_ring $type [dict get $spec ring] $ring_net $shapes $pads]
    lappend labels [dict get $ring label]
    return [dict create shapes [dict get $ring shapes] labels $labels ports $ports devices $device_list \
        box [dict get $ring box] pitch $pitch edges $edges]
}
