* tb_cp: pump currents and up/down match over the control window
* ============================================================================
* tb_cp.sp                pump currents and match, 0.30 to 0.85 V
* ============================================================================

* ---- supplies ----------------------------------------------------------------
vsup vdd 0 {vdd}
vgnd vss 0 0

* ---- bias, its other outputs into consumer diodes ----------------------------
xtie_en en_hi  vdd vss sg13g2_tiehi
xtie_lo lo     vdd vss sg13g2_tielo
xtie_hi hi     vdd vss sg13g2_tiehi
xbias vdd vss en_hi lo lo ibias_cp b_vco b_cml b_dtc b_buf vmid bias
xdvco b_vco b_vco vss vss sg13_lv_nmos w=10u l=1u ng=2 m=1
xdcml b_cml b_cml vss vss sg13_lv_nmos w=10u l=1u ng=2 m=1
xddtc b_dtc b_dtc vss vss sg13_lv_nmos w=10u l=1u ng=2 m=1
xdbuf b_buf b_buf vss vss sg13_lv_nmos w=10u l=1u ng=2 m=1

* ---- switch drive: 330 ns cycle of up only (ramp), both, down only, idle ----
vup up_s 0 pulse(0 {vdd} 1n 50p 50p 270n 330n)
vdn dn_s 0 pulse(0 {vdd} 241n 50p 50p 60n 330n)
rup up_s up_a 50
rdn dn_s dn_a 50
xbup up  up_a vdd vss sg13g2_buf_1
xiup upb up_a vdd vss sg13g2_inv_1
xbdn dn  dn_a vdd vss sg13g2_buf_1
xidn dnb dn_a vdd vss sg13g2_inv_1

* ---- pump at trim 4, hold low ------------------------------------------------
xcp vdd vss ibias_cp hi lo lo lo vmid up upb dn dnb vout cp

* ---- held node: 1 nF of cap_cmim behind a 0 V probe --------------------------
vprobe vout vctrl 0
xchold vctrl vss cap_cmim w=816e-6 l=816e-6 m=1
.ic v(vctrl)=0.25

.options method=trap
.control
  tran 0.1n 4.3u
  let period = 330n
  let k = 0
  let worst = 0
  let up_mid = 0
  let dn_mid = 0
  let best = 1
  let count = 0
  while k < 13
    let ta = k*period + 240n
    let tb = k*period + 270.5n
    let tc = k*period + 300.5n
    meas tran vk find v(vctrl) at=$&tb
    meas tran iu find i(vprobe) at=$&ta
    meas tran ib find i(vprobe) at=$&tb
    meas tran id find i(vprobe) at=$&tc
    if vk >= 0.30
      if vk <= 0.85
        let count = count + 1
        let pct = 100*abs(ib)/(0.5*(iu - id))
        if pct > worst
          let worst = pct
        end
        if abs(vk - 0.575) < best
          let best = abs(vk - 0.575)
          let up_mid = iu
          let dn_mid = -id
        end
      end
    end
    let k = k + 1
  end
  meas tran vfirst find v(vctrl) at=270.5n
  meas tran vlast  find v(vctrl) at=4.2605u
  let icp_up_ua = up_mid*1e6
  let icp_dn_ua = dn_mid*1e6
  let mismatch_max_pct = worst
  let window_points = count
  echo "vctrl_first_v = $&vfirst"
  echo "vctrl_last_v = $&vlast"
  echo "window_points = $&window_points"
  echo "icp_up_ua = $&icp_up_ua"
  echo "icp_dn_ua = $&icp_dn_ua"
  echo "mismatch_max_pct = $&mismatch_max_pct"
.endc
.end
