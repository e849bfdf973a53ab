#!/usr/bin/env tclsh
# ============================================================================
# test_crossings.tcl      tests of the crossings reader and table
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts crossings.tcl]

# ---- signoff sim output -----------------------------------------------------
set good_output [join {
    "hold_start ss_1p14V_m40C: vc=0.57435, hold_error_mv=0.5167"
    "vco ss_1p14V_m40C: f_low_ghz=4.0457, f_high_ghz=4.7496"
    "row hold_to_vmid, met on the schematic: 0.5167 mV (at most 5) at ss_1p14V_m40C"
    "row vco_f_high, missed on the schematic: 4.5 GHz (at least 4.6) at ss_1p14V_m40C"
    "Not a sign-off. Schematic of bias, vco; runs in build/crossings/x/spec"
} \n]

set broken_output [join {
    "dtc ss_1p14V_m40C: ngspice stopped: timestep too small; see build/x/run.log"
    "vco ss_1p14V_m40C: f_low_ghz=4.0457"
    "row vco_f_low, met on the schematic: 4.0457 GHz (at most 4.4) at ss_1p14V_m40C"
} \n]

test rows-read "rows with their status and figure, met and missed" -body {
    lindex [crossings::read_output $good_output] 0
} -result {{hold_to_vmid {met on the schematic} {0.5167 mV (at most 5) at ss_1p14V_m40C}} {vco_f_high {missed on the schematic} {4.5 GHz (at least 4.6) at ss_1p14V_m40C}}}

test runs-whole "runs that printed figures are not counted as failed" -body {
    lindex [crossings::read_output $good_output] 1
} -result {}

test run-failed "a run that printed no figure is a failed run" -body {
    lindex [crossings::read_output $broken_output] 1
} -result {{dtc {ngspice stopped: timestep too small; see build/x/run.log}}}

test empty-output "output with no run and no row fails" -body {
    crossings::read_output "signoff: error: no such configuration"
} -returnCodes error -result {signoff sim printed no run and no row}

# ---- configuration -------------------------------------------------------------
test config-corners "every crossing is a corner with its passives" -body {
    set text [crossings::config_text]
    list [regexp -all {\[\[corner\]\]} $text] [regexp -all {res = "bcs"} $text] \
         [regexp {include = "signoff/chargeramp.toml"} $text]
} -result {4 2 1}

test bench-names "benches with corners, less the loop, blocks and no_corners" -setup {
    set path [makeFile {
[[bench]]
name    = "loop"
command = "x"

[[bench]]
name = "vco"
deck = "benches/vco.sp"

[[bench]]
name       = "logic"
no_corners = "Icarus"

[[bench]]
name = "dtc"
deck = "benches/dtc.sp"
} crossings_config.toml]
} -body {
    crossings::bench_names $path
} -cleanup {
    removeFile crossings_config.toml
} -result {vco dtc}

test bench-unnamed "a bench entry without a name fails" -setup {
    set path [makeFile {
[[bench]]
deck = "benches/vco.sp"
} crossings_bad.toml]
} -body {
    crossings::bench_names $path
} -cleanup {
    removeFile crossings_bad.toml
} -returnCodes error -match glob -result {a bench entry of * has no name}

# ---- table ---------------------------------------------------------------------------
test table-columns "columns as wide as their widest cell" -body {
    rst::table {A Bee} {{x yy} {long z}}
} -result "====  ===\nA     Bee\n====  ===\nx     yy\nlong  z\n====  ==="

cleanupTests
