#!/usr/bin/env tclsh
# Test-mode logic: the sequence around tm_seq and the model, and the reset test of the gate netlist.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches benchlib.tcl]
source [file join $root benches logiclib.tcl]

namespace import bench::fail bench::write_file bench::run
bench::init logic

# A file that cannot be read stops the bench with its reason
proc read_file {path} {
    if {[catch {bench::read_file $path} text]} {
        fail $text
    }
    return $text
}

if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq {}} {
    puts stderr "logic: SIGNOFF_DIR is not set; run this bench through signoff"
    exit 2
}
set folder [file normalize $::env(SIGNOFF_DIR)]
set kit $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
set netlist $root/build/logic/tm_seq.v
if {![file exists $netlist]} {
    fail "$netlist is missing; make logic writes it"
}
cd $folder

# MODEL PARAMETERS
# u3 and u4 both follow n2, so with equal offsets their X pins are the same and a wrong selection
# between them would pass. Offsets of 1 to 4 mV give every conveyor an X of its own.
if {[catch {logic::offsets [read_file $root/model/ccl_lpf3_typical.params] {1e-3 2e-3 3e-3 4e-3}} params]} {
    fail $params
}
write_file $folder/ccl_lpf3.params $params

# SEQUENCE ON THE RTL AND THE MODEL
# A 10 ps model step runs about five times faster than the default 2 ps. It coarsens only the
# ladder waveforms, which no check compares with the circuit.
run $folder/logic_tb_compile.log iverilog -g2012 -I $root/benches -o $folder/logic_tb.vvp \
    $root/benches/logic_tb.sv $root/rtl/tm_seq.sv $root/model/ccl_lpf3.sv
set logic_log [run $folder/logic_tb.log vvp -n $folder/logic_tb.vvp \
    +ccl_lpf3_params=$folder/ccl_lpf3.params +ccl_lpf3_step_ps=10]

# RESET TEST ON THE GATE NETLIST
if {[catch {logic::cell_models [read_file $kit/sg13g2_stdcell.v] [logic::used_cells [read_file $netlist]]} models]} {
    fail "$netlist: $models"
}
write_file $folder/cells.v $models
run $folder/reset_tb_compile.log iverilog -g2012 -I $root/benches -o $folder/reset_tb.vvp \
    $root/benches/reset_tb.sv $netlist $folder/cells.v $kit/sg13g2_udp.v
set reset_log [run $folder/reset_tb.log vvp -n $folder/reset_tb.vvp]

# FIGURES
if {[catch {logic::tally [list logic_tb $logic_log reset_tb $reset_log]} tally]} {
    fail $tally
}
lassign $tally failures checks
foreach {name count} $checks {
    puts "${name}_checks = $count"
}
puts "failures = $failures"
