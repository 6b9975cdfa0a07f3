package require tcltest
namespace import ::tcltest::test

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches trimlib.tcl]

proc case_text {name} {
    set channel [open [file join $::root tests cases $name]]
    set text [read $channel]
    close $channel
    return $text
}

# Replace the first match of a pattern in the good search log
proc damaged {pattern replacement} {
    set text [case_text search_ok.log]
    if {![regsub $pattern $text $replacement text]} {
        error "damage pattern '$pattern' matched nothing"
    }
    return $text
}

# FIGURES
test figure-known "a printed value is read exactly" -body {
    trim::figure "x\nf3db_mhz = 5.9924e+01\ny = 2" f3db_mhz
} -result 5.9924e+01

test figure-missing "a figure that was never printed fails" -body {
    trim::figure [case_text search_ok.log] f3db_mhz
} -returnCodes error -match glob -result "*not in the log*"

test figure-garbled "a garbled value fails" -body {
    trim::figure [damaged {f3db_code5 = 5.120700e\+07} {f3db_code5 = 5.12O700e+07}] f3db_code5
} -returnCodes error -match glob -result "*not a number*"

test figure-nan "nan is not a figure" -body {
    trim::figure [damaged {f3db_code2 = 6.434100e\+07} {f3db_code2 = nan}] f3db_code2
} -returnCodes error -match glob -result "*not a number*"

test figure-twice "one name with two values fails" -body {
    trim::figure "a = 1\na = 2" a
} -returnCodes error -match glob -result "*printed twice*"

# RESPONSE TABLES
# Magnitudes from closed forms on the bench's own grid (100k to 1G, 100 points a decade), written as wrdata
# writes them, relative to the lowest frequency. Straight lines in log frequency between points of this grid
# put a Butterworth corner up to about 2e-4 of itself low, so corners are held to 0.02 MHz.
proc butterworth3 {corner frequency} {
    return [expr {-10.0 * log10(1.0 + pow($frequency / $corner, 6))}]
}

# Second-order low-pass, 10 log10 of 1 / ((1 - x^2)^2 + (x/Q)^2)
proc lowpass2 {f0 q frequency} {
    set x [expr {$frequency / $f0}]
    return [expr {-10.0 * log10(pow(1.0 - $x * $x, 2) + pow($x / $q, 2))}]
}

# Second-order notch with Q = 1, falling through -3.0103 dB at 0.618 fn and rising again at 1.618 fn
proc notch {fn frequency} {
    set x [expr {$frequency / $fn}]
    set numerator [expr {pow(1.0 - $x * $x, 2)}]
    return [expr {10.0 * log10(($numerator + 1e-12) / ($numerator + $x * $x))}]
}

proc grid {} {
    set frequencies {}
    for {set step 0} {$step <= 400} {incr step} {
        lappend frequencies [expr {1e5 * pow(10.0, $step / 100.0)}]
    }
    return $frequencies
}

proc write_table {name command} {
    set folder [file join [tcltest::temporaryDirectory] trim_tables]
    file mkdir $folder
    set path [file join $folder $name]
    set channel [open $path w]
    set reference {}
    foreach frequency [grid] {
        set decibels [{*}$command $frequency]
        if {$reference eq {}} {
            set reference $decibels
        }
        puts $channel [format " %.8e %.8e " $frequency [expr {$decibels - $reference}]]
    }
    close $channel
    return $path
}

proc case_path {name} {
    return [file join $::root tests cases $name]
}

proc near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "$value, not $expected within $tolerance"
}

proc figures_of {path} {
    return [trim::response_figures [trim::read_response $path 401]]
}

test response-butterworth "third-order Butterworth at 60 MHz: corner, 30 MHz gain, 240 MHz attenuation and peak" -body {
    set figures [figures_of [write_table butterworth60.txt {butterworth3 60e6}]]
    list [near [dict get $figures corner_mhz] 60.0 0.02] \
         [near [dict get $figures gain30_rel_db] [expr {-10.0 * log10(1.0 + pow(0.5, 6))}] 5e-4] \
         [near [dict get $figures atten240_db] [expr {10.0 * log10(1.0 + pow(4.0, 6))}] 1e-3] \
         [near [dict get $figures peak_db] 0.0 1e-9]
} -result {ok ok ok ok}

test response-butterworth-half "the same shape at 30 MHz halves the corner and moves both gains" -body {
    set figures [figures_of [write_table butterworth30.txt {butterworth3 30e6}]]
    list [near [dict get $figures corner_mhz] 30.0 0.01] \
         [near [dict get $figures gain30_rel_db] [expr {-10.0 * log10(2.0)}] 5e-3] \
         [near [dict get $figures atten240_db] [expr {10.0 * log10(1.0 + pow(8.0, 6))}] 1e-3]
} -result {ok ok ok}

# Q = 1: the peak is 10 log10(4/3) dB at f0/sqrt(2), and the gain is -3.0103 dB at f0 times the square root of
# the golden ratio, after the response has first risen above DC
test response-peaked "a second-order section with Q = 1: known peak, and the corner past it" -body {
    set figures [figures_of [write_table peaked.txt {lowpass2 50e6 1.0}]]
    list [near [dict get $figures peak_db] [expr {10.0 * log10(4.0 / 3.0)}] 1e-3] \
         [near [dict get $figures corner_mhz] [expr {50.0 * sqrt((1.0 + sqrt(5.0)) / 2.0)}] 0.02] \
         [expr {[dict get $figures gain30_rel_db] > 0}]
} -result {ok ok 1}

test response-first-fall "a notch that dips through -3 dB and recovers gives the corner at its first fall" -body {
    set figures [figures_of [write_table notch.txt {apply {{frequency} {
        expr {[notch 10e6 $frequency] + [butterworth3 60e6 $frequency]}
    }}}]]
    near [dict get $figures corner_mhz] [expr {10.0 * (sqrt(5.0) - 1.0) / 2.0}] 0.005
} -result ok

test response-log-interpolation "between two points the crossing is interpolated in log frequency" -body {
    set response [trim::read_response [case_path trim_coarse.txt] 4]
    list [near [expr {[trim::corner $response] / 1e6}] [expr {10.0 * pow(10.0, 2.0103 / 4.0)}] 1e-4] \
         [near [trim::gain_at $response [expr {pow(10.0, 7.5)}]] -3.0 1e-9] \
         [near [trim::gain_at $response 1e7] -1.0 1e-12]
} -result {ok ok ok}

test response-outside "a gain outside the swept range fails" -body {
    trim::gain_at [trim::read_response [case_path trim_coarse.txt] 4] 2e9
} -returnCodes error -match glob -result "*outside the response*"

test response-peak-order "the larger of two peaks wins in either order" -body {
    list [trim::peak {1e6 0 2e6 0.5 4e6 -1 8e6 0.8 16e6 -5}] [trim::peak {1e6 0 2e6 0.8 4e6 -1 8e6 0.5 16e6 -5}]
} -result {0.8 0.8}

test response-peak-none "a response that only falls peaks at DC, 0 dB" -body {
    trim::peak {1e6 0 2e6 -0.5 4e6 -1 8e6 -3 16e6 -9}
} -result 0

# trim_wrdata_typical.txt is response.txt as benches/trim.tcl left it in `signoff sim signoff/lpf3.toml trim
# --corner typical` (27 C, 3.3 V, code 4, extracted core). ngspice's meas gave 58.99796 MHz, -0.1697043 dB
# and -33.46028 dB on the same response. meas draws straight lines in linear frequency, which sag by about
# 1e-3 dB between points of a log grid, so the corners differ by up to about 4 kHz.
test response-wrdata "ngspice's own table reads, and its figures agree with ngspice's meas" -body {
    set figures [trim::response_figures [trim::read_response [case_path trim_wrdata_typical.txt] 401]]
    list [near [dict get $figures corner_mhz] 58.99796 0.003] [near [dict get $figures gain30_rel_db] -0.1697043 1e-4] \
         [near [dict get $figures atten240_db] 33.46028 1e-3] [dict get $figures peak_db]
} -result {ok ok ok 0.0000000000e+00}

test response-missing "a missing table fails" -body {
    trim::read_response [file join [tcltest::temporaryDirectory] no_such_table.txt] 4
} -returnCodes error -match glob -result "*no response table*"

test response-garbled "a garbled line fails with its line number" -body {
    trim::read_response [case_path trim_garbled.txt] 4
} -returnCodes error -match glob -result "*line 3:*not a frequency and a gain*"

test response-nan "a nan gain fails" -body {
    trim::read_response [case_path trim_nan.txt] 4
} -returnCodes error -match glob -result "*line 4:*not a frequency and a gain*"

test response-short "fewer points than the sweep has fails" -body {
    trim::read_response [case_path trim_coarse.txt] 401
} -returnCodes error -match glob -result "*4 points, fewer than 401*"

test response-frequency-order "a frequency that does not rise fails, falling or repeated" -body {
    list [catch {trim::read_response [case_path trim_frequency_falls.txt] 4} falling] $falling \
         [catch {trim::read_response [case_path trim_frequency_repeats.txt] 4} repeated] $repeated
} -match glob -result {1 {*line 3: frequency 5e6 does not rise*} 1 {*line 2: frequency 1e6 does not rise*}}

test response-not-relative "a table that is not relative to its lowest frequency fails" -body {
    trim::read_response [case_path trim_absolute.txt] 4
} -returnCodes error -match glob -result "*not relative*"

test response-no-corner "a response that never falls through -3.0103 dB fails" -body {
    trim::response_figures [trim::read_response [case_path trim_no_corner.txt] 4]
} -returnCodes error -match glob -result "*never falls through -3.0103 dB*"

# DRIFT
test drift-known "2 % above and below the 27 C corner, and none at it" -body {
    list [near [trim::drift 61.2 60.0] 2.0 1e-9] [near [trim::drift 58.8 60.0] -2.0 1e-9] [near [trim::drift 60.0 60.0] 0.0 1e-12]
} -result {ok ok ok}

test drift-responses "drift between Butterworth responses at 61.2 and 60 MHz is +2 %" -body {
    set hot [dict get [figures_of [write_table butterworth612.txt {butterworth3 61.2e6}]] corner_mhz]
    set f27 [dict get [figures_of [write_table butterworth60.txt {butterworth3 60e6}]] corner_mhz]
    list [near [trim::drift $hot $f27] 2.0 0.03] [near [trim::drift $f27 $hot] [expr {100.0 * (60.0 / 61.2 - 1.0)}] 0.03]
} -result {ok ok}

test drift-garbled "a reference corner that is zero or not a number fails" -body {
    list [catch {trim::drift 60.0 0} zero] [catch {trim::drift 60.0 nan} nan] [catch {trim::drift abc 60.0} garbled]
} -result {1 1 1}

# PRINTED FORM
test spice-number "figures print as ngspice's echo printed them" -body {
    list [trim::spice_number 58.998] [trim::spice_number -0.1697043] [trim::spice_number 0.0] [trim::spice_number 1.234e-5]
} -result {58.998 -0.169704 0 1.234E-05}

# SEARCH TABLE
proc search_folder {corners} {
    set folder [file join [tcltest::temporaryDirectory] trim_tables search]
    file delete -force $folder
    file mkdir $folder
    foreach code $trim::codes corner $corners {
        file rename [write_table search_code$code.txt [list butterworth3 $corner]] [file join $folder search_code$code.txt]
    }
    return $folder
}

test search-corners "each code's corner comes back in MHz, in code order" -body {
    set corners {78 70 64 60 55 51 48 45}
    set table [trim::search_corners [search_folder [lmap mhz $corners {expr {$mhz * 1e6}}]] 401]
    list [lmap mhz $table expected $corners {near $mhz $expected 0.02}] [trim::pick $table 59.52]
} -result {{ok ok ok ok ok ok ok ok} 3}

test search-missing-code "a code without its table fails and names the code" -body {
    set folder [search_folder {78e6 70e6 64e6 60e6 55e6 51e6 48e6 45e6}]
    file delete [file join $folder search_code6.txt]
    trim::search_corners $folder 401
} -returnCodes error -match glob -result "code 6:*no response table*"

# CODE CHOICE
test pick-falling "corner falls with code: nearest to 60 MHz is code 3" -body {
    trim::pick {78.6 70.8 64.3 59.9 55.0 51.2 47.9 45.0} 60.0
} -result 3

test pick-rising "the same values in the other order pick the mirrored code" -body {
    trim::pick {45.0 47.9 51.2 55.0 59.9 64.3 70.8 78.6} 60.0
} -result 4

test pick-factor-two "a target twice as high picks another code" -body {
    trim::pick {78.6 70.8 64.3 59.9 55.0 51.2 47.9 45.0} 120.0
} -result 0

test pick-below "a target below the last code picks that code" -body {
    trim::pick {78.6 70.8 64.3 59.9 55.0 51.2 47.9 45.0} 30.0
} -result 7

test pick-tie "a tie goes to the lower code in either order" -body {
    list [trim::pick {61 59 50 50 50 50 50 50} 60.0] [trim::pick {59 61 50 50 50 50 50 50} 60.0]
} -result {0 0}

test pick-short "a table with a code missing fails" -body {
    trim::pick {78.6 70.8 64.3 59.9 55.0 51.2 47.9} 60.0
} -returnCodes error -match glob -result "*7 entries*"

test pick-garbled "a table entry that is not a number fails" -body {
    trim::pick {78.6 70.8 64.3 abc 55.0 51.2 47.9 45.0} 60.0
} -returnCodes error -match glob -result "*not a frequency*"

# SEARCH CONDITIONS
test conditions-ok "the good log ran nine analyses at 27 C and 3.3 V" -body {
    trim::check_conditions [case_text search_ok.log] 27 3.3
} -result 9

test conditions-hot "one analysis at 105 C fails" -body {
    trim::check_conditions [damaged {TEMP = 27.000000} {TEMP = 105.000000}] 27 3.3
} -returnCodes error -match glob -result "*105*"

test conditions-no-temperature "a log with no analysis temperature fails" -body {
    trim::check_conditions [regsub -all {Doing analysis[^\n]*} [case_text search_ok.log] {}] 27 3.3
} -returnCodes error -match glob -result "*no analysis temperature*"

test conditions-supply "a search that ran at 3.0 V fails" -body {
    trim::check_conditions [damaged {search_vdd = 3.300000e\+00} {search_vdd = 3.000000e+00}] 27 3.3
} -returnCodes error -match glob -result "*3.0*not 3.3*"

test conditions-no-supply "a search log without its supply line fails" -body {
    trim::check_conditions [damaged {(?n)^search_vdd = .*$} {}] 27 3.3
} -returnCodes error -match glob -result "*not in the log*"

# RUN CONDITIONS
set run_header ".lib models.lib mos_tt\n.temp 0\n.param vdd=3.0\n.param vdd_lo=1.08\n.param corner_id=0\n"

test conditions-set "temperature and both supplies are replaced, every line of each" -body {
    trim::at_conditions "$run_header.param vdd_lo = 1.32\n" 27 3.3 1.2
} -result ".lib models.lib mos_tt\n.temp 27\n.param vdd=3.3\n.param vdd_lo=1.2\n.param corner_id=0\n.param vdd_lo=1.2\n"

test conditions-set-missing "a header without a vdd line fails" -body {
    trim::at_conditions [string map {".param vdd=3.0\n" {}} $run_header] 27 3.3 1.2
} -returnCodes error -match glob -result "*no vdd line*"

test conditions-end-supply "an end's log is checked against its own supply figure" -body {
    list [trim::check_conditions "Doing analysis at TEMP = 105.000000 and TNOM = 27.000000\nend_vdd = 3.6\n" 105 3.6 end_vdd] \
         [catch {trim::check_conditions "Doing analysis at TEMP = 105.000000 and TNOM = 27.000000\nend_vdd = 3.0\n" 105 3.6 end_vdd}]
} -result {1 1}

test ends-parse "ends come back with their suffixes, in the order given" -body {
    trim::parse_ends 0/3.0/1.08,105/3.6/1.32,-40/3.3/1.2
} -result {{t0_v30 0 3.0 1.08} {t105_v36 105 3.6 1.32} {tm40_v33 -40 3.3 1.2}}

test ends-garbled "an end that is not three numbers fails" -body {
    list [catch {trim::parse_ends 0/3.0} short] [catch {trim::parse_ends 0/3.O/1.08} garbled] \
         [catch {trim::parse_ends 0/nan/1.08} nan] [catch {trim::parse_ends {}} empty]
} -result {1 1 1 1}

test ends-twice "the same end given twice fails" -body {
    trim::parse_ends 0/3.0/1.08,0/3.0/1.2
} -returnCodes error -match glob -result "*given twice*"

# CORE SOURCE
set schematic_core {
.subckt ccl3_core inp out vcm trim0 trim1 trim2 vbp vcp vbn vcn n1 n2 x1 x2 x3 x4 vdda vss
xrs inp n1 vss rppd w=4u l=15.16u b=0 m=1
xu1 n1 x1 n2 vdda vss vbp vcp vbn vcn ccii_pos
xc2 n2 trim0 trim1 trim2 vss cap_bank2
.ends ccl3_core
}
set flat_core {
.subckt ccl3_core inp out vcm trim0 trim1 trim2 vbp vcp vbn vcn n1 n2 x1 x2 x3 x4 vdda vss
X0 n1 x1 xu1_cs xu1_cs sg13_hv_pmos w=10u l=0.5u
X1 inp n1 vss rppd w=4u l=15.16u
+ b=0
C0 n2 vss 1.2f
.ends
}

test core-schematic "a core that instantiates the conveyors is the schematic" -body {
    trim::core_source $schematic_core
} -result schematic

test core-extracted "a flat core of kit devices is the extracted one" -body {
    trim::core_source $flat_core
} -result extracted

test core-absent "a netlist of leaves alone holds no core" -body {
    trim::core_source ".subckt ccii_pos y x z vdda vss vbp vcp vbn vcn\nX0 a b c d sg13_hv_nmos w=1u l=1u\n.ends"
} -result absent

test core-bank-only "one bank instance is enough to call a core schematic" -body {
    trim::core_source [string map {ccii_pos sg13_hv_pmos} $schematic_core]
} -result schematic

test core-twice "two definitions of the core fail" -body {
    trim::core_source "$flat_core\n$schematic_core"
} -returnCodes error -match glob -result "*defined twice*"

test core-unclosed "a core without .ends fails" -body {
    trim::core_source [string map {.ends {}} $flat_core]
} -returnCodes error -match glob -result "*no .ends*"

test core-kept-extracted "an extracted core needs the redefinition warning in the log" -body {
    list [trim::check_core_kept "Warning: redefinition of .subckt ccl3_core, ignored\n" extracted] \
         [catch {trim::check_core_kept "Circuit: trim response\n" extracted}]
} -result {extracted 1}

test core-kept-absent "a second definition without a core in the netlist fails" -body {
    list [trim::check_core_kept "Circuit: trim response\n" absent] \
         [catch {trim::check_core_kept "Warning: redefinition of .subckt ccl3_core, ignored\n" absent}]
} -result {absent 1}

# TRIM TABLE
set good_table ".param code_typical = 3\n.param code_slow = 1\n.param code_fast = 6\n"

test table-read "the three codes are read by corner" -body {
    trim::table "* table\n$good_table"
} -result {typical 3 slow 1 fast 6}

test table-corner-code "corner_id 0, 1 and 2 pick typical, slow and fast" -body {
    set production [trim::table $good_table]
    list [trim::corner_code $production 0] [trim::corner_code $production 1] [trim::corner_code $production 2]
} -result {3 1 6}

test table-corner-unknown "a corner_id outside 0 to 2 fails" -body {
    trim::corner_code [trim::table $good_table] 3
} -returnCodes error -match glob -result "*none of*"

test table-missing-corner "a table without the fast code fails" -body {
    trim::table ".param code_typical = 3\n.param code_slow = 1\n"
} -returnCodes error -match glob -result "*no code_fast*"

test table-code-range "a code of 8 fails" -body {
    trim::table [string map {"code_fast = 6" "code_fast = 8"} $good_table]
} -returnCodes error -match glob -result "*not a code*"

test table-twice "a corner typed twice fails" -body {
    trim::table "$good_table.param code_slow = 2\n"
} -returnCodes error -match glob -result "*twice*"

test header-corner-id "corner_id is read from the header" -body {
    trim::header_param ".temp 27\n.param vdd=3.3\n.param corner_id=2\n" corner_id
} -result 2

test header-no-corner-id "a header without corner_id fails" -body {
    trim::header_param ".temp 27\n.param vdd=3.3\n" corner_id
} -returnCodes error -match glob -result "*no corner_id*"

test header-garbled "a garbled corner_id fails" -body {
    trim::header_param ".param corner_id=x1\n" corner_id
} -returnCodes error -match glob -result "*not a number*"

file delete -force [file join [tcltest::temporaryDirectory] trim_tables]

# WIRES IN SERIES
set wired_core ".subckt ccl3_core inp out vcm x1 vss
X1 na1 x1 vss rppd l=13.625u w=4u
X2 vcm na1 vss rsil l=11.97u w=1u
X3 inp n1 vss rppd l=15.01u w=4u
Cw1 x1 vss 1f
.ends
"

test wires-insert "a wire goes in at the named end of the one resistor between two nets" -body {
    trim::insert_wires $wired_core [trim::read_wires "na1 vcm vcm 8.3\nn1 inp inp 9.6\n"]
} -result ".subckt ccl3_core inp out vcm x1 vss
X1 na1 x1 vss rppd l=13.625u w=4u
X2 vcm_wire1 na1 vss rsil l=11.97u w=1u
X3 inp_wire2 n1 vss rppd l=15.01u w=4u
Cw1 x1 vss 1f
rwire1 vcm_wire1 vcm 8.3 tc1=3.5e-3
rwire2 inp_wire2 inp 9.6 tc1=3.5e-3
.ends
"

test wires-length "a length line redraws the resistor between two nets" -body {
    trim::insert_wires $wired_core [trim::read_wires "na1 x1 length 13.72\n"]
} -result ".subckt ccl3_core inp out vcm x1 vss
X1 na1 x1 vss rppd l=13.72u w=4u
X2 vcm na1 vss rsil l=11.97u w=1u
X3 inp n1 vss rppd l=15.01u w=4u
Cw1 x1 vss 1f
.ends
"

test wires-no-resistor "nets with no resistor between them fail" -body {
    trim::insert_wires $wired_core [trim::read_wires "x1 vcm vcm 8.3\n"]
} -returnCodes error -result "0 resistors of ccl3_core lie between x1 and vcm, not one"

test wires-no-core "a netlist without ccl3_core fails" -body {
    trim::insert_wires ".subckt other a b\n.ends\n" [trim::read_wires "a b a 1\n"]
} -returnCodes error -result "the netlist has no ccl3_core"

test wires-wrong-end "an end that is not one of the two nets fails" -body {
    trim::read_wires "na1 vcm x1 8.3\n"
} -returnCodes error -match glob -result "line 1: x1 is neither end*"

test wires-garbled "a line short of its resistance fails" -body {
    trim::read_wires "# ends\nna1 vcm vcm\n"
} -returnCodes error -match glob -result "line 2: *"

test wires-ohms "a resistance that is no number fails" -body {
    trim::read_wires "na1 vcm vcm eight\n"
} -returnCodes error -match glob -result "*not a wire resistance*"

test wires-empty "an empty list fails" -body {
    trim::read_wires "# nothing\n"
} -returnCodes error -result "the wires list is empty"
