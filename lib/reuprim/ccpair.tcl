# Common-centroid differential pair

namespace eval reuprim {}

proc reuprim::ccpair_defaults {} {
    return {type n w 3 l 1 nf 4 rows 2 ring 0.5}
}

proc reuprim::ccpair_convert {parameters} {
    return [convert_lengths $parameters {w l ring}]
}

proc reuprim::ccpair_dialog {parameters} {
    magic::add_selectlist type "Device (n nfet_01v8, p pfet_01v8)" {n p} $parameters
    magic::add_entry w "Width per finger (um)" $parameters
    magic::add_entry l "Length (um)" $parameters
    magic::add_entry nf "Fingers per side (even)" $parameters
    magic::add_selectlist rows "Rows (1 ABBA, 2 common centroid)" {1 2} $parameters
    magic::add_entry ring "Guard ring width (um)" $parameters
}

proc reuprim::ccpair_check {parameters} {
    check_keys ccpair $parameters {type w l nf rows ring}
    check_choice ccpair $parameters type {n p}
    check_length ccpair $parameters w [rule diff_min_width] 0.01
    check_length ccpair $parameters l [rule gate_min_length] 0.01
    check_choice ccpair $parameters rows {1 2}
    set fingers [dict get $parameters nf]
    if {![string is integer -strict $fingers] || $fingers < 2 || $fingers % 2 != 0} {
        error "ccpair: parameter nf must be an even number of fingers per side of at least 2, not \"$fingers\""
    }
    check_length ccpair $parameters ring [rule ring_min_width] 0.01
    return $parameters
}

proc reuprim::ccpair_draw {parameters} {
    return [draw_layout [ccpair_layout $parameters]]
}
