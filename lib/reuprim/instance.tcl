# Name, check and build of one instance

namespace eval reuprim {}

proc reuprim::name_number {value} {
    return [string map {. p - m} [format %g $value]]
}

# Rows of a folded mirror or resistor, named only when there are more than one
proc reuprim::rows_suffix {parameters} {
    if {[dict exists $parameters rows] && [dict get $parameters rows] > 1} {
        return _rows[dict get $parameters rows]
    }
    return ""
}

# Instance name made from the parameters that set the layout
proc reuprim::instance_name {generator parameters} {
    switch -- $generator {
        ccpair {
            set name [format "ccpair_%s_w%s_l%s_f%s_r%s" [dict get $parameters type] \
                [name_number [dict get $parameters w]] [name_number [dict get $parameters l]] \
                [dict get $parameters nf] [dict get $parameters rows]]
            if {[ccpair_split $parameters]} {
                append name _split
            }
            if {[dict get $parameters ring] != 0.5} {
                append name _g[name_number [dict get $parameters ring]]
            }
            return $name
        }
        mirror {
            lassign [dict get $parameters ratio] inputs outputs
            set name [format "mirror_%s_w%s_l%s_r%sx%s" [dict get $parameters type] \
                [name_number [dict get $parameters w]] [name_number [dict get $parameters l]] $inputs $outputs]
            if {[dict get $parameters cascode]} {
                append name _c
            }
            append name [rows_suffix $parameters]
            if {[dict get $parameters ring] != 0.5} {
                append name _g[name_number [dict get $parameters ring]]
            }
            return $name
        }
        actres {
            set name [format "actres_w%s_l%s_f%s" [name_number [dict get $parameters w]] \
                [name_number [dict get $parameters l]] [dict get $parameters nf]]
            append name [rows_suffix $parameters]
            if {[dict get $parameters ring] != 0.5} {
                append name _g[name_number [dict get $parameters ring]]
            }
            return $name
        }
        tgate {
            set name [format "tgate_n%s_p%s_l%s_f%sx%s" [name_number [dict get $parameters wn]] \
                [name_number [dict get $parameters wp]] [name_number [dict get $parameters l]] \
                [dict get $parameters nfn] [dict get $parameters nfp]]
            if {[dict exists $parameters iso] && [dict get $parameters iso]} {
                append name _iso
            }
            if {[dict get $parameters ring] != 0.5} {
                append name _g[name_number [dict get $parameters ring]]
            }
            return $name
        }
        mimarray {
            lassign [dict get $parameters ratio] first second
            return [format "mimarray_u%s_r%sx%s" [name_number [dict get $parameters unit]] $first $second]
        }
        ring {
            lassign [dict get $parameters box] x1 y1 x2 y2
            set name [format "ring_%s_w%s_%sx%s" [dict get $parameters tap] \
                [name_number [dict get $parameters width]] \
                [name_number [expr {$x2 - $x1}]] [name_number [expr {$y2 - $y1}]]]
            if {[ring_has_fet $parameters]} {
                append name [format "_fet_w%s_l%s" [name_number [dict get $parameters w]] \
                    [name_number [dict get $parameters l]]]
            }
            return $name
        }
    }
    error "no naming rule for generator \"$generator\""
}

# Check, draw and write one instance as .mag, .gds and .spice
#
# gencell only prints an error from _check and draws anyway, so the check
# runs here first and stops the build before anything is drawn.  The cell is
# named after the sweep and not by gencell's hash, which can give two
# parameter sets one name.
proc reuprim::build_instance {name generator parameters folder} {
    if {[info commands ::reuprim::${generator}_check] eq ""} {
        error "$name: no generator \"$generator\""
    }
    if {[catch {${generator}_check $parameters} message]} {
        error "$name: $message"
    }
    set expected [instance_name $generator $parameters]
    if {$name ne $expected} {
        error "$name: the parameters make the name \"$expected\""
    }
    if {[cellname list exists $name] != 0} {
        error "$name: the cell exists already"
    }

    variable netlist_dir
    foreach kind {mag gds spice} {
        file mkdir [file join $folder $kind]
    }
    set netlist_dir [file join $folder spice]

    cellname create $name
    load $name
    if {[cellname list self] ne $name} {
        error "$name: Magic did not open the new cell"
    }
    if {[catch {${generator}_draw $parameters} message]} {
        file delete -force [file join $netlist_dir $name.spice]
        error "$name: $message"
    }
    property library reuprim
    property gencell $generator
    property parameters $parameters

    # Save from inside the folder, because a path given to save renames the cell
    set here [pwd]
    cd [file join $folder mag]
    save $name
    cd $here
    gds write [file join $folder gds $name.gds]
    return $name
}
