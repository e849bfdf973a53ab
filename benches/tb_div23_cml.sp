* tb_div23_cml: prescaler dividing by 2 and by 3 at both ends of the bank
* ============================================================================
* tb_div23_cml.sp         prescaler and converter, both moduli
* ============================================================================

.csparam vddc={vdd}
.options method=trap

* ---- supplies -----------------------------------------------------------------
vchain vdd  0 {vdd}
vlogic vddl 0 {vdd}
vgnd   vss  0 0

* ---- bias cell, unused outputs into diode loads -------------------------------
ren  en_s vddl 50
xben en en_s vddl vss sg13g2_buf_1
xbias vdd vss en vss vss pin_cp pin_vco ibias pin_dtc pin_buf vmid bias
xdcp  pin_cp  pin_cp  vss vss sg13_lv_nmos w=10u l=1u ng=2 m=1
xdvco pin_vco pin_vco vss vss sg13_lv_nmos w=10u l=1u ng=2 m=1
xddtc pin_dtc pin_dtc vss vss sg13_lv_nmos w=10u l=1u ng=2 m=1
xdbuf pin_buf pin_buf vss vss sg13_lv_nmos w=10u l=1u ng=2 m=1

* ---- tank: 0.5 V peak differential at 0.45 V through 100 ohm ----------------
* The tank's lowest swing is 0.57 V peak differential (band 0 at the slow
* corner) around a common mode near 0.45 V. The drive sits 12 % below it.
vtp src_p 0 dc 0.45 ac 1 sin(0.45  0.25 3.5g)
vtn src_n 0 dc 0.45 sin(0.45 -0.25 3.5g)
rtp src_p tank_s 100
vprobe tank_s tankp 0
rtn src_n tankn 100

* ---- modulus: p and modin together through a kit buffer ---------------------
vmod mod_s 0 0
rmod mod_s mod_r 50
xbmod modset mod_r vddl vss sg13g2_buf_1

* ---- prescaler, converter and first CMOS cell, loaded as in the loop --------
xpre  vdd vss tankp tankn modset modset mod0 prep pren ibias div23_cml
xlm0  mod0_load mod0 vddl vss sg13g2_inv_1
xconv vdd vss prep pren clk1 cml2cmos
xdiv1 vdd vss clk1 vss vdd mod1 out1 div23_cmos
xlm1  mod1_load mod1 vddl vss sg13g2_inv_1

* Every latch starts balanced from the operating point, as in the loop, so
* the divider must leave that state on the tank's swing alone.

.control
set wr_singlescale
set wr_vecnames
let logic_high = vddc

* ---- input capacitance, one side, at the operating point ------------------------
ac lin 1 4.5g 4.5g
let cin_ff = imag(i(vprobe) / v(tankp)) / (2 * pi * 4.5e9) * 1e15
echo "cin_ff = $&cin_ff"
destroy all

* ---- divided clock at each end of the bank, each modulus -------------------
* Each run writes the tank difference and the converter output about half the
* supply for scripts/divider_post.tcl, which counts the tank cycles.
foreach tag 35 45 55
  let fin = $tag * 1e8
  let tstep = 0.02 / fin
  alter @vtp[sin] = [ 0.45  0.25 $&fin ]
  alter @vtn[sin] = [ 0.45 -0.25 $&fin ]
  foreach modulus 2 3
    if $modulus = 2
      alter vmod dc = 0
    else
      alter vmod dc = $&logic_high
    end
    tran $&tstep 8n
    let vin = v(tankp) - v(tankn)
    let vout = v(clk1) - logic_high / 2
    wrdata divide_{$tag}_by{$modulus}.txt vin vout
    meas tran swing_max max v(prep) from=4n
    meas tran swing_min min v(prep) from=4n
    let swing = swing_max - swing_min
    echo "prescaler_swing_{$tag}_by$modulus = $&swing"
    meas tran tail_low min v(xpre.tail_am) from=4n
    echo "tail_low_{$tag}_by$modulus = $&tail_low"
    meas tran chain_avg avg i(vchain) from=4n to=8n
    let chain_ma = -chain_avg * 1e3
    echo "chain_ma_{$tag}_by$modulus = $&chain_ma"
    destroy all
  end
end
.endc
.end
