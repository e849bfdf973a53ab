# ============================================================================
# blocks_core.tcl         pump, detector, filter, DTC and flop figures
# ============================================================================

package require json::write

namespace eval blocks::core {
    variable window      {0.30 0.85}
    variable window_step 0.05
    variable pump_trim   4
    variable flop_trim   32
    variable fref        150e6

    # filter admittance, fitted at the second and checked at the third
    variable filter_freqs {10 300e3 1e6}

    # detector-and-pump cycles, input time difference with fb late positive
    variable differences {0 -20e-12 20e-12 -40e-12 40e-12}
    variable warmup      1

    # bang-bang flop search, probes and budget
    variable flop_span       40e-12
    variable flop_steps      12
    variable flop_probes     {2e-12 4e-12 8e-12 16e-12}
    variable flop_latency_dt 20e-12
    variable flop_budget     2e-9
    variable flop_period     3e-9
    variable flop_read       1.2e-9
    variable flop_max_step   10p

    # The DTC's random jitter is the plan's estimate, because no .noise run
    # of the comparator at its crossing exists yet.
    variable dtc_jitter 0.8e-12
}

# ============================================================================
# deck pieces
# ============================================================================

proc blocks::core::head {title} {
    global header netlist stdcells
    set lines [list "* $title" ".include $header" ".include $netlist"]
    if {$stdcells ne ""} { lappend lines ".include $stdcells" }
    lappend lines ".options method=trap"
    return [join $lines \n]
}

# A static level from a source through 50 ohm into a kit buffer, so that it
# can be altered between analyses.
proc blocks::core::level_lines {pin value {cell sg13g2_buf_1}} {
    return [join [list "v$pin ${pin}_src 0 dc $value" "r$pin ${pin}_src ${pin}_in 50" \
        "x$pin $pin ${pin}_in vdd 0 $cell"] \n]
}

proc blocks::core::bias_lines {sinks} {
    set lines [list "xbias vdd 0 tie1 tie0 tie0 ibias_cp ibias_vco ibias_cml ibias_dtc ibias_buf vmid bias"]
    foreach name $sinks {
        lappend lines "xsink_$name $name $name 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1"
    }
    return [join $lines \n]
}

proc blocks::core::trim_lines {code} {
    global vdd
    set lines {}
    for {set bit 0} {$bit < 3} {incr bit} {
        lappend lines [level_lines trim$bit [expr {($code >> $bit) & 1 ? $vdd : 0}]]
    }
    return [join $lines \n]
}

proc blocks::core::trim_alters {code} {
    global vdd
    set lines {}
    for {set bit 0} {$bit < 3} {incr bit} {
        lappend lines "alter vtrim$bit dc=[expr {($code >> $bit) & 1 ? $vdd : 0}]"
    }
    return [join $lines \n]
}

# ============================================================================
# small-signal deck: filter admittance, pump DC currents, pump noise
# ============================================================================
# The pump output sits on a swept source behind a 0 V probe. Up and dn come
# from kit buffers and inverters, so the pump's own gates drive its switches.
# The filter is a second instance, driven through 1 kohm. The holding source
# carries ac 1 because without it the noise analysis did not converge.
proc blocks::core::small_signal_deck {} {
    variable window
    variable window_step
    variable pump_trim
    variable filter_freqs
    global vdd
    set body [list [head "pump and filter, small signal"] "vsupply vdd 0 {vdd}" \
        "xtiehi tie1 vdd 0 sg13g2_tiehi" "xtielo tie0 vdd 0 sg13g2_tielo" \
        [bias_lines {ibias_vco ibias_cml ibias_dtc ibias_buf}] [trim_lines $pump_trim] \
        [level_lines up $vdd] "xupb upb up_in vdd 0 sg13g2_inv_1" \
        [level_lines dn $vdd] "xdnb dnb dn_in vdd 0 sg13g2_inv_1" \
        "xcp vdd 0 ibias_cp trim2 trim1 trim0 tie0 vmid up upb dn dnb out cp" \
        "vprobe out held 0" "vheld held 0 dc 0.575 ac 1" "hsense isense 0 vprobe 1" \
        "vfilter fsrc 0 dc 0 ac 1" "rfilter fsrc fdrive 1k" "vfprobe fdrive fnode 0" "xlpf fnode 0 lpf" \
        ".control" "set numdgt=12" "set wr_singlescale" "set wr_vecnames"]

    # operating point: vmid
    lappend body "op" "let vm = v(vmid)" {echo "vmid_v = $&vm"} "alter vheld dc=\$&vm" "destroy all"

    # window sweeps, one source at a time
    lassign $window low high
    foreach {name up dn} [list up $vdd 0 dn 0 $vdd] {
        lappend body "alter vup dc=$up" "alter vdn dc=$dn" \
            "dc vheld $low [expr {$high + 0.5 * $window_step}] $window_step" \
            "let current = i(vprobe)" "wrdata pump_$name.txt current" "destroy all"
    }

    # trim codes at vmid, up only
    lappend body "alter vup dc=$vdd" "alter vdn dc=0"
    for {set code 0} {$code < 8} {incr code} {
        lappend body [trim_alters $code] "op" "let current = i(vprobe)" \
            "echo \"trim_current_$code = \$&current\"" "destroy all"
    }
    lappend body [trim_alters $pump_trim]

    # filter admittance at three frequencies
    set index 0
    foreach f $filter_freqs {
        lappend body "ac lin 1 $f $f" "let y = i(vfprobe) / v(fnode)" \
            "let y_re = real(y)" "let y_im = imag(y)" \
            "echo \"filter_re_$index = \$&y_re\"" "echo \"filter_im_$index = \$&y_im\"" "destroy all"
        incr index
    }

    # output current noise with both sources on
    lappend body "alter vup dc=$vdd" "alter vdn dc=$vdd" \
        "noise v(isense) vheld dec 10 1k 1g" "setplot noise1" \
        "let psd = onoise_spectrum^2" "wrdata pump_noise.txt psd" "destroy all"
    lappend body ".endc" ".end"
    return [join $body \n]
}

# ============================================================================
# detector-and-pump pulses
# ============================================================================
# Reference and feedback come through 50 ohm and kit buffers, the detector
# drives the pump at trim 4, and the pump works into the filter cell. The
# bang-bang flop, which also hangs on ref and fb in the core, is left out to
# save a fifth of the run time, and the edges are timed at the detector's
# pins. The run keeps a 5 ps maximum step, because 20 ps moved a cycle's
# charge by up to 1.1 fC and breakpoints around the edges alone gave a
# charge gain 2 % low.

proc blocks::core::pulse_edges {} {
    variable differences
    variable warmup
    variable fref
    set period [expr {1.0 / $fref}]
    set start 2e-9
    set ref {}
    set fb {}
    set cycles [concat [lrepeat $warmup 0.0] $differences]
    set k 0
    foreach difference $cycles {
        set t [expr {$start + $k * $period}]
        lappend ref $t
        lappend fb [expr {$t + $difference}]
        incr k
    }
    return [list $ref $fb]
}

proc blocks::core::edge_source {name edges} {
    global vdd
    variable fref
    set half [expr {0.5 / $fref}]
    set points [list 0 0]
    foreach t $edges {
        foreach {at level} [list [expr {$t - 25e-12}] 0 [expr {$t + 25e-12}] $vdd \
                [expr {$t + $half - 25e-12}] $vdd [expr {$t + $half + 25e-12}] 0] {
            lappend points [format %.6e $at] $level
        }
    }
    return [join [list "v$name ${name}_src 0 pwl($points)" "r$name ${name}_src ${name}_in 50" \
        "xbuf_$name $name ${name}_in vdd 0 sg13g2_buf_4"] \n]
}

proc blocks::core::pulse_deck {c1node vstart} {
    variable pump_trim
    variable fref
    global vdd
    lassign [pulse_edges] ref fb
    set stop [expr {[lindex $ref end] + 1.0 / $fref - 0.3e-9}]
    set trim [lmap bit {2 1 0} {expr {($pump_trim >> $bit) & 1 ? "tie1" : "tie0"}}]
    set body [list [head "detector and pump pulses"] "vsupply vdd 0 {vdd}" \
        "xtiehi tie1 vdd 0 sg13g2_tiehi" "xtielo tie0 vdd 0 sg13g2_tielo" \
        [bias_lines {ibias_vco ibias_cml ibias_dtc ibias_buf}] \
        [edge_source ref $ref] [edge_source fb $fb] \
        "xpfd vdd 0 ref fb up upb dn dnb pfd" \
        "xcp vdd 0 ibias_cp $trim tie0 vmid up upb dn dnb vctrl cp" \
        "xlpf vctrl 0 lpf" \
        ".ic v(vctrl)=$vstart v(xlpf.$c1node)=$vstart v(xpfd.b_u)=$vdd v(xpfd.b_d)=$vdd" \
        ".save v(ref) v(fb) v(up) v(dn) v(vctrl) v(xlpf.$c1node)" \
        ".tran 1p $stop 0 5p" ".control" "run" "set wr_singlescale" "set wr_vecnames" "set numdgt=12" \
        "let c1node = v(xlpf.$c1node)" \
        "wrdata pulses.txt v(ref) v(fb) v(up) v(dn) v(vctrl) c1node" ".endc" ".end"]
    return [join $body \n]
}

# One rising and one falling crossing of each signal within each window.
proc blocks::core::pulse_in {times values level from to name} {
    set rises [lmap t [measure::crossings $times $values $level rise] {expr {$t >= $from && $t < $to ? $t : [continue]}}]
    set falls [lmap t [measure::crossings $times $values $level fall] {expr {$t >= $from && $t < $to ? $t : [continue]}}]
    if {[llength $rises] != 1 || [llength $falls] != 1} {
        error "blocks::core: $name has [llength $rises] rising and [llength $falls] falling edges\
            between [format %.3f [expr {$from * 1e9}]] and [format %.3f [expr {$to * 1e9}]] ns"
    }
    set rise [lindex $rises 0]
    set fall [lindex $falls 0]
    if {$fall <= $rise} { error "blocks::core: $name falls before it rises near [format %.3f [expr {$rise * 1e9}]] ns" }
    return [list $rise $fall]
}

# Per judged cycle: input difference (fb - ref at the detector's pins),
# width difference (up - dn), overlap of up and dn, and the net charge into
# the filter from one quiet point to the next.
proc blocks::core::pulse_cycles {table c1 c2 vdd} {
    variable warmup
    variable fref
    set period [expr {1.0 / $fref}]
    set half [expr {0.5 * $vdd}]
    set t [measure::column $table time]
    set ref [measure::crossings $t [measure::column $table v(ref)] $half rise]
    set count [llength $ref]
    if {$count < $warmup + 3} {
        error "blocks::core: [llength $ref] reference edges, too few to judge"
    }
    set vc [measure::column $table v(vctrl)]
    set v1 [measure::column $table c1node]
    set charge_at {}
    foreach edge [concat $ref [expr {[lindex $ref end] + $period}]] {
        set from [expr {$edge - 1.5e-9}]
        set to [expr {$edge - 0.5e-9}]
        lappend charge_at [expr {$c1 * [measure::window_mean $t $v1 $from $to]
                                + $c2 * [measure::window_mean $t $vc $from $to]}]
    }
    set rows {}
    for {set k $warmup} {$k < $count} {incr k} {
        set edge [lindex $ref $k]
        set from [expr {$edge - 0.3 * $period}]
        set to [expr {$edge + 0.3 * $period}]
        set fb [measure::crossings $t [measure::column $table v(fb)] $half rise]
        set fb [lmap e $fb {expr {$e >= $from && $e < $to ? $e : [continue]}}]
        if {[llength $fb] != 1} { error "blocks::core: [llength $fb] feedback edges in cycle $k" }
        lassign [pulse_in $t [measure::column $table v(up)] $half $from $to "up in cycle $k"] up_rise up_fall
        lassign [pulse_in $t [measure::column $table v(dn)] $half $from $to "dn in cycle $k"] dn_rise dn_fall
        lappend rows [list [expr {[lindex $fb 0] - $edge}] \
            [expr {($up_fall - $up_rise) - ($dn_fall - $dn_rise)}] \
            [expr {min($up_fall, $dn_fall) - max($up_rise, $dn_rise)}] \
            [expr {[lindex $charge_at $k+1] - [lindex $charge_at $k]}]]
    }
    return $rows
}

# Least-squares line y = slope x + intercept; returns {slope intercept worst}
# with the largest residual.
proc blocks::core::fit_line {xs ys} {
    lassign [measure::least_squares $xs $ys] slope intercept
    set worst 0.0
    foreach x $xs y $ys {
        set worst [expr {max($worst, abs($y - $slope * $x - $intercept))}]
    }
    return [list $slope $intercept $worst]
}

# Charge gain and offset against the width difference, and the overlap.
proc blocks::core::pump_charge {rows} {
    set widths [lmap row $rows {lindex $row 1}]
    set charges [lmap row $rows {lindex $row 3}]
    lassign [fit_line $widths $charges] gain offset worst
    set reset [measure::mean [lmap row $rows {lindex $row 2}]]
    if {$reset <= 0} { error "blocks::core: up and dn never overlap" }
    return [dict create gain $gain offset $offset residual $worst reset $reset]
}

# ============================================================================
# bang-bang flop
# ============================================================================
# Every flop has its own clock source, so that loading one never moves the
# edge of another. Clock and data pass through 50 ohm and kit buffers, and
# q drives the logic's retiming flop on the falling reference edge.

proc blocks::core::flop_lines {name code clock data} {
    set trim [lmap bit {5 4 3 2 1 0} {expr {($code >> $bit) & 1 ? "tie1" : "tie0"}}]
    return [join [list \
        "vc$name c${name}_src 0 $clock" "rc$name c${name}_src c${name}_in 50" \
        "xc$name clk$name c${name}_in vdd 0 sg13g2_buf_4" \
        "xn$name clkn$name clk$name vdd 0 sg13g2_inv_1" \
        "vd$name d${name}_src 0 $data" "rd$name d${name}_src d${name}_in 50" \
        "xd$name d$name d${name}_in vdd 0 sg13g2_buf_4" \
        "xflop$name vdd 0 d$name clk$name $trim q$name bbpd" \
        "xread$name r$name rn$name clkn$name q$name vdd vdd 0 sg13g2_dfrbp_1"] \n]
}

# The first clock edge clears the flop and the second one decides. They are
# 3 ns apart rather than a reference period, which halves every run. At
# typical the offset moved 0.08 ps and the trim step 1.4 % against a whole
# reference period.
proc blocks::core::flop_clock {} {
    variable flop_period
    return "pulse(0 {vdd} 0.2n 40p 40p [expr {0.5 * $flop_period - 40e-12}] $flop_period)"
}

proc blocks::core::sample_time {} {
    variable flop_period
    return [expr {0.2e-9 + $flop_period}]
}

# Flip search at trims 0, 32 and 63. Each run reads q after the second clock
# edge and moves every data edge by half the remaining span.
proc blocks::core::flip_deck {} {
    variable flop_trim
    variable flop_span
    variable flop_steps
    variable flop_read
    variable flop_max_step
    global vdd
    set codes [list 0 $flop_trim 63]
    set edge [sample_time]
    set stop [expr {$edge + $flop_read}]
    set read [expr {$stop - 10e-12}]
    set body [list [head "bang-bang flop flip points"] "vsupply vdd 0 {vdd}" \
        "xtiehi tie1 vdd 0 sg13g2_tiehi" "xtielo tie0 vdd 0 sg13g2_tielo"]
    foreach code $codes {
        lappend body [flop_lines $code $code [flop_clock] "pulse(0 {vdd} $edge 40p 40p 3n 20n)"]
    }
    lappend body ".control" "let half = [expr {0.5 * $vdd}]"
    foreach code $codes {
        lappend body "let lo$code = [expr {-$flop_span}]" "let hi$code = $flop_span"
    }
    lappend body "let step = 0" "while step < $flop_steps"
    foreach code $codes {
        lappend body "let mid$code = (lo$code + hi$code) / 2" "let at$code = $edge + mid$code" \
            "alter @vd$code\[pulse\] = \[ 0 $vdd \$&at$code 40p 40p 3n 20n \]"
    }
    lappend body "tran 2p $stop 0 $flop_max_step"
    foreach code $codes {
        lappend body "meas tran q$code find v(q$code) at=$read" \
            "if q$code > half" "let lo$code = mid$code" "else" "let hi$code = mid$code" "end"
    }
    lappend body "destroy all" "let step = step + 1" "end"

    # final run at the flip points on a fine step, offsets read at the pins
    foreach code $codes {
        lappend body "let mid$code = (lo$code + hi$code) / 2" "let at$code = $edge + mid$code" \
            "alter @vd$code\[pulse\] = \[ 0 $vdd \$&at$code 40p 40p 3n 20n \]"
    }
    lappend body "tran 1p $stop 0 2p"
    foreach code $codes {
        lappend body "meas tran tc$code when v(clk$code)=half rise=2" "meas tran td$code when v(d$code)=half rise=1" \
            "let offset$code = td$code - tc$code" "echo \"flip_source_$code = \$&mid$code\"" \
            "echo \"flip_offset_$code = \$&offset$code\""
    }
    lappend body ".endc" ".end"
    return [join $body \n]
}

# Resolution at the working code, with data edges at the flip point plus and
# minus each probe distance (q rising from 0, and falling from 1) and two far
# ones for the latency. The nearest probe sits 2 ps out, because at the fast
# corner the flip point of this deck lay 1 to 2 ps from that of the search.
proc blocks::core::resolve_deck {flip} {
    variable flop_trim
    variable flop_probes
    variable flop_latency_dt
    variable flop_max_step
    global vdd
    set edge [sample_time]
    set body [list [head "bang-bang flop resolution"] "vsupply vdd 0 {vdd}" \
        "xtiehi tie1 vdd 0 sg13g2_tiehi" "xtielo tie0 vdd 0 sg13g2_tielo"]
    set names {}
    set index 0
    foreach dt [concat $flop_probes $flop_latency_dt] {
        foreach side {early late} sign {-1 1} {
            set name $side$index
            set at [format %.9e [expr {$edge + $flip + $sign * $dt}]]
            if {$side eq "early"} {
                set data "pwl(0 0 $at 0 [format %.9e [expr {$at + 40e-12}]] {vdd})"
            } else {
                set data "pwl(0 {vdd} 1n {vdd} 1.04n 0 $at 0 [format %.9e [expr {$at + 40e-12}]] {vdd})"
            }
            lappend body [flop_lines $name $flop_trim [flop_clock] $data]
            lappend names $name
        }
        incr index
    }
    set stop [expr {$edge + 2.5e-9}]
    # q settled: within a tenth of the supply of its final level
    lappend body ".tran 2p $stop 0 $flop_max_step" ".control" "run" "let half = [expr {0.5 * $vdd}]" \
        "let high = [expr {0.9 * $vdd}]" "let low = [expr {0.1 * $vdd}]"
    foreach name $names {
        set way [expr {[string match early* $name] ? "rise" : "fall"}]
        set settled [expr {$way eq "rise" ? "high" : "low"}]
        lappend body "meas tran tc when v(clk$name)=half rise=2" \
            "meas tran ts when v(q$name)=$settled $way=1 td=[format %.6e [expr {$edge - 0.5e-9}]]" \
            "let settle = ts - tc" "echo \"${name}_settle = \$&settle\""
    }
    lappend body ".endc" ".end"
    return [join $body \n]
}

# ============================================================================
# DTC: the dtc bench's own deck and post script, in a folder of their own
# ============================================================================
# The DTC deck is the longest of the core part and needs nothing from the
# others, so it runs as a task of its own beside them.
proc blocks::core::run_dtc {} {
    global root work header netlist stdcells
    set folder [file join $work dtc]
    file mkdir $folder
    set fh [open [file join $root benches dtc.sp]]
    set lines [split [read $fh] \n]
    close $fh
    set wrapped [list [lindex $lines 0] ".include $header" ".include $netlist"]
    if {$stdcells ne ""} { lappend wrapped ".include $stdcells" }
    write_file [file join $folder dtc.sp] [join [concat $wrapped [lrange $lines 1 end]] \n]
    spice::write_spiceinit $folder
    set run [blocks::run_deck $folder dtc.sp dtc.log]
    if {[spice::finish $run]} {
        error "the dtc deck failed; see [file join $folder dtc.log]"
    }
    note [format "dtc took %.1f s" [expr {([clock milliseconds] - [dict get $run started]) / 1000.0}]]
    return $folder
}

proc blocks::core::finish_dtc {} {
    global root
    set folder [blocks::await dtc]
    set here [pwd]
    cd $root
    set status [catch {exec tclsh [file join $root scripts dtc_post.tcl] [file join $folder dtc_delays.txt] 2>@1} output]
    cd $here
    if {$status} { error "dtc_post failed: $output" }
    return [list $output [file join $folder dtc_inl.txt]]
}

# LSB from the post script's figures, INL of every code from its table.
proc blocks::core::dtc_table {post inl_path} {
    if {![regexp -line {^\s*lsb_ps\s*=\s*(\S+)\s*$} $post -> lsb] || ![string is double -strict $lsb] || $lsb <= 0} {
        error "blocks::core: dtc_post printed no usable lsb_ps"
    }
    if {![file readable $inl_path]} { error "blocks::core: no INL table at $inl_path" }
    set fh [open $inl_path]
    set text [read $fh]
    close $fh
    set inl {}
    set row 0
    foreach line [split $text \n] {
        incr row
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set fields [regexp -all -inline {\S+} $line]
        lassign $fields code delay deviation
        if {[llength $fields] != 3 || $code ne [llength $inl] || ![string is double -strict $deviation]} {
            error "blocks::core: $inl_path line $row is garbled or out of order: '$line'"
        }
        lappend inl [expr {$deviation * 1e-12}]
    }
    if {[llength $inl] != 512} { error "blocks::core: $inl_path holds [llength $inl] codes, not 512" }
    return [list [expr {$lsb * 1e-12}] $inl]
}

# ============================================================================
# reading the runs
# ============================================================================

proc blocks::core::numbers {values} {
    return [json::write array {*}[lmap v $values {measure::json_number $v}]]
}

proc blocks::core::get {figures name} {
    if {![dict exists $figures $name]} { error "blocks::core: the run printed no $name" }
    return [dict get $figures $name]
}

# R, C1 and C2 from the filter's admittance G + jB: the total capacitance at
# a frequency far below the zero, then one point near it, where the branch
# R + 1/(jwC1) leaves x = G^2 / (w Ctotal - B) of B to the branch. A third
# point checks the fit.
proc blocks::core::filter_fit {points} {
    if {[llength $points] != 3} { error "blocks::core: the filter fit takes three points, not [llength $points]" }
    set pi [expr {acos(-1.0)}]
    lassign [lindex $points 0] f0 g0 b0
    set total [expr {$b0 / (2 * $pi * $f0)}]
    lassign [lindex $points 1] f1 g1 b1
    set w [expr {2 * $pi * $f1}]
    if {$total <= 0 || $g1 <= 0 || $w * $total <= $b1} {
        error "blocks::core: the filter's admittance is not that of R-C1 with C2 (C $total F, G $g1 S)"
    }
    set x [expr {$g1 ** 2 / ($w * $total - $b1)}]
    set c2 [expr {($b1 - $x) / $w}]
    set c1 [expr {$total - $c2}]
    set r [expr {$g1 / ($g1 ** 2 + $x ** 2)}]
    if {$c2 <= 0 || $c1 <= 0} { error "blocks::core: filter fit gives C1 $c1 F and C2 $c2 F" }

    lassign [lindex $points 2] f2 g2 b2
    set w [expr {2 * $pi * $f2}]
    set branch [expr {1.0 + ($w * $r * $c1) ** 2}]
    set g [expr {$w ** 2 * $r * $c1 ** 2 / $branch}]
    set b [expr {$w * $c2 + $w * $c1 / $branch}]
    set miss [expr {hypot($g - $g2, $b - $b2) / hypot($g2, $b2)}]
    if {$miss > 0.02} {
        error "blocks::core: the filter fit misses the admittance at $f2 Hz by [format %.1f [expr {$miss * 100}]] %"
    }
    return [list $r $c1 $c2]
}

# DC current at each control voltage; sign +1 for up, -1 for dn, so that both
# come out positive from a working pump.
proc blocks::core::window_currents {path sign} {
    variable window
    set table [measure::read_table $path]
    set volts [measure::column $table v-sweep]
    set currents [lmap i [measure::column $table current] {expr {$sign * $i}}]
    foreach i $currents {
        if {$i != $i} { error "blocks::core: $path holds a current that is not a number" }
    }
    lassign $window low high
    if {abs([lindex $volts 0] - $low) > 1e-6 || abs([lindex $volts end] - $high) > 1e-6} {
        error "blocks::core: $path runs from [lindex $volts 0] to [lindex $volts end] V, not over $window V"
    }
    return [list $volts $currents]
}

# White level and flicker corner from PSD = white (1 + corner / f), a least
# squares fit weighted by 1 / PSD over the given band.
proc blocks::core::noise_fit {freqs psds low high} {
    set s11 0.0; set s12 0.0; set s22 0.0; set r1 0.0; set r2 0.0
    set count 0
    foreach f $freqs p $psds {
        if {$f < $low || $f > $high} continue
        if {$p <= 0} { error "blocks::core: noise PSD $p at $f Hz" }
        set w [expr {1.0 / $p ** 2}]
        set u [expr {1.0 / $f}]
        set s11 [expr {$s11 + $w}]
        set s12 [expr {$s12 + $w * $u}]
        set s22 [expr {$s22 + $w * $u * $u}]
        set r1 [expr {$r1 + $w * $p}]
        set r2 [expr {$r2 + $w * $p * $u}]
        incr count
    }
    if {$count < 5} { error "blocks::core: $count noise points between $low and $high Hz" }
    set det [expr {$s11 * $s22 - $s12 ** 2}]
    set white [expr {($r1 * $s22 - $r2 * $s12) / $det}]
    set flicker [expr {($s11 * $r2 - $s12 * $r1) / $det}]
    if {$white <= 0 || $flicker < 0} {
        error "blocks::core: noise fit gives white $white A^2/Hz and flicker $flicker A^2"
    }
    return [list $white [expr {$flicker / $white}]]
}

# Window of the flop from its settling times near the flip point. Each side
# follows delay = a - tau ln(distance), with one tau and its own a, because q
# rises on one side and falls on the other. The window is the span of input
# difference whose delay passes the budget, extrapolated from the fit.
proc blocks::core::metastable_window {early late budget} {
    set sxx 0.0
    set sxy 0.0
    set means {}
    foreach side [list $early $late] {
        if {[llength $side] < 4 || [llength $side] % 2} {
            error "blocks::core: the window fit needs two or more distance and delay pairs a side"
        }
        set xs {}
        set ys {}
        foreach {u delay} $side {
            if {$u <= 0} { error "blocks::core: a probe sits on the flip point" }
            lappend xs [expr {log($u)}]
            lappend ys $delay
        }
        set xm [measure::mean $xs]
        set ym [measure::mean $ys]
        foreach x $xs y $ys {
            set sxx [expr {$sxx + ($x - $xm) ** 2}]
            set sxy [expr {$sxy + ($x - $xm) * ($y - $ym)}]
        }
        lappend means $xm $ym
    }
    if {$sxx <= 0} { error "blocks::core: the probes do not spread" }
    set tau [expr {-$sxy / $sxx}]
    if {$tau <= 0} {
        error "blocks::core: the decision does not slow down toward the flip point"
    }
    set window 0.0
    foreach {xm ym} $means {
        set a [expr {$ym + $tau * $xm}]
        set window [expr {$window + exp(($a - $budget) / $tau)}]
    }
    return [list $window $tau]
}

# Clock edge to q settled, the slower of q rising and q falling.
proc blocks::core::latency {rising falling} {
    foreach value [list $rising $falling] {
        if {![string is double -strict $value] || $value <= 0} {
            error "blocks::core: '$value' is not a settling time"
        }
    }
    return [expr {max($rising, $falling)}]
}

# ============================================================================
# core part of the blocks bench
# ============================================================================
proc blocks::core::flop_runs {} {
    variable flop_trim
    set flips [simulate core_flip [flip_deck]]
    set resolved [simulate core_resolve [resolve_deck [get $flips flip_source_$flop_trim]]]
    return [list $flips $resolved]
}

proc blocks::core::measure {} {
    variable flop_trim
    variable flop_probes
    variable flop_budget
    variable dtc_jitter
    global work vdd corner

    # The flop's two decks need nothing from the pump's, so they run as a
    # task beside them.
    blocks::spawn core_flop blocks::core::flop_runs

    # filter, pump DC currents and noise
    set figures [simulate core_small [small_signal_deck]]
    set points {}
    variable filter_freqs
    set index 0
    foreach f $filter_freqs {
        lappend points [list $f [get $figures filter_re_$index] [get $figures filter_im_$index]]
        incr index
    }
    lassign [filter_fit $points] r c1 c2
    note [format "filter: R %.1f ohm, C1 %.2f pF, C2 %.3f pF" $r [expr {$c1 * 1e12}] [expr {$c2 * 1e12}]]

    lassign [window_currents [file join $work pump_up.txt] 1] volts up
    lassign [window_currents [file join $work pump_dn.txt] -1] dn_volts dn
    set trims [lmap code {0 1 2 3 4 5 6 7} {get $figures trim_current_$code}]
    set worst 0.0
    foreach u $up d $dn {
        set worst [expr {max($worst, abs($u - $d) / (0.5 * ($u + $d)))}]
    }
    note [format "pump: %.1f uA at trim 4 and vmid %.4f V, up and dn within %.2f %% over the window" \
        [expr {[lindex $trims 4] * 1e6}] [get $figures vmid_v] [expr {$worst * 100}]]

    set table [measure::read_table [file join $work pump_noise.txt]]
    lassign [noise_fit [measure::column $table frequency] [measure::column $table psd] 1e3 4e6] white corner_hz
    note [format "pump noise, both sources on: white %.3g A^2/Hz, flicker corner %.0f kHz" $white [expr {$corner_hz / 1e3}]]

    # detector and pump pulses
    set c1node [lindex [filter_caps] 2]
    simulate core_pulses [pulse_deck $c1node [get $figures vmid_v]]
    set rows [pulse_cycles [measure::read_table [file join $work pulses.txt]] $c1 $c2 $vdd]
    foreach row $rows {
        note [format "pulse: input %+7.2f ps, width difference %+7.2f ps, overlap %6.1f ps, charge %+8.3f fC" \
            {*}[lmap v $row scale {1e12 1e12 1e12 1e15} {expr {$v * $scale}}]]
    }
    set charge [pump_charge $rows]
    note [format "pump charge gain %.1f uA (%.2f of the DC current), %+.3f fC at zero width difference, reset delay %.1f ps" \
        [expr {[dict get $charge gain] * 1e6}] [expr {[dict get $charge gain] / [lindex $trims 4]}] \
        [expr {[dict get $charge offset] * 1e15}] [expr {[dict get $charge reset] * 1e12}]]

    # bang-bang flop
    lassign [blocks::await core_flop] flips resolved
    set offset [get $flips flip_offset_$flop_trim]
    set step [expr {([get $flips flip_offset_63] - [get $flips flip_offset_0]) / 63.0}]
    set early {}
    set late {}
    set index 0
    foreach dt [concat $flop_probes 0] {
        foreach side {early late} {
            if {[get $resolved ${side}${index}_settle] <= 0} {
                error "blocks::core: q of flop $side$index did not settle after the clock edge"
            }
        }
        if {$dt == 0} break
        lappend early $dt [get $resolved early${index}_settle]
        lappend late $dt [get $resolved late${index}_settle]
        incr index
    }
    lassign [metastable_window $early $late $flop_budget] window tau
    set latency [latency [get $resolved early${index}_settle] [get $resolved late${index}_settle]]
    note [format "flop: offset %+.3f ps, trim step %.3f ps, latency %.0f ps, regeneration %.1f ps, window %.3g s" \
        [expr {$offset * 1e12}] [expr {$step * 1e12}] [expr {$latency * 1e12}] [expr {$tau * 1e12}] $window]

    # DTC
    lassign [finish_dtc] post inl_path
    lassign [dtc_table $post $inl_path] lsb inl
    note [format "dtc: LSB %.4f ps, INL within %.3f ps" [expr {$lsb * 1e12}] \
        [expr {[tcl::mathfunc::max {*}[lmap v $inl {expr {abs($v)}}]] * 1e12}]]

    return [list \
        filter [json::write object r_ohm [measure::json_number $r] c1_f [measure::json_number $c1] c2_f [measure::json_number $c2]] \
        pump [json::write object \
            trim_current_a [numbers $trims] \
            gain_a         [measure::json_number [dict get $charge gain]] \
            offset_c       [measure::json_number [dict get $charge offset]] \
            vctrl_v        [numbers $volts] \
            up_a           [numbers $up] \
            dn_a           [numbers $dn] \
            reset_delay_s  [measure::json_number [dict get $charge reset]]] \
        dtc [json::write object lsb_s [measure::json_number $lsb] inl_s [numbers $inl] jitter_s [measure::json_number $dtc_jitter]] \
        bbpd [json::write object offset_s [measure::json_number $offset] window_s [measure::json_number $window] \
            trim_step_s [measure::json_number $step] latency_s [measure::json_number $latency]] \
        noise [json::write object \
            temp_k               [measure::json_number [expr {$::env(SIGNOFF_TEMP) + 273.15}]] \
            cp_white_a2_hz       [measure::json_number $white] \
            cp_flicker_corner_hz [measure::json_number $corner_hz] \
            ref_floor_dbc_hz     -150 \
            ref_1khz_dbc_hz      -130]]
}
