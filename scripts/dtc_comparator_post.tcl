#!/usr/bin/env tclsh
# ============================================================================
# dtc_comparator_post.tcl DTC comparator crossing leads and hysteresis
# ============================================================================

source [file join [file dirname [file normalize [info script]]] textfile.tcl]

namespace eval dtc_comparator {
    # edge and code of every decision the deck must report
    variable expected {5 0 6 511}
}

# ---- crossing file ---------------------------------------------------------------

# Returns a dict of edge to {code set_lead reset_lead}. Fails on a missing
# file, a garbled line, a crossing the deck did not find, or a missing edge.
proc dtc_comparator::read_leads {path} {
    variable expected
    set text [textfile::contents $path dtc_comparator "crossing file"]

    set leads [dict create]
    foreach record [textfile::records $text] {
        lassign $record row line fields
        lassign $fields edge code set_lead reset_lead
        if {[llength $fields] != 4
                || ![string is integer -strict $edge]
                || ![string is integer -strict $code]
                || ![string is double -strict $set_lead]
                || ![string is double -strict $reset_lead]} {
            error "dtc_comparator: $path line $row is garbled: '$line'"
        }
        if {[dict exists $leads $edge]} {
            error "dtc_comparator: $path line $row: edge $edge is given twice"
        }
        dict set leads $edge [list $code $set_lead $reset_lead]
    }
    foreach {edge code} $expected {
        if {![dict exists $leads $edge]} {
            error "dtc_comparator: $path lacks edge $edge (code $code)"
        }
        if {[lindex [dict get $leads $edge] 0] != $code} {
            error "dtc_comparator: $path edge $edge carries code [lindex [dict get $leads $edge] 0], not $code"
        }
    }
    return $leads
}

# ---- figures -----------------------------------------------------------------------

# The smallest lead of each kind over every edge. A negative lead means that
# the device switching on crossed first.
proc dtc_comparator::figures {leads} {
    set set_lead {}
    set reset_lead {}
    dict for {edge row} $leads {
        lassign $row code on off
        lappend set_lead $on
        lappend reset_lead $off
    }
    dict create \
        set_lead_ps   [tcl::mathfunc::min {*}$set_lead] \
        reset_lead_ps [tcl::mathfunc::min {*}$reset_lead]
}

# ---- hysteresis file ----------------------------------------------------------------

# Returns a dict of sweep (up, down) to {first second}, the differential input
# in mV at the first and the second gate crossing of that sweep. Fails on a
# missing file, a garbled line, a crossing the deck did not find, or a
# missing sweep.
proc dtc_comparator::read_thresholds {path} {
    set text [textfile::contents $path dtc_comparator "hysteresis file"]

    set thresholds [dict create]
    foreach record [textfile::records $text] {
        lassign $record row line fields
        lassign $fields sweep first second
        if {[llength $fields] != 3
                || $sweep ni {up down}
                || ![string is double -strict $first]
                || ![string is double -strict $second]} {
            error "dtc_comparator: $path line $row is garbled: '$line'"
        }
        if {[dict exists $thresholds $sweep]} {
            error "dtc_comparator: $path line $row: sweep $sweep is given twice"
        }
        dict set thresholds $sweep [list $first $second]
    }
    foreach sweep {up down} {
        if {![dict exists $thresholds $sweep]} {
            error "dtc_comparator: $path lacks the $sweep sweep"
        }
    }
    return $thresholds
}

# The output rises at the second crossing of the upward sweep (output PMOS
# on) and falls at the second crossing of the downward sweep (output NMOS
# on). The sweep leads are positive when the conducting device switches off
# first.
proc dtc_comparator::hysteresis {thresholds} {
    lassign [dict get $thresholds up] nmos_off pmos_on
    lassign [dict get $thresholds down] pmos_off nmos_on
    dict create \
        set_threshold_mv     $pmos_on \
        release_threshold_mv $nmos_on \
        hysteresis_mv        [expr {$pmos_on - $nmos_on}] \
        set_sweep_lead_mv    [expr {$pmos_on - $nmos_off}] \
        reset_sweep_lead_mv  [expr {$pmos_off - $nmos_on}]
}

# ---- main --------------------------------------------------------------------------

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    lassign $argv path sweep_path
    set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
    if {$path eq ""} {
        set path [file join $folder dtc_comparator.txt]
    }
    if {$sweep_path eq ""} {
        set sweep_path [file join [file dirname $path] dtc_comparator_hysteresis.txt]
    }
    if {[catch {
        set result [dtc_comparator::figures [dtc_comparator::read_leads $path]]
        set result [dict merge $result \
            [dtc_comparator::hysteresis [dtc_comparator::read_thresholds $sweep_path]]]
    } message]} {
        puts stderr $message
        exit 1
    }
    dict for {name value} $result {
        puts [format "%-20s = %.2f" $name $value]
    }
}
