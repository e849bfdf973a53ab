#!/usr/bin/env tclsh
# ============================================================================
# vco_bench.tcl           vco deck split into groups run side by side
# ============================================================================
#
# Usage: tclsh scripts/vco_bench.tcl
# Run by signoff as a command bench, with SIGNOFF_HEADER, SIGNOFF_NETLIST and
# SIGNOFF_DIR set. Prints the figures of scripts/vco_post.tcl.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts spice.tcl]
source [file join $root scripts vco_post.tcl]

namespace eval vco_bench {
    # ngspice runs at once
    variable lanes 2
}

# ---- deck --------------------------------------------------------------------

# Runs listed by the deck's one "set runs = ( ... )" line.
proc vco_bench::deck_runs {text} {
    set found [regexp -all -inline -line {^\s*set runs = \(([0-9 ]+)\)\s*$} $text]
    if {[llength $found] != 2} {
        error "vco_bench: the deck needs exactly one \"set runs = ( ... )\" line, has [expr {[llength $found] / 2}]"
    }
    set runs [lrange [lindex $found 1] 0 end]
    if {![llength $runs] || [llength [lsort -unique -integer $runs]] != [llength $runs]} {
        error "vco_bench: the deck's runs '$runs' are empty or repeated"
    }
    return $runs
}

# Runs dealt out in turn to count groups, so that each group gets bands from
# the whole bank and one of the short pushing runs.
proc vco_bench::groups {runs count} {
    if {$count < 1} { error "vco_bench: $count groups" }
    set out [lrepeat [expr {min($count, [llength $runs])}] {}]
    set index 0
    foreach run $runs {
        lset out [expr {$index % [llength $out]}] [concat [lindex $out [expr {$index % [llength $out]}]] $run]
        incr index
    }
    return $out
}

# The deck for one group: its own title, the corner's header and cells, and
# the body with the group's runs.
proc vco_bench::group_deck {text runs includes} {
    global root
    set lines [split $text \n]
    set body [string map [list {$ROOT} $root] [join [lrange $lines 1 end] \n]]
    regsub -line {^\s*set runs = \([0-9 ]+\)\s*$} $body "set runs = ( $runs )" body
    set head [list [lindex $lines 0]]
    foreach path $includes {
        lappend head ".include $path"
    }
    return [join [concat $head [list $body]] \n]
}

# ---- band files ----------------------------------------------------------------

# One band file from those of the groups. Each must open with the same step
# line, and the rest is kept in group order.
proc vco_bench::merge {paths target} {
    set step ""
    set rows {}
    foreach path $paths {
        if {![file readable $path]} { error "vco_bench: missing band file $path" }
        set fh [open $path]
        set lines [split [string trimright [read $fh] \n] \n]
        close $fh
        set first [lindex $lines 0]
        if {![regexp {^step \S+$} $first]} {
            error "vco_bench: $path does not open with a step line: '$first'"
        }
        if {$step eq ""} {
            set step $first
        } elseif {$first ne $step} {
            error "vco_bench: $path has '$first' against '$step'"
        }
        if {[llength $lines] < 2} { error "vco_bench: $path holds no rows" }
        lappend rows {*}[lrange $lines 1 end]
    }
    if {$step eq ""} { error "vco_bench: no band files" }
    set fh [open $target w]
    puts $fh [join [concat [list $step] $rows] \n]
    close $fh
    return $target
}

# ---- main ----------------------------------------------------------------------

proc vco_bench::main {} {
    global root
    variable lanes
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "vco_bench: $name is not set (run through signoff, or set it by hand)"
        }
    }
    set work $::env(SIGNOFF_DIR)
    set netlist $::env(SIGNOFF_NETLIST)
    foreach path [list $::env(SIGNOFF_HEADER) $netlist] {
        if {![file readable $path]} { error "vco_bench: missing file $path" }
    }
    set fh [open $netlist]
    set cell_text [read $fh]
    close $fh
    set kit [spice::kit_cells_missing $cell_text [file join $work kit_cells.spice]]

    set fh [open [file join $root benches vco.sp]]
    set text [read $fh]
    close $fh
    set includes [list $::env(SIGNOFF_HEADER) $netlist $kit]

    # decks
    set runs {}
    set index 0
    foreach group [groups [deck_runs $text] $lanes] {
        set folder [file join $work group$index]
        file mkdir $folder
        file delete [file join $folder vco_bands.txt]
        spice::write_spiceinit $folder
        set fh [open [file join $folder vco.sp] w]
        puts $fh [group_deck $text $group $includes]
        close $fh
        lappend runs [spice::start $folder vco.sp vco.log]
        incr index
    }

    # results
    set failed {}
    set paths {}
    foreach run $runs {
        set log [file join [dict get $run dir] [dict get $run log]]
        if {[spice::finish $run]} { lappend failed $log }
        if {[file exists $log]} {
            puts [format "# %s took %d s" [file tail [dict get $run dir]] \
                [expr {[file mtime $log] - [dict get $run started] / 1000}]]
        }
        lappend paths [file join [dict get $run dir] vco_bands.txt]
    }
    if {[llength $failed]} { error "vco_bench: ngspice failed; see [join $failed {, }]" }
    vco_post::main [list [merge $paths [file join $work vco_bands.txt]] [file join $work vco_curves.txt]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {vco_bench::main} message]} {
        puts stderr $message
        puts "vco_bench: $message"
        exit 1
    }
}
