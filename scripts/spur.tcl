#!/usr/bin/env tclsh
# ============================================================================
# spur.tcl                reference spur from vctrl ripple and Kvco
# ============================================================================
#
# Usage: tclsh scripts/spur.tcl
# Run by signoff as a command bench, with SIGNOFF_HEADER, SIGNOFF_NETLIST and
# SIGNOFF_DIR set. It runs benches/spur_vco.sp and benches/spur.sp there.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts pump_post.tcl]

namespace eval spur {
    variable fref   150e6
    variable before 1.5e-9
    variable cycles 1

    # net charge a cycle above which the lock run is not locked
    variable lock_limit 0.5e-15
}

# ---- ripple and spur -----------------------------------------------------------

# Amplitude of the component at frequency f of values over (t0, t1), after
# the line through the two end values is taken off. The window must hold a
# whole number of periods.
proc spur::fundamental {times values f t0 t1} {
    if {$t0 < [lindex $times 0] || $t1 > [lindex $times end] || $t1 <= $t0} {
        error "spur: window [format %.3f [expr {$t0 * 1e9}]] to [format %.3f [expr {$t1 * 1e9}]] ns lies outside the run"
    }
    set periods [expr {($t1 - $t0) * $f}]
    if {abs($periods - round($periods)) > 1e-3} {
        error "spur: the window holds [format %.4f $periods] periods, not a whole number"
    }
    set v0 [value_at $times $values $t0]
    set v1 [value_at $times $values $t1]
    set w [expr {2 * acos(-1.0) * $f}]
    set grid [list $t0]
    foreach t $times {
        if {$t > $t0 && $t < $t1} { lappend grid $t }
    }
    lappend grid $t1
    set a 0.0
    set b 0.0
    set previous {}
    foreach t $grid {
        set v [expr {[value_at $times $values $t] - $v0 - ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
        set c [expr {$v * cos($w * $t)}]
        set s [expr {$v * sin($w * $t)}]
        if {$previous ne ""} {
            lassign $previous tp cp sp
            set a [expr {$a + 0.5 * ($c + $cp) * ($t - $tp)}]
            set b [expr {$b + 0.5 * ($s + $sp) * ($t - $tp)}]
        }
        set previous [list $t $c $s]
    }
    set scale [expr {2.0 / ($t1 - $t0)}]
    return [expr {hypot($a * $scale, $b * $scale)}]
}

proc spur::value_at {times values t} {
    set previous_t [lindex $times 0]
    set previous_v [lindex $values 0]
    foreach time $times value $values {
        if {$time >= $t} {
            if {$time == $previous_t} { return $value }
            return [expr {$previous_v + ($value - $previous_v) * ($t - $previous_t) / ($time - $previous_t)}]
        }
        set previous_t $time
        set previous_v $value
    }
    error "spur: no sample at [format %.4f [expr {$t * 1e9}]] ns"
}

# First-harmonic sideband of narrowband FM: the peak frequency deviation is
# kvco times the ripple, and each sideband carries half the modulation index.
proc spur::spur_dbc {kvco ripple fref} {
    if {$kvco <= 0} { error "spur: Kvco [format %.4g $kvco] Hz/V is not positive" }
    if {$ripple <= 0} { error "spur: ripple [format %.4g $ripple] V is not positive" }
    return [expr {20.0 * log10($kvco * $ripple / (2.0 * $fref))}]
}

# ---- run logs ------------------------------------------------------------------

# The one value of a "name = number" line in a log.
proc spur::logged {path name} {
    if {![file readable $path]} { error "spur: no log at $path" }
    set fh [open $path]
    set text [read $fh]
    close $fh
    if {[regexp -line {^\s*(meas.*failed!)\s*$} $text -> line]} {
        error "spur: a measure failed in [file tail $path]: $line"
    }
    set lines [regexp -all -inline -line "^\\s*$name\\s*=.*\$" $text]
    if {[llength $lines] != 1} { error "spur: [file tail $path] prints $name [llength $lines] times" }
    if {![regexp "^\\s*$name\\s*=\\s*(\\S+)\\s*\$" [lindex $lines 0] -> value]
            || ![string is double -strict $value]} {
        error "spur: unreadable line '[string trim [lindex $lines 0]]'"
    }
    return $value
}

# Ripple amplitude and net charge a cycle, over the judged cycles from 1.5 ns
# ahead of the second reference edge of the lock run.
proc spur::ripple {table} {
    variable fref
    variable before
    variable cycles
    set t [measure::column $table time]
    set ref_wave [measure::column $table v(ref)]
    set level [expr {0.5 * [tcl::mathfunc::max {*}$ref_wave]}]
    set ref [measure::crossings $t $ref_wave $level rise]
    if {[llength $ref] < 2} { error "spur: [llength $ref] reference edges in the lock run" }
    set t0 [expr {[lindex $ref 1] - $before}]
    set t1 [expr {$t0 + $cycles / $fref}]
    set amplitude [fundamental $t [measure::column $table v(vctrl)] $fref $t0 $t1]
    set charge [pump_post::integral $t [measure::column $table current] $t0 $t1]
    return [list $amplitude [expr {$charge / $cycles}]]
}

proc spur::main {root} {
    variable fref
    set work [pump_post::simulate $root spur_vco.sp]
    set kvco [logged [file join $work spur_vco.log] kvco_hz_per_v]
    pump_post::simulate $root spur.sp
    set lock [logged [file join $work spur.log] lock_offset_ps]
    set slope [logged [file join $work spur.log] lock_slope_ua]
    if {$slope <= 0} { error "spur: the pump's charge falls as the feedback edge lags (slope $slope uA), so there is no lock point" }
    lassign [ripple [measure::read_table [file join $work spur_vctrl.txt]]] amplitude charge
    variable lock_limit
    if {abs($charge) > $lock_limit} {
        error "spur: [format %.3f [expr {$charge * 1e15}]] fC a cycle at the lock point, so the run is not locked"
    }
    puts [format "kvco_mhz_per_v = %.6g" [expr {$kvco / 1e6}]]
    puts [format "lock_offset_ps = %.6g" $lock]
    puts [format "lock_charge_fc = %.6g" [expr {$charge * 1e15}]]
    puts [format "ripple_uv = %.6g" [expr {$amplitude * 1e6}]]
    puts [format "ref_spur_dbc = %.6g" [spur_dbc $kvco $amplitude $fref]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {spur::main $root} message]} {
        puts stderr $message
        puts $message
        exit 1
    }
}
