#!/usr/bin/env tclsh
# ============================================================================
# vco_temperature_post.tcl  window margin of a band kept over temperature
# ============================================================================
#
# Usage: tclsh scripts/vco_temperature_post.tcl [FILE]
# FILE defaults to vco_temperature.txt in $SIGNOFF_DIR, else in the current
# folder.

source [file join [file dirname [file normalize [info script]]] vco_post.tcl]

namespace eval vco_temperature {
    variable directions  {0 cold_to_hot 1 hot_to_cold}
    variable fit_half_v  0.15
}

# ---- result table ------------------------------------------------------------

# Returns a dict with "step", "target", "channel" and, for each direction,
# "search" (band -> frequency at the first extreme), "chosen" and "pairs"
# ({vctrl frequency} of the chosen band at the second extreme).
proc vco_temperature::read_table {path} {
    variable directions
    set text [textfile::contents $path vco_temperature "result file"]

    set table [dict create step "" target "" channel ""]
    set periods {}
    foreach record [textfile::records $text] {
        lassign $record row line fields
        set garbled "vco_temperature: $path line $row is garbled: '$line'"
        set numbers [lrange $fields 1 end]
        foreach number $numbers {
            if {![string is double -strict $number]} { error $garbled }
        }
        set direction [lindex $numbers 0]
        set known [expr {[lindex $fields 0] in {step target}
                         || [dict exists $directions $direction]}]
        if {!$known} { error $garbled }
        switch -- [lindex $fields 0] {
            step {
                if {[llength $numbers] != 1 || [dict get $table step] ne ""} { error $garbled }
                dict set table step [lindex $numbers 0]
            }
            target {
                if {[llength $numbers] != 2 || [dict get $table target] ne ""} { error $garbled }
                lassign $numbers target channel
                dict set table target $target
                dict set table channel $channel
            }
            condition {
                if {[llength $numbers] != 5} { error $garbled }
                dict set table $direction condition [lrange $numbers 1 end]
            }
            search {
                lassign $numbers - band frequency
                if {[llength $numbers] != 3 || ![string is integer -strict $band]
                        || $band < 0 || $band > 31 || $frequency <= 0} {
                    error $garbled
                }
                dict set table $direction search $band $frequency
            }
            chosen {
                lassign $numbers - band
                if {[llength $numbers] != 2 || ![string is integer -strict $band]
                        || [dict exists $table $direction chosen]} {
                    error $garbled
                }
                dict set table $direction chosen $band
            }
            period {
                lassign $numbers - t_first t_second vctrl gate
                if {[llength $numbers] != 5 || $t_first <= 0 || $t_second <= $t_first} {
                    error $garbled
                }
                if {[dict exists $periods $direction]
                        && [lsearch -exact -index 1 [dict get $periods $direction] $t_first] >= 0} {
                    continue
                }
                dict lappend periods $direction [list $vctrl $t_first $t_second $gate]
            }
            default {
                error $garbled
            }
        }
    }

    foreach key {step target} {
        if {[dict get $table $key] eq ""} {
            error "vco_temperature: $path gives no $key"
        }
    }
    dict for {direction name} $directions {
        foreach key {condition chosen} {
            if {![dict exists $table $direction $key]} {
                error "vco_temperature: $path has no $key row for $name"
            }
        }
        set chosen [dict get $table $direction chosen]
        foreach band [list [expr {$chosen - 1}] $chosen [expr {$chosen + 1}]] {
            if {$band < 0 || $band > 31} { continue }
            if {![dict exists $table $direction search $band]} {
                error "vco_temperature: $path has no search frequency of band $band for $name"
            }
        }
        if {![dict exists $periods $direction]} {
            error "vco_temperature: $path has no ramp for $name"
        }
        dict set table $direction pairs \
            [vco_post::pairs_of [dict get $periods $direction] [dict get $table step]]
    }
    return $table
}

# ---- figures -----------------------------------------------------------------

# Band search keeps the chosen band for every channel between the midpoints
# to its neighbours at the target, so both midpoints are carried to the
# other extreme. A band at the end of the bank keeps its own frequency there.
proc vco_temperature::channel_edges {table direction} {
    set search [dict get $table $direction search]
    set chosen [dict get $table $direction chosen]
    set here [dict get $search $chosen]
    set edges {}
    foreach neighbour [list [expr {$chosen - 1}] [expr {$chosen + 1}]] {
        if {[dict exists $search $neighbour]} {
            lappend edges [expr {($here + [dict get $search $neighbour]) / 2}]
        } else {
            lappend edges $here
        }
    }
    return [lsort -real $edges]
}

# Margin to the window in volts for one direction, and the two vctrl values.
# A channel that the ramp does not reach is given the end of the ramp. The
# ramp passes the window by 0.1 V, so such a case still prints a failing
# margin, though a smaller one than the truth.
proc vco_temperature::margin {table direction} {
    variable fit_half_v
    lassign $vco_post::window window_low window_high
    set pairs [dict get $table $direction pairs]
    set sorted [lsort -real -index 0 $pairs]
    set ramp_low  [lindex $sorted 0 0]
    set ramp_high [lindex $sorted end 0]
    set f_ramp_low  [lindex [vco_post::local_fit $pairs [expr {$ramp_low + $fit_half_v / 2}] $fit_half_v] 0]
    set f_ramp_high [lindex [vco_post::local_fit $pairs [expr {$ramp_high - $fit_half_v / 2}] $fit_half_v] 0]
    if {$ramp_low > $window_low - 0.1 || $ramp_high < $window_high + 0.1} {
        error "vco_temperature: the ramp ($ramp_low to $ramp_high V) does not pass the window by 0.1 V"
    }
    if {$f_ramp_high <= $f_ramp_low} {
        error "vco_temperature: the chosen band does not rise over the ramp"
    }
    set found {}
    foreach edge [channel_edges $table $direction] {
        set vctrl [vco_post::vctrl_at $pairs $edge $fit_half_v]
        if {$vctrl eq ""} {
            set vctrl [expr {$edge < $f_ramp_low ? $ramp_low : $ramp_high}]
        }
        lappend found $vctrl
    }
    lassign $found vctrl_low vctrl_high
    set margin [expr {min($vctrl_low - $window_low, $window_high - $vctrl_high)}]
    return [list $margin $vctrl_low $vctrl_high]
}

proc vco_temperature::figures {table} {
    variable directions
    set figures [dict create]
    set least Inf
    dict for {direction name} $directions {
        lassign [margin $table $direction] margin vctrl_low vctrl_high
        set least [expr {min($least, $margin)}]
        dict set figures ${name}_band      [dict get $table $direction chosen]
        dict set figures ${name}_low_v     $vctrl_low
        dict set figures ${name}_high_v    $vctrl_high
        dict set figures ${name}_margin_mv [expr {1000 * $margin}]
    }
    dict set figures window_margin_mv [expr {1000 * $least}]
    return $figures
}

# ---- main --------------------------------------------------------------------

proc vco_temperature::main {argv} {
    set path [lindex $argv 0]
    if {$path eq ""} {
        set folder [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : [pwd]}]
        set path [file join $folder vco_temperature.txt]
    }
    dict for {name value} [figures [read_table $path]] {
        puts [format "%-24s = %.6g" $name $value]
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {vco_temperature::main $::argv} message]} {
        puts stderr $message
        exit 1
    }
}
