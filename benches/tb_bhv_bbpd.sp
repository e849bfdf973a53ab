tb_bhv_bbpd: bang-bang flop model against the cell, offset, trim and resolution
* ============================================================================
* tb_bhv_bbpd.sp          bbpd model against the cell at typical
* ============================================================================

* ---- model under its own name ------------------------------------------------
.subckt bbpd_bhv vdd vss d clk t5 t4 t3 t2 t1 t0 q
.include $ROOT/models/bhv/bbpd.spice
x1 vdd vss d clk t5 t4 t3 t2 t1 t0 q bbpd
.ends

.csparam vddc={vdd}
.options method=trap

vdd vdd 0 {vdd}

* ---- reference clock, 150 MHz ------------------------------------------------
* The first rising edge clears every flop, the second one (6.867 ns) samples.
vclk clksrc 0 pulse(0 {vdd} 0.2n 40p 40p 3.2933n 6.6667n)
rclk clksrc clkr 50
xrefn refn clkr vdd 0 sg13g2_inv_1

* ---- one flop at each trim code, cell and model, each with its own data edge ----
vd0  dsrc0  0 pulse(0 {vdd} 6.8667n 40p 40p 3n 20n)
ve0  esrc0  0 pulse(0 {vdd} 6.8667n 40p 40p 3n 20n)
vd32 dsrc32 0 pulse(0 {vdd} 6.8667n 40p 40p 3n 20n)
ve32 esrc32 0 pulse(0 {vdd} 6.8667n 40p 40p 3n 20n)
vd63 dsrc63 0 pulse(0 {vdd} 6.8667n 40p 40p 3n 20n)
ve63 esrc63 0 pulse(0 {vdd} 6.8667n 40p 40p 3n 20n)

.subckt bench_flop dsrc clkr refn t5 t4 t3 t2 t1 t0 vdd
rd dsrc dr 50
xdbuf d dr vdd 0 sg13g2_buf_4
xcbuf clk clkr vdd 0 sg13g2_buf_4
xflop vdd 0 d clk t5 t4 t3 t2 t1 t0 q bbpd
xread qr qrn refn q vdd vdd 0 sg13g2_dfrbp_1
.ends

.subckt model_flop dsrc clkr refn t5 t4 t3 t2 t1 t0 vdd
rd dsrc dr 50
xdbuf d dr vdd 0 sg13g2_buf_4
xcbuf clk clkr vdd 0 sg13g2_buf_4
xflop vdd 0 d clk t5 t4 t3 t2 t1 t0 q bbpd_bhv
xread qr qrn refn q vdd vdd 0 sg13g2_dfrbp_1
.ends

x0  dsrc0  clkr refn 0   0   0   0   0   0   vdd bench_flop
x32 dsrc32 clkr refn vdd 0   0   0   0   0   vdd bench_flop
x63 dsrc63 clkr refn vdd vdd vdd vdd vdd vdd vdd bench_flop
xm0  esrc0  clkr refn 0   0   0   0   0   0   vdd model_flop
xm32 esrc32 clkr refn vdd 0   0   0   0   0   vdd model_flop
xm63 esrc63 clkr refn vdd vdd vdd vdd vdd vdd vdd model_flop

.control
set bad = 0
let vh = vddc / 2
set vv = "$&vddc"
set tstop = 8.6n
set tstep = 5p
set span = 40

* ==== cell ====
* ---- bisection on the source offset, all three codes in each run -------------
* d leads clk at lo (q = 1) and lags at hi (q = 0)
set lo0 = -$span
set hi0 = $span
set lo32 = -$span
set hi32 = $span
set lo63 = -$span
set hi63 = $span
repeat 12
  let m0 = ($lo0 + $hi0) / 2
  let m32 = ($lo32 + $hi32) / 2
  let m63 = ($lo63 + $hi63) / 2
  let td0 = 6.8667e-9 + m0 * 1e-12
  let td32 = 6.8667e-9 + m32 * 1e-12
  let td63 = 6.8667e-9 + m63 * 1e-12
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
  destroy all
end

* ---- pin timing at the flip point --------------------------------------------
* A flip point at the end of the search range means that no flip was found.
let m0 = ($lo0 + $hi0) / 2
let m32 = ($lo32 + $hi32) / 2
let m63 = ($lo63 + $hi63) / 2
if abs(m0) > $span - 0.1 or abs(m32) > $span - 0.1 or abs(m63) > $span - 0.1
  echo "Error: q does not flip within the search span"
  set bad = 1
end
let td0 = 6.8667e-9 + m0 * 1e-12
let td32 = 6.8667e-9 + m32 * 1e-12
let td63 = 6.8667e-9 + m63 * 1e-12
alter @vd0[pulse] = [ 0 $vv $&td0 40p 40p 3n 20n ]
alter @vd32[pulse] = [ 0 $vv $&td32 40p 40p 3n 20n ]
alter @vd63[pulse] = [ 0 $vv $&td63 40p 40p 3n 20n ]
tran $tstep $tstop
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
let off0 = (td0 - tc0) * 1e12
let off32 = (td32 - tc32) * 1e12
let off63 = (td63 - tc63) * 1e12
set off0 = "$&off0"
set off32 = "$&off32"
set off63 = "$&off63"
echo "flip at the sources: $lo0 $hi0, $lo32 $hi32, $lo63 $hi63 ps"
destroy all

* ---- resolution at trim 32, d 0.1 ps early -----------------------------------
let m32 = ($lo32 + $hi32) / 2
let td32 = 6.8667e-9 + (m32 - 0.1) * 1e-12
alter @vd32[pulse] = [ 0 $vv $&td32 40p 40p 3n 20n ]
tran $tstep 10n
let tc = 0
let tq = 0
meas tran tc when v(x32.clk)=vh rise=2
meas tran tq when v(x32.q)=vh rise=1 td=6n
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
let pw = 6.8667e-9 + (m32 + 0.1) * 1e-12 - 1e-9 - 40e-12
alter @vd32[pulse] = [ $vv 0 1n 40p 40p $&pw 20n ]
tran $tstep 10n
let tc = 0
let tq = 0
meas tran tc when v(x32.clk)=vh rise=2
meas tran tq when v(x32.q)=vh fall=1 td=6n
if tc = 0 or tq = 0
  echo "Error: q did not fall with d 0.1 ps late"
  set bad = 1
end
let late = (tq - tc) * 1e9
set late = "$&late"
destroy all

* ---- figures -----------------------------------------------------------------
if $bad = 0
let range = $off63 - $off0
let resolve = max($early, $late)
echo "bbpd_offset0_cell_ps = $off0"
echo "bbpd_offset_cell_ps = $off32"
echo "bbpd_offset63_cell_ps = $off63"
echo "trim_range_cell_ps = $&range"
echo "resolve_early_cell_ns = $early"
echo "resolve_late_cell_ns = $late"
echo "resolve_cell_ns = $&resolve"
end

* ==== model ====
set bad = 0
* ---- bisection on the source offset, all three codes in each run -------------
* d leads clk at lo (q = 1) and lags at hi (q = 0)
set lo0 = -$span
set hi0 = $span
set lo32 = -$span
set hi32 = $span
set lo63 = -$span
set hi63 = $span
repeat 12
  let m0 = ($lo0 + $hi0) / 2
  let m32 = ($lo32 + $hi32) / 2
  let m63 = ($lo63 + $hi63) / 2
  let td0 = 6.8667e-9 + m0 * 1e-12
  let td32 = 6.8667e-9 + m32 * 1e-12
  let td63 = 6.8667e-9 + m63 * 1e-12
  set m0 = "$&m0"
  set m32 = "$&m32"
  set m63 = "$&m63"
  alter @ve0[pulse] = [ 0 $vv $&td0 40p 40p 3n 20n ]
  alter @ve32[pulse] = [ 0 $vv $&td32 40p 40p 3n 20n ]
  alter @ve63[pulse] = [ 0 $vv $&td63 40p 40p 3n 20n ]
  tran $tstep $tstop
  meas tran q0 find v(xm0.q) at=$tstop
  meas tran q32 find v(xm32.q) at=$tstop
  meas tran q63 find v(xm63.q) at=$tstop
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
  destroy all
end

* ---- pin timing at the flip point --------------------------------------------
* A flip point at the end of the search range means that no flip was found.
let m0 = ($lo0 + $hi0) / 2
let m32 = ($lo32 + $hi32) / 2
let m63 = ($lo63 + $hi63) / 2
if abs(m0) > $span - 0.1 or abs(m32) > $span - 0.1 or abs(m63) > $span - 0.1
  echo "Error: q does not flip within the search span"
  set bad = 1
end
let td0 = 6.8667e-9 + m0 * 1e-12
let td32 = 6.8667e-9 + m32 * 1e-12
let td63 = 6.8667e-9 + m63 * 1e-12
alter @ve0[pulse] = [ 0 $vv $&td0 40p 40p 3n 20n ]
alter @ve32[pulse] = [ 0 $vv $&td32 40p 40p 3n 20n ]
alter @ve63[pulse] = [ 0 $vv $&td63 40p 40p 3n 20n ]
tran $tstep $tstop
let tc0 = 0
let td0 = 0
let tc32 = 0
let td32 = 0
let tc63 = 0
let td63 = 0
meas tran tc0 when v(xm0.clk)=vh rise=2
meas tran td0 when v(xm0.d)=vh rise=1
meas tran tc32 when v(xm32.clk)=vh rise=2
meas tran td32 when v(xm32.d)=vh rise=1
meas tran tc63 when v(xm63.clk)=vh rise=2
meas tran td63 when v(xm63.d)=vh rise=1
if tc0 = 0 or td0 = 0 or tc32 = 0 or td32 = 0 or tc63 = 0 or td63 = 0
  echo "Error: missing clk or d edge at the flop pins"
  set bad = 1
end
let off0 = (td0 - tc0) * 1e12
let off32 = (td32 - tc32) * 1e12
let off63 = (td63 - tc63) * 1e12
set off0 = "$&off0"
set off32 = "$&off32"
set off63 = "$&off63"
echo "flip at the sources: $lo0 $hi0, $lo32 $hi32, $lo63 $hi63 ps"
destroy all

* ---- resolution at trim 32, d 0.1 ps early -----------------------------------
let m32 = ($lo32 + $hi32) / 2
let td32 = 6.8667e-9 + (m32 - 0.1) * 1e-12
alter @ve32[pulse] = [ 0 $vv $&td32 40p 40p 3n 20n ]
tran $tstep 10n
let tc = 0
let tq = 0
meas tran tc when v(xm32.clk)=vh rise=2
meas tran tq when v(xm32.q)=vh rise=1 td=6n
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
let pw = 6.8667e-9 + (m32 + 0.1) * 1e-12 - 1e-9 - 40e-12
alter @ve32[pulse] = [ $vv 0 1n 40p 40p $&pw 20n ]
tran $tstep 10n
let tc = 0
let tq = 0
meas tran tc when v(xm32.clk)=vh rise=2
meas tran tq when v(xm32.q)=vh fall=1 td=6n
if tc = 0 or tq = 0
  echo "Error: q did not fall with d 0.1 ps late"
  set bad = 1
end
let late = (tq - tc) * 1e9
set late = "$&late"
destroy all

* ---- figures -----------------------------------------------------------------
if $bad = 0
let range = $off63 - $off0
let resolve = max($early, $late)
echo "bbpd_offset0_model_ps = $off0"
echo "bbpd_offset_model_ps = $off32"
echo "bbpd_offset63_model_ps = $off63"
echo "trim_range_model_ps = $&range"
echo "resolve_early_model_ns = $early"
echo "resolve_late_model_ns = $late"
echo "resolve_model_ns = $&resolve"
end
.endc
.end
