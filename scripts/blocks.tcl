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

    blocks::core::start_dtc
    set rf [blocks::timed rf]
    set core [blocks::timed core]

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
