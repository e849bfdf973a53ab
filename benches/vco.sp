vco sign-off bench: tuning curve of every band across the control window
* ============================================================================
* vco.sp                  oscillator tuning curves, pushing and stress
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

* ---- control ramp and band bits ---------------------------------------------
* The ramp crosses the window in 2.25 ns, about 55 mV a period, and runs on
* to 0.99 V, because the post takes the gate lift off every reading. 100 Ohm
* keeps the port within 40 mV of the source, and the post reads vctrl at the
* port.
Vtune      vtune_src   0           pwl(0 0.24 0.85n 0.24 3.9n 0.99)
Rtune      vtune_src   vctrl       100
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
* The kick is centred on the running level of ct (0.46 V), because a common
* mode step couples through CC1 and CC2 into vgate and takes nanoseconds to
* recover.
.ic v(tankp)=0.49 v(tankn)=0.43

.control
set num_threads=1
define hi2(a, b) ((a + b + abs(a - b)) / 2)
define lo2(a, b) ((a + b - abs(a - b)) / 2)
set step = 5e-12
echo "step $step" > vco_bands.txt
set stress_max = 0
op
let vdd_nominal = v(vdd)
set vdd_nominal = "$&vdd_nominal"

* runs 0 to 31 ramp every band, runs 32 and 33 repeat band 16 at vdd -+ 30 mV
* over 0.45 to 0.70 V only
set runs = ( 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 )
foreach run $runs
  if $run < 32
    let band_now = $run
    let supply = $vdd_nominal
    set kind = band
  else
    let band_now = 16
    let supply = $vdd_nominal + 0.06*($run - 32) - 0.03
    set kind = push
  end
  alter vdd dc = $&supply

  * band bits pass kit inverters, so each source carries the inverse
  let level = supply*(1 - floor(band_now/1) + 2*floor(band_now/2))
  alter vband0 dc = $&level
  let level = supply*(1 - floor(band_now/2) + 2*floor(band_now/4))
  alter vband1 dc = $&level
  let level = supply*(1 - floor(band_now/4) + 2*floor(band_now/8))
  alter vband2 dc = $&level
  let level = supply*(1 - floor(band_now/8) + 2*floor(band_now/16))
  alter vband3 dc = $&level
  let level = supply*(1 - floor(band_now/16) + 2*floor(band_now/32))
  alter vband4 dc = $&level
  set band_now = "$&band_now"
  set supply = "$&supply"
  if $run < 32
    alter @vtune[pwl] = [ 0 0.24 0.85n 0.24 3.9n 0.99 ]
    set t_stop = 4.4n
    set last = 3.83n
  else
    alter @vtune[pwl] = [ 0 0.45 0.85n 0.45 2.0n 0.70 ]
    set t_stop = 2.5n
    set last = 1.96n
  end
  tran $step $t_stop 0 $step

  * ---- periods along the ramp, with vctrl and the varactor gate ---------------
  * Each period starts at the first rising crossing after td. The 170 ps
  * spacing is below every period, so none is missed, and the post drops the
  * repeats. The first period ends before the ramp starts. The ramp current
  * through the varactors lifts their gate by tens of millivolts, so the mean
  * of varp over each period is kept and the post refers vctrl back to the
  * gate bias of that first period.
  let vdiff = v(tankp) - v(tankn)
  let t_first = 0
  let t_second = 0
  let v_middle = 0
  let gate_mean = 0
  foreach td 0.60n 0.77n 0.94n 1.11n 1.28n 1.45n 1.62n 1.79n 1.96n 2.13n 2.30n 2.47n 2.64n 2.81n 2.98n 3.15n 3.32n 3.49n 3.66n 3.83n
    if $td > $last
      break
    end
    meas tran t_first when vdiff=0 rise=1 td=$td
    meas tran t_second when vdiff=0 rise=2 td=$td
    let t_middle = (t_first + t_second)/2
    meas tran v_middle find v(vctrl) at=$&t_middle
    meas tran gate_mean avg v(xvco.varp) from=$&t_first to=$&t_second
    echo "period $run $&t_first $&t_second $&v_middle $&gate_mean" >> vco_bands.txt
  end
  let amplitude = vecmax(abs(vdiff))

  * ---- stress: widest spread of terminal voltages in each device group -----
  let zero = 0*v(vdd)
  let top = hi2(hi2(v(tankp), v(tankn)), zero)
  let bottom = lo2(lo2(v(tankp), v(tankn)), zero)
  let stress = vecmax(top - bottom)
  let top = hi2(hi2(v(xvco.varp), v(xvco.varn)), hi2(v(vctrl), zero))
  let bottom = lo2(lo2(v(xvco.varp), v(xvco.varn)), lo2(v(vctrl), zero))
  let stress = hi2(stress, vecmax(top - bottom))
  let top = hi2(hi2(v(xvco.varlowp), v(xvco.varlown)), hi2(v(vctrl), zero))
  let bottom = lo2(lo2(v(xvco.varlowp), v(xvco.varlown)), lo2(v(vctrl), zero))
  let stress = hi2(stress, vecmax(top - bottom))
  let top = hi2(hi2(v(ct), v(xvco.pgate)), hi2(v(xvco.vgate), v(vdd)))
  let bottom = lo2(lo2(v(ct), v(xvco.pgate)), lo2(v(xvco.vgate), v(vdd)))
  let stress = hi2(stress, vecmax(top - bottom))
  foreach bit 0 1 2 3 4
    let top = hi2(hi2(v(xvco.bankp$bit), v(xvco.bankn$bit)), hi2(hi2(v(xvco.sw$bit), v(ct)), v(vdd)))
    let bottom = lo2(lo2(v(xvco.bankp$bit), v(xvco.bankn$bit)), lo2(lo2(v(xvco.sw$bit), v(ct)), zero))
    let stress = hi2(stress, vecmax(top - bottom))
  end

  echo "run $run $kind $band_now $supply $&stress $&amplitude" >> vco_bands.txt
  echo "run $run: $kind $band_now at $supply V, stress $&stress V, amplitude $&amplitude V"
  if stress > $stress_max
    set stress_max = "$&stress"
  end
  destroy all
end
echo "stress_max_v = $stress_max"
rusage totcputime
.endc
.end
