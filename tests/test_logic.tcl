package require tcltest
namespace import ::tcltest::test

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches logiclib.tcl]

# Run alone, the scratch files still go under build/
if {[info script] eq $::argv0} {
    file mkdir [file join $root build tests]
    tcltest::configure -tmpdir [file join $root build tests]
}

proc logic_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc logic_case {name} {
    return [logic_text [file join $::root tests cases $name]]
}

# Runs benches/logic.tcl from a root and returns its exit status, its output and its errors
proc logic_bench {bench_root {folder {}}} {
    set scratch [tcltest::temporaryDirectory]
    set printed [file join $scratch logic_stdout.txt]
    set errors [file join $scratch logic_stderr.txt]
    set status 0
    set saved [array get ::env SIGNOFF_DIR]
    if {$folder eq {}} {
        unset -nocomplain ::env(SIGNOFF_DIR)
    } else {
        file delete -force $folder
        file mkdir $folder
        set ::env(SIGNOFF_DIR) $folder
    }
    if {[catch {exec tclsh [file join $bench_root benches logic.tcl] > $printed 2> $errors} message options]} {
        lassign [dict get $options -errorcode] kind pid status
        if {$kind ne "CHILDSTATUS"} {
            error "logic.tcl did not run: $message"
        }
    }
    unset -nocomplain ::env(SIGNOFF_DIR)
    array set ::env $saved
    set result [list $status [logic_text $printed] [logic_text $errors]]
    file delete $printed $errors
    return $result
}

# A copy of what the bench reads, damaged by a string map on one file
proc damaged_root {name path map} {
    set copy [file join [tcltest::temporaryDirectory] $name]
    file delete -force $copy
    foreach part {benches/logic.tcl benches/benchlib.tcl benches/logiclib.tcl benches/logic_tb.sv benches/reset_tb.sv
                  benches/tm_checks.svh rtl/tm_seq.sv model/ccl_lpf3.sv model/ccl_lpf3_typical.params
                  build/logic/tm_seq.v} {
        file mkdir [file dirname [file join $copy $part]]
        file copy [file join $::root $part] [file join $copy $part]
    }
    set text [logic_text [file join $copy $path]]
    set changed [string map $map $text]
    if {$changed eq $text} {
        error "the damage to $path changed nothing"
    }
    set channel [open [file join $copy $path] w]
    puts -nonewline $channel $changed
    close $channel
    return $copy
}

# SUMMARY LINE
test summary-known "checks and failures of a logic_tb log" -body {
    logic::summary [logic_case logic_equal_offsets.txt] logic_tb
} -result {978 2}

test failures-known "the failure count alone" -body {
    logic::failures [logic_case logic_ring_wrap.txt] reset_tb
} -result 7

test summary-missing "a log that ends on the watchdog has no count" -body {
    logic::summary [logic_case logic_watchdog.txt] reset_tb
} -returnCodes error -match glob -result "*no final count*"

test summary-other-bench "the count of another testbench is not taken" -body {
    logic::summary [logic_case logic_equal_offsets.txt] reset_tb
} -returnCodes error -match glob -result "reset_tb: no final count*"

test summary-garbled "a garbled check count fails" -body {
    logic::summary [logic_case logic_garbled.txt] logic_tb
} -returnCodes error -match glob -result "*'97B'*not a count*"

test summary-zero "a testbench that ran no check fails" -body {
    logic::summary [logic_case logic_zero.txt] reset_tb
} -returnCodes error -match glob -result "*no check ran*"

test summary-twice "a log written twice fails" -body {
    set text [logic_case logic_ring_wrap.txt]
    logic::summary $text$text reset_tb
} -returnCodes error -match glob -result "*more than once*"

test summary-lost-line "a FAIL line missing from the log fails" -body {
    logic::summary [regsub {(?n)^FAIL at 1301.*\n} [logic_case logic_equal_offsets.txt] {}] logic_tb
} -returnCodes error -match glob -result "*1 failures listed against a final count of 2*"

test summary-decimal "counts with leading zeros are decimal" -body {
    logic::summary "logic_tb: 010 checks, 00 failures\n" logic_tb
} -result {10 0}

# SUM OVER TESTBENCHES
test tally-two "failures of both testbenches add up" -body {
    logic::tally [list logic_tb [logic_case logic_equal_offsets.txt] reset_tb [logic_case logic_ring_wrap.txt]]
} -result {9 {logic_tb 978 reset_tb 36}}

test tally-one-bad "one testbench without checks fails the sum" -body {
    logic::tally [list logic_tb [logic_case logic_equal_offsets.txt] reset_tb [logic_case logic_zero.txt]]
} -returnCodes error -match glob -result "reset_tb: no check ran"

test tally-empty "no log at all fails" -body {
    logic::tally {}
} -returnCodes error -match glob -result "*no testbench log*"

# CONVEYOR OFFSETS
test offsets-written "each offset is replaced and nothing else moves" -body {
    set typical [logic_text [file join $root model ccl_lpf3_typical.params]]
    set params [logic::offsets $typical {1e-3 2e-3 3e-3 4e-3}]
    list [regexp -all -inline -line {^vos_\d .*$} $params] \
        [string equal [regsub -all -line {^vos_.*$} $params {}] [regsub -all -line {^vos_.*$} $typical {}]]
} -result {{{vos_1 1e-3} {vos_2 2e-3} {vos_3 3e-3} {vos_4 4e-3}} 1}

test offsets-missing "a parameter file without vos_3 fails" -body {
    logic::offsets "vos_1 0\nvos_2 0\nvos_4 0\n" {1e-3 2e-3 3e-3 4e-3}
} -returnCodes error -match glob -result "*vos_3 is set 0 times*"

test offsets-twice "an offset set twice fails" -body {
    logic::offsets "vos_1 0\nvos_2 0\nvos_3 0\nvos_4 0\nvos_2 1\n" {1e-3 2e-3 3e-3 4e-3}
} -returnCodes error -match glob -result "*vos_2 is set 2 times*"

# STDCELL MODELS
test cells-routed "cells of a routed netlist, escaped instance names included" -body {
    logic::used_cells {
 sg13g2_buf_2 clkbuf_0_tm_step (.A(tm_step),
    .X(clknet_0_tm_step));
 sg13g2_dfrbpq_1 \sel[0]$_DFF_PN0_  (.RESET_B(clear_n),
 sg13g2_buf_2 clkbuf_1_0__f_tm_step (.A(clknet_0_tm_step),
}
} -result {sg13g2_buf_2 sg13g2_dfrbpq_1}

test cells-none "RTL with no kit cell fails" -body {
    logic::used_cells [logic_text [file join $root rtl tm_seq.sv]]
} -returnCodes error -match glob -result "*no sg13g2 cell*"

test cells-unknown "a cell the library lacks fails" -body {
    logic::cell_models "module sg13g2_inv_1 (Y, A);\nendmodule\n" {sg13g2_inv_1 sg13g2_nokit_1}
} -returnCodes error -match glob -result "sg13g2_nokit_1 is not in the stdcell library"

# WHOLE BENCH
test bench-clean "the built tree gives both check counts and no failure" -body {
    lassign [logic_bench $root [file join [tcltest::temporaryDirectory] logic_clean]] status output
    list $status [regsub -all {= [1-9]\d*} [string trim $output] {= N}]
} -result [list 0 "logic_tb_checks = N\nreset_tb_checks = N\nfailures = 0"]

test bench-compile-error "a testbench that does not compile prints no figure" -body {
    set copy [damaged_root logic_syntax benches/logic_tb.sv {"endmodule" "endmodul"}]
    lassign [logic_bench $copy [file join $copy run]] status output errors
    list $status $output [string match "*iverilog failed*" $errors]
} -result {1 {} 1}

test bench-model-crash "a model that stops on its parameters prints no figure" -body {
    set copy [damaged_root logic_params model/ccl_lpf3_typical.params {"\nrs " "\nrsx "}]
    lassign [logic_bench $copy [file join $copy run]] status output errors
    list $status $output [string match "*vvp failed*" $errors]
} -result {1 {} 1}

test bench-no-folder "without SIGNOFF_DIR the bench refuses to run" -body {
    lindex [logic_bench $root] 0
} -result 2
