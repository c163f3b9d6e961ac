# Tap guard ring

namespace eval reuprim {}

proc reuprim::ring_defaults {} {
    return {tap p width 0.5 box {0 0 5 5} cell {} clearance 0.5}
}

proc reuprim::ring_convert {parameters} {
    return [convert_lengths $parameters {width clearance}]
}

proc reuprim::ring_dialog {parameters} {
    magic::add_selectlist tap "Tap type (p in substrate, n in n-well)" {p n} $parameters
    magic::add_entry width "Ring width (um)" $parameters
    magic::add_entry box "Enclosed box x1 y1 x2 y2 (um)" $parameters
    magic::add_entry cell "or enclosed cell" $parameters
    magic::add_entry clearance "Clearance around the cell (um)" $parameters
}

proc reuprim::ring_check {parameters} {
    check_keys ring $parameters {tap width}
    check_choice ring $parameters tap {p n}
    check_length ring $parameters width [rule ring_min_width] 0.01
    set cell [expr {[dict exists $parameters cell] ? [dict get $parameters cell] : ""}]
    if {$cell eq ""} {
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
    } else {
        check_length ring $parameters clearance 0.3 0.01
    }
    return $parameters
}

proc reuprim::ring_layout {parameters} {
    set width [dict get $parameters width]
    set box [lmap value [dict get $parameters box] {snap $value}]
    set shapes [ring_shapes [dict get $parameters tap] $width $box]
    return [dict create shapes $shapes labels [list [ring_label B $width $box]] \
        ports {B} devices {} box [grow $box $width]]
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
