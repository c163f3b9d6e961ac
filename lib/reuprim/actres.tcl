# Matched two-PMOS active resistor

namespace eval reuprim {}

proc reuprim::actres_defaults {} {
    return {w 1 l 8 nf 1 ring 0.5}
}

proc reuprim::actres_convert {parameters} {
    return [convert_lengths $parameters {w l ring}]
}

proc reuprim::actres_dialog {parameters} {
    magic::add_entry w "Width per finger (um)" $parameters
    magic::add_entry l "Length (um)" $parameters
    magic::add_entry nf "Fingers of each PMOS" $parameters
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
    check_length actres $parameters ring [rule ring_min_width] 0.01
    return $parameters
}

# Both PMOS share both terminals: every region is A or B in turn, and the
# gates follow G1 G2 G2 G1 so that the two share their centroid.
proc reuprim::actres_layout {parameters} {
    set count [expr {2 * [dict get $parameters nf]}]
    set fingers [list {W XDUM1}]
    set regions {A A}
    set devices {}
    set serial {1 0 2 0}
    for {set finger 0} {$finger < $count} {incr finger} {
        set side [expr {($finger % 4 == 0 || $finger % 4 == 3) ? 1 : 2}]
        dict incr serial $side
        set left [lindex $regions end]
        set right [expr {$left eq "A" ? "B" : "A"}]
        lappend fingers [list G$side {}]
        lappend regions $right
        lappend devices [list X$side[dict get $serial $side] $left G$side $right]
    }
    lappend fingers {W XDUM2}
    lappend regions [lindex $regions end]
    return [row_layout [dict create type p w [dict get $parameters w] l [dict get $parameters l] \
        fingers $fingers regions $regions devices $devices \
        sd_tracks {A B} gate_tracks {G1 G2} ports {A B G1 G2 W} ring [dict get $parameters ring]]]
}

proc reuprim::actres_draw {parameters} {
    return [draw_layout [actres_layout $parameters]]
}
