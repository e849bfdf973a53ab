# ============================================================================
# measure.tcl             edge times, phase error and loop checks
# ============================================================================

package require json

namespace eval measure {
    # phase band of the lock checks
    variable lock_band 10e-12
}

# ---- waveform tables -------------------------------------------------------------

# Reads a whitespace table with a header line of column names (ngspice wrdata
# with wr_singlescale and wr_vecnames). Returns a dict: name -> list of values.
proc measure::read_table {path} {
    if {![file readable $path]} {
        error "measure: no table at $path"
    }
    set fh [open $path]
    set text [read $fh]
    close $fh
    set lines [split [string trim $text] \n]
    if {[llength $lines] < 3} {
        error "measure: $path holds fewer than two rows"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set columns [dict create]
    foreach name $names { dict set columns $name {} }
    set count [llength $names]
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != $count} {
            error "measure: $path line $row has [llength $values] values, not $count"
        }
        foreach name $names value $values {
            if {![string is double -strict $value]} {
                error "measure: $path line $row: '$value' is not a number"
            }
            dict lappend columns $name $value
        }
    }
    return $columns
}

proc measure::column {table name} {
    foreach key [dict keys $table] {
        if {[string equal -nocase $key $name]} {
            return [dict get $table $key]
        }
    }
    error "measure: no column '$name' (have [dict keys $table])"
}

# ---- edges -----------------------------------------------------------------------

# Times at which values cross level in the given direction (rise or fall),
# linearly interpolated between samples.
proc measure::crossings {times values level direction} {
    if {$direction ni {rise fall}} {
        error "measure: direction must be rise or fall, not '$direction'"
    }
    if {[llength $times] != [llength $values]} {
        error "measure: [llength $times] times against [llength $values] values"
    }
    set edges {}
    set previous_t [lindex $times 0]
    set previous_v [lindex $values 0]
    foreach t [lrange $times 1 end] v [lrange $values 1 end] {
        if {$t < $previous_t} {
            error "measure: time runs backwards at $t"
        }
        if {$direction eq "rise"} {
            set crossed [expr {$previous_v < $level && $v >= $level}]
        } else {
            set crossed [expr {$previous_v > $level && $v <= $level}]
        }
        if {$crossed} {
            set fraction [expr {($level - $previous_v) / double($v - $previous_v)}]
            lappend edges [expr {$previous_t + $fraction * ($t - $previous_t)}]
        }
        set previous_t $t
        set previous_v $v
    }
    return $edges
}

# Differential signal: p - n, sample by sample.
proc measure::difference {p n} {
    set out {}
    foreach a $p b $n { lappend out [expr {$a - $b}] }
    return $out
}

# Frequency from the rising zero crossings of values inside (t0, t1).
proc measure::frequency {times values t0 t1} {
    set edges {}
    foreach edge [crossings $times $values 0.0 rise] {
        if {$edge > $t0 && $edge < $t1} { lappend edges $edge }
    }
    if {[llength $edges] < 10} {
        error "measure: [llength $edges] rising crossings between $t0 and $t1 s, fewer than 10"
    }
    return [expr {([llength $edges] - 1) / ([lindex $edges end] - [lindex $edges 0])}]
}

# ---- phase error -----------------------------------------------------------------

# Pairs each reference edge with the one feedback edge that lies within half a
# period of it. Returns a list of {t_ref error} with error = t_fb - t_ref, so a
# positive error is a late feedback edge. A reference edge without exactly one
# partner is an error: the loop has slipped a cycle or the edges are garbled.
proc measure::phase_errors {ref_edges fb_edges period} {
    set result {}
    foreach t_ref $ref_edges {
        set partners {}
        foreach t_fb $fb_edges {
            if {abs($t_fb - $t_ref) < 0.5 * $period} {
                lappend partners $t_fb
            }
        }
        if {[llength $partners] != 1} {
            error "measure: reference edge at $t_ref has [llength $partners] feedback edges within half a period"
        }
        lappend result [list $t_ref [expr {[lindex $partners 0] - $t_ref}]]
    }
    return $result
}

# ---- divider count ---------------------------------------------------------------

# Oscillator edges between consecutive divided edges. Returns one count for
# each pair (divided edge k-1, divided edge k).
proc measure::cycle_counts {osc_edges div_edges} {
    set counts {}
    set edges [lsort -real $osc_edges]
    foreach start [lrange $div_edges 0 end-1] stop [lrange $div_edges 1 end] {
        if {$stop <= $start} {
            error "measure: divided edges out of order at $start"
        }
        set n 0
        foreach t $edges {
            if {$t > $start && $t <= $stop} { incr n }
        }
        lappend counts $n
    }
    return $counts
}

proc measure::count_errors {counts moduli} {
    if {[llength $counts] != [llength $moduli]} {
        error "measure: [llength $counts] counts against [llength $moduli] moduli"
    }
    set errors 0
    foreach n $counts m $moduli {
        if {$n != $m} { incr errors }
    }
    return $errors
}

# Modulus that the p bits select (levels msb first, as volts).
proc measure::modulus {levels vdd} {
    if {[llength $levels] != 4} {
        error "measure: [llength $levels] p bits, not 4"
    }
    set p 0
    foreach level $levels {
        if {![string is double -strict $level]} {
            error "measure: p bit level '$level' is not a number"
        }
        if {$level > 0.7 * $vdd} {
            set bit 1
        } elseif {$level < 0.3 * $vdd} {
            set bit 0
        } else {
            error "measure: p bit at $level V is neither high nor low"
        }
        set p [expr {2 * $p + $bit}]
    }
    return [expr {16 + $p}]
}

# Modulus of each count: the p bits (columns v(p3) to v(p0) of table) read
# delay after each divided edge but the last.
proc measure::moduli {table div_edges delay vdd} {
    set times [column $table time]
    set columns [lmap bit {3 2 1 0} {column $table v(p$bit)}]
    set out {}
    foreach edge [lrange $div_edges 0 end-1] {
        set levels [lmap column $columns {value_at $times $column [expr {$edge + $delay}]}]
        lappend out [modulus $levels $vdd]
    }
    return $out
}

# Power drawn from a supply source over [t0, t1], in W. ngspice gives the
# current through a source from its + node, so a supply reads negative.
proc measure::supply_power {times current vdd t0 t1} {
    set power [expr {-[window_mean $times $current $t0 $t1] * $vdd}]
    if {$power <= 0} {
        error "measure: the supply takes $power W rather than delivering it"
    }
    return $power
}

# ---- filter charge ------------------------------------------------------------

# Net charge into the filter around each edge: every node's capacitance times
# the change of its voltage, each voltage averaged over span and read before
# the edge and after it. nodes holds {values capacitance} pairs.
proc measure::cycle_charges {times nodes edges before after span} {
    if {[llength $nodes] == 0} { error "measure: no filter node" }
    set charges {}
    foreach edge $edges {
        set q 0.0
        foreach node $nodes {
            lassign $node values capacitance
            set early [expr {$edge - $before}]
            set late [expr {$edge + $after}]
            set v0 [window_mean $times $values [expr {$early - 0.5 * $span}] [expr {$early + 0.5 * $span}]]
            set v1 [window_mean $times $values [expr {$late - 0.5 * $span}] [expr {$late + 0.5 * $span}]]
            set q [expr {$q + $capacitance * ($v1 - $v0)}]
        }
        lappend charges $q
    }
    return $charges
}

# Resistance of a kit rppd resistor from its sheet resistance, without bends.
proc measure::rppd_resistance {w l m b sheet} {
    foreach {name value} [list w $w l $l m $m b $b] {
        if {![string is double -strict $value]} {
            error "measure: rppd $name '$value' is not a number"
        }
    }
    if {$b != 0} { error "measure: rppd with $b bends is not handled" }
    if {$w <= 0 || $l <= 0 || $m <= 0} { error "measure: rppd of w $w, l $l, m $m" }
    return [expr {$sheet * $l / $w / $m}]
}

# ---- pump correction sign --------------------------------------------------------

# A late feedback edge (error above the lock point) must add charge to the
# filter, which raises the oscillator's frequency; an early one must remove it.
# The expected charge is slope times the error from the lock point, and a
# cycle is right only with that sign and at least half that size, so a dead
# pump fails as a reversed one does. Cycles within the dead band are not
# judged. Returns {wrong judged}.
proc measure::sign_errors {errors charges lock slope deadband} {
    if {[llength $errors] != [llength $charges]} {
        error "measure: [llength $errors] errors against [llength $charges] charges"
    }
    if {!($slope > 0)} { error "measure: charge slope $slope is not positive" }
    set wrong 0
    set judged 0
    foreach e $errors q $charges {
        set offset [expr {$e - $lock}]
        if {abs($offset) <= $deadband} continue
        incr judged
        set expected [expr {$slope * $offset}]
        if {$q * $expected <= 0 || abs($q) < 0.5 * abs($expected)} { incr wrong }
    }
    return [list $wrong $judged]
}

# Least-squares line y = slope * x + intercept. Returns {slope intercept}.
proc measure::least_squares {xs ys} {
    if {[llength $xs] != [llength $ys]} {
        error "measure: [llength $xs] values against [llength $ys]"
    }
    if {[llength $xs] < 3} { error "measure: a line needs three or more points" }
    set x_mean [mean $xs]
    set y_mean [mean $ys]
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $x_mean) ** 2}]
        set sxy [expr {$sxy + ($x - $x_mean) * ($y - $y_mean)}]
    }
    if {$sxx <= 0} { error "measure: the x values do not vary" }
    set slope [expr {$sxy / $sxx}]
    return [list $slope [expr {$y_mean - $slope * $x_mean}]]
}

# Phase error at which the pump's net charge a cycle is zero, from the
# least-squares line q = slope * (e - e0) through (error, charge) pairs.
# Returns {e0 slope}. A slope that is not positive has no balance point.
proc measure::balance_point {errors charges} {
    if {[llength $errors] != [llength $charges]} {
        error "measure: [llength $errors] errors against [llength $charges] charges"
    }
    if {[llength $errors] < 3} { error "measure: a balance point needs three or more cycles" }
    if {[catch {least_squares $errors $charges} line]} {
        if {[string match "*do not vary*" $line]} {
            error "measure: the errors do not vary, so no balance point"
        }
        error $line
    }
    lassign $line slope intercept
    if {$slope <= 0} {
        error "measure: charge falls as the error grows (slope $slope), so no balance point"
    }
    return [list [expr {-$intercept / $slope}] $slope]
}

# ---- statistics and held error ------------------------------------------------

proc measure::mean {values} {
    if {[llength $values] == 0} { error "measure: mean of nothing" }
    set sum 0.0
    foreach v $values { set sum [expr {$sum + $v}] }
    return [expr {$sum / [llength $values]}]
}

# 1 when the last count values all lie within the lock band of centre.
proc measure::locked {values centre count} {
    variable lock_band
    return [expr {[held_error $values $centre $count] <= $lock_band}]
}

# Largest |value - centre| over the last count values.
proc measure::held_error {values centre count} {
    if {[llength $values] < $count} {
        error "measure: [llength $values] values, fewer than $count"
    }
    set worst 0.0
    foreach v [lrange $values end-[expr {$count - 1}] end] {
        set worst [expr {max($worst, abs($v - $centre))}]
    }
    return $worst
}

# First index from which every value stays within band of centre; the
# length of the list if the last value is outside.
proc measure::settle_index {values centre band} {
    if {[llength $values] == 0} { error "measure: no values to settle" }
    set index [llength $values]
    for {set k [expr {[llength $values] - 1}]} {$k >= 0} {incr k -1} {
        if {abs([lindex $values $k] - $centre) > $band} break
        set index $k
    }
    return $index
}

# Largest |a - b| over two sequences of the same length.
proc measure::largest_gap {a b} {
    if {[llength $a] != [llength $b]} {
        error "measure: sequences of [llength $a] and [llength $b] values"
    }
    if {[llength $a] == 0} { error "measure: no values to compare" }
    set worst 0.0
    foreach x $a y $b {
        set worst [expr {max($worst, abs($x - $y))}]
    }
    return $worst
}

# Largest gap between run and model as a percentage of the initial error.
proc measure::model_error_pct {run model initial} {
    if {!(abs($initial) > 0)} { error "measure: initial error $initial" }
    return [expr {100.0 * [largest_gap $run $model] / abs($initial)}]
}

# ---- JSON numbers ----------------------------------------------------------------

# A finite number as JSON text, nine significant digits.
proc measure::json_number {value} {
    if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
        error "measure: '$value' is not a finite number"
    }
    return [format %.9g $value]
}

# ---- step-response model -------------------------------------------------------

# Request for the step-response model as JSON text. Every key but ref_steps
# must be given; ref_steps is a list of {cycle step_s} pairs.
proc measure::step_request {params} {
    set fields {}
    foreach key {fref_hz ratio kvco_hz_per_v gain_a r_ohm c1_f c2_f phase0_s} {
        if {![dict exists $params $key]} { error "measure: step request without $key" }
        set value [dict get $params $key]
        if {![string is double -strict $value]} {
            error "measure: step request $key '$value' is not a number"
        }
        lappend fields [format {"%s": %.9e} $key $value]
    }
    if {![dict exists $params cycles] || ![string is integer -strict [dict get $params cycles]]} {
        error "measure: step request without a whole number of cycles"
    }
    lappend fields [format {"cycles": %d} [dict get $params cycles]]
    if {[dict exists $params ref_steps]} {
        set steps {}
        foreach pair [dict get $params ref_steps] {
            lassign $pair cycle step
            if {[llength $pair] != 2 || ![string is integer -strict $cycle] || ![string is double -strict $step]} {
                error "measure: reference step '$pair' is not {cycle step_s}"
            }
            lappend steps [format {[%d, %.9e]} $cycle $step]
        }
        lappend fields "\"ref_steps\": \[[join $steps {, }]\]"
    }
    return "{\n    [join $fields ",\n    "]\n}"
}

# Phase errors from the model's JSON answer, which must hold cycles of them.
proc measure::step_errors {text cycles} {
    if {[catch {json::json2dict $text} answer]} {
        error "measure: the model's answer is not JSON ($answer)"
    }
    if {[catch {dict exists $answer errors_s} found] || !$found} {
        error "measure: the model's answer has no errors_s"
    }
    set errors [dict get $answer errors_s]
    if {[llength $errors] != $cycles} {
        error "measure: the model gave [llength $errors] errors for $cycles cycles"
    }
    foreach e $errors {
        if {![string is double -strict $e] || $e != $e || abs($e) == Inf} {
            error "measure: model error '$e' is not a number"
        }
    }
    return $errors
}

# ---- calibration trace -----------------------------------------------------------

# Records "lms_trace t_ps=T gain=G btrim=B" of loop_cosim in a simulator log,
# as a list of {t_ps gain btrim}. A record can follow ngspice's progress text
# on the same line, so it is read from wherever it starts to the end of that
# line. Records before release_ps are dropped, because ctrl has not been reset
# and prints x there.
proc measure::lms_trace {text release_ps} {
    set records {}
    set last -1
    set row 0
    foreach line [split $text \n] {
        incr row
        set starts [lmap pair [regexp -all -inline -indices {lms_trace} $line] {lindex $pair 0}]
        if {![llength $starts]} continue
        foreach start $starts end [concat [lrange $starts 1 end] [string length $line]] {
            set record [string trim [string range $line $start [expr {$end - 1}]]]
            if {![regexp {^lms_trace t_ps=(\d+) gain=(\d+|[0-9xXzZ]+) btrim=(\d+|[0-9xXzZ]+)$} $record \
                    -> t gain btrim]} {
                error "measure: log line $row holds a broken record '$record'"
            }
            if {$t < $release_ps} continue
            if {![string is digit $gain] || ![string is digit $btrim]} {
                error "measure: unknown value at $t ps, after the reset ('$record')"
            }
            if {$gain > 65535 || $btrim > 63} {
                error "measure: value out of range at $t ps ('$record')"
            }
            if {$t <= $last} {
                error "measure: trace time $t ps does not follow $last ps"
            }
            set last $t
            lappend records [list $t [scan $gain %d] [scan $btrim %d]]
        }
    }
    if {![llength $records]} {
        error "measure: no lms_trace record after $release_ps ps"
    }
    return $records
}

# Mean of y over [t0, t1] by the trapezoid rule on the samples inside it.
proc measure::window_mean {times values t0 t1} {
    if {$t1 <= $t0} { error "measure: empty window $t0 to $t1" }
    set area 0.0
    set span 0.0
    set previous_t {}
    foreach t $times v $values {
        if {$t < $t0 || $t > $t1} continue
        if {$previous_t ne {}} {
            set area [expr {$area + 0.5 * ($v + $previous_v) * ($t - $previous_t)}]
            set span [expr {$span + $t - $previous_t}]
        }
        set previous_t $t
        set previous_v $v
    }
    if {$span < 0.9 * ($t1 - $t0)} {
        error "measure: samples cover [expr {$span / ($t1 - $t0) * 100}] % of the window"
    }
    return [expr {$area / $span}]
}

# Value at time t, linearly interpolated.
proc measure::value_at {times values t} {
    set previous_t {}
    foreach time $times v $values {
        if {$time >= $t} {
            if {$previous_t eq {} || $time == $previous_t} { return $v }
            set fraction [expr {($t - $previous_t) / ($time - $previous_t)}]
            return [expr {$previous_v + $fraction * ($v - $previous_v)}]
        }
        set previous_t $time
        set previous_v $v
    }
    error "measure: time $t lies beyond the last sample"
}

# ---- oscillator fit --------------------------------------------------------------

# Least-squares polynomial f = c0 + c1 v + c2 v^2 through (v, f) points.
proc measure::fit_quadratic {vs fs} {
    if {[llength $vs] != [llength $fs] || [llength $vs] < 3} {
        error "measure: a quadratic needs three or more points"
    }
    # normal equations, 3 x 3
    set s {0.0 0.0 0.0 0.0 0.0}
    set t {0.0 0.0 0.0}
    foreach v $vs f $fs {
        for {set k 0} {$k < 5} {incr k} {
            lset s $k [expr {[lindex $s $k] + pow($v, $k)}]
        }
        for {set k 0} {$k < 3} {incr k} {
            lset t $k [expr {[lindex $t $k] + $f * pow($v, $k)}]
        }
    }
    set a [list \
        [list [lindex $s 0] [lindex $s 1] [lindex $s 2] [lindex $t 0]] \
        [list [lindex $s 1] [lindex $s 2] [lindex $s 3] [lindex $t 1]] \
        [list [lindex $s 2] [lindex $s 3] [lindex $s 4] [lindex $t 2]]]
    return [solve3 $a]
}

# Gaussian elimination with partial pivoting on an augmented 3 x 4 matrix.
proc measure::solve3 {a} {
    for {set col 0} {$col < 3} {incr col} {
        set pivot $col
        for {set row [expr {$col + 1}]} {$row < 3} {incr row} {
            if {abs([lindex $a $row $col]) > abs([lindex $a $pivot $col])} {
                set pivot $row
            }
        }
        if {abs([lindex $a $pivot $col]) < 1e-300} {
            error "measure: singular fit (points not distinct)"
        }
        set swap [lindex $a $col]
        lset a $col [lindex $a $pivot]
        lset a $pivot $swap
        for {set row 0} {$row < 3} {incr row} {
            if {$row == $col} continue
            set factor [expr {[lindex $a $row $col] / [lindex $a $col $col]}]
            for {set k $col} {$k < 4} {incr k} {
                lset a $row $k [expr {[lindex $a $row $k] - $factor * [lindex $a $col $k]}]
            }
        }
    }
    set x {}
    for {set row 0} {$row < 3} {incr row} {
        lappend x [expr {[lindex $a $row 3] / [lindex $a $row $row]}]
    }
    return $x
}

# The v in [low, high] at which c0 + c1 v + c2 v^2 equals f (bisection, so the
# answer is the one inside the window even for a curved fit).
proc measure::solve_fit {coefficients f low high} {
    lassign $coefficients c0 c1 c2
    set g_low [expr {$c0 + $c1 * $low + $c2 * $low * $low - $f}]
    set g_high [expr {$c0 + $c1 * $high + $c2 * $high * $high - $f}]
    if {$g_low * $g_high > 0} {
        error "measure: [expr {$f / 1e9}] GHz lies outside the fit over $low to $high V"
    }
    for {set i 0} {$i < 60} {incr i} {
        set mid [expr {0.5 * ($low + $high)}]
        set g_mid [expr {$c0 + $c1 * $mid + $c2 * $mid * $mid - $f}]
        if {$g_mid * $g_low > 0} {
            set low $mid
            set g_low $g_mid
        } else {
            set high $mid
        }
    }
    return [expr {0.5 * ($low + $high)}]
}

# ---- oscillator port load --------------------------------------------------------

# Running integral of values over times by the trapezoid rule, one entry a
# sample, starting at 0.
proc measure::running_integral {times values} {
    if {[llength $times] != [llength $values]} {
        error "measure: [llength $times] times against [llength $values] values"
    }
    set out {}
    set sum 0.0
    set previous_t {}
    foreach t $times v $values {
        if {$previous_t ne {}} {
            if {$t < $previous_t} { error "measure: time runs backwards at $t" }
            set sum [expr {$sum + 0.5 * ($v + $previous_v) * ($t - $previous_t)}]
        }
        lappend out $sum
        set previous_t $t
        set previous_v $v
    }
    return $out
}

# Means of values over [c - period/2, c + period/2] for each c of an
# ascending list of centres. The integral is read exactly between samples,
# for the samples joined by straight lines.
proc measure::period_means {times values period centres} {
    set integral [running_integral $times $values]
    set ends {}
    foreach c $centres {
        lappend ends [expr {$c - 0.5 * $period}] [expr {$c + 0.5 * $period}]
    }
    set k 0
    set last [expr {[llength $times] - 1}]
    set at {}
    foreach t [lsort -real $ends] {
        if {$t < [lindex $times 0] || $t > [lindex $times end]} {
            error "measure: window edge $t lies outside the samples"
        }
        while {$k < $last - 1 && [lindex $times $k+1] < $t} { incr k }
        set t0 [lindex $times $k]
        set t1 [lindex $times $k+1]
        set v0 [lindex $values $k]
        set v1 [lindex $values $k+1]
        set d [expr {$t - $t0}]
        set slope [expr {$t1 > $t0 ? ($v1 - $v0) / ($t1 - $t0) : 0.0}]
        dict set at $t [expr {[lindex $integral $k] + $v0 * $d + 0.5 * $slope * $d * $d}]
    }
    set means {}
    foreach {start stop} $ends {
        lappend means [expr {([dict get $at $stop] - [dict get $at $start]) / $period}]
    }
    return $means
}

# Capacitance and DC current of a port driven from a source through a
# resistor, over [t0, t1], which must hold a step of the source. The charge
# through the resistor is fitted as a + I t + C v(node) on means over one
# period of the oscillator, which take out its ripple and every harmonic.
# I is the current that the port draws from the node. Returns {C I}.
proc measure::port_load {times source node resistance period t0 t1} {
    if {[llength $times] != [llength $source] || [llength $times] != [llength $node]} {
        error "measure: [llength $times] times against [llength $source] source and [llength $node] node values"
    }
    if {!($resistance > 0) || !($period > 0)} {
        error "measure: resistance $resistance and period $period must be positive"
    }
    if {$t1 - $t0 < 20 * $period} {
        error "measure: $t0 to $t1 s holds fewer than 20 periods"
    }
    set current [lmap s $source v $node {expr {($s - $v) / $resistance}}]
    set charge [running_integral $times $current]
    set centres {}
    for {set c [expr {$t0 + 0.5 * $period}]} {$c <= $t1 - 0.5 * $period} {set c [expr {$c + 0.5 * $period}]} {
        lappend centres $c
    }
    set q [period_means $times $charge $period $centres]
    set v [period_means $times $node $period $centres]
    set swing [expr {[tcl::mathfunc::max {*}$v] - [tcl::mathfunc::min {*}$v]}]
    if {$swing < 1e-3} {
        error "measure: the node moves by [format %.3g $swing] V, under the 1 mV that a capacitance needs"
    }

    # least squares in t and v about their means
    set tm [mean $centres]
    set vm [mean $v]
    set qm [mean $q]
    set stt 0.0; set stv 0.0; set svv 0.0; set stq 0.0; set svq 0.0
    foreach c $centres x $v y $q {
        set dt [expr {$c - $tm}]
        set dv [expr {$x - $vm}]
        set dq [expr {$y - $qm}]
        set stt [expr {$stt + $dt * $dt}]
        set stv [expr {$stv + $dt * $dv}]
        set svv [expr {$svv + $dv * $dv}]
        set stq [expr {$stq + $dt * $dq}]
        set svq [expr {$svq + $dv * $dq}]
    }
    set det [expr {$stt * $svv - $stv * $stv}]
    if {!($det > 1e-9 * $stt * $svv)} {
        error "measure: the node follows time too closely to tell capacitance from current"
    }
    set leak [expr {($stq * $svv - $svq * $stv) / $det}]
    set c [expr {($svq * $stt - $stq * $stv) / $det}]
    if {!($c > 0)} { error "measure: the port takes [format %.3g $c] F, not a capacitance" }
    return [list $c $leak]
}

# As port_load, from a table's time, source and node columns.
proc measure::port_load_table {table source node resistance period t0 t1} {
    return [port_load [column $table time] [column $table $source] [column $table $node] \
        $resistance $period $t0 $t1]
}
