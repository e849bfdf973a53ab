#!/usr/bin/env tclsh
# ============================================================================
# test_spur.tcl           known answers for the reference spur
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts spur.tcl]
set cases [file join $root tests cases]

proc ripple_of {name} {
    global cases
    lassign [spur::ripple [measure::read_table [file join $cases $name spur_vctrl.txt]]] amplitude charge
    format %.2f [expr {$amplitude * 1e6}]
}

# ---- ripple --------------------------------------------------------------------
test ripple-known "20 uV at the reference frequency, with a drift and a second harmonic" -body {
    ripple_of spur_known
} -result 20.00

test ripple-double "twice the ripple reads twice" -body {
    ripple_of spur_double
} -result 40.00

test ripple-harmonic "a second harmonic alone reads nothing" -body {
    set times {}
    set values {}
    for {set k 0} {$k <= 1000} {incr k} {
        lappend times [expr {$k * 20e-12}]
        lappend values [expr {1e-3 * sin(4 * acos(-1.0) * 150e6 * $k * 20e-12)}]
    }
    format %.3f [expr {1e6 * [spur::fundamental $times $values 150e6 0 [expr {2 / 150e6}]]}]
} -result 0.000

test ripple-window "a window that is not a whole number of periods fails" -body {
    spur::fundamental {0 1e-9 2e-8} {0 0 0} 150e6 0 1e-8
} -returnCodes error -match glob -result "*not a whole number*"

test ripple-outside "a window beyond the run fails" -body {
    spur::fundamental {0 1e-9 2e-9} {0 0 0} 150e6 0 [expr {1 / 150e6}]
} -returnCodes error -match glob -result "*lies outside the run*"

# ---- spur ----------------------------------------------------------------------
test spur-known "150 MHz/V and 20 uV at 150 MHz give -100 dBc" -body {
    format %.2f [spur::spur_dbc 150e6 20e-6 150e6]
} -result -100.00

test spur-double "twice the oscillator gain adds 6.02 dB" -body {
    format %.2f [expr {[spur::spur_dbc 300e6 20e-6 150e6] - [spur::spur_dbc 150e6 20e-6 150e6]}]
} -result 6.02

test spur-negative-gain "a negative oscillator gain fails" -body {
    spur::spur_dbc -150e6 20e-6 150e6
} -returnCodes error -match glob -result "*is not positive*"

test spur-no-ripple "no ripple at all fails rather than reading minus infinity" -body {
    spur::spur_dbc 150e6 0.0 150e6
} -returnCodes error -match glob -result "*is not positive*"

# ---- logs ----------------------------------------------------------------------
test log-twice "a figure printed twice fails" -body {
    spur::logged [file join $cases spur_vco_twice.log] kvco_hz_per_v
} -returnCodes error -match glob -result "*prints kvco_hz_per_v 2 times*"

test log-failed "a failed measure fails" -body {
    spur::logged [file join $cases spur_vco_failed.log] kvco_hz_per_v
} -returnCodes error -match glob -result "*a measure failed*"

test log-garbled "an unreadable number fails" -body {
    spur::logged [file join $cases spur_vco_garbled.log] kvco_hz_per_v
} -returnCodes error -match glob -result "*unreadable line*"

test log-missing "a missing log fails" -body {
    spur::logged [file join $cases spur_nonexistent.log] kvco_hz_per_v
} -returnCodes error -match glob -result "*no log at*"

cleanupTests
