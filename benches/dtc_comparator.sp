dtc_comparator: order of the two comparator crossings at set and at reset
* ============================================================================
* dtc_comparator.sp       DTC comparator crossing order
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
vin  in_s  0  pulse(0 {vdd} {first} 50p 50p 1.75n {period})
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

* ---- transient ---------------------------------------------------------------------
* A 5 ps step puts several points on every gate edge of the output stage,
* which is enough for an order and a lead to a picosecond.
.options method=trap
.save v(in) v(out) v(xdtc.gn) v(xdtc.gp)
.tran 5p {stop} 0 5p

.control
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
.endc
.end
