# ============================================================================
# blocks.tcl              every block at one corner, then the model
# ============================================================================

package require json::write

source [file join $root scripts blocks_rf.tcl]
source [file join $root scripts blocks_core.tcl]

namespace eval blocks {
    variable model_figures {lock_time_us bandwidth_mhz peaking_db jitter_ps frac_spur_dbc}
    variable part_keys {
        rf   {vco divider}
        core {filter pump dtc bbpd noise}
    }

    # ngspice runs at once, the DTC's included
    variable lanes 2
    variable busy  0
    variable queue {}
    variable tasks {}
}

# ---- decks side by side ----------------------------------------------------------
# Every chain of decks that needs nothing from another runs as a task of its
# own (a coroutine). A deck waits for a free lane, runs in the background and
# resumes its task when ngspice exits.
proc blocks::lane_take {} {
    variable lanes
    variable busy
    variable queue
    while {$busy >= $lanes} {
        lappend queue [info coroutine]
        yield
    }
    incr busy
}

proc blocks::lane_give {} {
    variable busy
    variable queue
    incr busy -1
    if {[llength $queue]} {
        set next [lindex $queue 0]
        set queue [lrange $queue 1 end]
        after idle [list $next]
    }
}

# Runs a deck already written to dir and returns the spice::start_watched run
# once ngspice has exited. Only a task can call it.
proc blocks::run_deck {dir deck log} {
    if {[info coroutine] eq ""} { error "blocks: $deck was run outside a task" }
    lane_take
    set run [spice::start_watched $dir $deck $log [list after idle [info coroutine]]]
    yield
    lane_give
    return $run
}

# Stands in for the framework's simulate inside the parts, so that the decks
# of one part can run beside those of another.
proc blocks::simulate {name text} {
    global work
    write_file [file join $work $name.sp] $text
    set run [run_deck $work $name.sp $name.log]
    if {[spice::finish $run]} {
        fail "simulation $name failed; see [file join $work $name.log]"
    }
    note "$name took [format %.1f [expr {([clock milliseconds] - [dict get $run started]) / 1000.0}]] s"
    return [spice::figures [file join $work $name.log]]
}
proc blocks::rf::simulate {name text} { blocks::simulate $name $text }
proc blocks::core::simulate {name text} { blocks::simulate $name $text }

# Starts script as the task name. It runs until its first deck at once.
proc blocks::spawn {name script} {
    variable tasks
    if {[dict exists $tasks $name]} { error "blocks: task $name is started twice" }
    dict set tasks $name [dict create done 0 failed 0 result "" waiters {}]
    coroutine ::blocks::task_$name blocks::task_body $name $script
}

# A failure is kept with the task and raised where it is awaited, because
# an error inside a coroutine resumed from the event loop would reach no one.
proc blocks::task_body {name script} {
    variable tasks
    set failed [catch {uplevel #0 $script} result]
    dict set tasks $name failed $failed
    dict set tasks $name result $result
    dict set tasks $name done 1
    foreach waiter [dict get $tasks $name waiters] {
        after idle [list $waiter]
    }
    dict set tasks $name waiters {}
}

# Result of the task name, waiting for it when the caller is a task itself.
proc blocks::await {name} {
    variable tasks
    if {![dict exists $tasks $name]} { error "blocks: task $name was never started" }
    while {![dict get $tasks $name done]} {
        if {[info coroutine] eq ""} {
            vwait ::blocks::tasks
            continue
        }
        dict with tasks $name { lappend waiters [info coroutine] }
        yield
    }
    if {[dict get $tasks $name failed]} {
        fail "$name: [dict get $tasks $name result]"
    }
    return [dict get $tasks $name result]
}

# ---- environment ---------------------------------------------------------------
proc blocks::check_environment {} {
    global root
    if {![info exists ::env(SIGNOFF_TEMP)] || ![string is double -strict $::env(SIGNOFF_TEMP)]} {
        fail "SIGNOFF_TEMP is not set to a number (run through signoff, or set it by hand)"
    }
    if {[auto_execok python3] eq ""} { fail "python3 is not on the path" }
    foreach file {blocks.py params.py} {
        if {![file readable [file join $root model $file]]} { fail "missing model file model/$file" }
    }
}

# Checks a part's key / JSON-text pairs against the keys it owes.
proc blocks::part_pairs {part pairs} {
    variable part_keys
    if {[llength $pairs] % 2} { fail "the $part part returned an odd list" }
    set wanted [dict get $part_keys $part]
    set keys [dict keys $pairs]
    foreach key $wanted {
        if {$key ni $keys} { fail "the $part part returned no \"$key\"" }
    }
    foreach key $keys {
        if {$key ni $wanted} { fail "the $part part returned an unknown key \"$key\"" }
    }
    return $pairs
}

proc blocks::timed {part} {
    set started [clock milliseconds]
    if {[catch {blocks::${part}::measure} pairs]} {
        fail "$part part: $pairs"
    }
    set pairs [part_pairs $part $pairs]
    note [format "%s part: %.1f s" $part [expr {([clock milliseconds] - $started) / 1000.0}]]
    return $pairs
}

# ---- model ---------------------------------------------------------------------
# Runs the model on the parameter file and returns its figures as name
# value pairs, in the order of model_figures.
proc blocks::run_model {path} {
    global root
    variable model_figures
    set here [pwd]
    cd $root
    set status [catch {exec python3 -m model.blocks $path 2>@1} output]
    cd $here
    if {$status} { fail "model.blocks failed on $path: $output" }

    set figures [dict create]
    set header ""
    foreach line [split $output \n] {
        if {[regexp {^#\s*model} $line]} { set header $line }
        if {[regexp {^\s*([a-z_]+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {[catch {measure::json_number $value}]} { fail "model printed $name = $value" }
            dict set figures $name $value
        }
    }
    if {$header eq ""} { fail "model printed no \"# model\" line" }
    set out {}
    foreach name $model_figures {
        if {![dict exists $figures $name]} { fail "model printed no $name" }
        lappend out $name [dict get $figures $name]
    }
    return [list $header $out]
}

# ============================================================================
# blocks bench
# ============================================================================
proc blocks_bench {} {
    global work corner fref
    blocks::check_environment

    blocks::spawn dtc blocks::core::run_dtc
    blocks::spawn rf {blocks::timed rf}
    blocks::spawn core {blocks::timed core}
    set rf [blocks::await rf]
    set core [blocks::await core]

    set params [file join $work params.json]
    write_file $params [json::write object \
        corner  [json::write string $corner] \
        source  [json::write string schematic] \
        fref_hz [measure::json_number $fref] \
        {*}$rf {*}$core]
    note "parameters written to $params"

    lassign [blocks::run_model $params] header figures
    puts "# figures: model, from the blocks at this corner (schematic), $corner"
    puts $header
    foreach {name value} $figures {
        puts "$name = $value"
    }
}
