# ============================================================================
# test_dtc_post.tcl       tests of the DTC delay post-processing
# ============================================================================

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts dtc_post.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases]
set script [file join [file dirname [file normalize [info script]]] .. scripts dtc_post.tcl]

proc near {a b tol} { expr {abs($a - $b) <= $tol} }
proc figures_of {name} {
    dtc_post::figures [dtc_post::read_delays [file join $::cases $name]]
}

# ---- line of 0.7 ps per code from 600 ps, quadratic bow of 1.0 ps -----------
# The bow is the second discrete Legendre polynomial, so the least-squares line
# is the plain line and the INL is exactly 1.0 ps at both ends (file rounded to
# 0.01 ps).

test bow-range "range and LSB of a known line" -body {
    set f [figures_of dtc_bow.txt]
    list [near [dict get $f range_ps] 357.7 0.011] [near [dict get $f lsb_ps] 0.7 0.0001]
} -result {1 1}

test bow-inl "INL of the bow is its end value" -body {
    near [dict get [figures_of dtc_bow.txt] inl_ps] 1.0 0.01
} -result 1

test bow-negative "a bow of the other sign gives the same INL" -body {
    near [dict get [figures_of dtc_bow_negative.txt] inl_ps] 1.0 0.01
} -result 1

test bow-deviation-sign "deviations keep their sign at the ends and the middle" -body {
    set d [dtc_post::inl [dtc_post::read_delays [file join $cases dtc_bow_negative.txt]]]
    list [near [lindex $d 0] -1.0 0.01] [near [lindex $d 255] 0.503 0.01]
} -result {1 1}

test bow-reverse "codes in reverse order give the same figures" -body {
    set forward [figures_of dtc_bow.txt]
    set backward [figures_of dtc_bow_reverse.txt]
    set same 1
    dict for {name value} $forward {
        if {![near $value [dict get $backward $name] 1e-9]} { set same 0 }
    }
    set same
} -result 1

test line-slope "the least-squares line has the known slope" -body {
    lassign [dtc_post::fit_line [dtc_post::read_delays [file join $cases dtc_bow.txt]]] slope intercept
    list [near $slope 0.7 1e-5] [near $intercept 600.0 0.01]
} -result {1 1}

test falling-delay "a delay that falls with code gives a negative range" -body {
    set delays {}
    for {set code 0} {$code < 512} {incr code} { lappend delays [expr {900 - 0.7 * $code}] }
    near [dict get [dtc_post::figures $delays] range_ps] -357.7 1e-9
} -result 1

# ---- harmonics: 0.3 ps and 0.1 ps at 3 and 17 cycles, both ways -------------

test harmonic-low "largest harmonic at 3 cycles" -body {
    set f [figures_of dtc_harmonic_low.txt]
    list [near [dict get $f inl_harmonic_ps] 0.3 0.01] [near [dict get $f inl_ps] 0.4 0.01]
} -result {1 1}

test harmonic-high "largest harmonic at 17 cycles" -body {
    near [dict get [figures_of dtc_harmonic_high.txt] inl_harmonic_ps] 0.3 0.01
} -result 1

test harmonic-index "each harmonic lands in its own bin" -body {
    set d [dtc_post::inl [dtc_post::read_delays [file join $cases dtc_harmonic_low.txt]]]
    set h [dtc_post::harmonics $d]
    list [near [lindex $h 2] 0.3 0.01] [near [lindex $h 16] 0.1 0.01] [expr {[lindex $h 9] < 0.01}]
} -result {1 1 1}

# ---- DNL ----------------------------------------------------------------------

test dnl-step "one step of 2 LSB gives a DNL of about 1 LSB" -body {
    set delays {}
    for {set code 0} {$code < 512} {incr code} {
        lappend delays [expr {0.7 * $code + ($code >= 256 ? 0.7 : 0.0)}]
    }
    near [dict get [dtc_post::figures $delays] dnl_max_ps] 0.7 0.01
} -result 1

# ---- bad inputs -----------------------------------------------------------------

test missing-file "a missing file fails" -body {
    dtc_post::read_delays [file join $cases no_such_file.txt]
} -returnCodes error -match glob -result "*no delay file*"

test missing-code "a missing code fails and is named" -body {
    dtc_post::read_delays [file join $cases dtc_missing_code.txt]
} -returnCodes error -match glob -result "*511 codes, not 512 (missing 100)*"

test short-file "half the codes fails" -body {
    dtc_post::read_delays [file join $cases dtc_short.txt]
} -returnCodes error -match glob -result "*256 codes, not 512*"

test garbled-line "a garbled number fails" -body {
    dtc_post::read_delays [file join $cases dtc_garbled.txt]
} -returnCodes error -match glob -result "*line 201 is garbled*"

test duplicate-code "a code given twice fails" -body {
    dtc_post::read_delays [file join $cases dtc_duplicate.txt]
} -returnCodes error -match glob -result "*code 299 is given twice*"

test extra-field "a line with a third field fails" -body {
    dtc_post::read_delays [file join $cases dtc_extra_field.txt]
} -returnCodes error -match glob -result "*line 6 is garbled*"

test unrefined-delay "a delay the deck flagged outside its marks fails" -body {
    set lines {}
    for {set code 0} {$code < 512} {incr code} {
        lappend lines [expr {$code == 37 ? "37 outside_marks" : "$code [expr {600 + 0.7 * $code}]"}]
    }
    dtc_post::read_delays [makeFile [join $lines \n] dtc_unrefined_case.txt]
} -returnCodes error -match glob -result "*line 38 is garbled: '37 outside_marks'*"

test out-of-range "a code past 511 fails" -body {
    set path [makeFile "0 600\n512 900\n" dtc_range_case.txt]
    dtc_post::read_delays $path
} -returnCodes error -match glob -result "*code 512 is outside*"

# ---- the script as signoff runs it ----------------------------------------------

test script-exit "the script exits non-zero on a bad file" -body {
    catch {exec [info nameofexecutable] $script [file join $cases dtc_garbled.txt]} message options
    list [dict get $options -code] [string match "*garbled*" $message]
} -result {1 1}

test script-figures "the script prints every figure as name = number" -body {
    set out [exec [info nameofexecutable] $script [file join $cases dtc_bow.txt]]
    set names {}
    foreach line [split $out \n] {
        if {[regexp {^(\w+)\s+=\s+(-?[0-9.]+)$} $line -> name value]} { lappend names $name }
    }
    lsort $names
} -result {dnl_max_ps inl_harmonic_ps inl_ps lsb_ps range_ps}

test script-signoff-dir "the script reads the file from SIGNOFF_DIR" -body {
    set folder [file join [temporaryDirectory] dtc_signoff_dir]
    file mkdir $folder
    file copy -force [file join $cases dtc_bow.txt] [file join $folder dtc_delays.txt]
    set out [exec env SIGNOFF_DIR=$folder [info nameofexecutable] $script]
    file delete -force $folder
    regexp {inl_ps\s+=\s+0\.99} $out
} -result 1

cleanupTests
