# Tap guard ring

namespace eval reuprim {}

proc reuprim::ring_defaults {} {
    return {tap p width 0.5 box {0 0 5 5} cell {} clearance 0.5 fet 0 w 0.42 l 0.15}
}

proc reuprim::ring_convert {parameters} {
    return [convert_lengths $parameters {width clearance w l}]
}

proc reuprim::ring_dialog {parameters} {
    magic::add_selectlist tap "Tap type (p in substrate, n in n-well)" {p n} $parameters
    magic::add_entry width "Ring width (um)" $parameters
    magic::add_entry box "Enclosed box x1 y1 x2 y2 (um)" $parameters
    magic::add_entry cell "or enclosed cell" $parameters
    magic::add_entry clearance "Clearance around the cell (um)" $parameters
    magic::add_selectlist fet "Transistor finger inside (0 no, 1 yes)" {0 1} $parameters
    magic::add_entry w "Transistor width (um)" $parameters
    magic::add_entry l "Transistor length (um)" $parameters
}

proc reuprim::ring_has_fet {parameters} {
    return [expr {[dict exists $parameters fet] && [dict get $parameters fet] eq "1"}]
}

proc reuprim::ring_check {parameters} {
    check_keys ring $parameters {tap width}
    check_choice ring $parameters tap {p n}
    check_length ring $parameters width [rule ring_min_width] 0.01
    if {[dict exists $parameters fet]} {
        check_choice ring $parameters fet {0 1}
    }
    set cell [expr {[dict exists $parameters cell] ? [dict get $parameters cell] : ""}]
    if {$cell ne ""} {
        check_length ring $parameters clearance 0.3 0.01
        if {[ring_has_fet $parameters]} {
            error "ring: parameter fet must be 0 when parameter cell names a cell to enclose"
        }
        return $parameters
    }

    # Box
    check_keys ring $parameters {box}
    set box [dict get $parameters box]
    if {[llength $box] != 4} {
        error "ring: parameter box must be four numbers x1 y1 x2 y2, not \"$box\""
    }
    foreach value $box {
        if {![string is double -strict $value] || ![on_grid $value [rule grid]]} {
            error "ring: parameter box holds \"$value\", which is not a number on the [rule grid] um grid"
        }
    }
    lassign $box x1 y1 x2 y2
    if {$x2 - $x1 < 0.5 || $y2 - $y1 < 0.5} {
        error "ring: parameter box \"$box\" must be at least 0.5 um on each side"
    }

    # Transistor finger and its clearance to the ring
    if {[ring_has_fet $parameters]} {
        check_keys ring $parameters {w l}
        check_length ring $parameters w [rule diff_min_width] 0.01
        check_length ring $parameters l [rule gate_min_length] 0.01
        lassign [ring_fet_room [dict get $parameters w] [dict get $parameters l]] need_x need_y
        if {$x2 - $x1 < $need_x - 1e-9 || $y2 - $y1 < $need_y - 1e-9} {
            error "ring: parameter box \"$box\" is too small for the transistor of w = [dict get $parameters w] um\
                and l = [dict get $parameters l] um, which needs [format %g $need_x] x [format %g $need_y] um\
                inside the ring"
        }
    }
    return $parameters
}

# One transistor finger with a met2 pad on each terminal
#
# Source on the left, drain on the right, each joined on met1 to a via below
# the diffusion.  The gate contact and its via sit above the diffusion.
proc reuprim::ring_fet_layout {type width length} {
    set layers [device_layers $type]
    set metrics [finger_metrics $width $length]
    dict with metrics {}
    set source_x [expr {-$sd / 2.0}]
    set drain_x [expr {$length + $sd / 2.0}]
    set gate_x [expr {$length / 2.0}]
    set sd_via_y [expr {-$half_via}]
    set gate_via_y [expr {$contact_y + $half_cont + $half_via}]
    set pad_overhang [expr {$track - [rule via1]}]

    # Finger, source and drain down to their vias and the gate up to its own
    set row [finger_row [dict create type $type w $width l $length fingers {G} regions {S D} tie {} \
        edge 0 sense 1 gate_bottom [dict create G [expr {$gate_via_y - $track / 2.0}]] \
        sd_bottom [dict create S [expr {$sd_via_y - $track / 2.0}] D [expr {$sd_via_y - $track / 2.0}]]]]
    set shapes [dict get $row shapes]

    # Pads, source and drain widened away from each other
    set pads [list \
        [rect m2 [expr {$source_x - $half_via - $pad_overhang}] [expr {$sd_via_y - $track / 2.0}] \
                 [expr {$source_x + $half_via}] [expr {$sd_via_y + $track / 2.0}]] \
        [rect m2 [expr {$drain_x - $half_via}] [expr {$sd_via_y - $track / 2.0}] \
                 [expr {$drain_x + $half_via + $pad_overhang}] [expr {$sd_via_y + $track / 2.0}]] \
        [centred m2 $gate_x $gate_via_y $track $track]]
    lappend shapes {*}$pads
    set labels [lmap net {S D G} pad $pads {linsert $pad 0 $net}]

    set device [list X1 D G S B [dict get $layers model] $width $length]
    return [dict create shapes $shapes labels $labels device $device]
}

# Inner size of a ring that holds the finger with the ring clearance
proc reuprim::ring_fet_room {width length} {
    lassign [bbox [dict get [ring_fet_layout n $width $length] shapes]] x1 y1 x2 y2
    set clearance [expr {2 * [rule ring_clearance]}]
    return [list [snap [expr {$x2 - $x1 + $clearance}]] [snap [expr {$y2 - $y1 + $clearance}]]]
}

# Finger moved to the centre of the box
proc reuprim::ring_fet_placed {tap width length box} {
    set fet [ring_fet_layout [dict get {p n n p} $tap] $width $length]
    lassign [bbox [dict get $fet shapes]] fx1 fy1 fx2 fy2
    lassign $box x1 y1 x2 y2
    set dx [snap [expr {($x1 + $x2 - $fx1 - $fx2) / 2.0}]]
    set dy [snap [expr {($y1 + $y2 - $fy1 - $fy2) / 2.0}]]
    set shapes [lmap shape [dict get $fet shapes] {
        lassign $shape layer sx1 sy1 sx2 sy2
        rect $layer [expr {$sx1 + $dx}] [expr {$sy1 + $dy}] [expr {$sx2 + $dx}] [expr {$sy2 + $dy}]
    }]
    set labels [lmap label [dict get $fet labels] {
        lassign $label text layer lx1 ly1 lx2 ly2
        list $text {*}[rect $layer [expr {$lx1 + $dx}] [expr {$ly1 + $dy}] [expr {$lx2 + $dx}] [expr {$ly2 + $dy}]]
    }]
    dict set fet shapes $shapes
    dict set fet labels $labels
    return $fet
}

proc reuprim::ring_layout {parameters} {
    set tap [dict get $parameters tap]
    set width [dict get $parameters width]
    set box [lmap value [dict get $parameters box] {snap $value}]
    set shapes [ring_shapes $tap $width $box]
    set labels [list [ring_label B $width $box]]
    set ports {B}
    set devices {}

    # Transistor finger with its body on the ring
    if {[ring_has_fet $parameters]} {
        set fet [ring_fet_placed $tap [dict get $parameters w] [dict get $parameters l] $box]
        lappend shapes {*}[dict get $fet shapes]
        set labels [concat [dict get $fet labels] $labels]
        set ports {D G S B}
        set devices [list [dict get $fet device]]
    }
    return [dict create shapes $shapes labels $labels ports $ports devices $devices box [grow $box $width]]
}

# Box of a cell, read while it is the edit cell for a moment
proc reuprim::cell_box {cell} {
    if {[cellname list exists $cell] == 0} {
        error "ring: parameter cell names \"$cell\", which is not loaded"
    }
    set saved [units]
    units microns
    pushstack $cell
    select top cell
    set box [lmap value [box values] {snap $value}]
    popstack
    units {*}$saved
    return $box
}

proc reuprim::ring_draw {parameters} {
    set cell [expr {[dict exists $parameters cell] ? [dict get $parameters cell] : ""}]
    if {$cell ne ""} {
        dict set parameters box [grow [cell_box $cell] [dict get $parameters clearance]]
    }
    return [draw_layout [ring_layout $parameters]]
}
