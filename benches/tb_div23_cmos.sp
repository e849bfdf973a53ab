* tb_div23_cmos: first CMOS 2/3 cell dividing by 2 and by 3
* ============================================================================
* tb_div23_cmos.sp        CMOS 2/3 cell, both moduli at fclk
* ============================================================================

.csparam vddc={vdd}
.options method=trap

* ---- supplies -----------------------------------------------------------------
vchain vdd  0 {vdd}
vlogic vddl 0 {vdd}
vgnd   vss  0 0

* ---- clock: pulse through 50 ohm into a kit inverter ----------------------------
vck ck_s 0 pulse(0 {vdd} 0 30p 30p 121.5p 303p)
rck ck_s ck_a 50
xck clk ck_a vdd vss sg13g2_inv_4

* ---- modulus: p and modin together through a kit buffer ---------------------
vmod mod_s 0 0
rmod mod_s mod_r 50
xbmod modset mod_r vddl vss sg13g2_buf_1

* ---- cell under test, next cell as its load ---------------------------------
* mod1 goes to the prescaler in the loop, so it carries the same inverter load.
xdiv1 vdd vss clk modset modset mod1 out1 div23_cmos
xlm1  mod1_load mod1 vddl vss sg13g2_inv_1
xdiv2 vdd vss out1 vss vdd mod2 out2 div23_cmos

.control
set wr_singlescale
set wr_vecnames
let logic_high = vddc

* ---- divided clock at 1.1 and 3.3 GHz, each modulus --------------------------
* Each run writes the clock and out1 about half the supply for
* scripts/divider_post.tcl, which counts the clock cycles.
foreach tag 11 33
  let period = 1e-8 / $tag
  let high = period / 2 - 30p
  let tstep = period / 50
  let tstop = 30 * period
  alter @vck[pulse] = [ 0 $&logic_high 0 30p 30p $&high $&period ]
  foreach modulus 2 3
    if $modulus = 2
      alter vmod dc = 0
    else
      alter vmod dc = $&logic_high
    end
    tran $&tstep $&tstop
    let vin = v(clk) - logic_high / 2
    let vout = v(out1) - logic_high / 2
    wrdata divide_{$tag}_by{$modulus}.txt vin vout
    destroy all
  end
end
.endc
.end
