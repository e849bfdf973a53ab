#!/usr/bin/env tclsh
# ============================================================================
# test_vco_temperature_post.tcl  tests of the band-over-temperature post
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts vco_temperature_post.tcl]
set cases [file join $root tests cases]

proc figures_of {name} {
    return [vco_temperature::figures [vco_temperature::read_table [file join $::cases $name]]]
}

proc near {value expected {tolerance 1e-3}} {
    return [expr {abs($value - $expected) <= $tolerance * max(1.0, abs($expected))}]
}

# ---- known answers -----------------------------------------------------------

# The passing block keeps band 14 and reaches its channel edges at 0.4667 and
# 0.6333 V (166.7 mV to the window). The failing block keeps band 20 and
# reaches them at 0.8333 and 1.0333 V (-183.3 mV). Each file puts the failing
# block under the other direction.
foreach {name failing passing} {hot_fails hot_to_cold cold_to_hot cold_fails cold_to_hot hot_to_cold} {
    test margin-$name "smallest margin over both directions ($name)" -body {
        near [dict get [figures_of vco_temperature_$name.txt] window_margin_mv] -183.333
    } -result 1

    test directions-$name "each direction keeps its own band and margin ($name)" -body {
        set result [figures_of vco_temperature_$name.txt]
        list [dict get $result ${failing}_band] [dict get $result ${passing}_band] \
             [near [dict get $result ${passing}_margin_mv] 166.667] \
             [near [dict get $result ${passing}_low_v] 0.46667] \
             [near [dict get $result ${passing}_high_v] 0.63333]
    } -result {20 14 1 1 1}
}

test edges "channel edges lie halfway to the neighbours at the target" -body {
    set table [vco_temperature::read_table [file join $cases vco_temperature_hot_fails.txt]]
    list [vco_temperature::channel_edges $table 0] [vco_temperature::channel_edges $table 1]
} -result {{4490000000.0 4510000000.0} {4480000000.0 4510000000.0}}

test unreached "a channel beyond the ramp takes the ramp's end and still fails" -body {
    set result [figures_of vco_temperature_short.txt]
    list [expr {[dict get $result window_margin_mv] < 0}] \
         [near [dict get $result hot_to_cold_high_v] 0.9665]
} -result {1 1}

# ---- bad input ---------------------------------------------------------------

test missing-file "a missing file fails" -body {
    vco_temperature::read_table [file join $cases vco_temperature_no_such_file.txt]
} -returnCodes error -match glob -result "*no result file*"

test no-neighbour "a neighbour without a search frequency fails" -body {
    vco_temperature::read_table [file join $cases vco_temperature_no_neighbour.txt]
} -returnCodes error -match glob -result "*no search frequency of band 19 for hot_to_cold*"

test no-ramp "a direction without its ramp fails" -body {
    vco_temperature::read_table [file join $cases vco_temperature_no_ramp.txt]
} -returnCodes error -match glob -result "*no ramp for hot_to_cold*"

test garbled "a garbled line fails and is quoted" -body {
    vco_temperature::read_table [file join $cases vco_temperature_garbled.txt]
} -returnCodes error -match glob -result "*line 6 is garbled*"

test script-exit "the script exits non-zero with the message on stderr" -body {
    set script [file join $root scripts vco_temperature_post.tcl]
    list [catch {exec tclsh $script [file join $cases vco_temperature_garbled.txt]} message] \
         [string match "*garbled*" $message]
} -result {1 1}

test script-output "the script prints the margin as name = number" -body {
    set script [file join $root scripts vco_temperature_post.tcl]
    set text [exec tclsh $script [file join $cases vco_temperature_hot_fails.txt]]
    regexp -line {^window_margin_mv\s*=\s*-183.33} $text
} -result 1

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
