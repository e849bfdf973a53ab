* ref_loss: vctrl droop after the reference stops near lock, with the logic's hold
* ============================================================================
* ref_loss.sp             reference lost in lock, ctrl in d_cosim
* ============================================================================

* ---- supplies ----------------------------------------------------------------
vsup vdd 0 {vdd}
vgnd vss 0 0

* ---- clocks: aligned at 150 MHz, reference gated off at 55 ns ---------------
* The first missing reference edge is at 61 ns.
vref ref_s 0 pulse(0 {vdd} 1n 60p 60p 3.2733n 6.6667n)
vfb  fb_s  0 pulse(0 {vdd} 1n 60p 60p 3.2733n 6.6667n)
vgate gate_s 0 pwl(0 {vdd} 55n {vdd} 55.1n 0)
rref  ref_s  ref_a  50
rfb   fb_s   fb_a   50
rgate gate_s gate_a 50
xgref ref_g ref_a gate_a vdd vss sg13g2_and2_1
xbref ref   ref_g vdd vss sg13g2_buf_1
xbfb  fb    fb_a  vdd vss sg13g2_buf_1

* ---- bias, detector, pump and filter ----------------------------------------
xtie_en en_hi vdd vss sg13g2_tiehi
xtie_lo lo    vdd vss sg13g2_tielo
xtie_hi hi    vdd vss sg13g2_tiehi
xbias vdd vss en_hi lo lo ibias_cp b_vco b_cml b_dtc b_buf vmid bias
xdvco b_vco b_vco vss vss sg13_lv_nmos w=10u l=1u ng=2 m=1
xdcml b_cml b_cml vss vss sg13_lv_nmos w=10u l=1u ng=2 m=1
xddtc b_dtc b_dtc vss vss sg13_lv_nmos w=10u l=1u ng=2 m=1
xdbuf b_buf b_buf vss vss sg13_lv_nmos w=10u l=1u ng=2 m=1
xpfd vdd vss ref fb up upb dn dnb pfd
xcp vdd vss ibias_cp hi lo lo hold vmid up upb dn dnb vctrl cp
xlpf vctrl vss lpf
xcvar vctrl vss cap_cmim w=26e-6 l=26e-6 m=1
.ic v(vctrl)=0.575 v(xlpf.zero)=0.575

* ---- control logic in Icarus ------------------------------------------------
* ref_loss_cosim.vvp is built with LOCKED=1 into the run folder, and is named
* relative to it because ngspice lower-cases the path. ctrl's pfd_rst ends on
* a digital node, because the pfd cell has no reset port.
vrst rst_s 0 pwl(0 0 2n 0 2.05n {vdd})
xtie_bbq bbq vdd vss sg13g2_tielo
.model ctrl_in    adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12
.model ctrl_out   dac_bridge out_low=0 out_high={vdd} t_rise=30p t_fall=30p
.model ctrl_logic d_cosim simulation="ivlng" sim_args=["ref_loss_cosim.vvp"] delay=1e-12
actrl_in  [bbq rst_s fb ref] [d_bbq d_rst d_div d_ref] ctrl_in
actrl     [d_bbq d_rst d_div d_ref] [d_hold d_pfd_rst] ctrl_logic
actrl_out [d_hold] [hold_raw] ctrl_out
xbhold hold hold_raw vdd vss sg13g2_buf_1

.options method=trap
.control
  * The 35 ps maximum step moved vctrl by less than 0.2 mV and hold by less
  * than 7 ps against a 20 ps step, at slow and at fast.
  tran 20p 155n 0 35p

  * largest droop in the 50 ns after the first missing edge
  meas tran v0   find v(vctrl) at=61n
  meas tran vlow min  v(vctrl) from=61n to=111n
  let ref_loss_droop_mv = (vlow - v0)*1e3

  * hold at the pump, and vctrl 50 ns later
  meas tran vsupply find v(vdd) at=61n
  let half = vsupply/2
  meas tran t_hold when v(hold)=$&half rise=1 from=61n
  let hold_delay_ns = (t_hold - 61e-9)*1e9
  let t_held = t_hold + 50e-9
  meas tran v2 find v(vctrl) at=$&t_held
  meas tran vm find v(vmid)  at=$&t_held
  let ref_loss_droop_held_mv = (v2 - v0)*1e3
  let held_from_vmid_mv = (v2 - vm)*1e3

  echo "vctrl_ref_stop_v = $&v0"
  echo "ref_loss_droop_mv = $&ref_loss_droop_mv"
  echo "hold_delay_ns = $&hold_delay_ns"
  echo "ref_loss_droop_held_mv = $&ref_loss_droop_held_mv"
  echo "held_from_vmid_mv = $&held_from_vmid_mv"
  wrdata ref_loss_vctrl.txt v(vctrl) v(hold)
.endc
.end
