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

* ---- 8-period windows from 5 ns, 1 ns apart --------------------------------
* meas keeps seven digits, so each window is measured as one span (1 fs, about
* 0.6 ppm) rather than as two absolute crossing times (10 fs each at 58 ns).
* A failed meas keeps its old value, so the span is cleared before each window
* and a missing crossing reaches the post as 0.
set numdgt = 12
echo "step = $step" > vco_settle.txt
let periods = 8
let start = 5e-9
while start < 49.5e-9
  let span = 0
  meas tran span trig vdiff val=0 td=$&start rise=1 targ vdiff val=0 td=$&start rise=9
  print start periods span >> vco_settle.txt
  let start = start + 1e-9
end

* ---- reference over the run's last 40 periods ------------------------------
* Single windows have read 18 to 29 ppm off both neighbours (one crossing 30
* to 50 fs out), so the reference spans 40 periods and ends before 62 ns.
let final = 52e-9
let periods = 40
let span = 0
meas tran span trig vdiff val=0 td=52n rise=1 targ vdiff val=0 td=52n rise=41
print final periods span >> vco_settle.txt
rusage totcputime
.endc
.end
