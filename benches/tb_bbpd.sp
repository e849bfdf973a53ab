* tb_bbpd.sp - bang-bang flop offset, trim range and resolution
* ============================================================================
* tb_bbpd.sp              bbpd offset, trim range and resolution
* ============================================================================

.csparam vddc={vdd}
.options method=trap

vdd vdd 0 {vdd}

* ---- reference clock --------------------------------------------------------
* The first rising edge clears every flop, the second one (4.5333 ns) samples.
* The clock stays high for 1 ns after the clearing edge instead of half a
* 150 MHz period, which every search run would pay for at the 5 ps step. The
* low phase keeps its 3.2933 ns, because cutting it to 1.13 ns moved the flip
* point by 1.4 ps.
vclk clksrc 0 pwl(0 0  0.2n 0  0.24n {vdd}  1.2n {vdd}  1.24n 0  4.5333n 0
+ 4.5733n {vdd})
rclk clksrc clkr 50
xrefn refn clkr vdd 0 sg13g2_inv_1

* ---- one flop at each trim code, each with its own data edge ----------------
vd0  dsrc0  0 pulse(0 {vdd} 4.5333n 40p 40p 3n 20n)
vd32 dsrc32 0 pulse(0 {vdd} 4.5333n 40p 40p 3n 20n)
vd63 dsrc63 0 pulse(0 {vdd} 4.5333n 40p 40p 3n 20n)

.subckt bench_flop dsrc clkr refn t5 t4 t3 t2 t1 t0 vdd
rd dsrc dr 50
xdbuf d dr vdd 0 sg13g2_buf_4
xcbuf clk clkr vdd 0 sg13g2_buf_4
xflop vdd 0 d clk t5 t4 t3 t2 t1 t0 q bbpd
xread qr qrn refn q vdd vdd 0 sg13g2_dfrbp_1
.ends

x0  dsrc0  clkr refn 0   0   0   0   0   0   vdd bench_flop
x32 dsrc32 clkr refn vdd 0   0   0   0   0   vdd bench_flop
x63 dsrc63 clkr refn vdd vdd vdd vdd vdd vdd vdd bench_flop

.control
set bad = 0
let vh = vddc / 2
set vv = "$&vddc"
set tstop = 6.2667n
set tstep = 5p
set span = 40

* ---- bisection on the source offset, all three codes in each run ------------
* d leads clk at lo (q = 1) and lags at hi (q = 0)
set lo0 = -$span
set hi0 = $span
set lo32 = -$span
set hi32 = $span
set lo63 = -$span
set hi63 = $span
repeat 12
  destroy all
  let m0 = ($lo0 + $hi0) / 2
  let m32 = ($lo32 + $hi32) / 2
  let m63 = ($lo63 + $hi63) / 2
  let td0 = 4.5333e-9 + m0 * 1e-12
  let td32 = 4.5333e-9 + m32 * 1e-12
  let td63 = 4.5333e-9 + m63 * 1e-12
  set m0 = "$&m0"
  set m32 = "$&m32"
  set m63 = "$&m63"
  alter @vd0[pulse] = [ 0 $vv $&td0 40p 40p 3n 20n ]
  alter @vd32[pulse] = [ 0 $vv $&td32 40p 40p 3n 20n ]
  alter @vd63[pulse] = [ 0 $vv $&td63 40p 40p 3n 20n ]
  tran $tstep $tstop
  meas tran q0 find v(x0.q) at=$tstop
  meas tran q32 find v(x32.q) at=$tstop
  meas tran q63 find v(x63.q) at=$tstop
  if q0 > vh
    set lo0 = $m0
  else
    set hi0 = $m0
  end
  if q32 > vh
    set lo32 = $m32
  else
    set hi32 = $m32
  end
  if q63 > vh
    set lo63 = $m63
  else
    set hi63 = $m63
  end
end

* ---- pin timing at the flip point -------------------------------------------
* A flip point at the end of the search range means that no flip was found.
let flip0 = ($lo0 + $hi0) / 2
let flip32 = ($lo32 + $hi32) / 2
let flip63 = ($lo63 + $hi63) / 2
if abs(flip0) > $span - 0.1 or abs(flip32) > $span - 0.1 or abs(flip63) > $span - 0.1
  echo "Error: q does not flip within the search span"
  set bad = 1
end

* The edges come from the last search run, whose d edges sit half the final
* bracket (0.01 ps) from the flip points. A d pin edge moves with its source,
* so the offsets are shifted by that known amount instead of running again.
let tc0 = 0
let td0 = 0
let tc32 = 0
let td32 = 0
let tc63 = 0
let td63 = 0
meas tran tc0 when v(x0.clk)=vh rise=2
meas tran td0 when v(x0.d)=vh rise=1
meas tran tc32 when v(x32.clk)=vh rise=2
meas tran td32 when v(x32.d)=vh rise=1
meas tran tc63 when v(x63.clk)=vh rise=2
meas tran td63 when v(x63.d)=vh rise=1
if tc0 = 0 or td0 = 0 or tc32 = 0 or td32 = 0 or tc63 = 0 or td63 = 0
  echo "Error: missing clk or d edge at the flop pins"
  set bad = 1
end
let off0 = (td0 - tc0) * 1e12 + flip0 - $m0
let off32 = (td32 - tc32) * 1e12 + flip32 - $m32
let off63 = (td63 - tc63) * 1e12 + flip63 - $m63
set off0 = "$&off0"
set off32 = "$&off32"
set off63 = "$&off63"
echo "flip at the sources: $lo0 $hi0, $lo32 $hi32, $lo63 $hi63 ps"
destroy all

* ---- resolution at trim 32, d 0.1 ps early -----------------------------------
let m32 = ($lo32 + $hi32) / 2
let td32 = 4.5333e-9 + (m32 - 0.1) * 1e-12
alter @vd32[pulse] = [ 0 $vv $&td32 40p 40p 3n 20n ]
tran $tstep 7.6667n
let tc = 0
let tq = 0
meas tran tc when v(x32.clk)=vh rise=2
meas tran tq when v(x32.q)=vh rise=1 td=3.6667n
if tc = 0 or tq = 0
  echo "Error: q did not rise with d 0.1 ps early"
  set bad = 1
end
let early = (tq - tc) * 1e9
set early = "$&early"
destroy all

* ---- resolution at trim 32, d 0.1 ps late ------------------------------------
* d is high at the first edge so that q starts at 1 and must fall.
let m32 = ($lo32 + $hi32) / 2
let pw = 4.5333e-9 + (m32 + 0.1) * 1e-12 - 1e-9 - 40e-12
alter @vd32[pulse] = [ $vv 0 1n 40p 40p $&pw 20n ]
tran $tstep 7.6667n
let tc = 0
let tq = 0
meas tran tc when v(x32.clk)=vh rise=2
meas tran tq when v(x32.q)=vh fall=1 td=3.6667n
if tc = 0 or tq = 0
  echo "Error: q did not fall with d 0.1 ps late"
  set bad = 1
end
let late = (tq - tc) * 1e9
set late = "$&late"
destroy all

* ---- figures ----------------------------------------------------------------
if $bad = 0
let range = $off63 - $off0
let resolve = max($early, $late)
echo "bbpd_offset0_ps = $off0"
echo "bbpd_offset_ps = $off32"
echo "bbpd_offset63_ps = $off63"
echo "trim_range_ps = $&range"
echo "resolve_early_ns = $early"
echo "resolve_late_ns = $late"
echo "resolve_ns = $&resolve"
end
.endc
.end
