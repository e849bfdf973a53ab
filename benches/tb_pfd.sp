* tb_pfd: pfd reset pulse, linearity, dead zone and a missing reference edge
* ============================================================================
* tb_pfd.sp               pfd reset pulse and pulse widths at 150 MHz
* ============================================================================

* ---- supplies ----------------------------------------------------------------
vsup vdd 0 {vdd}
vgnd vss 0 0

* ---- one detector: kit buffers in, the pump's input gates out ----------------
.subckt pfd_case refs fbs up upb dn dnb vdd vss
rref refs refr 50
rfb  fbs  fbr  50
xbref ref refr vdd vss sg13g2_buf_4
xbfb  fb  fbr  vdd vss sg13g2_buf_4
xpfd vdd vss ref fb up upb dn dnb pfd
* the pump's switch drivers, as drawn in the cp cell
xnuv g_pv up  vss vss sg13_lv_nmos w=2u   l=0.13u ng=1 m=1
xpuv g_pv up  vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1
xnud g_pd upb vss vss sg13_lv_nmos w=2u   l=0.13u ng=1 m=1
xpud g_pd upb vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1 m=1
xpdv g_nv dnb vdd vdd sg13_lv_pmos w=4u   l=0.13u ng=1 m=1
xndv g_nv dnb vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1 m=1
xpdd g_nd dn  vdd vdd sg13_lv_pmos w=4u   l=0.13u ng=1 m=1
xndd g_nd dn  vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1 m=1
.ends

* ---- 150 MHz edges, fb offset per case ---------------------------------------
* The third edge (14.333 ns) is measured. In the last case ref skips its
* second edge, so dn holds from 7.667 ns to the third ref edge.
vref  ref_s  0 pulse(0 {vdd} 1n      60p 60p 3.2733n 6.6667n)
vrefm refm_s 0 pulse(0 {vdd} 1n      60p 60p 3.2733n 13.3333n)
vfal  fal_s  0 pulse(0 {vdd} 1n      60p 60p 3.2733n 6.6667n)
vfl   fl_s   0 pulse(0 {vdd} 0.9n    60p 60p 3.2733n 6.6667n)
vfg   fg_s   0 pulse(0 {vdd} 1.1n    60p 60p 3.2733n 6.6667n)
vf1   f1_s   0 pulse(0 {vdd} 0.999n  60p 60p 3.2733n 6.6667n)
vf5   f5_s   0 pulse(0 {vdd} 0.995n  60p 60p 3.2733n 6.6667n)

xal ref_s  fal_s upa upba dna dnba vdd vss pfd_case
xld ref_s  fl_s  upl upbl dnl dnbl vdd vss pfd_case
xlg ref_s  fg_s  upg upbg dng dnbg vdd vss pfd_case
xd1 ref_s  f1_s  up1 upb1 dn1 dnb1 vdd vss pfd_case
xd5 ref_s  f5_s  up5 upb5 dn5 dnb5 vdd vss pfd_case
xms refm_s fal_s upm upbm dnm dnbm vdd vss pfd_case

.options method=trap
.control
  tran 1p 16n
  meas tran vh avg v(vdd) from=10n to=16n
  let th = vh/2

* ---- pulse widths on the third edge ------------------------------------------
  meas tran upa_w trig v(upa) val=$&th td=14n rise=1 targ v(upa) val=$&th td=14n fall=1
  meas tran dna_w trig v(dna) val=$&th td=14n rise=1 targ v(dna) val=$&th td=14n fall=1
  meas tran upl_w trig v(upl) val=$&th td=14n rise=1 targ v(upl) val=$&th td=14n fall=1
  meas tran dnl_w trig v(dnl) val=$&th td=14n rise=1 targ v(dnl) val=$&th td=14n fall=1
  meas tran upg_w trig v(upg) val=$&th td=14n rise=1 targ v(upg) val=$&th td=14n fall=1
  meas tran dng_w trig v(dng) val=$&th td=14n rise=1 targ v(dng) val=$&th td=14n fall=1
  meas tran up1_w trig v(up1) val=$&th td=14n rise=1 targ v(up1) val=$&th td=14n fall=1
  meas tran dn1_w trig v(dn1) val=$&th td=14n rise=1 targ v(dn1) val=$&th td=14n fall=1
  meas tran up5_w trig v(up5) val=$&th td=14n rise=1 targ v(up5) val=$&th td=14n fall=1
  meas tran dn5_w trig v(dn5) val=$&th td=14n rise=1 targ v(dn5) val=$&th td=14n fall=1
  meas tran dnm_w trig v(dnm) val=$&th td=7n rise=1 targ v(dnm) val=$&th td=7n fall=1

* ---- complementary skew, aligned case ----------------------------------------
  meas tran t_upr  when v(upa)=$&th  td=14n rise=1
  meas tran t_upbf when v(upba)=$&th td=14n fall=1
  meas tran t_upf  when v(upa)=$&th  td=14n fall=1
  meas tran t_upbr when v(upba)=$&th td=14n rise=1
  meas tran t_dnr  when v(dna)=$&th  td=14n rise=1
  meas tran t_dnbf when v(dnba)=$&th td=14n fall=1
  meas tran t_dnf  when v(dna)=$&th  td=14n fall=1
  meas tran t_dnbr when v(dnba)=$&th td=14n rise=1

* ---- figures -----------------------------------------------------------------
  let reset_ps     = 0.5*(upa_w + dna_w)*1e12
  let up_lead_ps   = upl_w*1e12
  let dn_lead_ps   = dnl_w*1e12
  let up_lag_ps    = upg_w*1e12
  let dn_lag_ps    = dng_w*1e12
  let lead_diff_ps = (dnl_w - upl_w)*1e12
  let lag_diff_ps  = (upg_w - dng_w)*1e12
  let dz1_diff_ps  = (dn1_w - up1_w)*1e12
  let dz5_diff_ps  = (dn5_w - up5_w)*1e12
  let dn_hold_ns   = dnm_w*1e9
  let sk1 = abs(t_upbf - t_upr)
  let sk2 = abs(t_upbr - t_upf)
  let sk3 = abs(t_dnbf - t_dnr)
  let sk4 = abs(t_dnbr - t_dnf)
  let up_skew_ps = 0.5*(sk1 + sk2 + abs(sk1 - sk2))*1e12
  let dn_skew_ps = 0.5*(sk3 + sk4 + abs(sk3 - sk4))*1e12
  echo "reset_ps = $&reset_ps"
  echo "up_lead_ps = $&up_lead_ps"
  echo "dn_lead_ps = $&dn_lead_ps"
  echo "up_lag_ps = $&up_lag_ps"
  echo "dn_lag_ps = $&dn_lag_ps"
  echo "lead_diff_ps = $&lead_diff_ps"
  echo "lag_diff_ps = $&lag_diff_ps"
  echo "dz1_diff_ps = $&dz1_diff_ps"
  echo "dz5_diff_ps = $&dz5_diff_ps"
  echo "dn_hold_ns = $&dn_hold_ns"
  echo "up_skew_ps = $&up_skew_ps"
  echo "dn_skew_ps = $&dn_skew_ps"
.endc
.end
