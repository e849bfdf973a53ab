# ============================================================================
# test_measure.tcl        tests of the loop measurements
# ============================================================================

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts measure.tcl]

proc near {a b tol} { expr {abs($a - $b) <= $tol} }

# ---- sampled square wave with known edges ----------------------------------------
proc ramp_wave {edges_rise edges_fall step stop} {
    set times {}
    set values {}
    for {set t 0.0} {$t <= $stop} {set t [expr {$t + $step}]} {
        set level 0.0
        foreach r $edges_rise f $edges_fall {
            if {$t >= $r && $t < $f} { set level 1.2 }
        }
        lappend times $t
        lappend values $level
    }
    return [list $times $values]
}

test crossings-rise "a rising edge is found where it lies" -body {
    lassign [ramp_wave {10e-12} {50e-12} 1e-12 80e-12] t v
    set e [measure::crossings $t $v 0.6 rise]
    list [llength $e] [near [lindex $e 0] 9.5e-12 0.01e-12]
} -result {1 1}

test crossings-fall "rise and fall are told apart" -body {
    lassign [ramp_wave {10e-12} {50e-12} 1e-12 80e-12] t v
    set e [measure::crossings $t $v 0.6 fall]
    near [lindex $e 0] 49.5e-12 0.01e-12
} -result 1

test crossings-interpolate "a linear ramp crosses at the exact fraction" -body {
    set e [measure::crossings {0 1 2} {0.0 0.3 1.2} 0.6 rise]
    near [lindex $e 0] [expr {1 + 0.3 / 0.9}] 1e-12
} -result 1

test crossings-bad "a direction other than rise or fall fails" -body {
    measure::crossings {0 1} {0 1} 0.5 up
} -returnCodes error -match glob -result "*rise or fall*"

test crossings-backwards "time running backwards fails" -body {
    measure::crossings {0 2 1} {0 1 0} 0.5 rise
} -returnCodes error -match glob -result "*backwards*"

# ---- phase error ------------------------------------------------------------------
test phase-sign "a late feedback edge gives a positive error" -body {
    set p [measure::phase_errors {1e-9 2e-9} {1.01e-9 1.995e-9} 1e-9]
    list [near [lindex $p 0 1] 10e-12 1e-18] [near [lindex $p 1 1] -5e-12 1e-18]
} -result {1 1}

test phase-scale "the error is a time, not twice it" -body {
    set p [measure::phase_errors {1e-9} {1.02e-9} 1e-9]
    near [lindex $p 0 1] 20e-12 1e-18
} -result 1

test phase-missing "a reference edge with no feedback partner fails" -body {
    measure::phase_errors {1e-9 2e-9} {1.01e-9} 1e-9
} -returnCodes error -match glob -result "*0 feedback edges*"

test phase-double "two feedback edges in one window fail" -body {
    measure::phase_errors {1e-9} {0.8e-9 1.2e-9} 1e-9
} -returnCodes error -match glob -result "*2 feedback edges*"

# ---- divider count ------------------------------------------------------------------
test counts-known "oscillator edges are counted between divided edges" -body {
    set osc {}
    for {set i 1} {$i <= 100} {incr i} { lappend osc [expr {$i * 1.0}] }
    measure::cycle_counts $osc {0.5 29.5 59.5 90.5}
} -result {29 30 31}

test count-errors-both-orders "a mismatch is found whichever list holds the larger value" -body {
    list [measure::count_errors {29 30 31} {29 31 31}] [measure::count_errors {29 31 31} {29 30 31}]
} -result {1 1}

test count-errors-length "lists of unequal length fail" -body {
    measure::count_errors {29 30} {29}
} -returnCodes error -match glob -result "*counts against*"

# ---- pump sign -------------------------------------------------------------------------
test sign-right "charge of the right sign gives no error" -body {
    measure::sign_errors {10e-12 -10e-12 1e-12} {1e-15 -1e-15 -5e-15} 0 2e-12
} -result {0 2}

test sign-swapped "a swapped pump is caught in both directions" -body {
    measure::sign_errors {10e-12 -10e-12} {-1e-15 1e-15} 0 2e-12
} -result {2 2}

test sign-lock-point "errors are judged about the lock point" -body {
    measure::sign_errors {6e-12 2e-12} {1e-15 -1e-15} 5e-12 0.5e-12
} -result {0 2}

# ---- balance point ------------------------------------------------------------------------
# 300 uA a second of error (0.3 fC a ps), with 2.1 fC drawn off every cycle:
# the charge is zero at +7 ps
proc pump_charges {errors} {
    lmap e $errors {expr {3e-4 * $e - 2.1e-15}}
}

test balance-known "a pump that loses charge each cycle balances late" -body {
    set errors {50e-12 30e-12 12e-12 -4e-12 1e-12}
    lassign [measure::balance_point $errors [pump_charges $errors]] e0 slope
    list [near $e0 7e-12 1e-15] [near $slope 3e-4 1e-9]
} -result {1 1}

test balance-order "the answer does not depend on the order of the cycles" -body {
    set errors {-4e-12 1e-12 12e-12 30e-12 50e-12}
    lassign [measure::balance_point $errors [pump_charges $errors]] e0 slope
    near $e0 7e-12 1e-15
} -result 1

test balance-gain "twice the pump current halves the offset" -body {
    set errors {50e-12 30e-12 12e-12 -4e-12}
    lassign [measure::balance_point $errors [lmap e $errors {expr {6e-4 * $e - 2.1e-15}}]] e0 slope
    list [near $e0 3.5e-12 1e-15] [near $slope 6e-4 1e-9]
} -result {1 1}

test balance-swapped "a swapped pump has no balance point" -body {
    set errors {50e-12 30e-12 12e-12}
    measure::balance_point $errors [lmap e $errors {expr {-3e-4 * $e}}]
} -returnCodes error -match glob -result "*charge falls*"

test balance-flat "errors that do not vary fail" -body {
    measure::balance_point {5e-12 5e-12 5e-12} {1e-15 2e-15 3e-15}
} -returnCodes error -match glob -result "*do not vary*"

test balance-short "two cycles fail" -body {
    measure::balance_point {5e-12 6e-12} {1e-15 2e-15}
} -returnCodes error -match glob -result "*three or more*"

test balance-length "lists of unequal length fail" -body {
    measure::balance_point {5e-12 6e-12 7e-12} {1e-15 2e-15}
} -returnCodes error -match glob -result "*errors against*"

test balance-garbled "a word among the charges fails" -body {
    measure::balance_point {5e-12 6e-12 7e-12} {1e-15 x 2e-15}
} -returnCodes error -match glob -result "*"

# ---- held error, means -------------------------------------------------------------------
test held-worst "the worst of the last values is found in either order" -body {
    list [expr {[measure::held_error {50 1 -3 2} 0 3] == 3}] [expr {[measure::held_error {50 2 -3 1} 0 3] == 3}]
} -result {1 1}

test held-short "too few values fail" -body {
    measure::held_error {1 2} 0 3
} -returnCodes error -match glob -result "*fewer than*"

test window-mean "a constant current has its own mean" -body {
    set t {0 1 2 3 4}
    set i {2.0 2.0 2.0 2.0 2.0}
    measure::window_mean $t $i 0 4
} -result 2.0

test window-mean-ramp "a ramp averages to its midpoint" -body {
    measure::window_mean {0 1 2} {0.0 1.0 2.0} 0 2
} -result 1.0

test window-empty "a window that the samples do not cover fails" -body {
    measure::window_mean {0 1 2 10} {0 0 0 0} 0 20
} -returnCodes error -match glob -result "*of the window*"

test value-at "interpolation between samples" -body {
    measure::value_at {0 1 2} {0.0 1.0 4.0} 1.5
} -result 2.5

# ---- oscillator fit ---------------------------------------------------------------------
test fit-exact "a quadratic through three points is recovered" -body {
    set c [measure::fit_quadratic {0.3 0.6 0.9} {4.4e9 4.52e9 4.6e9}]
    set f [lmap v {0.3 0.6 0.9} {expr {[lindex $c 0] + [lindex $c 1]*$v + [lindex $c 2]*$v*$v}}]
    list [near [lindex $f 0] 4.4e9 1] [near [lindex $f 1] 4.52e9 1] [near [lindex $f 2] 4.6e9 1]
} -result {1 1 1}

test fit-slope-sign "a falling curve gives a negative slope" -body {
    set c [measure::fit_quadratic {0.3 0.6 0.9} {4.6e9 4.5e9 4.4e9}]
    expr {[lindex $c 1] < 0}
} -result 1

test fit-singular "repeated points fail" -body {
    measure::fit_quadratic {0.5 0.5 0.5} {1 2 3}
} -returnCodes error -match glob -result "*singular*"

test solve-fit "the voltage for a target frequency" -body {
    set v [measure::solve_fit {4.0e9 1.0e9 0.0} 4.5e9 0.3 0.85]
    near $v 0.5 1e-9
} -result 1

test solve-fit-outside "a target outside the window fails" -body {
    measure::solve_fit {4.0e9 1.0e9 0.0} 5.0e9 0.3 0.85
} -returnCodes error -match glob -result "*outside*"

# ---- tables --------------------------------------------------------------------------------
test table-read "a table is read by column" -body {
    set path [makeFile "time v(a)\n0 1\n1 2\n2 3\n" table_ok.txt]
    set t [measure::read_table $path]
    list [measure::column $t time] [measure::column $t V(A)]
} -result {{0 1 2} {1 2 3}}

test table-garbled "a garbled value fails" -body {
    set path [makeFile "time v(a)\n0 1\n1 x\n2 3\n" table_bad.txt]
    measure::read_table $path
} -returnCodes error -match glob -result "*not a number*"

test table-short-row "a short row fails" -body {
    set path [makeFile "time v(a)\n0 1\n1\n2 3\n" table_short.txt]
    measure::read_table $path
} -returnCodes error -match glob -result "*has 1 values*"

test table-missing "a missing table fails" -body {
    measure::read_table /nonexistent/table.txt
} -returnCodes error -match glob -result "*no table*"

cleanupTests
