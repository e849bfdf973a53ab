* tb_bias: bias currents, vmid steps, power and start-up
* ============================================================================
* tb_bias.sp              bias currents, vmid, power and start-up
* ============================================================================

* ---- supplies: 2 us ramp from 0 V -------------------------------------------
vsup   vdd   0  pwl(0 0 2u {vdd})
vlogic vddl  0  pwl(0 0 2u {vdd})
vgnd   vss   0  0

* ---- control inputs through 50 ohm into kit buffers ------------------------
* vstep runs 00, 01, 10, 11, then en drops at 26 us
ven  en_s  0  pwl(0 0 2u {vdd} 26u {vdd} 26.1u 0)
vs0  s0_s  0  pwl(0 0 8u 0 8.1u {vdd} 14u {vdd} 14.1u 0 20u 0 20.1u {vdd})
vs1  s1_s  0  pwl(0 0 14u 0 14.1u {vdd})
ren  en_s  en_a  50
rs0  s0_s  s0_a  50
rs1  s1_s  s1_a  50
xben en     en_a  vddl vss sg13g2_buf_1
xbs0 vstep0 s0_a  vddl vss sg13g2_buf_1
xbs1 vstep1 s1_a  vddl vss sg13g2_buf_1

* ---- cell under test --------------------------------------------------------
xbias vdd vss en vstep1 vstep0 pin_cp pin_vco pin_cml pin_dtc pin_buf vmid bias

* ---- consumers: diode NMOS behind a 0 V probe --------------------------------
vmcp  pin_cp  d_cp  0
vmvco pin_vco d_vco 0
vmcml pin_cml d_cml 0
vmdtc pin_dtc d_dtc 0
vmbuf pin_buf d_buf 0
xdcp  d_cp  d_cp  vss vss sg13_lv_nmos w=10u l=1u ng=2 m=1
xdvco d_vco d_vco vss vss sg13_lv_nmos w=10u l=1u ng=2 m=1
xdcml d_cml d_cml vss vss sg13_lv_nmos w=10u l=1u ng=2 m=1
xddtc d_dtc d_dtc vss vss sg13_lv_nmos w=10u l=1u ng=2 m=1
xdbuf d_buf d_buf vss vss sg13_lv_nmos w=10u l=1u ng=2 m=1

* ---- vmid load: hold switch into the loop filter, closed throughout ----------
xtgn vmid vddl vctrl vss sg13_lv_nmos w=10u l=0.13u ng=2 m=1
xtgp vmid vss  vctrl vddl sg13_lv_pmos w=20u l=0.13u ng=4 m=1
xlpf vctrl vss lpf

* ---- compliance: a second bias with one output forced ------------------------
vsup2 vdd2 0 {vdd}
xbias2 vdd2 vss vdd2 vss vss c_cp c_vco c_cml c_dtc c_buf vmid2 bias
vpin   c_buf 0 0.35
xd2cp  c_cp  c_cp  vss vss sg13_lv_nmos w=10u l=1u ng=2 m=1
xd2vco c_vco c_vco vss vss sg13_lv_nmos w=10u l=1u ng=2 m=1
xd2cml c_cml c_cml vss vss sg13_lv_nmos w=10u l=1u ng=2 m=1
xd2dtc c_dtc c_dtc vss vss sg13_lv_nmos w=10u l=1u ng=2 m=1

.options method=trap
.control
  op
  let ibias_comp_lo_ua = i(vpin)*1e6
  echo "ibias_comp_lo_ua = $&ibias_comp_lo_ua"
  alter vpin dc = 0.75
  op
  let ibias_comp_hi_ua = i(vpin)*1e6
  echo "ibias_comp_hi_ua = $&ibias_comp_hi_ua"
  tran 10n 34u
  meas tran ivdd    avg i(vsup)   from=6u    to=7.9u
  meas tran vsupply avg v(vdd)    from=6u    to=7.9u
  meas tran icp     avg i(vmcp)   from=7u    to=7.9u
  meas tran ivco    avg i(vmvco)  from=7u    to=7.9u
  meas tran icml    avg i(vmcml)  from=7u    to=7.9u
  meas tran idtc    avg i(vmdtc)  from=7u    to=7.9u
  meas tran ibuf    avg i(vmbuf)  from=7u    to=7.9u
  meas tran vpincp  avg v(pin_cp) from=7u    to=7.9u
  meas tran v00     avg v(vmid)   from=7.5u  to=7.9u
  meas tran v01     avg v(vmid)   from=13.5u to=13.9u
  meas tran v10     avg v(vmid)   from=19.5u to=19.9u
  meas tran v11     avg v(vmid)   from=25.5u to=25.9u
  meas tran e01     avg v(vctrl)  from=13.5u to=13.9u
  let istart = 0.95*icp
  meas tran ton     when i(vmcp)=$&istart rise=1
  meas tran ioff    max i(vmcp)   from=33u   to=34u
  meas tran voff    max v(vmid)   from=33u   to=34u
  meas tran ivddoff avg i(vsup)   from=33u   to=34u
  let ibias_cp_ua    = icp*1e6
  let ibias_vco_ua   = ivco*1e6
  let ibias_cml_ua   = icml*1e6
  let ibias_dtc_ua   = idtc*1e6
  let ibias_buf_ua   = ibuf*1e6
  let ibias_pin_v    = vpincp
  let bias_power_mw  = -ivdd*vsupply*1e3
  let bias_start_us  = ton*1e6
  let ibias_off_ua   = ioff*1e6
  let bias_off_power_uw = -ivddoff*vsupply*1e6
  let vctrl_hold_err_mv = abs(e01 - v01)*1e3
  echo "ibias_cp_ua = $&ibias_cp_ua"
  echo "ibias_vco_ua = $&ibias_vco_ua"
  echo "ibias_cml_ua = $&ibias_cml_ua"
  echo "ibias_dtc_ua = $&ibias_dtc_ua"
  echo "ibias_buf_ua = $&ibias_buf_ua"
  echo "ibias_pin_v = $&ibias_pin_v"
  echo "vmid_00_v = $&v00"
  echo "vmid_01_v = $&v01"
  echo "vmid_10_v = $&v10"
  echo "vmid_11_v = $&v11"
  echo "vctrl_hold_err_mv = $&vctrl_hold_err_mv"
  echo "bias_power_mw = $&bias_power_mw"
  echo "bias_start_us = $&bias_start_us"
  echo "ibias_off_ua = $&ibias_off_ua"
  echo "vmid_off_v = $&voff"
  echo "bias_off_power_uw = $&bias_off_power_uw"
  wrdata tb_bias_wave.txt v(vmid) v(vctrl) i(vmcp)
.endc
.end
