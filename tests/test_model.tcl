package require tcltest
namespace import ::tcltest::test

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches modellib.tcl]

# SYNTHETIC RECORDS
# A first-order step from 100 ps on, sampled every 20 ps, as model_tb writes it
proc first_order_record {tau_s length_s {step 0.01}} {
    set lines {}
    set count [expr {int(round($length_s / 20e-12))}]
    for {set index 1} {$index <= $count} {incr index} {
        set time [expr {$index * 20e-12}]
        set input [expr {$time < 100e-12 ? 1.0 : 1.0 + $step}]
        set output [expr {$time < 100e-12 ? 0.5 : 0.5 + 0.5 * $step * (1.0 - exp(-($time - 100e-12) / $tau_s))}]
        lappend lines [format "%.6e %.12e %.12e" $time $input $output]
    }
    return [join $lines \n]
}

proc tone_record {gain hertz length_s} {
    set lines {}
    set count [expr {int(round($length_s / 20e-12))}]
    for {set index 1} {$index <= $count} {incr index} {
        set time [expr {$index * 20e-12}]
        set phase [expr {2.0 * acos(-1) * $hertz * $time}]
        lappend lines [format "%.6e %.12e %.12e" $time [expr {1.0 + 0.1 * sin($phase)}] \
                           [expr {0.5 + 0.1 * $gain * sin($phase - 0.3)}]]
    }
    return [join $lines \n]
}

# RECORDS
test samples-known "a record is read in time order" -body {
    llength [model::samples [first_order_record 1e-9 20e-9]]
} -result 1000

test samples-garbled "a garbled number fails" -body {
    model::samples [string map {"e-11 " "e-1l "} [first_order_record 1e-9 20e-9]]
} -returnCodes error -match glob -result "*not a number*"

test samples-columns "a line without three columns fails" -body {
    model::samples "[first_order_record 1e-9 20e-9]\n4.0e-08 1.01"
} -returnCodes error -match glob -result "*not time, input and output*"

test samples-grid "a sample off the time grid fails" -body {
    set rows [split [first_order_record 1e-9 20e-9] \n]
    lset rows 500 [lreplace [lindex $rows 500] 0 0 1.00500e-08]
    model::samples [join $rows \n]
} -returnCodes error -match glob -result "*off the sample grid*"

test samples-short "a short record fails" -body {
    model::samples [first_order_record 1e-9 1e-9]
} -returnCodes error -match glob -result "*fewer than*"

test samples-nan "nan in a record fails" -body {
    set rows [split [first_order_record 1e-9 20e-9] \n]
    lset rows 10 "2.2e-10 1.01 nan"
    model::samples [join $rows \n]
} -returnCodes error -match glob -result "*not a number*"

# CORNER FROM A STEP
test f3db-first-order "a first-order step gives 1/(2 pi tau) within 0.2 %" -body {
    set tau 2.6526e-9
    set mhz [model::f3db_mhz [model::samples [first_order_record $tau 60e-9]]]
    set expected [expr {1.0 / (2.0 * acos(-1) * $tau) / 1e6}]
    expr {abs($mhz / $expected - 1.0) < 0.002}
} -result 1

test f3db-unsettled "a record that has not settled fails" -body {
    model::f3db_mhz [model::samples [first_order_record 5e-9 10e-9]]
} -returnCodes error -match glob -result "*still moving*"

test f3db-flat "an output that never moves fails" -body {
    model::f3db_mhz [model::samples [first_order_record 1e-9 20e-9 0.0]]
} -returnCodes error -match glob -result "*never moved*"

# TONE
test tone-known "a tone at half amplitude reads -6.02 dB" -body {
    format %.3f [model::tone_db [model::samples [tone_record 0.5 10e6 600e-9]] 10e6 100e-9 5]
} -result -6.021

test tone-short "a record that ends inside the window fails" -body {
    model::tone_db [model::samples [tone_record 0.5 10e6 200e-9]] 10e6 100e-9 5
} -returnCodes error -match glob -result "*before the window*"

# AGREEMENT
test error-sign "the error keeps its sign" -body {
    format %.3f [model::error_pct 57.0 60.0]
} -result -5.000

test error-zero "a corner of zero fails" -body {
    model::error_pct 0 60.0
} -returnCodes error -match glob -result "*must be positive*"

test worst-order "the largest error wins in either order" -body {
    list [model::worst {0 0.5 4 -1.2 7 1.1}] [model::worst {7 1.1 4 -1.2 0 0.5}]
} -result {{4 -1.2} {4 -1.2}}

test worst-empty "no code compared fails" -body {
    model::worst {}
} -returnCodes error -match glob -result "*no code*"

# FIT
test allpass-known "the all-pass delay gives back its phase" -body {
    set omega [expr {2.0 * acos(-1) * 60e6}]
    set tau [model::allpass_tau [expr {12.0 * acos(-1) / 180.0}] $omega]
    format %.3f [expr {2.0 * atan($omega * $tau / 2.0) * 180.0 / acos(-1)}]
} -result 12.000

test allpass-lead "a follower that leads fails" -body {
    model::allpass_tau -0.1 3.77e8
} -returnCodes error -match glob -result "*outside 0 to 180 deg*"

test leadlag-known "a lead-lag ratio gives back its time constants" -body {
    set omega [expr {2.0 * acos(-1) * 60e6}]
    set lead 1.0e-9
    set lag 0.6e-9
    # (1 + j w lead) / (1 + j w lag)
    set denominator [expr {1.0 + pow($omega * $lag, 2)}]
    set ratio_re [expr {(1.0 + $omega * $omega * $lead * $lag) / $denominator}]
    set ratio_im [expr {$omega * ($lead - $lag) / $denominator}]
    lassign [model::lead_lag $ratio_re $ratio_im $omega 20e-12] fitted_lead fitted_lag floored
    list [format %.4f [expr {$fitted_lead * 1e9}]] [format %.4f [expr {$fitted_lag * 1e9}]] $floored
} -result {1.0000 0.6000 0}

test leadlag-floor "a ratio that asks for a negative lag takes the floor and keeps the phase" -body {
    set omega [expr {2.0 * acos(-1) * 60e6}]
    lassign [model::lead_lag 0.99 0.2 $omega 20e-12] lead lag floored
    set phase [expr {atan($omega * $lead) - atan($omega * $lag)}]
    list [format %.5f $phase] [format %.5f [expr {atan2(0.2, 0.99)}]] [expr {$lag == 20e-12}] $floored
} -result [list [format %.5f [expr {atan2(0.2, 0.99)}]] [format %.5f [expr {atan2(0.2, 0.99)}]] 1 1]

test leadlag-negative "a ratio with a negative real part fails" -body {
    model::lead_lag -0.5 0.1 3.77e8 20e-12
} -returnCodes error -match glob -result "*no positive real part*"

# SHIPPED PARAMETERS
test params-corner "the title line names the corner" -body {
    model::params_corner "# Generated by make records\n# ccl_lpf3 model parameters, corner slow, 0 C, 3.0 V\nrs 1.0e+03\n"
} -result slow

test params-corner-missing "a file without the title line fails" -body {
    model::params_corner "rs 1.0e+03\nrl 1.0e+03\n"
} -returnCodes error -match glob -result "*no single title line*"

test params-corner-twice "two title lines fail" -body {
    model::params_corner "# ccl_lpf3 model parameters, corner slow, 0 C, 3.0 V\n# ccl_lpf3 model parameters, corner fast, 105 C, 3.6 V\n"
} -returnCodes error -match glob -result "*no single title line*"
