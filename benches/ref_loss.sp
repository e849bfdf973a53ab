* ref_loss: vctrl droop after the reference stops near lock
* ============================================================================
* ref_loss.sp             vctrl droop over 50 ns after the reference stops
* ============================================================================

* ---- supplies ----------------------------------------------------------------
vsup vdd 0 {vdd}
vgnd vss 0 0

* ---- clocks: aligned at 150 MHz, reference gated off at 55 ns ---------------
* the first missing reference edge is at 61 ns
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
xcp vdd vss ibias_cp hi lo lo lo vmid up upb dn dnb vctrl cp
xlpf vctrl vss lpf
xcvar vctrl vss cap_cmim w=26e-6 l=26e-6 m=1
.ic v(vctrl)=0.575 v(xlpf.zero)=0.575

.options method=trap
.control
  tran 5p 111n
  meas tran v0 find v(vctrl) at=61n
  meas tran v1 find v(vctrl) at=111n
  let ref_loss_droop_mv = (v1 - v0)*1e3
  echo "vctrl_ref_stop_v = $&v0"
  echo "ref_loss_droop_mv = $&ref_loss_droop_mv"
  wrdata ref_loss_vctrl.txt v(vctrl)
.endc
.end
