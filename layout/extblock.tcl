#!/usr/bin/env tclsh
# Usage: tclsh layout/extblock.tcl GDS ...

# Magic writes rppd without EXTBlock (111/0), which the resistor recognition needs, so every SalBlock
# (28/0) boundary of a cell named rppd* is copied onto EXTBlock, record for record. The file is
# rewritten in place only when it parsed whole.

proc fail {message} {
    puts stderr "extblock: $message"
    exit 1
}

proc records {data path} {
    set records {}
    set at 0
    set size [string length $data]
    while {$at < $size} {
        if {$at + 4 > $size || [binary scan $data @${at}Su length] != 1 || $length < 4 || $at + $length > $size} {
            fail "$path: broken record at byte $at"
        }
        binary scan $data @[expr {$at + 2}]H4 type
        set type [string toupper $type]
        lappend records $type [string range $data $at [expr {$at + $length - 1}]]
        incr at $length
        if {$type eq "0400"} {
            break
        }
    }
    if {$type ne "0400"} {
        fail "$path: no end of library"
    }
    return $records
}

proc layer_of {record} {
    binary scan $record @4Su value
    return $value
}

foreach path $argv {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path rb]
    set data [read $channel]
    close $channel

    set out {}
    set cell {}
    set element {}
    set in_element 0
    set added 0
    foreach {type record} [records $data $path] {
        switch -- $type {
            0606 {
                set cell [string trimright [string range $record 4 end] \x00]
                append out $record
            }
            0800 {
                set in_element 1
                set element $record
                set salblock 0
            }
            0D02 {
                if {$in_element} {
                    append element $record
                    set layer [layer_of $record]
                } else {
                    append out $record
                }
            }
            0E02 {
                if {$in_element} {
                    append element $record
                    set salblock [expr {$layer == 28 && [layer_of $record] == 0}]
                } else {
                    append out $record
                }
            }
            1100 {
                if {$in_element} {
                    append element $record
                    append out $element
                    if {$salblock && [string match rppd* $cell]} {
                        set start [string first [binary format SH4 6 0D02] $element]
                        set copy [string replace $element [expr {$start + 4}] [expr {$start + 5}] [binary format S 111]]
                        append out $copy
                        incr added
                    }
                    set in_element 0
                } else {
                    append out $record
                }
            }
            default {
                if {$in_element} {
                    append element $record
                } else {
                    append out $record
                }
            }
        }
    }
    set channel [open $path wb]
    puts -nonewline $channel $out
    close $channel
    puts "extblock: $path, $added EXTBlock shapes"
}
