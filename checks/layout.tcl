# Layout check of rings and dummies

namespace eval layoutcheck {

    # What each primitive must have, by cell name.  ring lists the tap types
    # of the closed rings: a p-tap ring must enclose every nfet and an n-tap
    # ring every pfet.  dummies lists the nets that the gate of the dummy at
    # each row end may be on.  units asks for a ring of dummy MiM units, each
    # with its top plate on its bottom plate.  device names the gate layer
    # that a ring built around a transistor must hold.
    variable requirements {
        ccpair_n_* {ring p dummies B}
        ccpair_p_* {ring n dummies B}
        mirror_n_* {ring p dummies B}
        mirror_p_* {ring n dummies B}
        actres_*   {ring n dummies W}
        tgate_*    {ring {p n} dummies {VSS VDD BN}}
        mimarray_* {units 1}
        ring_p_*_fet_* {ring p device nmos}
        ring_n_*_fet_* {ring n device pmos}
        ring_p_*   {ring p}
        ring_n_*   {ring n}
    }

    variable tap_layers {p {psubdiff psubdiffcont} n {nsubdiff nsubdiffcont}}
    variable enclosed_layers {p nmos n pmos}
}

proc layoutcheck::requirement {cell} {
    variable requirements
    foreach {pattern entry} $requirements {
        if {[string match $pattern $cell]} {
            return $entry
        }
    }
    error "no requirement entry for this primitive"
}

# Rectangles of a .mag file, by layer
proc layoutcheck::read_mag {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {[lindex [split $text \n] 0] ne "magic"} {
        error "$path is not a Magic layout"
    }
    set layers {}
    set layer ""
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>$} $line all name]} {
            set layer $name
        } elseif {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line all x1 y1 x2 y2]} {
            if {$layer eq ""} {
                error "$path has a rectangle outside any layer"
            }
            dict lappend layers $layer [list $x1 $y1 $x2 $y2]
        }
    }
    return $layers
}

proc layoutcheck::rects {layers names} {
    set result {}
    foreach name $names {
        if {[dict exists $layers $name]} {
            lappend result {*}[dict get $layers $name]
        }
    }
    return $result
}

# Ring closure on a grid compressed to the edges of the rectangles
#
# Returns "open" when no region is fenced in by the tap, "outside" when a
# device can be reached from beyond the cell without crossing the tap, and
# "closed" otherwise.  Diagonal steps are allowed, so tap pieces that only
# touch at a corner do not close the ring.
proc layoutcheck::enclosure {taps devices} {
    if {[llength $taps] == 0} {
        return open
    }
    set xs {}
    set ys {}
    foreach rect [concat $taps $devices] {
        lassign $rect x1 y1 x2 y2
        lappend xs $x1 $x2
        lappend ys $y1 $y2
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]
    set xs [concat [expr {[lindex $xs 0] - 1}] $xs [expr {[lindex $xs end] + 1}]]
    set ys [concat [expr {[lindex $ys 0] - 1}] $ys [expr {[lindex $ys end] + 1}]]
    set columns [expr {[llength $xs] - 1}]
    set rows [expr {[llength $ys] - 1}]

    # Mark the grid cells that lie in the tap or in a device
    set tap {}
    set device {}
    for {set i 0} {$i < $columns} {incr i} {
        set x [expr {([lindex $xs $i] + [lindex $xs [expr {$i + 1}]]) / 2.0}]
        for {set j 0} {$j < $rows} {incr j} {
            set y [expr {([lindex $ys $j] + [lindex $ys [expr {$j + 1}]]) / 2.0}]
            foreach rect $taps {
                lassign $rect x1 y1 x2 y2
                if {$x > $x1 && $x < $x2 && $y > $y1 && $y < $y2} {
                    dict set tap $i,$j 1
                    break
                }
            }
            foreach rect $devices {
                lassign $rect x1 y1 x2 y2
                if {$x > $x1 && $x < $x2 && $y > $y1 && $y < $y2} {
                    dict set device $i,$j 1
                    break
                }
            }
        }
    }

    # Flood the space outside from the grid's corner
    set reached [dict create 0,0 1]
    set queue [list {0 0}]
    while {[llength $queue] > 0} {
        set queue [lassign $queue cell]
        lassign $cell i j
        foreach {di dj} {1 0 -1 0 0 1 0 -1 1 1 1 -1 -1 1 -1 -1} {
            set ni [expr {$i + $di}]
            set nj [expr {$j + $dj}]
            if {$ni < 0 || $nj < 0 || $ni >= $columns || $nj >= $rows} continue
            if {[dict exists $reached $ni,$nj] || [dict exists $tap $ni,$nj]} continue
            dict set reached $ni,$nj 1
            lappend queue [list $ni $nj]
        }
    }

    set fenced 0
    for {set i 0} {$i < $columns && !$fenced} {incr i} {
        for {set j 0} {$j < $rows} {incr j} {
            if {![dict exists $tap $i,$j] && ![dict exists $reached $i,$j]} {
                set fenced 1
                break
            }
        }
    }
    if {!$fenced} {
        return open
    }
    foreach cell [dict keys $device] {
        if {[dict exists $reached $cell]} {
            return outside
        }
    }
    return closed
}

# Devices of an .ext file as {x y gate source drain}, and its port names
#
# A capacitor has two terminals, which come back as gate and source.
proc layoutcheck::read_ext {path} {
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set devices {}
    set ports {}
    foreach line $lines {
        if {[string match "port *" $line]} {
            lappend ports [lindex $line 1]
        } elseif {[string match "device *" $line]} {
            set fields [lrange $line 7 end]
            while {[llength $fields] > 0 && [string match "*=*" [lindex $fields 0]]} {
                set fields [lrange $fields 1 end]
            }
            # Substrate, then name, length and attributes of each terminal
            if {[llength $fields] < 7} {
                error "$path has a device line that cannot be read: $line"
            }
            lappend devices [list [lindex $line 3] [lindex $line 4] \
                [lindex $fields 1] [lindex $fields 4] [lindex $fields 7]]
        }
    }
    return [list $devices $ports]
}

# Row-end dummies: each row's first and last device must be a dummy
proc layoutcheck::dummy_faults {devices ports tie} {
    set faults {}
    set rows {}
    foreach device $devices {
        dict lappend rows [lindex $device 1] $device
    }
    foreach y [lsort -integer [dict keys $rows]] {
        set row [lsort -integer -index 0 [dict get $rows $y]]
        foreach {end device} [list left [lindex $row 0] right [lindex $row end]] {
            lassign $device x - gate source drain
            if {[lsearch -exact $ports $gate] < 0} {
                lappend faults "dummy gate floats at the $end end of the row at y $y (gate on $gate)"
            } elseif {$gate ni $tie} {
                lappend faults "missing dummy at the $end end of the row at y $y (end gate on $gate, not [join $tie { or }])"
            } elseif {$source ne $drain} {
                lappend faults "dummy at the $end end of the row at y $y joins $source and $drain"
            }
        }
    }
    return $faults
}

# Ring of dummy MiM units: every unit on the edge of the grid is a dummy
proc layoutcheck::unit_faults {devices} {
    if {[llength $devices] == 0} {
        return [list "no MiM unit"]
    }
    set xs [lsort -integer -unique [lmap device $devices {lindex $device 0}]]
    set ys [lsort -integer -unique [lmap device $devices {lindex $device 1}]]
    set faults {}
    set found {}
    foreach device $devices {
        lassign $device x y top bottom
        dict set found $x,$y 1
        set edge [expr {$x == [lindex $xs 0] || $x == [lindex $xs end] || $y == [lindex $ys 0] || $y == [lindex $ys end]}]
        if {$edge && $top ne $bottom} {
            lappend faults "unit at x $x, y $y on the edge is not a dummy (top on $top, bottom on $bottom)"
        }
    }
    foreach x $xs {
        foreach y $ys {
            set edge [expr {$x == [lindex $xs 0] || $x == [lindex $xs end] || $y == [lindex $ys 0] || $y == [lindex $ys end]}]
            if {$edge && ![dict exists $found $x,$y]} {
                lappend faults "missing dummy unit at x $x, y $y"
            }
        }
    }
    return $faults
}

# Extract a cell with Magic and read its devices and ports
proc layoutcheck::extracted {cell folder scratch} {
    set here [pwd]
    cd $folder
    load $cell
    cd $scratch
    extract all
    cd $here
    set ext [file join $scratch $cell.ext]
    if {![file readable $ext]} {
        error "Magic wrote no extraction of $cell"
    }
    return [read_ext $ext]
}

# Check one cell; returns a list of faults
proc layoutcheck::check_cell {cell folder scratch} {
    variable tap_layers
    variable enclosed_layers
    set entry [requirement $cell]
    set path [file join $folder $cell.mag]
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set layers [read_mag $path]
    set faults {}

    # Rings, each around the devices of its own type
    if {[dict exists $entry ring]} {
        foreach tap [dict get $entry ring] {
            set devices [rects $layers [dict get $enclosed_layers $tap]]
            switch -- [enclosure [rects $layers [dict get $tap_layers $tap]] $devices] {
                open {lappend faults "ring is not closed ($tap-tap)"}
                outside {lappend faults "ring does not enclose every device ($tap-tap)"}
            }
        }
    }

    # Transistor that the ring is built around
    if {[dict exists $entry device]} {
        set layer [dict get $entry device]
        if {[llength [rects $layers $layer]] == 0} {
            lappend faults "no $layer device inside the ring"
        }
    }

    # Dummies, from Magic's extraction
    if {[dict exists $entry dummies]} {
        if {[llength [rects $layers {nmos pmos}]] == 0} {
            lappend faults "no device where dummies are required"
        } else {
            lassign [extracted $cell $folder $scratch] devices ports
            lappend faults {*}[dummy_faults $devices $ports [dict get $entry dummies]]
        }
    }

    # Dummy MiM units
    if {[dict exists $entry units]} {
        lassign [extracted $cell $folder $scratch] devices ports
        lappend faults {*}[unit_faults $devices]
    }
    return $faults
}

# Main, in Magic with the sky130A technology, which extracts the cells.  The
# cells are the instances of REUPRIM_SWEEP (primitives/sweep.tcl) in
# REUPRIM_BUILD/mag (build/mag), or the names in LAYOUT_CELLS when that is set.
if {[info exists ::env(LAYOUT_CHECK_LIBRARY)]} {
    return
}
set root [file dirname [file dirname [file normalize [info script]]]]
set folder [file normalize [expr {[info exists env(REUPRIM_BUILD)] ? $env(REUPRIM_BUILD) : [file join $root build]}]]
set magdir [file join $folder mag]
if {[info exists env(LAYOUT_CELLS)]} {
    set cells $env(LAYOUT_CELLS)
} else {
    set sweep [expr {[info exists env(REUPRIM_SWEEP)] ? $env(REUPRIM_SWEEP) : [file join $root primitives sweep.tcl]}]
    if {[catch {source $sweep} message] || ![info exists instances]} {
        puts stderr "layout: cannot read the sweep $sweep: $message"
        exit 1
    }
    set cells {}
    foreach {name generator parameters} $instances {
        lappend cells $name
    }
}
if {[llength $cells] == 0} {
    puts stderr "layout: no cell to check"
    exit 1
}

set scratch [file join $folder layoutcheck]
file mkdir $scratch
# Flush each line, so that make shows every cell as it is checked
fconfigure stdout -buffering line
set failed 0
foreach cell $cells {
    if {[catch {layoutcheck::check_cell $cell $magdir $scratch} faults]} {
        puts "layout: $cell: FAIL: $faults"
        incr failed
    } elseif {[llength $faults] > 0} {
        foreach fault $faults {
            puts "layout: $cell: FAIL: $fault"
        }
        incr failed
    } else {
        puts "layout: $cell: pass"
    }
}
puts "layout: [expr {[llength $cells] - $failed}] of [llength $cells] cells pass"
exit [expr {$failed > 0}]
