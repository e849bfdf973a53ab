#!/usr/bin/env tclsh
# ============================================================================
# dtc_cases.tcl           writes the DTC post-processing test tables
# ============================================================================

set here [file dirname [file normalize [info script]]]
set pi [expr {acos(-1.0)}]

# ---- codes of the short bench ----------------------------------------------------
set short_codes {}
for {set code 0} {$code < 512} {incr code} {
    if {$code < 8 || $code % 8 == 0 || $code in {9 12 15 31 63 127 255}} {
        lappend short_codes $code
    }
}

# ---- tables --------------------------------------------------------------------
# Every table is a function of the coarse index a = code / 8 plus a line, so
# that superposition rebuilds it exactly.

# Second discrete Legendre polynomial over a = 0 to 63, 1 at both ends. It is
# orthogonal to every line in code, so the fitted line stays 600 + 0.7 code.
proc bow {code} {
    set a [expr {$code / 8}]
    set mean 31.5
    set spread [expr {(64.0 * 64.0 - 1.0) / 12.0}]
    return [expr {(($a - $mean) ** 2 - $spread) / ($mean ** 2 - $spread)}]
}

proc line {code} { expr {600.0 + 0.7 * $code} }

# A cosine centred on the code range is orthogonal to every line as well.
proc harmonic {code cycles amplitude} {
    set a [expr {$code / 8}]
    expr {$amplitude * cos(2.0 * $::pi * $cycles * ($a - 31.5) / 64.0)}
}

# ---- writers ---------------------------------------------------------------------

proc write_case {name lines} {
    set fh [open [file join $::here $name] w]
    puts $fh "# written by tclsh tests/cases/dtc_cases.tcl"
    puts $fh [join $lines \n]
    close $fh
}

proc rows {codes body} {
    set lines {}
    foreach code $codes {
        lappend lines [format "%d %.2f" $code [apply [list code $body] $code]]
    }
    return $lines
}

set bow_rows [rows $short_codes {expr {[line $code] + [bow $code]}}]

write_case dtc_bow.txt          $bow_rows
write_case dtc_bow_negative.txt [rows $short_codes {expr {[line $code] - [bow $code]}}]
write_case dtc_bow_reverse.txt  [lreverse $bow_rows]

write_case dtc_harmonic_low.txt [rows $short_codes {
    expr {[line $code] + [harmonic $code 3 0.3] + [harmonic $code 17 0.1]}
}]
write_case dtc_harmonic_high.txt [rows $short_codes {
    expr {[line $code] + [harmonic $code 3 0.1] + [harmonic $code 17 0.3]}
}]

# ---- bad files, each from the bow ------------------------------------------------

set at200 [lsearch -regexp $bow_rows {^200 }]

set garbled $bow_rows
lset garbled $at200 "200 74O.00"
write_case dtc_garbled.txt $garbled

set duplicate [linsert $bow_rows [expr {$at200 + 1}] [lindex $bow_rows $at200]]
write_case dtc_duplicate.txt $duplicate

set extra $bow_rows
lset extra 5 "[lindex $bow_rows 5] 0.01"
write_case dtc_extra_field.txt $extra

set missing [lsearch -all -inline -not -regexp $bow_rows {^136 }]
write_case dtc_missing_code.txt $missing

write_case dtc_short.txt [lrange $bow_rows 0 $at200]
