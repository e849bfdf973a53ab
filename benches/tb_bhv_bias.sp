tb_bhv_bias: bias and loop filter models against the cells
* ============================================================================
* tb_bhv_bias.sp          bias and lpf models against the cells at typical
* ============================================================================

* ---- models under their own names --------------------------------------------
.subckt bias_bhv vdd vss en vstep1 vstep0 ibias_cp ibias_vco ibias_cml ibias_dtc ibias_buf vmid
.include $ROOT/models/bhv/bias.spice
x1 vdd vss en vstep1 vstep0 ibias_cp ibias_vco ibias_cml ibias_dtc ibias_buf vmid bias
.ends
.subckt lpf_bhv vctrl vss
.include $ROOT/models/bhv/lpf.spice
x1 vctrl vss lpf
.ends

* ---- supplies: 2 us ramp from 0 V --------------------------------------------
vsup   vdd   0  pwl(0 0 2u {vdd})
vlogic vddl  0  pwl(0 0 2u {vdd})
vgnd   vss   0  0

* ---- control inputs through 50 ohm into kit buffers --------------------------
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

* ---- cell under test ---------------------------------------------------------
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


* ---- model under test, own supply ramp ---------------------------------------
vsupm  vddm  0  pwl(0 0 2u {vdd})
xbiasm vddm vss en vstep1 vstep0 pin_cpm pin_vcom pin_cmlm pin_dtcm pin_bufm vmidm bias_bhv

* ---- consumers: diode NMOS behind a 0 V probe --------------------------------
vmcpm pin_cpm d_cpm 0
vmvcom pin_vcom d_vcom 0
vmcmlm pin_cmlm d_cmlm 0
vmdtcm pin_dtcm d_dtcm 0
vmbufm pin_bufm d_bufm 0
xdcpm d_cpm d_cpm vss vss sg13_lv_nmos w=10u l=1u ng=2 m=1
xdvcom d_vcom d_vcom vss vss sg13_lv_nmos w=10u l=1u ng=2 m=1
xdcmlm d_cmlm d_cmlm vss vss sg13_lv_nmos w=10u l=1u ng=2 m=1
xddtcm d_dtcm d_dtcm vss vss sg13_lv_nmos w=10u l=1u ng=2 m=1
xdbufm d_bufm d_bufm vss vss sg13_lv_nmos w=10u l=1u ng=2 m=1

* ---- vmid load: hold switch into the loop filter, closed throughout ----------
xtgnm vmidm vddl vctrlm vss sg13_lv_nmos w=10u l=0.13u ng=2 m=1
xtgpm vmidm vss vctrlm vddl sg13_lv_pmos w=20u l=0.13u ng=4 m=1
xlpfm vctrlm vss lpf_bhv

* ---- compliance: a second bias with one output forced ------------------------
vsup2m vdd2m 0 {vdd}
xbias2m vdd2m vss vdd2m vss vss c_cpm c_vcom c_cmlm c_dtcm c_bufm vmid2m bias_bhv
vpinm c_bufm 0 0.35
xd2cpm c_cpm c_cpm vss vss sg13_lv_nmos w=10u l=1u ng=2 m=1
xd2vcom c_vcom c_vcom vss vss sg13_lv_nmos w=10u l=1u ng=2 m=1
xd2cmlm c_cmlm c_cmlm vss vss sg13_lv_nmos w=10u l=1u ng=2 m=1
xd2dtcm c_dtcm c_dtcm vss vss sg13_lv_nmos w=10u l=1u ng=2 m=1


* ---- loop filters driven by 1 A AC -------------------------------------------
izc 0 zc dc 0 ac 1
izm 0 zm dc 0 ac 1
xlpfc zc 0 lpf
xlpfz zm 0 lpf_bhv
rzc zc 0 1g
rzm zm 0 1g

.options method=trap
.control
* ---- cell --------------------------------------------------------------------
  op
  let ibias_comp_lo_ua = i(vpin)*1e6
  echo "ibias_comp_lo_ua_cell = $&ibias_comp_lo_ua"
  alter vpin dc = 0.75
  op
  let ibias_comp_hi_ua = i(vpin)*1e6
  echo "ibias_comp_hi_ua_cell = $&ibias_comp_hi_ua"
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
  echo "ibias_cp_ua_cell = $&ibias_cp_ua"
  echo "ibias_vco_ua_cell = $&ibias_vco_ua"
  echo "ibias_cml_ua_cell = $&ibias_cml_ua"
  echo "ibias_dtc_ua_cell = $&ibias_dtc_ua"
  echo "ibias_buf_ua_cell = $&ibias_buf_ua"
  echo "ibias_pin_v_cell = $&ibias_pin_v"
  echo "vmid_00_v_cell = $&v00"
  echo "vmid_01_v_cell = $&v01"
  echo "vmid_10_v_cell = $&v10"
  echo "vmid_11_v_cell = $&v11"
  echo "vctrl_hold_err_mv_cell = $&vctrl_hold_err_mv"
  echo "bias_power_mw_cell = $&bias_power_mw"
  echo "bias_start_us_cell = $&bias_start_us"
  echo "ibias_off_ua_cell = $&ibias_off_ua"
  echo "vmid_off_v_cell = $&voff"
  echo "bias_off_power_uw_cell = $&bias_off_power_uw"
  * ---- model -----------------------------------------------------------------
  meas tran ivdd    avg i(vsupm)   from=6u    to=7.9u
  meas tran vsupply avg v(vddm)    from=6u    to=7.9u
  meas tran icp     avg i(vmcpm)   from=7u    to=7.9u
  meas tran ivco    avg i(vmvcom)  from=7u    to=7.9u
  meas tran icml    avg i(vmcmlm)  from=7u    to=7.9u
  meas tran idtc    avg i(vmdtcm)  from=7u    to=7.9u
  meas tran ibuf    avg i(vmbufm)  from=7u    to=7.9u
  meas tran vpincp  avg v(pin_cpm) from=7u    to=7.9u
  meas tran v00     avg v(vmidm)   from=7.5u  to=7.9u
  meas tran v01     avg v(vmidm)   from=13.5u to=13.9u
  meas tran v10     avg v(vmidm)   from=19.5u to=19.9u
  meas tran v11     avg v(vmidm)   from=25.5u to=25.9u
  meas tran e01     avg v(vctrlm)  from=13.5u to=13.9u
  let istart = 0.95*icp
  meas tran ton     when i(vmcpm)=$&istart rise=1
  meas tran ioff    max i(vmcpm)   from=33u   to=34u
  meas tran voff    max v(vmidm)   from=33u   to=34u
  meas tran ivddoff avg i(vsupm)   from=33u   to=34u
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
  echo "ibias_cp_ua_model = $&ibias_cp_ua"
  echo "ibias_vco_ua_model = $&ibias_vco_ua"
  echo "ibias_cml_ua_model = $&ibias_cml_ua"
  echo "ibias_dtc_ua_model = $&ibias_dtc_ua"
  echo "ibias_buf_ua_model = $&ibias_buf_ua"
  echo "ibias_pin_v_model = $&ibias_pin_v"
  echo "vmid_00_v_model = $&v00"
  echo "vmid_01_v_model = $&v01"
  echo "vmid_10_v_model = $&v10"
  echo "vmid_11_v_model = $&v11"
  echo "vctrl_hold_err_mv_model = $&vctrl_hold_err_mv"
  echo "bias_power_mw_model = $&bias_power_mw"
  echo "bias_start_us_model = $&bias_start_us"
  echo "ibias_off_ua_model = $&ibias_off_ua"
  echo "vmid_off_v_model = $&voff"
  echo "bias_off_power_uw_model = $&bias_off_power_uw"
  
  op
  let ibias_comp_lo_ua = i(vpinm)*1e6
  echo "ibias_comp_lo_ua_model = $&ibias_comp_lo_ua"
  alter vpinm dc = 0.75
  op
  let ibias_comp_hi_ua = i(vpinm)*1e6
  echo "ibias_comp_hi_ua_model = $&ibias_comp_hi_ua"

* ---- loop filter impedance at 100 kHz and 10 MHz -----------------------------
  ac lin 1 100k 100k
  let z100k_cell = mag(v(zc))
  let z100k_model = mag(v(zm))
  echo "lpf_z100k_ohm_cell = $&z100k_cell"
  echo "lpf_z100k_ohm_model = $&z100k_model"
  ac lin 1 10meg 10meg
  let z10meg_cell = mag(v(zc))
  let z10meg_model = mag(v(zm))
  echo "lpf_z10meg_ohm_cell = $&z10meg_cell"
  echo "lpf_z10meg_ohm_model = $&z10meg_model"
.endc
.end
