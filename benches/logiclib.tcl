namespace eval logic {}

# SUMMARY OF ONE TESTBENCH LOG
# The testbench prints a line for each failure and ends with "NAME: C checks, F failures".
# The two must agree, so a log cut short or written over never reads as a pass.
proc logic::summary {text name} {
    set totals [regexp -all -inline -line "^$name: (\\S+) checks, (\\S+) failures\$" $text]
    if {[llength $totals] == 0} {
        error "$name: no final count in the log"
    }
    if {[llength $totals] > 3} {
        error "$name: the final count is printed more than once"
    }
    set counts {}
    foreach value [lrange $totals 1 2] {
        if {![string is digit -strict $value]} {
            error "$name: '$value' in the final count is not a count"
        }
        # Read as decimal, since Tcl takes a leading zero for octal
        lappend counts [scan $value %d]
    }
    lassign $counts checks failures
    if {$checks == 0} {
        error "$name: no check ran"
    }
    set listed [regexp -all -line {^FAIL } $text]
    if {$listed != $failures} {
        error "$name: $listed failures listed against a final count of $failures"
    }
    return $counts
}

proc logic::failures {text name} {
    return [lindex [logic::summary $text $name] 1]
}

# SUM OVER TESTBENCHES
# Takes name and log pairs and gives the total failures and each testbench's checks
proc logic::tally {logs} {
    if {$logs eq {}} {
        error "no testbench log to count"
    }
    set total 0
    set checks {}
    foreach {name text} $logs {
        lassign [logic::summary $text $name] count failures
        incr total $failures
        lappend checks $name $count
    }
    return [list $total $checks]
}

# CONVEYOR OFFSETS IN A MODEL PARAMETER FILE
proc logic::offsets {params values} {
    if {[llength $values] != 4} {
        error "four conveyor offsets are needed, not [llength $values]"
    }
    set conveyor 0
    foreach value $values {
        incr conveyor
        if {![string is double -strict $value]} {
            error "offset '$value' of u$conveyor is not a number"
        }
        set count [regsub -all -line "^vos_$conveyor\\s.*\$" $params "vos_$conveyor $value" params]
        if {$count != 1} {
            error "vos_$conveyor is set $count times in the parameter file, not once"
        }
    }
    return $params
}

# STDCELL MODELS OF ONE NETLIST
# Icarus prints a "sorry" for each ifnone edge path of 17 kit cells and goes on. Only the cells
# that the netlist instantiates are copied out of the kit's library, each with the library's
# timescale, so that the compile log shows only what concerns this netlist.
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
