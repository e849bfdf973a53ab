#!/usr/bin/env tclsh
# ============================================================================
# vco_post.tcl            oscillator tuning curves, overlap, gain and pushing
# ============================================================================
#
# Usage: tclsh scripts/vco_post.tcl [FILE [CURVES]]
# FILE defaults to vco_bands.txt in $SIGNOFF_DIR, and the curve points then go
# to vco_curves.txt beside it. Given CURVES, they go there.

source [file join [file dirname [file normalize [info script]]] textfile.tcl]

namespace eval vco_post {
    variable bands       32
    variable window      {0.30 0.85}
    variable points      6
    variable lock_hz     4.5e9
    variable fit_half_v  0.15
    variable fit_least   4
}

# ---- local fit ---------------------------------------------------------------

# Solves the square system a x = b by Gaussian elimination with pivoting.
proc vco_post::solve {a b} {
    set n [llength $b]
    for {set col 0} {$col < $n} {incr col} {
        set pivot $col
        for {set row [expr {$col + 1}]} {$row < $n} {incr row} {
            if {abs([lindex $a $row $col]) > abs([lindex $a $pivot $col])} {
                set pivot $row
            }
        }
        if {abs([lindex $a $pivot $col]) < 1e-300} {
            error "vco_post: singular fit"
        }
        if {$pivot != $col} {
            set swap [lindex $a $col]
            lset a $col [lindex $a $pivot]
            lset a $pivot $swap
            set swap [lindex $b $col]
            lset b $col [lindex $b $pivot]
            lset b $pivot $swap
        }
        for {set row [expr {$col + 1}]} {$row < $n} {incr row} {
            set factor [expr {[lindex $a $row $col] / [lindex $a $col $col]}]
            for {set k $col} {$k < $n} {incr k} {
                lset a $row $k [expr {[lindex $a $row $k] - $factor * [lindex $a $col $k]}]
            }
            lset b $row [expr {[lindex $b $row] - $factor * [lindex $b $col]}]
        }
    }
    set x [lrepeat $n 0.0]
    for {set row [expr {$n - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $b $row]
        for {set k [expr {$row + 1}]} {$k < $n} {incr k} {
            set sum [expr {$sum - [lindex $a $row $k] * [lindex $x $k]}]
        }
        lset x $row [expr {$sum / [lindex $a $row $row]}]
    }
    return $x
}

# Frequency and slope at v0 from a quadratic fitted to the (vctrl, frequency)
# pairs within half_width of v0. Fails with fewer than fit_least pairs there.
proc vco_post::local_fit {pairs v0 {half_width ""}} {
    variable fit_half_v
    variable fit_least
    if {$half_width eq ""} { set half_width $fit_half_v }
    set sums [lrepeat 5 0.0]
    set moments [lrepeat 3 0.0]
    set count 0
    foreach pair $pairs {
        lassign $pair v f
        set x [expr {$v - $v0}]
        if {abs($x) > $half_width} { continue }
        incr count
        for {set k 0} {$k < 5} {incr k} {
            lset sums $k [expr {[lindex $sums $k] + $x ** $k}]
        }
        for {set k 0} {$k < 3} {incr k} {
            lset moments $k [expr {[lindex $moments $k] + $f * $x ** $k}]
        }
    }
    if {$count < $fit_least} {
        error "vco_post: $count periods within [expr {1000 * $half_width}] mV of $v0 V, not $fit_least"
    }
    set matrix {}
    for {set row 0} {$row < 3} {incr row} {
        lappend matrix [lrange $sums $row [expr {$row + 2}]]
    }
    lassign [solve $matrix $moments] f slope
    return [list $f $slope]
}

# vctrl at which the fitted curve reaches frequency, searched over the span
# of the pairs. Returns "" when the curve does not reach it there.
proc vco_post::vctrl_at {pairs frequency {half_width ""}} {
    variable fit_half_v
    if {$half_width eq ""} { set half_width $fit_half_v }
    set sorted [lsort -real -index 0 $pairs]
    set low  [expr {[lindex $sorted 0 0] + $half_width / 2}]
    set high [expr {[lindex $sorted end 0] - $half_width / 2}]
    set f_low  [lindex [local_fit $pairs $low $half_width] 0]
    set f_high [lindex [local_fit $pairs $high $half_width] 0]
    if {($frequency - $f_low) * ($frequency - $f_high) > 0} { return "" }

    # bisection, since the quadratic pieces need not join smoothly
    for {set i 0} {$i < 40} {incr i} {
        set middle [expr {($low + $high) / 2}]
        set f_middle [lindex [local_fit $pairs $middle $half_width] 0]
        if {($frequency - $f_low) * ($frequency - $f_middle) <= 0} {
            set high $middle
        } else {
            set low $middle
            set f_low $f_middle
        }
    }
    return [expr {($low + $high) / 2}]
}

# ---- result table ------------------------------------------------------------

# Frequency of one period from two rising crossings. The trapezoidal rule runs
# an LC tank slow at a fixed step h, so the count is mapped back through
# f = tan(pi f_num h)/(pi h).
proc vco_post::period_frequency {t_first t_second step} {
    set f_num [expr {1.0 / ($t_second - $t_first)}]
    set pi [expr {acos(-1.0)}]
    return [expr {tan($pi * $f_num * $step) / ($pi * $step)}]
}

# Pairs {vctrl frequency} from periods {vctrl t_first t_second gate}. The
# varactor's bias is gate minus vctrl, so each vctrl is moved by the rise of
# the gate over its value in the earliest period, which precedes the ramp.
proc vco_post::pairs_of {periods step} {
    set periods [lsort -real -index 1 $periods]
    set gate_static [lindex $periods 0 3]
    set pairs {}
    foreach period $periods {
        lassign $period vctrl t_first t_second gate
        lappend pairs [list [expr {$vctrl - ($gate - $gate_static)}] \
                            [period_frequency $t_first $t_second $step]]
    }
    return $pairs
}

# Returns a dict with keys "step", "runs" (run -> kind band supply stress
# amplitude) and "pairs" (run -> list of {vctrl frequency}). Fails on a
# missing file, a garbled or repeated row, a run without periods, or a
# missing band.
proc vco_post::read_table {path} {
    variable bands
    set text [textfile::contents $path vco_post "band file"]

    set table [dict create step "" runs {} pairs {}]
    set periods {}
    foreach record [textfile::records $text] {
        lassign $record row line fields
        set garbled "vco_post: $path line $row is garbled: '$line'"
        switch -- [lindex $fields 0] {
            step {
                lassign $fields - step
                if {[llength $fields] != 2 || ![string is double -strict $step] || $step <= 0
                        || [dict get $table step] ne ""} {
                    error $garbled
                }
                dict set table step $step
            }
            period {
                lassign $fields - run t_first t_second vctrl gate
                if {[llength $fields] != 6 || ![string is integer -strict $run]
                        || ![string is double -strict $t_first]
                        || ![string is double -strict $t_second]
                        || ![string is double -strict $vctrl]
                        || ![string is double -strict $gate]
                        || $t_first <= 0 || $t_second <= $t_first} {
                    error $garbled
                }
                # two start times inside one period find the same period twice
                if {[dict exists $periods $run]
                        && [lsearch -exact -index 1 [dict get $periods $run] $t_first] >= 0} {
                    continue
                }
                dict lappend periods $run [list $vctrl $t_first $t_second $gate]
            }
            run {
                lassign $fields - run kind band supply stress amplitude
                if {[llength $fields] != 7 || ![string is integer -strict $run]
                        || $kind ni {band push}
                        || ![string is integer -strict $band]
                        || ![string is double -strict $supply]
                        || ![string is double -strict $stress]
                        || ![string is double -strict $amplitude]} {
                    error $garbled
                }
                if {$band < 0 || $band >= $bands} {
                    error "vco_post: $path line $row: band $band is outside 0 to [expr {$bands - 1}]"
                }
                if {[dict exists $table runs $run]} {
                    error "vco_post: $path line $row: run $run is given twice"
                }
                dict set table runs $run [dict create kind $kind band $band supply $supply \
                    stress $stress amplitude $amplitude]
            }
            default {
                error $garbled
            }
        }
    }

    if {[dict get $table step] eq ""} {
        error "vco_post: $path gives no time step"
    }
    set step [dict get $table step]
    dict for {run entry} [dict get $table runs] {
        if {![dict exists $periods $run]} {
            error "vco_post: $path has no periods for run $run"
        }
        dict set table pairs $run [pairs_of [dict get $periods $run] $step]
    }
    dict for {run -} $periods {
        if {![dict exists $table runs $run]} {
            error "vco_post: $path has periods for run $run but no run row"
        }
    }

    for {set band 0} {$band < $bands} {incr band} {
        if {[llength [runs_of $table band $band]] != 1} {
            error "vco_post: $path has [llength [runs_of $table band $band]] runs for band $band, not 1"
        }
    }
    if {[llength [runs_of $table push]] != 2} {
        error "vco_post: $path holds [llength [runs_of $table push]] pushing runs, not 2"
    }
    return $table
}

# runs of one kind, and of one band if given
proc vco_post::runs_of {table kind {band ""}} {
    set found {}
    dict for {run entry} [dict get $table runs] {
        if {[dict get $entry kind] ne $kind} { continue }
        if {$band ne "" && [dict get $entry band] != $band} { continue }
        lappend found $run
    }
    return $found
}

# ---- figures -----------------------------------------------------------------

# control voltages at which every band is read, ends of the window included
proc vco_post::grid {} {
    variable window
    variable points
    lassign $window low high
    set grid {}
    for {set i 0} {$i < $points} {incr i} {
        lappend grid [expr {$low + ($high - $low) * $i / ($points - 1)}]
    }
    return $grid
}

# band -> list of {vctrl frequency slope} over the grid
proc vco_post::curves {table} {
    variable bands
    set curves {}
    for {set band 0} {$band < $bands} {incr band} {
        set pairs [dict get $table pairs [runs_of $table band $band]]
        set curve {}
        foreach vctrl [grid] {
            lappend curve [list $vctrl {*}[local_fit $pairs $vctrl]]
        }
        dict set curves $band $curve
    }
    return $curves
}

proc vco_post::figures {table} {
    variable bands
    variable window
    variable lock_hz
    set curves [curves $table]

    # coverage, and each band's gain against its own smallest
    set low  Inf
    set high -Inf
    set ratio_gain 0
    set range {}
    dict for {band curve} $curves {
        set frequencies {}
        set slopes {}
        foreach point $curve {
            lassign $point - frequency slope
            lappend frequencies $frequency
            lappend slopes $slope
        }
        set bottom [tcl::mathfunc::min {*}$frequencies]
        set top    [tcl::mathfunc::max {*}$frequencies]
        dict set range $band [list $bottom $top]
        set low  [expr {min($low, $bottom)}]
        set high [expr {max($high, $top)}]
        set least [tcl::mathfunc::min {*}$slopes]
        if {$least <= 0} {
            error "vco_post: band $band does not rise across the window"
        }
        set ratio_gain [expr {max($ratio_gain, [tcl::mathfunc::max {*}$slopes] / $least)}]
    }

    # Adjacent codes are compared whichever way the frequency runs with the
    # code. The step is the wider of the two window ends, and it is held
    # against the narrower of the two spans.
    set overlap Inf
    set ratio_step 0
    for {set band 0} {$band < $bands - 1} {incr band} {
        set next [expr {$band + 1}]
        lassign [dict get $range $band] bottom top
        lassign [dict get $range $next] next_bottom next_top
        set overlap [expr {min($overlap, min($top, $next_top) - max($bottom, $next_bottom))}]
        set step 0
        foreach end {0 end} {
            set here  [lindex [dict get $curves $band] $end 1]
            set there [lindex [dict get $curves $next] $end 1]
            set step [expr {max($step, abs($there - $here))}]
        }
        set span [expr {min($top - $bottom, $next_top - $next_bottom)}]
        set ratio_step [expr {max($ratio_step, $step / $span)}]
    }

    # gain where the lock point lies nearest the middle of the window
    lassign $window window_low window_high
    set middle [expr {($window_low + $window_high) / 2}]
    set lock_vctrl ""
    for {set band 0} {$band < $bands} {incr band} {
        set pairs [dict get $table pairs [runs_of $table band $band]]
        lassign [dict get $range $band] bottom top
        if {$lock_hz < $bottom || $lock_hz > $top} { continue }
        set vctrl [vctrl_at $pairs $lock_hz]
        if {$vctrl eq "" || $vctrl < $window_low || $vctrl > $window_high} { continue }
        if {$lock_vctrl eq "" || abs($vctrl - $middle) < abs($lock_vctrl - $middle)} {
            set lock_vctrl $vctrl
            set lock_band $band
            set lock_gain [lindex [local_fit $pairs $vctrl] 1]
        }
    }
    if {$lock_vctrl eq ""} {
        error "vco_post: no band reaches [expr {$lock_hz / 1e9}] GHz inside the window"
    }

    # supply pushing at the middle of the window
    lassign [runs_of $table push] first second
    set supply_first  [dict get $table runs $first supply]
    set supply_second [dict get $table runs $second supply]
    if {abs($supply_second - $supply_first) < 1e-3} {
        error "vco_post: the pushing runs share one supply"
    }
    set f_first  [lindex [local_fit [dict get $table pairs $first] $middle] 0]
    set f_second [lindex [local_fit [dict get $table pairs $second] $middle] 0]
    set pushing [expr {($f_second - $f_first) / ($supply_second - $supply_first)}]

    set stress {}
    set amplitude {}
    dict for {run entry} [dict get $table runs] {
        lappend stress [dict get $entry stress]
        lappend amplitude [dict get $entry amplitude]
    }
    return [dict create \
        f_low_ghz          [expr {$low / 1e9}] \
        f_high_ghz         [expr {$high / 1e9}] \
        overlap_min_mhz    [expr {$overlap / 1e6}] \
        step_to_span_max   $ratio_step \
        kvco_ratio_max     $ratio_gain \
        kvco_mhz_per_v     [expr {$lock_gain / 1e6}] \
        lock_band          $lock_band \
        lock_vctrl_v       $lock_vctrl \
        pushing_mhz_per_v  [expr {$pushing / 1e6}] \
        stress_max_v       [tcl::mathfunc::max {*}$stress] \
        amplitude_max_v    [tcl::mathfunc::max {*}$amplitude]]
}

# one row a band and grid point, for the tuning-curve plot
proc vco_post::write_curves {table path} {
    set fh [open $path w]
    puts $fh "# band vctrl_v frequency_hz slope_hz_per_v"
    dict for {band curve} [curves $table] {
        foreach point $curve {
            puts $fh [format "%d %.4f %.6e %.6e" $band {*}$point]
        }
    }
    close $fh
}

# ---- main --------------------------------------------------------------------

proc vco_post::main {argv} {
    lassign $argv path curves
    if {$path eq ""} {
        set folder [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : [pwd]}]
        set path [file join $folder vco_bands.txt]
        set curves [file join $folder vco_curves.txt]
    }
    set table [read_table $path]
    set figures [figures $table]
    if {$curves ne ""} {
        write_curves $table $curves
    }
    dict for {name value} $figures {
        puts [format "%-18s = %.6g" $name $value]
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {vco_post::main $::argv} message]} {
        puts stderr $message
        exit 1
    }
}
