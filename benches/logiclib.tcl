namespace eval logic {}

# FAILURE COUNT OF ONE TESTBENCH LOG
# The testbench prints a line for each failure and ends with "NAME: C checks, F failures".
# The two must agree, so a log cut short or written over never reads as a pass.
proc logic::failures {text name} {
    set totals [regexp -all -inline -line "^$name: (\\S+) checks, (\\S+) failures\$" $text]
    if {[llength $totals] == 0} {
        error "$name: no final count in the log"
    }
    if {[llength $totals] > 3} {
        error "$name: the final count is printed more than once"
    }
    lassign $totals -> checks failures
    foreach value [list $checks $failures] {
        if {![string is digit -strict $value]} {
            error "$name: '$value' in the final count is not a count"
        }
    }
    if {$checks == 0} {
        error "$name: no check ran"
    }
    set listed [regexp -all -line {^FAIL } $text]
    if {$listed != $failures} {
        error "$name: $listed failures listed against a final count of $failures"
    }
    return [expr {$failures}]
}

# STDCELL MODELS OF ONE NETLIST
# Icarus stops on the ifnone edge paths of a few kit cells, so only the cells that the netlist
# instantiates are copied out of the kit's library, each with the timescale that the library sets.
proc logic::used_cells {netlist} {
    set cells {}
    foreach {-> cell} [regexp -all -inline -line {^\s*(sg13g2_\w+)\s+[\\\w]} $netlist] {
        if {$cell ni $cells} {
            lappend cells $cell
        }
    }
    if {$cells eq {}} {
        error "the netlist instantiates no sg13g2 cell"
    }
    return [lsort $cells]
}

proc logic::cell_models {library cells} {
    set models "`timescale 1ns/10ps\n"
    foreach cell $cells {
        if {![regexp "\nmodule $cell \\(.*?\nendmodule" "\n$library" model]} {
            error "$cell is not in the stdcell library"
        }
        append models "`celldefine[string trimright $model]\n`endcelldefine\n\n"
    }
    return $models
}
