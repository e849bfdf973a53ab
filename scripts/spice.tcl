# ============================================================================
# spice.tcl               corner headers and ngspice runs
# ============================================================================

namespace eval spice {
    variable pdk [file join $::env(PDK_ROOT) ihp-sg13g2]

    # corner table, as in the specification's limits
    variable corners {
        typ_1p20V_27C   {tt 1.2  27  typ typ typ}
        slow_1p14V_125C {ss 1.14 125 wcs wcs wcs}
        fast_1p26V_m40C {ff 1.26 -40 bcs bcs bcs}
    }
}

proc spice::corner {name} {
    variable corners
    if {![dict exists $corners $name]} {
        error "unknown corner '$name'"
    }
    lassign [dict get $corners $name] process vdd temp res cap hbt
    return [dict create process $process vdd $vdd temp $temp res $res cap $cap hbt $hbt]
}

proc spice::write_header {path corner} {
    variable pdk
    set c [corner $corner]
    set models [file join $pdk libs.tech ngspice models]
    set fh [open $path w]
    puts $fh "* $corner"
    puts $fh ".lib $models/cornerMOSlv.lib mos_[dict get $c process]"
    puts $fh ".lib $models/cornerMOShv.lib mos_[dict get $c process]"
    puts $fh ".lib $models/cornerRES.lib res_[dict get $c res]"
    puts $fh ".lib $models/cornerCAP.lib cap_[dict get $c cap]"
    puts $fh ".lib $models/cornerHBT.lib hbt_[dict get $c hbt]"
    puts $fh ".lib $models/cornerDIO.lib dio_[dict get $c process]"
    puts $fh ".temp [dict get $c temp]"
    puts $fh ".param vdd=[dict get $c vdd]"
    close $fh
}

# kit standard cells, for blocks built from them (pfd, stimulus buffers)
proc spice::stdcells {} {
    variable pdk
    return [file join $pdk libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
}

# Kit cells that the level above uses (tie cells, buffers) and the netlist
# lacks, copied from the kit's library into path.
proc spice::kit_cells_missing {cell_text path} {
    set have {}
    foreach {all name} [regexp -all -inline -nocase -line {^\s*\.subckt\s+(\S+)} $cell_text] {
        lappend have [string tolower $name]
    }
    set fh [open [stdcells]]
    set library [read $fh]
    close $fh
    set out [open $path w]
    puts $out "* kit standard cells not in the netlist"
    set keep 0
    foreach line [split $library \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name]} {
            set keep [expr {[string tolower $name] ni $have}]
        }
        if {$keep} { puts $out $line }
        if {[regexp -nocase {^\s*\.ends} $line]} { set keep 0 }
    }
    close $out
    return $path
}

proc spice::write_cells {path netlists} {
    set fh [open $path w]
    puts $fh "* project cells"
    puts $fh ".include [stdcells]"
    foreach n [lsort $netlists] {
        puts $fh ".include [file normalize $n]"
    }
    close $fh
}

# ngspice reads .spiceinit from the run folder: the kit's compact models
proc spice::write_spiceinit {dir} {
    variable pdk
    set osdi [file join $pdk libs.tech ngspice osdi]
    set fh [open [file join $dir .spiceinit] w]
    puts $fh "set num_threads=1"
    foreach m {psp103 psp103_nqs r3_cmc mosvar} {
        puts $fh "osdi '$osdi/$m.osdi'"
    }
    close $fh
}

# runs ngspice in batch; returns 0 on success, 1 on any error
proc spice::run {dir deck log} {
    return [finish [start $dir $deck $log]]
}

# starts ngspice in batch in the background; finish waits for it
proc spice::start {dir deck log} {
    set here [pwd]
    cd $dir
    set status [catch {open |[list ngspice -b $deck > $log 2>@1] w} channel]
    cd $here
    if {$status} { set channel "" }
    return [dict create dir $dir log $log channel $channel started [clock milliseconds]]
}

# Starts ngspice in batch in the background and evaluates done at global
# level once it exits; finish then reaps it. The output is copied to the log
# from the event loop, because a pipe opened for reading cannot also send its
# standard output to a file.
proc spice::start_watched {dir deck log done} {
    set here [pwd]
    cd $dir
    set status [catch {open |[list ngspice -b $deck 2>@1] r} channel]
    cd $here
    set started [clock milliseconds]
    if {$status} {
        after idle $done
        return [dict create dir $dir log $log channel "" started $started]
    }
    set out [open [file join $dir $log] w]
    fconfigure $channel -blocking 0 -translation binary
    fconfigure $out -translation binary
    fileevent $channel readable [list spice::copy_output $channel $out $done]
    return [dict create dir $dir log $log channel $channel started $started]
}

proc spice::copy_output {channel out done} {
    puts -nonewline $out [read $channel]
    if {[eof $channel]} {
        fileevent $channel readable {}
        close $out
        uplevel #0 $done
    }
}

# waits for a run of spice::start; returns 0 on success, 1 on any error
proc spice::finish {run} {
    set channel [dict get $run channel]
    set status [expr {$channel eq ""}]
    if {!$status} {
        fconfigure $channel -blocking 1
        set status [catch {close $channel}]
    }
    set path [file join [dict get $run dir] [dict get $run log]]
    if {![file readable $path]} { return 1 }
    set fh [open $path]
    set text [read $fh]
    close $fh
    if {$status} { return 1 }
    if {[regexp -line {^(Error|.*simulation interrupted|.*Timestep too small|.*Unable to open input file)} $text]} { return 1 }
    return 0
}

# every "name = number" line of a log, as a dict
proc spice::figures {log} {
    set fh [open $log]
    set figures [dict create]
    foreach line [split [read $fh] \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$} $line -> name value]
                && [string is double -strict $value]} {
            dict set figures $name $value
        }
    }
    close $fh
    return $figures
}
