vco_temperature bench: band chosen at one temperature and supply extreme, vctrl found at the other
* ============================================================================
* vco_temperature.sp      band kept from -40 C to 125 C and back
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
Vtune      vtune_src   0           pwl(0 0.675 5n 0.675)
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

* ---- loads, as in the vco bench ---------------------------------------------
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

* kick centred on the running level of ct, as in the vco bench
.ic v(tankp)=0.49 v(tankn)=0.43

.control
set num_threads=1
set step = 5e-12
* band search runs at vmid + 0.1 V, the logic's SEARCH_VSTEP
set target = 0.675
set channel = 4.5e9
echo "step $step" > vco_temperature.txt
echo "target $target $channel" >> vco_temperature.txt

* direction 0 chooses the band at -40 C and 1.26 V and tunes at 125 C and
* 1.14 V, direction 1 the other way round
foreach direction 0 1
  if $direction = 0
    set temp_a = -40
    set vdd_a = 1.26
    set temp_b = 125
    set vdd_b = 1.14
  else
    set temp_a = 125
    set vdd_a = 1.14
    set temp_b = -40
    set vdd_b = 1.26
  end
  echo "condition $direction $temp_a $vdd_a $temp_b $vdd_b" >> vco_temperature.txt
  let code = 0
  let chosen = 0
  let f_code = 0
  let bit = 16

  * jobs 0 to 4 search the band bits from the top, job 5 reads the result,
  * job 6 the band above, jobs 7 and 8 the neighbours of the nearer band,
  * and job 9 ramps that band at the other extreme
  foreach job 0 1 2 3 4 5 6 7 8 9
    if $job < 5
      let band_now = code + bit
    end
    if $job = 5
      let band_now = code
    end
    if $job = 6
      let band_now = code + 1 - floor((code + 1)/32)
    end
    if $job = 7
      let band_now = chosen - 1 + floor(1/(chosen + 1))
    end
    if $job = 8
      let band_now = chosen + 1 - floor((chosen + 1)/32)
    end
    if $job = 9
      let band_now = chosen
    end

    * ---- condition, band bits and control voltage --------------------------
    if $job < 9
      option temp=$temp_a
      let supply = $vdd_a
      alter @vtune[pwl] = [ 0 $target 5n $target ]
    else
      option temp=$temp_b
      let supply = $vdd_b
      alter @vtune[pwl] = [ 0 0.05 1.25n 0.05 5.0n 1.15 ]
    end
    alter vdd dc = $&supply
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

    if $job < 9
      * ---- frequency over 6 periods at the target ---------------------------
      tran $step 2.7n 0 $step
      let vdiff = v(tankp) - v(tankn)
      let t_start = 0
      let t_stop = 0
      meas tran t_start when vdiff=0 rise=4
      meas tran t_stop when vdiff=0 rise=10
      let f_num = 6/(t_stop - t_start)
      let freq = tan(pi*f_num*$step)/(pi*$step)
      echo "search $direction $band_now $&freq" >> vco_temperature.txt
      if $job < 5
        if freq <= $channel
          let code = $band_now
          let f_code = freq
        end
        let bit = bit/2
      end
      if $job = 5
        let f_code = freq
      end
      if $job = 6
        let chosen = code
        if freq - $channel < $channel - f_code
          let chosen = $band_now
        end
        echo "chosen $direction $&chosen" >> vco_temperature.txt
      end
    else
      * ---- ramp of the chosen band, periods as in the vco bench --------------
      tran $step 5.5n 0 $step
      let vdiff = v(tankp) - v(tankn)
      let t_first = 0
      let t_second = 0
      let v_middle = 0
      let gate_mean = 0
      foreach td 0.95n 1.13n 1.31n 1.49n 1.67n 1.85n 2.03n 2.21n 2.39n 2.57n 2.75n 2.93n 3.11n 3.29n 3.47n 3.65n 3.83n 4.01n 4.19n 4.37n 4.55n 4.73n 4.91n
        meas tran t_first when vdiff=0 rise=1 td=$td
        meas tran t_second when vdiff=0 rise=2 td=$td
        let t_middle = (t_first + t_second)/2
        meas tran v_middle find v(vctrl) at=$&t_middle
        meas tran gate_mean avg v(xvco.varp) from=$&t_first to=$&t_second
        echo "period $direction $&t_first $&t_second $&v_middle $&gate_mean" >> vco_temperature.txt
      end
    end
    destroy all
  end
end
rusage totcputime
.endc
.end
