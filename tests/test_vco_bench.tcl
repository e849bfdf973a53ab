#!/usr/bin/env tclsh
# ============================================================================
# test_vco_bench.tcl      tests of the vco deck's split and merge
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
if {![info exists ::env(PDK_ROOT)]} { set ::env(PDK_ROOT) /opt/pdk }
source [file join $root scripts vco_bench.tcl]

set deck [join {
    "title line"
    ".include $ROOT/models/coil_pi.spice"
    ".control"
    "set runs = ( 0 1 2 3 4 5 6 )"
    "foreach run $runs"
    "end"
    ".endc"
} \n]

# ---- split ---------------------------------------------------------------------

test runs-known "the deck's runs are read from its one list" -body {
    vco_bench::deck_runs $deck
} -result {0 1 2 3 4 5 6}

test runs-none "a deck without a run list fails" -body {
    vco_bench::deck_runs [string map {"set runs" "set rungs"} $deck]
} -returnCodes error -match glob -result "*exactly one*has 0*"

test runs-twice "a deck with two run lists fails" -body {
    vco_bench::deck_runs "$deck\nset runs = ( 7 )"
} -returnCodes error -match glob -result "*exactly one*has 2*"

test runs-repeated "a run listed twice fails" -body {
    vco_bench::deck_runs [string map {"( 0 1 2" "( 0 1 1"} $deck]
} -returnCodes error -match glob -result "*repeated*"

test groups-two "runs are dealt out in turn, every run once" -body {
    vco_bench::groups {0 1 2 3 4 5 6} 2
} -result {{0 2 4 6} {1 3 5}}

test groups-three "three groups keep the order inside each" -body {
    vco_bench::groups {0 1 2 3 4 5 6 32 33} 3
} -result {{0 3 6} {1 4 32} {2 5 33}}

test groups-more "more groups than runs leaves no group empty" -body {
    vco_bench::groups {5 9} 4
} -result {5 9}

test group-deck "a group's deck keeps the title, adds the includes and lists its runs" -body {
    set text [vco_bench::group_deck $deck {1 3 5} {/h.spice /n.spice}]
    set lines [split $text \n]
    list [lindex $lines 0] [lindex $lines 1] [lindex $lines 2] \
        [regexp -line {^set runs = \( 1 3 5 \)$} $text] [string first {$ROOT} $text] \
        [string first "$::root/models/coil_pi.spice" $text] [regexp -line {^title line$} [join [lrange $lines 1 end] \n]]
} -match glob -result {{title line} {.include /h.spice} {.include /n.spice} 1 -1 * 0}

# ---- merge ---------------------------------------------------------------------

proc band_file {name text} {
    return [makeFile $text $name]
}

test merge-known "group files become one, with one step line, in group order" -body {
    set a [band_file a.txt "step 5E-12\nperiod 0 1 2 0.3 1.0\nrun 0 band 0 1.2 1.3 0.7"]
    set b [band_file b.txt "step 5E-12\nperiod 1 1 2 0.3 1.0\nrun 1 band 1 1.2 1.3 0.7"]
    set target [vco_bench::merge [list $a $b] [makeFile "" merged.txt]]
    set fh [open $target]
    set text [read $fh]
    close $fh
    string trim $text
} -result "step 5E-12\nperiod 0 1 2 0.3 1.0\nrun 0 band 0 1.2 1.3 0.7\nperiod 1 1 2 0.3 1.0\nrun 1 band 1 1.2 1.3 0.7"

test merge-step "groups with different steps fail" -body {
    set a [band_file a.txt "step 5E-12\nrun 0 band 0 1.2 1.3 0.7"]
    set b [band_file b.txt "step 1E-11\nrun 1 band 1 1.2 1.3 0.7"]
    vco_bench::merge [list $a $b] [makeFile "" merged.txt]
} -returnCodes error -match glob -result "*step 1E-11*against*step 5E-12*"

test merge-missing "a group that wrote no band file fails" -body {
    set a [band_file a.txt "step 5E-12\nrun 0 band 0 1.2 1.3 0.7"]
    vco_bench::merge [list $a [file join [temporaryDirectory] none.txt]] [makeFile "" merged.txt]
} -returnCodes error -match glob -result "*missing band file*"

test merge-garbled "a band file that does not open with its step fails" -body {
    set a [band_file a.txt "period 0 1 2 0.3 1.0\nstep 5E-12"]
    vco_bench::merge [list $a] [makeFile "" merged.txt]
} -returnCodes error -match glob -result "*does not open with a step line*"

test merge-empty "a band file with its step line only fails" -body {
    set a [band_file a.txt "step 5E-12"]
    vco_bench::merge [list $a] [makeFile "" merged.txt]
} -returnCodes error -match glob -result "*holds no rows*"

test main-environment "the bench fails outside signoff" -body {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] { unset ::env($name) }
    set code [catch {vco_bench::main} message]
    array set ::env $saved
    list $code $message
} -match glob -result {1 {*SIGNOFF_HEADER is not set*}}

cleanupTests
