#!/usr/bin/env tclsh
# ============================================================================
# test_bbpd_post.tcl      tests of the flop trim reach
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts bbpd_post.tcl]
set cases [file join $root tests cases]
set script [file join $root scripts bbpd_post.tcl]

proc figures_of {name} {
    return [bbpd_post::figures [bbpd_post::read_log [file join $::cases $name]]]
}

proc near {value expected {tolerance 1e-6}} {
    return [expr {abs($value - $expected) <= $tolerance * max(1.0, abs($expected))}]
}

# ---- known answers -----------------------------------------------------------

# bbpd_good.log: offsets -12.33, 0.681 and 13.624 ps at codes 0, 32 and 63.
test reach "reach on each side of zero from codes 0 and 63" -body {
    set result [figures_of bbpd_good.log]
    list [near [dict get $result trim_early_ps] 12.33] \
         [near [dict get $result trim_late_ps] 13.624] \
         [near [dict get $result trim_step_ps] [expr {25.954 / 63}]] \
         [near [dict get $result trim_centre_ps] 0.034]
} -result {1 1 1 1}

test reversed "a reversed bank gives a negative reach on both sides" -body {
    set result [figures_of bbpd_reversed.log]
    list [near [dict get $result trim_early_ps] -13.1] [near [dict get $result trim_late_ps] -12.5]
} -result {1 1}

# ---- bad input ---------------------------------------------------------------

test missing-figure "a log without the code 63 offset fails" -body {
    figures_of bbpd_missing.log
} -returnCodes error -match glob -result "*no bbpd_offset63_ps*"

test garbled "a value that is not a number fails" -body {
    figures_of bbpd_garbled.log
} -returnCodes error -match glob -result "*not a number*"

test twice "a figure given twice fails" -body {
    figures_of bbpd_twice.log
} -returnCodes error -match glob -result "*given twice*"

test missing-file "a missing log fails" -body {
    figures_of bbpd_none.log
} -returnCodes error -match glob -result "*no bench log*"

test script-output "the script prints every figure as name = number" -body {
    set text [exec tclsh $script [file join $cases bbpd_good.log]]
    regexp -line {^trim_early_ps\s*=\s*12.33$} $text
} -result 1

test script-exit "the script exits non-zero on a missing figure" -body {
    list [catch {exec tclsh $script [file join $cases bbpd_missing.log]} message] \
         [string match "*no bbpd_offset63_ps*" $message]
} -result {1 1}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
