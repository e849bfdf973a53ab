#!/usr/bin/env tclsh
# ============================================================================
# test_outbuf_post.tcl    tests of the buffer duty cycle and power
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts outbuf_post.tcl]
set cases [file join $root tests cases outbuf]
set script [file join $root scripts outbuf_post.tcl]

proc figures_of {name} {
    return [outbuf_post::figures [file join $::cases $name]]
}

proc near {value expected {tolerance 1e-6}} {
    return [expr {abs($value - $expected) <= $tolerance * max(1.0, abs($expected))}]
}

# ---- known answers -----------------------------------------------------------

test even "square outputs at 4.6 GHz give 50 %, 4.6 GHz and 9.5 mW" -body {
    set result [figures_of outbuf_even.txt]
    list [near [dict get $result duty_worst_46_pct] 50] \
         [near [dict get $result freq_46_ghz] 4.6] \
         [dict get $result missed_46] \
         [near [dict get $result power_46_mw] 9.5]
} -result {1 1 0 1}

# The worst output is the one farther from 50 %, whichever side it is on.
test worst-low-p "outp at 46 % against outn at 52 % gives 46 %" -body {
    set result [figures_of outbuf_low_p.txt]
    list [near [dict get $result duty_p_46_pct] 46] \
         [near [dict get $result duty_n_46_pct] 52] \
         [near [dict get $result duty_worst_46_pct] 46]
} -result {1 1 1}

test worst-high-n "outp at 52 % against outn at 54 % gives 54 %" -body {
    set result [figures_of outbuf_high_n.txt]
    list [near [dict get $result duty_p_46_pct] 52] \
         [near [dict get $result duty_n_46_pct] 54] \
         [near [dict get $result duty_worst_46_pct] 54]
} -result {1 1 1}

test skipped-cycle "an output that skips a cycle is counted as missed" -body {
    expr {[dict get [figures_of outbuf_skip.txt] missed_46] > 0}
} -result 1

# ---- bad input ---------------------------------------------------------------

test stuck "a stuck output fails" -body {
    figures_of outbuf_stuck.txt
} -returnCodes error -match glob -result "*0 rising output edges*"

test missing-file "a missing trace fails" -body {
    figures_of outbuf_none.txt
} -returnCodes error -match glob -result "*no table*"

test wrong-table "a table without the output columns fails" -body {
    outbuf_post::figures [file join $root tests cases divider_good divide_55_by2.txt]
} -returnCodes error -match glob -result "*no column*"

test script-output "the script prints every figure as name = number" -body {
    set text [exec tclsh $script [file join $cases outbuf_low_p.txt]]
    regexp -line {^duty_worst_46_pct\s*=\s*46$} $text
} -result 1

test script-exit "the script exits non-zero on a stuck output" -body {
    list [catch {exec tclsh $script [file join $cases outbuf_stuck.txt]} message] \
         [string match "*rising output edges*" $message]
} -result {1 1}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
