vco settling testbench: frequency after a start-up kick, band 19 at 0.575 V
* ============================================================================
* tb_vco_settle.sp        oscillator frequency settling after start-up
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

* ---- control voltage and band 19 --------------------------------------------
Vtune      vtune_src   0           0.575
Rtune      vtune_src   vctrl       1k
Vband4     band_src4   0           0
Vband3     band_src3   0           {vdd}
Vband2     band_src2   0           {vdd}
Vband1     band_src1   0           0
Vband0     band_src0   0           0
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

* ---- start-up kick ------------------------------------------------------------
* A 0.3 pC charge pulse into one tank node starts the oscillation from the
* operating point. Unlike an .ic across the tank, it puts no DC current in
* the coil and leaves every bias node at its operating point.
Ikick      vss         tankp       PULSE(0 10m 0.1n 10p 10p 20p 1)

.control
set num_threads=1
set step = 4e-12
tran $step 62n 0 $step
let vdiff = v(tankp) - v(tankn)

* ---- frequency over 8 periods in each 2 ns window --------------------------
* Each count is mapped back through f = tan(pi f_num h)/(pi h) for the phase
* error of the trapezoidal rule at the fixed step h.
let t_first = 0
let t_last = 0
meas tran t_first when vdiff=0 td=58n rise=1
meas tran t_last when vdiff=0 td=58n rise=9
let f_num = 8/(t_last - t_first)
let f_final = tan(pi*f_num*$step)/(pi*$step)
let settle = 0
foreach window 5n 7n 9n 11n 13n 15n 17n 19n 21n 23n 25n 27n 29n 31n 33n 35n 37n 39n 41n 43n 45n 47n 49n 51n 53n 55n 57n
  meas tran t_first when vdiff=0 td=$window rise=1
  meas tran t_last when vdiff=0 td=$window rise=9
  let f_num = 8/(t_last - t_first)
  let f_window = tan(pi*f_num*$step)/(pi*$step)
  let error = abs(f_window - f_final)
  if error > settle
    let settle = error
  end
  echo "window $window: $&f_window Hz"
end
let f_final_ghz = f_final/1e9
let settle_khz = settle/1e3
echo "f_final_ghz = $&f_final_ghz"
echo "settle_khz = $&settle_khz"
rusage totcputime
.endc
.end
