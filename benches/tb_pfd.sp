* tb_pfd: pfd pulse widths with fb leading and lagging by 100 ps
* ============================================================================
* tb_pfd.sp               pfd pulse widths and reset at 150 MHz
* ============================================================================

* ---- supplies ----------------------------------------------------------------
vsup vdd 0 {vdd}
vgnd vss 0 0

* ---- 150 MHz clocks through 50 ohm into kit buffers --------------------------
* fb leads ref by 100 ps in the first detector and lags it in the second
vref ref_s 0 pulse(0 {vdd} 1n    60p 60p 3.2733n 6.6667n)
vfl  fbl_s 0 pulse(0 {vdd} 0.9n  60p 60p 3.2733n 6.6667n)
vfg  fbg_s 0 pulse(0 {vdd} 1.1n  60p 60p 3.2733n 6.6667n)
rref ref_s ref_a 50
rfl  fbl_s fbl_a 50
rfg  fbg_s fbg_a 50
xbref ref  ref_a vdd vss sg13g2_buf_1
xbfl  fbl  fbl_a vdd vss sg13g2_buf_1
xbfg  fbg  fbg_a vdd vss sg13g2_buf_1

* ---- detectors ---------------------------------------------------------------
xlead vdd vss ref fbl upl upbl dnl dnbl pfd
xlag  vdd vss ref fbg upg upbg dng dnbg pfd

* ---- loads: the pump's input gates -------------------------------------------
xtie hold_n vdd vss sg13g2_tiehi
xl1 l1 upl  hold_n vdd vss sg13g2_nand2_1
xl2 l2 upbl vss    vdd vss sg13g2_nor2_1
xl3 l3 dnl  hold_n vdd vss sg13g2_nand2_1
xl4 l4 dnbl vss    vdd vss sg13g2_nor2_1
xl5 l5 upg  hold_n vdd vss sg13g2_nand2_1
xl6 l6 upbg vss    vdd vss sg13g2_nor2_1
xl7 l7 dng  hold_n vdd vss sg13g2_nand2_1
xl8 l8 dnbg vss    vdd vss sg13g2_nor2_1

.options method=trap
.control
  tran 2p 20n
  meas tran vh avg v(vdd) from=10n to=20n
  let th = vh/2
  meas tran upl_w  trig v(upl)  val=$&th rise=3 targ v(upl)  val=$&th fall=3
  meas tran dnl_w  trig v(dnl)  val=$&th rise=3 targ v(dnl)  val=$&th fall=3
  meas tran upg_w  trig v(upg)  val=$&th rise=3 targ v(upg)  val=$&th fall=3
  meas tran dng_w  trig v(dng)  val=$&th rise=3 targ v(dng)  val=$&th fall=3
  meas tran upl_r  when v(upl)=$&th  rise=3
  meas tran upbl_f when v(upbl)=$&th fall=3
  meas tran dng_r  when v(dng)=$&th  rise=3
  meas tran dnbg_f when v(dnbg)=$&th fall=3
  let up_lead_ps = upl_w*1e12
  let dn_lead_ps = dnl_w*1e12
  let up_lag_ps  = upg_w*1e12
  let dn_lag_ps  = dng_w*1e12
  let reset_ps   = 0.5*(upl_w + dng_w)*1e12
  let lead_diff_ps = (dnl_w - upl_w)*1e12
  let lag_diff_ps  = (upg_w - dng_w)*1e12
  let up_skew_ps = (upbl_f - upl_r)*1e12
  let dn_skew_ps = (dnbg_f - dng_r)*1e12
  echo "up_lead_ps = $&up_lead_ps"
  echo "dn_lead_ps = $&dn_lead_ps"
  echo "up_lag_ps = $&up_lag_ps"
  echo "dn_lag_ps = $&dn_lag_ps"
  echo "lead_diff_ps = $&lead_diff_ps"
  echo "lag_diff_ps = $&lag_diff_ps"
  echo "reset_ps = $&reset_ps"
  echo "up_skew_ps = $&up_skew_ps"
  echo "dn_skew_ps = $&dn_skew_ps"
.endc
.end
