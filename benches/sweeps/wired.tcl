#!/usr/bin/env tclsh

source [file join [file dirname [info script]] sweeplib.tcl]
source [file join $sweep::root benches trimlib.tcl]

# MEASURED WIRES
# Each resistor's wire is the sum of the wire script's paths that carry its current: the core's own from
# its paths file, and the top's inp and vcm straps from the top's paths file.
proc wire_figures {gds paths} {
    if {![file exists $gds] || ![file exists $paths]} {
        error "$gds or $paths is missing; run make layout (and make top for the top's straps)"
    }
    set text [exec tclsh [file join $sweep::root layout wires.tcl] $gds $paths]
    return [sweep::figures $text]
}

set core [wire_figures build/layout/ccl3_core.gds build/layout/ccl3_core.paths]
set top [wire_figures build/layout/ccl_lpf3.gds build/layout/ccl_lpf3.paths]
proc ohms {figures name} {
    if {![dict exists $figures ${name}_ohm]} {
        error "the wire script printed no ${name}_ohm"
    }
    return [dict get $figures ${name}_ohm]
}
set top_inp [ohms $top inp]
set top_vcm [ohms $top vcm]

# resistor, its two nets, the end that takes the wire, and the paths that add up to it
set resistors [list \
    R_S {inp n1 inp}   [list [ohms $core inp_rs] [ohms $core n1_rs_c1] $top_inp] \
    R_L {out vcm vcm}  [list [ohms $core out_rl_c3] [ohms $core vcm_rl] $top_vcm] \
    Ra1 {na1 vcm vcm}  [list [ohms $core ra1_x] [ohms $core ra1_link] [ohms $core vcm_sa1] $top_vcm] \
    Ra2 {na2 vcm vcm}  [list [ohms $core ra2_x] [ohms $core ra2_link] [ohms $core vcm_sa2] $top_vcm] \
    Rb3 {nb3 vcm vcm}  [list [ohms $core rb3_x] [ohms $core rb3_link] [ohms $core vcm_sb3] $top_vcm] \
    Rb4 {nb4 vcm vcm}  [list [ohms $core rb4_x] [ohms $core rb4_link] [ohms $core vcm_sb4] $top_vcm]]
set folder [file join $sweep::root build sweeps wired]
file delete -force $folder
file mkdir $folder
set lines {}
set wire_rows {}
foreach {name nets parts} $resistors {
    set total [tcl::mathop::+ {*}$parts]
    lappend lines [format "%s %s %s %.3f" {*}$nets $total]
    lappend wire_rows [format "| %s | %s | %.2f |" $name [join [lmap part $parts {format %.2f $part}] " + "] $total]
}
set wires [file join $folder wires.txt]
sweep::write wired/wires.txt 0 "[join $lines \n]\n"
trim::read_wires [sweep::read_file $wires]

# THE DESIGN WITHOUT WIRES
# The same core with each rppd at its full length (1 kOhm for R_S and R_L, 907 Ohm for Ra and Rb), as if
# its wires had no resistance: what the drawn rppd and their measured wires stand in for
set design [file join $folder design.txt]
sweep::write wired/design.txt 0 [join {
    "inp n1 length 15.16" "out vcm length 15.16" "x1 na1 length 13.72" "x2 na2 length 13.72"
    "x3 nb3 length 13.72" "x4 nb4 length 13.72" {}} \n]
trim::read_wires [sweep::read_file $design]

# RUNS
# One configuration a corner, so that every run has its own run folder under build/signoff. Each run
# searches the code at 27 C and 3.3 V and holds it at the four temperature and supply ends.
set corners {typical slow fast}
set ends {0/3.0 0/3.6 105/3.0 105/3.6}
set end_list 0/3.0/1.08,0/3.6/1.32,105/3.0/1.08,105/3.6/1.32
set jobs {}
foreach corner $corners {
    set config [file join $folder wired_$corner.toml]
    set channel [open $config w]
    puts $channel "include = \"signoff/lpf3.toml\""
    puts $channel "name = \"wired_$corner\""
    puts $channel {}
    foreach {bench options} [list trim_ends "--ends $end_list" trim_design "--wires $design --ends $end_list" \
            trim_wired "--wires $wires --ends $end_list"] {
        puts $channel {[[bench]]}
        puts $channel "name = \"$bench\""
        puts $channel "command = \"tclsh benches/trim.tcl $options\""
        puts $channel {cell = ["ccl3_core", "ccii_pos", "ccii_neg", "bias_gen", "cap_bank1", "cap_bank2", "cap_bank3", "tgate", "lvl_shift", "test_mux"]}
        puts $channel {}
    }
    close $channel
    foreach bench {trim_ends trim_design trim_wired} {
        lappend jobs [list $bench-$corner $config $bench $corner {}]
    }
}
set started [clock seconds]
set results [sweep::run_all $jobs]
set minutes [expr {([clock seconds] - $started) / 60.0}]

# CORNER AT EACH END, WITHOUT AND WITH THE WIRES
proc ends_of {bench corner} {
    global ends
    set folder [sweep::run_folder wired_$corner $bench $corner]
    if {$folder eq {} || ![file exists [file join $folder command.log]]} {
        error "no run folder with a command.log for $bench at $corner"
    }
    set figures [sweep::figures [sweep::read_file [file join $folder command.log]]]
    set result {}
    foreach end $ends {
        lassign [split $end /] temp vdd
        set name f3db_mhz_[string map {. {}} t${temp}_v$vdd]
        if {![dict exists $figures $name]} {
            error "$bench at $corner printed no $name"
        }
        dict set result "$temp $vdd" [dict get $figures $name]
    }
    return $result
}
set table {}
set worst 0.0
foreach corner $corners {
    foreach bench {trim_ends trim_design trim_wired} {
        lassign [dict get $results $bench-$corner] status text
        if {$status != 0} {
            error "$bench at $corner exited $status:\n$text"
        }
        set f($bench) [ends_of $bench $corner]
    }
    dict for {end design} $f(trim_design) {
        set drawn [dict get $f(trim_ends) $end]
        set wired [dict get $f(trim_wired) $end]
        set move [expr {100.0 * ($wired - $design) / $design}]
        if {abs($move) > abs($worst)} {
            set worst $move
        }
        lassign $end temp vdd
        lappend table [format "| %s | %s | %s | %.3f | %.3f | %.3f | %+.2f |" $corner $temp $vdd $design $drawn $wired $move]
    }
}

# TABLE
set text "# Corner with the measured wires in series

Generated by benches/sweeps/wired.tcl (make wired) on commit [sweep::commit]; the runs took [format %.1f $minutes] minutes.
The trim bench runs three times at each corner on the extracted core, each time searching the code at 27 C
and 3.3 V and holding it at the four temperature and supply ends (\`--ends\`): with every rppd at its full
length and no wires (the design), as drawn with no wires (as every bench of CI simulates the core), and as
drawn with \`--wires\`, which puts each resistor's measured wire in series at its far end with metal's
+3500 ppm/K. The move is the wired core's corner against the design's. Each wire is the sum of the
wire script's paths on that resistor's current path (layout/wires.tcl on build/layout/ccl3_core.paths and
build/layout/ccl_lpf3.paths, typical sheet and via resistances). The code is searched in each run, so a run
whose wires move it by a code would show here.

| resistor | paths (Ohm) | wire (Ohm) |
|---|---|---|
[join $wire_rows \n]

The paths are R_S: inp, n1 to C1 and the top's inp strap; R_L: out to C3, its vcm arm and the top's vcm
strap; Ra and Rb: the X path, the rppd-to-rsil link, the vcm arm and the top's vcm strap.

| corner | temp (C) | vdd (V) | design (MHz) | drawn, no wires (MHz) | drawn and wired (MHz) | move (%) |
|---|---|---|---|---|---|---|
[join $table \n]

The largest move is [format %+.2f $worst] % against the plan's 0.5 %.
"
puts [sweep::write wired.md 1 $text]
