tb_bhv_divider: divider chain models against the cells at 4.5 GHz
* ============================================================================
* tb_bhv_divider.sp       div23_cml, cml2cmos, div23_cmos models against cells
* ============================================================================

.param fin=4.5e9
.csparam fin=4.5e9

* ---- models under their own names --------------------------------------------
.subckt div23_cml_bhv vdd vss inp inn p modin modout outp outn ibias
.include $ROOT/models/bhv/div23_cml.spice
x1 vdd vss inp inn p modin modout outp outn ibias div23_cml
.ends
.subckt cml2cmos_bhv vdd vss inp inn out
.include $ROOT/models/bhv/cml2cmos.spice
x1 vdd vss inp inn out cml2cmos
.ends
.subckt div23_cmos_bhv vdd vss clk p modin modout out
.include $ROOT/models/bhv/div23_cmos.spice
x1 vdd vss clk p modin modout out div23_cmos
.ends

* ---- supplies ----------------------------------------------------------------
vcell vddc 0 {vdd}
vbhv  vddm 0 {vdd}
vlogic vddl 0 {vdd}
vgnd  vss  0 0

* ---- tank: 1.2 V peak differential at 0.8 V through 100 ohm, one per chain ----
vtp src_p 0 sin(0.8  0.6 {fin})
vtn src_n 0 sin(0.8 -0.6 {fin})
rtpc src_p tpc 100
rtnc src_n tnc 100
ctpc tpc 0 30f
ctnc tnc 0 30f
rtpm src_p tpm 100
rtnm src_n tnm 100
ctpm tpm 0 30f
ctnm tnm 0 30f

* ---- bias, one per chain -----------------------------------------------------
.subckt chain_bias ibias vddl vss
ren en_s vddl 50
xben en en_s vddl vss sg13g2_buf_1
xbias vddl vss en vss vss pin_cp pin_vco ibias pin_dtc pin_buf vmid bias
xdcp  pin_cp  pin_cp  vss vss sg13_lv_nmos w=10u l=1u ng=2 m=1
xdvco pin_vco pin_vco vss vss sg13_lv_nmos w=10u l=1u ng=2 m=1
xddtc pin_dtc pin_dtc vss vss sg13_lv_nmos w=10u l=1u ng=2 m=1
xdbuf pin_buf pin_buf vss vss sg13_lv_nmos w=10u l=1u ng=2 m=1
.ends
xbc ibc vddl vss chain_bias
xbm ibm vddl vss chain_bias

* ---- programming, as the accumulator, one per chain --------------------------
vd0 d0_s 0 pwl(0 {vdd} 6.8n {vdd} 6.9n 0 13.3n 0 13.4n {vdd} 27n {vdd} 27.1n 0 40.5n 0 40.6n {vdd})
vd1 d1_s 0 pwl(0 0 6.8n 0 6.9n {vdd} 40.5n {vdd} 40.6n 0)
vrs rst_s 0 pwl(0 0 1n 0 1.1n {vdd})
.subckt program clock p0 p1 d0_s d1_s rst_s vddl vss
rd0 d0_s d0 50
rd1 d1_s d1 50
rrs rst_s rst 50
xf0 q0 q0_n clock d0 rst vddl vss sg13g2_dfrbp_1
xf1 q1 q1_n clock d1 rst vddl vss sg13g2_dfrbp_1
xw0 w0 q0 vddl vss sg13g2_dlygate4sd3_1
xw1 w1 q1 vddl vss sg13g2_dlygate4sd3_1
xb0 p0 w0 vddl vss sg13g2_buf_1
xb1 p1 w1 vddl vss sg13g2_buf_1
.ends
xtie hi vddl vss sg13g2_tiehi

* ---- cell chain --------------------------------------------------------------
xprec  vddc vss tpc tnc p0c mod1c mod0c prepc prenc ibc div23_cml
xconvc vddc vss prepc prenc clk1c cml2cmos
xdiv1c vddc vss clk1c p1c mod2c mod1c out1c div23_cmos
xdiv2c vddc vss out1c hi mod3c mod2c out2c div23_cmos
xdiv3c vddc vss out2c hi vddc mod3c out3c div23_cmos
xlm0c  mod0_loadc mod0c vddl vss sg13g2_inv_1
xbufc  dtc_inc out3c vddl vss sg13g2_buf_2
cdtcc  dtc_inc 0 5f
xprogc dtc_inc p0c p1c d0_s d1_s rst_s vddl vss program

* ---- model chain -------------------------------------------------------------
xprem  vddm vss tpm tnm p0m mod1m mod0m prepm prenm ibm div23_cml_bhv
xconvm vddm vss prepm prenm clk1m cml2cmos_bhv
xdiv1m vddm vss clk1m p1m mod2m mod1m out1m div23_cmos_bhv
xdiv2m vddm vss out1m hi mod3m mod2m out2m div23_cmos_bhv
xdiv3m vddm vss out2m hi vddm mod3m out3m div23_cmos_bhv
xlm0m  mod0_loadm mod0m vddl vss sg13g2_inv_1
xbufm  dtc_inm out3m vddl vss sg13g2_buf_2
cdtcm  dtc_inm 0 5f
xprogm dtc_inm p0m p1m d0_s d1_s rst_s vddl vss program

.options method=trap
.tran 2p 46n

.control
run
let period = 1/fin

* ---- counts, lag and stage delays of each chain ------------------------------
foreach side c m
  if $side = c
    set name = cell
  else
    set name = model
  end
  let vin = v(tp$side) - v(tn$side)
  let vpre = v(prep$side) - v(pren$side)
  let errors = 0
  let k = 2
  let previous = 0
  meas tran previous when v(out3$side)=0.6 rise=1
  let lagmin = 1
  let lagmax = -1
  while k < 7
    meas tran edge when v(out3$side)=0.6 rise=$&k
    let middle = (edge + previous)/2
    meas tran p0_level find v(p0$side) at=$&middle
    meas tran p1_level find v(p1$side) at=$&middle
    let expected = 28 + (p0_level gt 0.6) + 2*(p1_level gt 0.6)
    let count = floor((edge - previous)*fin + 0.5)
    if count ne expected
      let errors = errors + 1
    end
    let start = edge - period
    meas tran zero when vin=0 rise=1 td=$&start
    let lag = edge - zero
    if lag < 0
      let lag = lag + period
    end
    if lag > lagmax
      let lagmax = lag
    end
    if lag < lagmin
      let lagmin = lag
    end
    let previous = edge
    let k = k + 1
  end
  let spread = (lagmax - lagmin)*1e12
  let lag = lagmax*1e12
  echo "count_errors_$name = $&errors"
  echo "div_lag_ps_$name = $&lag"
  echo "div_spread_ps_$name = $&spread"

* stage delays after the fourth divided edge, all at half the supply or at 0 V
  meas tran edge when v(out3$side)=0.6 rise=4
  let start = edge - 2.5n
  meas tran t_pre when vpre=0 rise=1 td=$&start
  let start = t_pre - period
  meas tran t_tank when vin=0 rise=1 td=$&start
  meas tran t_clk1 when v(clk1$side)=0.6 rise=1 td=$&t_pre
  meas tran t_out1 when v(out1$side)=0.6 rise=1 td=$&t_clk1
  let start = t_out1 - 300p
  meas tran t_drive when v(clk1$side)=0.6 rise=1 td=$&start
  let d_pre = (t_pre - t_tank)*1e12
  let d_conv = (t_clk1 - t_pre)*1e12
  let d_cmos = (t_out1 - t_drive)*1e12
  echo "prescaler_delay_ps_$name = $&d_pre"
  echo "converter_delay_ps_$name = $&d_conv"
  echo "cmos_delay_ps_$name = $&d_cmos"
  meas tran swing_hi max v(prep$side) from=20n to=30n
  meas tran swing_lo min v(prep$side) from=20n to=30n
  let swing = swing_hi - swing_lo
  echo "cml_swing_v_$name = $&swing"
end

* ---- chain current, bias cells apart -----------------------------------------
meas tran ic avg i(vcell) from=10n to=40n
meas tran im avg i(vbhv) from=10n to=40n
let chain_cell_ma = -ic*1e3
let chain_model_ma = -im*1e3
echo "chain_current_cell_ma = $&chain_cell_ma"
echo "chain_current_model_ma = $&chain_model_ma"
.endc
.end
