* hold_start: cold start of bias, cp and lpf with hold asserted
* ============================================================================
* hold_start.sp           vctrl reaches vmid under hold from power-up
* ============================================================================

* ---- supply: 1 us ramp from 0 V ----------------------------------------------
vsup vdd 0 pwl(0 0 1u {vdd})
vgnd vss 0 0

* ---- control: en and hold from kit buffers, pump inputs idle ----------------
vctl ctl_s 0 pwl(0 0 1u {vdd})
rctl ctl_s ctl_a 50
xben  en   ctl_a vdd vss sg13g2_buf_1
xbh   hold ctl_a vdd vss sg13g2_buf_1
xtlo  lo   vdd vss sg13g2_tielo
xthi  hi   vdd vss sg13g2_tiehi

* ---- bias, pump and filter ---------------------------------------------------
xbias vdd vss en lo lo ibias_cp b_vco b_cml b_dtc b_buf vmid bias
xdvco b_vco b_vco vss vss sg13_lv_nmos w=10u l=1u ng=2 m=1
xdcml b_cml b_cml vss vss sg13_lv_nmos w=10u l=1u ng=2 m=1
xddtc b_dtc b_dtc vss vss sg13_lv_nmos w=10u l=1u ng=2 m=1
xdbuf b_buf b_buf vss vss sg13_lv_nmos w=10u l=1u ng=2 m=1
xcp vdd vss ibias_cp hi lo lo hold vmid lo hi lo hi vctrl cp
xlpf vctrl vss lpf

* ---- oscillator control-pin load, about 1 pF -----------------------------------
xcvar vctrl vss cap_cmim w=26e-6 l=26e-6 m=1

.options method=trap
.control
  tran 5n 5u
  meas tran vc   find v(vctrl) at=5u
  meas tran vm   find v(vmid)  at=5u
  let hold_error_mv = abs(vc - vm)*1e3
  echo "vmid_hold_v = $&vm"
  echo "vctrl_hold_v = $&vc"
  echo "hold_error_mv = $&hold_error_mv"
.endc
.end
