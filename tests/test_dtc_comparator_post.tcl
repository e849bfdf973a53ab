# ============================================================================
# test_dtc_comparator_post.tcl  tests of the comparator crossing leads
# ============================================================================

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts dtc_comparator_post.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases]
set script [file join [file dirname [file normalize [info script]]] .. scripts dtc_comparator_post.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] dtc_comparator_test_[pid]]
file mkdir $scratch
configure -tmpdir $scratch

proc figures_of {name} {
    dtc_comparator::figures [dtc_comparator::read_leads [file join $::cases $name]]
}

proc run_script {path} {
    set status [catch {exec [info nameofexecutable] $::script $path 2>@1} output]
    list $status $output
}

# ---- known leads ---------------------------------------------------------------
# Edge 5 leads by 21.5 ps at set and 15.0 ps at reset, edge 6 by 18.2 and
# 16.4 ps, so each smallest lead comes from a different edge.

test ordered-set "the smallest set lead is taken from edge 6" -body {
    dict get [figures_of dtc_comparator_ordered.txt] set_lead_ps
} -result 18.20

test ordered-reset "the smallest reset lead is taken from edge 5" -body {
    dict get [figures_of dtc_comparator_ordered.txt] reset_lead_ps
} -result 15.00

test edges-reversed "lines in the other order give the same figures" -body {
    set path [makeFile "6 511 18.20 16.40\n5 0 21.50 15.00\n" dtc_comparator_reversed.txt]
    dtc_comparator::figures [dtc_comparator::read_leads $path]
} -result {set_lead_ps 18.20 reset_lead_ps 15.00}

test swapped-order "a comparator that switches on first gives a negative lead" -body {
    dict get [figures_of dtc_comparator_swapped.txt] set_lead_ps
} -result -12.40

# ---- bad inputs -----------------------------------------------------------------

test missing-file "a missing file fails" -body {
    dtc_comparator::read_leads [file join $cases no_such_file.txt]
} -returnCodes error -match glob -result "*no crossing file*"

test missing-crossing "a crossing the deck did not find fails" -body {
    dtc_comparator::read_leads [file join $cases dtc_comparator_missing_crossing.txt]
} -returnCodes error -match glob -result "*line 3 is garbled: '6 511 missing_crossing'*"

test missing-edge "a file without edge 6 fails" -body {
    dtc_comparator::read_leads [file join $cases dtc_comparator_one_edge.txt]
} -returnCodes error -match glob -result "*lacks edge 6 (code 511)*"

test wrong-code "an edge with another code fails" -body {
    dtc_comparator::read_leads [makeFile "5 0 21.5 15.0\n6 255 18.2 16.4\n" dtc_comparator_code.txt]
} -returnCodes error -match glob -result "*edge 6 carries code 255, not 511*"

test duplicate-edge "an edge given twice fails" -body {
    dtc_comparator::read_leads [makeFile "5 0 21.5 15.0\n5 0 21.5 15.0\n6 511 18.2 16.4\n" dtc_comparator_twice.txt]
} -returnCodes error -match glob -result "*edge 5 is given twice*"

# ---- known thresholds of the sweep ------------------------------------------------
# The output rises at -4.00 mV and falls at -75.25 mV. The NMOS switches off
# at -70.00 mV on the way up and the PMOS at -8.50 mV on the way down.

proc hysteresis_of {name} {
    dtc_comparator::hysteresis [dtc_comparator::read_thresholds [file join $::cases $name]]
}

test sweep-thresholds "both thresholds are the second crossing of each sweep" -body {
    set result [hysteresis_of dtc_comparator_hysteresis.txt]
    list [dict get $result set_threshold_mv] [dict get $result release_threshold_mv]
} -result {-4.00 -75.25}

test sweep-hysteresis "the hysteresis is the set less the release threshold" -body {
    format %.2f [dict get [hysteresis_of dtc_comparator_hysteresis.txt] hysteresis_mv]
} -result 71.25

test sweep-leads "both sweep leads are positive in the right order" -body {
    set result [hysteresis_of dtc_comparator_hysteresis.txt]
    list [format %.2f [dict get $result set_sweep_lead_mv]] \
         [format %.2f [dict get $result reset_sweep_lead_mv]]
} -result {66.00 66.75}

test sweep-swapped "a device that switches on first gives negative sweep leads" -body {
    set result [hysteresis_of dtc_comparator_hysteresis_swapped.txt]
    list [format %.2f [dict get $result set_sweep_lead_mv]] \
         [format %.2f [dict get $result reset_sweep_lead_mv]]
} -result {-66.00 -66.75}

test sweep-missing-file "a missing hysteresis file fails" -body {
    dtc_comparator::read_thresholds [file join $cases no_such_file.txt]
} -returnCodes error -match glob -result "*no hysteresis file*"

test sweep-missing-crossing "a sweep without its crossings fails" -body {
    dtc_comparator::read_thresholds [file join $cases dtc_comparator_hysteresis_missing.txt]
} -returnCodes error -match glob -result "*line 2 is garbled: 'sweep missing_crossing'*"

test sweep-one-direction "a file without the downward sweep fails" -body {
    dtc_comparator::read_thresholds [makeFile "up -70.0 -4.0\n" dtc_comparator_up.txt]
} -returnCodes error -match glob -result "*lacks the down sweep*"

test sweep-twice "a sweep given twice fails" -body {
    dtc_comparator::read_thresholds [makeFile "up -70.0 -4.0\nup -70.0 -4.0\ndown -8.5 -75.25\n" dtc_comparator_up_twice.txt]
} -returnCodes error -match glob -result "*sweep up is given twice*"

# ---- the script as signoff runs it ----------------------------------------------

test script-figures "the script prints the leads and the hysteresis as name = number" -body {
    run_script [file join $cases dtc_comparator_ordered.txt]
} -result {0 {set_lead_ps          = 18.20
reset_lead_ps        = 15.00
set_threshold_mv     = -4.00
release_threshold_mv = -75.25
hysteresis_mv        = 71.25
set_sweep_lead_mv    = 66.00
reset_sweep_lead_mv  = 66.75}}

test script-no-sweep "the script exits non-zero without the hysteresis file" -body {
    set folder [makeDirectory leads_only]
    file copy -force [file join $cases dtc_comparator_ordered.txt] [file join $folder dtc_comparator.txt]
    lindex [run_script [file join $folder dtc_comparator.txt]] 0
} -result 1

test script-exit "the script exits non-zero on a bad file" -body {
    lindex [run_script [file join $cases dtc_comparator_one_edge.txt]] 0
} -result 1

cleanupTests
file delete -force $scratch
