#!/usr/bin/env tclsh
# Bias-scheme study runs

set study [file dirname [file normalize [info script]]]
set root [file dirname $study]

# Corners of the PDK's library: FET corner, resistor and capacitor corner
set corners {
    tt          {tt nom nom}
    ss_cap_high {ss high high}
    sf_cap_high {sf high high}
    ff_cap_low  {ff low low}
    fs_cap_low  {fs low low}
    fs_cap_high {fs high high}
    sf_cap_low  {sf low low}
    ss_cap_low  {ss low low}
    ff_cap_high {ff high high}
}
set locked_corners {tt ss_cap_high sf_cap_high ff_cap_low fs_cap_low}
set temperatures {-40 27 125}
set supplies {1.62 1.8 1.98}
set frequencies {1meg 2meg 5meg 10meg 20meg}

# Points of the specification, then the crossings that CI does not run
proc locked_points {} {
    global locked_corners temperatures supplies
    set points {}
    foreach corner $locked_corners {
        foreach temp $temperatures {
            foreach vdd $supplies {
                lappend points [list $corner $temp $vdd]
            }
        }
    }
    return $points
}

proc crossing_points {} {
    global temperatures supplies
    set points {}
    foreach corner {fs_cap_high sf_cap_low} {
        foreach temp $temperatures {
            foreach vdd $supplies {
                lappend points [list $corner $temp $vdd]
            }
        }
    }
    foreach vdd $supplies {
        lappend points [list ss_cap_low -40 $vdd]
    }
    lappend points {ff_cap_high 125 1.62}
    return $points
}

proc point_name {point} {
    lassign $point corner temp vdd
    return [string map {- m . p} "${corner}_${temp}_$vdd"]
}

# Settings of one run, and its name
proc run {cell point args} {
    lassign $point corner temp vdd
    set settings [dict create deck loop cell $cell corner $corner temp $temp vdd $vdd \
        freq 1meg inc 1 static 0 greset 0 seed 0]
    foreach {key value} $args {
        dict set settings $key $value
    }
    set name "${cell}_[point_name $point]"
    if {[dict get $settings deck] eq "cin"} {
        append name _cin
    } else {
        append name _[dict get $settings freq]
        append name [expr {[dict get $settings static] ? "_static" : ([dict get $settings inc] ? "_inc" : "_dec")}]
    }
    foreach key {greset vos ioff lsw cls pole rout gain_error seed} {
        if {[dict exists $settings $key] && [dict get $settings $key] ne "0"} {
            append name _$key[string map {- m . p} [dict get $settings $key]]
        }
    }
    return [list $name $settings]
}

# Every run of a point: five frequencies in both modes, the static case and Cin
proc point_runs {cell point args} {
    global frequencies
    set runs {}
    foreach freq $frequencies {
        foreach inc {1 0} {
            lappend runs {*}[run $cell $point freq $freq inc $inc {*}$args]
        }
    }
    lappend runs {*}[run $cell $point freq 20meg static 1 {*}$args]
    lappend runs {*}[run $cell $point deck cin {*}$args]
    return $runs
}

# The few runs of a point that the option comparison needs
proc short_runs {cell point args} {
    set runs {}
    foreach freq {1meg 20meg} {
        foreach inc {1 0} {
            lappend runs {*}[run $cell $point freq $freq inc $inc {*}$args]
        }
    }
    lappend runs {*}[run $cell $point freq 20meg static 1 {*}$args]
    return $runs
}

proc runs_of {set} {
    set typical {tt 27 1.8}
    set runs {}
    switch -- $set {
        smoke {
            lappend runs {*}[run antiphase $typical]
        }
        tt {
            foreach cell {antiphase bootstrap} {
                lappend runs {*}[point_runs $cell $typical]
                lappend runs {*}[run $cell $typical vos 2m] {*}[run $cell $typical ioff 10n]
            }
        }
        corners {
            foreach cell {antiphase bootstrap} {
                foreach point [concat [locked_points] [crossing_points]] {
                    lappend runs {*}[point_runs $cell $point]
                }
            }
        }
        options {
            foreach {cell greset} {antiphase -0.1 bootstrap -0.1 fallback 0} {
                foreach point [locked_points] {
                    lappend runs {*}[short_runs $cell $point greset $greset]
                }
            }
        }
        mismatch {
            foreach cell {antiphase bootstrap} {
                foreach point {{tt 27 1.8} {sf_cap_high -40 1.62}} {
                    for {set seed 1} {$seed <= 40} {incr seed} {
                        foreach inc {1 0} {
                            lappend runs {*}[run $cell $point inc $inc seed $seed]
                        }
                    }
                }
            }
        }
        dvcc {
            foreach point {{tt 27 1.8} {sf_cap_high 125 1.98} {fs_cap_low -40 1.98}} {
                foreach variant {{} {pole 20meg} {pole 100meg} {gain_error -0.03} {gain_error 0.03} {rout 1.6k}} {
                    foreach freq {1meg 20meg} {
                        foreach inc {1 0} {
                            lappend runs {*}[run antiphase $point freq $freq inc $inc {*}$variant]
                        }
                    }
                }
            }
        }
        drift {
            foreach point {{ff_cap_low 125 1.98} {sf_cap_high 125 1.98}} {
                foreach lsw {4 6 8} {
                    foreach cls {25 32} {
                        lappend runs {*}[run antiphase $point lsw $lsw cls $cls]
                    }
                }
            }
        }
        dcsplit {
            foreach cell {antiphase bootstrap} {
                foreach point {{tt 27 1.8} {ff_cap_low 125 1.98} {sf_cap_high 125 1.98}} {
                    lappend runs {*}[run $cell $point] {*}[run $cell $point vos 2m] {*}[run $cell $point ioff 10n]
                }
            }
        }
        default {
            error "unknown set \"$set\""
        }
    }
    return $runs
}

# Library lines of a corner, with mismatch when asked
proc corner_lines {corner mismatch} {
    global corners
    if {![dict exists $corners $corner]} {
        error "unknown corner \"$corner\""
    }
    lassign [dict get $corners $corner] fet res cap
    set library {$PDK_ROOT/sky130A/libs.tech/combined}
    set rescap [format "res_%s__cap_%s" [string map {nom typical} $res] [string map {nom typical} $cap]]
    set lines [list ".param MC_MM_SWITCH=$mismatch MC_PR_SWITCH=0 corner_factor=1" \
        ".param process_mc_factor=1 mismatch_factor=1"]
    foreach file [list continuous/parameters_fet_$fet continuous/parameters_res_$res \
            continuous/parameters_cap_$cap continuous/models_global continuous/models_fet \
            continuous/models_bjt continuous/models_diodes continuous/models_resistors \
            continuous/models_capacitors corners/$fet corners/$fet/specialized_cells \
            rescap/$rescap rescap/${rescap}__lin] {
        lappend lines ".include $library/$file.spice"
    }
    return [join $lines \n]
}

# Write a run's deck and .spiceinit
proc write_deck {folder settings} {
    global study
    set deck [dict get $settings deck]
    set channel [open [file join $study $deck.sp] r]
    set text [read $channel]
    close $channel
    set seed [dict get $settings seed]
    if {![string is integer -strict $seed] || $seed < 0} {
        error "seed \"$seed\" is not a whole number"
    }
    foreach {key value} $settings {
        if {$key in {deck seed} || ($deck eq "cin" && $key in {freq inc static})} {
            continue
        }
        switch -- $key {
            cell {
                set count [regsub -line {synapse_antiphase$} $text "synapse_$value" text]
            }
            corner {
                set count [regsub -line {^\.lib \S+ tt$} $text [corner_lines $value [expr {$seed > 0}]] text]
            }
            temp {
                set count [regsub -line {^\.temp \S+$} $text ".temp $value" text]
            }
            vos - ioff - lsw - cls - pole - rout - gain_error {
                set count [regsub -line {^(xsyn .* synapse_\w+.*)$} $text "\\1 $key=$value" text]
            }
            default {
                set count [regsub -line "^(\\.param .*\\m$key=)\\S+" $text "\\1$value" text]
            }
        }
        if {$count != 1} {
            error "cannot set $key in study/$deck.sp"
        }
    }
    # Seed the sample below the title line. ngspice 45 draws a new sample on
    # every run from set rndseed in .spiceinit, so the seed is never put there.
    if {$seed > 0} {
        set count [regsub {^([^\n]*\n)} $text "\\1.option seed=$seed\n" text]
        if {$count != 1} {
            error "cannot set seed in study/$deck.sp"
        }
    }
    set text [string map [list ".include synapse_study.sp" ".include [file join $study synapse_study.sp]" \
        ".include sequencer.sp" ".include [file join $study sequencer.sp]"] $text]
    set channel [open [file join $folder run.sp] w]
    puts -nonewline $channel $text
    close $channel
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1"
    close $channel
}

proc hertz {text} {
    return [expr {[string map {meg e6} $text]}]
}

# Command of one run: ngspice, then the Python measurement of its raw file
proc run_command {folder settings} {
    global root
    set script "cd [list $folder] && ngspice -b run.sp > ngspice.log 2>&1 || { echo ngspice; exit; }"
    if {[dict get $settings deck] eq "loop"} {
        set mode [expr {[dict get $settings inc] ? "inc" : "dec"}]
        set kind [expr {[dict get $settings static] ? "static" : "loop --mode $mode"}]
        append script "; start=\$(sed -n 's/^measure_start = //p' ngspice.log)" \
            "; python3 -m measure $kind --frequency [hertz [dict get $settings freq]] --start \"\$start\"" \
            " --v 'v(in)' --ref 'v(vref)' --i 'i(vsense)' loop.raw > python.txt 2>&1"
    }
    return [list env OMP_NUM_THREADS=1 PYTHONPATH=$root sh -c "$script; echo \$?"]
}

# Figures printed as name = value
proc figures_of {path} {
    set figures {}
    if {![file readable $path]} {
        return $figures
    }
    set channel [open $path r]
    foreach line [split [read $channel] \n] {
        if {[regexp {^(\w+) = (\S+)$} $line all name value]} {
            dict set figures $name $value
        }
    }
    close $channel
    return $figures
}

proc start_run {name settings} {
    global output running
    set folder [file join $output $name]
    file delete -force $folder
    file mkdir $folder
    write_deck $folder $settings
    set channel [open |[run_command $folder $settings] r]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list finish_run $channel $name $settings]
    incr running
}

proc finish_run {channel name settings} {
    global output running results failures replies finished total
    append replies($channel) [read $channel]
    if {![eof $channel]} {
        return
    }
    close $channel
    set status [string trim $replies($channel)]
    unset replies($channel)
    incr running -1
    incr finished
    set folder [file join $output $name]
    set meas [figures_of [file join $folder ngspice.log]]
    set python [figures_of [file join $folder python.txt]]
    set missing {}
    if {[dict get $settings deck] eq "loop"} {
        set required {measure_start gmax_gmin static_ratio pinch_pct lobe_pos lobe_neg iz_na
            reset_switch_na move_switch_na gate_switch_na node_drift_mv_per_us gate_drift_mv_per_us
            supply_ua node_settle_mv node_low node_high}
        set computed [expr {[dict get $settings static] ? {static_ratio} : {gmax_gmin pinch_pct lobe_pos lobe_neg}}]
    } else {
        set required {cin_1meg_ff cin_20meg_ff w0_us}
        set computed {}
    }
    foreach figure $required {
        if {![dict exists $meas $figure] || ![string is double -strict [dict get $meas $figure]]} {
            lappend missing $figure
        }
    }
    foreach figure $computed {
        if {![dict exists $python $figure]} {
            lappend missing "python $figure"
        }
    }
    if {$status ne "0" || [llength $missing] > 0} {
        puts "run: $finished/$total $name FAILED (status $status, missing [join $missing {, }])"
        incr failures
    } else {
        dict set results $name [dict create settings $settings meas $meas python $python]
        puts "run: $finished/$total $name"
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

proc value {name figure} {
    global results
    return [dict get $results $name meas $figure]
}

proc name_of {cell point args} {
    return [lindex [run $cell $point {*}$args] 0]
}

proc ratio_to_d {ratio} {
    return [expr {($ratio - 1.0) / ($ratio + 1.0)}]
}

# lobe_step_max of one point, from the .meas lobes and from Python
proc lobe_step_max {cell point} {
    global output
    set areas {}
    set arguments {}
    foreach inc {1 0} {
        set mode [expr {$inc ? "inc" : "dec"}]
        foreach freq {1meg 2meg 5meg 10meg} {
            set name [name_of $cell $point freq $freq inc $inc]
            foreach lobe {lobe_pos lobe_neg} {
                set values [expr {[dict exists $areas $mode $lobe] ? [dict get $areas $mode $lobe] : {}}]
                lappend values [value $name $lobe]
                dict set areas $mode $lobe $values
            }
            lappend arguments --run $mode [hertz $freq] [value $name measure_start] \
                [file join $output $name loop.raw]
        }
    }
    if {[catch {exec python3 -m measure lobes --v v(in) --ref v(vref) --i i(vsense) {*}$arguments 2>@1} text]
        || ![regexp -line {^lobe_step_max = (\S+)$} $text all python]} {
        error "measure lobes failed for $cell [point_name $point]: $text"
    }
    return [list [lobe_steps $areas] $python]
}

# Figures of one point that every table shows
proc point_figures {cell point} {
    set inc1 [name_of $cell $point]
    set dec1 [name_of $cell $point inc 0]
    set figures [dict create \
        d [ratio_to_d [value $inc1 gmax_gmin]] \
        gg1_inc [value $inc1 gmax_gmin] gg1_dec [value $dec1 gmax_gmin] \
        gg20_inc [value [name_of $cell $point freq 20meg] gmax_gmin] \
        gg20_dec [value [name_of $cell $point freq 20meg inc 0] gmax_gmin] \
        static20 [value [name_of $cell $point freq 20meg static 1] static_ratio] \
        pinch [expr {max([value $inc1 pinch_pct], [value $dec1 pinch_pct])}] \
        residue [value $inc1 iz_na] \
        gate_drift [value $inc1 gate_drift_mv_per_us] \
        settle [value $inc1 node_settle_mv] \
        node_low [expr {min([value $inc1 node_low], [value $dec1 node_low])}] \
        node_high [expr {max([value $inc1 node_high], [value $dec1 node_high])}]]
    return $figures
}

proc rst_table {path header rows} {
    global set
    set channel [open $path w]
    puts $channel ".. Written by study/run.tcl -set $set\n\n.. list-table::\n   :header-rows: 1\n"
    foreach row [concat [list $header] $rows] {
        set first 1
        foreach cell $row {
            puts $channel [expr {$first ? "   * - $cell" : "     - $cell"}]
            set first 0
        }
    }
    close $channel
    puts "run: table in $path"
}

# Table of the typical point
proc table_tt {} {
    global output
    set typical {tt 27 1.8}
    set rows {}
    foreach cell {antiphase bootstrap} {
        set figures [point_figures $cell $typical]
        lassign [lobe_step_max $cell $typical] lobe_meas lobe_python
        set ideal [name_of $cell $typical]
        set switches [expr {-[value $ideal reset_switch_na] - [value $ideal move_switch_na]}]
        set gate [value $ideal gate_switch_na]
        set total [expr {[dict get $figures residue] + $switches + $gate}]
        set cin [name_of $cell $typical deck cin]
        dict set rows $cell [list \
            "d at 1 MHz (from Gmax/Gmin, incremental)" [format %.3f [dict get $figures d]] \
            "Gmax/Gmin at 1 MHz, incremental / decremental" [format "%.3f / %.3f" [dict get $figures gg1_inc] [dict get $figures gg1_dec]] \
            "Gmax/Gmin at 20 MHz, incremental / decremental" [format "%.4f / %.4f" [dict get $figures gg20_inc] [dict get $figures gg20_dec]] \
            "static ratio at 20 MHz (integrator in reset)" [format %.4f [dict get $figures static20]] \
            "pinch residual at 1 MHz, worse mode (%)" [format %.3f [dict get $figures pinch]] \
            "lobe_step_max over 1, 2, 5, 10 MHz (.meas / Python)" [format "%.3f / %.3f" $lobe_meas $lobe_python] \
            "Cin on IN at 1 MHz (fF)" [format %.1f [value $cin cin_1meg_ff]] \
            "W0 at the operating point (uS)" [format %.0f [value $cin w0_us]] \
            "supply current of the periphery (nA)" [format %.3f [expr {1e3 * [value $ideal supply_ua]}]] \
            "DC error into the node, incremental: resistor residue (nA)" [format %.2f [dict get $figures residue]] \
            "DC error: leakage of the node's two switches (nA)" [format %.4f $switches] \
            "DC error: multiplier-gate switch through Cls (nA)" [format %.2f $gate] \
            "DC error with an ideal DVCC, sum of the above (nA)" [format %.2f $total] \
            "DC error: DVCC X offset of 2 mV (nA)" [format %.1f [expr {[value [name_of $cell $typical vos 2m] iz_na] - [value $ideal iz_na]}]] \
            "DC error: DVCC Z offset of 10 nA (nA)" [format %.1f [expr {[value [name_of $cell $typical ioff 10n] iz_na] - [value $ideal iz_na]}]] \
            "drift of the integrating node (mV/us)" [format %.3f [value $ideal node_drift_mv_per_us]] \
            "drift of the multiplier gate against the node (mV/us)" [format %.3f [dict get $figures gate_drift]] \
        ]
    }
    set table {}
    foreach {label antiphase} [dict get $rows antiphase] {label2 bootstrap} [dict get $rows bootstrap] {
        lappend table [list $label $antiphase $bootstrap]
    }
    rst_table [file join $output tt_table.rst] {"Figure at tt, 27 C, 1.8 V" antiphase bootstrapped} $table
}

# Tables of every point, and the worst of each figure
proc table_corners {} {
    global output
    foreach cell {antiphase bootstrap} {
        set rows {}
        set summary [dict create gg1 {} gg20 {} static20 {} pinch {} lobe {} residue {} d {}]
        foreach group {locked crossing} points [list [locked_points] [crossing_points]] {
            foreach point $points {
                set figures [point_figures $cell $point]
                lassign [lobe_step_max $cell $point] lobe_meas lobe_python
                if {abs($lobe_meas - $lobe_python) > 0.01 * max($lobe_meas, $lobe_python)} {
                    puts "run: lobe_step_max of $cell [point_name $point] differs: .meas $lobe_meas, Python $lobe_python"
                    incr ::lobe_mismatches
                }
                set cin [name_of $cell $point deck cin]
                lassign $point corner temp vdd
                lappend rows [list "$corner, $temp C, $vdd V[expr {$group eq "crossing" ? " (crossing)" : ""}]" \
                    [format %.3f [dict get $figures d]] \
                    [format "%.3f / %.3f" [dict get $figures gg1_inc] [dict get $figures gg1_dec]] \
                    [format "%.4f / %.4f" [dict get $figures gg20_inc] [dict get $figures gg20_dec]] \
                    [format %.4f [dict get $figures static20]] \
                    [format %.3f [dict get $figures pinch]] \
                    [format %.3f $lobe_python] \
                    [format %.1f [value $cin cin_1meg_ff]] \
                    [format %.0f [value $cin w0_us]] \
                    [format %.2f [dict get $figures residue]] \
                    [format %.3f [dict get $figures gate_drift]] \
                    [format %.3f [dict get $figures settle]] \
                    [format "%.3f to %.3f" [dict get $figures node_low] [dict get $figures node_high]]]
                if {$group eq "locked"} {
                    foreach {key figure} {gg1 gg1_inc gg1 gg1_dec gg20 gg20_inc gg20 gg20_dec static20 static20 \
                            pinch pinch residue residue d d} {
                        dict lappend summary $key [list [dict get $figures $figure] [point_name $point]]
                    }
                    dict lappend summary lobe [list $lobe_python [point_name $point]]
                }
            }
        }
        rst_table [file join $output corners_$cell.rst] \
            {Point d "Gmax/Gmin 1 MHz inc / dec" "Gmax/Gmin 20 MHz inc / dec" "static 20 MHz" "pinch (%)" \
             lobe_step_max "Cin (fF)" "W0 (uS)" "residue (nA)" "gate drift (mV/us)" "node at release (mV from VREF)" \
             "node range (V)"} $rows
        set worst {}
        foreach {key pick label} {gg1 min "least Gmax/Gmin at 1 MHz" gg20 max "greatest Gmax/Gmin at 20 MHz" \
                static20 max "greatest static ratio at 20 MHz" pinch max "greatest pinch residual (%)" \
                lobe max "greatest lobe_step_max" residue absmax "largest resistor residue (nA)"} {
            set entries [dict get $summary $key]
            if {$pick eq "absmax"} {
                set entries [lmap entry $entries {list [expr {abs([lindex $entry 0])}] [lindex $entry 1]}]
                set pick max
            }
            set sorted [lsort -real -index 0 [expr {$pick eq "min" ? "-increasing" : "-decreasing"}] $entries]
            lappend worst [list $label [format %.4g [lindex $sorted 0 0]] [lindex $sorted 0 1]]
        }
        set ds [lsort -real -index 0 [dict get $summary d]]
        lappend worst [list "spread of d (greatest over least)" \
            [format %.2f [expr {[lindex $ds end 0] / [lindex $ds 0 0]}]] "[lindex $ds end 1] over [lindex $ds 0 1]"]
        rst_table [file join $output worst_$cell.rst] {"Figure over the 45 points" Worst Point} $worst
    }
}

# Worst figures of each option over the 45 points
proc table_options {} {
    global output
    set rows {}
    foreach {cell greset label} {antiphase -0.1 "antiphase, gate reset 0.1 V lower" \
            bootstrap -0.1 "bootstrapped, gate reset 0.1 V lower" fallback 0 "fallback, gate on the node"} {
        set gg1 {}
        set gg20 {}
        set statics {}
        set ds {}
        set drifts {}
        foreach point [locked_points] {
            set inc1 [name_of $cell $point greset $greset]
            set dec1 [name_of $cell $point inc 0 greset $greset]
            lappend gg1 [value $inc1 gmax_gmin] [value $dec1 gmax_gmin]
            lappend gg20 [value [name_of $cell $point freq 20meg greset $greset] gmax_gmin] \
                [value [name_of $cell $point freq 20meg inc 0 greset $greset] gmax_gmin]
            lappend statics [value [name_of $cell $point freq 20meg static 1 greset $greset] static_ratio]
            lappend ds [ratio_to_d [value $inc1 gmax_gmin]]
            lappend drifts [value $inc1 gate_drift_mv_per_us]
        }
        set ds [lsort -real $ds]
        lappend rows [list $label [format %.3f [tcl::mathfunc::min {*}$gg1]] [format %.4f [tcl::mathfunc::max {*}$gg20]] \
            [format %.4f [tcl::mathfunc::max {*}$statics]] [format "%.3f to %.3f" [lindex $ds 0] [lindex $ds end]] \
            [expr {[lindex $ds 0] > 0 ? [format %.2f [expr {[lindex $ds end] / [lindex $ds 0]}]] : "no memory"}] \
            [format %.2f [tcl::mathfunc::max {*}[lmap drift $drifts {expr {abs($drift)}}]]]]
    }
    rst_table [file join $output options.rst] \
        {Option "least Gmax/Gmin 1 MHz" "greatest Gmax/Gmin 20 MHz" "greatest static 20 MHz" "d" "spread of d" \
         "greatest gate drift (mV/us)"} $rows
}

# Every mismatch sample
proc table_mismatch {} {
    global output
    foreach cell {antiphase bootstrap} {
        foreach point {{tt 27 1.8} {sf_cap_high -40 1.62}} {
            set rows {}
            set least {}
            set greatest {}
            for {set seed 1} {$seed <= 40} {incr seed} {
                set inc1 [name_of $cell $point seed $seed]
                set dec1 [name_of $cell $point inc 0 seed $seed]
                set pinch [expr {max([value $inc1 pinch_pct], [value $dec1 pinch_pct])}]
                lappend least [value $inc1 gmax_gmin] [value $dec1 gmax_gmin]
                lappend greatest $pinch
                lappend rows [list $seed [format %.3f [value $inc1 gmax_gmin]] [format %.3f [value $dec1 gmax_gmin]] \
                    [format %.3f $pinch] [format %.2f [value $inc1 iz_na]]]
            }
            lappend rows [list "least / greatest" [format %.3f [tcl::mathfunc::min {*}$least]] "" \
                [format %.3f [tcl::mathfunc::max {*}$greatest]] ""]
            rst_table [file join $output mismatch_${cell}_[point_name $point].rst] \
                {Seed "Gmax/Gmin 1 MHz inc" "Gmax/Gmin 1 MHz dec" "pinch (%)" "DC into node, inc (nA)"} $rows
        }
    }
}

# Gmax/Gmin against the DVCC's pole, X tracking and X output resistance
proc table_dvcc {} {
    global output
    set rows {}
    foreach variant {{} {pole 20meg} {pole 100meg} {gain_error -0.03} {gain_error 0.03} {rout 1.6k}} \
            label {"as in the study (50 MHz, gain 1, 1 kohm)" "pole at 20 MHz" "pole at 100 MHz" \
                   "X and Z gain 0.97" "X and Z gain 1.03" "X output 1.6 kohm"} {
        set row [list $label]
        foreach point {{tt 27 1.8} {sf_cap_high 125 1.98} {fs_cap_low -40 1.98}} {
            set low [expr {min([value [name_of antiphase $point {*}$variant] gmax_gmin], \
                [value [name_of antiphase $point inc 0 {*}$variant] gmax_gmin])}]
            set high [expr {max([value [name_of antiphase $point freq 20meg {*}$variant] gmax_gmin], \
                [value [name_of antiphase $point freq 20meg inc 0 {*}$variant] gmax_gmin])}]
            lappend row [format "%.3f / %.4f" $low $high]
        }
        lappend rows $row
    }
    rst_table [file join $output dvcc.rst] \
        {"DVCC macro-model" "tt, 27 C, 1.8 V" "sf_cap_high, 125 C, 1.98 V" "fs_cap_low, -40 C, 1.98 V"} $rows
}

# Drift of the multiplier gate against the node for switch lengths and Cls
proc table_drift {} {
    global output
    set rows {}
    foreach point {{ff_cap_low 125 1.98} {sf_cap_high 125 1.98}} {
        foreach lsw {4 6 8} {
            foreach cls {25 32} {
                set name [name_of antiphase $point lsw $lsw cls $cls]
                lassign $point corner temp vdd
                lappend rows [list "$corner, $temp C, $vdd V" "W=0.42 L=$lsw" "${cls} x $cls um" \
                    [format %.2f [value $name gate_switch_na]] [format %.3f [value $name gate_drift_mv_per_us]] \
                    [format %.3f [value $name gmax_gmin]]]
            }
        }
    }
    rst_table [file join $output drift.rst] \
        {Point "gate switch" Cls "switch current (nA)" "gate drift (mV/us)" "Gmax/Gmin 1 MHz inc"} $rows
}

# DC error into the integrating node by source
proc table_dcsplit {} {
    global output
    set rows {}
    foreach cell {antiphase bootstrap} {
        foreach point {{tt 27 1.8} {ff_cap_low 125 1.98} {sf_cap_high 125 1.98}} {
            set ideal [name_of $cell $point]
            set switches [expr {-[value $ideal reset_switch_na] - [value $ideal move_switch_na]}]
            set gate [value $ideal gate_switch_na]
            set residue [value $ideal iz_na]
            lassign $point corner temp vdd
            lappend rows [list "$cell, $corner, $temp C, $vdd V" [format %.2f $residue] [format %.4f $switches] \
                [format %.2f $gate] [format %.2f [expr {$residue + $switches + $gate}]] \
                [format %.1f [expr {[value [name_of $cell $point vos 2m] iz_na] - $residue}]] \
                [format %.1f [expr {[value [name_of $cell $point ioff 10n] iz_na] - $residue}]] \
                [format %.3f [value $ideal gate_drift_mv_per_us]]]
        }
    }
    rst_table [file join $output dcsplit.rst] \
        {"Cell and point" "resistor residue (nA)" "node switches (nA)" "gate switch (nA)" "sum, ideal DVCC (nA)" \
         "2 mV X offset (nA)" "10 nA Z offset (nA)" "gate drift (mV/us)"} $rows
}

# Run the set
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set options [dict create -workers 2 -set tt -out ""]
    set usage [join {"usage: tclsh study/run.tcl ?-workers N? ?-set NAME? ?-out FOLDER?"
        "sets: smoke tt corners options mismatch drift dvcc dcsplit"} \n]

    # Read the options, and print the usage on a bad one
    if {[llength $argv] % 2 != 0} {
        puts stderr "run: option [lindex $argv end] needs a value\n$usage"
        exit 2
    }
    foreach {key value} $argv {
        if {![dict exists $options $key]} {
            puts stderr "run: unknown option $key\n$usage"
            exit 2
        }
        dict set options $key $value
    }
    set set [dict get $options -set]
    set workers [dict get $options -workers]
    if {![string is integer -strict $workers] || $workers < 1} {
        puts stderr "run: workers \"$workers\" is not a whole number above zero\n$usage"
        exit 2
    }
    if {[catch {runs_of $set} pending]} {
        puts stderr "run: $pending\n$usage"
        exit 2
    }
    set output [dict get $options -out]
    if {$output eq ""} {
        set output [file join $root build study $set]
    }
    set output [file normalize $output]
    file mkdir $output
    set total [expr {[llength $pending] / 2}]
    set running 0
    set finished 0
    set failures 0
    set lobe_mismatches 0
    set results {}
    puts "run: $set, $total runs on $workers workers into $output"
    launch
    vwait done
    if {$failures > 0} {
        puts "run: $failures of $total runs failed"
        exit 1
    }

    # Compare .meas with the Python figures within 1%
    set worst 0.0
    set worst_run ""
    foreach name [lsort [dict keys $results]] {
        set run [dict get $results $name]
        if {[dict get $run settings deck] ne "loop"} continue
        dict for {figure computed} [dict get $run python] {
            set measured [dict get $run meas $figure]
            set difference [difference $figure $measured $computed]
            if {$difference > $worst} {
                set worst $difference
                set worst_run "$name $figure"
            }
        }
    }
    puts [format "run: largest difference between .meas and Python: %.3f%% (%s)" [expr {100 * $worst}] $worst_run]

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

    # Tables of the set
    switch -- $set {
        tt {table_tt}
        corners {table_corners}
        options {table_options}
        mismatch {table_mismatch}
        drift {table_drift}
        dvcc {table_dvcc}
        dcsplit {table_dcsplit}
    }
    if {$worst > 0.01 || $lobe_mismatches > 0} {
        puts "run: .meas and Python differ by more than 1%"
        exit 1
    }
    exit 0
}
