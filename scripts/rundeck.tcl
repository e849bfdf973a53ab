#!/usr/bin/env tclsh
# ============================================================================
# rundeck.tcl             runs one deck at one corner, outside signoff
# ============================================================================
#
# Usage: tclsh scripts/rundeck.tcl DECK [CORNER] [RUNDIR]
# The deck is written as signoff expects it (cells by name, {vdd}, no models).
# This wraps it with the corner's models, the kit's standard cells and the
# project's cell netlists, the way signoff does, for quick runs while designing.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts spice.tcl]

# decks name project files through $ROOT, as under signoff
set ::env(ROOT) $root

lassign $argv deck corner rundir
if {$deck eq ""} {
    puts stderr "usage: tclsh scripts/rundeck.tcl DECK \[CORNER\] \[RUNDIR\]"
    exit 2
}
if {$corner eq ""} { set corner typ_1p20V_27C }
if {$rundir eq ""} { set rundir [file join /tmp rundeck [file rootname [file tail $deck]]_$corner] }

file mkdir $rundir
set header [file join $rundir header.spice]
spice::write_header $header $corner
set cells [file join $rundir cells.spice]
spice::write_cells $cells [glob -nocomplain [file join $root build cells *.spice]]

set fh [open $deck]
set lines [split [read $fh] \n]
close $fh
set out [open [file join $rundir run.sp] w]
puts $out [lindex $lines 0]
puts $out ".include $header"
puts $out ".include $cells"
puts $out [join [lrange $lines 1 end] \n]
close $out

spice::write_spiceinit $rundir
set status [spice::run $rundir run.sp run.log]
puts [spice::figures [file join $rundir run.log]]
exit $status
