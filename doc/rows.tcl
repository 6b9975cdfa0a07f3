#!/usr/bin/env tclsh

package require csv

set root [file normalize [file join [file dirname [info script]] ..]]
set usage "usage: tclsh doc/rows.tcl RUN_FOLDER \"RUN NAME\""
if {[llength $argv] != 2} {
    puts stderr $usage
    exit 2
}
lassign $argv run name
set values_path [file join $run spec values.csv]
set table_path [file join $run spec table.md]
foreach path [list $values_path $table_path] {
    if {![file exists $path]} {
        puts stderr "rows: $path is missing; give the folder of a whole signoff run"
        exit 1
    }
}

proc read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# ROWS OF THE CONFIGURATION
# Each [[spec]] block of the locked limits and of the project's file, in file order
proc spec_rows {path} {
    set rows {}
    set text [read_file $path]
    foreach block [lrange [split [string map {"\[\[spec\]\]" \x01} $text] \x01] 1 end] {
        set block [lindex [split [string map {"\n\[" \x02} $block] \x02] 0]
        set row [dict create min {} max {} unit {} samples {} statistic {}]
        foreach key {name figure unit statistic about} {
            if {[regexp -line "^$key\\s*=\\s*\"(\[^\"\]*)\"" $block -> value]} {
                dict set row $key $value
            }
        }
        foreach key {min max samples} {
            if {[regexp -line "^$key\\s*=\\s*(\\S+)" $block -> value]} {
                dict set row $key $value
            }
        }
        if {![dict exists $row name] || ![dict exists $row figure]} {
            error "$path: a \[\[spec\]\] block without name or figure"
        }
        lappend rows $row
    }
    return $rows
}

set rows [concat [spec_rows [file join $root signoff lpf3.limits.toml]] [spec_rows [file join $root signoff lpf3.toml]]]

# SOURCE OF EACH BENCH
set sources {
    trim "extracted core" trim_mismatch "extracted core" func "extracted core" hd3 "extracted core"
    noise "extracted core" idd "extracted core" offset "extracted core" stab "extracted core"
    powerup "extracted core" model "model against the extracted core" ccii "schematic conveyors"
    banks "schematic banks" switches "schematic gates and shifters" seq "routed sequencer netlist"
    logic "RTL and routed netlist in Icarus" flow "routed sequencer"
    wires "drawn core, wire script" coupling "extracted core"
}

# VALUES OF THE RUN
set values {}
set lines [split [string trim [read_file $values_path]] \n]
if {[::csv::split [lindex $lines 0]] ne {row where value unit netlist}} {
    puts stderr "rows: $values_path does not start with the expected header"
    exit 1
}
foreach line [lrange $lines 1 end] {
    lassign [::csv::split $line] row where value
    if {![string is double -strict $value]} {
        puts stderr "rows: $values_path: '$line' has no number"
        exit 1
    }
    set corner [lindex [split $where " ,"] 0]
    if {$corner ni {typical slow fast}} {
        puts stderr "rows: $values_path: '$line' names no corner"
        exit 1
    }
    dict lappend values $row,$corner $value
}

# Status of each row from signoff's own table, keyed by the row's description
set status {}
foreach line [split [read_file $table_path] \n] {
    set cells [lmap cell [split [string trim $line |] |] {string trim $cell}]
    if {[llength $cells] == 8 && [lindex $cells 0] ni {Row ---}} {
        dict set status [lindex $cells 0] [lindex $cells end]
    }
}

proc number {value} {
    return [format %.4g $value]
}

proc span {list} {
    set low [tcl::mathfunc::min {*}$list]
    set high [tcl::mathfunc::max {*}$list]
    if {[number $low] eq [number $high]} {
        return [number $low]
    }
    return "[number $low] to [number $high]"
}

# TABLE
set table [list "| row | limit | unit | typical | slow | fast | source | status |" "|---|---|---|---|---|---|---|---|"]
foreach row $rows {
    set row_name [dict get $row name]
    set limit {}
    if {[dict get $row min] ne {} && [dict get $row max] ne {}} {
        set limit "[dict get $row min] to [dict get $row max]"
    } elseif {[dict get $row min] ne {}} {
        set limit "at least [dict get $row min]"
    } elseif {[dict get $row max] ne {}} {
        set limit "at most [dict get $row max]"
    }
    if {[dict get $row statistic] ne {}} {
        set limit "[dict get $row statistic] $limit"
    }
    set cells {}
    foreach corner {typical slow fast} {
        lappend cells [expr {[dict exists $values $row_name,$corner] ? [span [dict get $values $row_name,$corner]] : {}}]
    }
    set bench [lindex [split [dict get $row figure] .] 0]
    set source [expr {[dict exists $sources $bench] ? [dict get $sources $bench] : $bench}]
    if {[dict get $row samples] ne {} && ![string match *mismatch $source]} {
        append source ", mismatch"
    }
    set about [dict get $row about]
    if {![dict exists $status $about]} {
        puts stderr "rows: $row_name is not in $table_path"
        exit 1
    }
    set state [string map {" on the schematic" ""} [dict get $status $about]]
    lappend table "| $row_name | $limit | [dict get $row unit] | [join $cells { | }] | $source | $state |"
}

# DATASHEET
# The table replaces the lines between its two markers
set datasheet [file join $root doc datasheet.md]
set text [read_file $datasheet]
set begin "<!-- rows: generated by doc/rows.tcl"
set end "<!-- end of rows -->"
set first [string first $begin $text]
set last [string first $end $text]
if {$first < 0 || $last < $first} {
    puts stderr "rows: $datasheet has no row markers"
    exit 1
}
set generated "$begin -->\nFrom $name, by doc/rows.tcl:\n\n[join $table \n]\n"
set text "[string range $text 0 [expr {$first - 1}]]$generated[string range $text $last end]"
set channel [open $datasheet w]
puts -nonewline $channel $text
close $channel
puts "rows: [llength $rows] rows written into $datasheet"
