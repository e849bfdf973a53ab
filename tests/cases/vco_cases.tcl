#!/usr/bin/env tclsh
# ============================================================================
# vco_cases.tcl           writes the oscillator post-processing test tables
# ============================================================================

set here [file dirname [file normalize [info script]]]
set pi [expr {acos(-1.0)}]
set step 5e-12

# ---- curves --------------------------------------------------------------------
# Every band is a quadratic in vctrl, so the local quadratic fit is exact:
# f = base + 150 MHz/V x - 100 MHz/V^2 x^2 with x = vctrl - 0.575 V. The gain
# is 205 MHz/V at 0.30 V and 95 MHz/V at 0.85 V, and the span 82.5 MHz.
proc curve {base vctrl} {
    set x [expr {$vctrl - 0.575}]
    return [expr {$base + 150e6 * $x - 100e6 * $x * $x}]
}

# Band base at 0.575 V: 20 MHz a code, with one 35 MHz step into band 13.
# Falling tables run the same bases from band 31 down.
proc base {band direction} {
    set code [expr {$direction eq "rising" ? $band : 31 - $band}]
    set jump [expr {$code >= 13 ? 15e6 : 0.0}]
    return [expr {4.2e9 + 20e6 * $code + $jump}]
}

# Two crossings whose period maps back to frequency through the trapezoidal
# correction that the post applies.
proc crossings {frequency start} {
    global pi step
    set f_num [expr {atan($pi * $frequency * $step) / ($pi * $step)}]
    return [list $start [expr {$start + 1.0 / $f_num}]]
}

# One ramp: 19 periods from 0.26 V to 0.89 V, each 35 mV apart at the
# varactor. The gate rises by 50 mV per volt of ramp from the first period on,
# and the printed vctrl rises with it, so the post must take the rise off.
proc ramp {run base {from 0.26}} {
    set rows {}
    for {set i 0} {$i < 19} {incr i} {
        set bias [expr {0.26 + 0.035 * $i}]
        if {$bias < $from} { continue }
        set lift [expr {0.05 * ($bias - $from)}]
        lassign [crossings [curve $base $bias] [expr {1e-9 + 0.25e-9 * $i}]] t_first t_second
        lappend rows [format "period %d %.9e %.9e %.5f %.5f" $run $t_first $t_second \
            [expr {$bias + $lift}] [expr {0.9 + $lift}]]
    }
    return $rows
}

# ---- tables --------------------------------------------------------------------

proc table {direction args} {
    set skip_band   [expr {"skip_band" in $args}]
    set one_push    [expr {"one_push" in $args}]
    set short_ramp  [expr {"short_ramp" in $args}]
    set rows [list "step 5e-12"]
    for {set band 0} {$band < 32} {incr band} {
        if {$skip_band && $band == 17} { continue }
        set from [expr {$short_ramp && $band == 9 ? 0.45 : 0.26}]
        lappend rows {*}[ramp $band [base $band $direction] $from]
        set stress [expr {$band == 9 ? 1.52 : 1.2}]
        set amplitude [expr {$band == 31 ? 1.25 : 1.1}]
        lappend rows "run $band band $band 1.2 $stress $amplitude"
    }

    # pushing: 3 MHz up at 1.17 V and 3 MHz down at 1.23 V, so -100 MHz/V
    set push [base 16 $direction]
    lappend rows {*}[ramp 32 [expr {$push + 3e6}]]
    lappend rows "run 32 push 16 1.17 1.2 1.1"
    if {!$one_push} {
        lappend rows {*}[ramp 33 [expr {$push - 3e6}]]
        lappend rows "run 33 push 16 1.23 1.2 1.1"
    }
    return $rows
}

proc write {name rows} {
    global here
    set fh [open [file join $here $name] w]
    puts $fh [join $rows \n]
    close $fh
}

write vco_rising.txt       [table rising]
write vco_falling.txt      [lreverse [table falling]]
write vco_missing_band.txt [table rising skip_band]
write vco_one_push.txt     [table rising one_push]
write vco_short_ramp.txt   [table rising short_ramp]

set rows [table rising]
lset rows 41 [string map {e-09 e-09x} [lindex $rows 41]]
write vco_garbled.txt $rows

# ---- temperature tables --------------------------------------------------------
# The passing block keeps band 14 (4.48, 4.50, 4.52 GHz at the target) and
# tunes on f = 4.47 GHz + 120 MHz/V (vctrl - 0.3 V), which reaches the channel
# edges 4.49 and 4.51 GHz at 0.4667 and 0.6333 V (margin 166.7 mV). The
# failing block keeps band 20 (4.47, 4.49, 4.53 GHz) and tunes on 4.40 GHz +
# 150 MHz/V (vctrl - 0.3 V), reaching 4.48 and 4.51 GHz at 0.8333 and
# 1.0333 V (margin -183.3 mV). Cut at 1.0 V, its ramp ends below 4.51 GHz.
proc temperature_ramp {direction offset slope {top 1.15}} {
    set rows {}
    for {set i 0} {$i < 19} {incr i} {
        set vctrl [expr {0.05 + 0.0611 * $i}]
        if {$vctrl > $top} { continue }
        set frequency [expr {$offset + $slope * ($vctrl - 0.3)}]
        set lift [expr {0.05 * ($vctrl - 0.05)}]
        lassign [crossings $frequency [expr {1e-9 + 0.2e-9 * $i}]] t_first t_second
        lappend rows [format "period %d %.9e %.9e %.5f %.5f" $direction $t_first $t_second \
            [expr {$vctrl + $lift}] [expr {0.9 + $lift}]]
    }
    return $rows
}

# A "pass" block keeps band 14, a "fail" block band 20, under either label.
proc temperature_direction {direction kind args} {
    set top [expr {"short" in $args ? 1.0 : 1.15}]
    set other [expr {1 - $direction}]
    if {$direction == 0} {
        set rows [list "condition 0 -40 1.26 125 1.14"]
    } else {
        set rows [list "condition 1 125 1.14 -40 1.26"]
    }
    if {$kind eq "pass"} {
        foreach {band frequency} {16 4.56e9 8 4.35e9 12 4.46e9 14 4.50e9 15 4.52e9 13 4.48e9} {
            lappend rows "search $direction $band $frequency"
        }
        lappend rows "chosen $direction 14"
        lappend rows {*}[temperature_ramp $direction 4.47e9 120e6 $top]
    } else {
        set searched {16 4.40e9 24 4.60e9 20 4.49e9 21 4.53e9 19 4.47e9}
        if {"no_neighbour" in $args} { set searched [lrange $searched 0 end-2] }
        foreach {band frequency} $searched {
            lappend rows "search $direction $band $frequency"
        }
        lappend rows "chosen $direction 20"
        if {"no_ramp" ni $args} {
            lappend rows {*}[temperature_ramp $direction 4.40e9 150e6 $top]
        }
    }
    return $rows
}

set head [list "step 5e-12" "target 0.575 4.5e9"]
write vco_temperature_hot_fails.txt \
    [concat $head [temperature_direction 0 pass] [temperature_direction 1 fail]]
write vco_temperature_cold_fails.txt \
    [concat $head [temperature_direction 1 pass] [temperature_direction 0 fail]]
write vco_temperature_short.txt \
    [concat $head [temperature_direction 0 pass] [temperature_direction 1 fail short]]
write vco_temperature_no_neighbour.txt \
    [concat $head [temperature_direction 0 pass] [temperature_direction 1 fail no_neighbour]]
write vco_temperature_no_ramp.txt \
    [concat $head [temperature_direction 0 pass] [temperature_direction 1 fail no_ramp]]
set rows [concat $head [temperature_direction 0 pass] [temperature_direction 1 fail]]
lset rows 5 "search 0 12 4.46e9 extra"
write vco_temperature_garbled.txt $rows
