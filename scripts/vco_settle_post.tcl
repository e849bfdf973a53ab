#!/usr/bin/env tclsh
# ============================================================================
# vco_settle_post.tcl     frequency error after the oscillator starts
# ============================================================================
#
# Usage: tclsh scripts/vco_settle_post.tcl [FILE]
# FILE defaults to vco_settle.txt in $SIGNOFF_DIR, else in the current folder.

source [file join [file dirname [file normalize [info script]]] textfile.tcl]

namespace eval vco_settle {
    variable quoted    {5e-9 5ns 10e-9 10ns}
    variable tolerance 1e-12
}

# ---- result table ------------------------------------------------------------

# Returns a dict with "step", "final" {start periods span} and "windows", a
# list of {start periods span} in the order of the file. Each window is three
# lines, "start" or "final", "periods" and "span", the time of its periods.
proc vco_settle::read_table {path} {
    set text [textfile::contents $path vco_settle "result file"]

    set table [dict create step "" final "" windows {}]
    set starts {}
    set pending {}
    foreach record [textfile::records $text] {
        lassign $record row line fields
        set garbled "vco_settle: $path line $row is garbled: '$line'"
        lassign $fields name equals number
        if {[llength $fields] != 3 || $equals ne "="
                || ![regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $number]} {
            error $garbled
        }

        # one field of the window being read, in its fixed order
        set expected [lindex {{start final step} periods span} [llength $pending]]
        if {$name ni $expected} { error $garbled }
        if {$name eq "step"} {
            if {[dict get $table step] ne "" || $number <= 0} { error $garbled }
            dict set table step $number
            continue
        }
        if {[llength $pending] == 0} { set kind $name }
        lappend pending $number
        if {[llength $pending] < 3} { continue }

        # a whole window
        set window $pending
        set pending {}
        lassign $window start periods span
        if {$start < 0 || $span <= 0 || $periods < 1 || $periods != round($periods)} {
            error $garbled
        }
        if {$kind eq "final"} {
            if {[dict get $table final] ne ""} { error $garbled }
            dict set table final $window
        } else {
            if {$start in $starts} { error $garbled }
            lappend starts $start
            dict lappend table windows $window
        }
    }

    if {[llength $pending] > 0} { error "vco_settle: $path ends inside a window" }
    if {[dict get $table step] eq ""} { error "vco_settle: no step in $path" }
    if {[dict get $table final] eq ""} { error "vco_settle: no final window in $path" }
    if {[llength [dict get $table windows]] == 0} { error "vco_settle: no window in $path" }
    set final_start [lindex [dict get $table final] 0]
    foreach window [dict get $table windows] {
        if {[lindex $window 0] >= $final_start} {
            error "vco_settle: window at [lindex $window 0] s is not before the final one in $path"
        }
    }
    return $table
}

# ---- frequencies -------------------------------------------------------------

# Frequency over the window's periods. The trapezoidal rule at a fixed step h
# runs a sine at f_num = atan(pi f h)/(pi h), so the count is mapped back.
proc vco_settle::frequency {table window} {
    lassign $window start periods span
    set step [dict get $table step]
    set counted [expr {$periods / $span}]
    set pi [expr {acos(-1)}]
    return [expr {tan($pi * $counted * $step) / ($pi * $step)}]
}

proc vco_settle::error_ppm {table window} {
    set final [frequency $table [dict get $table final]]
    return [expr {1e6 * ([frequency $table $window] - $final) / $final}]
}

# window that starts at START, within the tolerance
proc vco_settle::window_at {table start} {
    variable tolerance
    foreach window [dict get $table windows] {
        if {abs([lindex $window 0] - $start) <= $tolerance} { return $window }
    }
    error "vco_settle: no window at $start s"
}

proc vco_settle::figures {table} {
    variable quoted
    set final [frequency $table [dict get $table final]]
    set figures [dict create f_final_ghz [expr {$final / 1e9}]]
    foreach {start name} $quoted {
        dict set figures error_${name}_ppm [error_ppm $table [window_at $table $start]]
    }

    # worst over every window from the first quoted one on
    set first_start [lindex $quoted 0]
    set worst 0.0
    foreach window [dict get $table windows] {
        if {[lindex $window 0] < $first_start} { continue }
        set deviation [error_ppm $table $window]
        if {abs($deviation) > abs($worst)} { set worst $deviation }
    }
    dict set figures settle_ppm [expr {abs($worst)}]
    dict set figures settle_khz [expr {abs($worst) * $final / 1e9}]
    return $figures
}

# ---- main --------------------------------------------------------------------

proc vco_settle::main {argv} {
    set path [lindex $argv 0]
    if {$path eq ""} {
        set folder [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : [pwd]}]
        set path [file join $folder vco_settle.txt]
    }
    dict for {name value} [figures [read_table $path]] {
        puts [format "%-24s = %.6g" $name $value]
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {vco_settle::main $::argv} message]} {
        puts stderr $message
        exit 1
    }
}
