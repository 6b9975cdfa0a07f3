package require tcltest
namespace import ::tcltest::test

set root [file normalize [file join [file dirname [info script]] ..]]

# Run alone, the scratch files still go under build/
if {[info script] eq $::argv0} {
    file mkdir [file join $root build tests]
    tcltest::configure -tmpdir [file join $root build tests]
}

# A GDS of two cells, each with one SalBlock box: rppd_unit and others
proc extblock_record {type {format {}} args} {
    set data [binary format $format {*}$args]
    return [binary format SH4 [expr {4 + [string length $data]}] $type]$data
}

proc extblock_gds {} {
    set date {126 12 25 0 0 0 126 12 25 0 0 0}
    set data [extblock_record 0002 S 600]
    append data [extblock_record 0102 S12 $date] [extblock_record 0206 a* CASE]
    append data [extblock_record 0305 H32 3E4189374BC6A7EF3944B82FA09B5A51]
    foreach cell [list "rppd_unit\x00" others] {
        append data [extblock_record 0502 S12 $date] [extblock_record 0606 a* $cell]
        append data [extblock_record 0800] [extblock_record 0D02 S 28] [extblock_record 0E02 S 0]
        append data [extblock_record 1003 I10 {0 0 1000 0 1000 500 0 500 0 0}] [extblock_record 1100]
        append data [extblock_record 0800] [extblock_record 0D02 S 8] [extblock_record 0E02 S 0]
        append data [extblock_record 1003 I10 {0 0 200 0 200 200 0 200 0 0}] [extblock_record 1100]
        append data [extblock_record 0700]
    }
    append data [extblock_record 0400]
    return $data
}

proc extblock_write {name data} {
    set path [file join [tcltest::temporaryDirectory] $name]
    set channel [open $path wb]
    puts -nonewline $channel $data
    close $channel
    return $path
}

proc extblock_read {path} {
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    return $data
}

# Layer of each boundary, cell by cell
proc extblock_layers {data} {
    set result {}
    set at 0
    while {$at < [string length $data]} {
        binary scan $data @${at}SuH4 length type
        if {$type eq "0606"} {
            set cell [string trimright [string range $data [expr {$at + 4}] [expr {$at + $length - 1}]] "\x00"]
        } elseif {$type eq "0d02"} {
            binary scan $data @[expr {$at + 4}]S layer
            dict lappend result $cell $layer
        }
        incr at $length
    }
    return $result
}

test extblock-rppd "SalBlock gains an EXTBlock copy in the rppd cell only" -body {
    set path [extblock_write extblock_case.gds [extblock_gds]]
    exec tclsh [file join $root layout extblock.tcl] $path
    extblock_layers [extblock_read $path]
} -result {rppd_unit {28 111 8} others {28 8}}

test extblock-broken "a GDS cut short fails and is left as it was" -body {
    set data [string range [extblock_gds] 0 end-10]
    set path [extblock_write extblock_broken.gds $data]
    set failed [catch {exec tclsh [file join $root layout extblock.tcl] $path} message]
    list $failed [string match "*broken record*" $message] [expr {[extblock_read $path] eq $data}]
} -result {1 1 1}

test extblock-missing "a missing file fails" -body {
    catch {exec tclsh [file join $root layout extblock.tcl] [file join [tcltest::temporaryDirectory] nothing.gds]} message
    string match "*cannot read*" $message
} -result 1
