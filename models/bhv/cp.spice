* ============================================================================
* cp.spice                behavioural charge pump with hold switch
* ============================================================================

.subckt cp vdd vss ibias trim[2] trim[1] trim[0] hold vmid up upb dn dnb vctrl

.func bit(x, s)    {0.5 * (1 + tanh((x - 0.5 * s) / 0.03))}

* ---- input diode and pump current --------------------------------------------
* Each current is (66 + 11 trim) / 25 of the current into ibias, as the
* mirror ratios give, scaled by 0.7 % to the cell's 223 uA at trim 4.
Bdiode ibias vss I = 3.47e-3 * pow(max(v(ibias,vss) - 0.33, 0), 2) + 1e-9 * v(ibias,vss)
Bunit unit vss V = 1e6 * 3.47e-3 * pow(max(v(ibias,vss) - 0.33, 0), 2)
+                * (66 + 11 * (4 * bit(v(trim[2],vss), v(vdd,vss)) + 2 * bit(v(trim[1],vss), v(vdd,vss))
+                + bit(v(trim[0],vss), v(vdd,vss)))) / 24.82
Runit unit vss 1meg

* ---- switch states -----------------------------------------------------------
* The gates and switches take about 20 ps.
Bgu gu vss I = -(bit(v(up,vss), v(vdd,vss)) * (1 - bit(v(hold,vss), v(vdd,vss))) - v(gu,vss)) * 1e-3
Cgu gu vss 20f
Bgd gd vss I = -(bit(v(dn,vss), v(vdd,vss)) * (1 - bit(v(hold,vss), v(vdd,vss))) - v(gd,vss)) * 1e-3
Cgd gd vss 20f
Cup  up  vss 3f
Cupb upb vss 3f
Cdn  dn  vss 3f
Cdnb dnb vss 3f
Chold hold vss 3f

* ---- output currents, steered to a dummy when off ----------------------------
Bup vdd vctrl I = 1e-6 * v(unit,vss) * v(gu,vss) * tanh(v(vdd,vctrl) / 0.08)
Bdn vctrl vss I = 1e-6 * v(unit,vss) * v(gd,vss) * tanh(v(vctrl,vss) / 0.08)
Bdummy vdd vss I = 1e-6 * v(unit,vss) * (2 - v(gu,vss) - v(gd,vss))

* ---- replica loop, dummy buffer and pbias branch -----------------------------
Bcore vdd vss I = 4.36 * 3.47e-3 * pow(max(v(ibias,vss) - 0.33, 0), 2)

* ---- hold: transmission gate to vmid -----------------------------------------
Bhold vctrl vmid I = bit(v(hold,vss), v(vdd,vss)) * v(vctrl,vmid) / 60
Cctrl vctrl vss 10f
.ends cp
