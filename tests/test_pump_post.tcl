#!/usr/bin/env tclsh
# ============================================================================
# test_pump_post.tcl      known answers for the pump's charge gain
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts pump_post.tcl]
set cases [file join $root tests cases]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] pump_post_test_[pid]]
file mkdir $scratch
configure -tmpdir $scratch

proc near {a b tolerance} { expr {abs($a - $b) <= $tolerance} }

proc figures_of {name} {
    global cases
    set result [pump_post::figures [file join $cases $name]]
    return [lmap key {charge_gain_fc_per_ps offset_fc dc_current_ua gain_to_dc} {
        format %.4f [dict get $result $key]
    }]
}

# ---- known answers -------------------------------------------------------------
test known "200 uA with -1.5 fC at zero width difference, DC 190 and 210 uA" -body {
    figures_of pump_known
} -result {0.2000 -1.5000 200.0000 1.0000}

test swapped "up and dn swapped: the gain and the offset change sign" -body {
    figures_of pump_swapped
} -result {-0.2000 1.5000 200.0000 -1.0000}

test double "twice the current gives twice the gain against the same DC" -body {
    figures_of pump_double
} -result {0.4000 0.0000 200.0000 2.0000}

test dead "a dead pump gives no gain" -body {
    figures_of pump_dead
} -result {0.0000 0.0000 200.0000 0.0000}

test widths "each judged cycle's width difference is the input's" -body {
    set rows [dict get [pump_post::figures [file join $cases pump_known]] rows]
    lmap row $rows { format %.3f [expr {[lindex $row 0] * 1e12}] }
} -result {0.000 -20.000 20.000 -40.000 40.000}

test integral "the charge of a ramp is cut at both window ends" -body {
    format %.6f [pump_post::integral {0 1 2 3} {0 1 2 3} 0.5 2.5]
} -result 3.000000

test repeated-time "a repeated time point adds nothing" -body {
    format %.6f [pump_post::integral {0 1 1 2} {1 1 5 5} 0 2]
} -result 6.000000

# ---- broken inputs -------------------------------------------------------------
test missing-dn "a cycle without a dn pulse fails" -body {
    pump_post::figures [file join $cases pump_missing_dn]
} -returnCodes error -match glob -result "*dn in cycle 3 has 0 rises*"

test garbled "an unparsed number fails" -body {
    pump_post::figures [file join $cases pump_garbled]
} -returnCodes error -match glob -result "*is not a number*"

test short "a run that ends inside the last charge window fails" -body {
    pump_post::figures [file join $cases pump_short]
} -returnCodes error -match glob -result "*lies outside the run*"

test no-dc "a missing DC file fails" -body {
    pump_post::figures [file join $cases pump_no_dc]
} -returnCodes error -match glob -result "*no DC file*"

test reversed-dc "DC currents of the wrong sign fail" -body {
    pump_post::figures [file join $cases pump_reversed_dc]
} -returnCodes error -match glob -result "*not both positive*"

test missing-table "a missing cycle table fails" -setup {
    set folder [makeDirectory pump_no_table]
    file copy -force [file join $cases pump_known pump_dc.txt] $folder
} -body {
    pump_post::figures $folder
} -returnCodes error -match glob -result "*no table at*"

test dc-garbled "an unreadable DC line fails" -setup {
    set folder [makeDirectory pump_dc_garbled]
    file copy -force [file join $cases pump_known pump_cycles.txt] $folder
    makeFile "up_dc_a 2e-4\ndn_dc_a 2e-4x" pump_dc.txt $folder
} -body {
    pump_post::figures $folder
} -returnCodes error -match glob -result "*unreadable DC line*"

test dc-missing-line "a DC file without dn fails" -setup {
    set folder [makeDirectory pump_dc_short]
    file copy -force [file join $cases pump_known pump_cycles.txt] $folder
    makeFile "up_dc_a 2e-4" pump_dc.txt $folder
} -body {
    pump_post::figures $folder
} -returnCodes error -match glob -result "*gives no dn_dc_a*"

# ---- the loop's wiring ---------------------------------------------------------
set core_text {
.subckt other vdd vss ref dtcout up upb dn dnb
xpfd vdd vss dtcout ref dn dnb up upb pfd
.ends other
.subckt chargeramp_core vdd vss ref_in div vctrl
+ hold trim2 trim1 trim0
xrefbuf   ref ref_in vdd vss sg13g2_buf_4
xpfd      vdd vss ref dtcout up upb dn dnb pfd
* xcp vdd vss ibias_cp trim2 trim1 trim0 hold vmid dn dnb up upb vctrl cp
xcp       vdd vss ibias_cp trim2 trim1 trim0 hold vmid up upb
+ dn dnb vctrl cp
.ends chargeramp_core
}

test wrapper-core "the core's own instances are copied, continuation joined, comments and other subcircuits left out" -body {
    lrange [split [pump_post::wrapper $core_text] \n] 1 2
} -result {{xpfd vdd vss ref dtcout up upb dn dnb pfd} {xcp vdd vss ibias_cp trim2 trim1 trim0 hold vmid up upb dn dnb vctrl cp}}

test wrapper-loop "the loop's netlist gives up to up and dn to dn" -body {
    set fh [open [file join $root cells chargeramp.spice]]
    set text [read $fh]
    close $fh
    lrange [lindex [split [pump_post::wrapper $text] \n] 2] 9 12
} -result {up upb dn dnb}

test wrapper-no-cp "a core without a pump fails" -body {
    pump_post::wrapper [string map {" cp\n" " cq\n"} $core_text]
} -returnCodes error -match glob -result "*holds no cp instance*"

test wrapper-two-pfd "a core with two detectors fails" -body {
    pump_post::wrapper [string map {"xrefbuf   ref ref_in vdd vss sg13g2_buf_4" "xpfd2 vdd vss ref dtcout a b c d pfd"} $core_text]
} -returnCodes error -match glob -result "*two pfd instances*"

test wrapper-nets "a pump instance with a net missing fails" -body {
    pump_post::wrapper [string map {"hold vmid up upb" "hold up upb"} $core_text]
} -returnCodes error -match glob -result "*wrong number of nets*"

test wrapper-no-core "a netlist without chargeramp_core fails" -body {
    pump_post::wrapper [string map {chargeramp_core chargeramp_top} $core_text]
} -returnCodes error -match glob -result "*defines chargeramp_core 0 times*"

cleanupTests
file delete -force $scratch
