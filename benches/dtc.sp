dtc: codes 0 to 7, every 8th code and seven check codes, delay of each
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
* Six warm-up edges carry code 0, then the 78 measured codes follow on edges
* 7 to 84 in rising order. A code steps 2 ns after the edge before the one
* that uses it, after the latest decision at every corner. The first run needs
* the delays only to a picosecond, so it warms up on three edges.
.param period = 5n
.param first  = 1n
.param settle = 2n
.param warm   = 6
.param early  = 3
.param count  = 78
.param stop   = {first + (count + warm + 0.6)*period}
.csparam first  = {first}
.csparam period = {period}
.csparam settle = {settle}
.csparam warm   = {warm}
.csparam early  = {early}
.csparam probe  = {first + early*period + 2.5n}
.csparam window = {count*period}

* ---- time-step marks around each comparator decision ------------------------------
* The control section fills this source with 16 breakpoints per edge, taken
* from the delay expected for that edge's code. A pulse train cannot follow
* codes that jump by 8.
vmark mark 0     pwl(0 0 {stop} 0)
rmark mark 0     1meg

* ---- input clock through 50 ohm into a kit buffer ----------------------------------
vin  in_s  0  pulse(0 {vdd} {first} 50p 50p 1.75n {period})
rin  in_s  in_a  50
xbin in  in_a  vdd 0 sg13g2_buf_1

* ---- code bits through 1 kohm -------------------------------------------------------
* The bit sources return to preset, which the first run holds at vdd until 2 ns
* after edge 3 (code 511 on edge 3, code 0 on edge 4).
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

* ---- load: the input devices that out drives in the loop ----------------------------
* The PFD's fb pin and the BBPD's d pin each reach one N and one P gate. Only
* those gates are placed, each as an inverter into a small wire load, because
* a whole flip-flop here cost a fifth of the CPU time and loaded out less.
xlpn pfd_n out 0   0   sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
xlpp pfd_p out vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
xlbn bb_d  out 0   0   sg13_lv_nmos w=2u   l=0.13u ng=1 m=1
xlbp bb_d  out vdd vdd sg13_lv_pmos w=4u   l=0.13u ng=1 m=1
cpfn pfd_n 0 2f
cpfp pfd_p 0 2f
cbbd bb_d  0 4f
cwout out  0 10f

* ---- transient ---------------------------------------------------------------------
* The 25 ps maximum step repeats the same time grid in every period. Larger
* steps, and the Gear method, left single codes off by up to 2.4 ps.
.options method=trap
.save v(in) v(out) v(vdd) i(vdtc)
.tran 25p {stop} 0 25p

.control
* ---- operating point ----
* At ss and -40 C the DC methods find no operating point, and the fallback
* transient fails at its default 100 ns step, so it runs 1 us in 1 ns steps.
* The sign-off corners converge before the fallback is reached.
optran 1 1 1 1n 1u 0

* ---- measured codes ----
let codes = vector(512)
let count = 0
let code = 0
while code < 512
  let low = code - 8*floor(code/8)
  let check = (code eq 9) + (code eq 12) + (code eq 15) + (code eq 31) + (code eq 63) + (code eq 127) + (code eq 255)
  let pick = (code lt 8) + (low eq 0) + check
  if pick > 0
    let codes[count] = code
    let count = count + 1
  end
  let code = code + 1
end

* ---- first run: code 511 on edge 3, code 0 on edge 4 ----
let supply = @vsup[dc]
let preset = first + (early - 1)*period + settle
let top_edge = early
let bottom_edge = early + 1
alter @vpreset[pulse] = [ $&supply 0 $&preset 50p 50p 1 2 ]
tran 25p $&probe 0 25p
let half = v(vdd)[0]/2
meas tran t_in when v(in)=half rise=$&top_edge
meas tran top trig v(in) val=half rise=$&top_edge targ v(out) val=half rise=1 td=$&t_in
meas tran t_in when v(in)=half rise=$&bottom_edge
meas tran bottom trig v(in) val=half rise=$&bottom_edge targ v(out) val=half rise=1 td=$&t_in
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
    let step = first + (warm - 1 + j)*period + settle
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
* Four marks 25 ps apart restart the grid 300 ps ahead of the expected delay,
* and twelve marks 4 ps apart from 20 ps before it resolve the output edge.
* The last warm-up edge gets marks as well. Offsets are counted from 300 ps
* ahead because compose reads a leading minus sign as a subtraction.
* A run with six marks 8 ps apart read code 264 0.55 ps off its neighbours,
* so the 4 ps spacing stays.
compose offsets values 0 25p 50p 75p 280p 284p 288p 292p 296p 300p 304p 308p 312p 316p 320p 324p
compose levels  values 0 0.1 0.1 0 0 0.1 0.1 0 0 0.1 0.1 0 0 0.1 0.1 0
let marks = length(offsets)
let points = vector(2 + 2*marks*(count + 1))
let points[0] = 0
let points[1] = 0
let j = -1
while j < count
  let expected = 0
  if j >= 0
    let expected = codes[j]*lsb
  end
  let earliest = first + (warm + j)*period + bottom + expected - 300p
  let k = 0
  while k < marks
    let points[2 + 2*marks*(j + 1) + 2*k] = earliest + offsets[k]
    let points[3 + 2*marks*(j + 1) + 2*k] = levels[k]
    let k = k + 1
  end
  let j = j + 1
end
alter @vmark[pwl] = points

* ---- measured run ----
run
let supply = v(vdd)[0]
let half = supply/2
let opening = first + warm*period
let closing = opening + window
meas tran idtc avg i(vdtc) from=$&opening to=$&closing
echo "" > dtc_delays.txt
let j = 0
while j < count
  let code = codes[j]
  let edge = j + warm + 1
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
