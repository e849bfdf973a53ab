#!/usr/bin/env tclsh
# ============================================================================
# characterise.tcl        block and loop benches at one corner
# ============================================================================
#
# Usage: tclsh scripts/characterise.tcl loop | swap STEP [--start S] [--cycles N]
# Run by signoff as a command bench (loop), or by scripts/swap.tcl (swap),
# with SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_CORNER and
# SIGNOFF_VDD set.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts spice.tcl]
source [file join $root scripts measure.tcl]

# model.step is imported from the project's root, wherever the bench runs
set ::env(PYTHONPATH) [join [concat [list $root] [expr {[info exists ::env(PYTHONPATH)] ? [list $::env(PYTHONPATH)] : {}}]] :]

# Decks started side by side are ended with the bench, so that none is left
# running after a failure.
set running_decks [dict create]

proc fail {message} {
    dict for {name process} $::running_decks {
        catch {exec kill $process}
    }
    puts stderr "characterise: $message"
    puts "characterise: $message"
    exit 1
}

proc note {message} {
    puts "# $message"
    flush stdout
}

# ---- environment -------------------------------------------------------------------
foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_VDD} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set (run through signoff, or set it by hand)"
    }
}
set header  $::env(SIGNOFF_HEADER)
set netlist $::env(SIGNOFF_NETLIST)
set work    $::env(SIGNOFF_DIR)
set corner  $::env(SIGNOFF_CORNER)
set vdd     $::env(SIGNOFF_VDD)
foreach path [list $header $netlist] {
    if {![file readable $path]} { fail "missing file $path" }
}

# every cell the loop needs must be in the netlist
set fh [open $netlist]
set cell_text [read $fh]
close $fh
foreach cell {bias pfd cp lpf vco div23_cml cml2cmos div23_cmos dtc bbpd outbuf} {
    if {![regexp -nocase -line "^\\.subckt\\s+$cell\\s" $cell_text]} {
        fail "the netlist has no subcircuit $cell"
    }
}
# The netlist carries the kit cells that the blocks use; the decks add the
# ones that only the level above uses (tie cells, buffers), from a copy of
# the kit's library less the cells already defined.
set stdcells [spice::kit_cells_missing $cell_text [file join $work kit_cells.spice]]

# ---- channel and loop constants ------------------------------------------------------
set fref     150e6
set tref     [expr {1.0 / $fref}]
set nint     30
set frac     0.25
set nratio   [expr {$nint + $frac}]
set fch      [expr {$nratio * $fref}]
set tvco     [expr {1.0 / $fch}]
set window   {0.30 0.85}
set lockband {0.40 0.75}
set phase0   50e-12
# From 50 ps the settling run holds 10 ps from cycle 24 at typical and 23 at
# fast, and the last 20 cycles are judged, so 43 cycles would do. 46 keeps
# the accumulator's end state (47 DTC edges, fraction 0.75) that the held
# and all-transistor runs take as their preset.
set settle_cycles 46
set xtor_cycles   10
# The lock point fitted on the first 20 cycles lay within 0.5 ps of the
# whole run's at typical and fast; 16 cycles were 2.2 ps off at typical.
set settle_early  20
set hold_limit    $measure::lock_band
set sign_deadband 2e-12

# The all-transistor run starts 5 ps early of the lock point and the
# reference moves 10 ps earlier from cycle 6, so the error changes sign
# inside the 10 ps band and every cycle has a charge to judge.
set xtor_start    -5e-12
set xtor_step     {6 -10e-12}

array set code_of_trim {cp 4 bbpd 32}

# Decks run at once. Two suit CI; LOOP_DECKS=1 runs every deck alone, for a
# machine shared with other benches.
set deck_limit 2
if {[info exists ::env(LOOP_DECKS)]} {
    if {$::env(LOOP_DECKS) ni {1 2}} {
        fail "LOOP_DECKS takes 1 or 2, not '$::env(LOOP_DECKS)'"
    }
    set deck_limit $::env(LOOP_DECKS)
}
if {$deck_limit < 2} { note "one deck at a time (LOOP_DECKS=1)" }

spice::write_spiceinit $work
note "corner $corner, channel N $nratio ([format %.4f [expr {$fch / 1e9}]] GHz)"

# ---- deck writing ------------------------------------------------------------------------
proc deck_head {title} {
    global header netlist stdcells root
    set lines [list "* $title" ".include $header" ".include $netlist"]
    if {$stdcells ne ""} { lappend lines ".include $stdcells" }
    lappend lines ".include [file join $root cells chargeramp.spice]"
    lappend lines ".include [file join $root models coil_pi.spice]"
    # The divider latches can leave the operating point without a solution on
    # some bands and corners; a 100 Mohm shunt on every node restores it and
    # loads vctrl by about 6 nA, a static phase offset under 0.2 ps.
    lappend lines ".options method=trap rshunt=1e8"
    return [join $lines \n]
}

# Static control bits from kit tie cells, as the logic's outputs would be.
proc tie_lines {} {
    return [join {
        "xtiehi tie1 vdd 0 sg13g2_tiehi"
        "xtielo tie0 vdd 0 sg13g2_tielo"
    } \n]
}

proc bits {value width} {
    set out {}
    for {set i [expr {$width - 1}]} {$i >= 0} {incr i -1} {
        lappend out [expr {($value >> $i) & 1 ? "tie1" : "tie0"}]
    }
    return $out
}

proc write_file {path text} {
    set fh [open $path w]
    puts $fh $text
    close $fh
}

proc simulate {name text} {
    return [simulate_finish [simulate_start $name $text]]
}

# As simulate_finish, but a failed run returns 1 and leaves the bench going.
proc simulate_tried {run} {
    global work
    set name [dict get $run name]
    set failed [spice::finish $run]
    dict unset ::running_decks $name
    set log [file join $work $name.log]
    if {$failed} {
        note "$name failed; see $log"
        return 1
    }
    set seconds [expr {([clock milliseconds] - [dict get $run started]) / 1000.0}]
    if {[file exists $log]} {
        set seconds [expr {min($seconds, [file mtime $log] + 1 - [dict get $run started] / 1000.0)}]
    }
    note "$name took [format %.1f $seconds] s"
    return 0
}

proc simulate_start {name text} {
    global work
    write_file [file join $work $name.sp] $text
    set run [spice::start $work $name.sp $name.log]
    dict set run name $name
    if {[dict get $run channel] ne ""} {
        dict set ::running_decks $name [pid [dict get $run channel]]
    }
    return $run
}

# Decks run side by side are collected in turn, so a deck's time is taken
# from the last write to its log, to the second.
proc simulate_finish {run} {
    global work
    set log [file join $work [dict get $run name].log]
    if {[simulate_tried $run]} {
        fail "simulation [dict get $run name] failed; see $log"
    }
    return [spice::figures $log]
}

# Decks side by side, deck_limit at once, collected in the order given, with
# each deck's figures returned by name.
proc simulate_side_by_side {decks} {
    set limit $::deck_limit
    set waiting $decks
    set running {}
    set figures [dict create]
    while {[llength $waiting] || [llength $running]} {
        while {[llength $waiting] && [llength $running] < $limit} {
            set waiting [lassign $waiting name text]
            lappend running [simulate_start $name $text]
        }
        set running [lassign $running run]
        dict set figures [dict get $run name] [simulate_finish $run]
    }
    return $figures
}

proc figure {figures name} {
    if {![dict exists $figures $name]} {
        fail "the run printed no $name"
    }
    set value [dict get $figures $name]
    if {$value < 0} { fail "$name is $value: the measure found nothing" }
    return $value
}

# ---- filter capacitors, read from the lpf netlist ---------------------------------------
# C2 sits from vctrl to ground; C1 from the resistor's far node to ground. The
# sign check weighs each node's voltage step by its capacitance.
# The lpf subcircuit's text and its vctrl and vss ports. Tcl makes a whole
# expression greedy after its first quantifier, so the subcircuit is cut out
# by index rather than by one lazy match.
proc lpf_subckt {} {
    global cell_text
    set start [string first ".subckt lpf " [string tolower $cell_text]]
    set stop [string first ".ends" [string tolower $cell_text] $start]
    if {$start < 0 || $stop < 0} {
        fail "cannot read the lpf subcircuit"
    }
    set body [string range $cell_text $start $stop]
    lassign [regexp -inline {^\S+\s+\S+\s+(\S+)\s+(\S+)} $body] -> port_vctrl port_vss
    return [list $body $port_vctrl $port_vss]
}

proc filter_caps {} {
    lassign [lpf_subckt] body port_vctrl port_vss
    set c1 0.0
    set c2 0.0
    set node1 ""
    foreach line [split $body \n] {
        if {![regexp -nocase {^\s*x\S*\s+(\S+)\s+(\S+)\s+cap_cmim\s+(.*)$} $line -> a b params]} continue
        set w 0; set l 0; set m 1
        foreach {all key value} [regexp -all -inline {(\w+)\s*=\s*(\S+)} $params] {
            set $key [spice_number $value]
        }
        set c [expr {1.5e-3 * $w * $l * $m}]
        set other [expr {$a eq $port_vss ? $b : $a}]
        if {$other eq $port_vctrl} {
            set c2 [expr {$c2 + $c}]
        } else {
            set c1 [expr {$c1 + $c}]
            set node1 $other
        }
    }
    if {$c1 <= 0 || $c2 <= 0 || $node1 eq ""} {
        fail "lpf: found C1 $c1 F on '$node1' and C2 $c2 F"
    }
    return [list $c1 $c2 $node1]
}

proc spice_number {text} {
    set scale {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {[regexp -nocase {^([-+0-9.eE]+)(meg|[tgkmunpf])?} $text -> number unit]} {
        if {$unit eq ""} { return $number }
        return [expr {$number * [dict get $scale [string tolower $unit]]}]
    }
    fail "not a number: $text"
}

# Filter resistor from the rppd devices between vctrl and the C1 node, at the
# kit's 260 ohm a square. The end resistance (about 18 ohm an end at 2 um)
# is left out.
proc filter_resistor {c1node} {
    lassign [lpf_subckt] body port_vctrl
    set conductance 0.0
    foreach line [split $body \n] {
        if {![regexp -nocase {^\s*x\S*\s+(\S+)\s+(\S+)\s+\S+\s+rppd\s+(.*)$} $line -> node_a node_b params]} continue
        if {[lsort [list $node_a $node_b]] ne [lsort [list $port_vctrl $c1node]]} {
            fail "lpf: rppd from $node_a to $node_b, not between $port_vctrl and $c1node"
        }
        set w 0; set l 0; set m 1; set b 0
        foreach {all key value} [regexp -all -inline {(\w+)\s*=\s*(\S+)} $params] {
            set $key [spice_number $value]
        }
        if {[catch {measure::rppd_resistance $w $l $m $b 260.0} r]} { fail "lpf: $r" }
        set conductance [expr {$conductance + 1.0 / $r}]
    }
    if {$conductance <= 0} { fail "lpf: no rppd between vctrl and $c1node" }
    return [expr {1.0 / $conductance}]
}

# ---- oscillator with its real loads --------------------------------------------------
# The rf part (oscillator, prescaler chain, output buffer) with the coil, the
# bias cell and 200 fF on each clock output, so that the tank is loaded as in
# the loop. Band bits come from sources through kit buffers, so one deck can
# step through bands.
proc rf_lines {} {
    set lines {}
    lappend lines "xbias vdd 0 tie1 tie0 tie0 ibias_cp ibias_vco ibias_cml ibias_dtc ibias_buf vmid bias"
    lappend lines "xrf vdd 0 tankp tankn ct vctrl ibias_vco ibias_cml ibias_buf band4 band3 band2 band1 band0 [bits 14 4] div outp outn chargeramp_rf"
    lappend lines [load_lines]
    for {set i 0} {$i < 5} {incr i} {
        lappend lines "vband$i bandsrc$i 0 dc 0" "rband$i bandsrc$i bandin$i 50" "xband$i band$i bandin$i vdd 0 sg13g2_buf_1"
    }
    lappend lines [bias_sinks {ibias_cp ibias_dtc}] "vctl vctl_src 0 0.575" "rctl vctl_src vctrl 1k" [kick_lines]
    return [join $lines \n]
}

# Coil and the 200 fF ADC clock input on each output.
proc load_lines {} {
    return [join {
        "xcoil tankp tankn ct 0 coil_pi"
        "xloadp outp 0 cap_cmim w=11.55u l=11.55u m=1"
        "xloadn outn 0 cap_cmim w=11.55u l=11.55u m=1"
    } \n]
}

proc band_alters {band} {
    global vdd
    set lines {}
    for {set i 0} {$i < 5} {incr i} {
        lappend lines "alter vband$i dc=[expr {($band >> $i) & 1 ? $vdd : 0}]"
    }
    return [join $lines \n]
}

# Unused bias outputs, each into a diode NMOS as its consumer would load it.
proc bias_sinks {names} {
    set lines {}
    foreach name $names {
        lappend lines "xsink_$name $name $name 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1"
    }
    return [join $lines \n]
}

# Start-up kick: 0.3 pC into one tank node from the operating point, which
# puts no DC current in the coil and leaves every bias node where it was.
proc kick_lines {} {
    return "ikick tankp 0 pulse(0 10m 100p 10p 10p 20p 1)"
}

# Oscillator frequency from the tank's rising zero crossings after t0.
proc tank_frequency {table t0} {
    return [tank_frequency_window $table $t0 Inf]
}

# Oscillator frequency from the tank's rising zero crossings in [t0, t1].
proc tank_frequency_window {table t0 t1} {
    set t [measure::column $table time]
    set diff [measure::difference [measure::column $table v(tankp)] [measure::column $table v(tankn)]]
    if {[catch {measure::frequency $t $diff $t0 $t1} f]} { fail "oscillator: $f" }
    return $f
}

# Coarse scan of three bands at mid-window; the band whose frequency meets
# the channel there is interpolated (frequency against band is smooth).
set coarse_bands {0 16 31}

proc coarse_deck {} {
    global coarse_bands
    set body [list [deck_head "coarse band scan"] "vsupply vdd 0 {vdd}" [tie_lines] [rf_lines] \
        [rf_start_line 16] ".save v(tankp) v(tankn)" ".control" "set wr_singlescale" "set wr_vecnames" "set numdgt=12"]
    foreach band $coarse_bands {
        lappend body [band_alters $band] "tran 4p 10n" "wrdata coarse_$band.txt v(tankp) v(tankn)" "destroy all"
    }
    lappend body ".endc" ".end"
    return [join $body \n]
}

proc coarse_band {} {
    global work fch coarse_bands
    set bands $coarse_bands
    set freqs [lmap band $bands {tank_frequency [measure::read_table [file join $work coarse_$band.txt]] 4e-9}]
    note "coarse scan at 0.575 V: [lmap b $bands f $freqs {format {%d:%.4f} $b [expr {$f / 1e9}]}] GHz"
    set fit [measure::fit_quadratic $bands $freqs]
    if {[catch {measure::solve_fit $fit $fch 0 31} band]} {
        fail "no band reaches [format %.4f [expr {$fch / 1e9}]] GHz at 0.575 V"
    }
    return [expr {round($band)}]
}


# ---- accumulator in d_cosim -----------------------------------------------------------
# The logic runs in Icarus; its outputs reach the analog blocks through kit
# buffers, so the DTC and the divider see real edges.
proc compile_accumulator {preset gain} {
    global root work nratio
    set ratio [expr {round($nratio * 65536)}]
    set vvp [file join $work accumulator.vvp]
    if {[catch {exec iverilog -g2012 -s accumulator_cosim -o $vvp \
            -P accumulator_cosim.RATIO=$ratio -P accumulator_cosim.GAIN=$gain \
            -P accumulator_cosim.PRESET=$preset \
            [file join $root rtl accumulator_cosim.sv] [file join $root rtl accumulator.sv]} message]} {
        fail "iverilog: $message"
    }
    return $vvp
}

# ngspice lower-cases the image's path, and corner folders carry capitals, so
# the image is named relative to the run folder, where ngspice runs.
proc accumulator_lines {vvp clock reset} {
    global vdd
    # d_cosim puts the first node of a list on the vector's top bit:
    # in = {rst_n, clk}, out = {code[8:0], p[3:0]}
    set pins {code8 code7 code6 code5 code4 code3 code2 code1 code0 p3 p2 p1 p0}
    set digital [lmap pin $pins {string cat d_$pin}]
    set raw [lmap pin $pins {string cat raw_$pin}]
    set lines [list \
        ".model acc_in adc_bridge in_low=[expr {0.5 * $vdd}] in_high=[expr {0.5 * $vdd}] rise_delay=1e-12 fall_delay=1e-12" \
        ".model acc_out dac_bridge out_low=0 out_high=$vdd t_rise=30p t_fall=30p" \
        ".model acc_logic d_cosim simulation=\"ivlng\" sim_args=\[\"[file tail $vvp]\"\] delay=1e-12" \
        "aacc_in \[$reset $clock\] \[d_reset d_clock\] acc_in" \
        "aacc \[d_reset d_clock\] \[$digital\] acc_logic" \
        "aacc_out \[$digital\] \[$raw\] acc_out"]
    foreach pin $pins {
        lappend lines "xdrv_$pin $pin raw_$pin vdd 0 sg13g2_buf_1"
    }
    return [join $lines \n]
}

# Reset source: low for the first 2 ns, then released.
proc reset_lines {} {
    return "vrst rst_n 0 pwl(0 0 2n 0 2.05n {vdd})"
}

# ---- ctrl in d_cosim ----------------------------------------------------------------------
# The all-transistor runs take the whole ctrl block through loop_cosim, in
# its locked gear, so the offset loop and the LMS act on the core's own bbq.
set ctrl_sources {sync2.sv reset_sync.sv sequencer.sv band_search.sv lms.sv
                  lock_detect.sv accumulator.sv generated/regs_netlist.v
                  ctrl.sv ctrl_cosim.sv loop_cosim.sv}
set ctrl_release 2.05e-9

proc compile_ctrl {preset gain} {
    global root work nratio code_of_trim ctrl_sources
    set ratio [expr {round($nratio * 65536)}]
    set vvp [file join $work loop_cosim.vvp]
    set files [lmap name $ctrl_sources {file join $root rtl $name}]
    if {[catch {exec iverilog -g2012 -s loop_cosim -o $vvp \
            -P loop_cosim.LOCKED=1 -P loop_cosim.RATIO=$ratio -P loop_cosim.GAIN=$gain \
            -P loop_cosim.PRESET=$preset -P loop_cosim.TRIM=$code_of_trim(cp) \
            -P loop_cosim.BTRIM=$code_of_trim(bbpd) {*}$files} message]} {
        fail "iverilog: $message"
    }
    return $vvp
}

# in = {bbq, rst_n, div, ref}, out = {code[8:0], p[3:0], btrim[5:0]}
proc ctrl_lines {vvp} {
    global vdd
    set pins {code8 code7 code6 code5 code4 code3 code2 code1 code0 p3 p2 p1 p0
              btrim5 btrim4 btrim3 btrim2 btrim1 btrim0}
    set digital [lmap pin $pins {string cat d_$pin}]
    set raw [lmap pin $pins {string cat raw_$pin}]
    set lines [list \
        ".model ctrl_in adc_bridge in_low=[expr {0.5 * $vdd}] in_high=[expr {0.5 * $vdd}] rise_delay=1e-12 fall_delay=1e-12" \
        ".model ctrl_out dac_bridge out_low=0 out_high=$vdd t_rise=30p t_fall=30p" \
        ".model ctrl_logic d_cosim simulation=\"ivlng\" sim_args=\[\"[file tail $vvp]\"\] delay=1e-12" \
        "actrl_in \[bbq rst_n div ref_in\] \[d_bbq d_reset d_div d_ref\] ctrl_in" \
        "actrl \[d_bbq d_reset d_div d_ref\] \[$digital\] ctrl_logic" \
        "actrl_out \[$digital\] \[$raw\] ctrl_out"]
    foreach pin $pins {
        lappend lines "xdrv_$pin $pin raw_$pin vdd 0 sg13g2_buf_1"
    }
    return [join $lines \n]
}

# g and btrim at every divided edge after the reset, from loop_cosim's
# records in the simulator's log
proc ctrl_trace {name} {
    global work ctrl_release
    set fh [open [file join $work $name.log]]
    set text [read $fh]
    close $fh
    if {[catch {measure::lms_trace $text [expr {round($ctrl_release * 1e12)}]} trace]} {
        fail "calibration trace of $name: $trace"
    }
    return $trace
}

# The source starts high and falls at 0.1 ns, so that Icarus sees an edge
# and ctrl's asynchronous resets fire. A run with the reset low from time 0
# left code and btrim unknown.
proc ctrl_reset_lines {} {
    global ctrl_release
    set low_end [format %.4e [expr {$ctrl_release - 0.05e-9}]]
    return "vrst rst_n 0 pwl(0 {vdd} 0.1n {vdd} 0.15n 0 $low_end 0 $ctrl_release {vdd})"
}

# ---- reference -------------------------------------------------------------------------------
# PWL edges with 50 ps transitions through 50 ohm into the core's input buffer,
# at the given rising-edge times.
proc reference_lines {edges} {
    global tref vdd
    set points [list 0 0]
    foreach t $edges {
        lappend points [format %.6e [expr {$t - 25e-12}]] 0 [format %.6e [expr {$t + 25e-12}]] $vdd
        set fall [expr {$t + 0.5 * $tref}]
        lappend points [format %.6e [expr {$fall - 25e-12}]] $vdd [format %.6e [expr {$fall + 25e-12}]] 0
    }
    return [join [list "vref ref_src 0 pwl($points)" "rref ref_src ref_in 50"] \n]
}

# Reference edges, as the source must place them, for a run whose first DTC
# edge comes at fb0. The DTC's first edge after the operating point is late,
# because its DAC was never precharged, so the first reference edge is placed
# on it and the rest on the grid that the first edge would have had
# (nominal), less the offset. The second DTC edge can still be a few ps off
# the delay that the DTC keeps from then on, so the second reference edge is
# moved by second. Each {cycle step} pair moves the edges of that grid cycle
# and later by step. Every edge is moved earlier by the delay of the core's
# input buffer, so that the PFD sees the intended times.
proc reference_edges {fb0 nominal offset count buffer {steps {}} {second 0.0}} {
    global tref
    set edges [list [expr {$fb0 - $offset - $buffer}]]
    for {set k 1} {$k <= $count} {incr k} {
        set moved 0.0
        foreach pair $steps {
            lassign $pair cycle step
            if {$k >= $cycle} { set moved [expr {$moved + $step}] }
        }
        if {$k == 1} { set moved [expr {$moved + $second}] }
        lappend edges [expr {$nominal + $k * $tref - $offset - $buffer + $moved}]
    }
    return $edges
}

proc idle_reference_lines {} {
    return [join [list "vref ref_src 0 dc 0" "rref ref_src ref_in 50"] \n]
}

proc core_line {{hold tie0} {vstep {tie0 tie0}} {btrim {}}} {
    global code_of_trim
    if {$btrim eq ""} { set btrim [bits $code_of_trim(bbpd) 6] }
    return "xcore vdd 0 ref_in div vctrl ibias_vco ibias_cml ibias_buf tie1 $vstep $hold [bits $code_of_trim(cp) 3] code8 code7 code6 code5 code4 code3 code2 code1 code0 $btrim bbq dtcout chargeramp_core"
}

# The whole loop on transistors, with ctrl in d_cosim.
proc full_lines {band vvp {hold tie0} {vstep {tie0 tie0}}} {
    return [join [list "vsupply vdd 0 {vdd}" [tie_lines] \
        [core_line $hold $vstep {btrim5 btrim4 btrim3 btrim2 btrim1 btrim0}] \
        "xrf vdd 0 tankp tankn ct vctrl ibias_vco ibias_cml ibias_buf [bits $band 5] p3 p2 p1 p0 div outp outn chargeramp_rf" \
        [load_lines] [kick_lines] [ctrl_lines $vvp] [ctrl_reset_lines]] \n]
}

# ---- oscillator gain ------------------------------------------------------------------------
# Three control voltages a tenth of a volt apart, as the sequencer's Kvco
# measurement steps vmid, on the rf part with its real loads, started from
# the settled state. The all-transistor run trims the lock point again in
# the whole loop, so this fit sets the settling run's oscillator.
proc oscillator_fit {band} {
    global work
    set voltages {0.475 0.575 0.675}

    # The three points go into two decks side by side rather than three,
    # because every deck reads and sets up the rf part again.
    set start [rf_start_line $band]
    set decks {}
    foreach {part indices} {a {0 1} b {2}} {
        set body [list [deck_head "oscillator gain, part $part"] "vsupply vdd 0 {vdd}" [tie_lines] [rf_lines] \
            $start ".save v(tankp) v(tankn) v(vctrl)" ".control" [band_alters $band] \
            "set wr_singlescale" "set wr_vecnames" "set numdgt=12"]
        foreach index $indices {
            lappend body "alter vctl dc=[lindex $voltages $index]" "tran 4p 12n" \
                "wrdata kvco_$index.txt v(tankp) v(tankn) v(vctrl)" "destroy all"
        }
        lappend body ".endc" ".end"
        lappend decks kvco_$part [join $body \n]
    }
    simulate_side_by_side $decks
    set freqs {}
    for {set i 0} {$i < 3} {incr i} {
        lappend freqs [tank_frequency [measure::read_table [file join $work kvco_$i.txt]] 4e-9]
    }
    note "oscillator: [lmap v $voltages f $freqs {format {%.3f V %.5f GHz} $v [expr {$f / 1e9}]}]"
    return [list $voltages $freqs]
}

# ---- oscillator's control port ---------------------------------------------------------
# Capacitance and DC current of the vctrl port, {C I}, set by vctrl_load
set port_load {0 0}

# The rf part at the lock point, with vctl stepped by 10 mV at 10 ns through
# 1 kohm, fitted from 8 ns, once the tank has grown. The filter's C2 sits on
# vctrl, because through 1 kohm alone the tank leaves about 9 mV of ripple
# there and the fit moves with its window. C2 is taken off the capacitance.
# The 100 Mohm rshunt of deck_head on vctrl and on C2's inner plate is taken
# off the current, because the settling run carries both nodes itself.
proc vctrl_load {band vlock c2} {
    global work
    set step_at 10e-9
    set stop 18e-9
    set high [expr {$vlock + 0.01}]
    set source [format "vctl vctl_src 0 pwl(0 %.6f %.4e %.6f %.4e %.6f)" \
        $vlock $step_at $vlock [expr {$step_at + 50e-12}] $high]
    if {![regsub -line {^vctl vctl_src 0 .*$} [rf_lines] $source lines]} { fail "rf part without vctl" }
    set tail [list ".save v(tankp) v(tankn) v(vctrl) v(vctl_src)" \
        ".control" [band_alters $band] "set wr_singlescale" "set wr_vecnames" "set numdgt=12" \
        "tran 4p $stop" "wrdata vctrl_load.txt v(tankp) v(tankn) v(vctrl) v(vctl_src)" ".endc" ".end"]
    set head [list [deck_head "oscillator control port"] "vsupply vdd 0 {vdd}" [tie_lines] $lines {*}[c2_lines]]
    set body [list {*}$head [rf_start_line $band] {*}$tail]
    if {[simulate_tried [simulate_start vctrl_load [join $body \n]]]} {
        # At slow the operating point fails with C2 on vctrl, although the
        # same rf part without it solves. That part's nodes are passed as
        # .nodeset and the deck runs again.
        keep_op_failure vctrl_load vctrl_load_first
        set op_body [list [deck_head "oscillator control port, operating point"] "vsupply vdd 0 {vdd}" \
            [tie_lines] $lines [rf_start_line $band] {*}[op_control vctrl_load_op [list [band_alters $band]]]]
        simulate vctrl_load_op [join $op_body \n]
        set nodesets [nodeset_lines "" [read_op [file join $work vctrl_load_op.raw]]]
        note "vctrl_load: again with [llength $nodesets] nodes set from the rf part without C2"
        simulate vctrl_load [join [list {*}$head {*}$nodesets {*}$tail] \n]
    }

    set table [measure::read_table [file join $work vctrl_load.txt]]
    set f [tank_frequency_window $table 4e-9 $step_at]
    if {[catch {measure::port_load_table $table v(vctl_src) v(vctrl) 1e3 [expr {1.0 / $f}] 8e-9 $stop} load]} {
        fail "vctrl load: $load"
    }
    lassign $load total current
    set capacitance [expr {$total - $c2}]
    set leak [expr {$current - 2 * $vlock / 1e8}]
    if {$capacitance <= 0} {
        fail [format "vctrl load: %.3f pF in all, under C2's %.3f pF" [expr {$total * 1e12}] [expr {$c2 * 1e12}]]
    }
    note [format "oscillator's vctrl port at %.4f V: %.3f pF, %.1f nA drawn" \
        $vlock [expr {$capacitance * 1e12}] [expr {$leak * 1e9}]]
    figures "oscillator's control port" [list vctrl_load_pf %.4f [expr {$capacitance * 1e12}] \
        vctrl_leak_na %.2f [expr {$leak * 1e9}]]
    return [list $capacitance $leak]
}

# The lpf's capacitors from vctrl to ground, placed on the top level's vctrl.
proc c2_lines {} {
    lassign [lpf_subckt] body port_vctrl port_vss
    set lines {}
    foreach line [split $body \n] {
        if {![regexp -nocase {^\s*(x\S*)\s+(\S+)\s+(\S+)\s+cap_cmim\s+(.*)$} $line -> name a b params]} continue
        if {[lsort [list $a $b]] ne [lsort [list $port_vctrl $port_vss]]} continue
        set nodes [lmap node [list $a $b] {expr {$node eq $port_vctrl ? "vctrl" : "0"}}]
        lappend lines "${name}_c2 [join $nodes] cap_cmim $params"
    }
    if {![llength $lines]} { fail "lpf: no capacitor on $port_vctrl" }
    return $lines
}

# ---- DTC gain at this corner ------------------------------------------------------------
# Two edges at code 0, then two at code 511, from sources through kit buffers.
# The gain in codes per oscillator period sets the accumulator's preset g.
proc dtc_gain_deck {} {
    global tref vdd
    set probe [expr {2e-9 + 3.5 * $tref}]
    set body [list [deck_head "DTC gain"] "vsupply vdd 0 {vdd}" [tie_lines] [reference_lines [list $probe]] [core_line] \
        [bias_sinks {ibias_vco ibias_cml ibias_buf}] \
        "vclk clk_src 0 pulse(0 {vdd} 2n 50p 50p [expr {0.5 * $tref}] $tref)" "rclk clk_src clk_in 50" \
        "xclk div clk_in vdd 0 sg13g2_buf_2" \
        "vcode code_src 0 pwl(0 0 [expr {2e-9 + 1.2 * $tref}] 0 [expr {2e-9 + 1.2 * $tref + 50e-12}] {vdd})" \
        "rcode code_src code_in 50"]
    foreach pin {code8 code7 code6 code5 code4 code3 code2 code1 code0} {
        lappend body "xdrv_$pin $pin code_in vdd 0 sg13g2_buf_1"
    }
    lappend body ".ic v(vctrl)=0.575 [start_state_ic]" ".tran 10p [expr {2e-9 + 3.9 * $tref}]" ".control" "run"
    foreach k {1 2 3 4} {
        lappend body "meas tran d$k trig v(div) val=[expr {0.5 * $vdd}] rise=$k targ v(dtcout) val=[expr {0.5 * $vdd}] rise=$k"
    }
    lappend body "meas tran tbuf when v(xcore.ref)=[expr {0.5 * $vdd}] rise=1" "let dbuf = tbuf - $probe" \
        {echo "dtc_d1 = $&d1"} {echo "dtc_d2 = $&d2"} {echo "dtc_d3 = $&d3"} {echo "dtc_d4 = $&d4"} \
        {echo "ref_buffer = $&dbuf"} ".endc" ".end"
    return [join $body \n]
}

proc dtc_gain {figures} {
    global tvco
    set d0 [figure $figures dtc_d2]
    set d511 [figure $figures dtc_d4]
    set buffer [figure $figures ref_buffer]
    set lsb [expr {($d511 - $d0) / 511.0}]
    if {$lsb <= 0} { fail "DTC delay does not grow with code ([expr {$d0 * 1e12}] ps to [expr {$d511 * 1e12}] ps)" }
    note [format "DTC: %.2f ps at code 0, %.2f ps at 511, LSB %.3f ps; reference buffer %.1f ps" \
        [expr {$d0 * 1e12}] [expr {$d511 * 1e12}] [expr {$lsb * 1e12}] [expr {$buffer * 1e12}]]
    return [list $lsb $d0 [expr {$tvco / $lsb}] $buffer]
}

# ---- shared measurement of a loop run -----------------------------------------------------
proc loop_edges {table} {
    global vdd tref
    set t [measure::column $table time]
    set ref [measure::crossings $t [measure::column $table v(xcore.ref)] [expr {0.5 * $vdd}] rise]
    set fb [measure::crossings $t [measure::column $table v(dtcout)] [expr {0.5 * $vdd}] rise]
    return [list $ref $fb]
}

# Net charge into the filter and the oscillator's control port over each
# reference cycle, from the two node voltages 0.3 of a period before the
# reference edge and 0.7 after. Both are averaged over 1 ns, because the
# reference's falling edge half a period away kicks vctrl by hundreds of uV
# and the tank leaves its ripple on it. The oscillator port's capacitance is
# counted with C2. Its DC current is not, so the charge is zero at the loop's
# own balance point.
proc cycle_charges {table ref_edges c1 c2} {
    global tref port_load
    set t [measure::column $table time]
    set c_vctrl [expr {$c2 + [lindex $port_load 0]}]
    set nodes [list [list [measure::column $table c1node] $c1] [list [measure::column $table v(vctrl)] $c_vctrl]]
    if {[catch {measure::cycle_charges $t $nodes $ref_edges [expr {0.3 * $tref}] [expr {0.7 * $tref}] 1e-9} charges]} {
        fail "cycle charges: $charges"
    }
    return $charges
}

# The PFD's flops are dynamic, and at the operating point their state nodes
# can settle with UP asserted, which pumps vctrl up before the first edge.
# Both flops start reset, as after any reference and feedback edge pair.
proc start_state_ic {{rf 0}} {
    global vdd behavioural
    set ic {}
    if {"pfd" in $behavioural} {
        lappend ic "v(xcore.xpfd.uq)=0" "v(xcore.xpfd.dq)=0"
    } else {
        lappend ic "v(xcore.xpfd.b_u)=$vdd" "v(xcore.xpfd.b_d)=$vdd"
    }
    # the DTC model's edge flop is bistable at the operating point too
    if {"dtc" in $behavioural} { lappend ic "v(xcore.xdtc.go)=0" }
    # The divider models start cleared, so that no divided edge comes before
    # the first full count.
    if {$rf} {
        foreach {cell instances} {div23_cml xpre div23_cmos {xdiv1 xdiv2 xdiv3}} {
            if {$cell ni $behavioural} continue
            foreach instance $instances {
                foreach state {am as bm bs mm ms} { lappend ic "v(xrf.$instance.$state)=0" }
            }
        }
        lappend ic {*}[divider_start_ic]
    }
    return [join $ic]
}

# The CMOS cells' dynamic nodes have no unique DC state, and the whole
# loop's solve needs a start. Each cell starts in the state just after its
# output rose (a high, b low), so that the first divided edge comes after a
# full count of the tank. With a and b both low, every cell toggled on its
# first input edge and the divided clock rose 0.46 ns after the kick, which
# set the PFD's DN before the held run's window opened (typical and fast, CI
# of the clean clone).
proc divider_start_ic {} {
    global vdd behavioural
    set ic {}
    if {"div23_cmos" ni $behavioural} {
        foreach instance {xdiv1 xdiv2 xdiv3} { lappend ic "v(xrf.$instance.a)=$vdd" "v(xrf.$instance.b)=0" }
    }
    return $ic
}

# The same start as a .nodeset for the rf part alone, with the oscillator's
# own operating point. At slow the rf part without a start hung in its
# transient solve on band 31, and with the dividers' start alone band 16
# failed every stepping with every node at NaN.
proc rf_start_line {band} {
    set lines {}
    set start [divider_start_ic]
    if {[llength $start]} { lappend lines ".nodeset [join $start]" }
    lappend lines {*}[oscillator_start $band]
    return [join $lines \n]
}

# The oscillator is solved alone (bias cell, coil, band from tie cells),
# where its self-biased gate reference and the varactors' well converge,
# and its nodes are passed as .nodeset. The bank's switch nodes are left
# out, because they follow the band and the decks step through bands.
proc oscillator_start {band} {
    global work behavioural
    if {"vco" in $behavioural} { return {} }
    set name oscillator_op
    set body [list [deck_head "oscillator operating point"] "vsupply vdd 0 {vdd}" [tie_lines] \
        "xbias vdd 0 tie1 tie0 tie0 ibias_cp ibias_vco ibias_cml ibias_dtc ibias_buf vmid bias" \
        [bias_sinks {ibias_cp ibias_cml ibias_dtc ibias_buf}] \
        "xvco vdd 0 tankp tankn ct ibias_vco vctrl [bits $band 5] vco" \
        "xcoil tankp tankn ct 0 coil_pi" "vctl vctl_src 0 0.575" "rctl vctl_src vctrl 1k" \
        {*}[op_control $name]]
    simulate $name [join $body \n]
    set lines {}
    dict for {node value} [read_op [file join $work $name.raw]] {
        if {$node in {tankp tankn ct vctrl}} {
            lappend lines [format ".nodeset v(%s)=%.9g" $node $value]
        } elseif {[regexp {^xvco\.([^.]+)$} $node -> inner] && ![regexp {^(sw|bankp|bankn)\d+$} $inner]} {
            lappend lines [format ".nodeset v(xrf.xvco.%s)=%.9g" $inner $value]
        }
    }
    if {[llength $lines] < 8} { fail "$name: [llength $lines] oscillator nodes to set" }
    return $lines
}

# ---- settling run ------------------------------------------------------------------------------
# Behavioural oscillator and dividers fitted at this corner, every other block
# on transistors, from the preset codes and control voltage. With edges empty
# the reference stays low (to find the first DTC edge).
proc settle_deck {name vlock fit phi0 edges stop vvp c1node} {
    set body [list [deck_head "settling run $name"] {*}[settle_circuit $vlock $fit $phi0 $edges $vvp] \
        [settle_ic $vlock $c1node] \
        ".save v(xcore.ref) v(dtcout) v(div) v(vctrl) v(xcore.xlpf.$c1node)" \
        ".tran 2p $stop 0 20p" ".control" "run" "set wr_singlescale" "set wr_vecnames" "set numdgt=12" \
        "let c1node = v(xcore.xlpf.$c1node)" \
        "wrdata $name.txt v(xcore.ref) v(dtcout) v(div) v(vctrl) c1node" "rusage" ".endc" ".end"]
    return [join $body \n]
}

proc settle_circuit {vlock fit phi0 edges vvp} {
    global tref nratio frac fref port_load
    lassign $fit c0 c1 c2
    lassign $port_load cport iport
    set tfirst [expr {2 * $tref}]
    return [list ".include [file join $::root models osc_div.spice]" \
        "vsupply vdd 0 {vdd}" [tie_lines] [core_line] [bias_sinks {ibias_vco ibias_cml ibias_buf}] \
        "xosc vctrl div vdd 0 osc_div fref=$fref nratio=$nratio frac=$frac c0=$c0 c1=$c1 c2=$c2 phi0=$phi0 tfirst=$tfirst acc1=0 cport=$cport iport=$iport" \
        [accumulator_lines $vvp div rst_n] [reset_lines] \
        [expr {[llength $edges] ? [reference_lines $edges] : [idle_reference_lines]}]]
}

proc settle_ic {vlock c1node} {
    return ".ic v(vctrl)=$vlock v(xcore.xlpf.$c1node)=$vlock [start_state_ic]"
}

# ---- all-transistor run ----------------------------------------------------------------------
proc xtor_deck {name band vctrl vc1 edges stop vvp c1node} {
    set body [list [deck_head "all-transistor loop $name"] [full_lines $band $vvp] \
        [expr {[llength $edges] ? [reference_lines $edges] : [idle_reference_lines]}] \
        ".ic v(vctrl)=$vctrl v(xcore.xlpf.$c1node)=$vc1 [start_state_ic 1]" \
        ".save v(xcore.ref) v(dtcout) v(div) v(tankp) v(tankn) v(p3) v(p2) v(p1) v(p0) v(vctrl) v(xcore.xlpf.$c1node) i(vsupply)" \
        ".tran 4p $stop" ".control" "run" "set wr_singlescale" "set wr_vecnames" "set numdgt=12" \
        "let c1node = v(xcore.xlpf.$c1node)" "let isupply = i(vsupply)" \
        "wrdata $name.txt v(xcore.ref) v(dtcout) v(div) v(tankp) v(tankn) v(p3) v(p2) v(p1) v(p0) v(vctrl) c1node isupply" \
        "rusage" ".endc" ".end"]
    return [join $body \n]
}

# ---- operating point of the whole loop --------------------------------------------------
# Solved whole, the loop's operating point fails under gmin and source
# stepping at slow (high bands) and fast (low bands). Where it fails, the
# oscillator-and-divider half and the detector-and-pump half are solved
# apart, under the same .ic lines, and every node they give is passed to
# the loop's decks as a .nodeset. Where it holds, its own nodes are passed
# instead. Left to solve alone, the all-transistor run 11 mV away at
# typical ran gmin and source stepping for 100 s and then failed its first
# time point.
proc op_nodesets {name band v vvp c1node} {
    global work
    set ic ".ic v(vctrl)=$v v(xcore.xlpf.$c1node)=$v [start_state_ic 1]"
    set parts [split [full_lines $band $vvp] \n]

    set body [list [deck_head "operating point $name"] {*}$parts [idle_reference_lines] $ic \
        {*}[op_control $name]]
    write_file [file join $work $name.sp] [join $body \n]
    set started [clock milliseconds]
    set failed [spice::run $work $name.sp $name.log]
    set seconds [format %.1f [expr {([clock milliseconds] - $started) / 1000.0}]]
    if {!$failed} {
        note "$name: solved whole in $seconds s"
        set nodes [read_op [file join $work $name.raw]]
    } else {
        note "$name: no operating point solved whole in $seconds s, solving the two halves"
        set nodes [op_halves $name $parts $v $c1node]
    }
    set lines [nodeset_lines $ic $nodes]
    note "$name: [llength $lines] nodes set"
    return [join $lines \n]
}

# .nodeset lines for every node but those under .ic, which keep only their .ic
proc nodeset_lines {ic nodes} {
    set fixed {}
    foreach {all node} [regexp -all -inline {v\(([^)]+)\)=} $ic] {
        lappend fixed $node
    }
    set lines {}
    dict for {node value} $nodes {
        if {$node in $fixed} continue
        lappend lines [format ".nodeset v(%s)=%.9g" $node $value]
    }
    return $lines
}

# The settling deck's operating point, tried whole first as the loop's is.
# Where it fails, the detector-and-pump half is solved alone with the
# divided clock held low, where the oscillator model leaves it at time 0,
# and its nodes are passed to both settling decks as .nodeset.
proc settle_nodesets {name vlock fit vvp c1node} {
    global work
    set ic [settle_ic $vlock $c1node]
    set parts [settle_circuit $vlock $fit 0 {} $vvp]

    set body [list [deck_head "operating point $name"] {*}$parts $ic {*}[op_control $name]]
    write_file [file join $work $name.sp] [join $body \n]
    set started [clock milliseconds]
    set failed [spice::run $work $name.sp $name.log]
    set seconds [format %.1f [expr {([clock milliseconds] - $started) / 1000.0}]]
    if {!$failed} {
        note "$name: solved whole in $seconds s"
        return ""
    }
    note "$name: no operating point solved whole in $seconds s, solving the detector half"

    set core [lsearch -all -inline -not -regexp $parts {^(xosc |\.include .*osc_div)}]
    set body [list [deck_head "operating point $name, detector half"] {*}$core \
        "vdivop div_src 0 0" "rdivop div_src div 1k" $ic {*}[op_control ${name}_core]]
    simulate ${name}_core [join $body \n]
    set nodes [dict remove [read_op [file join $work ${name}_core.raw]] div_src]
    set lines [nodeset_lines $ic $nodes]
    note "$name: [llength $lines] nodes set"
    return [join $lines \n]
}

# A deck that failed in its operating point keeps its log under another
# name for a second try; any other failure stops the bench.
proc keep_op_failure {name kept} {
    global work
    set log [file join $work $name.log]
    set fh [open $log]
    set text [read $fh]
    close $fh
    if {![regexp {operating point could not be simulated|Transient op failed} $text]} {
        fail "simulation $name failed; see $log"
    }
    file rename -force $log [file join $work $kept.log]
}

proc op_halves {name parts v c1node} {
    global work
    set rf [lsearch -all -inline -not -glob $parts "xcore *"]
    set core [lsearch -all -inline -not -regexp $parts {^(xrf|xcoil|xloadp|xloadn|ikick) }]

    # oscillator half, with its own bias cell and vctrl through 1 kohm
    set body [list [deck_head "operating point $name, oscillator half"] {*}$rf \
        "xbias vdd 0 tie1 tie0 tie0 ibias_cp ibias_vco ibias_cml ibias_dtc ibias_buf vmid bias" \
        [bias_sinks {ibias_cp ibias_dtc}] "vctl vctl_src 0 $v" "rctl vctl_src vctrl 1k" \
        {*}[op_control ${name}_rf]]
    simulate ${name}_rf [join $body \n]
    set rf_nodes [read_op [file join $work ${name}_rf.raw]]
    if {![dict exists $rf_nodes div]} { fail "$name: the oscillator half has no node div" }

    # detector half, with the divided clock held where the oscillator half left it
    set ic ".ic v(vctrl)=$v v(xcore.xlpf.$c1node)=$v [start_state_ic]"
    set head [list [deck_head "operating point $name, detector half"] {*}$core \
        [bias_sinks {ibias_vco ibias_cml ibias_buf}] [idle_reference_lines] \
        "vdivop div_src 0 [dict get $rf_nodes div]" "rdivop div_src div 1k"]
    if {[simulate_tried [simulate_start ${name}_core [join [list {*}$head $ic {*}[op_control ${name}_core]] \n]]]} {
        # again with the DTC's edge flop reset
        set flop [dtc_flop_ic]
        if {$flop eq ""} { fail "simulation ${name}_core failed; see [file join $work ${name}_core.log]" }
        keep_op_failure ${name}_core ${name}_core_free
        note "${name}_core: no operating point with the DTC's edge flop free (log ${name}_core_free.log), solving again with it reset"
        simulate ${name}_core [join [list {*}$head "$ic $flop" {*}[op_control ${name}_core]] \n]
    }
    set core_nodes [read_op [file join $work ${name}_core.raw]]

    # core nodes from the detector half, rf nodes from the oscillator half
    set nodes [dict remove $core_nodes div div_src]
    dict for {node value} $rf_nodes {
        if {[dict exists $nodes $node] || [string match xbias.* $node] || $node eq "vctl_src"} continue
        dict set nodes $node $value
    }
    return $nodes
}

# With the divided clock high the DTC's edge flop (xfr) has its slave
# transparent, and the DTC's reset loop has a DC solution only with go low.
# At slow the detector half found none and ended with every node at NaN.
# Holding the slave node low lets the master settle reset behind it, so go
# and go_n start as after a DTC edge. The behavioural DTC has its go under
# .ic already.
proc dtc_flop_ic {} {
    global behavioural
    if {"dtc" in $behavioural} { return "" }
    return "v(xcore.xdtc.xfr.net5)=0"
}

# The .ic lines hold only in a transient's operating point, so each solve is
# the first point of a one-step transient.
proc op_control {name {setup {}}} {
    return [list ".tran 1p 1p" ".control" {*}$setup "run" "set filetype=ascii" "write $name.raw" ".endc" ".end"]
}

# Node voltages at the first point of an ASCII raw file.
proc read_op {path} {
    if {![file readable $path]} { fail "missing operating point $path" }
    set fh [open $path]
    set lines [split [read $fh] \n]
    close $fh
    set count [lsearch -inline -regexp $lines {^No\. Variables:}]
    set start [lsearch -regexp $lines {^Variables:}]
    set values [lsearch -regexp $lines {^Values:}]
    if {$count eq "" || $start < 0 || $values < 0 || ![regexp {(\d+)} $count -> count]} {
        fail "cannot read the operating point in $path"
    }
    set names [lrange $lines [expr {$start + 1}] [expr {$start + $count}]]
    set numbers [string map {\t " "} [join [lrange $lines [expr {$values + 1}] end] " "]]
    set numbers [lrange $numbers 1 $count]
    if {[llength $names] != $count || [llength $numbers] != $count} {
        fail "$path holds [llength $numbers] values for $count variables"
    }
    set nodes [dict create]
    foreach entry $names number $numbers {
        lassign $entry index name type
        if {$type ne "voltage" || ![string is double -strict $number]} continue
        regexp {^v\((.*)\)$} $name -> name
        if {[string first # $name] >= 0} continue
        dict set nodes $name $number
    }
    if {[dict size $nodes] == 0} { fail "$path holds no node voltage" }
    return $nodes
}

# A deck with lines placed ahead of its .control block.
proc with_lines {deck lines} {
    set at [string first "\n.control\n" $deck]
    if {$at < 0} { fail "deck without a .control block" }
    return "[string range $deck 0 $at]$lines[string range $deck $at end]"
}

# First divided edges and DTC edges of a run with the reference held:
# {div fb}, count of each.
proc first_edges {table {count 2}} {
    global vdd
    set t [measure::column $table time]
    set div [measure::crossings $t [measure::column $table v(div)] [expr {0.5 * $vdd}] rise]
    set fb [measure::crossings $t [measure::column $table v(dtcout)] [expr {0.5 * $vdd}] rise]
    if {[llength $div] < $count || [llength $fb] < $count} {
        fail "fewer than $count divided or DTC edges in the run with the reference held"
    }
    return [list [lrange $div 0 $count-1] [lrange $fb 0 $count-1]]
}

# DTC delay at code 0 in place, from edge k of a held run.
proc dtc_delay {first codes lsb k} {
    lassign $first div fb
    return [expr {[lindex $fb $k] - [lindex $div $k] - [lindex $codes $k] * $lsb}]
}

# Reference grid (where the first DTC edge would have been) of a run whose
# first three edges were found with the reference held, from the delay at the
# third. Returns {grid second}, second being how far the second edge lies
# off that grid. The first edge after the operating point can be hundreds of
# ps late, because the DAC was never precharged, and the second a few ps.
proc nominal_first {first codes lsb} {
    lassign $first div fb
    set t0 [dtc_delay $first $codes $lsb 2]
    set late [expr {[dtc_delay $first $codes $lsb 0] - $t0}]
    set second [expr {[dtc_delay $first $codes $lsb 1] - $t0}]
    note [format "DTC delay in place %.2f ps at code 0, first edge off by %.2f ps, second by %.2f ps" \
        [expr {$t0 * 1e12}] [expr {$late * 1e12}] [expr {$second * 1e12}]]
    return [list [expr {[lindex $div 0] + $t0 + [lindex $codes 0] * $lsb}] $second]
}

# Divider moduli chosen by the logic: p as it stands 3 ns after each divided
# edge sets the count that ends at the next one.
proc chosen_moduli {table div_edges} {
    global vdd
    if {[catch {measure::moduli $table $div_edges 3e-9 $vdd} moduli]} { fail "moduli: $moduli" }
    return $moduli
}

# ============================================================================
# loop bench
# ============================================================================
# A failed comparison with the model is reported at the end, so that the
# runs after it still print their figures; the bench then exits non-zero.
set deferred {}

proc defer {message} {
    puts "characterise: $message"
    flush stdout
    lappend ::deferred $message
}

proc finish {} {
    if {[llength $::deferred]} {
        fail "[llength $::deferred] check(s) could not run: [join $::deferred {; }]"
    }
}

# Step response of the model (model.step) from a request in the run folder.
proc step_model {name params} {
    global work
    set path [file join $work $name.json]
    write_file $path [measure::step_request $params]
    set errors_path [file join $work $name.err]
    if {[catch {exec -ignorestderr python3 -m model.step $path 2> $errors_path} answer]} {
        set fh [open $errors_path]
        set message [string trim [read $fh]]
        close $fh
        error "model.step on $name.json: [expr {$message ne "" ? $message : $answer}]"
    }
    return [measure::step_errors $answer [dict get $params cycles]]
}

proc log_cycles {run errors lock {model {}}} {
    set k 0
    foreach e $errors {
        set line [format "%s cycle %3d  phase error %8.2f ps  from lock point %8.2f ps" $run [expr {$k + 1}] [expr {$e * 1e12}] [expr {($e - $lock) * 1e12}]]
        if {[llength $model]} {
            append line [format "  model %8.2f ps" [expr {[lindex $model $k] * 1e12}]]
        }
        puts $line
        incr k
    }
}

proc figures {title pairs} {
    puts "# figures: $title, schematic, $::corner"
    foreach {name format value} $pairs {
        puts [format "%s = $format" $name $value]
    }
    flush stdout
}

# Oscillator frequency in the whole loop with the reference held, from vctrl
# and C1 both at v, up to the first DTC edge (after which the PFD holds DN
# and vctrl falls). Returns {frequency first_edges}, with three edges.
proc held_start {name band v vvp c1node stop nodesets} {
    return [simulate_start $name [with_lines [xtor_deck $name $band $v $v {} $stop $vvp $c1node] $nodesets]]
}

proc held_result {run v stop} {
    global work fch
    simulate_finish $run
    set name [dict get $run name]
    set table [measure::read_table [file join $work $name.txt]]
    set f [held_frequency $table $stop]
    note [format "held run at %.5f V: oscillator %.6f GHz, %.1f ppm from the channel" \
        $v [expr {$f / 1e9}] [expr {($f - $fch) / $fch * 1e6}]]
    return [list $f [first_edges $table 3]]
}

# The all-transistor run starts about 10 mV above the held run, and at
# typical its operating point failed whole there although the held run's
# had solved. Only then is the run repeated with the held run's own
# operating point as .nodeset, from which the start solves without stepping
# and so keeps the held run's state of the DTC latch.
proc xtor_retry {name deck nodesets v} {
    global work
    if {$nodesets ne ""} { fail "simulation $name failed; see [file join $work $name.log]" }
    keep_op_failure $name ${name}_whole
    set ic [lindex [regexp -inline -line {^\.ic .*$} $deck] 0]
    set lines [nodeset_lines $ic [read_op [file join $work xtor_op.raw]]]
    note "$name: no operating point solved whole at [format %.5f $v] V, $name again with the held run's [llength $lines] nodes set"
    simulate $name [with_lines $deck [join $lines \n]]
}

# Tank frequency from 2 ns to the first DTC edge, while the loop is still held.
proc held_frequency {table stop} {
    set t [measure::column $table time]
    set fb [measure::crossings $t [measure::column $table v(dtcout)] [expr {0.5 * $::vdd}] rise]
    if {[llength $fb] && [lindex $fb 0] < 2e-9} {
        fail [format "held run: the first DTC edge comes at %.3f ns, before the window opens at 2 ns (a divided edge before a full count)" [expr {[lindex $fb 0] * 1e9}]]
    }
    return [tank_frequency_window $table 2e-9 [expr {[llength $fb] ? [lindex $fb 0] : $stop}]]
}

# First edges of a held run moved to another oscillator frequency. Each edge
# moves by its time since the divider started counting times the relative
# change of the period, and the DTC delays are kept. The count starts about
# 1 ns after the kick, once the tank has grown; with that start the two held
# runs at typical agreed within 0.05 ps, and with the kick's own 100 ps
# within 0.4 ps.
proc edges_at_frequency {first f_held f_new} {
    lassign $first div fb
    set moved_div {}
    set moved_fb {}
    foreach d $div b $fb {
        set shift [expr {($d - 1e-9) * ($f_held / $f_new - 1)}]
        lappend moved_div [expr {$d + $shift}]
        lappend moved_fb [expr {$b + $shift}]
    }
    return [list $moved_div $moved_fb]
}

# A settling table's phase errors and lock point, the static phase offset
# where the pump's net charge a cycle is zero. The first cycle starts from
# the operating point and the last one's window runs past the end, so
# neither is fitted. Returns {table ref fb errors {lock slope}}.
proc settling_fit {name what c1 c2} {
    global work tref
    set table [measure::read_table [file join $work $name.txt]]
    lassign [loop_edges $table] ref fb
    set ref [lrange $ref 1 end]
    set errors [lmap pair [measure::phase_errors $ref $fb $tref] {lindex $pair 1}]
    set charges [cycle_charges $table [lrange $ref 1 end-1] $c1 $c2]
    if {[catch {measure::balance_point [lrange $errors 1 end-1] $charges} balance]} {
        fail "$what: $balance"
    }
    return [list $table $ref $fb $errors $balance]
}

proc loop_bench {{parts all}} {
    global work vdd tref fref fch nratio frac phase0 settle_cycles xtor_cycles hold_limit lockband
    global xtor_start xtor_step sign_deadband deck_limit settle_early

    lassign [filter_caps] c1 c2 c1node
    set r [filter_resistor $c1node]
    note [format "filter: R %.0f ohm, C1 %.1f pF on %s, C2 %.2f pF" $r [expr {$c1 * 1e12}] $c1node [expr {$c2 * 1e12}]]

    # ---- oscillator and DTC at this corner
    set figures [simulate_side_by_side [list coarse [coarse_deck] dtc_gain [dtc_gain_deck]]]
    set band [coarse_band]
    lassign [dtc_gain [dict get $figures dtc_gain]] lsb t0 g buffer
    set gain [expr {round($g * 64)}]
    set vvp [compile_accumulator 0 $gain]
    set vlock ""
    for {set attempt 0} {$attempt < 3} {incr attempt} {
        lassign [oscillator_fit $band] voltages freqs
        set fit [measure::fit_quadratic $voltages $freqs]
        if {![catch {measure::solve_fit $fit $fch {*}$lockband} vlock]} break
        note "band $band has no lock point in $lockband V"
        incr band [expr {[lindex $freqs 1] < $fch ? 1 : -1}]
        set vlock ""
    }
    if {$vlock eq ""} { fail "no band locks within $lockband V" }
    set kvco [expr {[lindex $fit 1] + 2 * [lindex $fit 2] * $vlock}]
    note [format "band %d, lock point %.4f V, Kvco %.1f MHz/V, DTC gain %.2f codes a period" $band $vlock [expr {$kvco / 1e6}] $g]
    set ::port_load [vctrl_load $band $vlock $c2]

    # ---- settling run, and the held run beside it
    # The held run starts 20 mV below the lock point of the oscillator fit,
    # with the accumulator preset to where the settling run will leave it, so
    # that it needs nothing from the settling run. The all-transistor run
    # trims its start by the held run's frequency error. With one deck at a
    # time the held run follows the settling run.
    set settle_nodes [settle_nodesets settle_op $vlock $fit $vvp $c1node]
    set first_run [simulate_start settle_first \
        [with_lines [settle_deck settle_first $vlock $fit 0 {} [expr {4.6 * $tref}] $vvp $c1node] $settle_nodes]]
    if {$deck_limit < 2} {
        simulate_finish $first_run
        set first_run {}
    }
    set held_run {}
    if {$parts ne "settle"} {
        set preset [expr {round(fmod(($settle_cycles + 1) * $frac, 1.0) * 65536) % 65536}]
        set ctrl_vvp [compile_ctrl $preset $gain]
        set v_a [expr {$vlock - 0.02}]
        # The run ends past its third DTC edge, which came at 22.53 ns at
        # typical and 21.68 ns at fast.
        set held_stop [expr {3.75 * $tref}]
        set nodesets [op_nodesets xtor_op $band $v_a $ctrl_vvp $c1node]
        if {$deck_limit >= 2} {
            set held_run [held_start xtor_held $band $v_a $ctrl_vvp $c1node $held_stop $nodesets]
        }
    }
    if {$first_run ne ""} { simulate_finish $first_run }
    set first [first_edges [measure::read_table [file join $work settle_first.txt]] 3]
    set codes [lmap k {0 1 2} {expr {min(511, round($g * fmod($k * $frac, 1.0)))}}]
    lassign [nominal_first $first $codes $lsb] nominal second
    set edges [reference_edges [expr {[lindex $first 1 0] + $phase0}] $nominal 0.0 $settle_cycles $buffer {} $second]
    set stop [expr {[lindex $edges end] + 0.5 * $tref}]

    set settle_text [with_lines [settle_deck settle $vlock $fit [expr {-$phase0}] $edges $stop $vvp $c1node] $settle_nodes]

    # ---- all-transistor run's start
    # The held run gave the whole loop's frequency error and its first three
    # edges, and the start (vctrl and C1 equal, as in lock) is trimmed by
    # that error. The reference edges are placed from lock_start, a lock
    # point of the settling run.
    set start_xtor {
        if {$held_run eq ""} {
            set held_run [held_start xtor_held $band $v_a $ctrl_vvp $c1node $held_stop $nodesets]
        }
        lassign [held_result $held_run $v_a $held_stop] f_a held_first
        set vvp $ctrl_vvp
        set v_start [expr {$v_a - ($f_a - $fch) / $kvco}]
        set first [edges_at_frequency $held_first $f_a $fch]

        set codes [lmap k {0 1 2} {expr {min(511, round($g * fmod($preset / 65536.0 + $k * $frac, 1.0)))}}]
        lassign [nominal_first $first $codes $lsb] nominal second
        set edges [reference_edges [lindex $first 1 0] $nominal [expr {$lock_start + $xtor_start}] $xtor_cycles $buffer \
            [list $xtor_step] $second]
        set stop [expr {[lindex $edges end] + $buffer + 0.9 * $tref}]
        set deck [xtor_deck xtor $band $v_start $v_start $edges $stop $vvp $c1node]
        set xtor_run [simulate_start xtor [with_lines $deck $nodesets]]
    }

    # ---- early lock point
    # With two decks at once, a copy of the settling run that ends half a
    # period after cycle settle_early runs beside the held run. Its lock
    # point places the all-transistor run, which then runs beside the whole
    # settling run. The copy is the settling run up to its last point,
    # because neither the step limit nor the reference's points depend on
    # the stop time. A stop and resume inside the settling deck is not used,
    # because ngspice applies the .ic lines again on the resume and every
    # later point moves.
    set early ""
    if {$held_run ne "" && $settle_early < $settle_cycles} {
        set early [expr {[lindex $edges $settle_early] + 0.5 * $tref}]
        simulate_finish [simulate_start settle_early \
            [with_lines [settle_deck settle_early $vlock $fit [expr {-$phase0}] $edges $early $vvp $c1node] $settle_nodes]]
        lassign [settling_fit settle_early "settling run to cycle $settle_early" $c1 $c2] table ref fb errors balance
        set lock_start [lindex $balance 0]
        note [format "settling run to cycle %d: zero at %.2f ps from cycles 2 to %d" \
            [llength $errors] [expr {$lock_start * 1e12}] [expr {[llength $errors] - 1}]]
        set settle_run [simulate_start settle $settle_text]
        eval $start_xtor
    } else {
        set settle_run [simulate_start settle $settle_text]
    }

    simulate_finish $settle_run
    lassign [settling_fit settle "settling run" $c1 $c2] table ref fb errors balance
    if {[llength $fb] != $settle_cycles + 1} {
        note "settling run: [llength $fb] DTC edges, not [expr {$settle_cycles + 1}], so the held run's preset is not the accumulator's state at its end"
    }
    lassign $balance lock slope
    note [format "settling run: pump charge %.1f fC a ps of phase error, zero at %.2f ps" \
        [expr {$slope * 1e3}] [expr {$lock * 1e12}]]
    set settle_locked [measure::locked $errors $lock 20]
    set settle_cycle [expr {[measure::settle_index $errors $lock $hold_limit] + 1}]
    set t [measure::column $table time]
    set t_end [expr {[lindex $ref end] + 0.4 * $tref}]
    set vc1_end [measure::value_at $t [measure::column $table c1node] $t_end]

    # model from the same start, relative to the lock point
    set relative [lmap e $errors {expr {$e - $lock}}]
    set model_setup [dict create fref_hz $fref ratio $nratio kvco_hz_per_v $kvco gain_a $slope \
        r_ohm $r c1_f $c1 c2_f [expr {$c2 + [lindex $::port_load 0]}] phase0_s [lindex $relative 0] cycles [llength $errors]]
    set model {}
    set pairs [list settle_locked %d $settle_locked settle_cycles %d $settle_cycle \
        lock_offset_ps %.3f [expr {$lock * 1e12}]]
    if {[catch {step_model settle_step $model_setup} model]} {
        defer "settling run against the model: $model"
        set model {}
    } else {
        lappend pairs model_error_pct %.2f [measure::model_error_pct $relative $model [lindex $relative 0]]
    }
    log_cycles settle $errors $lock $model
    lappend pairs icp_model_ua %.1f [expr {$slope * 1e6}] kvco_model_mhz_per_v %.2f [expr {$kvco / 1e6}] \
        kvco_mhz_per_v %.2f [expr {$kvco / 1e6}] dtc_lsb_ps %.4f [expr {$lsb * 1e12}]
    note [format "settling run: start %.2f ps from the lock point, within 10 ps from cycle %d, C1 %.4f V at the end" \
        [expr {[lindex $relative 0] * 1e12}] $settle_cycle $vc1_end]
    figures "settling run (behavioural oscillator and dividers)" $pairs
    if {$parts eq "settle"} {
        finish
        return
    }

    # ---- all-transistor run
    # With one deck at a time the held run only starts now, and the
    # all-transistor run is placed from the whole run's lock point. Its rows
    # are judged against the whole run's lock point either way. The run is
    # itself held up to its first DTC edge, and its frequency there gives
    # Kvco in the whole loop.
    if {$early eq ""} {
        set lock_start $lock
        eval $start_xtor
    } else {
        note [format "settling run: lock point %.2f ps to cycle %d, %.2f ps in the whole run (%+.2f ps), so the all-transistor run starts %.2f ps from the whole run's" \
            [expr {$lock_start * 1e12}] $settle_early [expr {$lock * 1e12}] [expr {($lock_start - $lock) * 1e12}] \
            [expr {($lock_start + $xtor_start - $lock) * 1e12}]]
    }
    if {[simulate_tried $xtor_run]} {
        xtor_retry xtor $deck $nodesets $v_start
    }
    set trace [ctrl_trace xtor]

    set table [measure::read_table [file join $work xtor.txt]]
    set t [measure::column $table time]
    set f_start [held_frequency $table $stop]
    set kvco_loop [expr {($f_start - $f_a) / ($v_start - $v_a)}]
    note [format "whole loop: %.6f GHz at the start (%.1f ppm), Kvco %.1f MHz/V, start at %.5f V" \
        [expr {$f_start / 1e9}] [expr {($f_start - $fch) / $fch * 1e6}] [expr {$kvco_loop / 1e6}] $v_start]
    lassign [loop_edges $table] ref fb
    set ref [lrange $ref 1 $xtor_cycles]
    set errors [lmap pair [measure::phase_errors $ref $fb $tref] {lindex $pair 1}]
    set relative [lmap e $errors {expr {$e - $lock}}]
    set held [measure::held_error $errors $lock 10]

    # divider count against the logic's moduli
    set div [measure::crossings $t [measure::column $table v(div)] [expr {0.5 * $vdd}] rise]
    set osc [measure::crossings $t [measure::difference [measure::column $table v(tankp)] [measure::column $table v(tankn)]] 0.0 rise]
    set counts [measure::cycle_counts $osc $div]
    set moduli [chosen_moduli $table $div]
    set count_errors [measure::count_errors $counts $moduli]
    puts "xtor counts  $counts"
    puts "xtor moduli  $moduli"

    # pump sign and charge gain, cycle by cycle
    set charges [cycle_charges $table $ref $c1 $c2]
    lassign [measure::sign_errors $errors $charges $lock $slope $sign_deadband] sign_errors judged
    lassign [measure::least_squares $errors $charges] icp_run
    puts "xtor charges [lmap q $charges {format %.2f [expr {$q * 1e15}]}] fC"
    note "pump sign judged on $judged of [llength $errors] cycles"

    if {[catch {measure::supply_power $t [measure::column $table isupply] $vdd [lindex $ref 0] [lindex $ref end]} power]} {
        fail "power: $power"
    }

    # model from the same start, with the same reference step
    lassign $xtor_step step_cycle step_size
    set model_setup [dict replace $model_setup phase0_s [lindex $relative 0] cycles [llength $errors] \
        ref_steps [list [list [expr {$step_cycle - 1}] $step_size]]]
    set pairs [list xtor_locked %d [measure::locked $errors $lock 10] xtor_held_error_ps %.3f [expr {$held * 1e12}] \
        xtor_error_min_ps %.3f [expr {[tcl::mathfunc::min {*}$relative] * 1e12}] \
        xtor_error_max_ps %.3f [expr {[tcl::mathfunc::max {*}$relative] * 1e12}] \
        xtor_count_errors %d $count_errors xtor_sign_errors %d $sign_errors xtor_sign_judged %d $judged \
        power_mw %.3f [expr {$power * 1e3}] icp_run_ua %.1f [expr {$icp_run * 1e6}] \
        kvco_run_mhz_per_v %.2f [expr {$kvco_loop / 1e6}] \
        icp_run_vs_model_pct %.2f [expr {100 * ($icp_run / $slope - 1)}] \
        kvco_run_vs_model_pct %.2f [expr {100 * ($kvco_loop / $kvco - 1)}]]
    if {[catch {step_model xtor_step $model_setup} model]} {
        defer "all-transistor run against the model: $model"
        set model {}
    } else {
        lappend pairs xtor_model_gap_ps %.3f [expr {[measure::largest_gap $relative $model] * 1e12}]
    }
    log_cycles xtor $errors $lock $model
    set k 0
    foreach record $trace {
        lassign $record t_ps g b
        puts [format "xtor divided edge %2d  %8.3f ns  g %5d  btrim %2d" [incr k] [expr {$t_ps / 1e3}] $g $b]
    }
    lappend pairs xtor_g_first %d [lindex $trace 0 1] xtor_g_last %d [lindex $trace end 1] \
        xtor_btrim_first %d [lindex $trace 0 2] xtor_btrim_last %d [lindex $trace end 2]
    figures "all-transistor run" $pairs
    finish
}

# Options of the loop bench: the settling run's start error and length.
proc loop_options {options} {
    global phase0 settle_cycles
    foreach {option value} $options {
        switch -- $option {
            --start {
                if {![string is double -strict $value] || $value <= 0 || $value > 200e-12} {
                    fail "--start takes a phase error in seconds up to 200e-12, not '$value'"
                }
                set phase0 $value
            }
            --cycles {
                if {![string is integer -strict $value] || $value < 30} {
                    fail "--cycles takes 30 or more reference cycles, not '$value'"
                }
                set settle_cycles $value
            }
            default { fail "unknown option '$option' (--start S, --cycles N)" }
        }
    }
}

# ============================================================================
# swap sequence
# ============================================================================
# Bring-up order of the loop: every block starts as its behavioural model
# (models/bhv) and goes to transistors one at a time. Steps 0 to 5 are
# settling runs with the phase-domain oscillator, and step 6 is the loop
# bench's own settling run alone. Steps 7 and 8 are whole loop benches with
# the rf blocks behavioural, then only the oscillator behavioural; the loop
# bench itself is the last step.
set core_order {bias lpf cp pfd bbpd dtc}
set rf_cells   {vco div23_cml cml2cmos div23_cmos outbuf}

proc swap_netlist {cells} {
    global cell_text work root netlist
    set out [open [file join $work cells_swap.spice] w]
    set skip 0
    foreach line [split $cell_text \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name] && [string tolower $name] in $cells} {
            set skip 1
        }
        if {!$skip} { puts $out $line }
        if {$skip && [regexp -nocase {^\s*\.ends} $line]} { set skip 0 }
    }
    foreach cell $cells {
        set path [file join $root models bhv $cell.spice]
        if {![file readable $path]} { fail "missing model $path" }
        puts $out ".include $path"
    }
    close $out
    set netlist [file join $work cells_swap.spice]
}

proc swap_step {step} {
    global core_order rf_cells behavioural
    switch -- $step {
        0 - 1 - 2 - 3 - 4 - 5 - 6 {
            set behavioural [lrange $core_order $step end]
            set parts settle
        }
        7 { set behavioural $rf_cells; set parts all }
        8 { set behavioural {vco}; set parts all }
        default { fail "swap step $step: steps are 0 to 8" }
    }
    note "swap step $step: behavioural [expr {[llength $behavioural] ? $behavioural : {none}}]"
    swap_netlist $behavioural
    loop_bench $parts
}

set behavioural {}
switch -- [lindex $argv 0] {
    loop { loop_options [lrange $argv 1 end]; loop_bench }
    swap { loop_options [lrange $argv 2 end]; swap_step [lindex $argv 1] }
    blocks { source [file join $root scripts blocks.tcl]; blocks_bench }
    default { fail "usage: characterise.tcl loop | swap STEP \[--start S\] \[--cycles N\]" }
}
