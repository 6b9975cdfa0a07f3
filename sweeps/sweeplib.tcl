namespace eval sweep {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable lanes 2
}

# Every run gets a configuration of its own, so each has its own run folder under build/signoff.
# It includes the project's configuration and adds one corner.
proc sweep::configure {folder name corner} {
    variable root
    file mkdir $folder
    set lines [list "include = \"signoff/lpf3.toml\"" "name = \"$name\"" {} {[[corner]]}]
    dict for {key value} $corner {
        if {$key eq "params"} {
            set pairs {}
            dict for {parameter number} $value {
                lappend pairs "$parameter = $number"
            }
            lappend lines "params = {[join $pairs {, }]}"
        } elseif {[string is double -strict $value]} {
            lappend lines "$key = $value"
        } else {
            lappend lines "$key = \"$value\""
        }
    }
    set path [file join $folder $name.toml]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

proc sweep::read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# The run folder that signoff sim leaves for one bench at one corner
proc sweep::run_folder {name bench corner} {
    variable root
    set folders [glob -nocomplain -type d [file join $root build signoff $name.sim.$bench spec $bench $corner*]]
    if {[llength $folders] != 1} {
        return {}
    }
    return [lindex $folders 0]
}

# Figures printed as "name = number" in a run's log or a command bench's output
proc sweep::figures {text} {
    set result {}
    foreach {-> name value} [regexp -all -inline -line {^\s*([A-Za-z_][A-Za-z_0-9]*)\s*=\s*(\S+)} $text] {
        if {[string is double -strict $value]} {
            dict set result $name $value
        }
    }
    return $result
}

# RUN POOL
# Each job is one signoff sim call on one core. A bench with rows over temperature and supply gets both
# as --at, because without it signoff sim runs every end of those rows at once.
proc sweep::run_all {jobs} {
    variable lanes
    variable queue $jobs
    variable running 0
    variable results {}
    variable started [clock seconds]
    while {$running < $lanes && [llength $queue]} {
        start_next
    }
    while {$running > 0} {
        vwait sweep::running
    }
    return $results
}

proc sweep::start_next {} {
    variable root
    variable queue
    variable running
    set queue [lassign $queue job]
    lassign $job key config bench corner temp vdd
    set command [list signoff sim -j 1 $config $bench --corner $corner]
    if {$temp ne {}} {
        lappend command --at temp=$temp --at vdd=$vdd
    }
    set channel [open "|$command 2>@1" r]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list sweep::collect $channel $key {}]
    incr running
}

proc sweep::collect {channel key text} {
    variable queue
    variable running
    variable results
    variable started
    append text [read $channel]
    if {![eof $channel]} {
        fileevent $channel readable [list sweep::collect $channel $key $text]
        return
    }
    fconfigure $channel -blocking 1
    set status [catch {close $channel}]
    dict set results $key [list $status $text]
    puts stderr [format "%5d s  %-40s %s" [expr {[clock seconds] - $started}] $key [expr {$status ? "failed" : "done"}]]
    if {[llength $queue]} {
        start_next
    }
    incr running -1
}

# Which commit the netlists came from; a tree with changes says so
proc sweep::commit {} {
    variable root
    if {[catch {exec git -C $root describe --always --dirty --abbrev=12} commit]} {
        return unknown
    }
    return $commit
}

# Run count limit from SWEEP_LIMIT, for a short check while working
proc sweep::limit {jobs} {
    if {[info exists ::env(SWEEP_LIMIT)] && $::env(SWEEP_LIMIT) ne {}} {
        if {![string is integer -strict $::env(SWEEP_LIMIT)] || $::env(SWEEP_LIMIT) < 1} {
            error "SWEEP_LIMIT must be a positive count"
        }
        return [lrange $jobs 0 $::env(SWEEP_LIMIT)-1]
    }
    return $jobs
}

proc sweep::write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}
