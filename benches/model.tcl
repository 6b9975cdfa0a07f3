#!/usr/bin/env tclsh

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches benchlib.tcl]
source [file join $root benches trimlib.tcl]
source [file join $root benches modellib.tcl]
namespace import bench::*
bench::init model

# SETTINGS
# Every code is compared, because the conveyors' lag weighs more at the high corners of the low codes
# and the capacitance tables differ per code. The flat loss is read at the corner's production code,
# as in the func bench.
set codes {0 1 2 3 4 5 6 7}
set step_ps 2.0
set record_ns 250
set tone_ns 600
set low_hz 1e6
set high_hz 60e6
set zlag_floor 20e-12

# Every figure of a log, or the bench stops
proc figures {text names} {
    set values {}
    foreach name $names {
        if {[catch {trim::figure $text $name} value]} {
            fail $value
        }
        lappend values $value
    }
    return $values
}

set header [read_file [need SIGNOFF_HEADER]]
set netlist [need SIGNOFF_NETLIST]
set folder [need SIGNOFF_DIR]
set stdcells $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
if {[catch {trim::core_source [read_file $netlist]} source]} {
    fail "$netlist: $source"
}
if {[catch {
    set production [trim::table [read_file [file join $root spice trim_table.spice]]]
    set tone_code [trim::corner_code $production [trim::header_param $header corner_id]]
} message]} {
    fail $message
}

# BENCH SURROUNDINGS
# The model takes the pin voltages, so the 10 Ohm driver and the 2 Ohm vcm source are shorted and the
# response is read from inp. ngspice rebuilds the circuit on reset, so each change is made after it.
set surroundings {
alter rsrc = 1e-3
alter rcm = 1e-3
}

# TRANSISTORS
# The whole IP as trim.tcl simulates it, sequencer in reset, at each code
write_file $folder/ladder.sp [string map [list @HEADER@ $header @NETLIST@ $netlist @ROOT@ $root \
        @STDCELLS@ $stdcells @CODES@ $codes @SURROUNDINGS@ $surroundings @TONE@ $tone_code] {* model bench: transistor ladder
@HEADER@
.option klu
.param code=@TONE@
.include "@NETLIST@"
.include "@STDCELLS@"
.include "@ROOT@/spice/ccl_lpf3.spice"
.include "@ROOT@/build/logic/tm_seq.spice"
.include "@ROOT@/benches/fixture.spice"
xdut inp out vcm ibias trim0 trim1 trim2 test_x test_y tm_en tm_step rst_n vdda vddd 0 ccl_lpf3
vsrc src 0 dc 1.0 ac 1
vrst rst_n 0 0
ven tm_en 0 0
vstep tm_step 0 0
.control
set num_threads=1
@SURROUNDINGS@
op
let dc_n1 = v(xdut.n1)
let dc_n2 = v(xdut.n2)
let dc_out = v(out)
let dc_x1 = v(xdut.x1)
let dc_x2 = v(xdut.x2)
let dc_x3 = v(xdut.x3)
let dc_x4 = v(xdut.x4)
let dc_inp = v(inp)
let dc_vcm = v(vcm)
echo "dc_n1 = $&dc_n1"
echo "dc_n2 = $&dc_n2"
echo "dc_out = $&dc_out"
echo "dc_x1 = $&dc_x1"
echo "dc_x2 = $&dc_x2"
echo "dc_x3 = $&dc_x3"
echo "dc_x4 = $&dc_x4"
echo "dc_inp = $&dc_inp"
echo "dc_vcm = $&dc_vcm"
let reference = i(v.xref.vpin)*1e6
echo "ibias_ua = $&reference"
foreach code @CODES@
  alterparam code = $code
  reset
@SURROUNDINGS@
  ac dec 100 1meg 300meg
  let relative = vdb(out) - vdb(inp) - vdb(out)[0] + vdb(inp)[0]
  meas ac corner when relative=-3.0103 fall=1
  echo "f3db_code$code = $&corner"
end
.endc
.end
}]
set log [run $folder/ladder.log ngspice -b $folder/ladder.sp]
if {[catch {trim::check_core_kept $log $source} message]} {
    fail $message
}
lassign [figures $log {dc_n1 dc_n2 dc_out dc_x1 dc_x2 dc_x3 dc_x4 dc_inp dc_vcm ibias_ua}] \
    dc(n1) dc(n2) dc(out) dc(x1) dc(x2) dc(x3) dc(x4) dc(inp) dc(vcm) ibias_ua
foreach code $codes {
    set transistor($code) [expr {[lindex [figures $log f3db_code$code] 0] / 1e6}]
}

# BLOCK PARAMETERS
# The ladder nodes are held at their operating point by sources, so each conveyor is measured in place
# with its extracted wiring, its X resistor and its off test gates. One node driven at a time gives the
# node admittance, and at the flat-loss code also the followers (X against Y) and the Z currents into the
# held nodes. A current into each X gives R_X, and one rppd of the core's size gives the X and load
# resistors. Each AC run is echoed at once, because the next run starts a new plot.
proc phasors {pairs} {
    set lines {}
    foreach {name expression} $pairs {
        lappend lines "let phasor = $expression"
        foreach {part index} {lo 0 hi 2} {
            lappend lines "let part = real(phasor\[$index\])" "echo \"re_${part}_$name = \$&part\""
            lappend lines "let part = imag(phasor\[$index\])" "echo \"im_${part}_$name = \$&part\""
        }
    }
    return [join $lines \n]
}

proc drive {sources} {
    set lines {}
    foreach source {vh1 vh2 vh3 vsrc ix1 ix2 ix3 ix4 vra} {
        lappend lines "alter $source acmag=[expr {$source in $sources ? 1 : 0}]"
    }
    lappend lines "ac lin 3 $::low_hz $::high_hz"
    return [join $lines \n]
}

set control {}
foreach code $codes {
    append control "\n* CODE $code\nalterparam code = $code\nreset\n$surroundings\nalter cload c=1e-18\n"
    if {$code == $tone_code} {
        append control [drive vh1] \n [phasors {y1 -i(vh1) f1 v(x1) z1 i(vh2)}] \n
        append control [drive {vh3 vsrc}] \n [phasors {y3 -i(vh3) f2 v(x2) z2 i(vh2) rs 1/i(vh1)}] \n
        append control [drive vh2] \n [phasors {y2 -i(vh2) f3 v(x3) z3 i(vh3) f4 v(x4) z4 i(vh1)}] \n
        append control [drive {ix1 ix2 ix3 ix4 vra}] \n \
            [phasors {x1 v(x1) x2 v(x2) x3 v(x3) x4 v(x4) rterm 1/i(vrb)}] \n
    } else {
        append control [drive vh1] \n [phasors [list y1_code$code -i(vh1)]] \n
        append control [drive vh3] \n [phasors [list y3_code$code -i(vh3)]] \n
        append control [drive vh2] \n [phasors [list y2_code$code -i(vh2)]] \n
    }
}

write_file $folder/blocks.sp [string map [list @HEADER@ $header @NETLIST@ $netlist @ROOT@ $root \
        @N1@ $dc(n1) @N2@ $dc(n2) @OUT@ $dc(out) @CONTROL@ $control @TONE@ $tone_code] {* model bench: conveyors, nodes and resistors in place
@HEADER@
.option klu
.param code=@TONE@
.include "@NETLIST@"
.include "@ROOT@/spice/ccl3_core.spice"
.include "@ROOT@/spice/test_mux.spice"
.include "@ROOT@/benches/fixture.spice"
xbias ibias vdda 0 vbp vcp vbn vcn bias_gen
xcore inp out vcm trim0 trim1 trim2 vbp vcp vbn vcn n1 n2 x1 x2 x3 x4 vdda 0 ccl3_core
xmux off off off off x1 n1 x2 out x3 n2 x4 n2 test_x test_y vdda vddd 0 test_mux
voff off 0 0
vsrc src 0 dc 1.0 ac 0
vh1 n1 0 dc @N1@ ac 0
vh2 n2 0 dc @N2@ ac 0
vh3 out 0 dc @OUT@ ac 0
ix1 0 x1 dc 0 ac 0
ix2 0 x2 dc 0 ac 0
ix3 0 x3 dc 0 ac 0
ix4 0 x4 dc 0 ac 0
vra ra 0 dc 1.0 ac 0
xrref ra rb 0 rppd w=4u l=15.16u b=0 m=1
vrb rb 0 dc 1.0
.control
set num_threads=1
@CONTROL@
.endc
.end
}]
set log [run $folder/blocks.log ngspice -b $folder/blocks.sp]
if {[catch {trim::check_core_kept $log $source} message]} {
    fail $message
}
foreach name {f1 f2 f3 f4 z1 z2 z3 z4 y1 y2 y3 x1 x2 x3 x4 rs rterm} {
    foreach part {re_lo im_lo re_hi im_hi} {
        set measured($name,$part) [lindex [figures $log ${part}_$name] 0]
    }
}
set rs $measured(rs,re_lo)
set rterm $measured(rterm,re_lo)
set omega [expr {2.0 * acos(-1) * $high_hz}]
foreach code $codes {
    foreach node {1 2 3} {
        set name [expr {$code == $tone_code ? "y$node" : "y${node}_code$code"}]
        set c${node}($code) [expr {[lindex [figures $log im_hi_$name] 0] / $omega}]
    }
}

# FIT
# Follower: gain from X/Y taken back through the Ra divider with R_X, and the all-pass delay from its
# phase. Z: current gain against X/Ra at the low frequency, and the lead-lag from Z against the model's
# X at the high one. Node losses beyond the terminations go on the Z outputs that drive each node.
set pi [expr {acos(-1)}]
set parameters {}
lappend parameters rs $rs rl $rterm cload 1e-12 vdc_1 $dc(n1) vdc_2 $dc(n2) vdc_3 $dc(out)
foreach node {1 2 3} name {c1 c2 c3} {
    foreach code $codes {
        lappend parameters ${name}_$code [set ${name}($code)]
    }
}
set gz(4) [expr {$measured(y1,re_lo) - 1.0 / $rs}]
set gz(3) [expr {$measured(y3,re_lo) - 1.0 / $rterm}]
set gz(1) [expr {$measured(y2,re_lo) / 2.0}]
set gz(2) $gz(1)
array set y_node {1 n1 2 out 3 n2 4 n2}
array set z_node {1 n2 2 n2 3 out 4 n1}
foreach k {1 2 3 4} {
    set follower_gain $measured(f$k,re_lo)
    set follower_lag [expr {-atan2($measured(f$k,im_hi), $measured(f$k,re_hi))}]
    if {[catch {model::allpass_tau $follower_lag $omega} tau($k)]} {
        fail "u$k: $tau($k)"
    }
    set parallel $measured(x$k,re_lo)
    set rx($k) [expr {1.0 / (1.0 / $parallel - 1.0 / $rterm)}]
    set share [expr {$rterm / ($rterm + $rx($k))}]
    set beta($k) [expr {$follower_gain / $share}]
    set alpha($k) [expr {$measured(z$k,re_lo) * $rterm / $follower_gain}]

    # Z lead-lag: Z over alpha times the model's X/Ra at the high frequency is (1 + jw lead) / (1 + jw zlag).
    # Where the fit asks for a Z lag shorter than the floor, the floor is taken and the lead keeps the phase.
    set scale [expr {$rterm / ($alpha($k) * $follower_gain)}]
    set z_re [expr {$measured(z$k,re_hi) * $scale}]
    set z_im [expr {$measured(z$k,im_hi) * $scale}]
    set ratio_re [expr {$z_re * cos($follower_lag) - $z_im * sin($follower_lag)}]
    set ratio_im [expr {$z_re * sin($follower_lag) + $z_im * cos($follower_lag)}]
    if {[catch {model::lead_lag $ratio_re $ratio_im $omega $zlag_floor} fit]} {
        fail "u$k: $fit"
    }
    lassign $fit lead($k) zlag($k) floored
    if {$floored} {
        puts [format "u%d: Z lag held at the %.0f ps floor" $k [expr {$zlag_floor * 1e12}]]
    }

    # Offsets that put the model on the measured operating point with inp = vcm = 1.0 V
    set y0 $dc($y_node($k))
    set x0 $dc(x$k)
    set vos($k) [expr {($x0 - 1.0) / $share + 1.0 - $beta($k) * $y0}]
    set base($k) [expr {$alpha($k) * ($x0 - 1.0) / $rterm - $gz($k) * ($dc($z_node($k)) - 1.0)}]

    puts [format "u%d: follower %.3f deg lag, beta %.5f, R_X %.2f Ohm, alpha %+.4f, Z lead %.1f ps, Z lag %.1f ps, gz %.3g S" \
              $k [expr {$follower_lag * 180.0 / $pi}] $beta($k) $rx($k) $alpha($k) [expr {$lead($k) * 1e12}] \
              [expr {$zlag($k) * 1e12}] $gz($k)]
}
set iz0(4) [expr {-(1.0 - $dc(n1)) / $rs - $base(4)}]
set iz0(3) [expr {($dc(out) - 1.0) / $rterm - $base(3)}]
set iz0(1) [expr {-($base(1) + $base(2)) / 2.0}]
set iz0(2) $iz0(1)
foreach k {1 2 3 4} {
    lappend parameters rterm_$k $rterm beta_$k $beta($k) tau_$k $tau($k) rx_$k $rx($k) lead_$k $lead($k) zlag_$k $zlag($k) \
        alpha_$k $alpha($k) gz_$k $gz($k) vos_$k $vos($k) iz0_$k $iz0($k)
}
set text "# ccl_lpf3 model parameters, corner $::env(SIGNOFF_CORNER), [need SIGNOFF_TEMP] C, [need SIGNOFF_VDD] V\n"
foreach {name value} $parameters {
    if {![string is double -strict $value]} {
        fail "parameter $name: '$value' is not a number"
    }
    append text [format "%s %.9e\n" $name $value]
}
write_file $folder/ccl_lpf3.params $text
puts "parameters = [expr {[llength $parameters] / 2}]"

# MODEL
run $folder/iverilog.log iverilog -g2012 -o $folder/model.vvp $root/model/ccl_lpf3.sv $root/benches/model_tb.sv
proc model_run {name code mode length step {params {}}} {
    if {$params eq {}} {
        set params $::folder/ccl_lpf3.params
    }
    set record $::folder/$name.txt
    run $::folder/$name.log vvp -n $::folder/model.vvp +ccl_lpf3_params=$params \
        +ccl_lpf3_step_ps=$step +mode=$mode +code=$code +record=$record +length_ns=$length
    return [read_file $record]
}

set errors {}
foreach code $codes {
    if {[catch {model::f3db_mhz [model::samples [model_run step_code$code $code step $record_ns $step_ps]]} mhz]} {
        fail "code $code: $mhz"
    }
    set model($code) $mhz
    lappend errors $code [model::error_pct $mhz $transistor($code)]
    puts [format "code %d: model %.3f MHz, transistors %.3f MHz, %+.3f %%" $code $mhz $transistor($code) \
              [lindex $errors end]]
}
lassign [model::worst $errors] worst worst_error
puts "worst_code = $worst"
puts [format "model_f3db_mhz = %.4f" $model($worst)]
puts [format "transistor_f3db_mhz = %.4f" $transistor($worst)]
puts [format "f3db_err_pct = %.4f" [expr {abs($worst_error)}]]

# STEP ERROR
# The worst code again at a quarter of the step
set quarter [expr {$step_ps / 4.0}]
if {[catch {model::f3db_mhz [model::samples [model_run step_quarter $worst step $record_ns $quarter]]} fine]} {
    fail "quarter step: $fine"
}
puts "step_ps = $step_ps"
puts [format "model_f3db_quarter_step_mhz = %.4f" $fine]
puts [format "step_err_pct = %.4f" [expr {100.0 * ($model($worst) / $fine - 1.0)}]]

# FLAT LOSS
# 10 MHz gain over five periods once the start has died away, as the func bench reads it
if {[catch {model::tone_db [model::samples [model_run tone $tone_code tone $tone_ns $step_ps]] 10e6 100e-9 5} pass]} {
    fail "tone: $pass"
}
puts [format "pass_db = %.4f" $pass]

# SHIPPED PARAMETERS
# The committed parameter file of the run's corner against the same transistors at every code. It is
# compared only on the exact 50 uA reference, read at the operating point, so that the figure is missing
# and the row fails whenever the bench's reference is off.
set corner [need SIGNOFF_CORNER]
set shipped [file join $root model ccl_lpf3_$corner.params]
if {![file exists $shipped]} {
    fail "no committed parameter file $shipped"
}
if {[catch {model::params_corner [read_file $shipped]} named]} {
    fail "$shipped: $named"
}
if {$named ne $corner} {
    fail "$shipped was fitted at the $named corner, not $corner"
}
puts [format "ibias_ua = %.4f" $ibias_ua]
if {abs($ibias_ua - 50.0) > 1e-3} {
    puts [format "shipped parameters not compared: the reference gives %.4f uA, not 50 uA" $ibias_ua]
} else {
    set errors {}
    foreach code $codes {
        if {[catch {model::f3db_mhz [model::samples [model_run shipped_code$code $code step $record_ns $step_ps $shipped]]} mhz]} {
            fail "shipped parameters, code $code: $mhz"
        }
        lappend errors $code [model::error_pct $mhz $transistor($code)]
        puts [format "shipped, code %d: model %.3f MHz, transistors %.3f MHz, %+.3f %%" $code $mhz $transistor($code) \
                  [lindex $errors end]]
    }
    lassign [model::worst $errors] worst worst_error
    puts "shipped_worst_code = $worst"
    puts [format "shipped_f3db_err_pct = %.4f" [expr {abs($worst_error)}]]
}
