set cell_spice $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
set results build/flow/results/ihp-sg13g2/tm_seq/base
set out build/logic
set ports {tm_en tm_step rst_n sel}

# DEVICES OF EACH KIT CELL
set devices [dict create]
set handle [open $cell_spice r]
foreach line [split [read $handle] "\n"] {
    set line [string trim $line]
    if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> cell]} {
        dict set devices $cell 0
    } elseif {[regexp -nocase {^\.ends} $line]} {
        set cell {}
    } elseif {[info exists cell] && $cell ne {} && [regexp -nocase {^[xmrcdq]} $line]} {
        dict incr devices $cell
    }
}
close $handle

# ROUTED DESIGN
read_db $results/6_final.odb
set block [ord::get_db_block]

# CELLS WITHOUT TRANSISTORS
# The flow's own 6_final.v also leaves out antenna diodes and decaps, which do hold devices, so the
# netlist is written again here with only the empty cells (fill) removed.
set empty {}
set kept 0
foreach inst [$block getInsts] {
    set master [[$inst getMaster] getName]
    if {![dict exists $devices $master]} {
        error "$master ([$inst getName]) is not in $cell_spice"
    }
    if {[dict get $devices $master] == 0} {
        if {$master ni $empty} {
            lappend empty $master
        }
    } else {
        incr kept
    }
}
puts "tm_seq: $kept cells kept, [llength [$block getInsts]] placed, without [lsort $empty]"

set flow_netlist $out/tm_seq.flow.v
write_verilog -remove_cells $empty $flow_netlist

# PORT ORDER OF THE RTL
# The flow writes its ports as rst_n, tm_en, tm_step, sel; the testbenches and the SPICE subcircuit keep the RTL's order.
set handle [open $flow_netlist r]
set netlist [read $handle]
close $handle
file delete $flow_netlist
if {![regexp {module tm_seq\s*\(([^)]*)\);} $netlist header listed]} {
    error "no tm_seq module header in $flow_netlist"
}
set listed [regexp -all -inline {[^\s,]+} $listed]
if {[lsort $listed] ne [lsort $ports]} {
    error "the routed tm_seq has ports {$listed}, not {$ports}"
}
set header_new "module tm_seq ([join $ports {, }]);"
set netlist [string map [list $header $header_new] $netlist]

set handle [open $out/tm_seq.v w]
puts $handle "// Written by flow/netlist.tcl from the routed tm_seq ($results/6_final.odb)"
puts -nonewline $handle $netlist
close $handle
