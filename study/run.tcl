#!/usr/bin/env tclsh
# Bias-scheme study runs
#
# Usage: tclsh study/run.tcl ?-workers N? ?-set NAME? ?-out FOLDER?
# Each run gets a folder of its own under FOLDER (build/study), a copy of
# study/loop.sp with its parameters and drive set, one ngspice thread, and
# the Python measurement of its raw file beside the .meas figures.

set study [file dirname [file normalize [info script]]]
set root [file dirname $study]

# Runs of a set: name, then deck parameters and the drive
proc runs_of {set} {
    set runs {}
    switch -- $set {
        smoke {
            lappend runs smoke {deck loop drive antiphase freq 1meg inc 1 static 0}
        }
        tt {
            foreach drive {antiphase bootstrap} {
                foreach freq {1meg 2meg 5meg 10meg 20meg} {
                    foreach mode {inc dec} {
                        lappend runs ${drive}_${freq}_$mode \
                            [list deck loop drive $drive freq $freq inc [expr {$mode eq "inc"}] static 0]
                    }
                }
                lappend runs ${drive}_20meg_static [list deck loop drive $drive freq 20meg inc 1 static 1]
                lappend runs ${drive}_1meg_vos [list deck loop drive $drive freq 1meg inc 1 static 0 vos 2m]
                lappend runs ${drive}_1meg_ioff [list deck loop drive $drive freq 1meg inc 1 static 0 ioff 10n]
                lappend runs ${drive}_cin [list deck cin drive $drive]
            }
        }
        default {
            error "unknown set \"$set\""
        }
    }
    return $runs
}

# Write a run's deck from study/loop.sp or study/cin.sp
proc write_deck {folder settings} {
    global study
    set deck [dict get $settings deck]
    set channel [open [file join $study $deck.sp] r]
    set text [read $channel]
    close $channel
    foreach {key value} $settings {
        switch -- $key {
            deck {
                continue
            }
            drive {
                set count [regsub -line {synapse_antiphase$} $text "synapse_$value" text]
            }
            vos - ioff {
                set count [regsub -line {^(xsyn .* synapse_\w+)$} $text "\\1 $key=$value" text]
            }
            default {
                set count [regsub -line "^(\\.param .*\\m$key=)\\S+" $text "\\1$value" text]
            }
        }
        if {$count != 1} {
            error "cannot set $key in study/$deck.sp"
        }
    }
    set text [string map [list ".include synapse_study.sp" ".include [file join $study synapse_study.sp]" \
        ".include sequencer.sp" ".include [file join $study sequencer.sp]"] $text]
    set channel [open [file join $folder run.sp] w]
    puts -nonewline $channel $text
    close $channel
}

# Figures printed as name = value
proc figures_of {path} {
    set figures {}
    set channel [open $path r]
    foreach line [split [read $channel] \n] {
        if {[regexp {^(\w+) = (\S+)$} $line all name value]} {
            dict set figures $name $value
        }
    }
    close $channel
    return $figures
}

# Start one run in the background; the callback collects it
proc start_run {name settings} {
    global output running
    set folder [file join $output $name]
    file delete -force $folder
    file mkdir $folder
    write_deck $folder $settings
    set command [list env OMP_NUM_THREADS=1 sh -c \
        "cd [list $folder] && ngspice -b run.sp > ngspice.log 2>&1; echo \$?"]
    set channel [open |$command r]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list finish_run $channel $name $settings]
    incr running
}

proc finish_run {channel name settings} {
    global output running results failures replies
    append replies($channel) [read $channel]
    if {![eof $channel]} {
        return
    }
    close $channel
    set status [string trim $replies($channel)]
    unset replies($channel)
    incr running -1
    set folder [file join $output $name]
    set figures [figures_of [file join $folder ngspice.log]]
    set missing {}
    if {[dict get $settings deck] eq "loop"} {
        set required {measure_start gmax_gmin static_ratio pinch_pct lobe_pos lobe_neg iz_na
            reset_switch_na move_switch_na gate_switch_na node_drift_mv_per_us gate_drift_mv_per_us supply_ua}
        if {![file exists [file join $folder loop.raw]]} {
            lappend missing loop.raw
        }
    } else {
        set required {cin_1meg_ff cin_20meg_ff w0_us}
    }
    foreach figure $required {
        if {![dict exists $figures $figure] || ![string is double -strict [dict get $figures $figure]]} {
            lappend missing $figure
        }
    }
    if {$status ne "0" || [llength $missing] > 0} {
        puts "run: $name FAILED (ngspice status $status, missing [join $missing {, }])"
        incr failures
    } else {
        dict set results $name [list settings $settings meas $figures]
        puts "run: $name done"
    }
    launch
}

proc launch {} {
    global pending running workers
    while {$running < $workers && [llength $pending] > 0} {
        set pending [lassign $pending name settings]
        start_run $name $settings
    }
    if {$running == 0 && [llength $pending] == 0} {
        set ::done 1
    }
}

# Python measurement of one run
proc python_figures {name command} {
    global output
    set folder [file join $output $name]
    set result [catch {exec python3 -m measure {*}$command [file join $folder loop.raw] 2>@1} text]
    if {$result} {
        error "measure failed on $name: $text"
    }
    set figures {}
    foreach line [split $text \n] {
        if {[regexp {^(\w+) = (\S+)$} $line all figure value]} {
            dict set figures $figure $value
        }
    }
    return $figures
}

proc hertz {text} {
    return [expr {[string map {meg e6} $text]}]
}

# Relative difference of a .meas figure and its Python value
#
# A pinch residual below 1% is compared in absolute terms, to 0.01
# percentage points, because it is a small difference of two currents.
proc difference {figure measured computed} {
    foreach value [list $measured $computed] {
        if {![string is double -strict $value]} {
            error "$figure: \"$value\" is not a number"
        }
    }
    set scale [expr {max(abs($measured), abs($computed))}]
    if {$figure eq "pinch_pct"} {
        return [expr {abs($measured - $computed) / max($scale, 1.0)}]
    }
    return [expr {$scale == 0 ? 0.0 : abs($measured - $computed) / $scale}]
}

# Largest step of lobe area between neighbouring frequencies
#
# areas is a dict mode -> lobe -> areas from the lowest frequency up.  Each
# lobe's sense is its sign at the lowest frequency; a lobe that is zero or
# reversed at any frequency gives 10.
proc lobe_steps {areas} {
    set worst 0.0
    dict for {mode lobes} $areas {
        dict for {lobe values} $lobes {
            if {[llength $values] < 2} {
                error "$mode $lobe: needs areas at two frequencies or more"
            }
            set sense [expr {[lindex $values 0] > 0 ? 1 : -1}]
            set previous ""
            foreach value $values {
                set area [expr {$sense * $value}]
                if {$area <= 0} {
                    puts "run: $mode $lobe is zero or reversed"
                    return 10.0
                }
                if {$previous ne ""} {
                    set worst [expr {max($worst, $area / $previous)}]
                }
                set previous $area
            }
        }
    }
    return $worst
}

# lobe_step_max of one drive, from the .meas lobes and from Python
proc lobe_step_max {drive} {
    global results output
    set areas {}
    set arguments {}
    foreach mode {inc dec} {
        foreach freq {1meg 2meg 5meg 10meg} {
            set meas [dict get $results ${drive}_${freq}_$mode meas]
            foreach lobe {lobe_pos lobe_neg} {
                set values [expr {[dict exists $areas $mode $lobe] ? [dict get $areas $mode $lobe] : {}}]
                lappend values [dict get $meas $lobe]
                dict set areas $mode $lobe $values
            }
            lappend arguments --run $mode [hertz $freq] [dict get $meas measure_start] \
                [file join $output ${drive}_${freq}_$mode loop.raw]
        }
    }
    if {[catch {exec python3 -m measure lobes --v v(in) --ref v(vref) --i i(vsense) {*}$arguments 2>@1} text]
        || ![regexp -line {^lobe_step_max = (\S+)$} $text all python]} {
        error "measure lobes failed for $drive: $text"
    }
    return [list [lobe_steps $areas] $python]
}

proc value {name figure} {
    global results
    return [dict get $results $name meas $figure]
}

proc ratio_to_d {ratio} {
    return [expr {($ratio - 1.0) / ($ratio + 1.0)}]
}

# Run the set
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set options [dict create -workers 2 -set tt -out [file join $root build study]]
    foreach {key value} $argv {
        if {![dict exists $options $key]} {
            puts stderr "run: unknown option $key"
            exit 2
        }
        dict set options $key $value
    }
    set workers [dict get $options -workers]
    set output [file normalize [dict get $options -out]]
    file mkdir $output
    set pending [runs_of [dict get $options -set]]
    set total [expr {[llength $pending] / 2}]
    set running 0
    set failures 0
    set results {}
    puts "run: [dict get $options -set], $total runs on $workers workers into $output"
    launch
    vwait done
    if {$failures > 0} {
        puts "run: $failures of $total runs failed"
        exit 1
    }

    # Compare .meas with the Python figures within 1%
    set compared {}
    set worst 0.0
    cd $root
    foreach name [lsort [dict keys $results]] {
        set run [dict get $results $name]
        set settings [dict get $run settings]
        set meas [dict get $run meas]
        if {[dict get $settings deck] ne "loop"} {
            dict set results $name python {}
            continue
        }
        set mode [expr {[dict get $settings inc] ? "inc" : "dec"}]
        set common [list --frequency [hertz [dict get $settings freq]] --start [dict get $meas measure_start] \
            --v v(in) --ref v(vref) --i i(vsense)]
        if {[dict get $settings static]} {
            set python [python_figures $name [list static {*}$common]]
            set pairs {static_ratio static_ratio}
        } else {
            set python [python_figures $name [list loop --mode $mode {*}$common]]
            set pairs {gmax_gmin gmax_gmin pinch_pct pinch_pct lobe_pos lobe_pos lobe_neg lobe_neg}
        }
        foreach {measured computed} $pairs {
            set a [dict get $meas $measured]
            set b [dict get $python $computed]
            set difference [difference $measured $a $b]
            set worst [expr {max($worst, $difference)}]
            dict set compared $name $measured [list $a $b $difference]
        }
        dict set results $name python $python
    }

    puts [format "run: largest difference between .meas and Python: %.3f%%" [expr {100 * $worst}]]

    if {[dict get $options -set] eq "tt"} {
        set rows {}
        foreach drive {antiphase bootstrap} {
            lassign [lobe_step_max $drive] lobe_meas lobe_python
            set difference [expr {abs($lobe_meas - $lobe_python) / max($lobe_meas, $lobe_python)}]
            if {$difference > 0.01} {
                puts "run: lobe_step_max of $drive differs: .meas $lobe_meas, Python $lobe_python"
                set worst [expr {max($worst, $difference)}]
            }
            set ideal ${drive}_1meg_inc
            # Currents into the integrating node in the incremental run with an ideal DVCC.  The
            # switch senses count current out of the node, and the gate switch's current reaches
            # the node through the level-shift capacitor.
            set residue [value $ideal iz_na]
            set switches [expr {-[value $ideal reset_switch_na] - [value $ideal move_switch_na]}]
            set gate [value $ideal gate_switch_na]
            set total [expr {$residue + $switches + $gate}]
            set offset_x [expr {[value ${drive}_1meg_vos iz_na] - [value $ideal iz_na]}]
            set offset_z [expr {[value ${drive}_1meg_ioff iz_na] - [value $ideal iz_na]}]
            set pinch [expr {max([value ${drive}_1meg_inc pinch_pct], [value ${drive}_1meg_dec pinch_pct])}]
            dict set rows $drive [list \
                "d at 1 MHz (from Gmax/Gmin, incremental)" [format %.3f [ratio_to_d [value ${drive}_1meg_inc gmax_gmin]]] \
                "Gmax/Gmin at 1 MHz, incremental / decremental" [format "%.3f / %.3f" [value ${drive}_1meg_inc gmax_gmin] [value ${drive}_1meg_dec gmax_gmin]] \
                "Gmax/Gmin at 20 MHz, incremental / decremental" [format "%.4f / %.4f" [value ${drive}_20meg_inc gmax_gmin] [value ${drive}_20meg_dec gmax_gmin]] \
                "static ratio at 20 MHz (integrator in reset)" [format %.4f [value ${drive}_20meg_static static_ratio]] \
                "pinch residual at 1 MHz, worse mode (%)" [format %.3f $pinch] \
                "lobe_step_max over 1, 2, 5, 10 MHz (.meas / Python)" [format "%.3f / %.3f" $lobe_meas $lobe_python] \
                "Cin on IN at 1 MHz (fF)" [format %.1f [value ${drive}_cin cin_1meg_ff]] \
                "W0 at the operating point (uS)" [format %.0f [value ${drive}_cin w0_us]] \
                "supply current of the periphery (nA)" [format %.3f [expr {1e3 * [value ${drive}_1meg_inc supply_ua]}]] \
                "DC error into the node, incremental: resistor residue (nA)" [format %.2f $residue] \
                "DC error: leakage of the node's two switches (nA)" [format %.4f $switches] \
                "DC error: multiplier-gate switch through Cls (nA)" [format %.2f $gate] \
                "DC error with an ideal DVCC, sum of the above (nA)" [format %.2f $total] \
                "DC error: DVCC X offset of 2 mV (nA)" [format %.1f $offset_x] \
                "DC error: DVCC Z offset of 10 nA (nA)" [format %.1f $offset_z] \
                "drift of the integrating node (mV/us)" [format %.3f [value $ideal node_drift_mv_per_us]] \
                "drift of the multiplier gate against the node (mV/us)" [format %.3f [value $ideal gate_drift_mv_per_us]] \
            ]
        }
        set channel [open [file join $output tt_table.rst] w]
        puts $channel ".. list-table::\n   :header-rows: 1\n\n   * - Figure at tt, 27 C, 1.8 V\n     - antiphase\n     - bootstrapped"
        foreach {label antiphase} [dict get $rows antiphase] {label2 bootstrap} [dict get $rows bootstrap] {
            puts $channel "   * - $label\n     - $antiphase\n     - $bootstrap"
        }
        close $channel
        puts "run: table in [file join $output tt_table.rst]"
    }

    # Write the figures of every run
    set channel [open [file join $output figures.txt] w]
    foreach name [lsort [dict keys $results]] {
        set run [dict get $results $name]
        puts $channel "$name [dict get $run settings]"
        foreach {figure value} [dict get $run meas] {
            puts $channel "    meas $figure = $value"
        }
        foreach {figure value} [dict get $run python] {
            puts $channel "    python $figure = $value"
        }
    }
    close $channel
    puts "run: figures in [file join $output figures.txt]"
    if {$worst > 0.01} {
        puts "run: .meas and Python differ by more than 1%"
        exit 1
    }
    exit 0
}
