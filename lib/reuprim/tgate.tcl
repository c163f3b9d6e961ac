# Transmission gate

namespace eval reuprim {}

proc reuprim::tgate_defaults {} {
    return {wn 2 wp 4 l 0.15 nfn 2 nfp 2 ring 0.5 iso 0}
}

proc reuprim::tgate_convert {parameters} {
    return [convert_lengths $parameters {wn wp l ring}]
}

proc reuprim::tgate_dialog {parameters} {
    magic::add_entry wn "nfet width per finger (um)" $parameters
    magic::add_entry wp "pfet width per finger (um)" $parameters
    magic::add_entry l "Length of both (um)" $parameters
    magic::add_entry nfn "nfet fingers" $parameters
    magic::add_entry nfp "pfet fingers" $parameters
    magic::add_entry ring "Guard ring width (um)" $parameters
    magic::add_selectlist iso "nfet in an isolated p-well (0 no, 1 yes)" {0 1} $parameters
}

proc reuprim::tgate_check {parameters} {
    check_keys tgate $parameters {wn wp l nfn nfp ring}
    check_length tgate $parameters wn [rule diff_min_width] 0.01
    check_length tgate $parameters wp [rule diff_min_width] 0.01
    check_length tgate $parameters l [rule gate_min_length] 0.01
    foreach key {nfn nfp} {
        set fingers [dict get $parameters $key]
        if {![string is integer -strict $fingers] || $fingers < 1 || $fingers > 32} {
            error "tgate: parameter $key must be a number of fingers from 1 to 32, not \"$fingers\""
        }
    }
    check_length tgate $parameters ring [rule ring_min_width] 0.01
    if {[dict exists $parameters iso]} {
        check_choice tgate $parameters iso {0 1}
    }
    return $parameters
}

# One device's row: every finger between A and B, dummies at the ends
proc reuprim::tgate_row {type width length fingers gate ring_net ring_width} {
    set row_fingers [list [list $ring_net XDUM[string toupper $type]1]]
    set regions {A A}
    set devices {}
    for {set finger 1} {$finger <= $fingers} {incr finger} {
        set left [lindex $regions end]
        set right [expr {$left eq "A" ? "B" : "A"}]
        lappend row_fingers [list $gate {}]
        lappend regions $right
        lappend devices [list X[string toupper $type]$finger $left $gate $right]
    }
    lappend row_fingers [list $ring_net XDUM[string toupper $type]2]
    lappend regions [lindex $regions end]
    return [row_layout [dict create type $type w $width l $length \
        fingers [list $row_fingers] regions [list $regions] devices $devices \
        sd_tracks {A B} gate_tracks [list $gate] ports [list A B $gate $ring_net] ring $ring_width]]
}

proc reuprim::shift_layout {layout dy} {
    set shapes [lmap shape [dict get $layout shapes] {
        lassign $shape layer x1 y1 x2 y2
        rect $layer $x1 [expr {$y1 + $dy}] $x2 [expr {$y2 + $dy}]
    }]
    set labels [lmap label [dict get $layout labels] {
        lassign $label text layer x1 y1 x2 y2
        list $text $layer $x1 [snap [expr {$y1 + $dy}]] $x2 [snap [expr {$y2 + $dy}]]
    }]
    lassign [dict get $layout box] x1 y1 x2 y2
    dict set layout shapes $shapes
    dict set layout labels $labels
    dict set layout box [list $x1 [snap [expr {$y1 + $dy}]] $x2 [snap [expr {$y2 + $dy}]]]
    return $layout
}

# The nfet row in its p-tap ring below, the pfet row in its n-tap ring and
# n-well above, with A and B joined on met3 across both rings
proc reuprim::tgate_layout {parameters} {
    set length [dict get $parameters l]
    set ring [dict get $parameters ring]
    set iso [expr {[dict exists $parameters iso] && [dict get $parameters iso]}]
    set body [expr {$iso ? "BN" : "VSS"}]
    set lower [tgate_row n [dict get $parameters wn] $length [dict get $parameters nfn] EN $body $ring]

    # Isolated p-well: deep n-well under the nfet ring, in an n-well and n-tap guard
    if {$iso} {
        set dnwell [grow [dict get $lower box] [expr {[rule dnwell_to_ptap] + [rule dnwell_well_in]}]]
        set guard_inner [grow $dnwell [expr {-[rule dnwell_well_in]}]]
        set well_width [expr {[rule dnwell_well_in] + [rule dnwell_well_out]}]
        set tap_box [grow $guard_inner [expr {($well_width - $ring) / 2.0}]]
        set extra [list [rect dnwell {*}$dnwell]]
        lappend extra {*}[frame nwell $guard_inner 0 $well_width]
        lappend extra {*}[ring_shapes n $ring $tap_box 0]
        dict set lower shapes [concat $extra [dict get $lower shapes]]
        dict lappend lower labels [ring_label DNW $ring $tap_box]
        dict set lower box [grow $guard_inner $well_width]
    }
    set upper [tgate_row p [dict get $parameters wp] $length [dict get $parameters nfp] ENB VDD $ring]
    # An isolated p-well keeps other n-wells 4.5 um from its deep n-well
    set gap [expr {$iso ? [rule dnwell_to_nwell] - [rule dnwell_well_out] + [rule well_surround] + 0.1 \
                        : [rule well_surround] + 1.0}]
    set dy [expr {[lindex [dict get $lower box] 3] - [lindex [dict get $upper box] 1] + $gap}]
    set upper [shift_layout $upper $dy]

    set shapes [concat [dict get $lower shapes] [dict get $upper shapes]]
    set labels [dict get $lower labels]
    foreach label [dict get $upper labels] {
        if {[lindex $label 0] ni {A B}} {
            lappend labels $label
        }
    }

    # Straps: A near the left end of the tracks, B near the right end
    set track [rule m2_track]
    set via [rule via2]
    foreach net {A B} {
        set spans {}
        foreach label [concat [dict get $lower labels] [dict get $upper labels]] {
            lassign $label text layer x1 y1 x2 y2
            if {$text eq $net} {
                lappend spans [list $y1 $y2]
            }
        }
        set edges {}
        foreach shape $shapes {
            lassign $shape layer x1 y1 x2 y2
            foreach span $spans {
                if {$layer eq "m2" && $y1 == [lindex $span 0] && $y2 == [lindex $span 1]} {
                    lappend edges [list $x1 $x2]
                }
            }
        }
        set left [tcl::mathfunc::max {*}[lmap edge $edges {lindex $edge 0}]]
        set right [tcl::mathfunc::min {*}[lmap edge $edges {lindex $edge 1}]]
        set x1 [expr {$net eq "A" ? $left + 0.05 : $right - 0.05 - [rule m3_strap]}]
        set x2 [expr {$x1 + [rule m3_strap]}]
        set centre [expr {($x1 + $x2) / 2.0}]
        set low {}
        set high {}
        foreach span $spans {
            lassign $span y1 y2
            lappend low $y1
            lappend high $y2
            set middle [expr {($y1 + $y2) / 2.0}]
            lappend shapes [centred via2 $centre $middle $via $via]
        }
        lappend shapes [rect m3 $x1 [tcl::mathfunc::min {*}$low] $x2 [tcl::mathfunc::max {*}$high]]
    }

    lassign [dict get $lower box] x1 y1 x2 y2
    lassign [dict get $upper box] ux1 uy1 ux2 uy2
    set box [list [expr {min($x1, $ux1)}] $y1 [expr {max($x2, $ux2)}] $uy2]
    set ports [expr {$iso ? {A B EN ENB BN DNW VDD} : {A B EN ENB VSS VDD}}]
    return [dict create shapes $shapes labels $labels ports $ports \
        devices [concat [dict get $lower devices] [dict get $upper devices]] box $box]
}

proc reuprim::tgate_draw {parameters} {
    return [draw_layout [tgate_layout $parameters]]
}
