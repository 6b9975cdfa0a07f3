#!/usr/bin/env tclsh

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches benchlib.tcl]
source [file join $root benches looplib.tcl]
source [file join $root benches trimlib.tcl]
namespace import bench::fail bench::need bench::read_file bench::write_file
bench::init ccii_loop

set sweep "dec 40 1meg 20g"
set kinds {p ccii_pos n ccii_neg}

set header [read_file [need SIGNOFF_HEADER]]
set netlist [need SIGNOFF_NETLIST]
set folder [file normalize [need SIGNOFF_DIR]]
if {[catch {trim::header_param $header vdd} vdd]} {
    fail $vdd
}

# BREAK AT THE OUTPUT CASCODE
# A plain deck cannot put a source inside a cell, so each leaf is copied with the drain of MOC on its
# own port. The main loop and the compensation loop both close through that drain, as in the stab bench.
set circuits [loop::subckts [read_file $netlist]]
set copies {}
foreach {k leaf} $kinds {
    if {![dict exists $circuits $leaf]} {
        fail "the netlist defines no $leaf"
    }
    lassign [dict get $circuits $leaf] ports body
    lassign [loop::cut $body x vcn break] edited devices width
    if {[llength $devices] != 1} {
        fail "$leaf: [llength $devices] devices with gate vcn on x, not the one MOC"
    }
    append copies [loop::format_subckt ${leaf}_break [concat $ports break] $edited]
}
write_file $folder/break.spice $copies

# LOADS
# X on a 1 kOhm rppd to vcm, 150 fF and its test gate towards the tester (2 pF pad, 10 pF and 10 MOhm).
# The gate is off in normal mode and on for the test-pin runs. Y is driven through 500 Ohm.
set circuit {}
foreach {k leaf} $kinds {
    append circuit [string map [list @K@ $k @LEAF@ $leaf] {
vdd@K@ vdd@K@ 0 {vdd}
vdb@K@ vdb@K@ 0 {vdd}
xref@K@ ib@K@ vref bench_reference
xb@K@ ib@K@ vdb@K@ 0 vbp@K@ vcp@K@ vbn@K@ vcn@K@ bias_gen
vcm@K@ vcm@K@0 0 1.0
rcm@K@ vcm@K@0 vcm@K@ 2
ry@K@ ys y@K@ 500 noisy=0
xr@K@ x@K@ vcm@K@ 0 rppd w=4u l=15.16u m=1 b=0
cl@K@ x@K@ 0 150f
xg@K@ x@K@ t@K@ en 0 tgate
cpad@K@ t@K@ 0 2p
ctst@K@ t@K@ 0 10p
rtst@K@ t@K@ 0 10meg
vz@K@ z@K@ 0 1.0
vbreak@K@ break@K@ x@K@ dc 0 ac 0
ibreak@K@ 0 x@K@ dc 0 ac 0
xd@K@ y@K@ x@K@ z@K@ vdd@K@ 0 vbp@K@ vcp@K@ vbn@K@ vcn@K@ break@K@ @LEAF@_break
}]
}

# 10 mV step on Y with a 10 ps edge; the test gates follow ven
set breaks {}
foreach mode {normal tm} enable [list 0 $vdd] {
    append breaks [string map [list @MODE@ $mode @ENABLE@ $enable] {
alter ven dc=@ENABLE@
alter vbreakp acmag=1
alter vbreakn acmag=1
ac @SWEEP@
wrdata @DIR@/loop_@MODE@_p_voltage.dat i(vbreakp) v(xp)
wrdata @DIR@/loop_@MODE@_n_voltage.dat i(vbreakn) v(xn)
destroy all
alter vbreakp acmag=0
alter vbreakn acmag=0
alter ibreakp acmag=1
alter ibreakn acmag=1
ac @SWEEP@
wrdata @DIR@/loop_@MODE@_p_current.dat i(vbreakp) v(xp)
wrdata @DIR@/loop_@MODE@_n_current.dat i(vbreakn) v(xn)
destroy all
alter ibreakp acmag=0
alter ibreakn acmag=0
}]
}
set control [string map [list @BREAKS@ $breaks] {
.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* MAIN LOOP WITH THE LOCAL LOOPS CLOSED
* v(x)/(v(y) - v(x)) sees only the loop through Y, so only its crossing is printed
alter vys acmag=1
ac @SWEEP@
foreach k p n
  let closed = v(x$k)/(v(y$k) - v(x$k))
  let gain = mag(closed)
  meas ac crossing when gain=1 fall=last
  let mhz = crossing/1e6
  echo "fu_main_mhz_$k = $&mhz"
end
destroy all
alter vys acmag=0

* EVERY LOOP BROKEN, NORMAL MODE AND ON THE TEST PINS
@BREAKS@
alter ven dc=0

* Y STEP
tran 5p 10n
foreach k p n
  meas tran before find v(x$k) at=0.95n
  meas tran after find v(x$k) at=9.5n
  meas tran peak max v(x$k) from=1n to=9.5n
  let overshoot = 100*(peak - after)/(after - before)
  echo "overshoot_pct_$k = $&overshoot"
end
.endc
.end
}]
set control [string map [list @SWEEP@ $sweep @DIR@ $folder] $control]

foreach path [glob -nocomplain -directory $folder loop_*.dat] {
    file delete $path
}
write_file $folder/ccii_loop.sp "* ccii loop gain and Y step
$header
.include \"$netlist\"
.include \"$folder/break.spice\"
.include \"$root/benches/reference.spice\"
vref vref 0 {vdd}
vys ys 0 dc 1.0 ac 0 pulse(1.0 1.01 1n 10p 10p 20n 40n)
ven en 0 dc 0
$circuit
$control"
set log [bench::run $folder/ccii_loop.log ngspice -b $folder/ccii_loop.sp]
if {[regexp -line {^.*(?:Error|error:|operating point failed|redefinition of \.subckt ccii_(?:pos|neg)_break).*$} $log line]} {
    fail "ngspice reported '[string trim $line]'; see $folder/ccii_loop.log"
}

# FIGURES
# The deck names the types by one letter; the rows read pos and neg
set figures [dict create]
foreach {k leaf} $kinds {
    set kind [string range $leaf 5 end]
    foreach name {fu_main_mhz overshoot_pct} {
        if {![regexp -line "^${name}_$k = (\\S+)\$" $log -> value] || [catch {loop::number $value $name} value]} {
            fail "no ${name}_$k in $folder/ccii_loop.log"
        }
        dict set figures ${name}_$kind $value
    }
    foreach mode {normal tm} prefix {pm_deg fu_loop_mhz} {
        set stem $folder/loop_${mode}_$k
        if {[catch {
            lassign [loop::tian_files ${stem}_voltage.dat ${stem}_current.dat i(vbreak$k) v(x$k)] frequencies ratio
            loop::margin $frequencies $ratio
        } result]} {
            fail "$leaf, $mode: $result"
        }
        set tag [expr {$mode eq "normal" ? "" : "tm_"}]
        dict set figures pm_${tag}deg_$kind [format %.3f [dict get $result pm_deg]]
        dict set figures fu_${tag}loop_mhz_$kind [format %.2f [expr {[dict get $result unity_hz]/1e6}]]
    }
}
dict for {name value} $figures {
    puts "$name = $value"
}
