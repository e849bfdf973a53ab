pump: detector and pump into the loop filter, charge gain and offset
* ============================================================================
* pump.sp                 detector-and-pump charge per cycle
* ============================================================================

.options method=trap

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
* leads or lags by 0, 0, -20, +20, -40 and +40 ps, and the first cycle only
* settles the detector.
vref     ref_src   0   pwl(
+ 0 0  1.9750n 0  2.0250n {vdd}  5.3083n {vdd}
+ 5.3583n 0  8.6417n 0  8.6917n {vdd}  11.9750n {vdd}
+ 12.0250n 0  15.3083n 0  15.3583n {vdd}  18.6417n {vdd}
+ 18.6917n 0  21.9750n 0  22.0250n {vdd}  25.3083n {vdd}
+ 25.3583n 0  28.6417n 0  28.6917n {vdd}  31.9750n {vdd}
+ 32.0250n 0  35.3083n 0  35.3583n {vdd}  38.6417n {vdd}
+ 38.6917n 0)
vfb      fb_src    0   pwl(
+ 0 0  1.9750n 0  2.0250n {vdd}  5.3083n {vdd}
+ 5.3583n 0  8.6417n 0  8.6917n {vdd}  11.9750n {vdd}
+ 12.0250n 0  15.2883n 0  15.3383n {vdd}  18.6217n {vdd}
+ 18.6717n 0  21.9950n 0  22.0450n {vdd}  25.3283n {vdd}
+ 25.3783n 0  28.6017n 0  28.6517n {vdd}  31.9350n {vdd}
+ 31.9850n 0  35.3483n 0  35.3983n {vdd}  38.6817n {vdd}
+ 38.7317n 0)
rref     ref_src   ref_in  50
rfb      fb_src    fb_in   50
xbref    ref       ref_in  vdd vss sg13g2_buf_4
xbfb     fb        fb_in   vdd vss sg13g2_buf_4

* ---- detector, pump at trim 4, filter ---------------------------------------
* core_pump holds the pfd and cp instances of chargeramp_core as the loop
* wires them. scripts/pump_post.tcl copies it from cells/chargeramp.spice
* into the run folder and includes it above this deck.
xpump    vdd vss ref fb ibias_cp hi lo lo lo vmid out core_pump
vprobe   out       vctrl   0
xlpf     vctrl vss lpf

* Both filter nodes start at the 0.575 V tap of the bias cell, where the
* loop locks after band search.
.ic v(vctrl)=0.575 v(xlpf.zero)=0.575 v(xpump.xpfd.b_u)={vdd} v(xpump.xpfd.b_d)={vdd}

.save v(ref) v(fb) v(xpump.up) v(xpump.dn) i(vprobe)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12

* ---- detector and pump cycles --------------------------------------------------
tran 1p 40.6n 0 5p
let current = i(vprobe)
let up = v(xpump.up)
let dn = v(xpump.dn)
wrdata pump_cycles.txt v(ref) v(fb) up dn current
rusage totcputime
.endc
.end
