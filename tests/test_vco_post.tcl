#!/usr/bin/env tclsh
# ============================================================================
# test_vco_post.tcl       tests of the oscillator band post-processing
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts vco_post.tcl]
set cases [file join $root tests cases]

proc figures_of {name} {
    return [vco_post::figures [vco_post::read_table [file join $::cases $name]]]
}

proc near {value expected {tolerance 1e-6}} {
    return [expr {abs($value - $expected) <= $tolerance * max(1.0, abs($expected))}]
}

# ---- known answers -----------------------------------------------------------

# vco_ascending.txt: band b starts at 4.1 GHz + 20 MHz b, plus 15 MHz from band
# 13 on, and spans 80 MHz, except band 20 with 60 MHz. The narrowest overlap is
# bands 20 and 21 (40 MHz), and their 40 MHz step at 0.85 V against the 60 MHz
# span is the worst ratio. Band 9 at 0.85 V holds the largest stress.
foreach order {ascending descending} {
    test coverage-$order "lowest and highest frequency ($order rows)" -body {
        set result [figures_of vco_$order.txt]
        list [near [dict get $result f_low_ghz] 4.1] [near [dict get $result f_high_ghz] 4.815]
    } -result {1 1}

    test overlap-$order "narrowest overlap of adjacent bands ($order rows)" -body {
        near [dict get [figures_of vco_$order.txt] overlap_min_mhz] 40.0
    } -result 1

    test ratio-$order "largest step against the narrower span ($order rows)" -body {
        near [dict get [figures_of vco_$order.txt] step_to_span_max] [expr {40.0 / 60.0}]
    } -result 1

    test kvco-$order "Kvco sign and size at the lock point ($order rows)" -body {
        near [dict get [figures_of vco_$order.txt] kvco_mhz_per_v] 150.0
    } -result 1

    test stress-$order "largest stress over every run ($order rows)" -body {
        list [near [dict get [figures_of vco_$order.txt] stress_max_v] 1.52] \
             [near [dict get [figures_of vco_$order.txt] amplitude_max_v] 1.25]
    } -result {1 1}
}

# ---- bad input ---------------------------------------------------------------

test missing-file "a missing file fails" -body {
    vco_post::read_table [file join $cases vco_no_such_file.txt]
} -returnCodes error -match glob -result "*no band file*"

test missing-band "a missing band fails and is named" -body {
    vco_post::read_table [file join $cases vco_missing_band.txt]
} -returnCodes error -match glob -result "*band 17 at 0.85 V*"

test missing-kvco "a missing lock-point row fails" -body {
    vco_post::read_table [file join $cases vco_missing_kvco.txt]
} -returnCodes error -match glob -result "*1 lock-point rows*"

test garbled "a garbled line fails and is quoted" -body {
    vco_post::read_table [file join $cases vco_garbled.txt]
} -returnCodes error -match glob -result "*line 13 is garbled*"

test script-exit "the script exits non-zero with the message on stderr" -body {
    set script [file join $root scripts vco_post.tcl]
    list [catch {exec tclsh $script [file join $cases vco_garbled.txt]} message] \
         [string match "*garbled*" $message]
} -result {1 1}

test script-output "the script prints every figure as name = number" -body {
    set script [file join $root scripts vco_post.tcl]
    set text [exec tclsh $script [file join $cases vco_ascending.txt]]
    regexp -line {^overlap_min_mhz\s*=\s*40$} $text
} -result 1

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
