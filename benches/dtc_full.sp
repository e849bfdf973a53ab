dtc_full: all 512 codes in one transient, delay of each code
* ============================================================================
* dtc_full.sp             DTC delay of every code, one transient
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
* Period 5 ns, shorter than the loop's 6.67 ns: the DTC resets and precharges
* within 4 ns. Six warm-up edges, then codes 0 to 511 on edges 7 to 518.
* Each code bit steps 2 ns after the edge before the one that uses it, which is
* after the latest comparator decision at every corner. A step inside the
* decision is not resolved by the 25 ps grid (see the note on code steps).
.param period = 5n
.param first  = 1n
.param settle = 2n
.param start  = {first + 6*period + settle - period}
.param stop   = {first + 518.6*period}
.csparam first  = {first}
.csparam period = {period}
.csparam probe  = {first + 6*period + 2.5n}

* ---- time-step marks around each comparator decision ------------------------------
* Three pulses in series give a breakpoint every 4 ps from 20 ps before to 24 ps
* after the expected delay, where the comparator output crosses vdd/2. A fourth
* pulse adds breakpoints 300 to 225 ps ahead of it, so that the time grid through
* the whole comparator decision moves with the code instead of staying fixed to
* the input edge. The control section sets their delay and period (one clock
* period plus one LSB) from a short first run, so the marks follow the code at
* any corner. They stay parked at the end of the run until then. The node
* touches the circuit only through its 1 Mohm.
vlock  mark0 markl pulse(0 0.1 {stop} 25p 25p 25p {period})
vmark1 markl mark1 pulse(0 0.1 {stop} 4p 4p 4p {period})
vmark2 mark1 mark2 pulse(0 0.1 {stop} 4p 4p 4p {period})
vmark3 mark2 0     pulse(0 0.1 {stop} 4p 4p 4p {period})
rmark  mark0 0     1meg

* ---- input clock through 50 ohm into a kit buffer ----------------------------------
vin  in_s  0  pulse(0 {vdd} {first} 50p 50p 1.75n {period})
rin  in_s  in_a  50
xbin in  in_a  vdd 0 sg13g2_buf_1

* ---- code bits, binary count, through 1 kohm --------------------------------------
* The bit sources return to preset, which stays at 0 V in the full run. The
* first run in the control section holds it at vdd until 2 ns after edge 6, so
* that edge 6 carries code 511 and edge 7 code 0.
vpreset preset 0 pulse(0 0 {start} 50p 50p {stop} {2*stop})
vc0 c0_s preset pulse(0 {vdd} {start+period}     50p 50p {period-50p}     {2*period})
vc1 c1_s preset pulse(0 {vdd} {start+2*period}   50p 50p {2*period-50p}   {4*period})
vc2 c2_s preset pulse(0 {vdd} {start+4*period}   50p 50p {4*period-50p}   {8*period})
vc3 c3_s preset pulse(0 {vdd} {start+8*period}   50p 50p {8*period-50p}   {16*period})
vc4 c4_s preset pulse(0 {vdd} {start+16*period}  50p 50p {16*period-50p}  {32*period})
vc5 c5_s preset pulse(0 {vdd} {start+32*period}  50p 50p {32*period-50p}  {64*period})
vc6 c6_s preset pulse(0 {vdd} {start+64*period}  50p 50p {64*period-50p}  {128*period})
vc7 c7_s preset pulse(0 {vdd} {start+128*period} 50p 50p {128*period-50p} {256*period})
vc8 c8_s preset pulse(0 {vdd} {start+256*period} 50p 50p {256*period-50p} {512*period})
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
* The same four gates as in the short bench, so that both benches see one load.
xlpn pfd_n out 0   0   sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
xlpp pfd_p out vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
xlbn bb_d  out 0   0   sg13_lv_nmos w=2u   l=0.13u ng=1 m=1
xlbp bb_d  out vdd vdd sg13_lv_pmos w=4u   l=0.13u ng=1 m=1
cpfn pfd_n 0 2f
cpfp pfd_p 0 2f
cbbd bb_d  0 4f
cwout out  0 10f

* ---- transient ---------------------------------------------------------------------
* The 25 ps maximum step repeats the same time grid in every period, so its
* error is common to all codes. The marks refine only the decision, whose time
* moves with the code. Larger steps let the trapezoidal rule ring on the DAC
* islands, which scatters the start voltages from code to code.
.options method=trap
.save v(in) v(out) v(vdd) i(vdtc)
.tran 25p {stop} 0 25p

.control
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

* ---- marks from the first run ----
* The marks start on edge 6, one period early, because the first period of a
* pulse source did not refine the decision of code 0.
let lsb = (top - bottom)/511
let markperiod = period + lsb
let mark = first + 6*period + bottom - markperiod - 300p
alter @vlock[pulse] = [ 0 0.1 $&mark 25p 25p 25p $&markperiod ]
let mark = mark + 280p
alter @vmark1[pulse] = [ 0 0.1 $&mark 4p 4p 4p $&markperiod ]
let mark = mark + 16p
alter @vmark2[pulse] = [ 0 0.1 $&mark 4p 4p 4p $&markperiod ]
let mark = mark + 16p
alter @vmark3[pulse] = [ 0 0.1 $&mark 4p 4p 4p $&markperiod ]
set bottom = "$&bottom"
set lsb = "$&lsb"
echo "first run: code 0 $bottom s, LSB $lsb s"

* ---- full run ----
run
let supply = v(vdd)[0]
let half = supply/2
* meas and echo keep about seven and six digits: the delay is measured as a
* difference, not from two absolute times, and written as whole ps and
* hundredths
* window of codes 0 to 511 (first + 6 and 518 periods); .param values are not
* seen here, so keep these in step with the timing above
meas tran idtc avg i(vdtc) from=31n to=2591n
echo "" > dtc_delays.txt
let code = 0
while code < 512
  let edge = code + 7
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
  let code = code + 1
end
let power = -idtc*supply*1e3
echo "dtc_power_mw = $&power"
.endc
.end
