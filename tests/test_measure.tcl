# ============================================================================
# test_measure.tcl        tests of the loop measurements
# ============================================================================

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts measure.tcl]

proc near {a b tol} { expr {abs($a - $b) <= $tol} }

# ---- sampled square wave with known edges ----------------------------------------
proc ramp_wave {edges_rise edges_fall step stop} {
    set times {}
    set values {}
    for {set t 0.0} {$t <= $stop} {set t [expr {$t + $step}]} {
        set level 0.0
        foreach r $edges_rise f $edges_fall {
            if {$t >= $r && $t < $f} { set level 1.2 }
        }
        lappend times $t
        lappend values $level
    }
    return [list $times $values]
}

test crossings-rise "a rising edge is found where it lies" -body {
    lassign [ramp_wave {10e-12} {50e-12} 1e-12 80e-12] t v
    set e [measure::crossings $t $v 0.6 rise]
    list [llength $e] [near [lindex $e 0] 9.5e-12 0.01e-12]
} -result {1 1}

test crossings-fall "rise and fall are told apart" -body {
    lassign [ramp_wave {10e-12} {50e-12} 1e-12 80e-12] t v
    set e [measure::crossings $t $v 0.6 fall]
    near [lindex $e 0] 49.5e-12 0.01e-12
} -result 1

test crossings-interpolate "a linear ramp crosses at the exact fraction" -body {
    set e [measure::crossings {0 1 2} {0.0 0.3 1.2} 0.6 rise]
    near [lindex $e 0] [expr {1 + 0.3 / 0.9}] 1e-12
} -result 1

test crossings-bad "a direction other than rise or fall fails" -body {
    measure::crossings {0 1} {0 1} 0.5 up
} -returnCodes error -match glob -result "*rise or fall*"

test crossings-backwards "time running backwards fails" -body {
    measure::crossings {0 2 1} {0 1 0} 0.5 rise
} -returnCodes error -match glob -result "*backwards*"

# ---- frequency ---------------------------------------------------------------------
proc sine {frequency step stop {phase 0.3}} {
    set times {}
    set values {}
    set pi [expr {acos(-1)}]
    for {set k 0} {$k * $step <= $stop} {incr k} {
        lappend times [expr {$k * $step}]
        lappend values [expr {0.4 * sin(2 * $pi * $frequency * $k * $step + $phase)}]
    }
    return [list $times $values]
}

test frequency-known "a 4.5 GHz sine sampled at 4 ps reads within 0.01 %" -body {
    lassign [sine 4.5e9 4e-12 10e-9] t v
    set f [measure::frequency $t $v 1e-9 Inf]
    expr {abs($f / 4.5e9 - 1) < 1e-4}
} -result 1

test frequency-window "edges outside the window are not counted" -body {
    lassign [sine 4.5e9 4e-12 10e-9] t v
    set f [measure::frequency $t $v 2e-9 6e-9]
    expr {abs($f / 4.5e9 - 1) < 1e-4}
} -result 1

test frequency-inverted "an inverted tank reads the same frequency" -body {
    lassign [sine 4.5e9 4e-12 10e-9] t v
    set f [measure::frequency $t [lmap x $v {expr {-$x}}] 1e-9 Inf]
    expr {abs($f / 4.5e9 - 1) < 1e-4}
} -result 1

test frequency-short "fewer than ten cycles fail" -body {
    lassign [sine 4.5e9 4e-12 10e-9] t v
    measure::frequency $t $v 1e-9 2e-9
} -returnCodes error -match glob -result "*fewer than 10*"

test frequency-flat "a signal that never crosses zero fails" -body {
    measure::frequency {0 1e-12 2e-12} {0.1 0.2 0.1} 0 Inf
} -returnCodes error -match glob -result "*0 rising crossings*"

test frequency-garbled "a word among the samples fails" -body {
    measure::frequency {0 1e-12 2e-12} {-0.1 x 0.1} 0 Inf
} -returnCodes error -match glob -result "*"

# ---- phase error ------------------------------------------------------------------
test phase-sign "a late feedback edge gives a positive error" -body {
    set p [measure::phase_errors {1e-9 2e-9} {1.01e-9 1.995e-9} 1e-9]
    list [near [lindex $p 0 1] 10e-12 1e-18] [near [lindex $p 1 1] -5e-12 1e-18]
} -result {1 1}

test phase-scale "the error is a time, not twice it" -body {
    set p [measure::phase_errors {1e-9} {1.02e-9} 1e-9]
    near [lindex $p 0 1] 20e-12 1e-18
} -result 1

test phase-missing "a reference edge with no feedback partner fails" -body {
    measure::phase_errors {1e-9 2e-9} {1.01e-9} 1e-9
} -returnCodes error -match glob -result "*0 feedback edges*"

test phase-double "two feedback edges in one window fail" -body {
    measure::phase_errors {1e-9} {0.8e-9 1.2e-9} 1e-9
} -returnCodes error -match glob -result "*2 feedback edges*"

# ---- divider count ------------------------------------------------------------------
test counts-known "oscillator edges are counted between divided edges" -body {
    set osc {}
    for {set i 1} {$i <= 100} {incr i} { lappend osc [expr {$i * 1.0}] }
    measure::cycle_counts $osc {0.5 29.5 59.5 90.5}
} -result {29 30 31}

test count-errors-both-orders "a mismatch is found whichever list holds the larger value" -body {
    list [measure::count_errors {29 30 31} {29 31 31}] [measure::count_errors {29 31 31} {29 30 31}]
} -result {1 1}

test count-errors-length "lists of unequal length fail" -body {
    measure::count_errors {29 30} {29}
} -returnCodes error -match glob -result "*counts against*"

# ---- modulus from the p bits ----------------------------------------------------------
test modulus-known "p = 1101 gives modulus 29" -body {
    measure::modulus {1.2 1.2 0.0 1.2} 1.2
} -result 29

test modulus-ends "p = 0000 and p = 1111 give 16 and 31" -body {
    list [measure::modulus {0 0 0 0} 1.2] [measure::modulus {1.2 1.2 1.2 1.2} 1.2]
} -result {16 31}

test modulus-order "the first level is the top bit" -body {
    list [measure::modulus {1.2 0 0 0} 1.2] [measure::modulus {0 0 0 1.2} 1.2]
} -result {24 17}

test modulus-midlevel "a bit between the rails fails" -body {
    measure::modulus {1.2 0.6 0 1.2} 1.2
} -returnCodes error -match glob -result "*neither high nor low*"

test modulus-short "three bits fail" -body {
    measure::modulus {1.2 0 1.2} 1.2
} -returnCodes error -match glob -result "*3 p bits*"

test modulus-garbled "a word for a level fails" -body {
    measure::modulus {1.2 x 0 1.2} 1.2
} -returnCodes error -match glob -result "*not a number*"

proc bit_table {p0} {
    set high {1.2 1.2 1.2 1.2 1.2 1.2 1.2}
    set low {0 0 0 0 0 0 0}
    dict create time {0 1 2 3 4 5 6} v(p3) $high v(p2) $high v(p1) $low v(p0) $p0
}

test moduli-read "the bits are read after each divided edge but the last" -body {
    measure::moduli [bit_table {0 0 1.2 1.2 0 0 0}] {0.5 2.5 4.5} 0.5 1.2
} -result {28 29}

test moduli-order "v(p3) is the top bit" -body {
    set table [bit_table {0 0 0 0 0 0 0}]
    dict set table v(p3) {0 0 0 0 0 0 0}
    dict set table v(p2) {0 0 0 0 0 0 0}
    dict set table v(p0) {1.2 1.2 1.2 1.2 1.2 1.2 1.2}
    measure::moduli $table {0.5 2.5} 0.5 1.2
} -result 17

test moduli-missing-bit "a table without p1 fails" -body {
    measure::moduli [dict remove [bit_table {0 0 0 0 0 0 0}] v(p1)] {0.5 2.5} 0.5 1.2
} -returnCodes error -match glob -result "*no column 'v(p1)'*"

# ---- supply power -----------------------------------------------------------------------
test power-known "20 mA from 1.2 V is 24 mW" -body {
    set p [measure::supply_power {0 1e-9 2e-9} {-0.02 -0.02 -0.02} 1.2 0 2e-9]
    near $p 0.024 1e-12
} -result 1

test power-window "only the window is averaged" -body {
    set p [measure::supply_power {0 1e-9 2e-9 3e-9 4e-9} {-0.05 -0.02 -0.02 -0.02 -0.05} 1.2 1e-9 3e-9]
    near $p 0.024 1e-12
} -result 1

test power-sign "a supply that takes current fails" -body {
    measure::supply_power {0 1e-9 2e-9} {0.02 0.02 0.02} 1.2 0 2e-9
} -returnCodes error -match glob -result "*rather than delivering*"

test power-garbled "a missing stretch of samples fails" -body {
    measure::supply_power {0 1e-9} {-0.02 -0.02} 1.2 0 5e-9
} -returnCodes error -match glob -result "*of the window*"

# ---- filter charge ----------------------------------------------------------------------
# 10 uV step at 1 ns on the 120 pF node, nothing on the 6 pF node
proc step_node {step_at height} {
    set t {}
    set v {}
    for {set k 0} {$k <= 200} {incr k} {
        set time [expr {$k * 10e-12}]
        lappend t $time
        lappend v [expr {$time < $step_at ? 0.5 : 0.5 + $height}]
    }
    return [list $t $v]
}

test charge-known "a 10 uV step across 120 pF is 1.2 fC" -body {
    lassign [step_node 1e-9 10e-6] t v
    set flat [lrepeat [llength $t] 0.5]
    set q [measure::cycle_charges $t [list [list $v 120e-12] [list $flat 6e-12]] {0.9e-9} 0.4e-9 0.6e-9 0.2e-9]
    near [lindex $q 0] 1.2e-15 1e-20
} -result 1

test charge-sign "a falling node gives a negative charge" -body {
    lassign [step_node 1e-9 -10e-6] t v
    set q [measure::cycle_charges $t [list [list $v 120e-12]] {0.9e-9} 0.4e-9 0.6e-9 0.2e-9]
    near [lindex $q 0] -1.2e-15 1e-20
} -result 1

test charge-both-nodes "both capacitors count" -body {
    lassign [step_node 1e-9 10e-6] t v
    set q [measure::cycle_charges $t [list [list $v 120e-12] [list $v 6e-12]] {0.9e-9} 0.4e-9 0.6e-9 0.2e-9]
    near [lindex $q 0] 1.26e-15 1e-20
} -result 1

test charge-outside "a window past the samples fails" -body {
    lassign [step_node 1e-9 10e-6] t v
    measure::cycle_charges $t [list [list $v 120e-12]] {1.8e-9} 0.4e-9 0.6e-9 0.2e-9
} -returnCodes error -match glob -result "*"

test charge-no-node "no node fails" -body {
    measure::cycle_charges {0 1} {} {0.5} 0.1 0.1 0.1
} -returnCodes error -match glob -result "*no filter node*"

# ---- filter resistor -----------------------------------------------------------------------
test rppd-known "2 by 46.2 um at 260 ohm a square is 6006 ohm" -body {
    near [measure::rppd_resistance 2e-6 46.2e-6 1 0 260] 6006 1e-6
} -result 1

test rppd-parallel "two in parallel halve it" -body {
    near [measure::rppd_resistance 2e-6 46.2e-6 2 0 260] 3003 1e-6
} -result 1

test rppd-bends "bends fail" -body {
    measure::rppd_resistance 2e-6 46.2e-6 1 2 260
} -returnCodes error -match glob -result "*bends*"

test rppd-garbled "a garbled width fails" -body {
    measure::rppd_resistance 2u 46.2e-6 1 0 260
} -returnCodes error -match glob -result "*not a number*"

# ---- pump sign -------------------------------------------------------------------------
# Linear pump of 0.3 fC a ps about a 7 ps lock point: a working, a dead and
# a reversed one, over errors of both signs inside the 10 ps band
set sign_errors_ps {2 1.5 1.2 0.9 0.7 12 11.4 10.9 10.5 10.1}
proc pump_run {gain} {
    set errors [lmap e $::sign_errors_ps {expr {$e * 1e-12}}]
    list $errors [lmap e $errors {expr {$gain * 3e-4 * ($e - 7e-12)}}]
}

test sign-working "a working pump gives no sign error" -body {
    lassign [pump_run 1] errors charges
    measure::sign_errors $errors $charges 7e-12 3e-4 2e-12
} -result {0 10}

test sign-dead "a dead pump fails every judged cycle" -body {
    lassign [pump_run 0] errors charges
    measure::sign_errors $errors $charges 7e-12 3e-4 2e-12
} -result {10 10}

test sign-reversed "a reversed pump fails every judged cycle" -body {
    lassign [pump_run -1] errors charges
    measure::sign_errors $errors $charges 7e-12 3e-4 2e-12
} -result {10 10}

test sign-weak "a pump at a third of its gain fails" -body {
    lassign [pump_run 0.33] errors charges
    measure::sign_errors $errors $charges 7e-12 3e-4 2e-12
} -result {10 10}

test sign-half "a pump at 0.6 of its gain passes" -body {
    lassign [pump_run 0.6] errors charges
    measure::sign_errors $errors $charges 7e-12 3e-4 2e-12
} -result {0 10}

test sign-deadband "cycles within the dead band are not judged" -body {
    measure::sign_errors {8e-12 6.5e-12 10e-12} {0 0 0.9e-15} 7e-12 3e-4 2e-12
} -result {0 1}

test sign-both-ways "a wrong cycle is found on either side of the lock point" -body {
    list [measure::sign_errors {10e-12 4e-12} {0.9e-15 0.9e-15} 7e-12 3e-4 2e-12] \
         [measure::sign_errors {10e-12 4e-12} {-0.9e-15 -0.9e-15} 7e-12 3e-4 2e-12]
} -result {{1 2} {1 2}}

test sign-slope "a slope that is not positive fails" -body {
    measure::sign_errors {10e-12} {1e-15} 7e-12 0 2e-12
} -returnCodes error -match glob -result "*not positive*"

test sign-length "lists of unequal length fail" -body {
    measure::sign_errors {10e-12 4e-12} {1e-15} 7e-12 3e-4 2e-12
} -returnCodes error -match glob -result "*errors against*"

test sign-garbled "a word among the charges fails" -body {
    measure::sign_errors {10e-12 4e-12} {1e-15 x} 7e-12 3e-4 2e-12
} -returnCodes error -match glob -result "*"

# ---- balance point ------------------------------------------------------------------------
# 300 uA a second of error (0.3 fC a ps), with 2.1 fC drawn off every cycle:
# the charge is zero at +7 ps
proc pump_charges {errors} {
    lmap e $errors {expr {3e-4 * $e - 2.1e-15}}
}

test balance-known "a pump that loses charge each cycle balances late" -body {
    set errors {50e-12 30e-12 12e-12 -4e-12 1e-12}
    lassign [measure::balance_point $errors [pump_charges $errors]] e0 slope
    list [near $e0 7e-12 1e-15] [near $slope 3e-4 1e-9]
} -result {1 1}

test balance-order "the answer does not depend on the order of the cycles" -body {
    set errors {-4e-12 1e-12 12e-12 30e-12 50e-12}
    lassign [measure::balance_point $errors [pump_charges $errors]] e0 slope
    near $e0 7e-12 1e-15
} -result 1

test balance-gain "twice the pump current halves the offset" -body {
    set errors {50e-12 30e-12 12e-12 -4e-12}
    lassign [measure::balance_point $errors [lmap e $errors {expr {6e-4 * $e - 2.1e-15}}]] e0 slope
    list [near $e0 3.5e-12 1e-15] [near $slope 6e-4 1e-9]
} -result {1 1}

test balance-swapped "a swapped pump has no balance point" -body {
    set errors {50e-12 30e-12 12e-12}
    measure::balance_point $errors [lmap e $errors {expr {-3e-4 * $e}}]
} -returnCodes error -match glob -result "*charge falls*"

test balance-flat "errors that do not vary fail" -body {
    measure::balance_point {5e-12 5e-12 5e-12} {1e-15 2e-15 3e-15}
} -returnCodes error -match glob -result "*do not vary*"

test balance-short "two cycles fail" -body {
    measure::balance_point {5e-12 6e-12} {1e-15 2e-15}
} -returnCodes error -match glob -result "*three or more*"

test balance-length "lists of unequal length fail" -body {
    measure::balance_point {5e-12 6e-12 7e-12} {1e-15 2e-15}
} -returnCodes error -match glob -result "*errors against*"

test balance-garbled "a word among the charges fails" -body {
    measure::balance_point {5e-12 6e-12 7e-12} {1e-15 x 2e-15}
} -returnCodes error -match glob -result "*"

test line-known "a known line is recovered in either order" -body {
    lassign [measure::least_squares {1 2 3 4} {5 7 9 11}] a b
    lassign [measure::least_squares {4 3 2 1} {11 9 7 5}] c d
    list [near $a 2 1e-12] [near $b 3 1e-12] [near $c 2 1e-12] [near $d 3 1e-12]
} -result {1 1 1 1}

test line-falling "a falling line keeps its sign" -body {
    lassign [measure::least_squares {1 2 3} {3 2 1}] a b
    near $a -1 1e-12
} -result 1

test line-short "two points fail" -body {
    measure::least_squares {1 2} {1 2}
} -returnCodes error -match glob -result "*three or more*"

# ---- held error, means -------------------------------------------------------------------
test held-worst "the worst of the last values is found in either order" -body {
    list [expr {[measure::held_error {50 1 -3 2} 0 3] == 3}] [expr {[measure::held_error {50 2 -3 1} 0 3] == 3}]
} -result {1 1}

test held-short "too few values fail" -body {
    measure::held_error {1 2} 0 3
} -returnCodes error -match glob -result "*fewer than*"

test held-count "the tenth value from the end is inside the count" -body {
    expr {[measure::held_error {50 12 1 1 1 1 1 1 1 1 1} 0 10] == 12}
} -result 1

test locked-band "the lock band is 10 ps, held over the count" -body {
    list [measure::locked {30e-12 9.9e-12 -9.9e-12 1e-12} 0 3] [measure::locked {30e-12 10.1e-12 1e-12 1e-12} 0 3] \
         [measure::locked {30e-12 -10.1e-12 1e-12 1e-12} 0 3] [measure::locked {1e-12 1e-12 12e-12} 5e-12 3]
} -result {1 0 0 1}

test locked-count "the tenth value from the end counts when ten are held" -body {
    list [measure::locked {0 12e-12 0 0 0 0 0 0 0 0 0} 0 10] [measure::locked {12e-12 0 0 0 0 0 0 0 0 0 0} 0 10]
} -result {0 1}

test settle-known "the first index from which the band holds" -body {
    measure::settle_index {50 30 15 9 -4 -11 -8 -3 2 1} 0 10
} -result 6

test settle-centre "the band is taken about the centre" -body {
    list [measure::settle_index {50 30 15 9 -4 -1 -3 2 1} 0 10] [measure::settle_index {50 30 15 9 -4 -1 -3 2 1} 7 10]
} -result {3 5}

test settle-never "a last value outside the band gives the length" -body {
    measure::settle_index {50 30 15 9 12} 0 10
} -result 5

test settle-first "a sequence inside from the start gives 0" -body {
    measure::settle_index {3 -2 1} 0 10
} -result 0

test settle-empty "no values fail" -body {
    measure::settle_index {} 0 10
} -returnCodes error -match glob -result "*no values*"

test settle-garbled "a word among the values fails" -body {
    measure::settle_index {50 x 1} 0 10
} -returnCodes error -match glob -result "*"

test gap-both-orders "the largest gap is found in either order" -body {
    list [measure::largest_gap {1 5 2} {1 2 2}] [measure::largest_gap {1 2 2} {1 5 2}] \
         [measure::largest_gap {1 2 9} {1 5 2}]
} -result {3 3 7}

test gap-length "sequences of unequal length fail" -body {
    measure::largest_gap {1 2} {1}
} -returnCodes error -match glob -result "*2 and 1*"

test gap-empty "no values fail" -body {
    measure::largest_gap {} {}
} -returnCodes error -match glob -result "*no values*"

test model-error-known "a 4 ps gap on a 40 ps start is 10 %" -body {
    near [measure::model_error_pct {40e-12 20e-12 5e-12} {40e-12 24e-12 6e-12} 40e-12] 10.0 1e-9
} -result 1

test model-error-both-orders "the worst cycle counts wherever it lies" -body {
    list [expr {round([measure::model_error_pct {40 20 5} {40 24 6} 40])}] \
         [expr {round([measure::model_error_pct {40 20 5} {40 21 13} 40])}] \
         [expr {round([measure::model_error_pct {40 20 5} {40 24 6} -40])}]
} -result {10 20 10}

test model-error-zero "a zero initial error fails" -body {
    measure::model_error_pct {1 2} {1 2} 0
} -returnCodes error -match glob -result "*initial error*"

# ---- step-response model ---------------------------------------------------------------
set step_params {fref_hz 150e6 ratio 30.25 kvco_hz_per_v 165e6 gain_a 3e-4 r_ohm 6006
    c1_f 120e-12 c2_f 6e-12 phase0_s -5e-12 cycles 10 ref_steps {{5 -10e-12}}}

test step-request "the request carries every value" -body {
    set d [json::json2dict [measure::step_request $step_params]]
    list [near [dict get $d kvco_hz_per_v] 165e6 1e-3] [near [dict get $d phase0_s] -5e-12 1e-21] \
        [dict get $d cycles] [lindex [dict get $d ref_steps] 0 0] [near [lindex [dict get $d ref_steps] 0 1] -10e-12 1e-21]
} -result {1 1 10 5 1}

test step-request-missing "a request without the filter resistor fails" -body {
    measure::step_request [dict remove $step_params r_ohm]
} -returnCodes error -match glob -result "*without r_ohm*"

test step-request-garbled "a garbled gain fails" -body {
    measure::step_request [dict replace $step_params gain_a 3e-4A]
} -returnCodes error -match glob -result "*not a number*"

test step-request-steps "a reference step without its cycle fails" -body {
    measure::step_request [dict replace $step_params ref_steps {{-10e-12}}]
} -returnCodes error -match glob -result "*not {cycle step_s}*"

test step-errors "the model's errors are read" -body {
    measure::step_errors {{"errors_s": [-5e-12, -4.5e-12, 6e-12]}} 3
} -result {-5e-12 -4.5e-12 6e-12}

test step-errors-count "too few errors fail" -body {
    measure::step_errors {{"errors_s": [-5e-12, -4.5e-12]}} 3
} -returnCodes error -match glob -result "*2 errors for 3 cycles*"

test step-errors-missing "an answer without errors_s fails" -body {
    measure::step_errors {{"phase_s": [1e-12]}} 1
} -returnCodes error -match glob -result "*no errors_s*"

test step-errors-garbled "an answer that is not JSON fails" -body {
    measure::step_errors {Traceback (most recent call last)} 1
} -returnCodes error -match glob -result "*not JSON*"

test step-errors-word "a word among the errors fails" -body {
    measure::step_errors {{"errors_s": [1e-12, "x"]}} 2
} -returnCodes error -match glob -result "*not a number*"

test step-errors-nan "a NaN among the errors fails" -body {
    measure::step_errors {{"errors_s": [1e-12, NaN]}} 2
} -returnCodes error -match glob -result "*is not*"

test window-mean "a constant current has its own mean" -body {
    set t {0 1 2 3 4}
    set i {2.0 2.0 2.0 2.0 2.0}
    measure::window_mean $t $i 0 4
} -result 2.0

test window-mean-ramp "a ramp averages to its midpoint" -body {
    measure::window_mean {0 1 2} {0.0 1.0 2.0} 0 2
} -result 1.0

test window-empty "a window that the samples do not cover fails" -body {
    measure::window_mean {0 1 2 10} {0 0 0 0} 0 20
} -returnCodes error -match glob -result "*of the window*"

test value-at "interpolation between samples" -body {
    measure::value_at {0 1 2} {0.0 1.0 4.0} 1.5
} -result 2.5

# ---- oscillator fit ---------------------------------------------------------------------
test fit-exact "a quadratic through three points is recovered" -body {
    set c [measure::fit_quadratic {0.3 0.6 0.9} {4.4e9 4.52e9 4.6e9}]
    set f [lmap v {0.3 0.6 0.9} {expr {[lindex $c 0] + [lindex $c 1]*$v + [lindex $c 2]*$v*$v}}]
    list [near [lindex $f 0] 4.4e9 1] [near [lindex $f 1] 4.52e9 1] [near [lindex $f 2] 4.6e9 1]
} -result {1 1 1}

test fit-slope-sign "a falling curve gives a negative slope" -body {
    set c [measure::fit_quadratic {0.3 0.6 0.9} {4.6e9 4.5e9 4.4e9}]
    expr {[lindex $c 1] < 0}
} -result 1

test fit-singular "repeated points fail" -body {
    measure::fit_quadratic {0.5 0.5 0.5} {1 2 3}
} -returnCodes error -match glob -result "*singular*"

test solve-fit "the voltage for a target frequency" -body {
    set v [measure::solve_fit {4.0e9 1.0e9 0.0} 4.5e9 0.3 0.85]
    near $v 0.5 1e-9
} -result 1

test solve-fit-outside "a target outside the window fails" -body {
    measure::solve_fit {4.0e9 1.0e9 0.0} 5.0e9 0.3 0.85
} -returnCodes error -match glob -result "*outside*"

# ---- tables --------------------------------------------------------------------------------
test table-read "a table is read by column" -body {
    set path [makeFile "time v(a)\n0 1\n1 2\n2 3\n" table_ok.txt]
    set t [measure::read_table $path]
    list [measure::column $t time] [measure::column $t V(A)]
} -result {{0 1 2} {1 2 3}}

test table-garbled "a garbled value fails" -body {
    set path [makeFile "time v(a)\n0 1\n1 x\n2 3\n" table_bad.txt]
    measure::read_table $path
} -returnCodes error -match glob -result "*not a number*"

test table-short-row "a short row fails" -body {
    set path [makeFile "time v(a)\n0 1\n1\n2 3\n" table_short.txt]
    measure::read_table $path
} -returnCodes error -match glob -result "*has 1 values*"

test table-missing "a missing table fails" -body {
    measure::read_table /nonexistent/table.txt
} -returnCodes error -match glob -result "*no table*"

# ---- calibration trace --------------------------------------------------------------------
# Read without end-of-line translation, so that each record stays on the
# line of ngspice's progress text, as in the log.
proc trace_case {} {
    set fh [open [file join [file dirname [info script]] cases lms_trace_good.log]]
    fconfigure $fh -translation lf
    set text [read $fh]
    close $fh
    return $text
}

test lms-trace-good "every record after the reset, in order, with its own g and btrim" -body {
    measure::lms_trace [trace_case] 2050
} -result {{9504 19098 32} {16170 19098 32} {22837 19082 32} {29504 19082 31} {36171 19066 31}}

test lms-trace-same-line "a record is read after progress text on its line" -body {
    set text " Reference value :  1.0e-08\r Reference value :  1.2e-08\rlms_trace t_ps=12000 gain=301 btrim=7\n"
    measure::lms_trace $text 2050
} -result {{12000 301 7}}

test lms-trace-before-release "unknown values before the reset is released are skipped" -body {
    set text "lms_trace t_ps=0 gain=x btrim=x\nlms_trace t_ps=2049 gain=X btrim=z\nlms_trace t_ps=2050 gain=5 btrim=40\n"
    measure::lms_trace $text 2050
} -result {{2050 5 40}}

test lms-trace-unknown "an unknown value after the release fails" -body {
    measure::lms_trace "[trace_case]lms_trace t_ps=42838 gain=190x1 btrim=31\n" 2050
} -returnCodes error -match glob -result "*unknown value at 42838 ps*"

test lms-trace-unknown-btrim "an unknown btrim after the release fails" -body {
    measure::lms_trace "[trace_case]lms_trace t_ps=42838 gain=19066 btrim=x\n" 2050
} -returnCodes error -match glob -result "*unknown value at 42838 ps*"

test lms-trace-cut "a record cut short fails" -body {
    measure::lms_trace [string map {"gain=19082 btrim=31" "gain=190"} [trace_case]] 2050
} -returnCodes error -match glob -result "*broken record 'lms_trace t_ps=29504 gain=190'*"

test lms-trace-trailing "text after a record on its line fails" -body {
    measure::lms_trace [string map {"btrim=31\n" "btrim=31 Reference value :  3.0e-08\n"} [trace_case]] 2050
} -returnCodes error -match glob -result "*broken record*"

test lms-trace-order "a record out of time order fails" -body {
    measure::lms_trace [string map {t_ps=22837 t_ps=12837} [trace_case]] 2050
} -returnCodes error -match glob -result "*12837 ps does not follow 16170 ps*"

test lms-trace-empty "a log without a record after the release fails" -body {
    measure::lms_trace "Circuit: * all-transistor loop xtor\nlms_trace t_ps=0 gain=x btrim=x\n" 2050
} -returnCodes error -match glob -result "*no lms_trace record after 2050 ps*"

test lms-trace-empty-log "an empty log fails" -body {
    measure::lms_trace "" 2050
} -returnCodes error -match glob -result "*no lms_trace record*"

# ---- oscillator port load --------------------------------------------------------
# A known capacitor and sink behind 1 kohm, stepped by 10 mV at 10 ns with a
# 48 ps edge, sampled every 4 ps. Each sample interval holds one slope of the
# source, so the node is exact there. The ripple rides on the node at twice
# the tank's 4.5 GHz, as the varactors leave it on vctrl.
proc port_record {capacitance sink {ripple 0.0} {stop 18e-9}} {
    set r 1e3
    set tau [expr {$r * $capacitance}]
    set dt 4e-12
    set start 0.58
    set height 10e-3
    set edge_start 10e-9
    set edge_stop [expr {$edge_start + 12 * $dt}]
    set slope [expr {$height / ($edge_stop - $edge_start)}]
    set pi [expr {acos(-1)}]
    set times {}
    set sources {}
    set nodes {}
    set v [expr {$start - $sink * $r}]
    set count [expr {round($stop / $dt)}]
    for {set k 0} {$k <= $count} {incr k} {
        set t [expr {$k * $dt}]
        if {$t <= $edge_start} {
            set s $start
        } elseif {$t < $edge_stop} {
            set s [expr {$start + $slope * ($t - $edge_start)}]
        } else {
            set s [expr {$start + $height}]
        }
        lappend times $t
        lappend sources $s
        lappend nodes [expr {$v + $ripple * sin(2 * $pi * 9.0e9 * $t + 0.4)}]

        # exact step to the next sample, for a source linear over the interval
        set t1 [expr {$t + $dt}]
        set a [expr {$t1 > $edge_start && $t < $edge_stop ? $slope : 0.0}]
        set particular [expr {$s - $a * $tau - $sink * $r}]
        set v [expr {$particular + $a * $dt + ($v - $particular) * exp(-$dt / $tau)}]
    }
    return [list $times $sources $nodes]
}

test port-load-known "1.15 pF and 120 nA are found within 1 %" -body {
    lassign [port_record 1.15e-12 120e-9] t s v
    lassign [measure::port_load $t $s $v 1e3 [expr {1 / 4.5e9}] 4e-9 18e-9] c i
    list [near $c 1.15e-12 0.0115e-12] [near $i 120e-9 1.2e-9]
} -result {1 1}

test port-load-ripple "9 mV of ripple at twice the tank frequency leaves them within 1 %" -body {
    lassign [port_record 1.15e-12 120e-9 9e-3] t s v
    lassign [measure::port_load $t $s $v 1e3 [expr {1 / 4.5e9}] 4e-9 18e-9] c i
    list [near $c 1.15e-12 0.0115e-12] [near $i 120e-9 1.2e-9]
} -result {1 1}

test port-load-large "7.2 pF, far from settled at the end, within 1 %" -body {
    lassign [port_record 7.2e-12 -50e-9 2e-3] t s v
    lassign [measure::port_load $t $s $v 1e3 [expr {1 / 4.5e9}] 4e-9 18e-9] c i
    list [near $c 7.2e-12 0.072e-12] [near $i -50e-9 0.5e-9]
} -result {1 1}

test port-load-no-step "a record without a step fails" -body {
    lassign [port_record 1.15e-12 120e-9 0.0 9.9e-9] t s v
    measure::port_load $t $s $v 1e3 [expr {1 / 4.5e9}] 2e-9 9.9e-9
} -returnCodes error -match glob -result "*under the 1 mV*"

test port-load-short "a window under 20 periods fails" -body {
    lassign [port_record 1.15e-12 120e-9] t s v
    measure::port_load $t $s $v 1e3 [expr {1 / 4.5e9}] 9e-9 12e-9
} -returnCodes error -match glob -result "*fewer than 20 periods*"

test port-load-outside "a window past the samples fails" -body {
    lassign [port_record 1.15e-12 120e-9] t s v
    measure::port_load $t $s $v 1e3 [expr {1 / 4.5e9}] 4e-9 20e-9
} -returnCodes error -match glob -result "*outside the samples*"

test port-load-reversed "source and node swapped give no capacitance" -body {
    lassign [port_record 1.15e-12 0.0] t s v
    measure::port_load $t $v $s 1e3 [expr {1 / 4.5e9}] 4e-9 18e-9
} -returnCodes error -match glob -result "*not a capacitance*"

proc port_table {columns rows} {
    set lines [list [join $columns]]
    foreach row $rows { lappend lines [join $row] }
    return [join $lines \n]
}

test port-load-table "a table gives the capacitance of its record" -body {
    lassign [port_record 1.15e-12 120e-9] t s v
    set path [makeFile [port_table {time v(vctl_src) v(vctrl)} [lmap a $t b $s c $v {list $a $b $c}]] port_load.txt]
    lassign [measure::port_load_table [measure::read_table $path] v(vctl_src) v(vctrl) 1e3 [expr {1 / 4.5e9}] 4e-9 18e-9] c
    near $c 1.15e-12 0.0115e-12
} -result 1

test port-load-missing-column "a table without the node's column fails" -body {
    lassign [port_record 1.15e-12 120e-9] t s v
    set path [makeFile [port_table {time v(vctl_src) v(tankp)} [lmap a $t b $s c $v {list $a $b $c}]] port_missing.txt]
    measure::port_load_table [measure::read_table $path] v(vctl_src) v(vctrl) 1e3 [expr {1 / 4.5e9}] 4e-9 18e-9
} -returnCodes error -match glob -result "*no column 'v(vctrl)'*"

test port-load-garbled "a garbled row fails" -body {
    lassign [port_record 1.15e-12 120e-9] t s v
    set rows [lmap a $t b $s c $v {list $a $b $c}]
    lset rows 2000 {5.0e-9 0.58 0.5799-}
    set path [makeFile [port_table {time v(vctl_src) v(vctrl)} $rows] port_garbled.txt]
    measure::read_table $path
} -returnCodes error -match glob -result "*is not a number*"

test port-load-short-row "a row with a value missing fails" -body {
    lassign [port_record 1.15e-12 120e-9] t s v
    set rows [lmap a $t b $s c $v {list $a $b $c}]
    lset rows 2000 {5.0e-9 0.58}
    set path [makeFile [port_table {time v(vctl_src) v(vctrl)} $rows] port_short.txt]
    measure::read_table $path
} -returnCodes error -match glob -result "*has 2 values, not 3*"

test period-means-exact "the mean of a line over a window is its value at the centre" -body {
    set m [measure::period_means {0 1 2 3 4} {0 2 4 6 8} 1.5 {1.25 2.5}]
    list [near [lindex $m 0] 2.5 1e-12] [near [lindex $m 1] 5.0 1e-12]
} -result {1 1}

cleanupTests
