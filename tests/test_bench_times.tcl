#!/usr/bin/env tclsh
# ============================================================================
# test_bench_times.tcl    tests of the run-time summary
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts bench_times.tcl]

# run folder with files written at the given seconds
proc make_run {folder stamps} {
    file mkdir $folder
    set k 0
    foreach stamp $stamps {
        set path [file join $folder file$k]
        close [open $path w]
        file mtime $path [expr {1800000000 + $stamp}]
        incr k
    }
}

set spec [file join [temporaryDirectory] times_spec]

test run-span "a run's time is its first to last write" -setup {
    make_run [file join $spec dtc a] {0 30 120}
} -body {
    times::run_seconds [file join $spec dtc a]
} -cleanup {
    file delete -force $spec
} -result 120

test longest-either-order "the longest run is found in both orders" -setup {
    make_run [file join $spec loop a] {0 600}
    make_run [file join $spec loop b] {0 1200}
    make_run [file join $spec vco a] {0 1200}
    make_run [file join $spec vco b] {0 600}
} -body {
    lassign [times::summary [times::collect $spec]] rows cpu
    list $rows [format %.1f $cpu]
} -cleanup {
    file delete -force $spec
} -result {{{loop 2 20.0 20 30.0} {vco 2 20.0 {} 30.0}} 60.0}

test empty-run "a run folder with one file fails" -setup {
    make_run [file join $spec dtc a] {0}
} -body {
    times::collect $spec
} -cleanup {
    file delete -force $spec
} -returnCodes error -match glob -result {run folder * holds fewer than two files}

test no-runs "a spec folder with no run fails" -setup {
    file mkdir $spec
} -body {
    times::collect $spec
} -cleanup {
    file delete -force $spec
} -returnCodes error -match glob -result {no run folder under *}

test faults-rows "each fault's runs make one row after the benches" -setup {
    make_run [file join $spec spec dtc a] {0 60}
    make_run [file join $spec faults swapped/run/spec pump a] {0 120}
    make_run [file join $spec faults swapped/run/spec pump b] {0 240}
} -body {
    lindex [times::summary [times::collect_run $spec]] 0
} -cleanup {
    file delete -force $spec
} -result {{dtc 1 1.0 2 1.0} {{fault swapped} 2 4.0 {} 6.0}}

test usage "a missing CI time fails" -body {
    times::main [list $spec run]
} -returnCodes error -match glob -result {usage: *}

cleanupTests
