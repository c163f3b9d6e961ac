# Common-centroid differential pair

namespace eval reuprim {}

proc reuprim::ccpair_defaults {} {
    return {type n w 3 l 1 nf 4 rows 2 ring 0.5 split 0}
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
    magic::add_selectlist split "Sources (0 shared S, 1 own S1 and S2)" {0 1} $parameters
}

# Split sources: a missing split is 0, as in the cells drawn before it existed
proc reuprim::ccpair_split {parameters} {
    return [expr {[dict exists $parameters split] && [dict get $parameters split] == 1}]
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
    if {[dict exists $parameters split]} {
        check_choice ccpair $parameters split {0 1}
    }
    return $parameters
}

# Finger pattern of a common-centroid pair
#
# A pair cell is one finger of each side around a shared source (D1 A S B D2).
# Pair cells are mirrored one after the other along a row, so neighbouring
# cells share a drain and the row reads A B B A A B B A.  In two rows the
# second row is the first with the sides exchanged.  With split sources an
# isolation finger I stands wherever the sides meet (A I B B I A).  Each row
# then reads the same from either end, or the second row is the first one
# reversed, so the isolation fingers keep both sides' centroids together.
proc reuprim::ccpair_pattern {fingers rows {split 0}} {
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
    if {$split} {
        set pattern [lmap row $pattern {isolate_sides $row}]
    }
    return $pattern
}

# Put an isolation finger between neighbouring fingers of opposite sides
proc reuprim::isolate_sides {letters} {
    set result [lrange $letters 0 0]
    foreach left [lrange $letters 0 end-1] right [lrange $letters 1 end] {
        if {$left ne $right} {
            lappend result I
        }
        lappend result $right
    }
    return $result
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

# Nets of the diffusion regions of one row with split sources, ends included
#
# The isolation fingers cut the row into runs of one side.  Each run
# alternates drain and source from a drain at its isolation finger, so a run
# of two is D1 A S1 A D1 and every isolation finger stands between D1 and D2.
# A run at the row end may hold one finger, whose source is then the row end.
proc reuprim::split_row_nets {letters} {
    set names {A {D1 S1} B {D2 S2}}

    # Cut the row into runs
    set runs {}
    set run {}
    foreach letter $letters {
        if {$letter eq "I"} {
            if {[llength $run] == 0} {
                error "an isolation finger of \"$letters\" has no finger beside it"
            }
            lappend runs $run
            set run {}
            continue
        }
        if {![dict exists $names $letter]} {
            error "finger \"$letter\" of \"$letters\" belongs to no side"
        }
        if {[llength $run] > 0 && [lindex $run end] ne $letter} {
            error "fingers of both sides in \"$letters\" would share a region"
        }
        lappend run $letter
    }
    if {[llength $run] == 0} {
        error "an isolation finger of \"$letters\" has no finger beside it"
    }
    lappend runs $run

    # Count each run's regions from the isolation finger
    set last [expr {[llength $runs] - 1}]
    set nets {}
    for {set index 0} {$index <= $last} {incr index} {
        set run [lindex $runs $index]
        set count [llength $run]
        lassign [dict get $names [lindex $run 0]] drain source
        if {$index > 0 && $index < $last && $count % 2 != 0} {
            error "the run of $count fingers in \"$letters\" would put its source next to an isolation finger"
        }
        set regions {}
        for {set region 0} {$region <= $count} {incr region} {
            lappend regions [expr {$region % 2 == 0 ? $drain : $source}]
        }
        if {$index == 0 && $last > 0} {
            set regions [lreverse $regions]
        }
        lappend nets {*}$regions
    }
    return $nets
}

# Shapes, labels, ports and devices of a common-centroid pair
#
# Each row has its gate tracks on the far side and its source and drain
# tracks on the near side.  Two rows face each other across one group of
# source and drain tracks.  A column of the lower row and the same column of
# the upper row belong to opposite drains, so each row has drain tracks of
# its own next to it, and straps at the row ends join them.  With split
# sources every net of a column is the other side's net in the other row, so
# each row has all four source and drain tracks, and the sources have straps
# of their own beyond those of the gates.
proc reuprim::ccpair_layout {parameters} {
    set type [dict get $parameters type]
    set width [dict get $parameters w]
    set length [dict get $parameters l]
    set fingers [dict get $parameters nf]
    set rows [dict get $parameters rows]
    set ring_width [dict get $parameters ring]
    set model [dict get [device_layers $type] model]
    set split [ccpair_split $parameters]

    set metrics [finger_metrics $width $length]
    dict with metrics {}

    set pattern [ccpair_pattern $fingers $rows $split]
    set count [expr {[llength [lindex $pattern 0]] + 2}]
    set row_right [expr {$count * $pitch}]

    # Source and drain tracks of each row, by index from the bottom
    if {$split} {
        set sd_nets {D1 S1 D2 S2}
        set sides {A {D1 G1 S1} B {D2 G2 S2}}
        set ports {D1 D2 G1 G2 S1 S2 B}
        if {$rows == 2} {
            set row_tracks {{D1 0 D2 1 S1 2 S2 3} {S1 4 S2 5 D1 6 D2 7}}
            set track_nets {D1 D2 S1 S2 S1 S2 D1 D2}
        } else {
            set row_tracks {{D1 0 S1 1 S2 2 D2 3}}
            set track_nets {D1 S1 S2 D2}
        }
    } else {
        set sd_nets {D1 S D2}
        set sides {A {D1 G1 S} B {D2 G2 S}}
        set ports {D1 D2 G1 G2 S B}
        if {$rows == 2} {
            set row_tracks {{D1 0 D2 1 S 2} {S 2 D1 3 D2 4}}
            set track_nets {D1 D2 S D1 D2}
        } else {
            set row_tracks {{D1 0 S 1 D2 2}}
            set track_nets {D1 S D2}
        }
    }
    set group_top [expr {([llength $track_nets] - 1) * $track_pitch + $track}]
    if {$rows == 2} {
        set rowplan [list [list -1 [expr {-[rule sd_track_space]}]] \
                          [list 1 [expr {$group_top + [rule sd_track_space]}]]]
    } else {
        set rowplan [list [list 1 [expr {$group_top + [rule sd_track_space]}]]]
    }

    set shapes {}
    set labels {}
    set devices {}
    set dummy_pads {}
    set gate_spans {G1 {} G2 {}}
    set serial {A 0 B 0 I 0 DUM 0}

    foreach letters $pattern plan $rowplan tracks $row_tracks {
        lassign $plan sense edge
        set nets [expr {$split ? [split_row_nets $letters] : [row_nets $letters]}]

        # Devices: the dummy at each end on the region beside it, and each
        # isolation finger between the drains, which lvs sees as a device
        dict incr serial DUM
        lappend devices [list XDUM[dict get $serial DUM] [lindex $nets 0] B [lindex $nets 0] B $model $width $length]
        foreach letter $letters left [lrange $nets 0 end-1] right [lrange $nets 1 end] {
            dict incr serial $letter
            if {$letter eq "I"} {
                lassign [lsort [list $left $right]] drain source
                lappend devices [list XISO[dict get $serial I] $drain B $source B $model $width $length]
                continue
            }
            lappend devices [list X$letter[dict get $serial $letter] {*}[dict get $sides $letter] B \
                $model $width $length]
        }
        dict incr serial DUM
        lappend devices [list XDUM[dict get $serial DUM] [lindex $nets end] B [lindex $nets end] B $model $width $length]

        # Gate tracks on the far side, G1 nearest
        set gate_bottom {}
        foreach gate {G1 G2} position {0 1} {
            set local [expr {$contact_y + [rule via_track_space] + $position * $track_pitch}]
            set span [lsort -real [list [expr {$edge + $sense * $local}] \
                [expr {$edge + $sense * ($local + $track)}]]]
            dict set gate_bottom $gate [lindex $span 0]
            dict lappend gate_spans $gate $span
        }
        set sd_bottom {}
        foreach {net position} $tracks {
            dict set sd_bottom $net [expr {$position * $track_pitch}]
        }

        set row [finger_row [dict create type $type w $width l $length \
            fingers [concat B [string map {A G1 B G2 I B} $letters] B] \
            regions [concat [lindex $nets 0] $nets [lindex $nets end]] tie B \
            edge $edge sense $sense gate_bottom $gate_bottom sd_bottom $sd_bottom]]
        lappend shapes {*}[dict get $row shapes]
        lappend dummy_pads {*}[dict get $row pads]
    }

    # Straps: drains inside, gates outside, side 1 on the left
    set track_left [expr {-$sd - 0.1}]
    set track_right [expr {$row_right + 0.1}]
    set strap_step [expr {[rule strap_space] + [rule via1]}]
    set reach {}
    if {$rows == 2} {
        set strapped {{D1 D2} {G1 G2}}
        if {$split} {
            lappend strapped {S1 S2}
        }
        set slot 0
        foreach pair $strapped {
            incr slot
            lassign $pair first second
            dict set reach $first [list left [expr {-$sd - $slot * $strap_step}]]
            dict set reach $second [list right [expr {$row_right + $slot * $strap_step - [rule via1]}]]
        }
    }

    # Source and drain tracks
    set middle [expr {$row_right / 2.0 - $sd / 2.0}]
    set spans $gate_spans
    set position 0
    foreach net $track_nets {
        set bottom [expr {$position * $track_pitch}]
        dict lappend spans $net [list $bottom [expr {$bottom + $track}]]
        incr position
    }

    # Tracks, side 1 reaching left to its strap and side 2 right
    foreach net [concat $sd_nets {G1 G2}] {
        foreach span [dict get $spans $net] {
            lassign $span y1 y2
            set left $track_left
            set right $track_right
            if {[dict exists $reach $net]} {
                lassign [dict get $reach $net] side x
                if {$side eq "left"} {
                    set left [expr {$x - 0.05}]
                } else {
                    set right [expr {$x + [rule via1] + 0.05}]
                }
            }
            lappend shapes [rect m2 $left $y1 $right $y2]
        }
        lassign [lindex [dict get $spans $net] 0] y1 y2
        lappend labels [list $net m2 [snap [expr {$middle - 0.1}]] [snap $y1] [snap [expr {$middle + 0.1}]] [snap $y2]]
        if {[dict exists $reach $net]} {
            lappend shapes {*}[strap [lindex [dict get $reach $net] 1] [dict get $spans $net]]
        }
    }

    # Ring, and the dummy gates tied to it
    set ring [row_ring $type $ring_width B $shapes $dummy_pads]
    lappend labels [dict get $ring label]

    return [dict create shapes [dict get $ring shapes] labels $labels ports $ports \
        devices $devices box [dict get $ring box] pitch $pitch pattern $pattern]
}

proc reuprim::ccpair_draw {parameters} {
    return [draw_layout [ccpair_layout $parameters]]
}
