set kit $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
set cell_spice $kit/spice/sg13g2_stdcell.spice
set out build/logic

# CELL PORT ORDER FROM THE KIT SPICE
# write_spice orders pins as the blackbox modules do. The Liberty cells carry
# no VDD and VSS pins, so the modules are declared from the kit's subcircuits.
set outputs {X Y Q Q_N Z GCLK L_HI L_LO SH}
set stubs ""
set handle [open $cell_spice r]
foreach line [split [read $handle] "\n"] {
    if {![regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} [string trim $line] -> name pins]} {
        continue
    }
    set pins [regexp -all -inline {\S+} $pins]
    append stubs "module $name ([join $pins {, }]);\n"
    foreach pin $pins {
        if {[lsearch -exact $outputs $pin] >= 0} {
            append stubs "  output $pin;\n"
        } else {
            append stubs "  input $pin;\n"
        }
    }
    append stubs "endmodule\n"
}
close $handle

set stub_handle [file tempfile stub_file stubs.v]
puts $stub_handle $stubs
close $stub_handle
yosys read_verilog -lib $stub_file
file delete $stub_file

# ROUTED NETLIST
yosys read_verilog $out/tm_seq.v
yosys hierarchy -check -top tm_seq

# SCALAR PORTS AND SUPPLIES
yosys cd tm_seq
yosys splitnets -ports
for {set bit 0} {$bit < 4} {incr bit} {
    yosys rename "\\sel\[$bit\]" sel$bit
}
yosys add -input vddd 1
yosys add -input vss 1

set list_handle [file tempfile list_file cells.txt]
close $list_handle
yosys tee -q -o $list_file select -list t:sg13g2_*
set list_handle [open $list_file r]
set cells [regexp -all -inline {\S+} [read $list_handle]]
close $list_handle
file delete $list_file
foreach cell $cells {
    set cell [lindex [split $cell /] end]
    yosys connect -port $cell VDD vddd
    yosys connect -port $cell VSS vss
}
yosys cd ..

# TRANSISTOR-LEVEL NETLIST
# Without the top attribute write_spice wraps the design in its own .subckt.
yosys setattr -mod -unset top tm_seq
yosys write_spice -neg vss -pos vddd $out/tm_seq.spice

set handle [open $out/tm_seq.spice r]
set netlist [read $handle]
close $handle
set handle [open $out/tm_seq.spice w]
puts -nonewline $handle "* Written by flow/spice.tcl (Yosys write_spice) from $out/tm_seq.v, the routed tm_seq\n"
set netlist [join [lrange [split $netlist "\n"] 1 end] "\n"]
regsub -all -line {^\.SUBCKT } $netlist {.subckt } netlist
regsub -all -line {^\.ENDS } $netlist {.ends } netlist
puts -nonewline $handle $netlist
close $handle
