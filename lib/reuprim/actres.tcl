# Matched two-PMOS active resistor

namespace eval reuprim {}

proc reuprim::actres_defaults {} {
    return {w 1 l 8 nf 1 rows 1 ring 0.5}
}

proc reuprim::actres_convert {parameters} {
    return [convert_lengths $parameters {w l ring}]
}

proc reuprim::actres_dialog {parameters} {
    magic::add_entry w "Width per finger (um)" $parameters
    magic::add_entry l "Length (um)" $parameters
    magic::add_entry nf "Fingers of each PMOS" $parameters
    magic::add_entry rows "Rows that the fingers fold into" $parameters
    magic::add_entry ring "Guard ring width (um)" $parameters
}

proc reuprim::actres_check {parameters} {
    check_keys actres $parameters {w l nf ring}
    check_length actres $parameters w [rule diff_min_width] 0.01
    check_length actres $parameters l [rule gate_min_length] 0.01
    set fingers [dict get $parameters nf]
    if {![string is integer -strict $fingers] || $fingers < 1 || $fingers > 16} {
        error "actres: parameter nf must be a number of fingers from 1 to 16, not \"$fingers\""
    }
    if {[dict exists $parameters rows]} {
        check_rows actres $parameters [actres_order $fingers]
    }
    check_length actres $parameters ring [rule ring_min_width] 0.01
    if {[dict exists $parameters rows]} {
        check_tap_reach actres $parameters
    }
    return $parameters
}

# Gate of each finger along the row: G1 G2 G2 G1, repeated over 2 nf
# fingers.  For an even nf the order reads the same from either end and both
# PMOS share their centroid; for an odd nf they are one pitch apart.
proc reuprim::actres_order {fingers} {
    set order {}
    for {set finger 0} {$finger < 2 * $fingers} {incr finger} {
        lappend order [expr {($finger % 4 == 0 || $finger % 4 == 3) ? "G1" : "G2"}]
    }
    return $order
}

# Gate of each finger, row by row, bottom first (fold_rows)
proc reuprim::actres_grid {parameters} {
    set rows [expr {[dict exists $parameters rows] ? [dict get $parameters rows] : 1}]
    return [fold_rows [actres_order [dict get $parameters nf]] $rows]
}

# Both PMOS share both terminals: every region is A or B in turn.  A row of
# an odd count of fingers ends on the other terminal than it starts, so such
# rows start on A and B in turn, which keeps the terminals point-symmetric too.
proc reuprim::actres_layout {parameters} {
    set grid [actres_grid $parameters]
    set fingers {}
    set regions {}
    set devices {}
    set serial {G1 0 G2 0}
    set dummy 0
    set row 0
    foreach gates $grid {
        set start [expr {[llength $gates] % 2 == 1 && $row % 2 == 1 ? "B" : "A"}]
        set row_fingers [list [list W XDUM[incr dummy]]]
        set row_regions [list $start $start]
        foreach gate $gates {
            dict incr serial $gate
            set left [lindex $row_regions end]
            set right [expr {$left eq "A" ? "B" : "A"}]
            lappend row_fingers [list $gate {}]
            lappend row_regions $right
            lappend devices [list X[string index $gate 1][dict get $serial $gate] $left $gate $right]
        }
        lappend row_fingers [list W XDUM[incr dummy]]
        lappend row_regions [lindex $row_regions end]
        lappend fingers $row_fingers
        lappend regions $row_regions
        incr row
    }
    set layout [row_layout [dict create type p w [dict get $parameters w] l [dict get $parameters l] \
        fingers $fingers regions $regions devices $devices \
        sd_tracks {A B} gate_tracks {G1 G2} ports {A B G1 G2 W} ring [dict get $parameters ring]]]
    dict set layout pattern $grid
    return $layout
}

proc reuprim::actres_draw {parameters} {
    return [draw_layout [actres_layout $parameters]]
}
