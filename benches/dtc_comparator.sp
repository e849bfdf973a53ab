dtc_comparator: order of the two comparator crossings and the hysteresis
* ============================================================================
* dtc_comparator.sp       DTC comparator crossing order and hysteresis
* ============================================================================

* ---- supplies and bias ----------------------------------------------------------
vsup  vdd   0  {vdd}
xbias vdd 0 vdd 0 0 bias_cp bias_vco bias_cml ibias bias_buf vmid bias
vcp   bias_cp  0  0
vvco  bias_vco 0  0
vcml  bias_cml 0  0
vbuf  bias_buf 0  0

* ---- timing -----------------------------------------------------------------------
* Four warm-up edges carry code 0, edge 5 carries code 0 and edge 6 code 511,
* so that the decision is seen at both ends of the ramp's start range.
.param period = 5n
.param first  = 1n
.param stop   = {first + 5.8*period}
.csparam first  = {first}
.csparam period = {period}
.csparam supply = {vdd}

* ---- input clock through 50 ohm into a kit buffer ----------------------------------
* Six edges only, so that the cell stays idle for the hysteresis sweep.
.param edge1 = {first}
.param edge2 = {first + period}
.param edge3 = {first + 2*period}
.param edge4 = {first + 3*period}
.param edge5 = {first + 4*period}
.param edge6 = {first + 5*period}
.param high  = 1.8n
vin  in_s  0  pwl(0 0
+                 {edge1} 0 {edge1 + 50p} {vdd} {edge1 + high} {vdd} {edge1 + high + 50p} 0
+                 {edge2} 0 {edge2 + 50p} {vdd} {edge2 + high} {vdd} {edge2 + high + 50p} 0
+                 {edge3} 0 {edge3 + 50p} {vdd} {edge3 + high} {vdd} {edge3 + high + 50p} 0
+                 {edge4} 0 {edge4 + 50p} {vdd} {edge4 + high} {vdd} {edge4 + high + 50p} 0
+                 {edge5} 0 {edge5 + 50p} {vdd} {edge5 + high} {vdd} {edge5 + high + 50p} 0
+                 {edge6} 0 {edge6 + 50p} {vdd} {edge6 + high} {vdd} {edge6 + high + 50p} 0)
rin  in_s  in_a  50
xbin in  in_a  vdd 0 sg13g2_buf_1

* ---- code: 0 until 2 ns after edge 5, then 511 --------------------------------------
vcode code_s 0 pwl(0 0 {first + 4*period + 2n} 0 {first + 4*period + 2.05n} {vdd})
rc0 code_s c0 1k
rc1 code_s c1 1k
rc2 code_s c2 1k
rc3 code_s c3 1k
rc4 code_s c4 1k
rc5 code_s c5 1k
rc6 code_s c6 1k
rc7 code_s c7 1k
rc8 code_s c8 1k

* ---- cell under test and the gates that out drives in the loop ----------------------
xdtc vdd 0 in c8 c7 c6 c5 c4 c3 c2 c1 c0 out ibias dtc
xlpn pfd_n out 0   0   sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
xlpp pfd_p out vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
xlbn bb_d  out 0   0   sg13_lv_nmos w=2u   l=0.13u ng=1 m=1
xlbp bb_d  out vdd vdd sg13_lv_pmos w=4u   l=0.13u ng=1 m=1
cpfn pfd_n 0 2f
cpfp pfd_p 0 2f
cbbd bb_d  0 4f
cwout out  0 10f

* ---- hysteresis sweep ---------------------------------------------------------------
* After edge 6 the cell is idle and both islands float. The reset latch is held
* off by an NMOS on xdtc.rst, which overpowers the series pull-up of its nor2,
* and kit transmission gates then force rp and rn from a slow differential
* sweep about vdd/2. The thresholds are read from the island voltages, so the
* lag of the drive does not enter them. The comparator's own delay near its
* threshold still moves each one by about 1 mV in the direction of the sweep
* at 1 mV/ns.
.param hold        = {first + 6*period}
.param settle      = 20n
.param sweep_max   = 0.15
.param sweep_mv_ns = 1
.param sweep_time  = {2*sweep_max/(sweep_mv_ns*1e6)}
.param sweep_up    = {hold + settle}
.param sweep_down  = {sweep_up + sweep_time + 5n}
.param sweep_end   = {sweep_down + sweep_time}
.csparam sweep_up   = {sweep_up}
.csparam sweep_down = {sweep_down}
.csparam sweep_end  = {sweep_end}

ven   en_s  0 pwl(0 0 {hold} 0 {hold + 100p} {vdd})
venb  enb_s 0 pwl(0 {vdd} {hold} {vdd} {hold + 100p} 0)
ren   en_s  en  1k
renb  enb_s enb 1k
xrsth xdtc.rst en 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1

vdrp  drp_s 0 pwl(0 {vdd/2 - sweep_max/2} {sweep_up} {vdd/2 - sweep_max/2}
+                 {sweep_up + sweep_time} {vdd/2 + sweep_max/2}
+                 {sweep_down} {vdd/2 + sweep_max/2} {sweep_end} {vdd/2 - sweep_max/2})
vdrn  drn_s 0 pwl(0 {vdd/2 + sweep_max/2} {sweep_up} {vdd/2 + sweep_max/2}
+                 {sweep_up + sweep_time} {vdd/2 - sweep_max/2}
+                 {sweep_down} {vdd/2 - sweep_max/2} {sweep_end} {vdd/2 + sweep_max/2})
rdrp  drp_s drp 50
rdrn  drn_s drn 50
xtpn  drp en  xdtc.rp 0   sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xtpp  drp enb xdtc.rp vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xtnn  drn en  xdtc.rn 0   sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xtnp  drn enb xdtc.rn vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1

* ---- transient ---------------------------------------------------------------------
* A 5 ps step puts several points on every gate edge of the output stage,
* which is enough for an order and a lead to a picosecond. The sweep needs
* no such step, so it is a second run from the start with a 200 ps step.
.options method=trap
.save v(in) v(out) v(xdtc.gn) v(xdtc.gp) v(xdtc.rp) v(xdtc.rn)
.tran 5p {stop} 0 5p

.control
* ---- operating point ----
* At ss and -40 C the DC methods find no operating point, and the fallback
* transient fails at its default 100 ns step, so it runs 1 us in 1 ns steps.
* The sign-off corners converge before the fallback is reached.
optran 1 1 1 1n 1u 0

run
let half = supply/2
echo "# edge code set_lead_ps reset_lead_ps" > dtc_comparator.txt

* ---- crossing times after edges 5 and 6 ----
* gn falls to switch the output NMOS off and gp falls to switch the output
* PMOS on. At reset gp rises first and gn follows.
foreach edge 5 6
  let t_in = 0
  meas tran t_in when v(in)=half rise=$edge
  let gn_off = 0
  let gp_on = 0
  let gp_off = 0
  let gn_on = 0
  meas tran gn_off when v(xdtc.gn)=half fall=1 td=$&t_in
  meas tran gp_on  when v(xdtc.gp)=half fall=1 td=$&t_in
  meas tran gp_off when v(xdtc.gp)=half rise=1 td=$&gp_on
  meas tran gn_on  when v(xdtc.gn)=half rise=1 td=$&gn_off
  let set_lead = floor((gp_on - gn_off)*1e14 + 0.5)/100
  let reset_lead = floor((gn_on - gp_off)*1e14 + 0.5)/100
  if $edge = 5
    set code = 0
  else
    set code = 511
  end
  let found = (gn_off gt 0)*(gp_on gt 0)*(gp_off gt 0)*(gn_on gt 0)
  if found > 0
    echo "$edge $code $&set_lead $&reset_lead" >> dtc_comparator.txt
  else
    echo "$edge $code missing_crossing" >> dtc_comparator.txt
  end
end

* ---- thresholds of the sweep, rp - rn in mV ----
* Upwards the output NMOS must switch off before the output PMOS switches on,
* and downwards the PMOS must switch off before the NMOS switches on.
tran 200p $&sweep_end 0 200p
let half = supply/2
echo "# sweep first_mv second_mv" > dtc_comparator_hysteresis.txt
let t_gn_off = 0
let t_gp_on = 0
let t_gp_off = 0
let t_gn_on = 0
meas tran t_gn_off when v(xdtc.gn)=half fall=1 td=$&sweep_up
meas tran t_gp_on  when v(xdtc.gp)=half fall=1 td=$&sweep_up
meas tran t_gp_off when v(xdtc.gp)=half rise=1 td=$&sweep_down
meas tran t_gn_on  when v(xdtc.gn)=half rise=1 td=$&sweep_down
let found = (t_gn_off gt 0)*(t_gp_on gt 0)*(t_gp_off gt 0)*(t_gn_on gt 0)
if found > 0
  let vd = v(xdtc.rp) - v(xdtc.rn)
  let vd_gn_off = 0
  let vd_gp_on = 0
  let vd_gp_off = 0
  let vd_gn_on = 0
  meas tran vd_gn_off find vd at=$&t_gn_off
  meas tran vd_gp_on  find vd at=$&t_gp_on
  meas tran vd_gp_off find vd at=$&t_gp_off
  meas tran vd_gn_on  find vd at=$&t_gn_on
  let up_first = floor(vd_gn_off*1e5 + 0.5)/100
  let up_second = floor(vd_gp_on*1e5 + 0.5)/100
  let down_first = floor(vd_gp_off*1e5 + 0.5)/100
  let down_second = floor(vd_gn_on*1e5 + 0.5)/100
  echo "up $&up_first $&up_second" >> dtc_comparator_hysteresis.txt
  echo "down $&down_first $&down_second" >> dtc_comparator_hysteresis.txt
else
  echo "sweep missing_crossing" >> dtc_comparator_hysteresis.txt
end
.endc
.end
