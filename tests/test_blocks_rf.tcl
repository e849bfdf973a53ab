# ============================================================================
# test_blocks_rf.tcl      tests of the blocks bench's rf measurements
# ============================================================================

package require tcltest
namespace import ::tcltest::*
package require json
package require json::write

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts measure.tcl]
source [file join $root scripts blocks_rf.tcl]
set cases [file join $root tests cases]
set pi 3.14159265358979

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc relative {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# ---- synthetic waveforms ---------------------------------------------------------

# Rising edges of a tank whose period is set per stretch: {t_end period ...}.
proc edges_of {stretches} {
    set edges {}
    set t 0.0
    foreach {t_end period} $stretches {
        while {$t < $t_end} {
            lappend edges $t
            set t [expr {$t + $period}]
        }
    }
    return $edges
}

# Sampled differential sine on tankp (tankn at its negative), as a table.
proc tank_table {frequency step stop {peak 0.4}} {
    set times {}
    set p {}
    set n {}
    for {set i 0} {$i * $step <= $stop} {incr i} {
        set t [expr {$i * $step}]
        set v [expr {$peak * sin(2 * $::pi * $frequency * $t)}]
        lappend times $t
        lappend p [expr {0.6 + $v}]
        lappend n [expr {0.6 - $v}]
    }
    return [dict create time $times v(tankp) $p v(tankn) $n]
}

# ---- frequency ---------------------------------------------------------------

test trap-known "the trapezoidal correction inverts the rule's phase error" -body {
    set h 4.44e-12
    set f 4.5e9
    set raw [expr {atan($::pi * $f * $h) / ($::pi * $h)}]
    list [relative [blocks::rf::trap_corrected $raw $h] $f 1e-12] [expr {$raw < $f}]
} -result {1 1}

test trap-garbled "a step of half a period or more fails" -body {
    blocks::rf::trap_corrected 4.5e9 1.2e-10
} -returnCodes error -match glob -result "*cannot correct*"

test window-even "the count is cut to an even number of periods" -body {
    # periods alternate 200 and 250 ps, as a divide-by-two kick would make them
    set edges {}
    set t 0.0
    for {set k 0} {$k < 12} {incr k} {
        lappend edges $t
        set t [expr {$t + ($k % 2 ? 250e-12 : 200e-12)}]
    }
    # edges 0 to 4 hold four periods (900 ps); a fifth would bias the mean
    set f [blocks::rf::window_frequency $edges 0.0 1.0e-9 1e-13]
    relative $f [blocks::rf::trap_corrected [expr {4 / 900e-12}] 1e-13] 1e-9
} -result 1

test window-short "fewer than two periods in the window fail" -body {
    blocks::rf::window_frequency {0 2e-10 4e-10} 1e-10 5e-10 1e-12
} -returnCodes error -match glob -result "*tank edges between*"

test tank-edges "a sampled tank gives its frequency" -body {
    set table [tank_table 4.5e9 1e-12 3e-9]
    set edges [blocks::rf::tank_edges $table]
    set f [expr {([llength $edges] - 1) / ([lindex $edges end] - [lindex $edges 0])}]
    relative $f 4.5e9 1e-4
} -result 1

test tank-garbled "a garbled tank table fails" -body {
    blocks::rf::tank_edges [measure::read_table [file join $cases blocks_rf_tank_garbled.txt]]
} -returnCodes error -match glob -result "*not a number*"

test tank-missing "a table without a tank column fails" -body {
    blocks::rf::tank_edges [measure::read_table [file join $cases blocks_rf_tank_missing.txt]]
} -returnCodes error -match glob -result "*no column*"

# ---- band table ---------------------------------------------------------------

# f = 4.2 GHz + 20 MHz a band at vmid puts 4.4 GHz on band 10 and 4.6 GHz on 20.
test bands-range "bands span the channels with a margin, evenly at most five apart" -body {
    blocks::rf::table_bands [list {0 16 31} [lmap b {0 16 31} {expr {4.2e9 + 20e6 * $b}}]]
} -result {9 13 17 21}

test bands-order "the probe's order does not matter" -body {
    blocks::rf::table_bands [list {31 0 16} [lmap b {31 0 16} {expr {4.2e9 + 20e6 * $b}}]]
} -result {9 13 17 21}

test bands-falling "a bank whose frequency falls with the code gives the same span" -body {
    blocks::rf::table_bands [list {0 16 31} [lmap b {0 16 31} {expr {4.8e9 - 20e6 * $b}}]]
} -result {9 13 17 21}

test bands-edge "a channel beyond the bank takes the nearer end" -body {
    blocks::rf::table_bands [list {0 16 31} [lmap b {0 16 31} {expr {4.45e9 + 5e6 * $b}}]]
} -result {0 4 9 13 18 22 27 31}

test bands-garbled "a probe without three bands fails" -body {
    blocks::rf::table_bands {{0 31} {4.2e9 4.8e9}}
} -returnCodes error -match glob -result "*three bands*"

test schedule-sweep "bands sweep up, then down, with start-up and settling" -body {
    set plan [blocks::rf::schedule {3 7} {0.3 0.85}]
    list [lmap p $plan {lrange $p 0 1}] \
        [near [lindex $plan 0 3] 4.1e-9 1e-15] [near [lindex $plan 2 3] 9.3e-9 1e-15] \
        [near [lindex $plan 3 3] 10.9e-9 1e-15]
} -result {{{3 0.3} {3 0.85} {7 0.85} {7 0.3}} 1 1 1}

test voltages "five control voltages span the window" -body {
    lmap v [blocks::rf::table_voltages] {format %.4f $v}
} -result {0.3000 0.4375 0.5750 0.7125 0.8500}

test sources-known "band bits in binary, least significant first, and vctrl steps" -body {
    set ::vdd 1.2
    lassign [blocks::rf::schedule_sources {{3 0.3 0.0 4e-9} {3 0.85 4e-9 5.6e-9} {4 0.85 5.6e-9 9.2e-9}}] bits volts
    list [dict get $bits 0] [dict get $bits 2] [dict get $bits 4] $volts
} -result {{0 1.2 5.600000e-09 1.2 5.650000e-09 0} {0 0 5.600000e-09 0 5.650000e-09 1.2} {0 0 5.600000e-09 0 5.650000e-09 0} {0 0.3 4.000000e-09 0.3 4.050000e-09 0.85}}

test table-known "each plateau's frequency lands on its band and voltage" -body {
    set plan [blocks::rf::schedule {5 9} {0.3 0.85}]
    set stretches {}
    foreach item $plan {
        lassign $item band v start stop
        lappend stretches $stop [expr {1.0 / (4.0e9 + 20e6 * $band + 100e6 * $v)}]
    }
    set table [blocks::rf::band_table [edges_of $stretches] $plan 1e-15]
    set out {}
    dict for {band row} $table {
        lassign $row volts freqs
        lappend out $band $volts [lmap f $freqs {format %.2f [expr {$f / 1e6}]}]
    }
    set out
} -result {5 {0.3 0.85} {4130.00 4185.00} 9 {0.3 0.85} {4210.00 4265.00}}

# ---- impulse sensitivity ------------------------------------------------------

test kick-plan "kicks step through the period and alternate in sign" -body {
    set plan [blocks::rf::kick_plan 200e-12]
    set gaps {}
    foreach a [lrange $plan 0 end-1] b [lrange $plan 1 end] {
        lappend gaps [format %.3f [expr {([lindex $b 0] - [lindex $a 0]) / 200e-12}]]
    }
    list [llength $plan] [lsort -unique $gaps] [lsort -unique [lmap p $plan {lindex $p 1}]] \
        [lmap p [lrange $plan 0 1] {lindex $p 1}]
} -result {20 4.050 {-1 1} {1 -1}}

# Edges of a tank with a drifting period and a known step after each kick.
proc kicked_edges {period drift kick_times steps} {
    set edges {}
    set t 0.0
    for {set n 0} {$n < 160} {incr n} {
        set shift 0.0
        foreach k $kick_times s $steps {
            if {$t > $k} { set shift [expr {$shift + $s}] }
        }
        lappend edges [expr {$t + $shift}]
        set t [expr {$t + $period * (1.0 + $drift * $n)}]
    }
    return $edges
}

test kick-steps "steps after kicks are found under a drifting period" -body {
    set period 220e-12
    set kicks {}
    set steps {}
    for {set k 0} {$k < 8} {incr k} {
        lappend kicks [expr {(10 + 12 * $k + 0.3) * $period}]
        lappend steps [expr {($k % 2 ? -1 : 1) * (0.2e-12 + 0.05e-12 * $k)}]
    }
    set found [blocks::rf::kick_steps [kicked_edges $period 2e-6 $kicks $steps] $kicks 2]
    set worst 0.0
    foreach f $found s $steps { set worst [expr {max($worst, abs($f - $s))}] }
    expr {$worst < 2e-15}
} -result 1

test kick-steps-few "too few edges ahead of the first kick fail" -body {
    blocks::rf::kick_steps [edges_of {3e-9 220e-12}] {0.5e-9 1.5e-9} 2
} -returnCodes error -match glob -result "*before the first kick*"

# Edges whose period grows by step after every period from base.
proc ramped_edges {base step count} {
    set edges {}
    set t 0.0
    for {set n 0} {$n < $count} {incr n} {
        lappend edges $t
        set t [expr {$t + $base + $step * $n}]
    }
    return $edges
}

test settled-known "two stretches of six periods on a growing period" -body {
    set edges [ramped_edges 220e-12 0.01e-12 30]
    lassign [blocks::rf::settled_periods $edges [expr {[lindex $edges 20] + 1e-12}] 6] earlier later
    # periods 8 to 13, then 14 to 19
    list [near $earlier 220.105e-12 1e-16] [near $later 220.165e-12 1e-16]
} -result {1 1}

test settled-falling "a shrinking period gives the later stretch shorter" -body {
    set edges [ramped_edges 220e-12 -0.01e-12 30]
    lassign [blocks::rf::settled_periods $edges [expr {[lindex $edges 20] + 1e-12}] 6] earlier later
    expr {$later < $earlier}
} -result 1

test settled-short "too few edges ahead of the kicks fail" -body {
    blocks::rf::settled_periods [ramped_edges 220e-12 0 10] 3e-9 6
} -returnCodes error -match glob -result "*need 13*"

# Steps of alternating sign on a smooth ISF, plus a part common to both signs.
proc alternating_steps {common} {
    set steps {}
    for {set k 0} {$k < 20} {incr k} {
        set sign [expr {$k % 2 ? -1 : 1}]
        lappend steps [expr {$sign * 0.6e-12 * cos(2 * $::pi * $k / 20.0) + $common}]
    }
    return $steps
}

test common-known "a common part of 0.1 ps is found under 0.6 ps steps" -body {
    lassign [blocks::rf::common_step [alternating_steps 0.1e-12]] common spread
    list [near $common 0.1e-12 0.01e-12] [relative $spread [expr {sqrt(0.18e-24 + 0.01e-24)}] 0.02]
} -result {1 1}

test common-sign "a negative common part keeps its sign" -body {
    lassign [blocks::rf::common_step [alternating_steps -0.1e-12]] common
    near $common -0.1e-12 0.01e-12
} -result 1

test common-none "steps that follow their sign alone share nothing" -body {
    lassign [blocks::rf::common_step [alternating_steps 0.0]] common
    expr {abs($common) < 0.01e-12}
} -result 1

test common-garbled "a step that is not a number fails" -body {
    blocks::rf::common_step {0.1e-12 abc 0.2e-12}
} -returnCodes error -match glob -result "*not a number*"

test common-short "a single step fails" -body {
    blocks::rf::common_step {0.1e-12}
} -returnCodes error -match glob -result "*need two or more*"

# Period of a tank that settles as 1 - 0.0007 exp(-t / 2 ns), as the
# oscillator did after start-up, with no charge in the kicks.
proc settling_edges {period stop_ns} {
    set edges {}
    set t 0.0
    while {$t < $stop_ns * 1e-9} {
        lappend edges $t
        set t [expr {$t + $period * (1.0 - 7e-4 * exp(-$t / 2e-9))}]
    }
    return $edges
}

test common-drift "kicks during the settling show a common step, later ones none" -body {
    set period 221.6e-12
    set out {}
    foreach start {3.5e-9 10e-9} {
        set kicks {}
        for {set k 0} {$k < 20} {incr k} { lappend kicks [expr {$start + ($k * 4 + $k / 20.0) * $period}] }
        set steps [blocks::rf::kick_steps [settling_edges $period [expr {$start * 1e9 + 20}]] $kicks 2]
        lassign [blocks::rf::common_step $steps] common
        lappend out [expr {abs($common) > 0.02e-12}]
    }
    set out
} -result {1 0}

test kick-phases "a kick's phase is read from the last rising edge" -body {
    set edges [edges_of {5e-9 200e-12}]
    lmap p [blocks::rf::kick_phases $edges {1.05e-9 2.15e-9}] {format %.3f $p}
} -result {0.250 0.750}

# A positive kick that brings the edges 0.1 ps earlier is a phase advance.
test isf-sign "an earlier edge after a positive kick is a positive ISF" -body {
    set period 200e-12
    set q [blocks::rf::isf_samples {-0.1e-12 -0.1e-12} {1 -1} $period 10e-15 1e-12]
    list [relative [lindex $q 0] [expr {2 * $::pi * 0.1e-12 / $period * 100}] 1e-9] \
        [relative [lindex $q 1] [expr {-2 * $::pi * 0.1e-12 / $period * 100}] 1e-9]
} -result {1 1}

test isf-garbled "a kick without charge fails" -body {
    blocks::rf::isf_samples {0.1e-12} {1} 200e-12 0 1e-12
} -returnCodes error -match glob -result "*must be positive*"

test isf-moments "mean and rms of 0.1 + cos, sampled out of order" -body {
    set phases {}
    set values {}
    foreach k {7 3 15 0 11 19 4 8 12 16 1 5 9 13 17 2 6 10 14 18} {
        set x [expr {$k / 20.0}]
        lappend phases $x
        lappend values [expr {0.1 + cos(2 * $::pi * $x)}]
    }
    lassign [blocks::rf::isf_moments $phases $values] rms dc
    list [near $rms [expr {sqrt(0.01 + 0.5)}] 1e-9] [near $dc 0.1 1e-9]
} -result {1 1}

test isf-moments-short "fewer samples than phases fail" -body {
    blocks::rf::isf_moments {0 0.25 0.5 0.75} {1 0 -1}
} -returnCodes error -match glob -result "*ISF samples*"

test qmax-known "qmax of 1 nH at 4.5 GHz with 0.8 V" -body {
    relative [blocks::rf::qmax 4.5e9 1e-9 0.8] [expr {0.8 / ((2 * $::pi * 4.5e9) ** 2 * 1e-9)}] 1e-12
} -result 1

test coil-known "the coil model gives 1 nH" -body {
    relative [blocks::rf::coil_inductance [file join $root models coil_pi.spice]] 1e-9 1e-12
} -result 1

test coil-garbled "a coil model without ltotal fails" -body {
    blocks::rf::coil_inductance [file join $cases blocks_rf_coil_garbled.spice]
} -returnCodes error -match glob -result "*no ltotal*"

test coil-missing "a missing coil model fails" -body {
    blocks::rf::coil_inductance [file join $cases blocks_rf_no_such_coil.spice]
} -returnCodes error -match glob -result "*no coil model*"

# ---- noise and jitter -----------------------------------------------------------

test noise-known "white level and flicker coefficient from three points" -body {
    set white 2e-22
    set flicker 1e-17
    lassign [blocks::rf::noise_split 1e3 [expr {$white + $flicker / 1e3}] 1e6 [expr {$white + $flicker / 1e6}] \
        4.5e9 [expr {$white + $flicker / 4.5e9}]] w k
    list [relative $w $white 1e-9] [relative $k $flicker 1e-9]
} -result {1 1}

test noise-order "swapped frequencies fail" -body {
    blocks::rf::noise_split 1e6 1e-22 1e3 1e-20 4.5e9 2e-22
} -returnCodes error -match glob -result "*not rising*"

test noise-garbled "a PSD that is not a positive number fails" -body {
    blocks::rf::noise_split 1e3 nan 1e6 1e-22 4.5e9 2e-22
} -returnCodes error -match glob -result "*not positive*"

test slew-known "slope of a 0.1 V/ps ramp at its rising crossings" -body {
    set times {}
    set values {}
    for {set i 0} {$i < 400} {incr i} {
        set t [expr {$i * 1e-12}]
        set phase [expr {fmod($t, 100e-12)}]
        lappend times $t
        lappend values [expr {$phase < 12e-12 ? 0.1e12 * $phase : ($phase < 50e-12 ? 1.2 : 0.0)}]
    }
    relative [blocks::rf::edge_slew $times $values 0.6 0 400e-12] 1e11 1e-9
} -result 1

test slew-falling "falling edges alone give no slope" -body {
    blocks::rf::edge_slew {0 1 2 3} {1.2 0.8 0.4 0.0} 0.6 0 3
} -returnCodes error -match glob -result "*rising edges*"

test jitter-known "six stages of kT/C on 10 fF at 27 C over 10 V/ns" -body {
    set expected [expr {sqrt(6 * 1.380649e-23 * 300.15 / 10e-15) / 1e10}]
    list [relative [blocks::rf::divider_jitter 27 10e-15 1e10 6] $expected 1e-12] \
        [relative [blocks::rf::divider_jitter 125 10e-15 1e10 6] [expr {$expected * sqrt(398.15 / 300.15)}] 1e-12]
} -result {1 1}

test jitter-garbled "a slew that is not positive fails" -body {
    blocks::rf::divider_jitter 27 10e-15 0 6
} -returnCodes error -match glob -result "*must be physical*"

# ---- JSON ----------------------------------------------------------------------

test json-vco "the vco object holds every key, bands in order" -body {
    set table [dict create 9 {{0.3 0.85} {4.3e9 4.35e9}} 5 {{0.3 0.85} {4.2e9 4.25e9}}]
    set data [json::json2dict [blocks::rf::vco_json $table 0.7 0.01 1e-12 2e-22 1e-17]]
    list [lsort [dict keys $data]] [lmap b [dict get $data bands] {dict get $b band}] \
        [dict get $data window_v]
} -result {{bands isf_dc isf_rms noise_flicker_a2 noise_white_a2_hz qmax_c window_v} {5 9} {0.3 0.85}}

test json-divider "the divider object carries its note" -body {
    set data [json::json2dict [blocks::rf::divider_json 1.5e-13 "an estimate"]]
    list [dict get $data jitter_s] [dict get $data note]
} -result {1.5e-13 {an estimate}}

test json-infinite "an infinite figure fails" -body {
    measure::json_number Inf
} -returnCodes error -match glob -result "*not a finite number*"

test json-garbled "a figure that is not a number fails" -body {
    measure::json_number 1.2.3
} -returnCodes error -match glob -result "*not a finite number*"

# ---- framework ------------------------------------------------------------------

# The framework's fail and note come from characterise.tcl, which exits; here
# fail raises an error instead.
proc fail {message} { error "fail: $message" }
proc note {message} {}
source [file join $root scripts blocks.tcl]

# A stand-in model package that prints a given text and exits with a given
# status, in a folder of its own.
proc fake_model {text {status 0}} {
    set folder [makeDirectory fake_model_root]
    file mkdir [file join $folder model]
    makeFile "" [file join $folder model __init__.py]
    makeFile [string cat "import sys\n" "sys.stdout.write(" [list2python $text] ")\n" "sys.exit($status)\n"] \
        [file join $folder model blocks.py]
    return $folder
}

proc list2python {text} {
    return "'[string map {\\ \\\\ ' \\' \n \\n} $text]'"
}

proc model_run {text {status 0}} {
    set saved $::root
    set ::root [fake_model $text $status]
    set code [catch {blocks::run_model params.json} result]
    set ::root $saved
    return -code $code $result
}

set model_good "# model, typ_1p20V_27C\nlock_time_us = 3.7\nbandwidth_mhz = 1.5\npeaking_db = 1.4\njitter_ps = 0.26\nfrac_spur_dbc = -47.3\n"

test model-known "the model's five figures come back in order, with its header" -body {
    # printed out of order
    model_run "[string map {"frac_spur_dbc = -47.3\n" "" "lock_time_us = 3.7\n" ""} $model_good]frac_spur_dbc = -47.3\nlock_time_us = 3.7\n"
} -result {{# model, typ_1p20V_27C} {lock_time_us 3.7 bandwidth_mhz 1.5 peaking_db 1.4 jitter_ps 0.26 frac_spur_dbc -47.3}}

test model-missing "a figure the model did not print fails" -body {
    model_run [string map {"peaking_db = 1.4\n" ""} $model_good]
} -returnCodes error -match glob -result "*printed no peaking_db*"

test model-nan "a figure that is not finite fails" -body {
    model_run [string map {"jitter_ps = 0.26" "jitter_ps = nan"} $model_good]
} -returnCodes error -match glob -result "*jitter_ps = nan*"

test model-header "output without the model's header fails" -body {
    model_run [string map {"# model, typ_1p20V_27C\n" ""} $model_good]
} -returnCodes error -match glob -result "*no \"# model\" line*"

test model-status "a model that exits non-zero fails" -body {
    model_run $model_good 1
} -returnCodes error -match glob -result "*model.blocks failed*"

test parts-missing "a part that leaves out a key fails" -body {
    blocks::part_pairs rf [list vco "{}"]
} -returnCodes error -match glob -result "*returned no \"divider\"*"

test parts-unknown "a part that returns another part's key fails" -body {
    blocks::part_pairs rf [list vco "{}" divider "{}" pump "{}"]
} -returnCodes error -match glob -result "*unknown key \"pump\"*"

test parts-odd "a part that returns an odd list fails" -body {
    blocks::part_pairs core [list filter]
} -returnCodes error -match glob -result "*odd list*"

cleanupTests
