#!/usr/bin/env tclsh
# ============================================================================
# swap.tcl                one step of the loop's bring-up swap sequence
# ============================================================================
#
# Usage: tclsh scripts/swap.tcl STEP [CORNER]
# Sets up what signoff would give the loop bench (header, cell netlists, run
# folder) and runs step STEP of its swap sequence in build/swap/CORNER/STEP.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts spice.tcl]

lassign $argv step corner
if {$step eq ""} {
    puts stderr "usage: tclsh scripts/swap.tcl STEP \[CORNER\]"
    exit 2
}
if {$corner eq ""} { set corner typ_1p20V_27C }

set rundir [file join $root build swap $corner step$step]
file delete -force $rundir
file mkdir $rundir
set header [file join $rundir header.spice]
spice::write_header $header $corner
set cells [file join $rundir cells.spice]
set netlists [glob -nocomplain [file join $root build cells *.spice]]
if {[llength $netlists] == 0} {
    puts stderr "swap: no cell netlists in build/cells (run make netlists)"
    exit 1
}
# the cells' own text, as signoff hands it over; the bench adds the kit cells
set out [open $cells w]
puts $out "* project cells"
foreach path [lsort $netlists] {
    set fh [open $path]
    puts $out [read $fh]
    close $fh
}
close $out

set ::env(ROOT)            $root
set ::env(SIGNOFF_HEADER)  $header
set ::env(SIGNOFF_NETLIST) $cells
set ::env(SIGNOFF_DIR)     $rundir
set ::env(SIGNOFF_CORNER)  $corner
set ::env(SIGNOFF_VDD)     [dict get [spice::corner $corner] vdd]

set log [file join $rundir command.log]
set status [catch {exec tclsh [file join $root scripts characterise.tcl] swap $step >$log 2>@1}]
exec cat $log >@stdout
exit $status
