# ============================================================================
# blocks_rf.tcl           oscillator bands, ISF, tank noise, divider jitter
# ============================================================================

package require json::write

namespace eval blocks::rf {
    variable pi               3.14159265358979
    variable boltzmann        1.380649e-23

    # channels and control window
    variable channels         {4.4e9 4.6e9}
    variable window           {0.30 0.85}
    variable vmid             0.575

    # probe and band table
    variable probe_bands      {0 16 31}
    variable table_points     5
    variable band_stride      5
    variable band_margin      1
    variable plateau          1.6e-9
    variable band_settle      2.0e-9
    variable start_time       2.5e-9
    variable read_from        0.8e-9

    # kick run
    variable kicks            20
    variable kick_cycles      4
    variable kick_settle      2
    variable kick_charge      18e-15
    variable kick_ramp        2
    # The tank period still lengthens by about 0.16 ps until 10 ns after the
    # start, which the fit's quadratic drift cannot follow.
    variable kick_start       10e-9
    variable kick_limit       0.05
    variable drift_periods    6
    variable drift_limit      1e-4

    # time steps a period
    variable steps_frequency  50
    variable steps_kick       100

    # noise and jitter
    variable noise_points     8
    variable flicker_low      1e3
    variable flicker_high     1e6
    variable node_capacitance 10e-15
    variable edge_stages      6
}

# ============================================================================
# analysis
# ============================================================================

# ---- frequency ---------------------------------------------------------------

# The trapezoidal rule at a fixed step h runs an LC tank slow, so the count is
# mapped back through f = tan(pi f h)/(pi h).
proc blocks::rf::trap_corrected {frequency step} {
    variable pi
    if {!($frequency > 0) || !($step > 0) || $frequency * $step >= 0.5} {
        error "blocks_rf: cannot correct $frequency Hz at a step of $step s"
    }
    return [expr {tan($pi * $frequency * $step) / ($pi * $step)}]
}

# Rising zero crossings of the differential tank voltage.
proc blocks::rf::tank_edges {table} {
    set t [measure::column $table time]
    set diff [measure::difference [measure::column $table v(tankp)] [measure::column $table v(tankn)]]
    return [measure::crossings $t $diff 0.0 rise]
}

# Mean frequency over the whole periods between t0 and t1. An even number of
# periods is used, so that the prescaler's divide-by-two kick averages out.
proc blocks::rf::window_frequency {edges t0 t1 step} {
    set inside [lmap e $edges {expr {$e >= $t0 && $e <= $t1 ? $e : [continue]}}]
    set count [expr {[llength $inside] - 1}]
    if {$count % 2} { incr count -1 }
    if {$count < 2} {
        error "blocks_rf: [llength $inside] tank edges between [format %.3f [expr {$t0 * 1e9}]] and [format %.3f [expr {$t1 * 1e9}]] ns"
    }
    set raw [expr {$count / ([lindex $inside $count] - [lindex $inside 0])}]
    return [trap_corrected $raw $step]
}

# ---- band table ---------------------------------------------------------------

# Bands to measure: from the band nearest the lowest channel at vmid to the
# one nearest the highest, widened by band_margin, evenly spaced at most
# band_stride apart with both ends. The probe gives {bands frequencies} at vmid.
proc blocks::rf::table_bands {probe} {
    variable channels
    variable band_stride
    variable band_margin
    lassign $probe bands freqs
    if {[llength $bands] != 3 || [llength $freqs] != 3} {
        error "blocks_rf: the probe needs three bands, has [llength $bands]"
    }
    set fit [measure::fit_quadratic $bands $freqs]
    lassign $fit c0 c1 c2
    set low  $c0
    set high [expr {$c0 + 31 * $c1 + 961 * $c2}]
    set ends {}
    foreach f $channels {
        if {[catch {measure::solve_fit $fit $f 0 31} found]} {
            # outside the bank: the nearer end
            set found [expr {abs($f - $low) < abs($f - $high) ? 0 : 31}]
        }
        lappend ends $found
    }
    set first [expr {max(0,  round(min([lindex $ends 0], [lindex $ends 1])) - $band_margin)}]
    set last  [expr {min(31, round(max([lindex $ends 0], [lindex $ends 1])) + $band_margin)}]
    set intervals [expr {max(1, int(ceil(($last - $first) / double($band_stride))))}]
    set picked {}
    for {set i 0} {$i <= $intervals} {incr i} {
        lappend picked [expr {$first + round(($last - $first) * $i / double($intervals))}]
    }
    return [lsort -unique -integer $picked]
}

# Plateau schedule for the given bands at the given control voltages. Each
# band sweeps them up on even positions and down on odd ones, so that no step
# is larger than one plateau. The first plateau holds the start-up, and the
# first one of every later band the settling of the bank after the switch.
# Returns a list of {band vctrl start stop}.
proc blocks::rf::schedule {bands points} {
    variable plateau
    variable start_time
    variable band_settle
    set out {}
    set t 0.0
    set index 0
    foreach band $bands {
        set sweep [expr {$index % 2 ? [lreverse $points] : $points}]
        set first 1
        foreach v $sweep {
            set hold $plateau
            if {$first} { set hold [expr {$plateau + ($index ? $band_settle : $start_time)}] }
            set stop [expr {$t + $hold}]
            lappend out [list $band $v $t $stop]
            set t $stop
            set first 0
        }
        incr index
    }
    return $out
}

# Control voltages of the table: table_points evenly over the window.
proc blocks::rf::table_voltages {} {
    variable window
    variable table_points
    lassign $window low high
    set points {}
    for {set i 0} {$i < $table_points} {incr i} {
        lappend points [expr {$low + ($high - $low) * $i / ($table_points - 1.0)}]
    }
    return $points
}

# Frequency of each plateau from the tank's edges, read over its last part.
# Returns a dict band -> {vctrl_list freq_list}, each sorted by vctrl.
proc blocks::rf::band_table {edges plan step} {
    variable plateau
    variable read_from
    set rows [dict create]
    foreach item $plan {
        lassign $item band v start stop
        set t0 [expr {$stop - ($plateau - $read_from)}]
        set f [window_frequency $edges $t0 $stop $step]
        dict lappend rows $band [list $v $f]
    }
    set table [dict create]
    dict for {band pairs} $rows {
        set pairs [lsort -real -index 0 $pairs]
        dict set table $band [list [lmap p $pairs {lindex $p 0}] [lmap p $pairs {lindex $p 1}]]
    }
    return $table
}

# ---- impulse sensitivity ------------------------------------------------------

# Kick times (the peak of each triangle) and signs. Kick k comes k/count of a
# period later in the cycle than kick k-1, so the phases cover one period,
# and the signs alternate, so that a drift of the frequency does not add to
# the mean.
proc blocks::rf::kick_plan {period} {
    variable kicks
    variable kick_cycles
    variable kick_start
    set out {}
    for {set k 0} {$k < $kicks} {incr k} {
        set t [expr {$kick_start + ($k * $kick_cycles + double($k) / $kicks) * $period}]
        lappend out [list $t [expr {$k % 2 ? -1 : 1}]]
    }
    return $out
}

# Phase steps from the tank's rising edges. The edge times are fitted by one
# least-squares model: a quadratic in the cycle count (frequency and its
# drift) plus a step after each kick. Edges within settle periods after a kick
# are left out, because the amplitude is still recovering there. Returns the
# time step of each kick (positive when the edges come later).
proc blocks::rf::kick_steps {edges kick_times settle} {
    set count [llength $kick_times]
    if {$count < 2} { error "blocks_rf: [llength $kick_times] kicks, need two or more" }
    set first [lindex $kick_times 0]
    set before [lmap e $edges {expr {$e < $first ? $e : [continue]}}]
    if {[llength $before] < 6} {
        error "blocks_rf: [llength $before] tank edges before the first kick"
    }

    # Edges are counted, not timed, into cycles. The fit starts six periods
    # ahead of the first kick, after the start-up.
    set used [lrange $edges [expr {[llength $before] - 6}] end]
    set origin [lindex $used 0]
    set period [expr {([lindex $before end] - $origin) / 5.0}]
    set rows {}
    set cycle 0
    foreach e $used {
        set taken 0
        set skip 0
        foreach t $kick_times {
            if {$e > $t} {
                incr taken
                if {$e - $t < $settle * $period} { set skip 1 }
            }
        }
        if {!$skip} {
            lappend rows [list $cycle [expr {($e - $origin) / $period - $cycle}] $taken]
        }
        incr cycle
    }
    set segments [lsort -unique -integer [lmap r $rows {lindex $r 2}]]
    if {[llength $segments] != $count + 1} {
        error "blocks_rf: tank edges found after [llength $segments] of [expr {$count + 1}] kick segments"
    }
    set cycle_last [lindex $rows end 0]
    set half [expr {max(1.0, $cycle_last / 2.0)}]

    # normal equations over {1 u u^2 step_1 .. step_count}
    set size [expr {$count + 3}]
    set matrix [lrepeat $size [lrepeat $size 0.0]]
    set vector [lrepeat $size 0.0]
    foreach r $rows {
        lassign $r cycle y taken
        set u [expr {($cycle - $half) / $half}]
        set basis [list 1.0 $u [expr {$u * $u}]]
        for {set k 1} {$k <= $count} {incr k} { lappend basis [expr {$taken >= $k ? 1.0 : 0.0}] }
        for {set i 0} {$i < $size} {incr i} {
            set bi [lindex $basis $i]
            if {$bi == 0} continue
            lset vector $i [expr {[lindex $vector $i] + $bi * $y}]
            for {set j 0} {$j < $size} {incr j} {
                lset matrix $i $j [expr {[lindex $matrix $i $j] + $bi * [lindex $basis $j]}]
            }
        }
    }
    set solution [solve $matrix $vector]
    return [lmap x [lrange $solution 3 end] {expr {$x * $period}}]
}

# Gaussian elimination with partial pivoting.
proc blocks::rf::solve {matrix vector} {
    set n [llength $vector]
    for {set i 0} {$i < $n} {incr i} { lset matrix $i [concat [lindex $matrix $i] [lindex $vector $i]] }
    for {set c 0} {$c < $n} {incr c} {
        set pivot $c
        for {set r [expr {$c + 1}]} {$r < $n} {incr r} {
            if {abs([lindex $matrix $r $c]) > abs([lindex $matrix $pivot $c])} { set pivot $r }
        }
        if {abs([lindex $matrix $pivot $c]) < 1e-12} { error "blocks_rf: singular fit (column $c)" }
        set row [lindex $matrix $pivot]
        lset matrix $pivot [lindex $matrix $c]
        lset matrix $c $row
        for {set r 0} {$r < $n} {incr r} {
            if {$r == $c} continue
            set factor [expr {[lindex $matrix $r $c] / [lindex $row $c]}]
            if {$factor == 0} continue
            set updated {}
            foreach a [lindex $matrix $r] b $row { lappend updated [expr {$a - $factor * $b}] }
            lset matrix $r $updated
        }
    }
    set out {}
    for {set i 0} {$i < $n} {incr i} { lappend out [expr {[lindex $matrix $i end] / [lindex $matrix $i $i]}] }
    return $out
}

# Mean periods of the two stretches of count periods that end at the last
# edge before t. Returns {earlier later}.
proc blocks::rf::settled_periods {edges t count} {
    set before [lmap e $edges {expr {$e < $t ? $e : [continue]}}]
    if {$count < 1 || [llength $before] < 2 * $count + 1} {
        error "blocks_rf: [llength $before] tank edges before [format %.3f [expr {$t * 1e9}]] ns, need [expr {2 * $count + 1}]"
    }
    set last [lindex $before end]
    set middle [lindex $before end-$count]
    set first [lindex $before end-[expr {2 * $count}]]
    return [list [expr {($middle - $first) / $count}] [expr {($last - $middle) / $count}]]
}

# Part of the phase steps that does not follow the kick's sign. Neighbouring
# kicks sit 1/count of a period apart with opposite signs, so the mean of each
# neighbour pair holds that part. A linear response gives none, so a value
# well above zero marks a misfit such as a drift that the fit cannot follow.
# Returns {common rms}, the rms taken over every step.
proc blocks::rf::common_step {steps} {
    set count [llength $steps]
    if {$count < 2} { error "blocks_rf: $count phase steps, need two or more" }
    foreach step $steps {
        if {![string is double -strict $step]} { error "blocks_rf: phase step '$step' is not a number" }
    }
    set sum 0.0
    set square 0.0
    foreach a [lrange $steps 0 end-1] b [lrange $steps 1 end] {
        set sum [expr {$sum + 0.5 * ($a + $b)}]
    }
    foreach step $steps { set square [expr {$square + $step * $step}] }
    return [list [expr {$sum / ($count - 1)}] [expr {sqrt($square / $count)}]]
}

# Phase of each kick in the cycle (0 to 1, from the last rising edge before it).
proc blocks::rf::kick_phases {edges kick_times} {
    set out {}
    foreach t $kick_times {
        set before [lmap e $edges {expr {$e <= $t ? $e : [continue]}}]
        set after  [lmap e $edges {expr {$e > $t ? $e : [continue]}}]
        if {[llength $before] < 2 || ![llength $after]} {
            error "blocks_rf: no tank period around the kick at [expr {$t * 1e9}] ns"
        }
        set period [expr {[lindex $before end] - [lindex $before end-1]}]
        lappend out [expr {($t - [lindex $before end]) / $period}]
    }
    return $out
}

# ISF sample of each kick: the phase advance over the kick's charge, times
# qmax. A kick that makes the edges come earlier advances the phase.
proc blocks::rf::isf_samples {steps signs period charge qmax} {
    variable pi
    if {!($charge > 0) || !($qmax > 0) || !($period > 0)} {
        error "blocks_rf: charge $charge C, qmax $qmax C and period $period s must be positive"
    }
    return [lmap step $steps sign $signs {
        expr {-2.0 * $pi * $step / $period * $qmax / ($sign * $charge)}
    }]
}

# Mean and rms of the ISF over one period, by the trapezoidal rule on the
# circle through the samples sorted by phase.
proc blocks::rf::isf_moments {phases values} {
    if {[llength $phases] != [llength $values] || [llength $phases] < 4} {
        error "blocks_rf: [llength $phases] phases against [llength $values] ISF samples"
    }
    set pairs [lsort -real -index 0 [lmap p $phases v $values {list [expr {$p - floor($p)}] $v}]]
    set sum 0.0
    set square 0.0
    set n [llength $pairs]
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $pairs $i] p0 v0
        lassign [lindex $pairs [expr {($i + 1) % $n}]] p1 v1
        set width [expr {$i == $n - 1 ? $p1 + 1.0 - $p0 : $p1 - $p0}]
        set sum    [expr {$sum + 0.5 * $width * ($v0 + $v1)}]
        set square [expr {$square + 0.5 * $width * ($v0 * $v0 + $v1 * $v1)}]
    }
    return [list [expr {sqrt($square)}] $sum]
}

# Largest charge swing of the tank: the differential capacitance that
# resonates with the coil at the oscillation frequency, times the peak
# differential voltage.
proc blocks::rf::qmax {frequency inductance amplitude} {
    variable pi
    if {!($frequency > 0) || !($inductance > 0) || !($amplitude > 0)} {
        error "blocks_rf: frequency $frequency, inductance $inductance and amplitude $amplitude must be positive"
    }
    set capacitance [expr {1.0 / ((2 * $pi * $frequency) ** 2 * $inductance)}]
    return [expr {$capacitance * $amplitude}]
}

# Coil inductance from the model's ltotal default.
proc blocks::rf::coil_inductance {path} {
    if {![file readable $path]} { error "blocks_rf: no coil model at $path" }
    set fh [open $path]
    set text [read $fh]
    close $fh
    if {![regexp -nocase {\.subckt\s+coil_pi\s[^\n]*\mltotal\s*=\s*([0-9.eE+-]+)(n|p)?} $text -> value unit]} {
        error "blocks_rf: $path gives no ltotal for coil_pi"
    }
    set scale [dict get {"" 1.0 n 1e-9 p 1e-12} [string tolower $unit]]
    return [expr {$value * $scale}]
}

# ---- noise -----------------------------------------------------------------------

# White level and flicker coefficient of a current PSD from three points:
# two low frequencies, where flicker and any white floor add, and the
# oscillation frequency. Returns {white flicker}, PSD = white + flicker / f.
proc blocks::rf::noise_split {low low_psd high high_psd f0 f0_psd} {
    if {!($low > 0) || !($high > $low) || !($f0 > $high)} {
        error "blocks_rf: noise frequencies $low, $high, $f0 are not rising"
    }
    foreach psd [list $low_psd $high_psd $f0_psd] {
        if {![string is double -strict $psd] || !($psd > 0)} { error "blocks_rf: noise PSD '$psd' is not positive" }
    }
    set flicker [expr {max(0.0, ($low_psd - $high_psd) / (1.0 / $low - 1.0 / $high))}]
    set white [expr {$f0_psd - $flicker / $f0}]
    if {!($white > 0)} { error "blocks_rf: white noise $white is not positive" }
    return [list $white $flicker]
}

# ---- waveform helpers ----------------------------------------------------------

# Largest |v(tankp) - v(tankn)| between t0 and t1.
proc blocks::rf::amplitude {table t0 t1} {
    set t [measure::column $table time]
    set diff [measure::difference [measure::column $table v(tankp)] [measure::column $table v(tankn)]]
    set peak 0.0
    foreach time $t value $diff {
        if {$time >= $t0 && $time <= $t1} { set peak [expr {max($peak, abs($value))}] }
    }
    if {!($peak > 0)} { error "blocks_rf: no tank swing between $t0 and $t1 s" }
    return $peak
}

# Tank voltages at count evenly spaced points of the period that starts at
# edge t0. Returns a list of {vp vn}.
proc blocks::rf::bias_points {table t0 period count} {
    set t [measure::column $table time]
    set vp [measure::column $table v(tankp)]
    set vn [measure::column $table v(tankn)]
    set out {}
    for {set i 0} {$i < $count} {incr i} {
        set at [expr {$t0 + $period * $i / double($count)}]
        lappend out [list [measure::value_at $t $vp $at] [measure::value_at $t $vn $at]]
    }
    return $out
}

# Mean slope of a waveform at its rising crossings of level between t0 and
# t1, from the two samples either side of each crossing.
proc blocks::rf::edge_slew {times values level t0 t1} {
    set slopes {}
    set previous_t ""
    foreach time $times value $values {
        if {$previous_t ne "" && $time > $t0 && $time < $t1
                && $previous_v < $level && $value >= $level && $time > $previous_t} {
            lappend slopes [expr {($value - $previous_v) / ($time - $previous_t)}]
        }
        set previous_t $time
        set previous_v $value
    }
    if {[llength $slopes] < 2} {
        error "blocks_rf: [llength $slopes] rising edges through $level V between $t0 and $t1 s"
    }
    return [measure::mean $slopes]
}

# Edge jitter of the divider chain: kT/C noise on each edge-making node over
# the edge's slew, with every stage of the divided path taken as alike.
proc blocks::rf::divider_jitter {temp_c capacitance slew stages} {
    variable boltzmann
    if {!($temp_c > -273.15) || !($capacitance > 0) || !($slew > 0) || $stages < 1} {
        error "blocks_rf: temperature $temp_c C, node $capacitance F, slew $slew V/s and $stages stages must be physical"
    }
    set kelvin [expr {$temp_c + 273.15}]
    return [expr {sqrt($stages * $boltzmann * $kelvin / $capacitance) / $slew}]
}

# ---- JSON -------------------------------------------------------------------

proc blocks::rf::vco_json {table isf_rms isf_dc qmax white flicker} {
    variable window
    set bands {}
    foreach band [lsort -integer [dict keys $table]] {
        lassign [dict get $table $band] volts freqs
        lappend bands [json::write object band $band \
            vctrl_v [json::write array {*}[lmap v $volts {measure::json_number $v}]] \
            freq_hz [json::write array {*}[lmap f $freqs {measure::json_number $f}]]]
    }
    return [json::write object \
        bands             [json::write array {*}$bands] \
        window_v          [json::write array {*}[lmap v $window {measure::json_number $v}]] \
        isf_rms           [measure::json_number $isf_rms] \
        isf_dc            [measure::json_number $isf_dc] \
        qmax_c            [measure::json_number $qmax] \
        noise_white_a2_hz [measure::json_number $white] \
        noise_flicker_a2  [measure::json_number $flicker]]
}

proc blocks::rf::divider_json {jitter note} {
    return [json::write object jitter_s [measure::json_number $jitter] note [json::write string $note]]
}

# ============================================================================
# decks
# ============================================================================

# Oscillator with its loads: coil, prescaler into the converter and the first
# CMOS 2/3 cell, output buffer into 200 fF, bias cell. Band bits come from
# sources through kit buffers and vctrl through 50 ohm, both given as PWL
# points {t value ...}.
proc blocks::rf::oscillator_lines {band_points vctrl_points} {
    set lines [list "vsupply vdd 0 {vdd}" [tie_lines] \
        "xbias vdd 0 tie1 tie0 tie0 ibias_cp ibias_vco ibias_cml ibias_dtc ibias_buf vmid bias" \
        [bias_sinks {ibias_cp ibias_dtc}] \
        "xvco vdd 0 tankp tankn ct ibias_vco vctrl band4 band3 band2 band1 band0 vco" \
        [load_lines] \
        "xpre vdd 0 tankp tankn tie0 tie0 mod0 prep pren ibias_cml div23_cml" \
        "xconv vdd 0 prep pren clk1 cml2cmos" \
        "xdiv1 vdd 0 clk1 tie0 tie0 mod1 out1 div23_cmos" \
        "xoutbuf vdd 0 tankp tankn outp outn ibias_buf outbuf" \
        "vctl vctl_src 0 pwl([join $vctrl_points])" "rctl vctl_src vctrl 50"]
    for {set i 0} {$i < 5} {incr i} {
        lappend lines "vband$i bandsrc$i 0 pwl([join [dict get $band_points $i]])" \
            "rband$i bandsrc$i bandin$i 50" "xband$i band$i bandin$i vdd 0 sg13g2_buf_1"
    }
    return [join $lines \n]
}

# PWL points of the five band bits and of vctrl for a list of {band vctrl
# start stop}, with 50 ps transitions at each change.
proc blocks::rf::schedule_sources {plan} {
    global vdd
    set bits [dict create]
    for {set i 0} {$i < 5} {incr i} { dict set bits $i {} }
    set volts {}
    set previous_band ""
    set previous_v ""
    foreach item $plan {
        lassign $item band v start stop
        set at [format %.6e [expr {$start + 50e-12}]]
        if {$previous_band eq "" || $band != $previous_band} {
            for {set i 0} {$i < 5} {incr i} {
                set level [expr {($band >> $i) & 1 ? $vdd : 0}]
                if {$previous_band eq ""} {
                    dict lappend bits $i 0 $level
                } else {
                    dict lappend bits $i [format %.6e $start] [expr {($previous_band >> $i) & 1 ? $vdd : 0}] $at $level
                }
            }
        }
        if {$previous_v eq ""} {
            lappend volts 0 $v
        } elseif {$v != $previous_v} {
            lappend volts [format %.6e $start] $previous_v $at $v
        }
        set previous_band $band
        set previous_v $v
    }
    return [list $bits $volts]
}

proc blocks::rf::transient_deck {title plan step stop extra saves} {
    lassign [schedule_sources $plan] bits volts
    set body [list [deck_head $title] [oscillator_lines $bits $volts] [kick_lines] {*}$extra \
        ".save [join $saves]" ".control" "tran $step $stop 0 $step" \
        "set wr_singlescale" "set wr_vecnames" "set numdgt=12" \
        "wrdata $title.txt [join $saves]" ".endc" ".end"]
    return [join $body \n]
}

# ============================================================================
# measurement
# ============================================================================

# Probe: three bands at vmid, to find the bands that the channels need.
proc blocks::rf::probe {} {
    variable probe_bands
    variable vmid
    variable steps_frequency
    global work
    set step [expr {1.0 / (4.5e9 * $steps_frequency)}]
    set plan [schedule $probe_bands [list $vmid]]
    set t [lindex $plan end 3]
    simulate rf_probe [transient_deck rf_probe $plan $step $t {} {v(tankp) v(tankn)}]
    set edges [tank_edges [measure::read_table [file join $work rf_probe.txt]]]
    set table [band_table $edges $plan $step]
    set freqs [lmap band $probe_bands {lindex [dict get $table $band] 1 0}]
    note "rf probe at $vmid V: [lmap b $probe_bands f $freqs {format {band %d %.4f GHz} $b [expr {$f / 1e9}]}]"
    return [list $probe_bands $freqs]
}

# Band table: each band sweeps vctrl in one transient.
proc blocks::rf::table {bands} {
    variable steps_frequency
    global work
    set step [expr {1.0 / (4.5e9 * $steps_frequency)}]
    set plan [schedule $bands [table_voltages]]
    set stop [lindex $plan end 3]
    simulate rf_table [transient_deck rf_table $plan $step $stop {} {v(tankp) v(tankn)}]
    set edges [tank_edges [measure::read_table [file join $work rf_table.txt]]]
    set table [band_table $edges $plan $step]
    dict for {band row} $table {
        lassign $row volts freqs
        note "band $band: [lmap v $volts f $freqs {format {%.3f V %.4f GHz} $v [expr {$f / 1e9}]}]"
    }
    return $table
}

# Kick run at the band nearest the middle channel, at vmid. Returns a dict of
# the ISF figures, the bias points for the noise runs and the converter's
# slew.
proc blocks::rf::kick_run {band frequency} {
    variable vmid
    variable kicks
    variable kick_cycles
    variable kick_settle
    variable kick_charge
    variable kick_ramp
    variable kick_start
    variable kick_limit
    variable drift_periods
    variable drift_limit
    variable steps_kick
    variable noise_points
    global work vdd root
    set period [expr {1.0 / $frequency}]
    set step [expr {$period / $steps_kick}]
    set ramp [expr {$kick_ramp * $step}]
    set peak [expr {$kick_charge / $ramp}]
    set plan [kick_plan $period]
    set points {0 0}
    foreach kick $plan {
        lassign $kick t sign
        lappend points [format %.6e [expr {$t - $ramp}]] 0 [format %.6e $t] [expr {$sign * $peak}] \
            [format %.6e [expr {$t + $ramp}]] 0
    }
    set stop [expr {[lindex $plan end 0] + ($kick_cycles + 1) * $period}]
    # A current source across the tank: positive charge into tankp, out of tankn.
    set extra [list "iisf tankn tankp pwl([join $points])"]
    set saves {v(tankp) v(tankn) v(clk1)}
    simulate rf_kick [transient_deck rf_kick [list [list $band $vmid 0.0 $stop]] $step $stop $extra $saves]
    set table [measure::read_table [file join $work rf_kick.txt]]
    set edges [tank_edges $table]
    set times [lmap k $plan {lindex $k 0}]
    set signs [lmap k $plan {lindex $k 1}]

    # steady state ahead of the first kick
    set first [lindex $times 0]
    set before [lmap e $edges {expr {$e < $first ? $e : [continue]}}]
    set f_osc [window_frequency $edges [lindex $before end-6] [lindex $before end] $step]
    set t_period [expr {1.0 / $f_osc}]
    set swing [amplitude $table [lindex $before end-6] $first]
    set q [qmax $f_osc [coil_inductance [file join $root models coil_pi.spice]] $swing]
    if {$kick_charge > $kick_limit * $q} {
        fail [format "kick of %.1f fC is over %.0f %% of qmax (%.1f fC)" [expr {$kick_charge * 1e15}] [expr {$kick_limit * 100}] [expr {$q * 1e15}]]
    }

    # The fit models the drift as a quadratic, so the start-up must be over.
    lassign [settled_periods $edges $first $drift_periods] earlier later
    note [format "periods ahead of the kicks: %.4f ps, then %.4f ps" [expr {$earlier * 1e12}] [expr {$later * 1e12}]]
    if {abs($later - $earlier) > $drift_limit * $later} {
        fail [format "the tank period still moved by %.4f ps over %d periods before the first kick" \
            [expr {($later - $earlier) * 1e12}] $drift_periods]
    }

    set steps [kick_steps $edges $times $kick_settle]
    lassign [common_step $steps] common spread
    set phases [kick_phases $edges $times]
    set samples [isf_samples $steps $signs $t_period $kick_charge $q]
    lassign [isf_moments $phases $samples] isf_rms isf_dc
    note [format "kick run: band %d at %.3f V, %.4f GHz, amplitude %.3f V, qmax %.1f fC, kick %.1f fC, %d kicks" \
        $band $vmid [expr {$f_osc / 1e9}] $swing [expr {$q * 1e15}] [expr {$kick_charge * 1e15}] [llength $times]]
    note "ISF (phase, value): [lmap p $phases g $samples {format {%.3f %.3f} $p $g}]"
    note [format "phase steps: %.4f ps common to both signs, rms %.3f ps" [expr {$common * 1e12}] [expr {$spread * 1e12}]]

    # Converter slew, after the prescaler has started (about 2 ns); the
    # kicks barely touch it. A prescaler that does not divide leaves no edge,
    # which is reported once the oscillator's figures are out.
    set t [measure::column $table time]
    if {[catch {edge_slew $t [measure::column $table v(clk1)] [expr {0.5 * $vdd}] $first $stop} slew]} {
        note "converter: $slew"
        set slew ""
    }

    return [dict create isf_rms $isf_rms isf_dc $isf_dc qmax $q frequency $f_osc \
        points [bias_points $table [lindex $before end-1] $t_period $noise_points] \
        slew $slew]
}

# Tank noise: the tank nodes held at each bias point by sources, and the
# difference of their currents read by .noise through a current-controlled
# source (noiseless). KLU breaks .noise, so the sparse solver is set.
proc blocks::rf::noise_run {band points frequency} {
    variable vmid
    variable flicker_low
    variable flicker_high
    global work vdd
    # echo prints six digits, so the read-back check needs a frequency that
    # six digits give exactly
    set frequency [format %.6g $frequency]
    set bits [dict create]
    for {set i 0} {$i < 5} {incr i} { dict set bits $i [list 0 [expr {($band >> $i) & 1 ? $vdd : 0}]] }
    lassign [lindex $points 0] vp vn
    set body [list [deck_head "tank noise at the cycle's bias points"] ".options sparse" \
        [oscillator_lines $bits [list 0 $vmid 1 $vmid]] \
        "vforcep tankp 0 dc $vp ac 1" "vforcen tankn 0 dc $vn" \
        "hsense sense 0 poly(2) vforcep vforcen 0 0.5 -0.5" ".control"]
    # A swept noise analysis leaves its spectrum and its totals in two plots,
    # a single point only the spectrum, so point i reads noise(3i+1) and
    # noise(3i+3). The frequencies are read back to catch a shifted count.
    set index 0
    foreach point $points {
        lassign $point vp vn
        set swept noise[expr {3 * $index + 1}]
        set single noise[expr {3 * $index + 3}]
        lappend body "alter vforcep dc=$vp" "alter vforcen dc=$vn" \
            "noise v(sense) vforcep dec 3 $flicker_low $flicker_high" \
            "noise v(sense) vforcep lin 1 $frequency $frequency"
        foreach {name plot element} [list low $swept {[0]} high $swept "\[length($swept.frequency) - 1\]" osc $single {}] {
            lappend body "let value = $plot.onoise_spectrum$element" \
                "let at = $plot.frequency$element" \
                "echo \"density_${name}_$index = \$&value\"" "echo \"frequency_${name}_$index = \$&at\""
        }
        incr index
    }
    lappend body ".endc" ".end"
    set figures [simulate rf_noise [join $body \n]]
    set low {}
    set high {}
    set osc {}
    for {set i 0} {$i < [llength $points]} {incr i} {
        foreach {name expected} [list low $flicker_low high $flicker_high osc $frequency] {
            set at [figure $figures frequency_${name}_$i]
            if {abs($at - $expected) > 1e-6 * $expected} {
                fail "noise point $i read its $name density at $at Hz, not $expected Hz"
            }
        }
        lappend low  [expr {[figure $figures density_low_$i] ** 2}]
        lappend high [expr {[figure $figures density_high_$i] ** 2}]
        lappend osc  [expr {[figure $figures density_osc_$i] ** 2}]
    }
    lassign [noise_split $flicker_low [measure::mean $low] $flicker_high [measure::mean $high] \
        $frequency [measure::mean $osc]] white flicker
    note [format "tank noise over %d bias points: white %.3g A^2/Hz, flicker %.3g A^2 (%.3g A^2/Hz at %g Hz)" \
        [llength $points] $white $flicker [measure::mean $low] $flicker_low]
    return [list $white $flicker]
}

# Divider jitter as a stated estimate. Every stage of the divided path
# latches (the converter's output sits at a rail with both inputs at its
# common mode), so .noise has no bias point at an edge; kT/C on a node of
# node_capacitance over the converter's measured slew stands in for each.
proc blocks::rf::divider_estimate {slew} {
    variable node_capacitance
    variable edge_stages
    set temp $::env(SIGNOFF_TEMP)
    set jitter [divider_jitter $temp $node_capacitance $slew $edge_stages]
    note [format "divider: converter slew %.2f V/ns, %.1f fs over %d stages" \
        [expr {$slew * 1e-9}] [expr {$jitter * 1e15}] $edge_stages]
    set text [format "Stated estimate, not from .noise. Every stage of the divided path latches, so .noise has no bias point at an edge. The figure is kT/C at %g C on %g fF over the converter's slew in the kick run (%.2f V/ns), for %d stages taken as alike." \
        $temp [expr {$node_capacitance * 1e15}] [expr {$slew * 1e-9}] $edge_stages]
    return [list $jitter $text]
}

# Kick run and the noise run that takes its bias points.
proc blocks::rf::kick_and_noise {band frequency} {
    set kick [kick_run $band $frequency]
    return [list $kick [noise_run $band [dict get $kick points] [dict get $kick frequency]]]
}

# Key / JSON-text pairs for "vco" and "divider".
proc blocks::rf::measure {} {
    variable channels
    set probe [probe]
    set bands [table_bands $probe]
    note "bands measured: $bands"

    # kick and noise runs at the band nearest the middle channel, started
    # ahead of the table because they are the longer chain
    set middle [expr {0.5 * ([lindex $channels 0] + [lindex $channels 1])}]
    set fit [measure::fit_quadratic {*}$probe]
    if {[catch {measure::solve_fit $fit $middle 0 31} band]} {
        fail "no band reaches [expr {$middle / 1e9}] GHz at vmid"
    }
    set band [expr {round($band)}]
    set frequency [expr {[lindex $fit 0] + [lindex $fit 1] * $band + [lindex $fit 2] * $band * $band}]
    blocks::spawn rf_kick [list blocks::rf::kick_and_noise $band $frequency]
    set table [table $bands]
    lassign [blocks::await rf_kick] kick noise
    lassign $noise white flicker

    # Only the square of the ISF's mean enters the flicker term, so its
    # magnitude is passed on.
    set isf_dc [expr {abs([dict get $kick isf_dc])}]
    note [format "oscillator figures: isf_rms %.4f, isf_dc %.4f (signed %.4f), qmax %.4g C, white %.4g A^2/Hz, flicker %.4g A^2" \
        [dict get $kick isf_rms] $isf_dc [dict get $kick isf_dc] [dict get $kick qmax] $white $flicker]

    if {[dict get $kick slew] eq ""} {
        fail "the converter's output never switched in the kick run, so the prescaler does not divide at this corner and the divider has no jitter figure"
    }
    lassign [divider_estimate [dict get $kick slew]] jitter text
    return [list vco [vco_json $table [dict get $kick isf_rms] $isf_dc [dict get $kick qmax] $white $flicker] \
        divider [divider_json $jitter $text]]
}
