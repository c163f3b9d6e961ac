# Geometry arithmetic

namespace eval reuprim {}

proc reuprim::snap {value} {
    set grid [rule grid]
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}

proc reuprim::on_grid {value step} {
    set units [expr {$value / $step}]
    return [expr {abs($units - round($units)) < 1e-6}]
}

# A shape is {layer x1 y1 x2 y2} in um, a label {text layer x1 y1 x2 y2}.
# No procedure here may call Magic: the tests draw shapes in a plain tclsh.
proc reuprim::rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    return [list $layer [snap $x1] [snap $y1] [snap $x2] [snap $y2]]
}

proc reuprim::bbox {shapes} {
    set first 1
    foreach shape $shapes {
        lassign $shape layer x1 y1 x2 y2
        if {$first} {
            lassign [list $x1 $y1 $x2 $y2] left bottom right top
            set first 0
            continue
        }
        set left [expr {min($left, $x1)}]
        set bottom [expr {min($bottom, $y1)}]
        set right [expr {max($right, $x2)}]
        set top [expr {max($top, $y2)}]
    }
    if {$first} {
        error "bbox of no shapes"
    }
    return [list $left $bottom $right $top]
}

proc reuprim::grow {box amount} {
    lassign $box x1 y1 x2 y2
    return [list [snap [expr {$x1 - $amount}]] [snap [expr {$y1 - $amount}]] \
                 [snap [expr {$x2 + $amount}]] [snap [expr {$y2 + $amount}]]]
}

# Four rectangles of the frame between box grown by inner and by outer
proc reuprim::frame {layer box inner outer} {
    lassign [grow $box $inner] ix1 iy1 ix2 iy2
    lassign [grow $box $outer] ox1 oy1 ox2 oy2
    return [list \
        [rect $layer $ox1 $oy1 $ix1 $oy2] \
        [rect $layer $ix2 $oy1 $ox2 $oy2] \
        [rect $layer $ix1 $oy1 $ix2 $iy1] \
        [rect $layer $ix1 $iy2 $ix2 $oy2]]
}

# Device layers
proc reuprim::device_layers {type} {
    switch -- $type {
        n {
            return {diff ndiff diffcont ndc tap psd tapcont psc well {} \
                    model sky130_fd_pr__nfet_01v8}
        }
        p {
            return {diff pdiff diffcont pdc tap nsd tapcont nsc well nwell \
                    model sky130_fd_pr__pfet_01v8}
        }
    }
    error "unknown device type \"$type\""
}

# Tap ring shapes around box, whose edges are the ring's inner edges
proc reuprim::ring_shapes {tap width box {fill_well 1}} {
    set surround [expr {($width - [rule contact]) / 2.0}]
    switch -- $tap {
        p {set diff psd; set cont psc}
        n {set diff nsd; set cont nsc}
        default {error "unknown tap type \"$tap\""}
    }
    set shapes {}
    if {$tap eq "n" && $fill_well} {
        lassign [grow $box [expr {$width + [rule well_surround]}]] x1 y1 x2 y2
        lappend shapes [rect nwell $x1 $y1 $x2 $y2]
    }
    lappend shapes {*}[frame $diff $box 0 $width]
    lappend shapes {*}[frame $cont $box $surround [expr {$width - $surround}]]
    lappend shapes {*}[frame li $box 0 $width]
    lappend shapes {*}[frame mcon $box $surround [expr {$width - $surround}]]
    lappend shapes {*}[frame m1 $box 0 $width]
    return $shapes
}

# Label box on the middle of the ring's left side
proc reuprim::ring_label {name width box} {
    lassign $box x1 y1 x2 y2
    set middle [expr {($y1 + $y2) / 2.0}]
    return [list $name m1 [snap [expr {$x1 - $width}]] [snap [expr {$middle - 0.1}]] \
                 [snap $x1] [snap [expr {$middle + 0.1}]]]
}

# Width of a source or drain region between two gates
proc reuprim::sd_width {length} {
    set pad [expr {max($length, [rule contact] + 2 * [rule poly_cont_surround])}]
    set width [expr {[rule contact] + 2 * [rule gate_to_cont]}]
    set width [expr {max($width, $pad + [rule poly_spacing] - $length)}]
    set width [expr {max($width, [rule via1] + [rule m1_spacing] - $length)}]
    return [format %.2f [expr {ceil($width / 0.01 - 1e-6) * 0.01}]]
}

# Rectangle centred on a point
proc reuprim::centred {layer x y width height} {
    return [rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
                        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]]
}

# Poly pad with its contact and local interconnect
proc reuprim::poly_contact {x y pad_width} {
    set cont [rule contact]
    return [list \
        [centred poly $x $y $pad_width [expr {$cont + 2 * [rule poly_cont_end]}]] \
        [centred pc $x $y $cont $cont] \
        [centred li $x $y $cont [expr {$cont + 2 * [rule li_pad_end]}]]]
}

# Diffusion contact column from y1 to y2 with local interconnect and mcon
proc reuprim::diff_contact {layer x y1 y2} {
    set cont [rule contact]
    set low [expr {min($y1, $y2)}]
    set high [expr {max($y1, $y2)}]
    set half [expr {$cont / 2.0}]
    return [list \
        [rect $layer [expr {$x - $half}] $low [expr {$x + $half}] $high] \
        [rect li [expr {$x - $half}] [expr {$low - [rule li_cont_end]}] \
                 [expr {$x + $half}] [expr {$high + [rule li_cont_end]}]] \
        [rect mcon [expr {$x - $half}] $low [expr {$x + $half}] $high]]
}

# Via from m1 to m2, centred
proc reuprim::via1 {x y} {
    return [centred via1 $x $y [rule via1] [rule via1]]
}

# Pitch, pads and tracks of a finger row, as variables for dict with
proc reuprim::finger_metrics {width length} {
    set sd [sd_width $length]
    set track [rule m2_track]
    return [dict create \
        sd $sd \
        pitch [expr {$length + $sd}] \
        half_cont [expr {[rule contact] / 2.0}] \
        half_via [expr {[rule via1] / 2.0}] \
        pad [expr {max($length, [rule contact] + 2 * [rule poly_cont_surround])}] \
        pad_half [expr {[rule contact] / 2.0 + [rule poly_cont_end]}] \
        track $track \
        track_pitch [expr {$track + [rule m2_spacing]}] \
        contact_y [expr {$width + [rule gate_to_polycont]}]]
}

# Vertical m1 strap with a via onto each m2 track span {bottom top}
proc reuprim::strap {x1 spans} {
    set x2 [expr {$x1 + [rule via1]}]
    set shapes {}
    set bottoms {}
    set tops {}
    foreach span $spans {
        lassign $span bottom top
        lappend bottoms $bottom
        lappend tops $top
        lappend shapes [via1 [expr {$x1 + [rule via1] / 2.0}] [expr {($bottom + $top) / 2.0}]]
    }
    lappend shapes [rect m1 $x1 [tcl::mathfunc::min {*}$bottoms] $x2 [tcl::mathfunc::max {*}$tops]]
    return $shapes
}
