#!/usr/bin/env tclsh

source [file join [file dirname [info script]] sweeplib.tcl]

# SIGN-OFF CORNERS
# Names, models and nominal conditions as the included limits define them
proc corners_of {path} {
    set corners {}
    set text [sweep::read_file $path]
    foreach {- body} [regexp -all -inline {\[\[corner\]\]\n((?:[^\[\n][^\n]*\n|\n)*)} $text] {
        set corner {}
        foreach {- key value} [regexp -all -inline -line {^(\w+)\s*=\s*"?([^"\n]*)"?\s*$} $body] {
            dict set corner $key $value
        }
        dict set corners [dict get $corner name] $corner
    }
    return $corners
}

set corners [corners_of [file join $sweep::root signoff lpf3.limits.toml]]
set order {typical slow fast}
set temperatures {0 27 55 80 105}
set codes {0 1 2 3 4 5 6 7}
foreach name $order {
    if {![dict exists $corners $name]} {
        puts stderr "curves: signoff/lpf3.limits.toml has no corner $name"
        exit 2
    }
}

proc models {corner} {
    set words [dict get $corner process]
    foreach key {res cap hbt} {
        if {[dict exists $corner $key]} {
            lappend words "$key [dict get $corner $key]"
        }
    }
    return [join $words {, }]
}

# Each run gets its own configuration and so its own folder under build/signoff. The magnitude deck is
# added as a bench here, so signoff/lpf3.toml keeps only the benches of its rows.
proc configure {folder name magnitude} {
    file mkdir $folder
    set lines [list "include = \"signoff/lpf3.toml\"" "name = \"$name\""]
    if {$magnitude} {
        lappend lines {} {[[bench]]} {name = "magnitude"} {deck = "benches/sweeps/magnitude.sp"}
    }
    set path [file join $folder $name.toml]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

proc figures_of {name bench corner} {
    set folder [sweep::run_folder $name $bench $corner]
    if {$folder eq {}} {
        return {}
    }
    foreach log {command.log run.log} {
        if {[file exists $folder/$log]} {
            return [sweep::figures [sweep::read_file $folder/$log]]
        }
    }
    return {}
}

set folder [file join $sweep::root build sweeps curves]
file delete -force $folder
set commit [exec git -C $sweep::root rev-parse --short HEAD]
set tree [expr {[exec git -C $sweep::root status --porcelain --untracked-files=no] eq {} ? "clean" : "dirty"}]
set started [clock seconds]
set failures {}

# TRIM AT EVERY TEMPERATURE
# Every run searches at 27 C and 3.3 V and then measures at its own temperature, so the table and the
# code come from the same runs as the drift.
set jobs {}
foreach corner $order {
    set vdd [dict get $corners $corner vdd]
    foreach temp $temperatures {
        set name curves-trim-$corner-t$temp
        set config [configure $folder $name 0]
        lappend jobs [list $corner/$temp $config trim $corner [list temp=$temp vdd=$vdd]]
    }
}
set trim_results [sweep::run_all $jobs]

foreach corner $order {
    foreach temp $temperatures {
        set figures [figures_of curves-trim-$corner-t$temp trim $corner]
        if {![dict exists $figures f3db_mhz] || ![dict exists $figures code]} {
            lappend failures "trim at $corner, $temp C: no f3db_mhz or code, see build/signoff/curves-trim-$corner-t$temp.sim.trim"
            continue
        }
        set search {}
        foreach code $codes {
            lappend search [dict get $figures search_code${code}_mhz]
        }
        set found [list [dict get $figures code] $search]
        if {[info exists picked($corner)] && $picked($corner) ne $found} {
            lappend failures "trim at $corner, $temp C: the search differs from the other temperatures"
        }
        set picked($corner) $found
        set f3db($corner/$temp) [dict get $figures f3db_mhz]
    }
}

# MAGNITUDE AT THE PICKED CODE
set jobs {}
foreach corner $order {
    if {![info exists picked($corner)]} {
        continue
    }
    set code [lindex $picked($corner) 0]
    set config [configure $folder curves-magnitude-$corner 1]
    lappend jobs [list $corner/magnitude $config magnitude $corner [list code=$code]]
}
set magnitude_results [sweep::run_all $jobs]

set grid {}
foreach corner $order {
    if {![info exists picked($corner)]} {
        continue
    }
    set name curves-magnitude-$corner
    set run [sweep::run_folder $name magnitude $corner]
    set figures [figures_of $name magnitude $corner]
    if {$run eq {} || ![file exists $run/magnitude.dat] || ![dict exists $figures code_used]} {
        lappend failures "magnitude at $corner: no magnitude.dat, see build/signoff/$name.sim.magnitude"
        continue
    }
    if {[dict get $figures code_used] != [lindex $picked($corner) 0]} {
        lappend failures "magnitude at $corner: ran at code [dict get $figures code_used]"
        continue
    }
    set frequencies {}
    set magnitude($corner) {}
    foreach line [split [string trim [sweep::read_file $run/magnitude.dat]] \n] {
        lassign $line frequency decibels
        lappend frequencies $frequency
        lappend magnitude($corner) $decibels
    }
    if {$grid eq {}} {
        set grid $frequencies
    } elseif {$grid ne $frequencies} {
        lappend failures "magnitude at $corner: frequency grid differs from the first corner"
    }
    set magnitude_corner($corner) [dict get $figures corner_mhz]
}
set seconds [expr {[clock seconds] - $started}]

# TABLES
# A failed run leaves the committed tables alone and writes what there is under build/
if {[llength $failures]} {
    set data [file join $sweep::root build sweeps curves data]
} else {
    set data [file join $sweep::root doc data]
}
file mkdir $data

proc header {conditions} {
    global commit tree seconds
    set lines [list \
        "# Generated by benches/sweeps/curves.tcl on commit $commit ($tree tree)." \
        "# Command: make curves, which runs tclsh benches/sweeps/curves.tcl with $sweep::lanes runs at once; it took [format %.1f [expr {$seconds / 60.0}]] minutes." \
        "# Each run is signoff sim -j 1 on a configuration in build/sweeps/curves that includes signoff/lpf3.toml, with ccl3_core and bias_gen from their extracted layouts."]
    foreach line $conditions {
        lappend lines "# $line"
    }
    return $lines
}

proc write_table {path lines} {
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    puts "wrote $path"
}

set conditions [list \
    "Trim search of benches/trim.tcl at 27 C and 3.3 V for each process corner, target 59.52 MHz." \
    "Corner frequency in MHz at each code, relative to the gain at 100 kHz."]
foreach corner $order {
    if {[info exists picked($corner)]} {
        lappend conditions "$corner ([models [dict get $corners $corner]]): the search picks code [lindex $picked($corner) 0]."
    }
}
set lines [header $conditions]
lappend lines "# code typical_mhz slow_mhz fast_mhz"
foreach code $codes {
    set row [list $code]
    foreach corner $order {
        lappend row [expr {[info exists picked($corner)] ? [lindex $picked($corner) 1 $code] : "nan"}]
    }
    lappend lines [join $row " "]
}
write_table [file join $data trim_codes.txt] $lines

set conditions [list \
    "Magnitude of v(out) in dB for 1 V ac at the source (benches/sweeps/magnitude.sp), test mode off, sequencer in reset." \
    "Each process corner at its own nominal temperature and supply and at the code its search picks:"]
foreach corner $order {
    if {[info exists picked($corner)]} {
        set values [dict get $corners $corner]
        set line "$corner ([models $values]), [dict get $values temp] C, [dict get $values vdd] V, code [lindex $picked($corner) 0]"
        if {[info exists magnitude_corner($corner)]} {
            append line [format ", corner %.3f MHz" $magnitude_corner($corner)]
        }
        lappend conditions $line
    }
}
set lines [header $conditions]
lappend lines "# frequency_hz typical_db slow_db fast_db"
foreach frequency $grid index [lsearch -all $grid *] {
    set row [list [format %.6e $frequency]]
    foreach corner $order {
        lappend row [expr {[info exists magnitude($corner)] ? [format %.4f [lindex $magnitude($corner) $index]] : "nan"}]
    }
    lappend lines [join $row " "]
}
write_table [file join $data magnitude.txt] $lines

set conditions [list \
    "Corner frequency in MHz (f3db_mhz of benches/trim.tcl) at each temperature, each process corner at its own nominal supply and at its code:"]
foreach corner $order {
    set values [dict get $corners $corner]
    set code [expr {[info exists picked($corner)] ? [lindex $picked($corner) 0] : "none"}]
    lappend conditions "$corner ([models $values]), [dict get $values vdd] V, code $code"
}
lappend conditions "Drift columns are in % of the corner's value at 27 C."
set lines [header $conditions]
lappend lines "# temp_c typical_mhz slow_mhz fast_mhz typical_drift_pct slow_drift_pct fast_drift_pct"
foreach temp $temperatures {
    set row [list $temp]
    set drifts {}
    foreach corner $order {
        if {[info exists f3db($corner/$temp)]} {
            lappend row $f3db($corner/$temp)
        } else {
            lappend row nan
        }
        if {[info exists f3db($corner/$temp)] && [info exists f3db($corner/27)]} {
            lappend drifts [format %+.3f [expr {100.0 * ($f3db($corner/$temp) / $f3db($corner/27) - 1.0)}]]
        } else {
            lappend drifts nan
        }
    }
    lappend lines [join [concat $row $drifts] " "]
}
write_table [file join $data corner_temperature.txt] $lines

if {[llength $failures]} {
    puts stderr "curves: runs that failed:"
    foreach failure $failures {
        puts stderr "  $failure"
    }
    exit 1
}
