# ============================================================================
# measure.tcl             edge times, phase error and loop checks
# ============================================================================

namespace eval measure {}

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

# ---- pump correction sign --------------------------------------------------------

# A late feedback edge (error above the lock point) must add charge to the
# filter, which raises the oscillator's frequency; an early one must remove it.
# Cycles within the dead band of the lock point are not judged.
proc measure::sign_errors {errors charges lock deadband} {
    if {[llength $errors] != [llength $charges]} {
        error "measure: [llength $errors] errors against [llength $charges] charges"
    }
    set wrong 0
    set judged 0
    foreach e $errors q $charges {
        set offset [expr {$e - $lock}]
        if {abs($offset) <= $deadband} continue
        incr judged
        if {$offset * $q <= 0} { incr wrong }
    }
    return [list $wrong $judged]
}

# Phase error at which the pump's net charge a cycle is zero, from the
# least-squares line q = slope * (e - e0) through (error, charge) pairs.
# Returns {e0 slope}. A slope that is not positive has no balance point.
proc measure::balance_point {errors charges} {
    if {[llength $errors] != [llength $charges]} {
        error "measure: [llength $errors] errors against [llength $charges] charges"
    }
    set n [llength $errors]
    if {$n < 3} { error "measure: a balance point needs three or more cycles" }
    set e_mean [mean $errors]
    set q_mean [mean $charges]
    set see 0.0
    set seq 0.0
    foreach e $errors q $charges {
        set see [expr {$see + ($e - $e_mean) ** 2}]
        set seq [expr {$seq + ($e - $e_mean) * ($q - $q_mean)}]
    }
    if {$see <= 0} { error "measure: the errors do not vary, so no balance point" }
    set slope [expr {$seq / $see}]
    if {$slope <= 0} {
        error "measure: charge falls as the error grows (slope $slope), so no balance point"
    }
    return [list [expr {$e_mean - $q_mean / $slope}] $slope]
}

# ---- statistics and held error ------------------------------------------------

proc measure::mean {values} {
    if {[llength $values] == 0} { error "measure: mean of nothing" }
    set sum 0.0
    foreach v $values { set sum [expr {$sum + $v}] }
    return [expr {$sum / [llength $values]}]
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
