* tb_outbuf: CML-to-CMOS output buffer on the tank swing
* ============================================================================
* tb_outbuf.sp            outbuf duty, skew, edges, power
* ============================================================================

.csparam vddc={vdd}
.options method=trap

vdd vdd 0 {vdd}

* ---- bias cell, its buffer output only ---------------------------------------
xbias vdd 0 vdd 0 0 ibcp ibvco ibcml ibdtc ibias vmid bias

* ---- tank, 1.2 V peak differential at a common mode of 0.8 V ----------------
vtp tankp 0 sin(0.8 0.6 4.5g) ac 1
vtn tankn 0 sin(0.8 -0.6 4.5g)
rtp tankp inp 100
rtn tankn inn 100

* ---- buffer and the ADC clock inputs ----------------------------------------
xbuf vdd 0 inp inn outp outn ibias outbuf
xlp outp 0 cap_cmim w=11.5e-6 l=11.5e-6
xln outn 0 cap_cmim w=11.5e-6 l=11.5e-6

.control
set wr_singlescale
set wr_vecnames
set bad = 0
let vh = vddc / 2
let vlo = 0.2 * vddc
let vhi = 0.8 * vddc
set worst_duty = 50

* ---- input capacitance at 4.5 GHz, small signal at balance -------------------
ac lin 1 4.5g 4.5g
let iin = (v(tankp) - v(inp)) / 100
let cin = imag(iin / v(inp)) / (2 * pi * 4.5e9)
let cin_ff = real(cin) * 1e15
if cin_ff > 0
  echo "outbuf_cin_ff = $&cin_ff"
else
  echo "Error: no input capacitance"
  set bad = 1
end
destroy all

* ---- transient at each tank frequency ---------------------------------------
* Figures are taken over ten cycles after 4 ns, once the coupling caps settle.
foreach tag 45 44 46
  let f = $tag / 10
  let per = 1e-9 / f
  let tstep = per / 50
  let fr = f * 1e9
  alter @vtp[sin] = [ 0.8 0.6 $&fr ]
  alter @vtn[sin] = [ 0.8 -0.6 $&fr ]
  tran $&tstep 7.2n 0
  let t0 = 4e-9
  if $tag = 46
    let outp_mid = v(outp) - vh
    let outn_mid = v(outn) - vh
    let vin = v(tankp) - v(tankn)
    let power = -i(vdd) * vddc
    wrdata outbuf_46.txt outp_mid outn_mid vin power
  end

  let hsum = 0
  let psum = 0
  let lsum = 0
  let tp1 = 0
  let tn1 = 0
  meas tran tp1 when v(outp)=vh rise=1 td=$&t0
  meas tran tn1 when v(outn)=vh rise=1 td=$&t0
  if tp1 = 0 or tn1 = 0
    echo "Error: no output edge after 4 ns at $&f GHz"
    set bad = 1
  end
  let k = 1
  let skew_r = 0
  let skew_f = 0
  while k <= 10
    let tpr = 0
    let tpf = 0
    let tnr = 0
    let tnf = 0
    let tp = tp1 - 30p
    let tn = tn1 - 30p
    meas tran tpr when v(outp)=vh rise=$&k td=$&tp
    meas tran tpf when v(outp)=vh fall=$&k td=$&tp
    meas tran tnr when v(outn)=vh rise=$&k td=$&tn
    meas tran tnf when v(outn)=vh fall=$&k td=$&tn
    if tpr = 0 or tpf = 0 or tnr = 0 or tnf = 0
      echo "Error: missing output edge in cycle $&k at $&f GHz"
      set bad = 1
    end
    let hsum = hsum + (tpf - tpr)
    let lsum = lsum + (tnf - tnr)
    let k = k + 1
  end
  let tpe = 0
  let tne = 0
  meas tran tpe when v(outp)=vh rise=11 td=$&tp
  meas tran tne when v(outn)=vh rise=11 td=$&tn
  let duty_p = 100 * hsum / (tpe - tp1)
  let duty_n = 100 * lsum / (tne - tn1)
  let duty_wp = abs(duty_p - 50)
  let duty_wn = abs(duty_n - 50)
  if duty_wp > duty_wn
    let duty = duty_p
  else
    let duty = duty_n
  end
  let freq_ghz = 10 / (tpe - tp1) / 1e9

  * complementary skew, outp rising against outn falling and the reverse
  let tnf1 = 0
  let tpf1 = 0
  let tnr1 = 0
  let tq = tp1 - per / 4
  meas tran tnf1 when v(outn)=vh fall=1 td=$&tq
  meas tran tpf1 when v(outp)=vh fall=1 td=$&tp1
  let tq = tpf1 - per / 4
  meas tran tnr1 when v(outn)=vh rise=1 td=$&tq
  let skew_r = (tnf1 - tp1) * 1e12
  let skew_f = (tnr1 - tpf1) * 1e12
  if abs(skew_r) > abs(skew_f)
    let skew = skew_r
  else
    let skew = skew_f
  end

  * 20 to 80 % edges of outp
  let t20 = 0
  let t80 = 0
  let t80f = 0
  let t20f = 0
  meas tran t20 when v(outp)=vlo rise=1 td=$&t0
  meas tran t80 when v(outp)=vhi rise=1 td=$&t20
  meas tran t80f when v(outp)=vhi fall=1 td=$&t0
  meas tran t20f when v(outp)=vlo fall=1 td=$&t80f
  let rise = (t80 - t20) * 1e12
  let fall = (t20f - t80f) * 1e12

  * outp levels over the ten cycles
  meas tran vout_hi max v(outp) from=$&tp1 to=$&tpe
  meas tran vout_lo min v(outp) from=$&tp1 to=$&tpe
  let swing = vout_hi - vout_lo

  * supply power over the same ten cycles
  meas tran ivdd avg i(vdd) from=$&tp1 to=$&tpe
  let power = -ivdd * vddc * 1e3

  if $bad = 1
    echo "no figures at $&f GHz"
  else
  if $tag = 45
    echo "outbuf_freq_ghz = $&freq_ghz"
    echo "duty_p_pct = $&duty_p"
    echo "duty_n_pct = $&duty_n"
    echo "duty_pct = $&duty"
    echo "skew_ps = $&skew"
    echo "rise_ps = $&rise"
    echo "fall_ps = $&fall"
    echo "swing_v = $&swing"
    echo "outbuf_power_mw = $&power"
  else
    echo "duty_pct_$tag = $&duty"
    echo "skew_ps_$tag = $&skew"
    echo "swing_v_$tag = $&swing"
  end
  end
  destroy all
end
.endc
.end
