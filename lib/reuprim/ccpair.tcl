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

# Finger pattern of a common-centroid pair
#
# A pair cell is one finger of each side around a shared source (D1 A S B D2).
# Pair cells are mirrored one after the other along a row, so neighbouring
# cells share a drain and the row reads A B B A A B B A.  In two rows the
# second row is the first with the sides exchanged.
proc reuprim::ccpair_pattern {fingers rows} {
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
    return $pattern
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

# Shapes, labels, ports and devices of a common-centroid pair
#
# Each row has its gate tracks on the far side and its source and drain
# tracks on the near side.  Two rows face each other across one group of
# source and drain tracks.  A column of the lower row and the same column of
# the upper row belong to opposite drains, so each row has drain tracks of
# its own next to it, and straps at the row ends join them.
proc reuprim::ccpair_layout {parameters} {
    set type [dict get $parameters type]
    set width [dict get $parameters w]
    set length [dict get $parameters l]
    set fingers [dict get $parameters nf]
    set rows [dict get $parameters rows]
    set ring_width [dict get $parameters ring]
    set model [dict get [device_layers $type] model]

    set metrics [finger_metrics $width $length]
    dict with metrics {}

    set pattern [ccpair_pattern $fingers $rows]
    set count [expr {[llength [lindex $pattern 0]] + 2}]
    set row_right [expr {$count * $pitch}]

    # Source and drain tracks of each row, by index from the bottom
    if {$rows == 2} {
        set row_tracks {{D1 0 D2 1 S 2} {S 2 D1 3 D2 4}}
        set track_nets {D1 D2 S D1 D2}
        set group_top [expr {4 * $track_pitch + $track}]
        set rowplan [list [list -1 [expr {-[rule sd_track_space]}]] \
                          [list 1 [expr {$group_top + [rule sd_track_space]}]]]
    } else {
        set row_tracks {{D1 0 S 1 D2 2}}
        set track_nets {D1 S D2}
        set group_top [expr {2 * $track_pitch + $track}]
        set rowplan [list [list 1 [expr {$group_top + [rule sd_track_space]}]]]
    }

    set shapes {}
    set labels {}
    set devices {}
    set dummy_pads {}
    set gate_spans {G1 {} G2 {}}
    set serial {A 0 B 0 DUM 0}

    foreach letters $pattern plan $rowplan tracks $row_tracks {
        lassign $plan sense edge
        set nets [row_nets $letters]

        # Devices: the dummy at each end on the drain beside it
        dict incr serial DUM
        lappend devices [list XDUM[dict get $serial DUM] [lindex $nets 0] B [lindex $nets 0] B $model $width $length]
        foreach letter $letters {
            set gate [dict get {A G1 B G2} $letter]
            dict incr serial $letter
            lappend devices [list X$letter[dict get $serial $letter] [dict get {A D1 B D2} $letter] $gate S B \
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
            fingers [concat B [string map {A G1 B G2} $letters] B] \
            regions [concat [lindex $nets 0] $nets [lindex $nets end]] tie B \
            edge $edge sense $sense gate_bottom $gate_bottom sd_bottom $sd_bottom]]
        lappend shapes {*}[dict get $row shapes]
        lappend dummy_pads {*}[dict get $row pads]
    }

    # Straps: drains inside, gates outside, side 1 on the left
    set track_left [expr {-$sd - 0.1}]
    set track_right [expr {$row_right + 0.1}]
    set strap_step [expr {[rule strap_space] + [rule via1]}]
    set reach {D1 {} D2 {} G1 {} G2 {}}
    if {$rows == 2} {
        dict set reach D1 [expr {-$sd - $strap_step}]
        dict set reach G1 [expr {-$sd - 2 * $strap_step}]
        dict set reach D2 [expr {$row_right + $strap_step - [rule via1]}]
        dict set reach G2 [expr {$row_right + 2 * $strap_step - [rule via1]}]
    }

    # Source and drain tracks
    set middle [expr {$row_right / 2.0 - $sd / 2.0}]
    set drain_spans {D1 {} D2 {}}
    foreach net $track_nets {
        set index [lsearch -all -exact $track_nets $net]
        foreach position $index {
            set bottom [expr {$position * $track_pitch}]
            set span [list $bottom [expr {$bottom + $track}]]
            if {$net ne "S" && [lsearch -exact [dict get $drain_spans $net] $span] < 0} {
                dict lappend drain_spans $net $span
            }
        }
    }
    set source_bottom [expr {[lsearch -exact $track_nets S] * $track_pitch}]
    set spans [dict merge $drain_spans $gate_spans]
    dict set spans S [list [list $source_bottom [expr {$source_bottom + $track}]]]

    # Tracks, side 1 reaching left to its strap and side 2 right
    foreach net {D1 S D2 G1 G2} {
        foreach span [dict get $spans $net] {
            lassign $span y1 y2
            set left $track_left
            set right $track_right
            if {$rows == 2 && $net in {D1 G1}} {set left [expr {[dict get $reach $net] - 0.05}]}
            if {$rows == 2 && $net in {D2 G2}} {set right [expr {[dict get $reach $net] + [rule via1] + 0.05}]}
            lappend shapes [rect m2 $left $y1 $right $y2]
        }
        lassign [lindex [dict get $spans $net] 0] y1 y2
        lappend labels [list $net m2 [snap [expr {$middle - 0.1}]] [snap $y1] [snap [expr {$middle + 0.1}]] [snap $y2]]
        if {$rows == 2 && $net ne "S"} {
            lappend shapes {*}[strap [dict get $reach $net] [dict get $spans $net]]
        }
    }

    # Ring, and the dummy gates tied to it
    set ring [row_ring $type $ring_width B $shapes $dummy_pads]
    lappend labels [dict get $ring label]

    return [dict create shapes [dict get $ring shapes] labels $labels ports {D1 D2 G1 G2 S B} \
        devices $devices box [dict get $ring box] pitch $pitch pattern $pattern]
}

proc reuprim::ccpair_draw {parameters} {
    return [draw_layout [ccpair_layout $parameters]]
}
