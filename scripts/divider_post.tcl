#!/usr/bin/env tclsh
# ============================================================================
# divider_post.tcl        wrong divisions in divider bench traces
# ============================================================================
#
# Usage: tclsh scripts/divider_post.tcl [-traces COUNT] [FOLDER]
# FOLDER defaults to $SIGNOFF_DIR, else the current folder. With -traces the
# folder must hold exactly COUNT traces.

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval divider_post {
    # input cycles left out while the divider starts
    variable settle 8
    # every trace must hold at least this many counted periods
    variable periods_min 4
    variable traces {divide_*_by*.txt}
}

# ---- one trace -------------------------------------------------------------------

# Counts input cycles between rising output edges in a table with columns
# time, vin and vout, both centred on zero. Returns a dict with "periods"
# (counted), "wrong" (counts other than modulus, plus periods that the output
# missed) and "counts".
proc divider_post::check_trace {path modulus} {
    variable settle
    variable periods_min
    set table [measure::read_table $path]
    set times [measure::column $table time]
    set inputs [measure::crossings $times [measure::column $table vin] 0.0 rise]
    set outputs [measure::crossings $times [measure::column $table vout] 0.0 rise]

    if {[llength $inputs] <= $settle + $modulus * $periods_min} {
        error "divider_post: $path holds [llength $inputs] input cycles, too few for $periods_min periods"
    }
    set start [lindex $inputs $settle]
    set kept {}
    foreach edge $outputs {
        if {$edge > $start} { lappend kept $edge }
    }

    # A dead or stuck output misses every period after the settling time.
    if {[llength $kept] == 0} {
        set later [expr {[llength $inputs] - $settle}]
        return [dict create periods 0 wrong [expr {$later / $modulus}] counts {}]
    }

    set counts [measure::cycle_counts $inputs $kept]
    set wrong 0
    foreach count $counts {
        if {$count != $modulus} { incr wrong }
    }
    set before 0
    set after 0
    foreach edge $inputs {
        if {$edge > $start && $edge <= [lindex $kept 0]} { incr before }
        if {$edge > [lindex $kept end]} { incr after }
    }
    # The edge that an input crossing triggers comes less than one input cycle
    # later, so up to modulus crossings may lie outside the counted periods.
    incr wrong [expr {max(0, $before - 1) / $modulus + max(0, $after - 1) / $modulus}]
    if {[llength $counts] < $periods_min && $wrong == 0} {
        error "divider_post: $path holds [llength $counts] periods, fewer than $periods_min"
    }
    return [dict create periods [llength $counts] wrong $wrong counts $counts]
}

# ---- every trace in a folder ---------------------------------------------------

proc divider_post::modulus_of {path} {
    if {![regexp {_by([23])\.txt$} [file tail $path] -> modulus]} {
        error "divider_post: no modulus 2 or 3 in the name $path"
    }
    return $modulus
}

proc divider_post::figures {folder {expected ""}} {
    variable traces
    set paths [lsort [glob -nocomplain -directory $folder $traces]]
    if {[llength $paths] == 0} {
        error "divider_post: no trace $traces in $folder"
    }
    if {$expected ne "" && [llength $paths] != $expected} {
        error "divider_post: $folder holds [llength $paths] traces, not $expected"
    }
    set wrong 0
    set periods 0
    set worst ""
    foreach path $paths {
        set result [check_trace $path [modulus_of $path]]
        incr wrong [dict get $result wrong]
        incr periods [dict get $result periods]
        if {[dict get $result wrong] > 0 && $worst eq ""} {
            set worst [file rootname [file tail $path]]
        }
    }
    return [dict create wrong_divisions $wrong periods_counted $periods traces [llength $paths] \
                first_failing $worst]
}

# ---- main --------------------------------------------------------------------

proc divider_post::main {argv} {
    set expected ""
    if {[lindex $argv 0] eq "-traces"} {
        set expected [lindex $argv 1]
        if {![string is integer -strict $expected] || $expected < 1} {
            error "divider_post: -traces takes a count, not '$expected'"
        }
        set argv [lrange $argv 2 end]
    }
    set folder [lindex $argv 0]
    if {$folder eq ""} {
        set folder [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : [pwd]}]
    }
    set result [figures $folder $expected]
    foreach name {wrong_divisions periods_counted traces} {
        puts [format "%-15s = %d" $name [dict get $result $name]]
    }
    if {[dict get $result first_failing] ne ""} {
        puts stderr "divider_post: first trace with a wrong division: [dict get $result first_failing]"
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {divider_post::main $::argv} message]} {
        puts stderr $message
        exit 1
    }
}
