vco sign-off bench: every band at both ends of the control window
* ============================================================================
* vco.sp                  oscillator bands, Kvco and device stress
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

* ---- control voltage and band bits ------------------------------------------
Vtune      vtune_src   0           0.575
Rtune      vtune_src   vctrl       1k
Vband4     band_src4   0           0
Vband3     band_src3   0           0
Vband2     band_src2   0           0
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

* 60 mV across the coil in the operating point stores about 20 mA, which
* starts the tank near its final amplitude once the transient releases it.
.ic v(tankp)=0.63 v(tankn)=0.57

.control
set num_threads=1
define hi2(a, b) ((a + b + abs(a - b)) / 2)
define lo2(a, b) ((a + b - abs(a - b)) / 2)
echo "# kind band vctrl_v frequency_hz stress_v amplitude_v" > vco_bands.txt
set stress_max = 0
set f_lock_low = 0
set step = 5e-12
op
let logic_high = v(vdd)
set logic_high = "$&logic_high"

* runs 0 to 63 take every band at 0.30 and 0.85 V, runs 64 and 65 the lock point
foreach run 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63 64 65
  if $run < 64
    let band_now = floor($run/2)
    let tune_now = 0.30 + 0.55*($run - 2*floor($run/2))
    set kind = band
  else
    let band_now = 16
    let tune_now = 0.525 + 0.1*($run - 64)
    set kind = kvco
  end

  * band bits pass kit inverters, so each source carries the inverse
  let logic_high = $logic_high
  let level = logic_high*(1 - floor(band_now/1) + 2*floor(band_now/2))
  alter vband0 dc = $&level
  let level = logic_high*(1 - floor(band_now/2) + 2*floor(band_now/4))
  alter vband1 dc = $&level
  let level = logic_high*(1 - floor(band_now/4) + 2*floor(band_now/8))
  alter vband2 dc = $&level
  let level = logic_high*(1 - floor(band_now/8) + 2*floor(band_now/16))
  alter vband3 dc = $&level
  let level = logic_high*(1 - floor(band_now/16) + 2*floor(band_now/32))
  alter vband4 dc = $&level
  alter vtune dc = $&tune_now
  set band_now = "$&band_now"
  set tune_now = "$&tune_now"
  tran $step 2.7n 0 $step

  * ---- frequency over 6 periods after start-up -----------------------------
  * The trapezoidal rule runs an LC tank slow by (2 pi f h)^2/12 at a fixed
  * step h (7 MHz here), so the measured frequency is mapped back through
  * f = tan(pi f_num h)/(pi h). Mapped this way, a 4.4 ps run agreed with a
  * 2.2 ps run within 0.1 MHz.
  let vdiff = v(tankp) - v(tankn)
  let t_start = 0
  let t_stop = 0
  meas tran t_start when vdiff=0 rise=4
  meas tran t_stop when vdiff=0 rise=10
  let f_num = 6/(t_stop - t_start)
  let freq = tan(pi*f_num*$step)/(pi*$step)
  let amplitude = vecmax(abs(vdiff))

  * ---- stress: widest spread of terminal voltages in each device group -----
  let zero = 0*v(vdd)
  let top = hi2(hi2(v(tankp), v(tankn)), zero)
  let bottom = lo2(lo2(v(tankp), v(tankn)), zero)
  let stress = vecmax(top - bottom)
  let top = hi2(hi2(v(xvco.varp), v(xvco.varn)), hi2(v(vctrl), zero))
  let bottom = lo2(lo2(v(xvco.varp), v(xvco.varn)), lo2(v(vctrl), zero))
  let stress = hi2(stress, vecmax(top - bottom))
  let top = hi2(hi2(v(ct), v(xvco.pgate)), v(vdd))
  let bottom = lo2(lo2(v(ct), v(xvco.pgate)), v(vdd))
  let stress = hi2(stress, vecmax(top - bottom))
  foreach bit 0 1 2 3 4
    let top = hi2(hi2(v(xvco.bankp$bit), v(xvco.bankn$bit)), hi2(hi2(v(xvco.sw$bit), v(ct)), v(vdd)))
    let bottom = lo2(lo2(v(xvco.bankp$bit), v(xvco.bankn$bit)), lo2(lo2(v(xvco.sw$bit), v(ct)), zero))
    let stress = hi2(stress, vecmax(top - bottom))
  end

  echo "$kind $band_now $tune_now $&freq $&stress $&amplitude" >> vco_bands.txt
  echo "run $run: $kind $band_now at $tune_now V, $&freq Hz, stress $&stress V, amplitude $&amplitude V"
  if stress > $stress_max
    set stress_max = "$&stress"
  end
  if $run = 64
    set f_lock_low = "$&freq"
  end
  if $run = 65
    let kvco = (freq - $f_lock_low)/0.1/1e6
    echo "kvco_mhz_per_v = $&kvco"
  end
  destroy all
end
echo "stress_max_v = $stress_max"
rusage totcputime
.endc
.end
