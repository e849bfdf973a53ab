tb_bhv_pfd: pfd model against the cell, reset pulse and widths
* ============================================================================
* tb_bhv_pfd.sp           pfd model against the cell at typical
* ============================================================================

* ---- model under its own name ------------------------------------------------
.subckt pfd_bhv vdd vss ref fb up upb dn dnb
.include $ROOT/models/bhv/pfd.spice
xpfd vdd vss ref fb up upb dn dnb pfd
.ends

* ---- supplies ----------------------------------------------------------------
vsup vdd 0 {vdd}
vcell vddc 0 {vdd}
vbhv vddm 0 {vdd}
vgnd vss 0 0

* ---- one detector: kit buffers in, the pump's input gates out ----------------
.subckt case_cell refs fbs up upb dn dnb vdd vss
rref refs refr 50
rfb  fbs  fbr  50
xbref ref refr vdd vss sg13g2_buf_4
xbfb  fb  fbr  vdd vss sg13g2_buf_4
xpfd vdd vss ref fb up upb dn dnb pfd
xtie hold_n vdd vss sg13g2_tiehi
xlu  lu  up  hold_n vdd vss sg13g2_nand2_1
xlub lub upb vss    vdd vss sg13g2_nor2_1
xldb ldb dnb vss    vdd vss sg13g2_nor2_1
xld  ld  dn  hold_n vdd vss sg13g2_nand2_1
.ends

.subckt case_model refs fbs up upb dn dnb vdd vss
rref refs refr 50
rfb  fbs  fbr  50
xbref ref refr vdd vss sg13g2_buf_4
xbfb  fb  fbr  vdd vss sg13g2_buf_4
xpfd vdd vss ref fb up upb dn dnb pfd_bhv
xtie hold_n vdd vss sg13g2_tiehi
xlu  lu  up  hold_n vdd vss sg13g2_nand2_1
xlub lub upb vss    vdd vss sg13g2_nor2_1
xldb ldb dnb vss    vdd vss sg13g2_nor2_1
xld  ld  dn  hold_n vdd vss sg13g2_nand2_1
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

xalc ref_s fal_s upac upbac dnac dnbac vddc vss case_cell
xalm ref_s fal_s upam upbam dnam dnbam vddm vss case_model
xldc ref_s fl_s uplc upblc dnlc dnblc vddc vss case_cell
xldm ref_s fl_s uplm upblm dnlm dnblm vddm vss case_model
xlgc ref_s fg_s upgc upbgc dngc dnbgc vddc vss case_cell
xlgm ref_s fg_s upgm upbgm dngm dnbgm vddm vss case_model
xd1c ref_s f1_s up1c upb1c dn1c dnb1c vddc vss case_cell
xd1m ref_s f1_s up1m upb1m dn1m dnb1m vddm vss case_model
xd5c ref_s f5_s up5c upb5c dn5c dnb5c vddc vss case_cell
xd5m ref_s f5_s up5m upb5m dn5m dnb5m vddm vss case_model
xmsc refm_s fal_s upmc upbmc dnmc dnbmc vddc vss case_cell
xmsm refm_s fal_s upmm upbmm dnmm dnbmm vddm vss case_model

.options method=trap
.control
  tran 1p 16n
  meas tran vh avg v(vdd) from=10n to=16n
  let th = vh/2

* ---- pulse widths on the third edge ------------------------------------------
  meas tran upa_w trig v(upac) val=$&th td=14n rise=1 targ v(upac) val=$&th td=14n fall=1
  meas tran dna_w trig v(dnac) val=$&th td=14n rise=1 targ v(dnac) val=$&th td=14n fall=1
  meas tran upl_w trig v(uplc) val=$&th td=14n rise=1 targ v(uplc) val=$&th td=14n fall=1
  meas tran dnl_w trig v(dnlc) val=$&th td=14n rise=1 targ v(dnlc) val=$&th td=14n fall=1
  meas tran upg_w trig v(upgc) val=$&th td=14n rise=1 targ v(upgc) val=$&th td=14n fall=1
  meas tran dng_w trig v(dngc) val=$&th td=14n rise=1 targ v(dngc) val=$&th td=14n fall=1
  meas tran up1_w trig v(up1c) val=$&th td=14n rise=1 targ v(up1c) val=$&th td=14n fall=1
  meas tran dn1_w trig v(dn1c) val=$&th td=14n rise=1 targ v(dn1c) val=$&th td=14n fall=1
  meas tran up5_w trig v(up5c) val=$&th td=14n rise=1 targ v(up5c) val=$&th td=14n fall=1
  meas tran dn5_w trig v(dn5c) val=$&th td=14n rise=1 targ v(dn5c) val=$&th td=14n fall=1
  meas tran dnm_w trig v(dnmc) val=$&th td=7n rise=1 targ v(dnmc) val=$&th td=7n fall=1

* ---- complementary skew, aligned case ----------------------------------------
  meas tran t_upr  when v(upac)=$&th  td=14n rise=1
  meas tran t_upbf when v(upbac)=$&th td=14n fall=1
  meas tran t_upf  when v(upac)=$&th  td=14n fall=1
  meas tran t_upbr when v(upbac)=$&th td=14n rise=1
  meas tran t_dnr  when v(dnac)=$&th  td=14n rise=1
  meas tran t_dnbf when v(dnbac)=$&th td=14n fall=1
  meas tran t_dnf  when v(dnac)=$&th  td=14n fall=1
  meas tran t_dnbr when v(dnbac)=$&th td=14n rise=1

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
  echo "reset_cell_ps = $&reset_ps"
  echo "up_lead_cell_ps = $&up_lead_ps"
  echo "dn_lead_cell_ps = $&dn_lead_ps"
  echo "up_lag_cell_ps = $&up_lag_ps"
  echo "dn_lag_cell_ps = $&dn_lag_ps"
  echo "lead_diff_cell_ps = $&lead_diff_ps"
  echo "lag_diff_cell_ps = $&lag_diff_ps"
  echo "dz1_diff_cell_ps = $&dz1_diff_ps"
  echo "dz5_diff_cell_ps = $&dz5_diff_ps"
  echo "dn_hold_cell_ns = $&dn_hold_ns"
  echo "up_skew_cell_ps = $&up_skew_ps"
  echo "dn_skew_cell_ps = $&dn_skew_ps"
* ---- pulse widths on the third edge ------------------------------------------
  meas tran upa_w trig v(upam) val=$&th td=14n rise=1 targ v(upam) val=$&th td=14n fall=1
  meas tran dna_w trig v(dnam) val=$&th td=14n rise=1 targ v(dnam) val=$&th td=14n fall=1
  meas tran upl_w trig v(uplm) val=$&th td=14n rise=1 targ v(uplm) val=$&th td=14n fall=1
  meas tran dnl_w trig v(dnlm) val=$&th td=14n rise=1 targ v(dnlm) val=$&th td=14n fall=1
  meas tran upg_w trig v(upgm) val=$&th td=14n rise=1 targ v(upgm) val=$&th td=14n fall=1
  meas tran dng_w trig v(dngm) val=$&th td=14n rise=1 targ v(dngm) val=$&th td=14n fall=1
  meas tran up1_w trig v(up1m) val=$&th td=14n rise=1 targ v(up1m) val=$&th td=14n fall=1
  meas tran dn1_w trig v(dn1m) val=$&th td=14n rise=1 targ v(dn1m) val=$&th td=14n fall=1
  meas tran up5_w trig v(up5m) val=$&th td=14n rise=1 targ v(up5m) val=$&th td=14n fall=1
  meas tran dn5_w trig v(dn5m) val=$&th td=14n rise=1 targ v(dn5m) val=$&th td=14n fall=1
  meas tran dnm_w trig v(dnmm) val=$&th td=7n rise=1 targ v(dnmm) val=$&th td=7n fall=1

* ---- complementary skew, aligned case ----------------------------------------
  meas tran t_upr  when v(upam)=$&th  td=14n rise=1
  meas tran t_upbf when v(upbam)=$&th td=14n fall=1
  meas tran t_upf  when v(upam)=$&th  td=14n fall=1
  meas tran t_upbr when v(upbam)=$&th td=14n rise=1
  meas tran t_dnr  when v(dnam)=$&th  td=14n rise=1
  meas tran t_dnbf when v(dnbam)=$&th td=14n fall=1
  meas tran t_dnf  when v(dnam)=$&th  td=14n fall=1
  meas tran t_dnbr when v(dnbam)=$&th td=14n rise=1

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
  echo "reset_model_ps = $&reset_ps"
  echo "up_lead_model_ps = $&up_lead_ps"
  echo "dn_lead_model_ps = $&dn_lead_ps"
  echo "up_lag_model_ps = $&up_lag_ps"
  echo "dn_lag_model_ps = $&dn_lag_ps"
  echo "lead_diff_model_ps = $&lead_diff_ps"
  echo "lag_diff_model_ps = $&lag_diff_ps"
  echo "dz1_diff_model_ps = $&dz1_diff_ps"
  echo "dz5_diff_model_ps = $&dz5_diff_ps"
  echo "dn_hold_model_ns = $&dn_hold_ns"
  echo "up_skew_model_ps = $&up_skew_ps"
  echo "dn_skew_model_ps = $&dn_skew_ps"

* ---- latency from the ref pin and supply current, aligned case ---------------
  meas tran tr_c when v(xalc.ref)=$&th td=14n rise=1
  meas tran tu_c when v(upac)=$&th td=14n rise=1
  meas tran tr_m when v(xalm.ref)=$&th td=14n rise=1
  meas tran tu_m when v(upam)=$&th td=14n rise=1
  meas tran ic avg i(vcell) from=7.667n to=14.333n
  meas tran im avg i(vbhv) from=7.667n to=14.333n
  let latency_cell_ps = (tu_c - tr_c)*1e12
  let latency_model_ps = (tu_m - tr_m)*1e12
  let supply_cell_ua = -ic*1e6
  let supply_model_ua = -im*1e6
  echo "latency_cell_ps = $&latency_cell_ps"
  echo "latency_model_ps = $&latency_model_ps"
  echo "supply_cell_ua = $&supply_cell_ua"
  echo "supply_model_ua = $&supply_model_ua"
.endc
.end
