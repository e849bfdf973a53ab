tb_bhv_cp: pump model against the cell, currents, match and hold
* ============================================================================
* tb_bhv_cp.sp            cp model against the cell at typical
* ============================================================================

* ---- model under its own name ------------------------------------------------
.subckt cp_bhv vdd vss ibias t2 t1 t0 hold vmid up upb dn dnb vctrl
.include $ROOT/models/bhv/cp.spice
x1 vdd vss ibias t2 t1 t0 hold vmid up upb dn dnb vctrl cp
.ends

* ---- supplies ----------------------------------------------------------------
vsup  vdd  0 {vdd}
vcell vddc 0 {vdd}
vbhv  vddm 0 {vdd}
vgnd  vss  0 0

* ---- bias for each pump, other outputs into consumer diodes ------------------
.subckt pump_bias ibias_cp vmid vdd vss
xtie_en en_hi vdd vss sg13g2_tiehi
xtie_lo lo    vdd vss sg13g2_tielo
xbias vdd vss en_hi lo lo ibias_cp b_vco b_cml b_dtc b_buf vmid bias
xdvco b_vco b_vco vss vss sg13_lv_nmos w=10u l=1u ng=2 m=1
xdcml b_cml b_cml vss vss sg13_lv_nmos w=10u l=1u ng=2 m=1
xddtc b_dtc b_dtc vss vss sg13_lv_nmos w=10u l=1u ng=2 m=1
xdbuf b_buf b_buf vss vss sg13_lv_nmos w=10u l=1u ng=2 m=1
.ends
xbc ibc vmidc vdd vss pump_bias
xbm ibm vmidm vdd vss pump_bias
xtie_lo lo vdd vss sg13g2_tielo
xtie_hi hi vdd vss sg13g2_tiehi

* ---- switch drive: 330 ns cycle of up only (ramp), both, down only, idle -----
* hold is asserted at 4.3 us for the last 300 ns. The bias cell's vmid only
* sources current, so it is pulled up with the held node, and the figure is
* the gap between the two at the end.
vup up_s 0 pulse(0 {vdd} 1n 50p 50p 270n 330n)
vdn dn_s 0 pulse(0 {vdd} 241n 50p 50p 60n 330n)
vhd hd_s 0 pwl(0 0 4.3u 0 4.3001u {vdd})
rup up_s up_a 50
rdn dn_s dn_a 50
rhd hd_s hd_a 50
xbup up  up_a vdd vss sg13g2_buf_1
xiup upb up_a vdd vss sg13g2_inv_1
xbdn dn  dn_a vdd vss sg13g2_buf_1
xidn dnb dn_a vdd vss sg13g2_inv_1
xbhd hold hd_a vdd vss sg13g2_buf_1

* ---- pumps at trim 4 ---------------------------------------------------------
xcpc vddc vss ibc hi lo lo hold vmidc up upb dn dnb voutc cp
xcpm vddm vss ibm hi lo lo hold vmidm up upb dn dnb voutm cp_bhv

* ---- held nodes: 1 nF of cap_cmim behind a 0 V probe -------------------------
vprobec voutc vctrlc 0
vprobem voutm vctrlm 0
xcholdc vctrlc vss cap_cmim w=816e-6 l=816e-6 m=1
xcholdm vctrlm vss cap_cmim w=816e-6 l=816e-6 m=1
.ic v(vctrlc)=0.25 v(vctrlm)=0.25

.options method=trap
.control
  tran 0.1n 4.6u
  let period = 330n
  foreach side c m
    if $side = c
      set name = cell
      set source = vcell
    else
      set name = model
      set source = vbhv
    end
    let k = 0
    let worst = 0
    let up_mid = 0
    let dn_mid = 0
    let best = 1
    while k < 13
      let ta = k*period + 240n
      let tb = k*period + 270.5n
      let tc = k*period + 300.5n
      meas tran vk find v(vctrl$side) at=$&tb
      meas tran iu find i(vprobe$side) at=$&ta
      meas tran ib find i(vprobe$side) at=$&tb
      meas tran id find i(vprobe$side) at=$&tc
      if vk >= 0.30
        if vk <= 0.85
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
    meas tran vlast find v(vctrl$side) at=4.2605u
    meas tran vmid find v(vmid$side) at=4.6u
    meas tran vheld find v(vctrl$side) at=4.6u
    meas tran isup avg i($source) from=0.66u to=3.96u
    let icp_up_ua = up_mid*1e6
    let icp_dn_ua = dn_mid*1e6
    let hold_gap_mv = (vheld - vmid)*1e3
    let supply_ua = -isup*1e6
    echo "vctrl_last_v_$name = $&vlast"
    echo "icp_up_ua_$name = $&icp_up_ua"
    echo "icp_dn_ua_$name = $&icp_dn_ua"
    echo "mismatch_max_pct_$name = $&worst"
    echo "hold_gap_mv_$name = $&hold_gap_mv"
    echo "supply_ua_$name = $&supply_ua"
  end
.endc
.end
