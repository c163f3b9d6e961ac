# MiM capacitor array

namespace eval reuprim {}

proc reuprim::mimarray_defaults {} {
    return {unit 5 ratio {2 1}}
}

proc reuprim::mimarray_convert {parameters} {
    return [convert_lengths $parameters {unit}]
}

proc reuprim::mimarray_dialog {parameters} {
    magic::add_entry unit "Unit side (um)" $parameters
    magic::add_entry ratio "Units of C1 and C2" $parameters
}

proc reuprim::mimarray_check {parameters} {
    check_keys mimarray $parameters {unit ratio}
    check_length mimarray $parameters unit [rule mim_min_unit] 0.01
    check_pair mimarray $parameters ratio 32 ", one for each capacitor"
    return $parameters
}

# Capacitor of each active cell, as rows of C1 and C2 from the bottom
#
# Cells come in pairs that are point-symmetric about the centre, and both cells
# of a pair belong to one capacitor, so every capacitor has its centroid at the
# centre.  The centre cell of an odd grid goes to the capacitor of odd count.
# When both counts are odd no such grid exists, and both counts are doubled.
proc reuprim::mimarray_pattern {ratio} {
    lassign $ratio first second
    if {$first % 2 == 1 && $second % 2 == 1} {
        set first [expr {2 * $first}]
        set second [expr {2 * $second}]
    }
    set total [expr {$first + $second}]
    set rows 1
    for {set candidate 1} {$candidate * $candidate <= $total} {incr candidate} {
        if {$total % $candidate == 0} {
            set rows $candidate
        }
    }
    set columns [expr {$total / $rows}]
    set grid [lrepeat $rows [lrepeat $columns {}]]
    if {$total % 2 == 1} {
        set odd [expr {$first % 2 == 1 ? "C1" : "C2"}]
        lset grid [expr {$rows / 2}] [expr {$columns / 2}] $odd
    }
    set pairs_first [expr {$first / 2}]
    set pairs_second [expr {$second / 2}]
    set placed_first 0
    set placed_second 0
    for {set index 0} {$index < $total / 2} {incr index} {
        set row [expr {$index / $columns}]
        set column [expr {$index % $columns}]
        set need_first [expr {$pairs_first == 0 ? -1.0 : double($pairs_first - $placed_first) / $pairs_first}]
        set need_second [expr {$pairs_second == 0 ? -1.0 : double($pairs_second - $placed_second) / $pairs_second}]
        if {$need_first >= $need_second} {
            set capacitor C1
            incr placed_first
        } else {
            set capacitor C2
            incr placed_second
        }
        lset grid $row $column $capacitor
        lset grid [expr {$rows - 1 - $row}] [expr {$columns - 1 - $column}] $capacitor
    }
    return $grid
}

proc reuprim::mimarray_layout {parameters} {
    set unit [dict get $parameters unit]
    set grid [mimarray_pattern [dict get $parameters ratio]]
    set rows [expr {[llength $grid] + 2}]
    set columns [expr {[llength [lindex $grid 0]] + 2}]
    set pitch_x [expr {$unit + [rule mim_column_gap]}]
    set pitch_y [expr {$unit + [rule mim_channel]}]
    set width [expr {$columns * $pitch_x - [rule mim_column_gap]}]
    set height [expr {$rows * $pitch_y - [rule mim_channel]}]
    set half_stub [expr {[rule mim_stub] / 2.0}]
    set track [rule mim_stub]

    # Shared bottom plate: a band under each row, joined at both ends.  The
    # channels between rows stay clear of it, so that the top-plate tracks add
    # no capacitance to the bottom plate.
    set out [rule mim_plate_out]
    set shapes {}
    for {set row 0} {$row < $rows} {incr row} {
        set y [expr {$row * $pitch_y}]
        lappend shapes [rect m3 [expr {-$out - [rule mim_join]}] [expr {$y - $out}] \
            [expr {$width + $out + [rule mim_join]}] [expr {$y + $unit + $out}]]
    }
    foreach x [list [expr {-$out - [rule mim_join]}] [expr {$width + $out}]] {
        lappend shapes [rect m3 $x [expr {-$out}] [expr {$x + [rule mim_join]}] [expr {$height + $out}]]
    }
    set devices {}
    set serial {C1 0 C2 0 DUM 0}
    set tracks {C1 {} C2 {}}
    set first_active [expr {$pitch_x - $half_stub}]
    set last_active [expr {($columns - 1) * $pitch_x - [rule mim_column_gap] + $half_stub}]

    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            set x [expr {$column * $pitch_x}]
            set y [expr {$row * $pitch_y}]
            set centre_x [expr {$x + $unit / 2.0}]
            set centre_y [expr {$y + $unit / 2.0}]
            lappend shapes [rect mimcap $x $y [expr {$x + $unit}] [expr {$y + $unit}]]
            lappend shapes [rect mimcc [expr {$x + [rule mim_contact_in]}] [expr {$y + [rule mim_contact_in]}] \
                [expr {$x + $unit - [rule mim_contact_in]}] [expr {$y + $unit - [rule mim_contact_in]}]]
            set pad [expr {[rule mim_contact_in] - [rule mim_pad_out]}]
            lappend shapes [rect m4 [expr {$x + $pad}] [expr {$y + $pad}] \
                [expr {$x + $unit - $pad}] [expr {$y + $unit - $pad}]]
            set dummy [expr {$row == 0 || $column == 0 || $row == $rows - 1 || $column == $columns - 1}]
            if {$dummy} {

                # Tie the dummy's top plate to the bottom plate beside it
                dict incr serial DUM
                lappend devices [list XDUM[dict get $serial DUM] BOT BOT]
                set via_x [expr {$x + $unit + [rule mim_track_space]}]
                lappend shapes [rect m4 [expr {$x + $unit - $pad}] [expr {$centre_y - $half_stub}] \
                    [expr {$via_x + [rule mim_via] + 0.05}] [expr {$centre_y + $half_stub}]]
                lappend shapes [rect via3 $via_x [expr {$centre_y - [rule mim_via] / 2.0}] \
                    [expr {$via_x + [rule mim_via]}] [expr {$centre_y + [rule mim_via] / 2.0}]]
                continue
            }

            # Stub to the capacitor's track: C1 in the channel above, C2 below
            set capacitor [lindex $grid [expr {$row - 1}] [expr {$column - 1}]]
            dict incr serial $capacitor
            lappend devices [list X$capacitor\_[dict get $serial $capacitor] $capacitor BOT]
            if {$capacitor eq "C1"} {
                set track_bottom [expr {$y + $unit + [rule mim_track_space]}]
                lappend shapes [rect m4 [expr {$centre_x - $half_stub}] [expr {$y + $unit - $pad}] \
                    [expr {$centre_x + $half_stub}] [expr {$track_bottom + $track}]]
            } else {
                set track_bottom [expr {$y - [rule mim_track_space] - $track}]
                lappend shapes [rect m4 [expr {$centre_x - $half_stub}] $track_bottom \
                    [expr {$centre_x + $half_stub}] [expr {$y + $pad}]]
            }
            if {[lsearch -exact [dict get $tracks $capacitor] $track_bottom] < 0} {
                dict lappend tracks $capacitor $track_bottom
            }
        }
    }

    # Tracks out to a strap each, C1 on the left and C2 on the right
    set labels {}
    set strap_left [expr {-[rule mim_plate_out] - [rule mim_join] - [rule mim_strap_space] - $track}]
    set strap_right [expr {$width + [rule mim_plate_out] + [rule mim_join] + [rule mim_strap_space]}]
    foreach capacitor {C1 C2} {
        set bottoms [lsort -real [dict get $tracks $capacitor]]
        foreach bottom $bottoms {
            if {$capacitor eq "C1"} {
                lappend shapes [rect m4 $strap_left $bottom $last_active [expr {$bottom + $track}]]
            } else {
                lappend shapes [rect m4 $first_active $bottom [expr {$strap_right + $track}] [expr {$bottom + $track}]]
            }
        }
        set x [expr {$capacitor eq "C1" ? $strap_left : $strap_right}]
        set low [lindex $bottoms 0]
        set high [expr {[lindex $bottoms end] + $track}]
        lappend shapes [rect m4 $x $low [expr {$x + $track}] $high]
        lappend labels [list $capacitor m4 [snap $x] [snap $low] [snap [expr {$x + $track}]] \
            [snap [expr {$low + $track}]]]
    }
    lappend labels [list BOT m3 [snap [expr {-[rule mim_plate_out]}]] [snap [expr {-[rule mim_plate_out]}]] \
        [snap [expr {-[rule mim_plate_out] + 0.3}]] [snap [expr {-[rule mim_plate_out] + 0.3}]]]

    set device_list {}
    foreach device $devices {
        lassign $device name top bottom
        lappend device_list [list $name $top $bottom $unit $unit]
    }
    return [dict create shapes $shapes labels $labels ports {C1 C2 BOT} capacitors $device_list \
        devices {} box [bbox $shapes]]
}

proc reuprim::mimarray_draw {parameters} {
    return [draw_layout [mimarray_layout $parameters]]
}
