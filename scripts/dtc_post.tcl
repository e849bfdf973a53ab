#!/usr/bin/env tclsh
# ============================================================================
# dtc_post.tcl            DTC table by superposition, INL and harmonics
# ============================================================================
#
# Usage: tclsh scripts/dtc_post.tcl [--measured] [FILE]
# FILE defaults to dtc_delays.txt in $SIGNOFF_DIR, else in the current folder.
# --measured takes the figures from a full 512-code table instead of the
# rebuilt one.

source [file join [file dirname [file normalize [info script]]] textfile.tcl]

namespace eval dtc_post {
    variable codes 512
    variable fine  8

    # codes that must be measured besides the base, to check superposition
    variable checked {9 12 15 31 63 127 255}

    # A checked code further than this from its rebuilt delay is listed. The
    # comparison is made in whole hundredths, the resolution of the deck.
    variable tolerance_ps 0.1
}

# ---- delay file ----------------------------------------------------------------

# Returns a dict of code to delay. Fails on a missing file, a garbled line, or
# a code out of range or given twice.
proc dtc_post::read_table {path} {
    variable codes
    set text [textfile::contents $path dtc_post "delay file"]

    set table [dict create]
    foreach record [textfile::records $text] {
        lassign $record row line fields
        lassign $fields code delay
        if {[llength $fields] != 2
                || ![string is integer -strict $code]
                || ![string is double -strict $delay]} {
            error "dtc_post: $path line $row is garbled: '$line'"
        }
        if {$code < 0 || $code >= $codes} {
            error "dtc_post: $path line $row: code $code is outside 0 to [expr {$codes - 1}]"
        }
        if {[dict exists $table $code]} {
            error "dtc_post: $path line $row: code $code is given twice"
        }
        dict set table $code $delay
    }
    if {[dict size $table] == 0} {
        error "dtc_post: $path holds no delay"
    }
    return $table
}

proc dtc_post::list_missing {path missing what} {
    set shown [lrange $missing 0 7]
    if {[llength $missing] > 8} { lappend shown ... }
    error "dtc_post: $path lacks $what: $shown ([llength $missing] missing)"
}

# Codes 0 to 7, every 8th code and the checked codes.
proc dtc_post::required_codes {} {
    variable codes
    variable fine
    variable checked
    set required {}
    for {set code 0} {$code < $codes} {incr code} {
        if {$code < $fine || $code % $fine == 0 || $code in $checked} {
            lappend required $code
        }
    }
    return $required
}

proc dtc_post::check_required {table path} {
    set missing {}
    foreach code [required_codes] {
        if {![dict exists $table $code]} { lappend missing $code }
    }
    if {[llength $missing] > 0} {
        list_missing $path $missing "codes needed for superposition"
    }
}

# Returns the delays of every code as a list indexed by code.
proc dtc_post::full_list {table path} {
    variable codes
    set delays {}
    set missing {}
    for {set code 0} {$code < $codes} {incr code} {
        if {[dict exists $table $code]} {
            lappend delays [dict get $table $code]
        } else {
            lappend missing $code
        }
    }
    if {[llength $missing] > 0} {
        list_missing $path $missing "codes of the full table"
    }
    return $delays
}

# ---- superposition -------------------------------------------------------------

# delay(8a + b) = delay(8a) + delay(b) - delay(0), for every code.
proc dtc_post::rebuild {table} {
    variable codes
    variable fine
    set zero [dict get $table 0]
    set delays {}
    for {set code 0} {$code < $codes} {incr code} {
        set coarse [expr {$code - $code % $fine}]
        set low [expr {$code % $fine}]
        lappend delays [expr {[dict get $table $coarse] + [dict get $table $low] - $zero}]
    }
    return $delays
}

# Returns {code measured rebuilt difference} for every measured code that is
# not part of the base, in code order.
proc dtc_post::superposition_check {table rebuilt} {
    variable fine
    set rows {}
    foreach code [lsort -integer [dict keys $table]] {
        if {$code < $fine || $code % $fine == 0} { continue }
        set measured [dict get $table $code]
        set built [lindex $rebuilt $code]
        lappend rows [list $code $measured $built [expr {$measured - $built}]]
    }
    return $rows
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

proc dtc_post::write_inl {path delays command} {
    set deviations [inl $delays]
    set fh [open $path w]
    puts $fh "# code delay_ps inl_ps, written by $command"
    set code 0
    foreach d $delays v $deviations {
        puts $fh [format "%3d %9.3f %7.3f" $code $d $v]
        incr code
    }
    close $fh
}

# ---- whole run -----------------------------------------------------------------

# Returns the figures and the checked rows, and writes the INL table.
proc dtc_post::analyse {path measured inl_path command} {
    set table [read_table $path]
    check_required $table $path
    set rebuilt [rebuild $table]
    set rows [superposition_check $table $rebuilt]

    set delays [expr {$measured ? [full_list $table $path] : $rebuilt}]
    set result [figures $delays]
    set worst 0.0
    foreach row $rows {
        set difference [lindex $row 3]
        if {abs($difference) > $worst} { set worst [expr {abs($difference)}] }
    }
    dict set result superposition_error_ps $worst

    write_inl $inl_path $delays $command
    return [list $result $rows]
}

# ---- main --------------------------------------------------------------------

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set measured 0
    if {[lindex $argv 0] eq "--measured"} {
        set measured 1
        set argv [lrange $argv 1 end]
    }
    set path [lindex $argv 0]
    if {$path eq ""} {
        set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
        set path [file join $folder dtc_delays.txt]
    }
    set inl_path [file join [file dirname $path] dtc_inl.txt]
    set command "tclsh scripts/dtc_post.tcl [expr {$measured ? "--measured " : ""}][file tail $path]"

    if {[catch {dtc_post::analyse $path $measured $inl_path $command} outcome]} {
        puts stderr $outcome
        exit 1
    }
    lassign $outcome result rows

    # Lines without an equals sign, so that signoff reads none of them as a figure.
    foreach row $rows {
        lassign $row code measured_ps rebuilt_ps difference
        if {round(abs($difference) * 100) > round($dtc_post::tolerance_ps * 100)} {
            puts [format "superposition miss at code %d: measured %.2f ps, rebuilt %.2f ps, off by %+.2f ps" \
                $code $measured_ps $rebuilt_ps $difference]
        }
    }
    dict for {name value} $result {
        puts [format "%-22s = %.4f" $name $value]
    }
}
