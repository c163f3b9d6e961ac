# Parameter checks shared by the generators

namespace eval reuprim {}

proc reuprim::check_keys {generator parameters required} {
    foreach key $required {
        if {![dict exists $parameters $key]} {
            error "$generator: missing parameter $key"
        }
    }
}

proc reuprim::check_choice {generator parameters key choices} {
    set value [dict get $parameters $key]
    if {[lsearch -exact $choices $value] < 0} {
        error "$generator: parameter $key must be one of [join $choices {, }], not \"$value\""
    }
}

proc reuprim::check_length {generator parameters key minimum step} {
    set value [dict get $parameters $key]
    if {![string is double -strict $value]} {
        error "$generator: parameter $key must be a length in um, not \"$value\""
    }
    if {$value < $minimum - 1e-9} {
        error "$generator: parameter $key = $value um is below the minimum of $minimum um"
    }
    if {![on_grid $value $step]} {
        error "$generator: parameter $key = $value um is not a multiple of $step um"
    }
}

# A list of exactly two positive integers up to a maximum, such as a ratio
proc reuprim::check_pair {generator parameters key maximum {what ""}} {
    set value [dict get $parameters $key]
    if {[llength $value] != 2} {
        error "$generator: parameter $key must be two positive integers$what, not \"$value\""
    }
    foreach count $value {
        if {![string is integer -strict $count] || $count < 1 || $count > $maximum} {
            error "$generator: parameter $key must be two positive integers up to $maximum, not \"$value\""
        }
    }
}

# Lengths from a SPICE line (3u, 500n) to um
proc reuprim::convert_lengths {parameters keys} {
    foreach key $keys {
        if {![dict exists $parameters $key]} continue
        set value [string tolower [dict get $parameters $key]]
        if {[regexp {^([-+0-9.e]+)(u|n|m)?$} $value all number unit]} {
            set scale [dict get {u 1 n 0.001 m 1000 {} 1} $unit]
            dict set parameters $key [format %g [expr {$number * $scale}]]
        }
    }
    return $parameters
}

# A number of rows that folds a generator's order of units and keeps the
# centroids (fold_rows)
proc reuprim::check_rows {generator parameters order} {
    set rows [dict get $parameters rows]
    if {![string is integer -strict $rows] || $rows < 1} {
        error "$generator: parameter rows must be a whole number of rows of at least 1, not \"$rows\""
    }
    if {[catch {fold_rows $order $rows} message]} {
        error "$generator: parameter rows = $rows $message"
    }
}

# A fold must leave every diffusion within the latch-up reach of the ring
proc reuprim::check_tap_reach {generator parameters} {
    if {[dict get $parameters rows] == 1} {
        return
    }
    if {[catch {${generator}_layout $parameters} message]} {
        error "$generator: parameter rows = [dict get $parameters rows]: $message"
    }
}
