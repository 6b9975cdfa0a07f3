# Trim bench helpers: response figures, the code choice and the checks of each run's conditions

namespace eval trim {
    variable codes {0 1 2 3 4 5 6 7}
    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}  ;# decimal only, no nan, inf or hex
}

# FIGURES
# Every 'name = value' line of the log under that name. A name printed twice with two values is an error.
proc trim::figure {text name} {
    set found {}
    foreach line [split $text \n] {
        if {![regexp "^\\s*${name}\\s*=\\s*(\\S+)" $line -> word]} {
            continue
        }
        if {![string is double -strict $word] || [string match -nocase *nan* $word] || [string match -nocase *inf* $word]} {
            error "$name: '$word' is not a number"
        }
        if {$found ne {} && $found != $word} {
            error "$name: printed twice, as $found and $word"
        }
        set found $word
    }
    if {$found eq {}} {
        error "$name: not in the log"
    }
    return $found
}

# RESPONSE TABLE
# wrdata writes one point a line, the frequency in Hz and the gain in dB relative to the lowest frequency
proc trim::read_response {path minimum} {
    variable number
    if {![file exists $path]} {
        error "[file tail $path]: no response table"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set response {}
    set row 0
    foreach line [split $text \n] {
        incr row
        if {[string trim $line] eq {}} {
            continue
        }
        if {![regexp "^\\s*($number)\\s+($number)\\s*$" $line -> frequency decibels]} {
            error "[file tail $path] line $row: '[string trim $line]' is not a frequency and a gain"
        }
        if {$response eq {} && $frequency <= 0} {
            error "[file tail $path] line $row: frequency $frequency is not positive"
        }
        if {$response ne {} && $frequency <= [lindex $response end-1]} {
            error "[file tail $path] line $row: frequency $frequency does not rise"
        }
        lappend response $frequency $decibels
    }
    set points [expr {[llength $response] / 2}]
    set minimum [expr {max(2, $minimum)}]
    if {$points < $minimum} {
        error "[file tail $path]: $points points, fewer than $minimum"
    }
    if {abs([lindex $response 1]) > 1e-9} {
        error "[file tail $path]: the lowest frequency has [lindex $response 1] dB, so the gain is not relative to it"
    }
    return $response
}

# Gain at one frequency, interpolated in log frequency; the table must span it
proc trim::gain_at {response frequency} {
    if {$frequency < [lindex $response 0] || $frequency > [lindex $response end-1]} {
        error "[format %g $frequency] Hz lies outside the response, [format %g [lindex $response 0]] to [format %g [lindex $response end-1]] Hz"
    }
    set index 2
    while {[lindex $response $index] < $frequency} {
        incr index 2
    }
    lassign [lrange $response $index-2 $index+1] low low_db high high_db
    set fraction [expr {log($frequency / $low) / log($high / $low)}]
    return [expr {$low_db + $fraction * ($high_db - $low_db)}]
}

# First falling crossing of the level, interpolated in log frequency
proc trim::corner {response {level -3.0103}} {
    foreach {low low_db} $response {high high_db} [lrange $response 2 end] {
        if {$high eq {}} {
            break
        }
        if {$low_db > $level && $high_db <= $level} {
            set fraction [expr {($level - $low_db) / ($high_db - $low_db)}]
            return [expr {$low * pow($high / $low, $fraction)}]
        }
    }
    error "the response never falls through $level dB"
}

proc trim::peak {response} {
    set peak {}
    foreach {frequency decibels} $response {
        if {$peak eq {} || $decibels > $peak} {
            set peak $decibels
        }
    }
    return $peak
}

# Corner, 30 MHz gain, 240 MHz attenuation and peak of one response
proc trim::response_figures {response} {
    return [dict create \
        corner_mhz [expr {[corner $response] / 1e6}] \
        gain30_rel_db [gain_at $response 30e6] \
        atten240_db [expr {-[gain_at $response 240e6]}] \
        peak_db [peak $response]]
}

# Corner against the 27 C, 3.3 V corner of the same code, in percent
proc trim::drift {corner f27} {
    foreach value [list $corner $f27] {
        if {![string is double -strict $value] || !($value > 0)} {
            error "'$value' is not a corner frequency"
        }
    }
    return [expr {100.0 * ($corner / $f27 - 1.0)}]
}

# Figures in the form that ngspice's echo gave them, six significant digits
proc trim::spice_number {value} {
    return [string toupper [format %g $value]]
}

# Corner of every code in MHz, in code order, from the search's response tables
proc trim::search_corners {folder minimum} {
    variable codes
    set table {}
    foreach code $codes {
        set path [file join $folder search_code$code.txt]
        if {[catch {corner [read_response $path $minimum]} hertz]} {
            error "code $code: $hertz"
        }
        lappend table [expr {$hertz / 1e6}]
    }
    return $table
}

# CODE CHOICE
# The code whose corner lies nearest the target. On a tie the lower code wins, so the choice never depends on order.
proc trim::pick {table target} {
    variable codes
    if {[llength $table] != [llength $codes]} {
        error "search table has [llength $table] entries, not [llength $codes]"
    }
    set best {}
    foreach code $codes mhz $table {
        if {![string is double -strict $mhz]} {
            error "code $code: '$mhz' is not a frequency"
        }
        set distance [expr {abs($mhz - $target)}]
        if {$best eq {} || $distance < $best_distance} {
            set best $code
            set best_distance $distance
        }
    }
    return $best
}

# RUN CONDITIONS
# The header with its temperature and supplies set for one run. Every line of each is replaced, because a
# sweep corner can add its own vdd_lo after the header's.
proc trim::at_conditions {header temp vdd vdd_lo} {
    foreach {name pattern value} [list temperature {(?m)^\.temp\s+\S+} ".temp $temp" \
                                       vdd {(?m)^\.param\s+vdd\s*=\s*\S+} ".param vdd=$vdd" \
                                       vdd_lo {(?m)^\.param\s+vdd_lo\s*=\s*\S+} ".param vdd_lo=$vdd_lo"] {
        if {![regsub -all $pattern $header $value header]} {
            error "the header has no $name line"
        }
    }
    return $header
}

# Ends as TEMP/VDD/VDD_LO with commas between them, each returned with the suffix of its figures
# (0/3.6/1.32 gives t0_v36)
proc trim::parse_ends {text} {
    variable number
    set ends {}
    set suffixes {}
    foreach item [split $text ,] {
        set values [split $item /]
        if {[llength $values] != 3} {
            error "'$item' is not TEMP/VDD/VDD_LO"
        }
        foreach value $values {
            if {![regexp "^$number$" $value]} {
                error "'$item': '$value' is not a number"
            }
        }
        lassign $values temp vdd vdd_lo
        set suffix [string map {- m . {}} t${temp}_v$vdd]
        if {$suffix in $suffixes} {
            error "'$item' is given twice"
        }
        lappend suffixes $suffix
        lappend ends [list $suffix $temp $vdd $vdd_lo]
    }
    if {$ends eq {}} {
        error "no ends given"
    }
    return $ends
}

# Every analysis of a log must have run at the given temperature, and the supply must have taken
proc trim::check_conditions {text temp vdd {supply search_vdd}} {
    set temps [regexp -all -inline {Doing analysis at TEMP = ([-+0-9.eE]+)} $text]
    if {$temps eq {}} {
        error "no analysis temperature found in the log"
    }
    foreach {- seen} $temps {
        if {abs($seen - $temp) > 0.01} {
            error "an analysis ran at $seen C, not $temp C"
        }
    }
    set measured [figure $text $supply]
    if {abs($measured - $vdd) > 1e-3} {
        error "vdda was $measured V, not $vdd V"
    }
    return [expr {[llength $temps] / 2}]
}

# CORE SOURCE
# The extracted ccl3_core is flat, the schematic one instantiates the project's conveyors and banks.
# Returns extracted, schematic, or absent when the netlist does not define ccl3_core at all.
proc trim::core_source {netlist} {
    set body {}
    set inside 0
    set found 0
    foreach line [split [string map {"\n+" " "} $netlist] \n] {
        set line [string trim $line]
        if {[regexp -nocase {^\.subckt\s+ccl3_core(\s|$)} $line]} {
            if {$found} {
                error "ccl3_core is defined twice in the netlist"
            }
            set inside 1
            set found 1
            continue
        }
        if {$inside && [regexp -nocase {^\.ends} $line]} {
            set inside 0
            continue
        }
        if {$inside} {
            lappend body $line
        }
    }
    if {!$found} {
        return absent
    }
    if {$inside} {
        error "ccl3_core has no .ends"
    }
    if {$body eq {}} {
        error "ccl3_core is empty"
    }
    foreach line $body {
        if {![regexp -nocase {^x} $line]} {
            continue
        }
        set words {}
        foreach word [lrange $line 1 end] {
            if {[string first = $word] >= 0} {
                break
            }
            lappend words $word
        }
        if {[string tolower [lindex $words end]] in {ccii_pos ccii_neg cap_bank1 cap_bank2 cap_bank3}} {
            return schematic
        }
    }
    return extracted
}

# The netlist is included ahead of the SPICE levels, so a ccl3_core that it defines must be the one kept
proc trim::check_core_kept {log source} {
    set dropped [regexp {redefinition of \.subckt ccl3_core, ignored} $log]
    if {$source ne "absent" && !$dropped} {
        error "no redefinition warning for ccl3_core in the log, so the $source core may not be the one simulated"
    }
    if {$source eq "absent" && $dropped} {
        error "ccl3_core was defined twice, but the netlist holds none"
    }
    return $source
}

# TRIM TABLE
# The production table types one code per process corner; decks and benches pick theirs by corner_id
proc trim::table {text} {
    variable codes
    set table {}
    foreach line [split $text \n] {
        if {![regexp {^\s*\.param\s+code_(\w+)\s*=\s*(\S+)\s*$} $line -> corner value]} {
            continue
        }
        if {$corner ni {typical slow fast}} {
            error "trim table: unknown corner '$corner'"
        }
        if {$value ni $codes} {
            error "trim table: code_$corner = '$value' is not a code from 0 to 7"
        }
        if {[dict exists $table $corner]} {
            error "trim table: code_$corner is typed twice"
        }
        dict set table $corner $value
    }
    foreach corner {typical slow fast} {
        if {![dict exists $table $corner]} {
            error "trim table: no code_$corner"
        }
    }
    return $table
}

# A .param of the run's header, such as corner_id
proc trim::header_param {header name} {
    set found [regexp -all -inline -line "^\\s*\\.param\\s+${name}\\s*=\\s*(\\S+)\\s*$" $header]
    if {$found eq {}} {
        error "the header sets no $name"
    }
    if {[llength $found] > 2} {
        error "the header sets $name twice"
    }
    set value [lindex $found 1]
    if {![string is double -strict $value]} {
        error "$name: '$value' is not a number"
    }
    return $value
}

proc trim::corner_code {table corner_id} {
    set names {0 typical 1 slow 2 fast}
    if {![dict exists $names $corner_id]} {
        error "corner_id $corner_id is none of 0 (typical), 1 (slow) and 2 (fast)"
    }
    return [dict get $table [dict get $names $corner_id]]
}

# WIRES IN SERIES
# A wires list has one line per resistor, "NET_A NET_B END OHMS": the rppd or rsil of ccl3_core between
# NET_A and NET_B gets a wire of OHMS at its END. The wire takes metal's +3500 ppm/K, the coefficient of
# the kit's parasitic metal model. A line "NET_A NET_B length UM" draws that resistor UM long instead.
proc trim::read_wires {text} {
    set wires {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim [regsub {#.*} $line {}]]
        if {$line eq {}} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 4} {
            error "line $number: '$line' is not NET_A NET_B END OHMS"
        }
        lassign $words a b end ohms
        if {$end eq "length"} {
            if {![string is double -strict $ohms] || $ohms <= 0 || $ohms > 100} {
                error "line $number: '$ohms' is not a length in um"
            }
            lappend wires [list $a $b length $ohms]
            continue
        }
        if {$end ni [list $a $b]} {
            error "line $number: $end is neither end of the resistor between $a and $b"
        }
        if {![string is double -strict $ohms] || $ohms <= 0 || $ohms > 100} {
            error "line $number: '$ohms' is not a wire resistance in Ohm"
        }
        lappend wires [list $a $b $end $ohms]
    }
    if {![llength $wires]} {
        error "the wires list is empty"
    }
    return $wires
}

proc trim::insert_wires {netlist wires} {
    set lines [split $netlist \n]
    set inside 0
    set last_end -1
    set index 0
    set devices {}
    foreach line $lines {
        if {[regexp -nocase {^\.subckt\s+ccl3_core(\s|$)} $line]} {
            set inside 1
        } elseif {$inside && [regexp -nocase {^\.ends} $line]} {
            set inside 0
            set last_end $index
        } elseif {$inside && [regexp -nocase {^(x\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s+(rppd|rsil)(\s.*)?$} $line -> name first second body model]} {
            lappend devices $index [list $first $second]
        }
        incr index
    }
    if {$last_end < 0} {
        error "the netlist has no ccl3_core"
    }
    set added {}
    set count 0
    foreach wire $wires {
        lassign $wire a b end ohms
        set matches {}
        foreach {at ends} $devices {
            if {[lsort $ends] eq [lsort [list $a $b]]} {
                lappend matches $at
            }
        }
        if {[llength $matches] != 1} {
            error "[llength $matches] resistors of ccl3_core lie between $a and $b, not one"
        }
        set at [lindex $matches 0]
        set words [regexp -all -inline {\S+} [lindex $lines $at]]
        if {$end eq "length"} {
            set line [lindex $lines $at]
            if {![regsub -nocase {(\s)l=\S+} $line "\\1l=${ohms}u" line]} {
                error "the resistor between $a and $b has no length"
            }
            lset lines $at $line
            continue
        }
        set node ${end}_wire[incr count]
        set position [expr {[lindex $words 1] eq $end ? 1 : 2}]
        lset lines $at [join [lreplace $words $position $position $node]]
        lappend added "rwire$count $node $end $ohms tc1=3.5e-3"
    }
    set lines [linsert $lines $last_end {*}$added]
    return [join $lines \n]
}
