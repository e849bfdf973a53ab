#!/usr/bin/env tclsh
# ============================================================================
# test_vco_post.tcl       tests of the oscillator tuning-curve post
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts vco_post.tcl]
set cases [file join $root tests cases]

proc figures_of {name} {
    return [vco_post::figures [vco_post::read_table [file join $::cases $name]]]
}

proc near {value expected {tolerance 1e-4}} {
    return [expr {abs($value - $expected) <= $tolerance * max(1.0, abs($expected))}]
}

# ---- known answers -----------------------------------------------------------

# Every band is 150 MHz/V x - 100 MHz/V^2 x^2 about its value at 0.575 V
# (x = vctrl - 0.575 V), so it spans 82.5 MHz and its gain runs from 205 to
# 95 MHz/V. Bands are 20 MHz apart, with one 35 MHz step between codes 12 and
# 13, which sets the narrowest overlap (47.5 MHz) and the largest step over
# span. In vco_falling.txt the frequency falls with the band code and the rows
# run backwards.
foreach order {rising falling} {
    test coverage-$order "lowest and highest frequency ($order bands)" -body {
        set result [figures_of vco_$order.txt]
        list [near [dict get $result f_low_ghz] 4.1511875] [near [dict get $result f_high_ghz] 4.8686875]
    } -result {1 1}

    test overlap-$order "narrowest overlap of adjacent bands ($order bands)" -body {
        near [dict get [figures_of vco_$order.txt] overlap_min_mhz] 47.5
    } -result 1

    test step-$order "largest step against the narrower span ($order bands)" -body {
        near [dict get [figures_of vco_$order.txt] step_to_span_max] [expr {35.0 / 82.5}]
    } -result 1

    test gain-ratio-$order "largest over smallest gain in a band ($order bands)" -body {
        near [dict get [figures_of vco_$order.txt] kvco_ratio_max] [expr {205.0 / 95.0}]
    } -result 1

    # 4.5 GHz lies 5 MHz above the band at 4.495 GHz, so 150 x - 100 x^2 = 5
    test lock-gain-$order "gain at the 4.5 GHz point nearest mid-window ($order bands)" -body {
        set result [figures_of vco_$order.txt]
        set x [expr {(150.0 - sqrt(150.0 ** 2 - 4 * 100.0 * 5.0)) / 200.0}]
        list [near [dict get $result lock_vctrl_v] [expr {0.575 + $x}]] \
             [near [dict get $result kvco_mhz_per_v] [expr {150.0 - 200.0 * $x}]]
    } -result {1 1}

    test pushing-$order "pushing keeps its sign ($order bands)" -body {
        near [dict get [figures_of vco_$order.txt] pushing_mhz_per_v] -100.0
    } -result 1

    test stress-$order "largest stress and amplitude over every run ($order bands)" -body {
        set result [figures_of vco_$order.txt]
        list [near [dict get $result stress_max_v] 1.52] [near [dict get $result amplitude_max_v] 1.25]
    } -result {1 1}
}

test lock-band "the lock band follows the direction of the bank" -body {
    list [dict get [figures_of vco_rising.txt] lock_band] [dict get [figures_of vco_falling.txt] lock_band]
} -result {14 17}

test trapezoidal "a period is mapped back through the trapezoidal correction" -body {
    set pi [expr {acos(-1.0)}]
    set f_num [expr {atan($pi * 4.5e9 * 5e-12) / ($pi * 5e-12)}]
    near [vco_post::period_frequency 1e-9 [expr {1e-9 + 1.0 / $f_num}] 5e-12] 4.5e9 1e-9
} -result 1

test local-fit "a quadratic fit returns value and slope at its centre" -body {
    set pairs {}
    foreach v {0.40 0.44 0.48 0.52 0.56} {
        lappend pairs [list $v [expr {1.0 + 2.0 * ($v - 0.47) + 3.0 * ($v - 0.47) ** 2}]]
    }
    lassign [vco_post::local_fit $pairs 0.47] value slope
    list [near $value 1.0 1e-9] [near $slope 2.0 1e-9]
} -result {1 1}

# ---- bad input ---------------------------------------------------------------

test missing-file "a missing file fails" -body {
    vco_post::read_table [file join $cases vco_no_such_file.txt]
} -returnCodes error -match glob -result "*no band file*"

test missing-band "a missing band fails and is named" -body {
    vco_post::read_table [file join $cases vco_missing_band.txt]
} -returnCodes error -match glob -result "*0 runs for band 17*"

test one-push "a single pushing run fails" -body {
    vco_post::read_table [file join $cases vco_one_push.txt]
} -returnCodes error -match glob -result "*1 pushing runs*"

test short-ramp "a ramp that misses the window's end fails" -body {
    figures_of vco_short_ramp.txt
} -returnCodes error -match glob -result "*within 150.0 mV of 0.3 V*"

test garbled "a garbled line fails and is quoted" -body {
    vco_post::read_table [file join $cases vco_garbled.txt]
} -returnCodes error -match glob -result "*line 42 is garbled*"

test script-exit "the script exits non-zero with the message on stderr" -body {
    set script [file join $root scripts vco_post.tcl]
    list [catch {exec tclsh $script [file join $cases vco_garbled.txt]} message] \
         [string match "*garbled*" $message]
} -result {1 1}

test script-output "the script prints every figure as name = number" -body {
    set script [file join $root scripts vco_post.tcl]
    set text [exec tclsh $script [file join $cases vco_rising.txt]]
    regexp -line {^overlap_min_mhz\s*=\s*47.5$} $text
} -result 1

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
