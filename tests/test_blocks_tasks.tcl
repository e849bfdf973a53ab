# ============================================================================
# test_blocks_tasks.tcl   blocks bench tasks on a stand-in ngspice
# ============================================================================

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here ..]]
if {![info exists ::env(PDK_ROOT)]} { set ::env(PDK_ROOT) /opt/pdk }
source [file join $root scripts spice.tcl]
source [file join $root scripts measure.tcl]

proc fail {message} { error "fail: $message" }
proc note {message} {}
proc write_file {path text} {
    set fh [open $path w]
    puts $fh $text
    close $fh
}
source [file join $root scripts blocks.tcl]

# ---- stand-in ngspice ------------------------------------------------------------
# It logs its start and end, sleeps for the "* sleep" line of the deck and
# prints its "* print" lines.
set bin [makeDirectory fake_bin]
set work [makeDirectory fake_work]
set starts [file join $work starts.txt]
makeFile [join [list \
    "#!/bin/sh" \
    "echo \"start \$(date +%s.%N)\" >> $starts" \
    "sleep \$(sed -n 's/^\\* sleep //p' \"\$2\")" \
    "sed -n 's/^\\* print //p' \"\$2\"" \
    "echo \"end \$(date +%s.%N)\" >> $starts"] \n] [file join $bin ngspice]
file attributes [file join $bin ngspice] -permissions 0755
set ::env(PATH) "$bin:$::env(PATH)"

# Most decks running at once, from the stand-in's log.
proc most_at_once {} {
    set fh [open $::starts]
    set events {}
    foreach line [split [read $fh] \n] {
        if {[llength $line] == 2} { lappend events [list [lindex $line 1] [lindex $line 0]] }
    }
    close $fh
    set running 0
    set most 0
    foreach event [lsort -real -index 0 $events] {
        incr running [expr {[lindex $event 1] eq "start" ? 1 : -1}]
        set most [expr {max($most, $running)}]
    }
    return $most
}

proc chain {name count} {
    for {set i 1} {$i <= $count} {incr i} {
        set figures [blocks::simulate ${name}_$i "* sleep 0.3\n* print value = [expr {10 * $i}]"]
    }
    return [dict get $figures value]
}

proc reset {lanes} {
    set blocks::lanes $lanes
    set blocks::busy 0
    set blocks::queue {}
    set blocks::tasks {}
    file delete $::starts
}

# ---- tests ---------------------------------------------------------------------------
test lanes-two "three chains on two lanes give every result and never run three decks" -body {
    reset 2
    blocks::spawn first {chain first 3}
    blocks::spawn second {chain second 2}
    blocks::spawn third {chain third 1}
    list [blocks::await first] [blocks::await second] [blocks::await third] [most_at_once]
} -result {30 20 10 2}

test lanes-one "one lane runs the decks one after another" -body {
    reset 1
    blocks::spawn first {chain first 2}
    blocks::spawn second {chain second 2}
    list [blocks::await first] [blocks::await second] [most_at_once]
} -result {20 20 1}

test lanes-nested "a task can start another and wait for it" -body {
    reset 3
    blocks::spawn outer {
        blocks::spawn inner {chain inner 2}
        list [chain outer 1] [blocks::await inner]
    }
    list [blocks::await outer] [most_at_once]
} -result {{10 20} 2}

test deck-error "a deck whose log reports an error fails its task" -body {
    reset 2
    blocks::spawn broken {blocks::simulate broken "* sleep 0\n* print Error: no such model"}
    blocks::await broken
} -returnCodes error -match glob -result "*simulation broken failed*"

test task-error "an error inside a task fails with the task's name" -body {
    reset 2
    blocks::spawn garbled {error "garbled input"}
    blocks::await garbled
} -returnCodes error -match glob -result "*garbled: garbled input*"

test task-unknown "waiting for a task that was never started fails" -body {
    reset 2
    blocks::await nothing
} -returnCodes error -match glob -result "*never started*"

test deck-outside "a deck run outside a task fails" -body {
    reset 2
    blocks::simulate outside "* sleep 0"
} -returnCodes error -match glob -result "*outside a task*"

cleanupTests
