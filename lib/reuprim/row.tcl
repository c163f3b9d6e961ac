# One row of fingers with its tracks and ring
#
# The finger row that the mirror and the active resistor are drawn from.  The
# gates have their tracks above the row and the sources and drains below it,
# each region joining its own track.  A finger whose gate net is the ring's
# net is a dummy: its gate is tied to the ring on li.

namespace eval reuprim {}

# fingers: {gate device} for each finger, left to right
# regions: the net of each diffusion region, one more than the fingers
# devices: {device drain gate source} for each finger that is not a dummy
# sd_tracks, gate_tracks: nets of the tracks, nearest the row first
# ports: the labelled nets in port order, the ring's net last
proc reuprim::row_layout {type width length fingers regions devices sd_tracks gate_tracks ports ring_width} {
    set layers [device_layers $type]
    set model [dict get $layers model]
    set ring_net [lindex $ports end]
    set count [llength $fingers]
    if {[llength $regions] != $count + 1} {
        error "row of $count fingers needs [expr {$count + 1}] regions, not [llength $regions]"
    }

    set metrics [finger_metrics $width $length]
    dict with metrics {}
    set row_right [expr {$count * $pitch}]

    # Tracks below the row, the nearest at the top
    set group_top [expr {([llength $sd_tracks] - 1) * $track_pitch + $track}]
    set edge [expr {$group_top + [rule sd_track_space]}]
    set sd_bottom {}
    set position [llength $sd_tracks]
    foreach net $sd_tracks {
        incr position -1
        dict set sd_bottom $net [expr {$position * $track_pitch}]
    }
    set gate_bottom {}
    set position 0
    foreach net $gate_tracks {
        dict set gate_bottom $net [expr {$edge + $contact_y + [rule via_track_space] + $position * $track_pitch}]
        incr position
    }

    # Diffusion
    set shapes [list [rect [dict get $layers diff] [expr {-$sd}] $edge $row_right [expr {$edge + $width}]]]
    set dummy_pads {}
    set device_list {}

    # Fingers
    for {set finger 0} {$finger < $count} {incr finger} {
        lassign [lindex $fingers $finger] gate name
        set left [expr {$finger * $pitch}]
        set centre [expr {$left + $length / 2.0}]
        set pad_y [expr {$edge + $contact_y}]
        lappend shapes [rect poly $left [expr {$edge - [rule poly_endcap]}] \
            [expr {$left + $length}] [expr {$pad_y + $pad_half}]]
        lappend shapes {*}[poly_contact $centre $pad_y $pad]
        if {$gate eq $ring_net} {
            set net [lindex $regions $finger]
            lappend device_list [list $name $net $gate $net $ring_net $model $width $length]
            lappend dummy_pads [list $centre $pad_y [expr {$finger < $count / 2 ? -1 : 1}]]
            continue
        }
        if {![dict exists $gate_bottom $gate]} {
            error "finger $finger: gate net $gate has no track"
        }
        set bottom [dict get $gate_bottom $gate]
        lappend shapes [centred mcon $centre $pad_y [rule mcon] [rule mcon]]
        lappend shapes [rect m1 [expr {$centre - $half_via}] [expr {$pad_y - $half_cont - [rule m1_mcon_end]}] \
            [expr {$centre + $half_via}] [expr {$bottom + $track}]]
        lappend shapes [via1 $centre [expr {$bottom + $track / 2.0}]]
    }
    foreach device $devices {
        lassign $device name drain gate source
        lappend device_list [list $name $drain $gate $source $ring_net $model $width $length]
    }

    # Regions down to their tracks
    for {set region 0} {$region <= $count} {incr region} {
        set net [lindex $regions $region]
        set centre [expr {$region * $pitch - $sd / 2.0}]
        lappend shapes {*}[diff_contact [dict get $layers diffcont] $centre \
            [expr {$edge + [rule diff_cont_surround]}] [expr {$edge + $width - [rule diff_cont_surround]}]]
        if {![dict exists $sd_bottom $net]} {
            error "region $region: net $net has no track"
        }
        set bottom [dict get $sd_bottom $net]
        lappend shapes [rect m1 [expr {$centre - $half_via}] $bottom [expr {$centre + $half_via}] [expr {$edge + $width}]]
        lappend shapes [via1 $centre [expr {$bottom + $track / 2.0}]]
    }

    # Tracks and their labels
    set track_left [expr {-$sd - 0.1}]
    set track_right [expr {$row_right + 0.1}]
    set middle [expr {$row_right / 2.0 - $sd / 2.0}]
    set labels {}
    foreach {net bottom} [concat $sd_bottom $gate_bottom] {
        lappend shapes [rect m2 $track_left $bottom $track_right [expr {$bottom + $track}]]
        if {$net in $ports} {
            lappend labels [list $net m2 [snap [expr {$middle - 0.1}]] [snap $bottom] \
                [snap [expr {$middle + 0.1}]] [snap [expr {$bottom + $track}]]]
        }
    }

    # Ring, and the dummy gates tied to it
    set inner [grow [bbox $shapes] [rule ring_clearance]]
    lassign $inner ring_x1 ring_y1 ring_x2 ring_y2
    foreach entry $dummy_pads {
        lassign $entry centre y side
        set end [expr {$side < 0 ? $ring_x1 - $ring_width / 2.0 : $ring_x2 + $ring_width / 2.0}]
        lappend shapes [rect li $centre [expr {$y - $half_cont}] $end [expr {$y + $half_cont}]]
    }
    lappend shapes {*}[ring_shapes [dict get {n p p n} $type] $ring_width $inner]
    lappend labels [ring_label $ring_net $ring_width $inner]

    return [dict create shapes $shapes labels $labels ports $ports devices $device_list \
        box [grow $inner $ring_width] pitch $pitch]
}
