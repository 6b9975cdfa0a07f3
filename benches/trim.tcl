#!/usr/bin/env tclsh
# Trim search at 27 C and 3.3 V for the run's process corner, then the response at the run's own conditions.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches trimlib.tcl]

# SEARCH SETTINGS
# The target sits above 60 MHz by half the corner's drift from 27 C to the run's ends, measured at typical
set search_temp 27
set search_vdd 3.3
set search_vdd_lo 1.2
set target_mhz 59.56

proc need {name} {
    if {![info exists ::env($name)] || $::env($name) eq {}} {
        puts stderr "trim: $name is not set; run this bench through signoff"
        exit 2
    }
    return $::env($name)
}

proc read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc run_ngspice {deck log} {
    if {[catch {exec ngspice -b $deck > $log 2>@1} message]} {
        puts stderr "trim: ngspice failed on $deck: $message"
        exit 1
    }
    return [read_file $log]
}

set header [read_file [need SIGNOFF_HEADER]]
set netlist [need SIGNOFF_NETLIST]
set folder [need SIGNOFF_DIR]
set stdcells $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

# FILTER AROUND THE LADDER
# Reset is held, so the sequencer keeps every test gate off during the AC runs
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

# SEARCH AT 27 C AND 3.3 V
set search_header $header
foreach {pattern value} [list {(?m)^\.temp\s+\S+} ".temp $search_temp" \
                              {(?m)^\.param\s+vdd\s*=\s*\S+} ".param vdd=$search_vdd" \
                              {(?m)^\.param\s+vdd_lo\s*=\s*\S+} ".param vdd_lo=$search_vdd_lo"] {
    if {![regsub $pattern $search_header $value search_header]} {
        puts stderr "trim: the header has no line for '$value'"
        exit 1
    }
}
write_file $folder/search.sp "* trim search\n$search_header\n.param code=0\n$circuit
.control
op
let supply = v(vdda)
echo \"search_vdd = \$&supply\"
foreach code 0 1 2 3 4 5 6 7
  alterparam code = \$code
  reset
  ac dec 50 100k 1g
  let relative = vdb(out) - vdb(out)\[0\]
  meas ac corner when relative=-3.0103 fall=1
  echo \"f3db_code\$code = \$&corner\"
end
.endc
.end
"
set log [run_ngspice $folder/search.sp $folder/search.log]
if {[catch {
    trim::check_conditions $log $search_temp $search_vdd
    set table [trim::search_table $log]
    set code [trim::pick $table $target_mhz]
} message]} {
    puts stderr "trim: $message; see $folder/search.log"
    exit 1
}
foreach candidate $trim::codes mhz $table {
    puts [format "search_code%d_mhz = %.4f" $candidate $mhz]
}
puts "code = $code"
puts [format "f27_mhz = %.4f" [lindex $table $code]]

# RESPONSE AT THE RUN'S CONDITIONS
write_file $folder/response.sp "* trim response, code $code\n$header\n.param code=$code\n$circuit
.control
ac dec 100 100k 1g
let relative = vdb(out) - vdb(out)\[0\]
meas ac corner when relative=-3.0103 fall=1
meas ac gain30 find relative at=30e6
meas ac gain240 find relative at=240e6
let corner_mhz = corner/1e6
let attenuation = -gain240
echo \"f3db_mhz = \$&corner_mhz\"
echo \"gain30_rel_db = \$&gain30\"
echo \"atten240_db = \$&attenuation\"
.endc
.end
"
set log [run_ngspice $folder/response.sp $folder/response.log]
if {[catch {
    set corner [trim::figure $log f3db_mhz]
    foreach name {gain30_rel_db atten240_db} {
        puts "$name = [trim::figure $log $name]"
    }
} message]} {
    puts stderr "trim: $message; see $folder/response.log"
    exit 1
}

# EXTRACTED CORE ONLY
# The corner row is judged on the drawn core. Until signoff hands this bench an extracted ccl3_core,
# the schematic corner is printed under its own name and f3db_mhz stays unprinted, so that row stays open.
if {[regexp -nocase {(?n)^\s*\.subckt\s+ccl3_core\s} [read_file $netlist]]} {
    puts "f3db_mhz = $corner"
} else {
    puts "f3db_schematic_mhz = $corner"
}
