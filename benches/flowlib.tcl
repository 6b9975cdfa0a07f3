namespace eval flow {}

proc flow::count {word what} {
    if {![string is digit -strict $word]} {
        error "$what: '$word' is not a count"
    }
    return [scan $word %d]
}

# ROUTING DRC
# The detailed router writes its report only at the end, and an empty report also means that no
# marker was written. The report is therefore held to the last count in the route log.
proc flow::route_violations {report log} {
    if {![regexp -line {^\[INFO DRT-0198\] Complete detail routing\.$} $log]} {
        error "route log: detailed routing did not complete"
    }
    set counts [regexp -all -inline -line {^\[INFO DRT-0199\]\s+Number of violations = (\S+)\.$} $log]
    if {$counts eq {}} {
        error "route log: no violation count"
    }
    set logged [count [lindex $counts end] "route log"]

    set markers 0
    set boxes 0
    foreach line [split $report \n] {
        if {[string trim $line] eq {}} {
            continue
        }
        if {[regexp {^violation type: \S} $line]} {
            incr markers
        } elseif {[regexp {^\s+srcs:} $line]} {
            continue
        } elseif {[regexp {^\s+bbox = \([-0-9.]+, [-0-9.]+\) - \([-0-9.]+, [-0-9.]+\) on Layer \S+$} $line]} {
            incr boxes
        } else {
            error "DRC report: unexpected line '$line'"
        }
    }
    if {$boxes != $markers} {
        error "DRC report: $markers violations with $boxes boxes"
    }
    if {$markers != $logged} {
        error "DRC report: $markers violations against $logged in the route log"
    }
    return $markers
}

# ANTENNAS
# check_antennas prints one net count and one pin count; a violation is a violating net.
proc flow::antenna_violations {log} {
    set nets [regexp -all -inline -line {^\[INFO ANT-0002\] Found (\S+) net violations\.$} $log]
    set pins [regexp -all -inline -line {^\[INFO ANT-0001\] Found (\S+) pin violations\.$} $log]
    if {[llength $nets] != 2 || [llength $pins] != 2} {
        error "antenna check: expected one net count and one pin count"
    }
    set nets [count [lindex $nets 1] "antenna nets"]
    set pins [count [lindex $pins 1] "antenna pins"]
    if {$pins < $nets} {
        error "antenna check: $nets violating nets but only $pins pins"
    }
    return $nets
}

# PARASITICS
# A SPEF that misses a net leaves it timed without wire load, so every driver must be annotated.
proc flow::check_annotation {log} {
    foreach kind {unannotated {partially unannotated}} {
        set found [regexp -all -inline -line "^Found (\\S+) $kind drivers\\.\$" $log]
        if {[llength $found] != 2} {
            error "timing log: no single count of $kind drivers"
        }
        if {[count [lindex $found 1] "$kind drivers"] != 0} {
            error "timing log: [lindex $found 1] $kind drivers"
        }
    }
}

# SLACK
# kind is max (setup and recovery) or min (hold and removal). OpenSTA prints INF when nothing is timed.
proc flow::worst_slack {log kind} {
    set found [regexp -all -inline -line "^worst slack $kind (\\S+)\$" $log]
    if {[llength $found] != 2} {
        error "timing log: no single worst $kind slack"
    }
    set slack [lindex $found 1]
    if {![string is double -strict $slack] || [string match -nocase *inf* $slack] || [string match -nocase *nan* $slack]} {
        error "timing log: worst $kind slack '$slack' is not a number"
    }
    return $slack
}

proc flow::worst {slacks} {
    if {$slacks eq {}} {
        error "no slack to compare"
    }
    set worst {}
    foreach slack $slacks {
        if {![string is double -strict $slack]} {
            error "'$slack' is not a slack"
        }
        if {$worst eq {} || $slack < $worst} {
            set worst $slack
        }
    }
    return $worst
}

# FRESHNESS
# Every result must exist and be at least as new as every input of the flow.
proc flow::check_fresh {results inputs} {
    set newest 0
    set newest_input {}
    foreach input $inputs {
        if {![file exists $input]} {
            error "flow input $input is missing"
        }
        if {[file mtime $input] > $newest} {
            set newest [file mtime $input]
            set newest_input $input
        }
    }
    foreach result $results {
        if {![file isfile $result]} {
            error "$result is missing; run make logic"
        }
        if {[file mtime $result] < $newest} {
            error "$result is older than $newest_input; run make logic"
        }
    }
}
