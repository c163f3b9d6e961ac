# Active resistor sizing

namespace eval size {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]

    # Lengths that the search may give the resistor, in um
    variable grid {min 1 max 16 step 0.25}

    # Triode probe: drain-source voltage and the gate step for the slope, in V
    variable probe {vds 0.01 step 0.005}
}

proc size::fail {message} {
    error "size: $message"
}

# Read the resistor's width, count and source-gate voltage from the synapse sizes
proc size::synapse_resistor {path} {
    if {[catch {source $path} message]} {
        fail "cannot read $path: $message"
    }
    if {![info exists synapse_sizes]} {
        fail "$path sets no synapse_sizes"
    }
    set resistor [dict get $synapse_sizes resistor]
    set levels [dict get $synapse_sizes levels]
    if {[dict get $resistor gates] ne "vp" || [dict get $resistor well] ne "xref"} {
        fail "the resistor's gates must be on vp and its n-well on xref"
    }
    return [dict create w [dict get $resistor w] count [dict get $resistor count] \
        vsg [expr {[dict get $levels xref] - [dict get $levels vp]}]]
}

proc size::lengths {} {
    variable grid
    set lengths {}
    set count [expr {round(([dict get $grid max] - [dict get $grid min]) / [dict get $grid step])}]
    for {set index 0} {$index <= $count} {incr index} {
        lappend lengths [format %.2f [expr {[dict get $grid min] + $index * [dict get $grid step]}]]
    }
    return $lengths
}

proc size::label {length} {
    return l[string map {. p} $length]
}

# Deck with one pfet_01v8 finger of each grid length, source and body on XREF
#
# The drain sits 10 mV below the source, so every device is in triode, and the
# gate is stepped 2.5 mV either side of XREF - VSG for the slope.
proc size::deck {width vsg lengths corner temp} {
    variable probe
    set library [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    set vds [dict get $probe vds]
    set half [expr {[dict get $probe step] / 2.0}]
    set lines [list "active resistor triode probe" \
        ".lib $library $corner" ".temp $temp" \
        "vsource s 0 1.2" \
        "vgate g 0 [expr {1.2 - $vsg}]" \
        "vdrain d 0 [expr {1.2 - $vds}]"]
    foreach length $lengths {
        set name [label $length]
        lappend lines "vsense_$name d d_$name 0" \
            "x$name d_$name g s s sky130_fd_pr__pfet_01v8 w=$width l=$length"
    }
    lappend lines ".control"
    foreach {side offset} [list plus [expr {-$half}] minus $half] {
        lappend lines "alter vgate dc = [expr {1.2 - $vsg + $offset}]" "op"
        foreach length $lengths {
            set name [label $length]
            lappend lines "let current = abs(i(vsense_$name))" "echo \"${side}_$name = \$&current\""
        }
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

# Currents of each length from ngspice's output, {length {plus minus}}
proc size::read_currents {text lengths} {
    set figures {}
    foreach line [split $text \n] {
        if {[regexp {^(plus|minus)_(l\S+) = (.*)$} $line all side name value]} {
            if {![string is double -strict $value]} {
                fail "ngspice printed \"$value\" for ${side}_$name, which is not a number"
            }
            dict set figures ${side}_$name $value
        }
    }
    set currents {}
    foreach length $lengths {
        set pair {}
        foreach side {plus minus} {
            set key ${side}_[label $length]
            if {![dict exists $figures $key]} {
                fail "ngspice printed no $key"
            }
            lappend pair [dict get $figures $key]
        }
        dict set currents $length $pair
    }
    return $currents
}

# upCox, Vth and the pair's Req of one length, by linear extrapolation in triode
#
# Id = upCox (W/L) (VSG - Vth - VDS/2) VDS, so the slope gives upCox and the
# tangent's intercept gives Vth.  Req is the resistance from either end to the
# midpoint of the antiphase drive, 1/(2 upCox (W/L) (VSG - Vth)) with W/L of
# both PMOS together.
proc size::extract {width length count vsg plus minus} {
    variable probe
    set vds [dict get $probe vds]
    set slope [expr {($plus - $minus) / [dict get $probe step]}]
    if {$slope <= 0} {
        fail "the triode current of L=$length does not rise with VSG ($minus A to $plus A)"
    }
    set current [expr {($plus + $minus) / 2.0}]
    set upcox [expr {$slope * $length / ($width * $vds)}]
    set vth [expr {$vsg - $current / $slope - $vds / 2.0}]
    set ratio [expr {$count * $width / double($length)}]
    set req [expr {1.0 / (2.0 * $upcox * $ratio * ($vsg - $vth))}]
    return [dict create upcox $upcox vth $vth req $req]
}

# Grid length whose Req is nearest the target
proc size::choose {table target} {
    if {![string is double -strict $target] || $target <= 0} {
        fail "the target Req must be a resistance in ohm, not \"$target\""
    }
    set values [lmap {length entry} $table {dict get $entry req}]
    set low [tcl::mathfunc::min {*}$values]
    set high [tcl::mathfunc::max {*}$values]
    if {$target < $low || $target > $high} {
        fail [format "target Req %.4g ohm is outside the %.4g ohm to %.4g ohm that the length grid reaches" \
            $target $low $high]
    }
    set best ""
    foreach {length entry} $table {
        set miss [expr {abs([dict get $entry req] - $target)}]
        if {$best eq "" || $miss < $best_miss} {
            set best $length
            set best_miss $miss
        }
    }
    return $best
}

proc size::run_ngspice {folder text} {
    file mkdir $folder
    set channel [open [file join $folder probe.sp] w]
    puts -nonewline $channel $text
    close $channel
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1"
    close $channel
    set here [pwd]
    cd $folder
    set status [catch {exec env OMP_NUM_THREADS=1 ngspice -b probe.sp 2>@1} output]
    cd $here
    set channel [open [file join $folder probe.log] w]
    puts -nonewline $channel $output
    close $channel
    if {$status} {
        fail "ngspice failed on [file join $folder probe.sp] (see probe.log)"
    }
    return $output
}

proc size::sizes_text {target resistor chosen entry} {
    set width [dict get $resistor w]
    set length [expr {$chosen == round($chosen) ? int($chosen) : $chosen}]
    set primitive [format "actres_w%s_l%s_f1" [string map {. p} [format %g $width]] [string map {. p} [format %g $length]]]
    set lines [list "# Active resistor sizes" \
        "# Written by cells/dvcc/size.tcl from a triode probe at tt, 27 C; do not edit." \
        "" "set resistor_sizes \{" \
        "    w            $width" \
        "    l            $length" \
        "    count        [dict get $resistor count]" \
        "    vsg          [dict get $resistor vsg]" \
        "    primitive    $primitive" \
        [format "    req_target   %.4g" $target] \
        [format "    req_formula  %.4g" [dict get $entry req]] \
        [format "    upcox        %.4g" [dict get $entry upcox]] \
        [format "    vth          %.4f" [dict get $entry vth]] \
        "\}"]
    return [join $lines \n]\n
}

# Size the resistor for a target Req and write its sizes
proc size::main {arguments} {
    variable root
    set options [dict create -req "" -sizes [file join $root cells synapse sizes.tcl] \
        -out [file join $root cells dvcc resistor.tcl] -work [file join $root build size] \
        -corner tt -temp 27]
    if {[llength $arguments] % 2 != 0} {
        fail "usage: tclsh cells/dvcc/size.tcl -req OHMS ?-sizes FILE? ?-out FILE? ?-work FOLDER?"
    }
    foreach {key value} $arguments {
        if {![dict exists $options $key]} {
            fail "unknown option $key"
        }
        dict set options $key $value
    }
    if {![info exists ::env(PDK_ROOT)]} {
        set ::env(PDK_ROOT) /opt/pdk
    }
    set target [dict get $options -req]
    set resistor [synapse_resistor [dict get $options -sizes]]
    set lengths [lengths]
    set width [dict get $resistor w]
    set vsg [dict get $resistor vsg]

    # Probe every grid length in one run
    puts "size: probing pfet_01v8 W=$width at VSG = $vsg V, L = [lindex $lengths 0] um to [lindex $lengths end] um"
    set output [run_ngspice [dict get $options -work] \
        [deck $width $vsg $lengths [dict get $options -corner] [dict get $options -temp]]]
    set currents [read_currents $output $lengths]
    set table {}
    foreach length $lengths {
        lassign [dict get $currents $length] plus minus
        dict set table $length [extract $width $length [dict get $resistor count] $vsg $plus $minus]
    }
    set values [lmap {length entry} $table {dict get $entry req}]
    puts [format "size: the grid reaches Req %.6g ohm to %.6g ohm" \
        [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values]]

    # Choose and write
    set chosen [choose $table $target]
    set entry [dict get $table $chosen]
    puts [format "size: L = %s um gives Req %.4g ohm (target %.4g ohm), upCox %.4g A/V2, Vth %.4f V" \
        $chosen [dict get $entry req] $target [dict get $entry upcox] [dict get $entry vth]]
    set channel [open [dict get $options -out] w]
    puts -nonewline $channel [sizes_text $target $resistor $chosen $entry]
    close $channel
    puts "size: wrote [dict get $options -out]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {size::main $argv} message]} {
        puts stderr $message
        exit 1
    }
    exit 0
}
