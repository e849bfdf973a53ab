#!/usr/bin/env tclsh
# ============================================================================
# dtc_post.tcl            DTC range, LSB, INL and INL harmonics
# ============================================================================
#
# Usage: tclsh scripts/dtc_post.tcl [FILE]
# FILE defaults to dtc_delays.txt in $SIGNOFF_DIR, else in the current folder.
# Each line holds a code and its delay in ps.

namespace eval dtc_post {
    variable codes 512
}

# ---- delay table -------------------------------------------------------------

# Returns the delays as a list indexed by code. Fails on a missing file, a
# garbled line, a code out of range or given twice, or a missing code.
proc dtc_post::read_delays {path {count ""}} {
    variable codes
    if {$count eq ""} { set count $codes }
    if {![file readable $path]} {
        error "dtc_post: no delay file at $path"
    }
    set fh [open $path]
    set text [read $fh]
    close $fh

    set table [dict create]
    set row 0
    foreach line [split $text \n] {
        incr row
        if {[string trim $line] eq ""} { continue }
        set fields [regexp -all -inline {\S+} $line]
        lassign $fields code delay
        if {[llength $fields] != 2
                || ![string is integer -strict $code]
                || ![string is double -strict $delay]} {
            error "dtc_post: $path line $row is garbled: '[string trim $line]'"
        }
        if {$code < 0 || $code >= $count} {
            error "dtc_post: $path line $row: code $code is outside 0 to [expr {$count - 1}]"
        }
        if {[dict exists $table $code]} {
            error "dtc_post: $path line $row: code $code is given twice"
        }
        dict set table $code $delay
    }

    if {[dict size $table] != $count} {
        set missing {}
        for {set code 0} {$code < $count} {incr code} {
            if {![dict exists $table $code]} { lappend missing $code }
        }
        error "dtc_post: $path holds [dict size $table] codes, not $count\
            (missing [lrange $missing 0 7][expr {[llength $missing] > 8 ? " ..." : ""}])"
    }

    set delays {}
    for {set code 0} {$code < $count} {incr code} {
        lappend delays [dict get $table $code]
    }
    return $delays
}

# ---- least-squares line and INL ----------------------------------------------

# Returns {slope intercept} of the least-squares line through delay(code).
proc dtc_post::fit_line {delays} {
    set n [llength $delays]
    set mean_code [expr {($n - 1) / 2.0}]
    set mean_delay 0.0
    foreach d $delays { set mean_delay [expr {$mean_delay + $d}] }
    set mean_delay [expr {$mean_delay / $n}]
    set sxy 0.0
    set sxx 0.0
    set code 0
    foreach d $delays {
        set x [expr {$code - $mean_code}]
        set sxy [expr {$sxy + $x * ($d - $mean_delay)}]
        set sxx [expr {$sxx + $x * $x}]
        incr code
    }
    set slope [expr {$sxy / $sxx}]
    return [list $slope [expr {$mean_delay - $slope * $mean_code}]]
}

# Deviation of each code from the least-squares line, in the delays' unit.
proc dtc_post::inl {delays} {
    lassign [fit_line $delays] slope intercept
    set deviations {}
    set code 0
    foreach d $delays {
        lappend deviations [expr {$d - ($intercept + $slope * $code)}]
        incr code
    }
    return $deviations
}

proc dtc_post::largest_magnitude {values} {
    set worst 0.0
    foreach v $values {
        if {abs($v) > $worst} { set worst [expr {abs($v)}] }
    }
    return $worst
}

# ---- INL harmonics -----------------------------------------------------------

# Amplitude of each harmonic 1 to n/2 of the INL over the code range, from a
# plain DFT (the peak amplitude of a sinusoid with that many cycles).
proc dtc_post::harmonics {deviations} {
    set n [llength $deviations]
    set pi [expr {acos(-1.0)}]
    set amplitudes {}
    for {set k 1} {$k <= $n / 2} {incr k} {
        set re 0.0
        set im 0.0
        set step [expr {2.0 * $pi * $k / $n}]
        set code 0
        foreach v $deviations {
            set phase [expr {$step * $code}]
            set re [expr {$re + $v * cos($phase)}]
            set im [expr {$im - $v * sin($phase)}]
            incr code
        }
        set scale [expr {2 * $k == $n ? 1.0 / $n : 2.0 / $n}]
        lappend amplitudes [expr {$scale * hypot($re, $im)}]
    }
    return $amplitudes
}

# ---- figures -----------------------------------------------------------------

proc dtc_post::figures {delays} {
    set n [llength $delays]
    set range [expr {[lindex $delays end] - [lindex $delays 0]}]
    set lsb [expr {$range / ($n - 1)}]
    set deviations [inl $delays]

    set dnl 0.0
    for {set code 1} {$code < $n} {incr code} {
        set step [expr {[lindex $delays $code] - [lindex $delays $code-1]}]
        if {abs($step - $lsb) > $dnl} { set dnl [expr {abs($step - $lsb)}] }
    }

    return [dict create \
        range_ps        $range \
        lsb_ps          $lsb \
        inl_ps          [largest_magnitude $deviations] \
        inl_harmonic_ps [largest_magnitude [harmonics $deviations]] \
        dnl_max_ps      $dnl]
}

# ---- main --------------------------------------------------------------------

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set path [lindex $argv 0]
    if {$path eq ""} {
        set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
        set path [file join $folder dtc_delays.txt]
    }
    if {[catch {dtc_post::figures [dtc_post::read_delays $path]} result]} {
        puts stderr $result
        exit 1
    }
    dict for {name value} $result {
        puts [format "%-15s = %.4f" $name $value]
    }
}
