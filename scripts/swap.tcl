#!/usr/bin/env tclsh
# ============================================================================
# swap.tcl                one step of the loop's bring-up swap sequence
# ============================================================================
#
# Usage: tclsh scripts/swap.tcl STEP [CORNER [START_PS [CYCLES]]]
# Sets up what signoff would give the loop bench (header, cell netlists, run
# folder) and runs step STEP of its swap sequence in build/swap/CORNER/stepSTEP,
# or in stepSTEP_STARTps for a settling run from another start error.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts spice.tcl]

lassign $argv step corner start cycles
if {$step eq "" || ($start ne "" && ![string is double -strict $start])} {
    puts stderr "usage: tclsh scripts/swap.tcl STEP \[CORNER \[START_PS \[CYCLES\]\]\]"
    exit 2
}
if {$corner eq ""} { set corner typ_1p20V_27C }

set options {}
set folder step$step
if {$start ne ""} {
    lappend options --start [expr {$start * 1e-12}]
    append folder _${start}ps
}
if {$cycles ne ""} { lappend options --cycles $cycles }

set rundir [file join $root build swap $corner $folder]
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
set status [catch {exec tclsh [file join $root scripts characterise.tcl] swap $step {*}$options >$log 2>@1}]
exec cat $log >@stdout
exit $status
