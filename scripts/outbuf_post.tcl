#!/usr/bin/env tclsh
# ============================================================================
# outbuf_post.tcl         output buffer duty cycle and power
# ============================================================================
#
# Usage: tclsh scripts/outbuf_post.tcl [FILE]
# FILE defaults to outbuf_46.txt in $SIGNOFF_DIR, else in the current folder.

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval outbuf_post {
    # figures start here, once the coupling capacitors have settled
    variable start  4e-9
    variable cycles 10
}

# ---- one output ------------------------------------------------------------------

# High time over whole cycles of a signal centred on zero, in percent, with
# the period from the same rising edges. Fails where fewer than cycles + 1
# rising edges follow start.
proc outbuf_post::duty {times values} {
    variable start
    variable cycles
    set rises {}
    foreach edge [measure::crossings $times $values 0.0 rise] {
        if {$edge > $start} { lappend rises $edge }
    }
    if {[llength $rises] < $cycles + 1} {
        error "outbuf_post: [llength $rises] rising output edges after [expr {$start * 1e9}] ns, fewer than [expr {$cycles + 1}]"
    }
    set rises [lrange $rises 0 $cycles]
    set falls [measure::crossings $times $values 0.0 fall]
    set high 0.0
    foreach rise [lrange $rises 0 end-1] next [lrange $rises 1 end] {
        set fall ""
        foreach edge $falls {
            if {$edge > $rise} { set fall $edge; break }
        }
        if {$fall eq "" || $fall >= $next} {
            error "outbuf_post: no falling edge between the rises at $rise and $next s"
        }
        set high [expr {$high + $fall - $rise}]
    }
    set span [expr {[lindex $rises end] - [lindex $rises 0]}]
    return [list [expr {100.0 * $high / $span}] [expr {$span / $cycles}] \
                 [lindex $rises 0] [lindex $rises end]]
}

# ---- figures -----------------------------------------------------------------

# Table columns: time, outp_mid and outn_mid (outputs less half the supply),
# vin (tank difference) and power (W) drawn from the supply.
proc outbuf_post::figures {path} {
    set table [measure::read_table $path]
    set times [measure::column $table time]
    lassign [duty $times [measure::column $table outp_mid]] duty_p period_p t0 t1
    lassign [duty $times [measure::column $table outn_mid]] duty_n period_n

    # Both outputs must run at the tank frequency, or one has skipped a cycle.
    set inputs {}
    foreach edge [measure::crossings $times [measure::column $table vin] 0.0 rise] {
        if {$edge > $t0 && $edge <= $t1} { lappend inputs $edge }
    }
    set missed [expr {abs([llength $inputs] - round(($t1 - $t0) / $period_p))}]
    if {abs($period_p - $period_n) > 0.01 * $period_p} {
        incr missed
    }

    set worst [expr {abs($duty_p - 50) >= abs($duty_n - 50) ? $duty_p : $duty_n}]
    set power [measure::window_mean $times [measure::column $table power] $t0 $t1]
    return [dict create \
        duty_worst_46_pct $worst \
        duty_p_46_pct     $duty_p \
        duty_n_46_pct     $duty_n \
        freq_46_ghz       [expr {1e-9 / $period_p}] \
        missed_46         $missed \
        power_46_mw       [expr {$power * 1e3}]]
}

# ---- main --------------------------------------------------------------------

proc outbuf_post::main {argv} {
    set path [lindex $argv 0]
    if {$path eq ""} {
        set folder [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : [pwd]}]
        set path [file join $folder outbuf_46.txt]
    }
    dict for {name value} [figures $path] {
        puts [format "%-17s = %.6g" $name $value]
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {outbuf_post::main $::argv} message]} {
        puts stderr $message
        exit 1
    }
}
