#!/usr/bin/env tclsh
# ============================================================================
# vco_post.tcl            oscillator coverage, overlap, Kvco and stress
# ============================================================================
#
# Usage: tclsh scripts/vco_post.tcl [FILE]
# FILE defaults to vco_bands.txt in $SIGNOFF_DIR, else in the current folder.

namespace eval vco_post {
    variable bands   32
    variable window  {0.30 0.85}
}

# ---- result table ------------------------------------------------------------

# Returns a dict with keys "band" (band -> vctrl -> frequency), "kvco"
# (vctrl -> frequency), "stress" and "amplitude" (lists over every row).
# Fails on a missing file, a garbled or repeated row, or a missing band.
proc vco_post::read_table {path} {
    variable bands
    variable window
    if {![file readable $path]} {
        error "vco_post: no band file at $path"
    }
    set fh [open $path]
    set text [read $fh]
    close $fh

    set table [dict create band {} kvco {} stress {} amplitude {}]
    set row 0
    foreach line [split $text \n] {
        incr row
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} { continue }
        set fields [regexp -all -inline {\S+} $line]
        lassign $fields kind band vctrl frequency stress amplitude
        if {[llength $fields] != 6 || $kind ni {band kvco}
                || ![string is integer -strict $band]
                || ![string is double -strict $vctrl]
                || ![string is double -strict $frequency]
                || ![string is double -strict $stress]
                || ![string is double -strict $amplitude]
                || $frequency <= 0} {
            error "vco_post: $path line $row is garbled: '$line'"
        }

        if {$kind eq "band"} {
            if {$band < 0 || $band >= $bands} {
                error "vco_post: $path line $row: band $band is outside 0 to [expr {$bands - 1}]"
            }
            set end [window_end $vctrl]
            if {$end eq ""} {
                error "vco_post: $path line $row: vctrl $vctrl is not an end of the window ($window)"
            }
            if {[dict exists $table band $band $end]} {
                error "vco_post: $path line $row: band $band at $end V is given twice"
            }
            dict set table band $band $end $frequency
        } else {
            if {[dict exists $table kvco $vctrl]} {
                error "vco_post: $path line $row: the lock point at $vctrl V is given twice"
            }
            dict set table kvco $vctrl $frequency
        }
        dict lappend table stress $stress
        dict lappend table amplitude $amplitude
    }

    for {set band 0} {$band < $bands} {incr band} {
        foreach end $window {
            if {![dict exists $table band $band $end]} {
                error "vco_post: $path has no frequency for band $band at $end V"
            }
        }
    }
    if {[dict size [dict get $table kvco]] != 2} {
        error "vco_post: $path holds [dict size [dict get $table kvco]] lock-point rows, not 2"
    }
    return $table
}

# the window end that a printed vctrl stands for, or "" for none
proc vco_post::window_end {vctrl} {
    variable window
    foreach end $window {
        if {abs($vctrl - $end) < 1e-6} { return $end }
    }
    return ""
}

# ---- figures -----------------------------------------------------------------

# lowest and highest frequency that band reaches over the window
proc vco_post::band_range {table band} {
    set frequencies [dict values [dict get $table band $band]]
    return [list [tcl::mathfunc::min {*}$frequencies] [tcl::mathfunc::max {*}$frequencies]]
}

proc vco_post::figures {table} {
    variable bands
    variable window
    set low  Inf
    set high -Inf
    for {set band 0} {$band < $bands} {incr band} {
        lassign [band_range $table $band] bottom top
        set low  [expr {min($low, $bottom)}]
        set high [expr {max($high, $top)}]
    }

    # Adjacent codes are compared whichever way the frequency runs with the
    # code. The step is the wider of the two window ends, and it is held
    # against the narrower of the two spans.
    set overlap Inf
    set ratio 0
    for {set band 0} {$band < $bands - 1} {incr band} {
        set next [expr {$band + 1}]
        lassign [band_range $table $band] bottom top
        lassign [band_range $table $next] next_bottom next_top
        set overlap [expr {min($overlap, min($top, $next_top) - max($bottom, $next_bottom))}]

        set step 0
        foreach end $window {
            set here  [dict get $table band $band $end]
            set there [dict get $table band $next $end]
            set step [expr {max($step, abs($there - $here))}]
        }
        set span [expr {min($top - $bottom, $next_top - $next_bottom)}]
        if {$span <= 0} {
            error "vco_post: band $band or $next does not tune over the window"
        }
        set ratio [expr {max($ratio, $step / $span)}]
    }

    set points [lsort -real [dict keys [dict get $table kvco]]]
    lassign $points tune_low tune_high
    set kvco [expr {([dict get $table kvco $tune_high] - [dict get $table kvco $tune_low])
                    / ($tune_high - $tune_low)}]

    return [dict create \
        f_low_ghz         [expr {$low / 1e9}] \
        f_high_ghz        [expr {$high / 1e9}] \
        overlap_min_mhz   [expr {$overlap / 1e6}] \
        stress_max_v      [tcl::mathfunc::max {*}[dict get $table stress]] \
        amplitude_max_v   [tcl::mathfunc::max {*}[dict get $table amplitude]] \
        kvco_mhz_per_v    [expr {$kvco / 1e6}] \
        step_to_span_max  $ratio]
}

# ---- main --------------------------------------------------------------------

proc vco_post::main {argv} {
    set path [lindex $argv 0]
    if {$path eq ""} {
        set folder [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : [pwd]}]
        set path [file join $folder vco_bands.txt]
    }
    dict for {name value} [figures [read_table $path]] {
        puts [format "%-17s = %.6g" $name $value]
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {vco_post::main $::argv} message]} {
        puts stderr $message
        exit 1
    }
}
