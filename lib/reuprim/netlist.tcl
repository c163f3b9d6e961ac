# Reference netlists

# Devices are {name drain gate source body model w l}, one for each finger
proc reuprim::netlist_text {cell ports devices} {
    set lines [list "* $cell reference netlist, written by reuprim from the cell's parameters" \
                    ".subckt $cell [join $ports]"]
    foreach device $devices {
        lassign $device name drain gate source body model width length
        lappend lines "$name $drain $gate $source $body $model w=$width l=$length"
    }
    lappend lines ".ends $cell" ""
    return [join $lines \n]
}

proc reuprim::write_netlist {path cell ports devices} {
    set text [netlist_text $cell $ports $devices]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}
