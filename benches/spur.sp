spur: detector, pump and filter in lock, ripple of vctrl
* ============================================================================
* spur.sp                 vctrl ripple at the lock point
* ============================================================================

.options method=trap
.param d0=0 d1=-20p d2=20p

* ---- supplies and bias ------------------------------------------------------
vsup     vdd       0   {vdd}
vgnd     vss       0   0
xtiehi   hi        vdd vss sg13g2_tiehi
xtielo   lo        vdd vss sg13g2_tielo
xbias    vdd vss hi lo lo ibias_cp b_vco b_cml b_dtc b_buf vmid bias
xdvco    b_vco b_vco vss vss sg13_lv_nmos w=2u l=1u ng=1 m=1
xdcml    b_cml b_cml vss vss sg13_lv_nmos w=2u l=1u ng=1 m=1
xddtc    b_dtc b_dtc vss vss sg13_lv_nmos w=2u l=1u ng=1 m=1
xdbuf    b_buf b_buf vss vss sg13_lv_nmos w=2u l=1u ng=1 m=1

* ---- reference and feedback edges -------------------------------------------
* 150 MHz with 50 ps edges into 50 ohm and kit buffers. The feedback edge
* of cycle k lags the reference by dk.
vref     ref_src   0   pulse(0 {vdd} 1.975n 50p 50p 3.2833n 6.6667n)
vfb      fb_src    0   pwl(0 0
+ {1.9750n+d0} 0  {2.0250n+d0} {vdd}  {5.3083n+d0} {vdd}  {5.3583n+d0} 0
+ {8.6417n+d1} 0  {8.6917n+d1} {vdd}  {11.9750n+d1} {vdd}  {12.0250n+d1} 0
+ {15.3083n+d2} 0  {15.3583n+d2} {vdd}  {18.6417n+d2} {vdd}  {18.6917n+d2} 0)
rref     ref_src   ref_in  50
rfb      fb_src    fb_in   50
xbref    ref       ref_in  vdd vss sg13g2_buf_4
xbfb     fb        fb_in   vdd vss sg13g2_buf_4

* ---- detector, pump at trim 4, filter ---------------------------------------
* core_pump holds the pfd and cp instances of chargeramp_core as the loop
* wires them. scripts/spur.tcl copies it from cells/chargeramp.spice into
* the run folder and includes it above this deck.
xpump    vdd vss ref fb ibias_cp hi lo lo lo vmid out core_pump
vprobe   out       vctrl   0
xlpf     vctrl vss lpf

* ---- oscillator control-pin load, about 1 pF -----------------------------------
xcvar    vctrl vss cap_cmim w=26e-6 l=26e-6 m=1

.ic v(vctrl)=0.575 v(xlpf.zero)=0.575 v(xpump.xpfd.b_u)={vdd} v(xpump.xpfd.b_d)={vdd}
.save v(ref) v(vctrl) i(vprobe)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12

* ---- lock point from two offsets, 20 ps each side --------------------------------
* The first cycle settles the detector. Each later cycle is judged from 1.5 ns
* before its reference edge to the same point of the next.
tran 1p 20.6n 0 5p
meas tran q_early integ i(vprobe) from=7.1667n to=13.8333n
meas tran q_late integ i(vprobe) from=13.8333n to=20.5n
let slope = (q_late - q_early)/40e-12
let offset = (q_late + q_early)/2
let lock = -offset/slope
let lock_ps = lock*1e12
let slope_ua = slope*1e6
echo "lock_slope_ua = $&slope_ua"
echo "lock_offset_ps = $&lock_ps"

* ---- one cycle in lock after one to settle ---------------------------------------
if slope > 0
  alterparam d0 = $&lock
  alterparam d1 = $&lock
  alterparam d2 = $&lock
  reset
  tran 1p 14.2n 0 5p
  let current = i(vprobe)
  wrdata spur_vctrl.txt v(ref) v(vctrl) current
end
.endc
.end
