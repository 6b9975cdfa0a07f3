# Model bench helpers: model records, the response from a step, the tone gain, and the agreement

namespace eval model {
    variable threshold_db -3.0103
}

# RECORDS
# Lines of "time input output" from the model testbench, in time order and equally spaced
proc model::samples {text {minimum 100}} {
    set rows {}
    set number 0
    foreach line [split [string trim $text] \n] {
        incr number
        if {[llength $line] != 3} {
            error "record line $number: '$line' is not time, input and output"
        }
        foreach word $line {
            if {![string is double -strict $word] || [string match -nocase *nan* $word] || [string match -nocase *inf* $word]} {
                error "record line $number: '$word' is not a number"
            }
        }
        lappend rows $line
    }
    if {[llength $rows] < $minimum} {
        error "record holds [llength $rows] samples, fewer than $minimum"
    }
    set first [lindex $rows 0 0]
    set spacing [expr {[lindex $rows 1 0] - $first}]
    if {$spacing <= 0} {
        error "record time does not rise"
    }
    set index 0
    foreach row $rows {
        if {abs([lindex $row 0] - $first - $index * $spacing) > 0.01 * $spacing} {
            error "record line [expr {$index + 1}]: time [lindex $row 0] is off the sample grid"
        }
        incr index
    }
    return $rows
}

# Sum of values times exp(-j w t), as {real imaginary}, with the phasor turned by recurrence
proc model::transform {times values hertz} {
    set omega [expr {2.0 * acos(-1) * $hertz}]
    set start [lindex $times 0]
    set spacing [expr {[lindex $times 1] - $start}]
    set turn_re [expr {cos($omega * $spacing)}]
    set turn_im [expr {-sin($omega * $spacing)}]
    set phasor_re [expr {cos($omega * $start)}]
    set phasor_im [expr {-sin($omega * $start)}]
    set sum_re 0.0
    set sum_im 0.0
    foreach value $values {
        set sum_re [expr {$sum_re + $value * $phasor_re}]
        set sum_im [expr {$sum_im + $value * $phasor_im}]
        set next_re [expr {$phasor_re * $turn_re - $phasor_im * $turn_im}]
        set phasor_im [expr {$phasor_re * $turn_im + $phasor_im * $turn_re}]
        set phasor_re $next_re
    }
    return [list $sum_re $sum_im]
}

# STEP RESPONSE
# The differenced step response is the response to one sample-wide pulse, so its transform over the
# pulse's own spectrum is the frequency response. The record must have settled by its end.
proc model::step_pulse {rows} {
    set times {}
    set pulse {}
    set previous [lindex $rows 0 2]
    foreach row [lrange $rows 1 end] {
        lappend times [lindex $row 0]
        lappend pulse [expr {[lindex $row 2] - $previous}]
        set previous [lindex $row 2]
    }
    set total [expr {[lindex $rows end 2] - [lindex $rows 0 2]}]
    set tail [expr {[lindex $rows end 2] - [lindex $rows [expr {int(0.9 * [llength $rows])}] 2]}]
    if {$total == 0} {
        error "step response: the output never moved"
    }
    if {abs($tail) > 1e-4 * abs($total)} {
        error "step response: still moving by [format %.3g [expr {100.0 * $tail / $total}]] % of the step over the last tenth"
    }
    return [list $times $pulse $total]
}

# Gain at a frequency relative to DC, in dB
proc model::relative_db {pulse hertz} {
    lassign $pulse times values total
    lassign [transform $times $values $hertz] real imaginary
    set half [expr {acos(-1) * $hertz * ([lindex $times 1] - [lindex $times 0])}]
    set shape [expr {$half > 0 ? sin($half) / $half : 1.0}]
    return [expr {20.0 * log10(hypot($real, $imaginary) / abs($total) / $shape)}]
}

# First fall through -3.0103 dB: a scan in 2 % steps from 1 MHz, then bisection in log frequency
proc model::f3db_mhz {rows} {
    variable threshold_db
    set pulse [step_pulse $rows]
    set low 1e6
    if {[relative_db $pulse $low] <= $threshold_db} {
        error "step response: already below $threshold_db dB at 1 MHz"
    }
    set high $low
    while {[relative_db $pulse $high] > $threshold_db} {
        set low $high
        set high [expr {$high * 1.02}]
        if {$high > 2e9} {
            error "step response: no -3 dB point below 2 GHz"
        }
    }
    for {set round 0} {$round < 30} {incr round} {
        set middle [expr {sqrt($low * $high)}]
        if {[relative_db $pulse $middle] > $threshold_db} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {sqrt($low * $high) / 1e6}]
}

# TONE
# Output against input at one frequency over whole periods from a start time, in dB
proc model::tone_db {rows hertz from periods} {
    set to [expr {$from + $periods / $hertz}]
    set spacing [expr {[lindex $rows 1 0] - [lindex $rows 0 0]}]
    if {[lindex $rows end 0] < $to - 1.5 * $spacing} {
        error "tone: the record ends at [lindex $rows end 0] s, before the window's end at $to s"
    }
    set times {}
    set inputs {}
    set outputs {}
    foreach row $rows {
        lassign $row time input output
        if {$time >= $from && $time < $to - 1e-15} {
            lappend times $time
            lappend inputs $input
            lappend outputs $output
        }
    }
    if {[llength $times] < 20 * $periods} {
        error "tone: [llength $times] samples between $from and $to s, too few"
    }
    lassign [transform $times $inputs $hertz] input_re input_im
    lassign [transform $times $outputs $hertz] output_re output_im
    set input_amplitude [expr {hypot($input_re, $input_im)}]
    if {$input_amplitude == 0} {
        error "tone: no input at $hertz Hz"
    }
    return [expr {20.0 * log10(hypot($output_re, $output_im) / $input_amplitude)}]
}

# AGREEMENT
# Signed error of the model against the transistors in percent, and the code where it is largest
proc model::error_pct {model transistor} {
    if {$transistor <= 0 || $model <= 0} {
        error "corner frequencies must be positive: model $model, transistors $transistor"
    }
    return [expr {100.0 * ($model / $transistor - 1.0)}]
}

proc model::worst {errors} {
    set worst {}
    foreach {code error} $errors {
        if {$worst eq {} || abs($error) > abs($worst_error)} {
            set worst $code
            set worst_error $error
        }
    }
    if {$worst eq {}} {
        error "no code was compared"
    }
    return [list $worst $worst_error]
}

# FIT
# Delay of the first-order all-pass (1 - s tau/2) / (1 + s tau/2) whose phase at omega is -lag
proc model::allpass_tau {lag omega} {
    if {$lag <= 0 || $lag >= acos(-1)} {
        error "follower lag of [format %.4g [expr {$lag * 180.0 / acos(-1)}]] deg is outside 0 to 180 deg"
    }
    return [expr {2.0 * tan($lag / 2.0) / $omega}]
}

# Lead and lag time constants of (1 + s lead) / (1 + s lag) that equal ratio at omega. Where the ratio asks
# for a lag shorter than floor, the floor is taken and the lead keeps the phase alone; the third element
# says whether that happened.
proc model::lead_lag {ratio_re ratio_im omega floor} {
    if {$ratio_re <= 0} {
        error "Z ratio [format %.4g $ratio_re]%+.4gj has no positive real part" $ratio_im
    }
    set lag [expr {$ratio_im != 0 ? ($ratio_re - 1.0) / ($omega * $ratio_im) : 0.0}]
    if {$lag >= $floor} {
        return [list [expr {($ratio_im + $omega * $lag * $ratio_re) / $omega}] $lag 0]
    }
    set phase [expr {atan2($ratio_im, $ratio_re) + atan($omega * $floor)}]
    if {abs($phase) >= acos(-1) / 2.0} {
        error "Z ratio needs a lead phase of [format %.1f [expr {$phase * 180.0 / acos(-1)}]] deg"
    }
    return [list [expr {tan($phase) / $omega}] $floor 1]
}

# SHIPPED PARAMETERS
# Corner named by the title line that the model bench writes, "# ccl_lpf3 model parameters, corner NAME, ..."
proc model::params_corner {text} {
    set corners [regexp -all -inline -line {^# ccl_lpf3 model parameters, corner (\w+),} $text]
    if {[llength $corners] != 2} {
        error "no single title line names the parameters' corner"
    }
    return [lindex $corners 1]
}
