# ============================================================================
# test_blocks_core.tcl    known answers for the core part's measurements
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts measure.tcl]
source [file join $here .. scripts blocks_core.tcl]
set cases [file join $here cases]

proc near {a b tolerance} { expr {abs($a - $b) <= $tolerance * abs($b)} }

# ---- filter ----------------------------------------------------------------------
proc admittance {r c1 c2 f} {
    set w [expr {2 * acos(-1.0) * $f}]
    set branch [expr {1.0 + ($w * $r * $c1) ** 2}]
    return [list $f [expr {$w ** 2 * $r * $c1 ** 2 / $branch}] [expr {$w * $c2 + $w * $c1 / $branch}]]
}
proc filter_points {r c1 c2} {
    lmap f {10 300e3 1e6} {admittance $r $c1 $c2 $f}
}

test filter-known "R, C1 and C2 come back from their admittance" -body {
    lassign [blocks::core::filter_fit [filter_points 6000 120e-12 6e-12]] r c1 c2
    list [near $r 6000 1e-3] [near $c1 120e-12 1e-3] [near $c2 6e-12 1e-3]
} -result {1 1 1}

test filter-other "a filter with half the resistor and twice C2 is told apart" -body {
    lassign [blocks::core::filter_fit [filter_points 3000 120e-12 12e-12]] r c1 c2
    list [near $r 3000 1e-3] [near $c1 120e-12 1e-3] [near $c2 12e-12 1e-3]
} -result {1 1 1}

test filter-check "a check point off the fitted filter fails" -body {
    set points [filter_points 6000 120e-12 6e-12]
    lassign [lindex $points 2] f g b
    lset points 2 [list $f $g [expr {1.1 * $b}]]
    blocks::core::filter_fit $points
} -returnCodes error -match glob -result "*misses the admittance*"

test filter-garbled "a negative conductance fails" -body {
    set points [filter_points 6000 120e-12 6e-12]
    lset points 1 1 -1e-4
    blocks::core::filter_fit $points
} -returnCodes error -match glob -result "*not that of R-C1*"

test filter-count "two points are not enough" -body {
    blocks::core::filter_fit [lrange [filter_points 6000 120e-12 6e-12] 0 1]
} -returnCodes error -match glob -result "*three points*"

# ---- pump DC currents --------------------------------------------------------------
test window-up "up currents keep their sign and order" -body {
    lassign [blocks::core::window_currents [file join $cases blocks_core_pump_up.txt] 1] volts currents
    list [llength $volts] [near [lindex $currents 0] 2.1e-4 1e-9] [near [lindex $currents end] 2.375e-4 1e-9]
} -result {7 1 1}

test window-dn "dn currents come out positive" -body {
    lassign [blocks::core::window_currents [file join $cases blocks_core_pump_dn.txt] -1] volts currents
    list [near [lindex $volts 1] 0.575 1e-9] [near [lindex $currents 0] 2.4e-4 1e-9] [near [lindex $currents end] 2.0e-4 1e-9]
} -result {1 1 1}

test window-short "a sweep that stops inside the window fails" -body {
    blocks::core::window_currents [file join $cases blocks_core_pump_short.txt] 1
} -returnCodes error -match glob -result "*not over*"

test window-garbled "a garbled sweep fails" -body {
    blocks::core::window_currents [file join $cases blocks_core_pump_garbled.txt] 1
} -returnCodes error -match glob -result "*is not a number*"

test window-missing "a missing sweep fails" -body {
    blocks::core::window_currents [file join $cases blocks_core_pump_none.txt] 1
} -returnCodes error -match glob -result "*no table*"

# ---- pump noise --------------------------------------------------------------------
proc spectrum {white corner} {
    set freqs {}
    set psds {}
    for {set k 0} {$k <= 60} {incr k} {
        set f [expr {1e3 * 10 ** ($k / 10.0)}]
        lappend freqs $f
        lappend psds [expr {$white * (1 + $corner / $f)}]
    }
    return [list $freqs $psds]
}

test noise-known "white level and corner of a known spectrum" -body {
    lassign [blocks::core::noise_fit {*}[spectrum 1.3e-21 250e3] 1e3 4e6] white corner
    list [near $white 1.3e-21 1e-6] [near $corner 250e3 1e-6]
} -result {1 1}

test noise-other "a corner ten times lower is found as such" -body {
    lassign [blocks::core::noise_fit {*}[spectrum 2.6e-21 25e3] 1e3 4e6] white corner
    list [near $white 2.6e-21 1e-6] [near $corner 25e3 1e-6]
} -result {1 1}

test noise-band "points outside the band are left out" -body {
    lassign [spectrum 1.3e-21 250e3] freqs psds
    lset psds end 1e-15
    lassign [blocks::core::noise_fit $freqs $psds 1e3 4e6] white corner
    near $white 1.3e-21 1e-6
} -result 1

test noise-negative "a negative PSD fails" -body {
    lassign [spectrum 1.3e-21 250e3] freqs psds
    lset psds 5 -1e-21
    blocks::core::noise_fit $freqs $psds 1e3 4e6
} -returnCodes error -match glob -result "*noise PSD*"

test noise-few "a band with too few points fails" -body {
    blocks::core::noise_fit {*}[spectrum 1.3e-21 250e3] 1e3 2e3
} -returnCodes error -match glob -result "*noise points*"

# ---- detector-and-pump pulses -------------------------------------------------------
# Ramps of 50 ps at each edge on a 10 ps grid. up rises 100 ps after ref, dn
# 100 ps after fb, both fall 200 ps after the later of the two, and the
# cycle's charge lands on both capacitor nodes 500 ps after ref.
proc pulse_table {differences gain offset {swap 0} {drop -1}} {
    set period [expr {1 / 150e6}]
    set c1 120e-12
    set c2 6e-12
    set edges {}
    set k 0
    foreach d $differences {
        set ref [expr {2e-9 + $k * $period}]
        lappend edges [list $ref [expr {$ref + $d}] [expr {$gain * $d + $offset}]]
        incr k
    }
    set stop [expr {2e-9 + $k * $period - 0.3e-9}]
    set table [dict create time {} v(ref) {} v(fb) {} v(up) {} v(dn) {} v(vctrl) {} c1node {}]
    proc level {t at} { expr {min(1.2, max(0.0, 1.2 * (($t - $at) / 50e-12 + 0.5)))} }
    for {set step 0} {$step * 10e-12 <= $stop} {incr step} {
        set t [expr {$step * 10e-12}]
        set ref 0.0; set fb 0.0; set up 0.0; set dn 0.0; set v 0.575
        set k 0
        foreach edge $edges {
            lassign $edge tr tf q
            set reset [expr {max($tr, $tf) + 300e-12}]
            set ref [expr {max($ref, [level $t $tr] - [level $t [expr {$tr + 0.5 * $period}]])}]
            set fb [expr {max($fb, [level $t $tf] - [level $t [expr {$tf + 0.5 * $period}]])}]
            set up [expr {max($up, [level $t [expr {$tr + 100e-12}]] - [level $t $reset])}]
            if {$k != $drop} {
                set dn [expr {max($dn, [level $t [expr {$tf + 100e-12}]] - [level $t $reset])}]
            }
            if {$t > $tr + 500e-12} { set v [expr {$v + $q / ($c1 + $c2)}] }
            incr k
        }
        if {$swap} { lassign [list $dn $up] up dn }
        foreach name {time v(ref) v(fb) v(up) v(dn) v(vctrl) c1node} value [list $t $ref $fb $up $dn $v $v] {
            dict lappend table $name $value
        }
    }
    return $table
}
set blocks::core::warmup 1
set steps {0 0 -20e-12 20e-12 -40e-12 40e-12}

test pulses-known "charge gain, offset and overlap of known pulses" -body {
    set rows [blocks::core::pulse_cycles [pulse_table $steps 300e-6 -2e-15] 120e-12 6e-12 1.2]
    set charge [blocks::core::pump_charge $rows]
    list [llength $rows] [near [dict get $charge gain] 300e-6 1e-3] \
        [near [dict get $charge offset] -2e-15 1e-3] [near [dict get $charge reset] 200e-12 0.02]
} -result {5 1 1 1}

test pulses-difference "a late feedback edge counts as a positive difference" -body {
    set rows [blocks::core::pulse_cycles [pulse_table $steps 300e-6 0] 120e-12 6e-12 1.2]
    lmap row $rows {expr {round([lindex $row 0] * 1e12)}}
} -result {0 -20 20 -40 40}

test pulses-swapped "swapped up and dn give a negative gain" -body {
    set rows [blocks::core::pulse_cycles [pulse_table $steps 300e-6 -2e-15 1] 120e-12 6e-12 1.2]
    set gain [dict get [blocks::core::pump_charge $rows] gain]
    expr {$gain < 0}
} -result 1

test pulses-half "half the gain is read as half" -body {
    set rows [blocks::core::pulse_cycles [pulse_table $steps 150e-6 -2e-15] 120e-12 6e-12 1.2]
    near [dict get [blocks::core::pump_charge $rows] gain] 150e-6 1e-3
} -result 1

test pulses-missing "a cycle without a dn pulse fails" -body {
    blocks::core::pulse_cycles [pulse_table $steps 300e-6 0 0 3] 120e-12 6e-12 1.2
} -returnCodes error -match glob -result "*dn in cycle 3 has 0 rising*"

test pulses-few "too few reference edges fail" -body {
    blocks::core::pulse_cycles [pulse_table {0 0 20e-12} 300e-6 0] 120e-12 6e-12 1.2
} -returnCodes error -match glob -result "*too few*"

test pulse-edges "the deck's feedback edges trail by the listed differences" -body {
    lassign [blocks::core::pulse_edges] ref fb
    lmap r $ref f $fb {expr {round(($f - $r) * 1e12)}}
} -result [lmap d [concat [lrepeat $blocks::core::warmup 0] $blocks::core::differences] {expr {round($d * 1e12)}}]

# ---- bang-bang flop ----------------------------------------------------------------
proc side {a tau} {
    set out {}
    foreach u {0.5e-12 1e-12 2e-12 4e-12} { lappend out $u [expr {$a - $tau * log($u)}] }
    return $out
}

test window-known "window and regeneration time of known delays" -body {
    set tau 30e-12
    set early [side -300e-12 $tau]
    set late [side -380e-12 $tau]
    lassign [blocks::core::metastable_window $early $late 2e-9] window fitted
    set expected [expr {exp((-300e-12 - 2e-9) / $tau) + exp((-380e-12 - 2e-9) / $tau)}]
    list [near $fitted $tau 1e-9] [near $window $expected 1e-6]
} -result {1 1}

test window-order "the sides give the same window in either order" -body {
    set early [side -300e-12 30e-12]
    set late [side -380e-12 30e-12]
    expr {[lindex [blocks::core::metastable_window $early $late 2e-9] 0]
        == [lindex [blocks::core::metastable_window $late $early 2e-9] 0]}
} -result 1

test window-slope "delays that shrink toward the flip point fail" -body {
    blocks::core::metastable_window [side -300e-12 -30e-12] [side -380e-12 -30e-12] 2e-9
} -returnCodes error -match glob -result "*does not slow down*"

test window-zero "a probe on the flip point fails" -body {
    blocks::core::metastable_window {0 5e-10 1e-12 4.8e-10} [side -380e-12 30e-12] 2e-9
} -returnCodes error -match glob -result "*sits on the flip point*"

test latency-order "latency is the slower side in either order" -body {
    list [blocks::core::latency 480e-12 400e-12] [blocks::core::latency 400e-12 480e-12]
} -result {4.8e-10 4.8e-10}

test latency-missing "a flop that never settled fails" -body {
    blocks::core::latency -3.2e-9 400e-12
} -returnCodes error -match glob -result "*not a settling time*"

# ---- DTC table ---------------------------------------------------------------------
proc inl_file {name count {garble -1}} {
    set lines [list "# code delay_ps inl_ps, written by a test"]
    for {set code 0} {$code < $count} {incr code} {
        set inl [expr {0.5 * sin(2 * acos(-1.0) * $code / 512.0)}]
        set text [format "%3d %9.3f %7.3f" $code [expr {865 + 0.7 * $code + $inl}] $inl]
        if {$code == $garble} { set text "$code 900.0 x" }
        lappend lines $text
    }
    makeFile [join $lines \n] $name
}
set post "range_ps = 357.7\nlsb_ps = 0.7000\ninl_ps = 0.5"

test dtc-known "LSB and INL in seconds, in code order" -body {
    lassign [blocks::core::dtc_table $post [inl_file inl_full.txt 512]] lsb inl
    list [near $lsb 0.7e-12 1e-9] [llength $inl] [near [lindex $inl 128] 0.5e-12 1e-9] \
        [near [lindex $inl 384] -0.5e-12 1e-9]
} -result {1 512 1 1}

test dtc-short "a table short of 512 codes fails" -body {
    blocks::core::dtc_table $post [inl_file inl_short.txt 511]
} -returnCodes error -match glob -result "*511 codes*"

test dtc-garbled "a garbled row fails" -body {
    blocks::core::dtc_table $post [inl_file inl_garbled.txt 512 200]
} -returnCodes error -match glob -result "*line 202 is garbled*"

test dtc-no-lsb "post output without an LSB fails" -body {
    blocks::core::dtc_table "range_ps = 357.7" [inl_file inl_full.txt 512]
} -returnCodes error -match glob -result "*no usable lsb_ps*"

test dtc-missing "a missing INL table fails" -body {
    blocks::core::dtc_table $post [file join [temporaryDirectory] none.txt]
} -returnCodes error -match glob -result "*no INL table*"

# ---- JSON numbers ------------------------------------------------------------------
test number-nan "a value that is not a finite number fails" -body {
    measure::json_number NaN
} -returnCodes error -match glob -result "*not a finite number*"

test numbers-list "a list becomes a JSON array" -body {
    blocks::core::numbers {1 2.5e-3}
} -result {[1,0.0025]}

cleanupTests
