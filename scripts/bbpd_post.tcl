#!/usr/bin/env tclsh
# ============================================================================
# bbpd_post.tcl           flop trim reach on each side
# ============================================================================
#
# Usage: tclsh scripts/bbpd_post.tcl [FILE]
# FILE defaults to run.log in $SIGNOFF_DIR, else in the current folder.

source [file join [file dirname [file normalize [info script]]] textfile.tcl]

namespace eval bbpd_post {
    variable names {bbpd_offset0_ps bbpd_offset_ps bbpd_offset63_ps resolve_ns}
}

# ---- bench log ---------------------------------------------------------------------

# Returns a dict of the flop figures that tb_bbpd.sp prints. Fails on a
# missing file, a figure given twice or not at all, or a value that is not a
# number.
proc bbpd_post::read_log {path} {
    variable names
    set text [textfile::contents $path bbpd_post "bench log"]

    set figures [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} { continue }
        if {$name ni $names} { continue }
        if {![string is double -strict $value]} {
            error "bbpd_post: $name = '$value' is not a number"
        }
        if {[dict exists $figures $name]} {
            error "bbpd_post: $name is given twice in $path"
        }
        dict set figures $name $value
    }
    foreach name $names {
        if {![dict exists $figures $name]} {
            error "bbpd_post: $path has no $name"
        }
    }
    return $figures
}

# ---- figures -----------------------------------------------------------------

# The trim must move the flip point at least as far as the loop needs on
# each side of zero. Code 0 sets the earliest clock, code 63 the latest, so a
# reversed bank gives negative figures.
proc bbpd_post::figures {log} {
    set low  [dict get $log bbpd_offset0_ps]
    set mid  [dict get $log bbpd_offset_ps]
    set high [dict get $log bbpd_offset63_ps]
    return [dict create \
        trim_early_ps  [expr {-$low}] \
        trim_late_ps   $high \
        trim_step_ps   [expr {($high - $low) / 63.0}] \
        trim_centre_ps [expr {$mid - ($low + $high) / 2.0}]]
}

# ---- main --------------------------------------------------------------------

proc bbpd_post::main {argv} {
    set path [lindex $argv 0]
    if {$path eq ""} {
        set folder [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : [pwd]}]
        set path [file join $folder run.log]
    }
    dict for {name value} [figures [read_log $path]] {
        puts [format "%-14s = %.6g" $name $value]
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {bbpd_post::main $::argv} message]} {
        puts stderr $message
        exit 1
    }
}
