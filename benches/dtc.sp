dtc: codes 0 to 15, every 8th code and the major carries, delay of each
* ============================================================================
* dtc.sp                  DTC delay of the superposition codes
* ============================================================================

* ---- supplies and bias ----------------------------------------------------------
* The DTC has its own source so that its power can be read alone.
vsup  vdd   0  {vdd}
vdtc  vddd  0  {vdd}
xbias vdd 0 vdd 0 0 bias_cp bias_vco bias_cml ibias bias_buf vmid bias
vcp   bias_cp  0  0
vvco  bias_vco 0  0
vcml  bias_cml 0  0
vbuf  bias_buf 0  0

* ---- timing -----------------------------------------------------------------------
* Same clock, warm-up and first run as benches/dtc_full.sp, so that both benches
* place their marks alike. Six warm-up edges carry code 0, then the 82 measured
* codes follow on edges 7 to 88, in rising order. A code steps 2 ns after the
* edge before the one that uses it.
.param period = 5n
.param first  = 1n
.param settle = 2n
.param count  = 82
.param stop   = {first + (count + 6.6)*period}
.csparam first  = {first}
.csparam period = {period}
.csparam settle = {settle}
.csparam probe  = {first + 6*period + 2.5n}
.csparam window = {count*period}

* ---- time-step marks around each comparator decision ------------------------------
* The control section fills this source with 16 breakpoints per edge at the
* offsets of the full bench's four mark pulses, taken from the delay expected
* for that edge's code. A pulse train cannot follow codes that jump by 8.
vmark mark 0     pwl(0 0 {stop} 0)
rmark mark 0     1meg

* ---- input clock through 50 ohm into a kit buffer ----------------------------------
vin  in_s  0  pulse(0 {vdd} {first} 50p 50p 1.75n {period})
rin  in_s  in_a  50
xbin in  in_a  vdd 0 sg13g2_buf_1

* ---- code bits through 1 kohm -------------------------------------------------------
* The bit sources return to preset, which the first run holds at vdd until 2 ns
* after edge 6 (code 511 on edge 6, code 0 on edge 7).
vpreset preset 0 pulse(0 0 {stop} 50p 50p {stop} {2*stop})
vc0 c0_s preset pwl(0 0 {stop} 0)
vc1 c1_s preset pwl(0 0 {stop} 0)
vc2 c2_s preset pwl(0 0 {stop} 0)
vc3 c3_s preset pwl(0 0 {stop} 0)
vc4 c4_s preset pwl(0 0 {stop} 0)
vc5 c5_s preset pwl(0 0 {stop} 0)
vc6 c6_s preset pwl(0 0 {stop} 0)
vc7 c7_s preset pwl(0 0 {stop} 0)
vc8 c8_s preset pwl(0 0 {stop} 0)
rc0 c0_s c0 1k
rc1 c1_s c1 1k
rc2 c2_s c2 1k
rc3 c3_s c3 1k
rc4 c4_s c4 1k
rc5 c5_s c5 1k
rc6 c6_s c6 1k
rc7 c7_s c7 1k
rc8 c8_s c8 1k

* ---- cell under test ---------------------------------------------------------------
xdtc vddd 0 in c8 c7 c6 c5 c4 c3 c2 c1 c0 out ibias dtc

* ---- load: PFD flip-flop clock pin and the bang-bang flop's input buffer ------------
xpfd q q_n out vdd vdd vdd 0 sg13g2_dfrbp_1
xbbd d_b out vdd 0 sg13g2_buf_1

* ---- transient ---------------------------------------------------------------------
* The 25 ps maximum step and the marks are those of the full bench (see the
* notes on time steps and mark drift).
.options method=trap
.save v(in) v(out) v(vdd) i(vdtc)
.tran 25p {stop} 0 25p

.control
* ---- measured codes ----
let codes = vector(512)
let count = 0
let code = 0
while code < 512
  let low = code - 8*floor(code/8)
  let pick = (code lt 16) + (low eq 0) + (code eq 31) + (code eq 63) + (code eq 127) + (code eq 255)
  if pick > 0
    let codes[count] = code
    let count = count + 1
  end
  let code = code + 1
end

* ---- first run: code 511 on edge 6, code 0 on edge 7 ----
let supply = @vsup[dc]
let preset = first + 5*period + 2n
alter @vpreset[pulse] = [ $&supply 0 $&preset 50p 50p 1 2 ]
tran 25p $&probe 0 25p
let half = v(vdd)[0]/2
meas tran t_in when v(in)=half rise=6
meas tran top trig v(in) val=half rise=6 targ v(out) val=half rise=1 td=$&t_in
meas tran t_in when v(in)=half rise=7
meas tran bottom trig v(in) val=half rise=7 targ v(out) val=half rise=1 td=$&t_in
alter @vpreset[pulse] = [ 0 0 $&preset 50p 50p 1 2 ]
let lsb = (top - bottom)/511
set bottom = "$&bottom"
set lsb = "$&lsb"
echo "first run: code 0 $bottom s, LSB $lsb s"

* ---- code bits ----
* Each bit gets a corner pair at every code step, changed or not, so that
* every bit source breaks the time grid at the same instants.
let weight = 1
foreach bit 0 1 2 3 4 5 6 7 8
  let points = vector(2 + 4*count)
  let points[0] = 0
  let points[1] = 0
  let previous = 0
  let j = 0
  while j < count
    let step = first + (5 + j)*period + settle
    let level = supply*(floor(codes[j]/weight) - 2*floor(codes[j]/(2*weight)))
    let points[2 + 4*j] = step
    let points[3 + 4*j] = previous
    let points[4 + 4*j] = step + 50p
    let points[5 + 4*j] = level
    let previous = level
    let j = j + 1
  end
  alter vc$bit pwl = points
  let weight = 2*weight
end

* ---- marks from the first run ----
* Edge 6 carries code 0 and gets marks as well, as in the full bench.
* Offsets are counted from 300 ps ahead of the expected delay because compose
* reads a leading minus sign as a subtraction.
compose offsets values 0 25p 50p 75p 280p 284p 288p 292p 296p 300p 304p 308p 312p 316p 320p 324p
compose levels values 0 0.1 0.1 0 0 0.1 0.1 0 0 0.1 0.1 0 0 0.1 0.1 0
let points = vector(2 + 32*(count + 1))
let points[0] = 0
let points[1] = 0
let j = -1
while j < count
  let expected = 0
  if j >= 0
    let expected = codes[j]*lsb
  end
  let earliest = first + (6 + j)*period + bottom + expected - 300p
  let k = 0
  while k < 16
    let points[2 + 32*(j + 1) + 2*k] = earliest + offsets[k]
    let points[3 + 32*(j + 1) + 2*k] = levels[k]
    let k = k + 1
  end
  let j = j + 1
end
alter @vmark[pwl] = points

* ---- measured run ----
run
let supply = v(vdd)[0]
let half = supply/2
let opening = first + 6*period
let closing = opening + window
meas tran idtc avg i(vdtc) from=$&opening to=$&closing
echo "" > dtc_delays.txt
let j = 0
while j < count
  let code = codes[j]
  let edge = j + 7
  let t_in = 0
  let delay = 0
  meas tran t_in when v(in)=half rise=$&edge
  meas tran delay trig v(in) val=half rise=$&edge targ v(out) val=half rise=1 td=$&t_in
  let hundredths = floor(delay*1e14 + 0.5)
  let miss = abs(delay - $bottom - code*$lsb)
  let whole = floor(hundredths/100)
  let fraction = hundredths - whole*100
  if fraction < 10
    set separator = ".0"
  else
    set separator = "."
  end
  if miss > 12e-12
    echo "$&code outside_marks" >> dtc_delays.txt
  else
    echo "$&code $&whole$separator$&fraction" >> dtc_delays.txt
  end
  let j = j + 1
end
let power = -idtc*supply*1e3
echo "dtc_power_mw = $&power"
.endc
.end
