#!/usr/bin/env tclsh
# ============================================================================
# pump_post.tcl           charge gain and offset of detector and pump
# ============================================================================
#
# Usage: tclsh scripts/pump_post.tcl [FOLDER]
# FOLDER holds pump_cycles.txt and pump_dc.txt; it defaults to $SIGNOFF_DIR.
# Run by signoff as the pump bench's command, it first runs benches/pump_dc.sp
# and benches/pump.sp.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts measure.tcl]
source [file join $root scripts spice.tcl]

namespace eval pump_post {
    # cycles before the first judged one, and the charge window around each
    # reference edge
    variable warmup 1
    variable before 1.5e-9
    variable span   0.3

    # ports of the detector-and-pump wrapper, all of them nets of chargeramp_core
    variable wrapper_ports {vdd vss ref dtcout ibias_cp trim2 trim1 trim0 hold vmid vctrl}
}

# ---- the product's wiring ------------------------------------------------------

# The detector and pump instances of chargeramp_core, copied from the loop's
# netlist into a wrapper subcircuit (core_pump), so that the benches judge the
# wiring that the loop uses.
proc pump_post::wrapper {spice_text} {
    variable wrapper_ports
    set text [regsub -all {\n\+} $spice_text " "]
    set inside 0
    set seen 0
    set found [dict create]
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $fields 0]]
        if {$first eq ".subckt"} {
            set inside [expr {[string tolower [lindex $fields 1]] eq "chargeramp_core"}]
            incr seen $inside
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside || [llength $fields] < 2 || [string index $first 0] eq "*"} { continue }
        set cell [string tolower [lindex $fields end]]
        if {$cell in {pfd cp}} {
            if {[dict exists $found $cell]} { error "pump_post: chargeramp_core holds two $cell instances" }
            dict set found $cell $fields
        }
    }
    if {$seen != 1} { error "pump_post: the loop's netlist defines chargeramp_core $seen times" }
    foreach cell {pfd cp} {
        if {![dict exists $found $cell]} { error "pump_post: chargeramp_core holds no $cell instance" }
    }
    set pfd [dict get $found pfd]
    set cp [dict get $found cp]
    if {[llength $pfd] != 10 || [llength $cp] != 15} {
        error "pump_post: the pfd or cp instance of chargeramp_core has the wrong number of nets"
    }
    foreach port $wrapper_ports {
        if {$port ni [concat $pfd $cp]} { error "pump_post: chargeramp_core's detector and pump do not use $port" }
    }
    return [join [list ".subckt core_pump $wrapper_ports" [join $pfd] [join $cp] ".ends core_pump"] \n]
}

# Run folder of a bench deck: the wrapper, the kit cells that the netlist
# lacks, and the deck behind the header and netlist includes. A command bench
# gets no ROOT variable, so $ROOT in the deck is written out here.
proc pump_post::prepare {root work deck header netlist} {
    foreach path [list $header $netlist [file join $root cells chargeramp.spice]] {
        if {![file readable $path]} { error "pump_post: missing file $path" }
    }
    set fh [open [file join $root cells chargeramp.spice]]
    set loop_text [read $fh]
    close $fh
    set fh [open [file join $work core_pump.spice] w]
    puts $fh [wrapper $loop_text]
    close $fh

    set fh [open $netlist]
    set cell_text [read $fh]
    close $fh
    spice::kit_cells_missing $cell_text [file join $work kit_cells.spice]

    set fh [open [file join $root benches $deck]]
    set lines [split [read $fh] \n]
    close $fh
    set out [open [file join $work $deck] w]
    puts $out [lindex $lines 0]
    foreach path [list $header $netlist [file join $work kit_cells.spice] [file join $work core_pump.spice]] {
        puts $out ".include $path"
    }
    puts $out [string map [list {$ROOT} $root] [join [lrange $lines 1 end] \n]]
    close $out
    spice::write_spiceinit $work
}

proc pump_post::simulate {root deck} {
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "$name is not set (run through signoff, or set it by hand)"
        }
    }
    set work $::env(SIGNOFF_DIR)
    prepare $root $work $deck $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST)
    set log [file rootname $deck].log
    set started [clock milliseconds]
    if {[spice::run $work $deck $log]} { error "ngspice failed; see [file join $work $log]" }
    puts [format "# %s took %.1f s" $deck [expr {([clock milliseconds] - $started) / 1000.0}]]
    return $work
}

# ---- input files ---------------------------------------------------------------

# DC currents of the pump's copy: {up dn}, both positive for a working pump.
proc pump_post::read_dc {path} {
    if {![file readable $path]} { error "pump_post: no DC file at $path" }
    set fh [open $path]
    set text [read $fh]
    close $fh
    set currents [dict create]
    foreach line [split [string trim $text] \n] {
        if {![regexp {^\s*(up_dc_a|dn_dc_a)\s+(\S+)\s*$} $line -> name value]
                || ![string is double -strict $value]} {
            error "pump_post: unreadable DC line '$line'"
        }
        if {[dict exists $currents $name]} { error "pump_post: $name given twice" }
        dict set currents $name $value
    }
    foreach name {up_dc_a dn_dc_a} {
        if {![dict exists $currents $name]} { error "pump_post: $path gives no $name" }
    }
    return [list [dict get $currents up_dc_a] [dict get $currents dn_dc_a]]
}

# ---- cycles --------------------------------------------------------------------

# Charge between t0 and t1 by the trapezoidal rule, with the ends interpolated.
# A repeated time point (ngspice writes one at some breakpoints) adds nothing.
proc pump_post::integral {times values t0 t1} {
    if {$t0 < [lindex $times 0] || $t1 > [lindex $times end]} {
        error "pump_post: charge window [format %.3f [expr {$t0 * 1e9}]] to\
            [format %.3f [expr {$t1 * 1e9}]] ns lies outside the run"
    }
    set sum 0.0
    set previous_t {}
    foreach t $times v $values {
        if {$previous_t ne "" && $t > $previous_t && $t > $t0 && $previous_t < $t1} {
            set a [expr {max($previous_t, $t0)}]
            set b [expr {min($t, $t1)}]
            set slope [expr {($v - $previous_v) / ($t - $previous_t)}]
            set va [expr {$previous_v + $slope * ($a - $previous_t)}]
            set vb [expr {$previous_v + $slope * ($b - $previous_t)}]
            set sum [expr {$sum + 0.5 * ($va + $vb) * ($b - $a)}]
        }
        set previous_t $t
        set previous_v $v
    }
    return $sum
}

# The one rising and one falling crossing of a pulse inside (from, to).
proc pump_post::pulse {times values level from to name} {
    set inside {}
    foreach direction {rise fall} {
        set edges [lmap t [measure::crossings $times $values $level $direction] {
            expr {$t > $from && $t < $to ? $t : [continue]}
        }]
        if {[llength $edges] != 1} {
            error "pump_post: $name has [llength $edges] ${direction}s between\
                [format %.3f [expr {$from * 1e9}]] and [format %.3f [expr {$to * 1e9}]] ns"
        }
        lappend inside [lindex $edges 0]
    }
    lassign $inside rise fall
    if {$fall <= $rise} { error "pump_post: $name falls before it rises" }
    return $inside
}

# One row per judged cycle: {width difference (up - dn), charge into the
# filter}. The charge window runs from before ahead of one reference edge
# to the same point ahead of the next.
proc pump_post::cycles {table} {
    variable warmup
    variable before
    variable span
    set t [measure::column $table time]
    set ref_wave [measure::column $table v(ref)]
    set level [expr {0.5 * [tcl::mathfunc::max {*}$ref_wave]}]
    set ref [measure::crossings $t $ref_wave $level rise]
    if {[llength $ref] < $warmup + 3} {
        error "pump_post: [llength $ref] reference edges, too few to fit a line"
    }
    set period [expr {([lindex $ref end] - [lindex $ref 0]) / ([llength $ref] - 1)}]
    set current [measure::column $table current]
    set up [measure::column $table up]
    set dn [measure::column $table dn]
    set rows {}
    for {set k $warmup} {$k < [llength $ref]} {incr k} {
        set edge [lindex $ref $k]
        set next [expr {$k + 1 < [llength $ref] ? [lindex $ref $k+1] : $edge + $period}]
        set from [expr {$edge - $span * $period}]
        set to [expr {$edge + $span * $period}]
        lassign [pulse $t $up $level $from $to "up in cycle $k"] up_rise up_fall
        lassign [pulse $t $dn $level $from $to "dn in cycle $k"] dn_rise dn_fall
        set width [expr {($up_fall - $up_rise) - ($dn_fall - $dn_rise)}]
        set charge [integral $t $current [expr {$edge - $before}] [expr {$next - $before}]]
        lappend rows [list $width $charge]
    }
    return $rows
}

# Charge gain (charge per second of width difference, signed) and the charge
# left at zero width difference, from a least-squares line through the rows.
proc pump_post::fit {rows} {
    set widths [lmap row $rows {lindex $row 0}]
    set charges [lmap row $rows {lindex $row 1}]
    lassign [measure::least_squares $widths $charges] gain offset
    set worst 0.0
    foreach x $widths y $charges {
        set worst [expr {max($worst, abs($y - $gain * $x - $offset))}]
    }
    return [list $gain $offset $worst]
}

# ---- figures -------------------------------------------------------------------

proc pump_post::figures {folder} {
    lassign [read_dc [file join $folder pump_dc.txt]] up_dc dn_dc
    if {$up_dc <= 0 || $dn_dc <= 0} {
        error "pump_post: DC currents up [format %.3g $up_dc] A and dn [format %.3g $dn_dc] A, not both positive"
    }
    set rows [cycles [measure::read_table [file join $folder pump_cycles.txt]]]
    lassign [fit $rows] gain offset worst
    set dc [expr {0.5 * ($up_dc + $dn_dc)}]
    return [list rows $rows \
        charge_gain_fc_per_ps [expr {$gain * 1e3}] \
        offset_fc             [expr {$offset * 1e15}] \
        fit_residual_fc       [expr {$worst * 1e15}] \
        dc_current_ua         [expr {$dc * 1e6}] \
        gain_to_dc            [expr {$gain / $dc}] \
        gain_error_pct        [expr {100.0 * ($gain / $dc - 1.0)}]]
}

proc pump_post::main {folder} {
    set result [figures $folder]
    foreach row [dict get $result rows] {
        lassign $row width charge
        puts [format "# width difference %+8.3f ps, charge %+9.4f fC" [expr {$width * 1e12}] [expr {$charge * 1e15}]]
    }
    foreach name {charge_gain_fc_per_ps offset_fc fit_residual_fc dc_current_ua gain_to_dc gain_error_pct} {
        puts [format "%s = %.6g" $name [dict get $result $name]]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        if {[llength $argv] > 0} {
            set folder [lindex $argv 0]
        } else {
            set folder [pump_post::simulate $root pump_dc.sp]
            pump_post::simulate $root pump.sp
        }
        pump_post::main $folder
    } message]} {
        puts stderr $message
        puts $message
        exit 1
    }
}
