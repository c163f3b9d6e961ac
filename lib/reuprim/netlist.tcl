# Reference netlists

# Devices are {name drain gate source body model w l}, one for each finger, and
# capacitors {name top bottom w l} of cap_mim_m3_1, one for each unit
proc reuprim::netlist_text {cell ports devices {capacitors {}}} {
    set lines [list "* $cell reference netlist, written by reuprim from the cell's parameters" \
                    ".subckt $cell [join $ports]"]
    foreach device $devices {
        lassign $device name drain gate source body model width length
        lappend lines "$name $drain $gate $source $body $model w=$width l=$length"
    }
    foreach capacitor $capacitors {
        lassign $capacitor name top bottom width length
        lappend lines "$name $top $bottom sky130_fd_pr__cap_mim_m3_1 w=$width l=$length"
    }
    lappend lines ".ends $cell" ""
    return [join $lines \n]
}

proc reuprim::write_netlist {path cell ports devices {capacitors {}}} {
    set text [netlist_text $cell $ports $devices $capacitors]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}
