# ============================================================================
# test_dtc_post.tcl       tests of the DTC delay post-processing
# ============================================================================

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts dtc_post.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases]
set script [file join [file dirname [file normalize [info script]]] .. scripts dtc_post.tcl]
set pi [expr {acos(-1.0)}]

# The script writes dtc_inl.txt beside its input, so every file it reads is
# placed in a scratch folder first.
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] dtc_post_test_[pid]]
file mkdir $scratch
configure -tmpdir $scratch

proc scratch_copy {name} {
    set fh [open [file join $::cases $name]]
    set text [read $fh]
    close $fh
    makeFile $text $name
}

proc near {a b tol} { expr {abs($a - $b) <= $tol} }

proc rebuilt_of {name} {
    dtc_post::rebuild [dtc_post::read_table [file join $::cases $name]]
}

proc figures_of {name} {
    dtc_post::figures [rebuilt_of $name]
}

# Runs the script on a file and returns its exit code and output.
proc run_script {args} {
    set status [catch {exec [info nameofexecutable] $::script {*}$args 2>@1} output]
    file delete [file join [file dirname [lindex $args end]] dtc_inl.txt]
    list $status $output
}

proc figure {output name} {
    if {![regexp -line "^$name\\s+=\\s+(\\S+)\$" $output -> value]} {
        error "no $name in: $output"
    }
    return $value
}

# ---- tables from bit weights -----------------------------------------------------
# Unequal bit weights around 0.7 ps times 2^i. Any such table is the sum of
# its bits, so superposition must return every code exactly.

set weights {}
foreach bit {0 1 2 3 4 5 6 7 8} error {0.02 -0.01 0.03 -0.02 0.01 0.015 -0.005 0.004 -0.003} {
    lappend weights [expr {0.7 * (1 << $bit) * (1.0 + $error)}]
}

proc bit_delay {code} {
    set delay 865.0
    set bit 0
    foreach w $::weights {
        if {($code >> $bit) & 1} { set delay [expr {$delay + $w}] }
        incr bit
    }
    return $delay
}

proc short_codes {} {
    set codes {}
    for {set code 0} {$code < 512} {incr code} {
        if {$code < 8 || $code % 8 == 0 || $code in {9 12 15 31 63 127 255}} { lappend codes $code }
    }
    return $codes
}

# Writes a table of the given codes from bit_delay, with some codes moved.
proc bit_file {name codes {moves {}}} {
    set lines {}
    foreach code $codes {
        set delay [bit_delay $code]
        if {[dict exists $moves $code]} { set delay [expr {$delay + [dict get $moves $code]}] }
        lappend lines [format "%d %.6f" $code $delay]
    }
    makeFile [join $lines \n] $name
}

test bits-exact "a table of bit weights rebuilds exactly at every code" -body {
    set table [dtc_post::read_table [bit_file dtc_bits_case.txt [short_codes]]]
    set rebuilt [dtc_post::rebuild $table]
    set worst 0.0
    for {set code 0} {$code < 512} {incr code} {
        set miss [expr {abs([lindex $rebuilt $code] - [bit_delay $code])}]
        if {$miss > $worst} { set worst $miss }
    }
    list [llength $rebuilt] [expr {$worst < 1e-9}]
} -result {512 1}

test bits-checked "every checked code of a bit table agrees with the rebuilt one" -body {
    set table [dtc_post::read_table [bit_file dtc_bits_case.txt [short_codes]]]
    set rows [dtc_post::superposition_check $table [dtc_post::rebuild $table]]
    set codes {}
    set worst 0.0
    foreach row $rows {
        lappend codes [lindex $row 0]
        if {abs([lindex $row 3]) > $worst} { set worst [expr {abs([lindex $row 3])}] }
    }
    list $codes [expr {$worst < 1e-9}]
} -result {{9 12 15 31 63 127 255} 1}

test bits-range "range and LSB of a bit table are the sum of its weights" -body {
    set f [dtc_post::figures [dtc_post::rebuild [dtc_post::read_table [bit_file dtc_bits_case.txt [short_codes]]]]]
    set total [tcl::mathop::+ {*}$weights]
    list [near [dict get $f range_ps] $total 1e-9] [near [dict get $f lsb_ps] [expr {$total / 511}] 1e-9]
} -result {1 1}

# ---- line of 0.7 ps per code from 600 ps, bow of 1.0 ps ---------------------------
# The bow is the second discrete Legendre polynomial of code/8, which is
# orthogonal to every line in code. The least-squares line is the plain line
# and the INL is 1.0 ps at both ends and -0.524 ps at code 255 (files rounded
# to 0.01 ps).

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
    set d [dtc_post::inl [rebuilt_of dtc_bow_negative.txt]]
    list [near [lindex $d 0] -1.0 0.01] [near [lindex $d 255] 0.524 0.01] [near [lindex $d 511] -1.0 0.01]
} -result {1 1 1}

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
    lassign [dtc_post::fit_line [rebuilt_of dtc_bow.txt]] slope intercept
    list [near $slope 0.7 1e-5] [near $intercept 600.0 0.01]
} -result {1 1}

test falling-delay "a delay that falls with code gives a negative range" -body {
    set delays {}
    for {set code 0} {$code < 512} {incr code} { lappend delays [expr {900 - 0.7 * $code}] }
    near [dict get [dtc_post::figures $delays] range_ps] -357.7 1e-9
} -result 1

# ---- harmonics: 0.3 ps and 0.1 ps at 3 and 17 cycles, both ways -------------
# Each cosine is held for 8 codes, which scales bin k by sin(8x)/(8 sin x) at
# x = pi k/512: 0.9964 at 3 cycles and 0.8895 at 17.

test harmonic-low "largest harmonic at 3 cycles" -body {
    set f [figures_of dtc_harmonic_low.txt]
    set inl [dict get $f inl_ps]
    list [near [dict get $f inl_harmonic_ps] [expr {0.3 * 0.9964}] 0.005] [expr {$inl > 0.3 && $inl <= 0.41}]
} -result {1 1}

test harmonic-high "largest harmonic at 17 cycles" -body {
    near [dict get [figures_of dtc_harmonic_high.txt] inl_harmonic_ps] [expr {0.3 * 0.8895}] 0.005
} -result 1

test harmonic-index "each harmonic lands in its own bin" -body {
    set h [dtc_post::harmonics [dtc_post::inl [rebuilt_of dtc_harmonic_low.txt]]]
    list [near [lindex $h 2] [expr {0.3 * 0.9964}] 0.005] [near [lindex $h 16] [expr {0.1 * 0.8895}] 0.005] \
        [expr {[lindex $h 9] < 0.005}]
} -result {1 1 1}

test harmonic-full "a full 512-code cosine reads at its own amplitude" -body {
    set delays {}
    for {set code 0} {$code < 512} {incr code} {
        lappend delays [expr {600 + 0.7 * $code + 0.3 * cos(2 * $pi * 17 * ($code - 255.5) / 512)}]
    }
    near [dict get [dtc_post::figures $delays] inl_harmonic_ps] 0.3 1e-6
} -result 1

# ---- DNL ----------------------------------------------------------------------

test dnl-step "one step of 2 LSB gives a DNL of about 1 LSB" -body {
    set delays {}
    for {set code 0} {$code < 512} {incr code} {
        lappend delays [expr {0.7 * $code + ($code >= 256 ? 0.7 : 0.0)}]
    }
    near [dict get [dtc_post::figures $delays] dnl_max_ps] 0.7 0.01
} -result 1

# ---- superposition check through the script --------------------------------------

test carry-agrees "a bit table prints no miss and an error of zero" -body {
    lassign [run_script [bit_file dtc_bits_case.txt [short_codes]]] status output
    list $status [string match "*miss*" $output] [near [figure $output superposition_error_ps] 0 1e-4]
} -result {0 0 1}

test carry-miss "a carry code off by 0.3 ps is printed with its difference" -body {
    lassign [run_script [bit_file dtc_carry_case.txt [short_codes] {127 0.3 255 0.05}]] status output
    list $status [regexp -all -line {^superposition miss at code (\d+):.*off by ([-+0-9.]+) ps$} $output] \
        [regexp -line {^superposition miss at code 127: .* off by \+0\.30 ps$} $output] \
        [near [figure $output superposition_error_ps] 0.3 1e-4]
} -result {0 1 1 1}

test carry-limit "a difference of 0.10 ps is not listed and 0.11 ps is" -body {
    lassign [run_script [bit_file dtc_limit_case.txt [short_codes] {127 0.10 255 0.11}]] status output
    regexp -all -inline -line {^superposition miss at code \d+} $output
} -result {{superposition miss at code 255}}

test carry-negative "a carry code that reads early is printed with a minus sign" -body {
    lassign [run_script [bit_file dtc_early_case.txt [short_codes] {31 -0.4}]] status output
    list [regexp -line {^superposition miss at code 31: .* off by -0\.40 ps$} $output] \
        [near [figure $output superposition_error_ps] 0.4 1e-4]
} -result {1 1}

test carry-double "a carry code whose low bits count twice is caught" -body {
    set doubled [expr {[bit_delay 7] - [bit_delay 0]}]
    lassign [run_script [bit_file dtc_double_case.txt [short_codes] [list 255 $doubled]]] status output
    list [regexp -line {^superposition miss at code 255:} $output] \
        [near [figure $output superposition_error_ps] $doubled 1e-4]
} -result {1 1}

test worst-either-order "the largest difference is found whichever code holds it" -body {
    set first [run_script [bit_file dtc_order_a.txt [short_codes] {9 0.2 255 0.6}]]
    set second [run_script [bit_file dtc_order_b.txt [short_codes] {9 0.6 255 0.2}]]
    list [figure [lindex $first 1] superposition_error_ps] [figure [lindex $second 1] superposition_error_ps]
} -result {0.6000 0.6000}

# ---- full tables ---------------------------------------------------------------------

test full-single-code "one code off in a full table is printed and sets the DNL" -body {
    set codes {}
    for {set code 0} {$code < 512} {incr code} { lappend codes $code }
    set path [bit_file dtc_full_case.txt $codes {300 0.5}]
    lassign [run_script --measured $path] status output
    list $status [regexp -all -line {^superposition miss} $output] \
        [regexp -line {^superposition miss at code 300:} $output] \
        [near [figure $output superposition_error_ps] 0.5 1e-4] \
        [expr {[figure $output dnl_max_ps] > 0.45}]
} -result {0 1 1 1 1}

test full-measured-short "--measured on a short table fails" -body {
    lassign [run_script --measured [scratch_copy dtc_bow.txt]] status output
    list $status [string match "*lacks codes of the full table: 10 11 13 14 17 18 19 20 ... (434 missing)*" $output]
} -result {1 1}

# ---- INL table -------------------------------------------------------------------------

test inl-table "dtc_inl.txt holds code, delay and INL of all 512 codes" -body {
    set folder [file join [temporaryDirectory] dtc_inl_case]
    file delete -force $folder
    file mkdir $folder
    file copy [file join $cases dtc_bow.txt] [file join $folder dtc_delays.txt]
    set status [catch {exec [info nameofexecutable] $script [file join $folder dtc_delays.txt]}]
    set fh [open [file join $folder dtc_inl.txt]]
    set lines [lsearch -all -inline -not -regexp [split [string trim [read $fh]] \n] {^#}]
    close $fh
    file delete -force $folder
    lassign [lindex $lines 0] code0 delay0 inl0
    lassign [lindex $lines 255] code255 delay255 inl255
    lassign [lindex $lines 511] code511 delay511 inl511
    list $status [llength $lines] $code0 $code255 $code511 [near $inl0 1.0 0.01] \
        [near $inl255 -0.524 0.01] [near $delay511 [expr {600 + 0.7 * 511 + 1.0}] 0.011]
} -result {0 512 0 255 511 1 1 1}

# ---- bad inputs -----------------------------------------------------------------

test missing-file "a missing file fails" -body {
    dtc_post::read_table [file join $cases no_such_file.txt]
} -returnCodes error -match glob -result "*no delay file*"

test empty-file "a file without a delay fails" -body {
    dtc_post::read_table [makeFile "# nothing\n" dtc_empty_case.txt]
} -returnCodes error -match glob -result "*holds no delay*"

test missing-code "a missing base code fails and is named" -body {
    set path [file join $cases dtc_missing_code.txt]
    dtc_post::check_required [dtc_post::read_table $path] $path
} -returnCodes error -match glob -result "*lacks codes needed for superposition: 136 (1 missing)*"

test missing-check "a table of the base codes alone fails" -body {
    set base {}
    for {set code 0} {$code < 512} {incr code} {
        if {$code < 8 || $code % 8 == 0} { lappend base $code }
    }
    set path [bit_file dtc_base_case.txt $base]
    dtc_post::check_required [dtc_post::read_table $path] $path
} -returnCodes error -match glob -result "*lacks codes needed for superposition: 9 12 15 31 63 127 255 (7 missing)*"

test short-file "a table cut after code 200 fails" -body {
    set path [file join $cases dtc_short.txt]
    dtc_post::check_required [dtc_post::read_table $path] $path
} -returnCodes error -match glob -result "*lacks codes needed for superposition: 208 216 *(39 missing)*"

test garbled-line "a garbled number fails" -body {
    dtc_post::read_table [file join $cases dtc_garbled.txt]
} -returnCodes error -match glob -result "*line 40 is garbled: '200 74O.00'*"

test duplicate-code "a code given twice fails" -body {
    dtc_post::read_table [file join $cases dtc_duplicate.txt]
} -returnCodes error -match glob -result "*code 200 is given twice*"

test extra-field "a line with a third field fails" -body {
    dtc_post::read_table [file join $cases dtc_extra_field.txt]
} -returnCodes error -match glob -result "*line 7 is garbled*"

test unrefined-delay "a delay the deck flagged outside its marks fails" -body {
    set lines {}
    foreach code [short_codes] {
        lappend lines [expr {$code == 40 || $code == 48 ? "$code outside_marks" : "$code [bit_delay $code]"}]
    }
    dtc_post::read_table [makeFile [join $lines \n] dtc_unrefined_case.txt]
} -returnCodes error -match glob -result "*line 17 is garbled: '40 outside_marks'*"

test out-of-range "a code past 511 fails" -body {
    dtc_post::read_table [makeFile "0 600\n512 900\n" dtc_range_case.txt]
} -returnCodes error -match glob -result "*code 512 is outside*"

# ---- the script as signoff runs it ----------------------------------------------

test script-exit "the script exits non-zero on a bad file" -body {
    lassign [run_script [scratch_copy dtc_garbled.txt]] status output
    list $status [string match "*garbled*" $output]
} -result {1 1}

test script-short-exit "the script exits non-zero on a short file and writes no INL table" -body {
    set folder [file join [temporaryDirectory] dtc_short_case]
    file delete -force $folder
    file mkdir $folder
    file copy [file join $cases dtc_short.txt] [file join $folder dtc_delays.txt]
    lassign [run_script [file join $folder dtc_delays.txt]] status output
    set written [file exists [file join $folder dtc_inl.txt]]
    file delete -force $folder
    list $status [string match "*lacks codes needed for superposition*" $output] $written
} -result {1 1 0}

test script-figures "the script prints every figure as name = number" -body {
    lassign [run_script [scratch_copy dtc_bow.txt]] status output
    set names {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+)\s+=\s+(-?[0-9.]+)$} $line -> name value]} { lappend names $name }
    }
    list $status [lsort $names]
} -result {0 {dnl_max_ps inl_harmonic_ps inl_ps lsb_ps range_ps superposition_error_ps}}

test script-signoff-dir "the script reads the file from SIGNOFF_DIR" -body {
    set folder [file join [temporaryDirectory] dtc_signoff_dir]
    file mkdir $folder
    file copy -force [file join $cases dtc_bow.txt] [file join $folder dtc_delays.txt]
    set out [exec env SIGNOFF_DIR=$folder [info nameofexecutable] $script]
    set written [file exists [file join $folder dtc_inl.txt]]
    file delete -force $folder
    list [regexp {inl_ps\s+=\s+(0\.99|1\.00)} $out] $written
} -result {1 1}

cleanupTests
file delete -force $scratch
