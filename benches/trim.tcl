#!/usr/bin/env tclsh
# Trim search at 27 C and 3.3 V for the run's process corner, then the response at the run's own conditions.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches benchlib.tcl]
source [file join $root benches trimlib.tcl]
namespace import bench::need bench::read_file bench::write_file
bench::init trim

# SEARCH SETTINGS
# The target was set below 60 MHz from the typical corner's drift to its 0 C and 105 C ends (-1.00 % and
# +2.60 %) before Ra and Rb had their rsil part. With the drift cancelled the three corners land on the
# same codes with a 60 MHz target, so it was left where make between ran it.
set search_temp 27
set search_vdd 3.3
set search_vdd_lo 1.2
set target_mhz 59.52

# SWEEP
# Four decades at 100 points a decade, both ends included
set sweep "dec 100 100k 1g"
set sweep_points 401

# ARGUMENTS
# A mismatch sample keeps its draw through alterparam and reset, so it cannot search. With --table it
# takes its corner's code from the production trim table instead and prints its corner under its own name.
# With --ends, used by the between-corner sweep, one search serves a list of temperature and supply ends,
# and each end's figures carry its own suffix.
# With --wires, used by the wired sweep, each listed resistor of the extracted core gets its measured wire
# in series.
set typed 0
set ends {}
set wires {}
set usage "trim: usage: trim.tcl ?--table | ?--wires FILE? ?--ends TEMP/VDD/VDD_LO,...??"
set options $argv
while {[llength $options]} {
    set options [lassign $options option]
    switch -- $option {
        --table {
            set typed 1
        }
        --ends {
            if {![llength $options] || [catch {trim::parse_ends [lindex $options 0]} ends]} {
                puts stderr "trim: --ends: $ends"
                exit 2
            }
            set options [lrange $options 1 end]
        }
        --wires {
            if {![llength $options] || [catch {trim::read_wires [read_file [lindex $options 0]]} wires]} {
                puts stderr "trim: --wires: $wires"
                exit 2
            }
            set options [lrange $options 1 end]
        }
        default {
            puts stderr $usage
            exit 2
        }
    }
}
if {$typed && ($ends ne {} || $wires ne {})} {
    puts stderr $usage
    exit 2
}

proc run_ngspice {deck log} {
    return [bench::run $log ngspice -b $deck]
}

proc fail {message log} {
    puts stderr "trim: $message; see $log"
    exit 1
}

set header [read_file [need SIGNOFF_HEADER]]
set netlist [need SIGNOFF_NETLIST]
set folder [file normalize [need SIGNOFF_DIR]]
set stdcells $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
if {[catch {trim::core_source [read_file $netlist]} source]} {
    puts stderr "trim: $netlist: $source"
    exit 1
}
if {$wires ne {}} {
    if {[catch {trim::insert_wires [read_file $netlist] $wires} wired]} {
        puts stderr "trim: $netlist: $wired"
        exit 1
    }
    set netlist $folder/wired.spice
    write_file $netlist $wired
}
if {[catch {
    set production [trim::table [read_file [file join $root spice trim_table.spice]]]
    set table_code [trim::corner_code $production [trim::header_param $header corner_id]]
} message]} {
    puts stderr "trim: $message"
    exit 1
}

# FILTER AROUND THE LADDER
# The netlist comes first, so an extracted ccl3_core in it wins over the schematic one that the top includes.
# Reset is held, so the sequencer keeps every test gate off during the AC runs.
set circuit [string map [list @NETLIST@ $netlist @ROOT@ $root @STDCELLS@ $stdcells] {
.include "@NETLIST@"
.include "@STDCELLS@"
.include "@ROOT@/spice/ccl_lpf3.spice"
.include "@ROOT@/build/logic/tm_seq.spice"
.include "@ROOT@/benches/fixture.spice"
xdut inp out vcm ibias trim0 trim1 trim2 test_x test_y tm_en tm_step rst_n vdda vddd 0 ccl_lpf3
vsrc src 0 dc 1.0 ac 1
vrst rst_n 0 0
ven tm_en 0 0
vstep tm_step 0 0
}]

# RESPONSE DECK
# The deck writes the magnitude relative to the lowest frequency, and trimlib takes the figures from it
proc response_deck {title header code table {supply {}}} {
    global circuit sweep
    set deck "* $title\n$header\n.option klu\n.param code=$code\n$circuit\n.control\nac $sweep\n"
    append deck "let relative = vdb(out) - vdb(out)\[0\]\nwrdata $table relative\n"
    if {$supply ne {}} {
        append deck "let supply = @vdda\[dc\]\necho \"$supply = \$&supply\"\n"
    }
    return "$deck.endc\n.end\n"
}

proc response_figures {table} {
    global sweep_points
    return [trim::response_figures [trim::read_response $table $sweep_points]]
}

# SEARCH AT 27 C AND 3.3 V
if {!$typed} {
    if {[catch {trim::at_conditions $header $search_temp $search_vdd $search_vdd_lo} search_header]} {
        puts stderr "trim: $search_header"
        exit 1
    }
    file delete {*}[glob -nocomplain -directory $folder search_code*.txt]
    write_file $folder/search.sp "* trim search\n$search_header\n.option klu\n.param code=0\n$circuit
.control
op
let supply = v(vdda)
echo \"search_vdd = \$&supply\"
foreach code 0 1 2 3 4 5 6 7
  alterparam code = \$code
  reset
  ac $sweep
  let relative = vdb(out) - vdb(out)\[0\]
  wrdata $folder/search_code{\$code}.txt relative
end
.endc
.end
"
    set log [run_ngspice $folder/search.sp $folder/search.log]
    if {[catch {
        trim::check_conditions $log $search_temp $search_vdd
        trim::check_core_kept $log $source
        set table [trim::search_corners $folder $sweep_points]
        set code [trim::pick $table $target_mhz]
    } message]} {
        fail $message $folder/search.log
    }
    foreach candidate $trim::codes mhz $table {
        puts [format "search_code%d_mhz = %.4f" $candidate $mhz]
    }
    set f27 [lindex $table $code]
    puts "code = $code"
    puts "table_code = $table_code"
    puts "code_off = [expr {$code - $table_code}]"
    puts [format "f27_mhz = %.4f" $f27]
} else {
    set code $table_code
    puts "code = $code"
}

# The corner row is judged on the drawn core. With a schematic ccl3_core, the corner is printed under
# its own name and f3db_mhz stays unprinted, so that row stays open.
set corner_name [expr {$source eq "extracted" ? "f3db_mhz" : "f3db_schematic_mhz"}]

# SWEEP ENDS
# Each end runs the searched code at its own temperature and supplies, and checks in its log that they took
if {$ends ne {}} {
    foreach end $ends {
        lassign $end suffix temp vdd vdd_lo
        set table $folder/response_$suffix.txt
        file delete $table
        if {[catch {trim::at_conditions $header $temp $vdd $vdd_lo} end_header]} {
            puts stderr "trim: $end_header"
            exit 1
        }
        write_file $folder/response_$suffix.sp [response_deck "trim response, code $code, $suffix" $end_header $code $table end_vdd]
        set log [run_ngspice $folder/response_$suffix.sp $folder/response_$suffix.log]
        if {[catch {
            trim::check_conditions $log $temp $vdd end_vdd
            trim::check_core_kept $log $source
            set figures [response_figures $table]
        } message]} {
            fail $message $folder/response_$suffix.log
        }
        set corner [dict get $figures corner_mhz]
        foreach name {gain30_rel_db atten240_db peak_db} {
            puts "${name}_$suffix = [trim::spice_number [dict get $figures $name]]"
        }
        puts [format "drift_pct_%s = %.4f" $suffix [trim::drift $corner $f27]]
        puts "${corner_name}_$suffix = [trim::spice_number $corner]"
    }
    exit 0
}

# RESPONSE AT THE RUN'S CONDITIONS
# Same sweep as the search, so the drift from 27 C is not a matter of interpolation
set table $folder/response.txt
file delete $table
write_file $folder/response.sp [response_deck "trim response, code $code" $header $code $table]
set log [run_ngspice $folder/response.sp $folder/response.log]
if {[catch {
    trim::check_core_kept $log $source
    set figures [response_figures $table]
} message]} {
    fail $message $folder/response.log
}
set corner [dict get $figures corner_mhz]
foreach name {gain30_rel_db atten240_db peak_db} {
    puts "$name = [trim::spice_number [dict get $figures $name]]"
}

# TYPED-CODE RUNS
if {$typed} {
    puts "f3db_typed_mhz = [trim::spice_number $corner]"
    exit 0
}

# DRIFT FROM 27 C AND 3.3 V
puts [format "drift_pct = %.4f" [trim::drift $corner $f27]]
puts "$corner_name = [trim::spice_number $corner]"
