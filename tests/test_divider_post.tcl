#!/usr/bin/env tclsh
# ============================================================================
# test_divider_post.tcl   tests of the divider trace counts
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts divider_post.tcl]
set cases [file join $root tests cases]
set script [file join $root scripts divider_post.tcl]

# ---- known answers -----------------------------------------------------------

# divider_good: 40 input cycles. The first 8 are left out, which leaves 15
# periods of 2 and 10 periods of 3.
test good-by2 "a clean divide by 2 counts 15 periods of 2" -body {
    set result [divider_post::check_trace [file join $cases divider_good divide_55_by2.txt] 2]
    list [dict get $result periods] [dict get $result wrong] [lsort -unique [dict get $result counts]]
} -result {15 0 2}

test good-by3 "a clean divide by 3 counts 10 periods of 3" -body {
    set result [divider_post::check_trace [file join $cases divider_good divide_55_by3.txt] 3]
    list [dict get $result periods] [dict get $result wrong] [lsort -unique [dict get $result counts]]
} -result {10 0 3}

test good-folder "a folder of clean traces has no wrong division" -body {
    set result [divider_post::figures [file join $cases divider_good]]
    list [dict get $result wrong_divisions] [dict get $result periods_counted] [dict get $result traces]
} -result {0 25 2}

test modulus-swapped "a divide by 3 judged as a divide by 2 is wrong in every period" -body {
    dict get [divider_post::check_trace [file join $cases divider_good divide_55_by3.txt] 2] wrong
} -result 10

test modulus-swapped-back "a divide by 2 judged as a divide by 3 is wrong in every period" -body {
    dict get [divider_post::check_trace [file join $cases divider_good divide_55_by2.txt] 3] wrong
} -result 15

# ---- faults in the trace -----------------------------------------------------------

# divider_wrong: one period of 2 in a divide by 3 (the swallowed cycle lost).
test wrong-division "one lost cycle is one wrong division" -body {
    set result [divider_post::figures [file join $cases divider_wrong]]
    list [dict get $result wrong_divisions] [dict get $result first_failing]
} -result {1 divide_55_by3}

# divider_dead: the output never moves, so each of the 16 periods after the
# settling time is missed.
test dead-output "a dead output misses every period" -body {
    dict get [divider_post::figures [file join $cases divider_dead]] wrong_divisions
} -result 16

test script-wrong "the script prints the count of wrong divisions" -body {
    set text [exec tclsh $script [file join $cases divider_wrong] 2>@1]
    regexp -line {^wrong_divisions\s*=\s*1$} $text
} -result 1

# ---- bad input ---------------------------------------------------------------

test garbled "a garbled line fails" -body {
    divider_post::figures [file join $cases divider_garbled]
} -returnCodes error -match glob -result "*line 100*not a number*"

test short "a trace too short for four periods fails" -body {
    divider_post::figures [file join $cases divider_short]
} -returnCodes error -match glob -result "*too few*"

test empty-folder "a folder without traces fails" -body {
    divider_post::figures [file join $cases outbuf]
} -returnCodes error -match glob -result "*no trace*"

test no-modulus "a trace name without a modulus fails" -body {
    divider_post::modulus_of divide_55_by4.txt
} -returnCodes error -match glob -result "*no modulus*"

test trace-count "a folder with fewer traces than the bench writes fails" -body {
    list [catch {exec tclsh $script -traces 3 [file join $cases divider_good]} message] \
         [string match "*holds 2 traces, not 3*" $message]
} -result {1 1}

test trace-count-met "the expected count of traces passes" -body {
    set text [exec tclsh $script -traces 2 [file join $cases divider_good]]
    regexp -line {^traces\s*=\s*2$} $text
} -result 1

test script-exit "the script exits non-zero on a garbled trace" -body {
    list [catch {exec tclsh $script [file join $cases divider_garbled]} message] \
         [string match "*not a number*" $message]
} -result {1 1}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
