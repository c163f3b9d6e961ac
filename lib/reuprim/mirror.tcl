# Ratioed current mirror

namespace eval reuprim {}

proc reuprim::mirror_defaults {} {
    return {type n w 1 l 8 ratio {1 1} cascode 0 rows 1 ring 0.5}
}

proc reuprim::mirror_convert {parameters} {
    return [convert_lengths $parameters {w l ring}]
}

proc reuprim::mirror_dialog {parameters} {
    magic::add_selectlist type "Device (n nfet_01v8, p pfet_01v8)" {n p} $parameters
    magic::add_entry w "Unit width per finger (um)" $parameters
    magic::add_entry l "Length (um)" $parameters
    magic::add_entry ratio "Ratio, input and output units" $parameters
    magic::add_selectlist cascode "Cascode (0 simple, 1 cascode)" {0 1} $parameters
    magic::add_entry rows "Rows that the units fold into" $parameters
    magic::add_entry ring "Guard ring width (um)" $parameters
}

proc reuprim::mirror_check {parameters} {
    check_keys mirror $parameters {type w l ratio cascode ring}
    check_choice mirror $parameters type {n p}
    check_length mirror $parameters w [rule diff_min_width] 0.01
    check_length mirror $parameters l [rule gate_min_length] 0.01
    check_choice mirror $parameters cascode {0 1}
    check_pair mirror $parameters ratio 16
    if {[dict exists $parameters rows]} {
        check_rows mirror $parameters [mirror_pattern [dict get $parameters ratio]]
    }
    check_length mirror $parameters ring [rule ring_min_width] 0.01
    if {[dict exists $parameters rows]} {
        check_tap_reach mirror $parameters
    }
    return $parameters
}

# Order of the units of both branches along the row
#
# The order reads the same from either end, so both branches share their
# centroid.  When both counts are odd no such order exists, and each branch
# gets twice its count of units.
proc reuprim::mirror_pattern {ratio} {
    lassign $ratio inputs outputs
    if {$inputs % 2 == 1 && $outputs % 2 == 1} {
        set inputs [expr {2 * $inputs}]
        set outputs [expr {2 * $outputs}]
    }
    set half_in [expr {$inputs / 2}]
    set half_out [expr {$outputs / 2}]
    set half {}
    set placed_in 0
    set placed_out 0
    while {$placed_in < $half_in || $placed_out < $half_out} {
        set need_in [expr {$half_in == 0 ? 0.0 : double($half_in - $placed_in) / $half_in}]
        set need_out [expr {$half_out == 0 ? 0.0 : double($half_out - $placed_out) / $half_out}]
        if {$need_in >= $need_out && $placed_in < $half_in} {
            lappend half I
            incr placed_in
        } else {
            lappend half O
            incr placed_out
        }
    }
    set middle {}
    if {$inputs % 2 == 1} {lappend middle I}
    if {$outputs % 2 == 1} {lappend middle O}
    return [concat $half $middle [lreverse $half]]
}

# Units of each row, bottom first: the order cut into rows (fold_rows)
proc reuprim::mirror_rows {parameters} {
    set rows [expr {[dict exists $parameters rows] ? [dict get $parameters rows] : 1}]
    return [fold_rows [mirror_pattern [dict get $parameters ratio]] $rows]
}

# Device of each active finger, row by row: I and O the mirror devices of
# the input and the output branch, IC and OC their cascode devices
proc reuprim::mirror_grid {parameters} {
    set grid {}
    foreach units [mirror_rows $parameters] {
        set row {}
        foreach unit $units {
            if {[dict get $parameters cascode]} {
                lappend row $unit ${unit}C ${unit}C $unit
            } else {
                lappend row $unit $unit
            }
        }
        lappend grid $row
    }
    return $grid
}

proc reuprim::mirror_layout {parameters} {
    set cascode [dict get $parameters cascode]
    set fingers {}
    set regions {}
    set devices {}
    set serial {I 0 O 0}
    set dummy 0
    foreach units [mirror_rows $parameters] {
        set row_fingers [list [list B XDUM[incr dummy]]]
        set row_regions {S S}
        foreach unit $units {
            set branch [dict get {I 1 O 2} $unit]
            set drain D$branch
            set middle M$branch
            foreach side {1 2} {
                dict incr serial $unit
                set index [dict get $serial $unit]
                if {$cascode} {
                    lappend devices [list XM$unit$index $middle G S] [list XC$unit$index $drain GC $middle]
                } else {
                    lappend devices [list X$unit$index $drain G S]
                }
            }
            if {$cascode} {
                lappend row_fingers {G {}} {GC {}} {GC {}} {G {}}
                lappend row_regions $middle $drain $middle S
            } else {
                lappend row_fingers {G {}} {G {}}
                lappend row_regions $drain S
            }
        }
        lappend row_fingers [list B XDUM[incr dummy]]
        lappend row_regions S
        lappend fingers $row_fingers
        lappend regions $row_regions
    }
    if {$cascode} {
        set tracks {S M1 M2 D1 D2}
        set gates {G GC}
        set ports {D1 D2 G GC S B}
    } else {
        set tracks {S D1 D2}
        set gates {G}
        set ports {D1 D2 G S B}
    }
    set layout [row_layout [dict create type [dict get $parameters type] w [dict get $parameters w] \
        l [dict get $parameters l] fingers $fingers regions $regions devices $devices \
        sd_tracks $tracks gate_tracks $gates ports $ports ring [dict get $parameters ring]]]
    dict set layout pattern [mirror_grid $parameters]
    return $layout
}

proc reuprim::mirror_draw {parameters} {
    return [draw_layout [mirror_layout $parameters]]
}
