# ============================================================================
# all.tcl                 runs every Tcl test file
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0
set skipped 0
foreach file [lsort [glob -directory $here test_*.tcl]] {
    set output [exec [info nameofexecutable] $file 2>@1]
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total p s f]} {
        puts "[file tail $file]: no result line"
        incr failed
        continue
    }
    if {$total == 0} {
        puts "[file tail $file]: ran no test"
        incr failed
    }
    incr passed $p
    incr skipped $s
    incr failed $f
}
puts "tcl: $passed passed, $failed failed"
exit [expr {$failed > 0}]
