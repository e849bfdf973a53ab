#!/usr/bin/env tclsh
# ============================================================================
# pump_cases.tcl          writes the pump and spur post test tables
# ============================================================================

set here [file dirname [file normalize [info script]]]

set vdd    1.2
set period [expr {1.0 / 150e6}]
set diffs  {0 0 -20e-12 20e-12 -40e-12 40e-12}
set stop   40.6e-9
set ramp   20e-12

# ---- piecewise-linear signals ------------------------------------------------------
# A signal is a list of {time value} corners. Every edge is a ramp of 20 ps
# centred on its time, so crossings at half height and the area of a
# current pulse come out exact.

proc pulse_corners {edges low high} {
    global ramp
    set corners [list [list 0.0 $low]]
    foreach {rise fall} $edges {
        lappend corners [list [expr {$rise - $ramp / 2}] $low] [list [expr {$rise + $ramp / 2}] $high] \
            [list [expr {$fall - $ramp / 2}] $high] [list [expr {$fall + $ramp / 2}] $low]
    }
    return $corners
}

proc value_at {corners t} {
    set previous [lindex $corners 0]
    foreach corner [lrange $corners 1 end] {
        lassign $previous t0 v0
        lassign $corner t1 v1
        if {$t <= $t1} {
            if {$t <= $t0} { return $v0 }
            return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
        }
        set previous $corner
    }
    return [lindex $previous 1]
}

# ---- detector and pump cycles ------------------------------------------------------
# Up rises 100 ps after ref, dn 100 ps after fb, and both fall 300 ps after
# the later input. The current is up_current while up is high, minus
# dn_current while dn is high, plus a 100 ps pulse of offset charge 1 ns
# after each reference edge.
proc write_cycles {folder up_current dn_current offset {drop_dn -1}} {
    global vdd period diffs stop
    set ref {}
    set fb {}
    set up {}
    set dn {}
    set extra {}
    set k 0
    foreach d $diffs {
        set t [expr {2e-9 + $k * $period}]
        set f [expr {$t + $d}]
        set end [expr {max($t, $f) + 300e-12}]
        lappend ref $t [expr {$t + $period / 2}]
        lappend fb $f [expr {$f + $period / 2}]
        lappend up [expr {$t + 100e-12}] $end
        if {$k != $drop_dn} { lappend dn [expr {$f + 100e-12}] $end }
        lappend extra [expr {$t + 1e-9}] [expr {$t + 1.1e-9}]
        incr k
    }
    set signals [list [pulse_corners $ref 0 $vdd] [pulse_corners $fb 0 $vdd] \
        [pulse_corners $up 0 $vdd] [pulse_corners $dn 0 $vdd] \
        [pulse_corners $up 0 $up_current] [pulse_corners $dn 0 $dn_current] \
        [pulse_corners $extra 0 [expr {$offset / 100e-12}]]]
    set times [list $stop]
    foreach corners $signals {
        foreach corner $corners { lappend times [lindex $corner 0] }
    }
    set times [lsort -real -unique $times]

    file mkdir $folder
    set fh [open [file join $folder pump_cycles.txt] w]
    puts $fh [format "%20s %20s %20s %20s %20s %20s" time v(ref) v(fb) up dn current]
    foreach t $times {
        lassign [lmap corners $signals {value_at $corners $t}] r f u d iu id iq
        puts $fh [format "%20.12e %20.12e %20.12e %20.12e %20.12e %20.12e" $t $r $f $u $d [expr {$iu - $id + $iq}]]
    }
    close $fh
}

proc write_dc {folder up dn} {
    file mkdir $folder
    set fh [open [file join $folder pump_dc.txt] w]
    puts $fh "up_dc_a $up"
    puts $fh "dn_dc_a $dn"
    close $fh
}

# ---- pump cases --------------------------------------------------------------------

write_cycles [file join $here pump_known] 200e-6 200e-6 -1.5e-15
write_dc     [file join $here pump_known] 190e-6 210e-6

write_cycles [file join $here pump_swapped] -200e-6 -200e-6 1.5e-15
write_dc     [file join $here pump_swapped] 190e-6 210e-6

write_cycles [file join $here pump_double] 400e-6 400e-6 0.0
write_dc     [file join $here pump_double] 200e-6 200e-6

write_cycles [file join $here pump_dead] 0.0 0.0 0.0
write_dc     [file join $here pump_dead] 200e-6 200e-6

write_cycles [file join $here pump_missing_dn] 200e-6 200e-6 0.0 3
write_dc     [file join $here pump_missing_dn] 200e-6 200e-6

write_cycles [file join $here pump_reversed_dc] 200e-6 200e-6 0.0
write_dc     [file join $here pump_reversed_dc] -200e-6 -200e-6

# no DC file
write_cycles [file join $here pump_no_dc] 200e-6 200e-6 0.0

# a number cut short in the middle of the table
write_cycles [file join $here pump_garbled] 200e-6 200e-6 0.0
write_dc     [file join $here pump_garbled] 200e-6 200e-6
set path [file join $here pump_garbled pump_cycles.txt]
set fh [open $path]
set lines [split [string trim [read $fh]] \n]
close $fh
set middle [expr {[llength $lines] / 2}]
lset lines $middle [string map {e- x-} [lindex $lines $middle]]
set fh [open $path w]
puts $fh [join $lines \n]
close $fh

# a table that stops before the last charge window ends
write_cycles [file join $here pump_short] 200e-6 200e-6 0.0
write_dc     [file join $here pump_short] 200e-6 200e-6
set path [file join $here pump_short pump_cycles.txt]
set fh [open $path]
set lines [split [string trim [read $fh]] \n]
close $fh
set kept [lmap line $lines {
    set t [lindex $line 0]
    expr {[string is double -strict $t] && $t > 39e-9 ? [continue] : $line}
}]
set fh [open $path w]
puts $fh [join $kept \n]
close $fh

# ---- spur cases --------------------------------------------------------------------
# vctrl carries 20 uV at the reference frequency and 50 uV at its second
# harmonic on a 1 mV/us drift, sampled every 10 ps.
proc write_ripple {folder amplitude} {
    global vdd period
    set pi [expr {acos(-1.0)}]
    set ref [pulse_corners [list 2e-9 [expr {2e-9 + $period / 2}] [expr {2e-9 + $period}] \
        [expr {2e-9 + 1.5 * $period}] [expr {2e-9 + 2 * $period}] [expr {2e-9 + 2.5 * $period}]] 0 $vdd]
    file mkdir $folder
    set fh [open [file join $folder spur_vctrl.txt] w]
    puts $fh [format "%20s %20s %20s %20s" time v(ref) v(vctrl) current]
    for {set k 0} {$k <= 2060} {incr k} {
        set t [expr {$k * 10e-12}]
        set v [expr {0.575 + 1e3 * $t + $amplitude * sin(2 * $pi * $t / $period + 0.3)
                     + 50e-6 * sin(4 * $pi * $t / $period)}]
        puts $fh [format "%20.12e %20.12e %20.12e %20.12e" $t [value_at $ref $t] $v 0.0]
    }
    close $fh
}

write_ripple [file join $here spur_known] 20e-6
write_ripple [file join $here spur_double] 40e-6

set fh [open [file join $here spur_vco_twice.log] w]
puts $fh "vco_tune 0.525 4.5e9\nkvco_hz_per_v = 1.5e8\nkvco_hz_per_v = 1.6e8"
close $fh
set fh [open [file join $here spur_vco_failed.log] w]
puts $fh "meas tran t_stop when vdiff=0 rise=10 failed!\nkvco_hz_per_v = 1.5e8"
close $fh
set fh [open [file join $here spur_vco_garbled.log] w]
puts $fh "kvco_hz_per_v = 1.5e8x"
close $fh
