#!/usr/bin/env tclsh
# ============================================================================
# crossings.tcl           block benches at corner crossings
# ============================================================================
#
# Usage: tclsh scripts/crossings.tcl [--jobs N] [--bench NAME ...]
# Writes doc/crossings.rst from the runs in build/crossings.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts rst.tcl]

namespace eval crossings {}

# ---- crossings of the specification's ranges ----------------------------------
# Supply 1.14 to 1.26 V, -40 to 125 C; the sign-off corners pair slow
# transistors with slow passives, hot and low, and fast with fast, cold and
# high. These are the pairings that the corners leave out.
set crossings::points {
    ss_1p14V_m40C        ss 1.14  -40 wcs "slow transistors and passives, cold"
    ff_1p14V_125C        ff 1.14  125 bcs "fast transistors and passives, hot, low supply"
    ss_passbcs_1p14V_125C ss 1.14 125 bcs "slow transistors, fast resistors and capacitors"
    ff_passwcs_1p26V_m40C ff 1.26 -40 wcs "fast transistors, slow resistors and capacitors"
}

# loop and blocks are the whole loop, not a block's shortest bench
set crossings::skipped {loop blocks}

# ---- configuration -------------------------------------------------------------------
proc crossings::bench_names {config} {
    set fh [open $config]
    set text [read $fh]
    close $fh
    set names {}
    foreach block [lrange [regexp -all -inline -lineanchor {^\[\[bench\]\][^\[]*} $text] 0 end] {
        if {![regexp -lineanchor {^name\s*=\s*"([^"]+)"} $block -> name]} {
            error "a bench entry of $config has no name"
        }
        if {[regexp -lineanchor {^no_corners\s*=} $block]} { continue }
        if {$name in $crossings::skipped} { continue }
        lappend names $name
    }
    if {![llength $names]} { error "no bench with corners in $config" }
    return $names
}

proc crossings::config_text {} {
    set text "# Written by scripts/crossings.tcl: the project's configuration with the\n"
    append text "# crossings as corners of their own.\n"
    append text "include = \"signoff/chargeramp.toml\"\nname = \"crossings\"\n"
    foreach {name process vdd temp passives about} $crossings::points {
        append text "\n\[\[corner\]\]\nname = \"$name\"\nprocess = \"$process\"\n"
        append text "vdd = $vdd\ntemp = $temp\nres = \"$passives\"\ncap = \"$passives\"\nhbt = \"$passives\"\n"
    }
    return $text
}

# ---- reading signoff sim's output ---------------------------------------------------------
# Returns a list of {row status result} and a list of {bench summary} for
# runs that failed. Output with neither rows nor runs is an error.
proc crossings::read_output {text} {
    set rows {}
    set broken {}
    set runs 0
    foreach line [split $text \n] {
        if {[regexp {^row (\S+), ([^:]+): (.*)$} $line -> row status result]} {
            lappend rows [list $row [string trim $status] [string trim $result]]
        } elseif {[regexp {^(\w+) (\w+)(?: mismatch)?: (.*)$} $line -> bench corner summary]} {
            incr runs
            if {[regexp {runs? failed|^[^=]*$} $summary]} {
                lappend broken [list $bench $summary]
            }
        }
    }
    if {!$runs && ![llength $rows]} { error "signoff sim printed no run and no row" }
    return [list $rows $broken]
}

# ---- main ---------------------------------------------------------------------------------
proc crossings::main {argv} {
    global root
    set jobs 4
    set chosen {}
    foreach {option value} $argv {
        switch -- $option {
            --jobs  { set jobs $value }
            --bench { lappend chosen $value }
            default { error "unknown option '$option' (--jobs N, --bench NAME)" }
        }
    }
    cd $root
    set benches [expr {[llength $chosen] ? $chosen : [bench_names signoff/chargeramp.toml]}]
    set folder [file join build crossings]
    file mkdir $folder
    set config [file join $folder crossings.toml]
    set fh [open $config w]
    puts -nonewline $fh [config_text]
    close $fh

    set table {}
    set failures 0
    foreach {name process vdd temp passives about} $crossings::points {
        set out [file join $folder $name]
        set status [catch {exec signoff sim $config {*}$benches --corner $name --samples 0 -j $jobs --out $out 2>@1} text]
        set fh [open [file join $folder $name.log] w]
        puts $fh $text
        close $fh
        lassign [read_output $text] rows broken
        foreach run $broken {
            lassign $run bench summary
            lappend table [list $name $bench "run failed" [string range $summary 0 90]]
            incr failures
        }
        foreach row $rows {
            lassign $row row_name row_status result
            regsub { at \S+$} $result {} result
            lappend table [list $name $row_name $row_status $result]
            if {![string match met* $row_status]} { incr failures }
        }
        puts "$name: [llength $rows] rows, [llength $broken] failed runs"
    }

    set doc [file join doc crossings.rst]
    set fh [open $doc w]
    puts $fh "Corner crossings\n================\n"
    puts $fh ".. Generated by scripts/crossings.tcl (make crossings) from the runs in"
    puts $fh "   build/crossings; edit the script, not this file.\n"
    puts $fh "The sign-off corners pair slow transistors with slow resistors and"
    puts $fh "capacitors at 1.14 V and 125 C, and fast with fast at 1.26 V and -40 C."
    puts $fh "The block benches below were run at the crossings that the"
    puts $fh "specification's supply and temperature ranges also allow, on the"
    puts $fh "schematic netlists without mismatch. The loop and blocks benches were"
    puts $fh "not run here.\n"
    puts $fh "1. Crossings\n------------\n"
    puts $fh "Each crossing is a corner of its own.\n"
    set points {}
    foreach {name process vdd temp passives about} $crossings::points {
        lappend points [list $name $process $passives "$vdd V" "$temp C" $about]
    }
    puts $fh [rst::table {Crossing Transistors Passives Supply Temperature Case} $points]
    puts $fh "\n2. Results\n----------\n"
    puts $fh "Every row of the benches [join $benches {, }] at each crossing, as"
    puts $fh "signoff sim judged it ($failures not met).\n"
    puts $fh [rst::table {Crossing Row Status Figure} $table]
    close $fh
    puts "wrote $doc: $failures rows or runs not met"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {crossings::main $argv} message]} {
        puts stderr "crossings: $message"
        exit 1
    }
}
