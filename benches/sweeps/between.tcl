#!/usr/bin/env tclsh

source [file join [file dirname [info script]] sweeplib.tcl]
source [file join $sweep::root benches trimlib.tcl]

# PROCESS POINTS
# rppd and cap_cmim move together from their bcs to their wcs values (factor 0.9 to 1.1 each), so RC goes
# from 0.81 to 1.21 in 6 equal ratios of 6.9 %. rsil has its own axis at its bcs, typical and wcs sheet
# resistance, because the statistical library draws it apart from rppd.
set steps 6
set points {}
for {set i 0} {$i <= $steps} {incr i} {
    set factor [expr {0.9 * pow(1.1 / 0.9, double($i) / $steps)}]
    lappend points [format p%02d $i] [dict create \
        rsh_rppd [format %.2f [expr {260.0 * $factor}]] \
        cap_carea [format %.5e [expr {1.5e-15 * $factor}]] \
        cap_cpara [format %.5f $factor] \
        rc [format %.4f [expr {$factor * $factor}]]]
}
set rsil_values {6.02 7.0 7.98}
set overrides {rsh_rppd cap_carea cap_cpara rsh_rsil}
set mos_corners {tt ss ff sf fs}

# trim.tcl reads corner_id for the production table's code, which it prints beside its own search. A point
# takes the id of the sign-off corner with its MOS corner, and typical's for sf and fs.
set corner_ids {tt 0 ss 1 ff 2 sf 0 fs 0}
set ends [trim::parse_ends 0/3.0/1.08,0/3.6/1.32,105/3.0/1.08,105/3.6/1.32]
set target 60.0

# TRIM BENCH OVER THE ENDS
# One run searches the code once at 27 C and 3.3 V and then holds it at each end, so the run's own corner
# sits at the search conditions
set end_list [join [lmap end $ends {join [lrange $end 1 3] /}] ,]
set bench_lines [list {} {[[bench]]} {name = "trim_ends"} "command = \"tclsh benches/trim.tcl --ends $end_list\"" \
                     {cell = ["ccl3_core", "ccii_pos", "ccii_neg", "bias_gen", "cap_bank1", "cap_bank2", "cap_bank3", "tgate", "lvl_shift", "test_mux"]}]

# RUNS
set folder [file join $sweep::root build sweeps between]
file delete -force $folder
set jobs {}
foreach mos $mos_corners {
    foreach {point values} $points {
        foreach rsil $rsil_values {
            set corner [format %s_%s_r%s $mos $point [string map {. {}} [format %.2f $rsil]]]
            set name between-[string map {_ -} $corner]
            set params [dict create vdd_lo 1.2 corner_id [dict get $corner_ids $mos]]
            foreach key {rsh_rppd cap_carea cap_cpara} {
                dict set params $key [dict get $values $key]
            }
            dict set params rsh_rsil $rsil
            set config [sweep::configure $folder $name [dict create name $corner process $mos vdd 3.3 temp 27 params $params] $bench_lines]
            lappend jobs [list $corner $config trim_ends $corner [sweep::settings trim_ends 27 3.3]]
            set run($corner) [list $name $mos $point $rsil]
        }
    }
}
set total [llength $jobs]
set jobs [sweep::limit [sweep::select $jobs]]
set started [clock seconds]
set results [sweep::run_all $jobs]
set minutes [expr {([clock seconds] - $started) / 60.0}]

# OVERRIDE CHECK
# The .param lines must follow the corner libraries in the search deck and in every end's deck, or the
# point is the kit's corner
proc override_took {folder values} {
    global ends overrides
    set decks [list search.sp {*}[lmap end $ends {string cat response_[lindex $end 0].sp}]]
    foreach deck $decks {
        set path [file join $folder $deck]
        if {![file exists $path]} {
            return "no $deck"
        }
        set text [sweep::read_file $path]
        set last_lib [lindex [regexp -all -indices -inline -line {^\.lib\s.*$} $text] end 0]
        foreach key $overrides {
            if {![regexp -indices -line "^\\.param\\s+$key\\s*=\\s*(\\S+)" $text where number]} {
                return "$deck has no .param $key"
            }
            set value [string range $text {*}$number]
            if {[lindex $where 0] < $last_lib || abs($value / [dict get $values $key] - 1) > 1e-6} {
                return "$deck sets $key to $value after the libraries"
            }
        }
    }
    return {}
}

# TABLE
set rows {}
set corner_name f3db_schematic_mhz
set failures {}
set worst {}
set worst_droop {}
set least_attenuation {}
set worst_peak {}
set times {}
foreach job $jobs {
    set corner [lindex $job 0]
    lassign [dict get $results $corner] status output seconds
    lappend times $seconds
    lassign $run($corner) name mos point rsil
    set values [dict get $points $point]
    dict set values rsh_rsil $rsil
    set run_folder [sweep::run_folder $name trim_ends $corner]
    set figures {}
    if {$run_folder ne {} && [file exists $run_folder/command.log]} {
        set figures [sweep::figures [sweep::read_file $run_folder/command.log]]
    }
    set first [lindex $ends 0 0]
    set corner_name [expr {[dict exists $figures f3db_mhz_$first] ? "f3db_mhz" : "f3db_schematic_mhz"}]
    set missing {}
    foreach end $ends {
        if {![dict exists $figures ${corner_name}_[lindex $end 0]]} {
            lappend missing [lindex $end 0]
        }
    }
    if {![dict exists $figures code] || [llength $missing]} {
        set last [lindex [split [string trim $output] \n] end]
        lappend failures "$corner: the trim bench failed ($last), see [file join build signoff $name.sim.trim_ends]"
        dict set rows $mos $point $rsil failed
        continue
    }
    set problem [override_took $run_folder $values]
    if {$problem ne {}} {
        lappend failures "$corner: override not applied ($problem)"
        dict set rows $mos $point $rsil failed
        continue
    }
    set row [dict create code [dict get $figures code] f27 [dict get $figures f27_mhz]]
    foreach end $ends {
        set suffix [lindex $end 0]
        set f3db [dict get $figures ${corner_name}_$suffix]
        dict set row $suffix $f3db
        set where ${corner}_$suffix
        set deviation [expr {100.0 * ($f3db - $target) / $target}]
        if {$worst eq {} || abs($deviation) > abs([lindex $worst 0])} {
            set worst [list $deviation $f3db $where]
        }
        if {[dict exists $figures gain30_rel_db_$suffix]} {
            set droop [dict get $figures gain30_rel_db_$suffix]
            if {$worst_droop eq {} || $droop < [lindex $worst_droop 0]} {
                set worst_droop [list $droop $where]
            }
        }
        if {[dict exists $figures atten240_db_$suffix]} {
            set attenuation [dict get $figures atten240_db_$suffix]
            if {$least_attenuation eq {} || $attenuation < [lindex $least_attenuation 0]} {
                set least_attenuation [list $attenuation $where]
            }
        }
        if {[dict exists $figures peak_db_$suffix]} {
            set peak [dict get $figures peak_db_$suffix]
            if {$worst_peak eq {} || $peak > [lindex $worst_peak 0]} {
                set worst_peak [list $peak $where]
            }
        }
    }
    dict set rows $mos $point $rsil $row
}

set whole [expr {[llength $jobs] == $total}]
set lines {}
lappend lines "Generated by benches/sweeps/between.tcl (\`make between\`) on commit [sweep::commit]."
lappend lines {} "# Trim between the sign-off corners" {}
lappend lines [format "%d of the %d runs of the trim bench took %.0f minutes with %d ngspice at a time, %d to %d s each. The corner is %s (the schematic core unless the name is f3db_mhz)." \
                   [llength $jobs] $total $minutes $sweep::lanes [tcl::mathfunc::min {*}$times] [tcl::mathfunc::max {*}$times] $corner_name] {}
lappend lines "Each run is \`signoff sim\` of the trim bench with \`--ends\` on a configuration that includes signoff/lpf3.toml and adds one corner: the MOS corner (tt, ss, ff, sf or fs) at 27 °C and 3.3 V, and \`.param\` lines for rsh_rppd, cap_carea, cap_cpara and rsh_rsil after the corner libraries. rppd and cap_cmim move together from their bcs to their wcs values, and rsil takes its bcs, typical and wcs sheet resistance at each of them. The code is searched once at 27 °C and 3.3 V and then held at each supply and temperature end. The sweep checks in the search deck and in every end's deck that the four parameters follow the libraries with the values of the point. The corner is in MHz at each end (temperature, supply)." {}
lappend lines "| MOS | rsh_rppd (Ω) | cap_carea (F/µm²) | cap_cpara | RC | rsh_rsil (Ω/sq) | code | f27 | 0 °C, 3.0 V | 0 °C, 3.6 V | 105 °C, 3.0 V | 105 °C, 3.6 V | worst (%) |"
lappend lines "|---|---|---|---|---|---|---|---|---|---|---|---|---|"
foreach mos $mos_corners {
    foreach {point values} $points {
        foreach rsil $rsil_values {
            if {![dict exists $rows $mos $point $rsil]} {
                continue
            }
            set cells [list $mos [dict get $values rsh_rppd] [dict get $values cap_carea] [dict get $values cap_cpara] [dict get $values rc] [format %.2f $rsil]]
            set row [dict get $rows $mos $point $rsil]
            if {$row eq "failed"} {
                lappend cells - - {*}[lrepeat [llength $ends] failed] -
                lappend lines "| [join $cells { | }] |"
                continue
            }
            lappend cells [dict get $row code] [format %.2f [dict get $row f27]]
            set row_worst {}
            foreach end $ends {
                set value [dict get $row [lindex $end 0]]
                lappend cells [format %.2f $value]
                set deviation [expr {100.0 * ($value - $target) / $target}]
                if {$row_worst eq {} || abs($deviation) > abs($row_worst)} {
                    set row_worst $deviation
                }
            }
            lappend cells [format %+.1f $row_worst]
            lappend lines "| [join $cells { | }] |"
        }
    }
}
lappend lines {} "## Result" {}
if {$worst ne {}} {
    lassign $worst deviation f3db where
    lappend lines [format "The worst deviation from 60 MHz is %+.2f %% (%.2f MHz at %s) against the specification's 8 %%." $deviation $f3db $where]
}
if {$worst_droop ne {}} {
    lappend lines [format "The lowest gain at 30 MHz relative to DC is %.3f dB (%s), and the least attenuation at 240 MHz is %.2f dB (%s)." \
                       {*}$worst_droop {*}$least_attenuation]
}
if {$worst_peak ne {}} {
    lappend lines [format "The largest peak above DC is %.3f dB (%s)." {*}$worst_peak]
}
if {!$whole} {
    set mean [expr {[tcl::mathop::+ {*}$times] / double([llength $times])}]
    lappend lines {} "This was a partial run of [llength $jobs] of the $total runs (SWEEP_POINTS or SWEEP_LIMIT), so it is written under build/."
    lappend lines [format "At the mean of these runs, %.0f s, the whole sweep would take about %.0f minutes with %d at a time." \
                       $mean [expr {ceil(double($total) / $sweep::lanes) * $mean / 60.0}] $sweep::lanes]
}
if {[llength $failures]} {
    lappend lines {} "Runs that failed:" {}
    foreach failure $failures {
        lappend lines "- $failure"
    }
}
set output [sweep::write between.md $whole "[join $lines \n]\n"]
puts "wrote $output"
exit [expr {[llength $failures] > 0}]
