#!/usr/bin/env tclsh
# ============================================================================
# ref_loss.tcl            lost-reference deck with ctrl in d_cosim
# ============================================================================
#
# Usage: tclsh scripts/ref_loss.tcl
# Run by signoff as a command bench, with SIGNOFF_HEADER, SIGNOFF_NETLIST and
# SIGNOFF_DIR set.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts spice.tcl]

namespace eval ref_loss {
    variable figure_names {vctrl_ref_stop_v ref_loss_droop_mv hold_delay_ns
                           ref_loss_droop_held_mv held_from_vmid_mv}
    variable sources {sync2.sv reset_sync.sv sequencer.sv band_search.sv lms.sv
                      lock_detect.sv accumulator.sv generated/regs_netlist.v
                      ctrl.sv ctrl_cosim.sv ref_loss_cosim.sv}
}

# ---- figures from the log ----------------------------------------------------
# Every figure must be printed exactly once as a number, and hold must come
# after the first missing edge. A failed meas is rejected even when its name
# still prints, because ngspice keeps the old value.
proc ref_loss::figures {text} {
    variable figure_names
    if {[regexp -line {^\s*(meas.*failed!)\s*$} $text -> line]} {
        error "a measure failed: $line"
    }
    set result [dict create]
    foreach name $figure_names {
        set lines [regexp -all -inline -line "^\\s*$name\\s*=.*\$" $text]
        if {[llength $lines] != 1} {
            error "the log prints $name [llength $lines] times"
        }
        if {![regexp "^\\s*$name\\s*=\\s*(\\S+)\\s*\$" [lindex $lines 0] -> value]
                || ![string is double -strict $value]} {
            error "unreadable line '[string trim [lindex $lines 0]]'"
        }
        dict set result $name $value
    }
    if {[dict get $result hold_delay_ns] <= 0} {
        error "hold_delay_ns is [dict get $result hold_delay_ns]: hold was not found after the missing edge"
    }
    return $result
}

# ---- run folder --------------------------------------------------------------
proc ref_loss::compile {root work} {
    variable sources
    set files [lmap name $sources {file join $root rtl $name}]
    exec iverilog -g2012 -s ref_loss_cosim -P ref_loss_cosim.LOCKED=1 \
        -o [file join $work ref_loss_cosim.vvp] {*}$files
}

proc ref_loss::write_deck {root work header netlist} {
    set fh [open [file join $root benches ref_loss.sp]]
    set lines [split [read $fh] \n]
    close $fh
    set out [open [file join $work ref_loss.sp] w]
    puts $out [lindex $lines 0]
    puts $out ".include $header"
    puts $out ".include $netlist"
    puts $out ".include [file join $work kit_cells.spice]"
    puts $out [join [lrange $lines 1 end] \n]
    close $out
}

proc ref_loss::main {root} {
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "$name is not set (run through signoff, or set it by hand)"
        }
    }
    set header  $::env(SIGNOFF_HEADER)
    set netlist $::env(SIGNOFF_NETLIST)
    set work    $::env(SIGNOFF_DIR)
    foreach path [list $header $netlist] {
        if {![file readable $path]} { error "missing file $path" }
    }

    compile $root $work
    set fh [open $netlist]
    set cell_text [read $fh]
    close $fh
    spice::kit_cells_missing $cell_text [file join $work kit_cells.spice]
    write_deck $root $work $header $netlist
    spice::write_spiceinit $work

    set started [clock milliseconds]
    set failed [spice::run $work ref_loss.sp ref_loss.log]
    set fh [open [file join $work ref_loss.log]]
    set text [read $fh]
    close $fh
    if {$failed} { error "ngspice failed; see [file join $work ref_loss.log]" }
    set result [figures $text]

    puts "# ref_loss took [format %.1f [expr {([clock milliseconds] - $started) / 1000.0}]] s"
    dict for {name value} $result {
        puts "$name = $value"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {ref_loss::main $root} message]} {
        puts stderr "ref_loss: $message"
        puts "ref_loss: $message"
        exit 1
    }
}
