tb_bhv_vco: oscillator model against the cell, same coil and loads
* ============================================================================
* tb_bhv_vco.sp           vco model against the cell at typical
* ============================================================================

.include $ROOT/models/coil_pi.spice
.options method=trap

* ---- model under its own name ------------------------------------------------
.subckt vco_bhv vdd vss tankp tankn ct ibias vctrl b4 b3 b2 b1 b0
.include $ROOT/models/bhv/vco.spice
xvco vdd vss tankp tankn ct ibias vctrl b4 b3 b2 b1 b0 vco
.ends

* ---- one oscillator with bias, coil and the loads of benches/vco.sp ----------
.subckt case_cell vddo vctrl b4 b3 b2 b1 b0 tankp tankn vdd
xbias vdd 0 vdd 0 0 icp ivco icml idtc ibuf vmid bias
xmcp icp icp 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1
xmdtc idtc idtc 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1
xvco vddo 0 tankp tankn ct ivco vctrl b4 b3 b2 b1 b0 vco
xcoil tankp tankn ct 0 coil_pi
xdiv vdd 0 tankp tankn lo lo mod divp divn icml div23_cml
xlo lo vdd 0 sg13g2_tielo
xml modb mod vdd 0 sg13g2_inv_1
xcdp divp 0 cap_cmim w=7e-6 l=7e-6 m=1
xcdn divn 0 cap_cmim w=7e-6 l=7e-6 m=1
xbuf vdd 0 tankp tankn outp outn ibuf outbuf
xcop outp 0 cap_cmim w=11.55e-6 l=11.55e-6 m=1
xcon outn 0 cap_cmim w=11.55e-6 l=11.55e-6 m=1
.ends

.subckt case_model vddo vctrl b4 b3 b2 b1 b0 tankp tankn vdd
xbias vdd 0 vdd 0 0 icp ivco icml idtc ibuf vmid bias
xmcp icp icp 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1
xmdtc idtc idtc 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1
xvco vddo 0 tankp tankn ct ivco vctrl b4 b3 b2 b1 b0 vco_bhv
xcoil tankp tankn ct 0 coil_pi
xdiv vdd 0 tankp tankn lo lo mod divp divn icml div23_cml
xlo lo vdd 0 sg13g2_tielo
xml modb mod vdd 0 sg13g2_inv_1
xcdp divp 0 cap_cmim w=7e-6 l=7e-6 m=1
xcdn divn 0 cap_cmim w=7e-6 l=7e-6 m=1
xbuf vdd 0 tankp tankn outp outn ibuf outbuf
xcop outp 0 cap_cmim w=11.55e-6 l=11.55e-6 m=1
xcon outn 0 cap_cmim w=11.55e-6 l=11.55e-6 m=1
.ends

* ---- supplies, control voltage and band bits ---------------------------------
vdd   vdd   0 {vdd}
vcell vddc  0 {vdd}
vbhv  vddm  0 {vdd}
vtune vtune_s 0 0.575
rtunec vtune_s vctrlc 1k
rtunem vtune_s vctrlm 1k
vb4 b4 0 0
vb3 b3 0 0
vb2 b2 0 0
vb1 b1 0 0
vb0 b0 0 0

xcell  vddc vctrlc b4 b3 b2 b1 b0 cp cn vdd case_cell
xmodel vddm vctrlm b4 b3 b2 b1 b0 mp mn vdd case_model

.ic v(cp)=0.63 v(cn)=0.57 v(mp)=0.63 v(mn)=0.57

.control
set step = 5e-12
set points = ( 0 0 16 16 16 31 31 16 16 )
set tunes = ( 0.30 0.85 0.30 0.575 0.85 0.30 0.85 0.525 0.625 )
op
let high = v(vdd)
set high = "$&high"
foreach run 1 2 3 4 5 6 7 8 9
  let band = $points[$run]
  let tune = $tunes[$run]
  let level = $high*(floor(band/16) - 2*floor(band/32))
  alter vb4 dc = $&level
  let level = $high*(floor(band/8) - 2*floor(band/16))
  alter vb3 dc = $&level
  let level = $high*(floor(band/4) - 2*floor(band/8))
  alter vb2 dc = $&level
  let level = $high*(floor(band/2) - 2*floor(band/4))
  alter vb1 dc = $&level
  let level = $high*(band - 2*floor(band/2))
  alter vb0 dc = $&level
  alter vtune dc = $&tune
  tran $step 2.7n 0 $step

* ---- frequency over periods 4 to 10, trapezoidal error removed ---------------
  let vcell_diff = v(cp) - v(cn)
  let vmodel_diff = v(mp) - v(mn)
  meas tran ta when vcell_diff=0 rise=4
  meas tran tb when vcell_diff=0 rise=10
  meas tran tc when vmodel_diff=0 rise=4
  meas tran td when vmodel_diff=0 rise=10
  let fc = 6/(tb - ta)
  let fm = 6/(td - tc)
  let fc = tan(pi*fc*$step)/(pi*$step)/1e6
  let fm = tan(pi*fm*$step)/(pi*$step)/1e6
  let ac = vecmax(abs(vcell_diff))
  let am = vecmax(abs(vmodel_diff))
  meas tran ic avg i(vcell) from=1.5n to=2.7n
  meas tran im avg i(vbhv) from=1.5n to=2.7n
  let ic = -ic*1e3
  let im = -im*1e3
  set tag = "$run"
  echo "f_cell_mhz_$tag = $&fc"
  echo "f_model_mhz_$tag = $&fm"
  echo "amplitude_cell_v_$tag = $&ac"
  echo "amplitude_model_v_$tag = $&am"
  echo "ivdd_cell_ma_$tag = $&ic"
  echo "ivdd_model_ma_$tag = $&im"
* ---- tuning slope over the window and at the lock point ----------------------
  if $run = 3 or $run = 8
    set cell_low = "$&fc"
    set model_low = "$&fm"
  end
  if $run = 5
    let kvco_cell = (fc - $cell_low)/0.55
    let kvco_model = (fm - $model_low)/0.55
    echo "kvco_span_cell_mhz_per_v = $&kvco_cell"
    echo "kvco_span_model_mhz_per_v = $&kvco_model"
  end
  if $run = 9
    let kvco_cell = (fc - $cell_low)/0.1
    let kvco_model = (fm - $model_low)/0.1
    echo "kvco_cell_mhz_per_v = $&kvco_cell"
    echo "kvco_model_mhz_per_v = $&kvco_model"
  end
  destroy all
end
.endc
.end
