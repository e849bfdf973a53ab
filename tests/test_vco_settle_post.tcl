#!/usr/bin/env tclsh
# ============================================================================
# test_vco_settle_post.tcl  tests of the oscillator settling post
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts vco_settle_post.tcl]
set cases [file join $root tests cases]

proc figures_of {name} {
    return [vco_settle::figures [vco_settle::read_table [file join $::cases vco_settle_$name.txt]]]
}

proc near {value expected {tolerance 1e-3}} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

# ---- known answers -----------------------------------------------------------

# Both files end at 4.5 GHz over 40 periods, and every other window has 8.
# early_worst runs +100 ppm at 5 ns and -30 ppm at 10 ns. late_worst runs
# +30 ppm at 5 ns, -100 ppm at 10 ns and +900 ppm in a window at 2 ns, which
# lies before the settling figure's first window.
test early-worst "signed errors at 5 and 10 ns, worst taken from 5 ns" -body {
    set result [figures_of early_worst]
    list [near [dict get $result error_5ns_ppm] 100] \
         [near [dict get $result error_10ns_ppm] -30] \
         [near [dict get $result settle_ppm] 100] \
         [near [dict get $result settle_khz] 450 0.01] \
         [near [dict get $result f_final_ghz] 4.5 1e-9]
} -result {1 1 1 1 1}

test late-worst "a larger negative error later on is the worst, the 2 ns window is not" -body {
    set result [figures_of late_worst]
    list [near [dict get $result error_5ns_ppm] 30] \
         [near [dict get $result error_10ns_ppm] -100] \
         [near [dict get $result settle_ppm] 100] \
         [near [dict get $result settle_khz] 450 0.01]
} -result {1 1 1 1}

# At a 4 ps step a count of 4.5 GHz maps back to 4.50480 GHz, and +100 ppm in
# the count becomes +100.21 ppm.
test step "the count is mapped back through the step of the trapezoidal rule" -body {
    set result [figures_of step]
    list [near [dict get $result f_final_ghz] 4.504803 1e-6] \
         [near [dict get $result error_5ns_ppm] 100.214 0.01]
} -result {1 1}

# ---- bad input ---------------------------------------------------------------

test missing-file "a missing file fails" -body {
    figures_of no_such_file
} -returnCodes error -match glob -result "*no result file*"

test garbled "a garbled number fails" -body {
    figures_of garbled
} -returnCodes error -match glob -result "*line 8 is garbled*"

test nan "a crossing printed as nan fails" -body {
    figures_of nan
} -returnCodes error -match glob -result "*line 8 is garbled*"

test lost-crossing "a window whose crossings were not found fails" -body {
    figures_of lost_crossing
} -returnCodes error -match glob -result "*line 11 is garbled*"

test out-of-order "a window's times out of their order fail" -body {
    figures_of out_of_order
} -returnCodes error -match glob -result "*line 4 is garbled*"

test no-10ns "a missing 10 ns window fails" -body {
    figures_of no_10ns
} -returnCodes error -match glob -result "*no window at 10e-9 s*"

test no-final "a missing final window fails" -body {
    figures_of no_final
} -returnCodes error -match glob -result "*no final window*"

cleanupTests
