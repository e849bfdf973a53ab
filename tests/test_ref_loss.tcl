#!/usr/bin/env tclsh
# ============================================================================
# test_ref_loss.tcl       tests of the ref_loss figure reader
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts ref_loss.tcl]

# ---- log lines ---------------------------------------------------------------
# The tail of a typical-corner log, with the meas lines above the figures.
set good_log [join {
    "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"
    "v0                  =  5.661313e-01"
    "vlow                =  5.572253e-02 at=  1.011462e-07"
    "t_hold              =  1.012407e-07"
    "vctrl_ref_stop_v = 0.566131"
    "ref_loss_droop_mv = -510.409"
    "hold_delay_ns = 40.2407"
    "ref_loss_droop_held_mv = 22.4105"
    "held_from_vmid_mv = -0.9421"
} \n]

proc replaced {text name line} {
    return [regsub -line "^$name = .*\$" $text $line]
}

# ---- known answers -------------------------------------------------------------
test known-answer "every figure read with its sign" -body {
    set result [ref_loss::figures $good_log]
    list [dict get $result ref_loss_droop_mv] [dict get $result hold_delay_ns] \
         [dict get $result ref_loss_droop_held_mv] [dict get $result held_from_vmid_mv] \
         [dict get $result vctrl_ref_stop_v]
} -result {-510.409 40.2407 22.4105 -0.9421 0.566131}

test known-answer-order "figures read in any order" -body {
    set lines [lreverse [split $good_log \n]]
    dict get [ref_loss::figures [join $lines \n]] hold_delay_ns
} -result 40.2407

# ---- bad logs ------------------------------------------------------------------
foreach name $ref_loss::figure_names {
    test missing-$name "a log without $name fails" -body {
        ref_loss::figures [replaced $good_log $name ""]
    } -returnCodes error -match glob -result "the log prints $name 0 times"
}

test garbled-unexpanded "an unexpanded echo fails" -body {
    ref_loss::figures [replaced $good_log hold_delay_ns {hold_delay_ns = $\&hold_delay_ns}]
} -returnCodes error -match glob -result "unreadable line*"

test garbled-number "a mangled number fails" -body {
    ref_loss::figures [replaced $good_log ref_loss_droop_mv "ref_loss_droop_mv = -51o.4"]
} -returnCodes error -match glob -result "unreadable line*"

test duplicated "a figure printed twice fails" -body {
    ref_loss::figures "$good_log\nref_loss_droop_mv = -12.0"
} -returnCodes error -match glob -result "the log prints ref_loss_droop_mv 2 times"

test failed-measure "a failed meas fails even with every figure printed" -body {
    ref_loss::figures " meas tran t_hold when v(hold)=0.6 rise=1 from=61n failed!\n$good_log"
} -returnCodes error -match glob -result "a measure failed*"

test hold-before-edge "hold found before the missing edge fails" -body {
    ref_loss::figures [replaced $good_log hold_delay_ns "hold_delay_ns = -6.6"]
} -returnCodes error -match glob -result "hold_delay_ns is -6.6*"

test empty-log "an empty log fails" -body {
    ref_loss::figures ""
} -returnCodes error -match glob -result "the log prints * 0 times"

# ---- environment ---------------------------------------------------------------
test no-environment "a run outside signoff without its variables fails" -body {
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} { unset -nocomplain ::env($name) }
    ref_loss::main $root
} -returnCodes error -match glob -result "SIGNOFF_HEADER is not set*"

test missing-netlist "a missing netlist fails" -body {
    set ::env(SIGNOFF_HEADER)  [info script]
    set ::env(SIGNOFF_NETLIST) /nonexistent/cells.spice
    set ::env(SIGNOFF_DIR)     /nonexistent
    ref_loss::main $root
} -returnCodes error -result "missing file /nonexistent/cells.spice"

cleanupTests
