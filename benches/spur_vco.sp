spur_vco: oscillator gain at the lock point for the spur bench
* ============================================================================
* spur_vco.sp             Kvco of band 16 at 0.525 and 0.625 V
* ============================================================================

.include $ROOT/models/coil_pi.spice
.options method=trap

* ---- supplies and bias -----------------------------------------------------
Vdd        vdd         0           {vdd}
Vss        vss         0           0
Xbias      vdd vss enable vstep1 vstep0 ibias_cp ibias_vco ibias_cml ibias_dtc
+          ibias_buf vmid bias
Xenable    enable vdd vss sg13g2_tiehi
Xvstep1    vstep1 vdd vss sg13g2_tielo
Xvstep0    vstep0 vdd vss sg13g2_tielo
XMcp       ibias_cp  ibias_cp  vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1
XMdtc      ibias_dtc ibias_dtc vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1

* ---- control voltage and band 16 ----------------------------------------------
* Band bits pass kit inverters, so each tie cell carries the inverse.
Vtune      vtune_src   0           0.525
Rtune      vtune_src   vctrl       1k
Xband_src4 band_src4 vdd vss sg13g2_tielo
Xband_src3 band_src3 vdd vss sg13g2_tiehi
Xband_src2 band_src2 vdd vss sg13g2_tiehi
Xband_src1 band_src1 vdd vss sg13g2_tiehi
Xband_src0 band_src0 vdd vss sg13g2_tiehi
Xband4     band4 band_src4 vdd vss sg13g2_inv_1
Xband3     band3 band_src3 vdd vss sg13g2_inv_1
Xband2     band2 band_src2 vdd vss sg13g2_inv_1
Xband1     band1 band_src1 vdd vss sg13g2_inv_1
Xband0     band0 band_src0 vdd vss sg13g2_inv_1

* ---- oscillator and coil ----------------------------------------------------
Xvco       vdd vss tankp tankn ct ibias_vco vctrl band4 band3 band2 band1 band0 vco
Xcoil      tankp tankn ct vss coil_pi

* ---- loads: prescaler into CML-to-CMOS input caps, buffer into 200 fF ----
Xdiv       vdd vss tankp tankn div_p div_modin div_modout div_outp div_outn
+          ibias_cml div23_cml
Xdivp      div_p vdd vss sg13g2_tielo
Xdivmod    div_modin vdd vss sg13g2_tielo
Xmodload   div_modout_b div_modout vdd vss sg13g2_inv_1
XCdivp     div_outp    vss         cap_cmim w=7e-6 l=7e-6 m=1
XCdivn     div_outn    vss         cap_cmim w=7e-6 l=7e-6 m=1
Xbuf       vdd vss tankp tankn clk_outp clk_outn ibias_buf outbuf
XCadcp     clk_outp    vss         cap_cmim w=11.55e-6 l=11.55e-6 m=1
XCadcn     clk_outn    vss         cap_cmim w=11.55e-6 l=11.55e-6 m=1

* 60 mV across the coil in the operating point starts the tank near its
* final amplitude.
.ic v(tankp)=0.63 v(tankn)=0.57

.control
set num_threads=1
set step = 5e-12
set f_low = 0
foreach tune 0.525 0.625
  alter vtune dc = $tune
  tran $step 2.7n 0 $step

  * The trapezoidal rule runs the tank slow by (2 pi f h)^2/12 at a fixed
  * step h, so the count is mapped back through f = tan(pi f_num h)/(pi h).
  let vdiff = v(tankp) - v(tankn)
  let t_start = 0
  let t_stop = 0
  meas tran t_start when vdiff=0 rise=4
  meas tran t_stop when vdiff=0 rise=10
  let f_num = 6/(t_stop - t_start)
  let freq = tan(pi*f_num*$step)/(pi*$step)
  echo "vco_tune $tune $&freq"
  if $tune = 0.525
    set f_low = "$&freq"
  else
    let kvco = (freq - $f_low)/0.1
    echo "kvco_hz_per_v = $&kvco"
  end
  destroy all
end
.endc
.end
