#!/usr/bin/env tclsh
# ============================================================================
# dtc_comparator_post.tcl DTC comparator crossing leads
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

# ---- main --------------------------------------------------------------------------

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set path [lindex $argv 0]
    if {$path eq ""} {
        set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
        set path [file join $folder dtc_comparator.txt]
    }
    if {[catch {dtc_comparator::figures [dtc_comparator::read_leads $path]} result]} {
        puts stderr $result
        exit 1
    }
    dict for {name value} $result {
        puts [format "%-14s = %.2f" $name $value]
    }
}
