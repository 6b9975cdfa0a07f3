# Helpers shared by the command benches: environment, files and tool runs

namespace eval bench {
    variable name bench
    namespace export fail need read_file write_file run
}

# The bench's name leads every message
proc bench::init {name} {
    set ::bench::name $name
}

proc bench::fail {message} {
    puts stderr "$::bench::name: $message"
    exit 1
}

proc bench::need {variable} {
    if {![info exists ::env($variable)] || $::env($variable) eq {}} {
        puts stderr "$::bench::name: $variable is not set; run this bench through signoff"
        exit 2
    }
    return $::env($variable)
}

proc bench::read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc bench::write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# A tool run with its output in a log and its messages in log.err, returned together. The two streams
# are kept apart because ngspice's notes on stderr would otherwise land inside echoed lines.
proc bench::run {log args} {
    if {[catch {exec {*}$args > $log 2> $log.err} message]} {
        fail "[file tail [lindex $args 0]] failed, see $log and $log.err: $message"
    }
    return "[read_file $log]\n[read_file $log.err]"
}
