#!/usr/bin/env tclsh

source [file join [file dirname [info script]] sweeplib.tcl]

# PROCESS POINTS
# rppd and cap_cmim move together from their bcs to their wcs values (factor 0.9 to 1.1 each), so RC goes
# from 0.81 to 1.21 in 14 equal ratios of 2.9 %.
set steps 14
set points {}
for {set i 0} {$i <= $steps} {incr i} {
    set factor [expr {0.9 * pow(1.1 / 0.9, double($i) / $steps)}]
    lappend points [format p%02d $i] [dict create \
        rsh_rppd [format %.2f [expr {260.0 * $factor}]] \
        cap_carea [format %.5e [expr {1.5e-15 * $factor}]] \
        cap_cpara [format %.5f $factor] \
        rc [format %.4f [expr {$factor * $factor}]]]
}
set mos_corners {tt ss ff sf fs}
set ends {0 3.0 1.08  0 3.6 1.32  105 3.0 1.08  105 3.6 1.32}
set target 60.0

# RUNS
set folder [file join $sweep::root build sweeps between]
file delete -force $folder
set jobs {}
foreach mos $mos_corners {
    foreach {point values} $points {
        foreach {temp vdd vdd_lo} $ends {
            set corner [format %s_%s_t%d_v%s $mos $point $temp [string map {. {}} $vdd]]
            set name between-[string map {_ -} $corner]
            set params [dict create vdd_lo $vdd_lo]
            foreach key {rsh_rppd cap_carea cap_cpara} {
                dict set params $key [dict get $values $key]
            }
            set config [sweep::configure $folder $name [dict create name $corner process $mos vdd $vdd temp $temp params $params]]
            lappend jobs [list $corner $config trim $corner [sweep::settings trim $temp $vdd]]
            set run($corner) [list $name $mos $point $temp $vdd]
        }
    }
}
set total [llength $jobs]
set jobs [sweep::limit $jobs]
set started [clock seconds]
set results [sweep::run_all $jobs]
set minutes [expr {([clock seconds] - $started) / 60.0}]

# OVERRIDE CHECK
# The .param lines must follow the corner libraries in both decks of the run, or the point is the kit's corner.
proc override_took {folder values} {
    foreach deck {search.sp response.sp} {
        set text [sweep::read_file [file join $folder $deck]]
        set last_lib [lindex [regexp -all -indices -inline -line {^\.lib\s.*$} $text] end 0]
        foreach key {rsh_rppd cap_carea cap_cpara} {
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
set codes {}
set f27 {}
set corner_name f3db_schematic_mhz
set failures {}
set worst {}
set worst_droop {}
set least_attenuation {}
set times {}
foreach job $jobs {
    set corner [lindex $job 0]
    set result [dict get $results $corner]
    lassign $result status output seconds
    lappend times $seconds
    lassign $run($corner) name mos point temp vdd
    set values [dict get $points $point]
    set folder [sweep::run_folder $name trim $corner]
    set figures {}
    if {$folder ne {} && [file exists $folder/command.log]} {
        set figures [sweep::figures [sweep::read_file $folder/command.log]]
    }
    set corner_name [expr {[dict exists $figures f3db_mhz] ? "f3db_mhz" : "f3db_schematic_mhz"}]
    # signoff sim exits non-zero while a row of the included limits is unmeasured, so the figures decide
    if {![dict exists $figures $corner_name] || ![dict exists $figures code]} {
        set last [lindex [split [string trim $output] \n] end]
        lappend failures "$corner: the trim bench failed ($last), see [file join build signoff $name.sim.trim]"
        dict set rows $mos $point $temp/$vdd failed
        continue
    }
    set problem [override_took $folder $values]
    if {$problem ne {}} {
        lappend failures "$corner: override not applied ($problem)"
        dict set rows $mos $point $temp/$vdd failed
        continue
    }
    set f3db [dict get $figures $corner_name]
    dict set rows $mos $point $temp/$vdd $f3db
    dict lappend codes $mos/$point [dict get $figures code]
    dict lappend f27 $mos/$point [dict get $figures f27_mhz]
    set deviation [expr {100.0 * ($f3db - $target) / $target}]
    if {$worst eq {} || abs($deviation) > abs([lindex $worst 0])} {
        set worst [list $deviation $f3db $corner]
    }
    if {[dict exists $figures gain30_rel_db]} {
        set droop [dict get $figures gain30_rel_db]
        if {$worst_droop eq {} || $droop < [lindex $worst_droop 0]} {
            set worst_droop [list $droop $corner]
        }
    }
    if {[dict exists $figures atten240_db]} {
        set attenuation [dict get $figures atten240_db]
        if {$least_attenuation eq {} || $attenuation < [lindex $least_attenuation 0]} {
            set least_attenuation [list $attenuation $corner]
        }
    }
}

set whole [expr {[llength $jobs] == $total}]
set lines {}
lappend lines "Generated by benches/sweeps/between.tcl (\`make between\`) on commit [sweep::commit]."
lappend lines {} "# Trim between the sign-off corners" {}
lappend lines [format "%d of the %d runs of the trim bench took %.0f minutes with %d ngspice at a time, %d to %d s each. The corner is %s (the schematic core unless the name is f3db_mhz)." \
                   [llength $jobs] $total $minutes $sweep::lanes [tcl::mathfunc::min {*}$times] [tcl::mathfunc::max {*}$times] $corner_name] {}
lappend lines "Each run is \`signoff sim\` of the trim bench on a configuration that includes signoff/lpf3.toml and adds one corner: the MOS corner (tt, ss, ff, sf or fs), the supply and temperature end, and \`.param\` lines for rsh_rppd, cap_carea and cap_cpara after the corner libraries. rppd and cap_cmim move together from their bcs to their wcs values. The sweep checks in the search and response decks of every run that the three parameters follow the libraries with the values of the point. The code is searched at 27 °C and 3.3 V and then held at each end. The corner is in MHz at each end (temperature, supply)." {}
lappend lines "| MOS | rsh_rppd (Ω) | cap_carea (F/µm²) | cap_cpara | RC | code | f27 | 0 °C, 3.0 V | 0 °C, 3.6 V | 105 °C, 3.0 V | 105 °C, 3.6 V | worst (%) |"
lappend lines "|---|---|---|---|---|---|---|---|---|---|---|---|"
foreach mos $mos_corners {
    foreach {point values} $points {
        if {![dict exists $rows $mos $point]} {
            continue
        }
        set cells [list $mos [dict get $values rsh_rppd] [dict get $values cap_carea] [dict get $values cap_cpara] [dict get $values rc]]
        if {[dict exists $codes $mos/$point]} {
            lappend cells [join [lsort -unique [dict get $codes $mos/$point]] /]
            lappend cells [join [lsort -unique [lmap value [dict get $f27 $mos/$point] {format %.2f $value}]] /]
        } else {
            lappend cells - -
        }
        set row_worst {}
        foreach {temp vdd vdd_lo} $ends {
            if {![dict exists $rows $mos $point $temp/$vdd]} {
                lappend cells "not run"
                continue
            }
            set value [dict get $rows $mos $point $temp/$vdd]
            if {$value eq "failed"} {
                lappend cells failed
                continue
            }
            lappend cells [format %.2f $value]
            set deviation [expr {100.0 * ($value - $target) / $target}]
            if {$row_worst eq {} || abs($deviation) > abs($row_worst)} {
                set row_worst $deviation
            }
        }
        lappend cells [expr {$row_worst eq {} ? "-" : [format %+.1f $row_worst]}]
        lappend lines "| [join $cells { | }] |"
    }
}
lappend lines {} "## Result" {}
if {$worst ne {}} {
    lassign $worst deviation f3db corner
    lappend lines [format "The worst deviation from 60 MHz is %+.2f %% (%.2f MHz at %s) against the specification's 8 %%." $deviation $f3db $corner]
}
if {$worst_droop ne {}} {
    lappend lines [format "The lowest gain at 30 MHz relative to DC is %.3f dB (%s), and the least attenuation at 240 MHz is %.2f dB (%s)." \
                       {*}$worst_droop {*}$least_attenuation]
}
if {!$whole} {
    lappend lines {} "This was a partial run of [llength $jobs] of the $total runs (SWEEP_LIMIT), so it is written under build/."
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
