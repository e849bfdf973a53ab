dtc: all 512 codes in one transient, delay of each code
* ============================================================================
* dtc.sp                  DTC delay of every code, one transient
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
* within 4 ns. Six warm-up edges, then codes 0 to 511 on edges 7 to 518. Each
* code bit steps 1.5 ns after the edge before the one that uses it.
.param period = 5n
.param first  = 1n
.param settle = 1.5n
.param start  = {first + 6*period + settle - period}

* ---- expected delay at this corner ------------------------------------------------
* Code 0 delay and LSB from short fine-step runs, picked by the supply of the
* corner. They only place the time-step marks below, and the control section
* fails the run if a delay lands more than 20 ps from its estimate.
.param delay0 = {vdd < 1.17 ? 1174p : (vdd > 1.23 ? 642p : 862p)}
.param lsb    = {vdd < 1.17 ? 0.964p : (vdd > 1.23 ? 0.552p : 0.733p)}
vest0   est0   0  {delay0*1e9}
vestlsb estlsb 0  {lsb*1e9}
rest0   est0   0  1meg
restlsb estlsb 0  1meg

* ---- time-step marks around each comparator decision ------------------------------
* Four pulses in series put a breakpoint every 5 ps from 35 ps before to 40 ps
* after the expected delay past the start of the ``in`` pulse, where the
* comparator decides. The mark period is one clock period plus one LSB, so the
* marks follow the code. Each breakpoint forces short steps after it, which
* resolves the decision without a short maximum step over the whole run. The
* node carries no load and touches the circuit only through its 1 Mohm.
.param mark = {first + 6*period + delay0 - 35p}
vmark1 mark0 mark1 pulse(0 0.1 {mark}     5p 5p 5p {period+lsb})
vmark2 mark1 mark2 pulse(0 0.1 {mark+20p} 5p 5p 5p {period+lsb})
vmark3 mark2 mark3 pulse(0 0.1 {mark+40p} 5p 5p 5p {period+lsb})
vmark4 mark3 0     pulse(0 0.1 {mark+60p} 5p 5p 5p {period+lsb})
rmark  mark0 0     1meg

* ---- input clock through 50 ohm into a kit buffer ----------------------------------
vin  in_s  0  pulse(0 {vdd} {first} 50p 50p 1.75n {period})
rin  in_s  in_a  50
xbin in  in_a  vdd 0 sg13g2_buf_1

* ---- code bits, binary count, through 1 kohm into kit buffers ----------------------
vc0 c0_s 0 pulse(0 {vdd} {start+1*period}   50p 50p {1*period-50p}   {2*period})
vc1 c1_s 0 pulse(0 {vdd} {start+2*period}   50p 50p {2*period-50p}   {4*period})
vc2 c2_s 0 pulse(0 {vdd} {start+4*period}   50p 50p {4*period-50p}   {8*period})
vc3 c3_s 0 pulse(0 {vdd} {start+8*period}   50p 50p {8*period-50p}   {16*period})
vc4 c4_s 0 pulse(0 {vdd} {start+16*period}  50p 50p {16*period-50p}  {32*period})
vc5 c5_s 0 pulse(0 {vdd} {start+32*period}  50p 50p {32*period-50p}  {64*period})
vc6 c6_s 0 pulse(0 {vdd} {start+64*period}  50p 50p {64*period-50p}  {128*period})
vc7 c7_s 0 pulse(0 {vdd} {start+128*period} 50p 50p {128*period-50p} {256*period})
vc8 c8_s 0 pulse(0 {vdd} {start+256*period} 50p 50p {256*period-50p} {512*period})
rc0 c0_s c0_a 1k
rc1 c1_s c1_a 1k
rc2 c2_s c2_a 1k
rc3 c3_s c3_a 1k
rc4 c4_s c4_a 1k
rc5 c5_s c5_a 1k
rc6 c6_s c6_a 1k
rc7 c7_s c7_a 1k
rc8 c8_s c8_a 1k
xbc0 c0 c0_a vdd 0 sg13g2_buf_1
xbc1 c1 c1_a vdd 0 sg13g2_buf_1
xbc2 c2 c2_a vdd 0 sg13g2_buf_1
xbc3 c3 c3_a vdd 0 sg13g2_buf_1
xbc4 c4 c4_a vdd 0 sg13g2_buf_1
xbc5 c5 c5_a vdd 0 sg13g2_buf_1
xbc6 c6 c6_a vdd 0 sg13g2_buf_1
xbc7 c7 c7_a vdd 0 sg13g2_buf_1
xbc8 c8 c8_a vdd 0 sg13g2_buf_1

* ---- cell under test ---------------------------------------------------------------
xdtc vddd 0 in c8 c7 c6 c5 c4 c3 c2 c1 c0 out ibias dtc

* ---- load: PFD flip-flop clock pin and the bang-bang flop's input buffer ------------
xpfd q q_n out vdd vdd vdd 0 sg13g2_dfrbp_1
xbbd d_b out vdd 0 sg13g2_buf_1

* ---- transient ---------------------------------------------------------------------
* The 25 ps maximum step repeats the same time grid in every period, so its
* error is common to all codes. The marks refine only the decision, whose time
* moves with the code.
.options method=trap
.tran 25p {first + 518.6*period} 0 25p

.control
run
let supply = v(vdd)[0]
let half = supply/2
* meas and echo keep about seven and six digits: the delay is measured as a
* difference, not from two absolute times, and written as whole ps and
* hundredths
* window of codes 0 to 511 (first + 6 and 518 periods); .param values are not
* seen here, so keep these in step with the timing above
meas tran idtc avg i(vdtc) from=31n to=2591n
let delay0 = v(est0)[0]*1e-9
let lsb = v(estlsb)[0]*1e-9
echo "" > dtc_delays.txt
let code = 0
while code < 512
  let edge = code + 7
  let t_in = 0
  let delay = 0
  meas tran t_in when v(in)=half rise=$&edge
  meas tran delay trig v(in) val=half rise=$&edge targ v(out) val=half rise=1 td=$&t_in
  let hundredths = floor(delay*1e14 + 0.5)
  let miss = abs(delay - delay0 - code*lsb)
  let whole = floor(hundredths/100)
  let fraction = hundredths - whole*100
  if fraction < 10
    set separator = ".0"
  else
    set separator = "."
  end
  if miss > 20e-12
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
