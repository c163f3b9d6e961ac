# reuprim package

namespace eval reuprim {
    variable home [file dirname [file normalize [info script]]]
}

foreach part {rules geometry checks netlist paint instance row ring ccpair mirror actres tgate mimarray} {
    source [file join $reuprim::home $part.tcl]
}

package provide reuprim 0.1
