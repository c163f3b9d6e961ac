# Painting in Magic

namespace eval reuprim {
    # Order matters: diffusion under poly makes the gate, contacts go on
    # finished diffusion, and each via goes on the metal below it.
    variable paint_order {dnwell nwell ndiff pdiff psd nsd poly ndc pdc psc nsc pc li mcon m1 via1 m2 via2 m3 mimcap mimcc via3 m4}

    # Folder for the reference netlist that each draw writes
    variable netlist_dir .
}

proc reuprim::box_um {x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
}

# Paint shapes, then labels as ports in the given order
proc reuprim::paint_layout {layout} {
    variable paint_order
    set shapes [dict get $layout shapes]

    # Keep the caller's box, which gencell places the new instance at
    pushbox
    foreach layer $paint_order {
        foreach shape $shapes {
            if {[lindex $shape 0] eq $layer} {
                box_um {*}[lrange $shape 1 4]
                paint $layer
            }
        }
    }
    foreach shape $shapes {
        if {[lsearch -exact $paint_order [lindex $shape 0]] < 0} {
            error "no paint order for layer [lindex $shape 0]"
        }
    }

    set ports [dict get $layout ports]
    foreach label [dict get $layout labels] {
        lassign $label text layer x1 y1 x2 y2
        box_um $x1 $y1 $x2 $y2
        label $text c $layer
        set index [lsearch -exact $ports $text]
        if {$index >= 0} {
            port make [expr {$index + 1}]
        }
    }
    popbox
}

# Port boxes for placing the cell in a larger layout
proc reuprim::port_boxes {layout} {
    set result {}
    foreach label [dict get $layout labels] {
        dict set result [lindex $label 0] [lrange $label 1 5]
    }
    return $result
}

# Draw a layout into the current cell and write its reference netlist
proc reuprim::draw_layout {layout} {
    variable netlist_dir
    paint_layout $layout
    set cell [cellname list self]
    set capacitors [expr {[dict exists $layout capacitors] ? [dict get $layout capacitors] : {}}]
    write_netlist [file join $netlist_dir $cell.spice] $cell \
        [dict get $layout ports] [dict get $layout devices] $capacitors
    return [port_boxes $layout]
}
