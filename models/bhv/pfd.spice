* ============================================================================
* pfd.spice               behavioural tri-state phase-frequency detector
* ============================================================================

* Flop states are 0 to 1 V on internal nodes. Delays are ideal lines so that
* the edges stay exact at any time step.

.subckt pfd vdd vss ref fb up upb dn dnb

.func low(x, s)    {0.5 * (1 - tanh((x - 0.45 * s) / 0.02))}
.func high(x, s)   {0.5 * (1 + tanh((x - 0.55 * s) / 0.02))}
.func keep(x)      {0.5 * (1 + tanh(10 * (x - 0.5)))}

Cref ref vss 4f
Cfb  fb  vss 4f

* ---- reference flop: master loads 1 while ref is low, slave passes it --------
* The master closes before the slave opens (45 and 55 % of the supply), so a
* rising edge never races through both.
Bum um vss I = -((1 - v(clear,vss)) * (low(v(ref,vss), v(vdd,vss))
+              + (1 - low(v(ref,vss), v(vdd,vss))) * keep(v(um,vss))) - v(um,vss)) * 1e-3
Cum um vss 5f
Buq uq vss I = -((1 - v(clear,vss)) * (high(v(ref,vss), v(vdd,vss)) * keep(v(um,vss))
+              + (1 - high(v(ref,vss), v(vdd,vss))) * keep(v(uq,vss))) - v(uq,vss)) * 1e-3
Cuq uq vss 22f

* ---- feedback flop -----------------------------------------------------------
Bdm dm vss I = -((1 - v(clear,vss)) * (low(v(fb,vss), v(vdd,vss))
+              + (1 - low(v(fb,vss), v(vdd,vss))) * keep(v(dm,vss))) - v(dm,vss)) * 1e-3
Cdm dm vss 5f
Bdq dq vss I = -((1 - v(clear,vss)) * (high(v(fb,vss), v(vdd,vss)) * keep(v(dm,vss))
+              + (1 - high(v(fb,vss), v(vdd,vss))) * keep(v(dq,vss))) - v(dq,vss)) * 1e-3
Cdq dq vss 22f

* ---- reset: AND of both states, delayed --------------------------------------
* Both states rise with a 22 ps time constant, so their product crosses half
* later when the inputs are aligned, as the cell's NAND does. The clear ends
* once both states have fallen, not when the delayed product does, so that
* an edge soon after the reset is not lost.
Band both vss V = v(uq,vss) * v(dq,vss)
Treset both vss late vss Z0=100 TD=554p
Rreset late vss 100
Bclear clear vss V = keep(v(late,vss)) * 0.5 * (1 + tanh((v(uq,vss) + v(dq,vss) - 0.1) / 0.02))
Rclear clear vss 1meg

* ---- outputs rise late and fall with the state -------------------------------
Buc uc vss V = v(uq,vss)
Tup uc vss uqd vss Z0=100 TD=379p
Rud uqd vss 100
Bdc dc vss V = v(dq,vss)
Tdn dc vss dqd vss Z0=100 TD=379p
Rdd dqd vss 100
Bus us vss I = -(keep(v(uq,vss)) * keep(v(uqd,vss)) - v(us,vss)) * 1e-3
Cus us vss 8f
Bds ds vss I = -(keep(v(dq,vss)) * keep(v(dqd,vss)) - v(ds,vss)) * 1e-3
Cds ds vss 8f

* ---- output drivers ----------------------------------------------------------
Bupp  vdd up  I = max(v(us,vss) * v(vdd,vss) - v(up,vss), 0) / 400
Bupn  up  vss I = max(v(up,vss) - v(us,vss) * v(vdd,vss), 0) / 400
Bubp  vdd upb I = max((1 - v(us,vss)) * v(vdd,vss) - v(upb,vss), 0) / 400
Bubn  upb vss I = max(v(upb,vss) - (1 - v(us,vss)) * v(vdd,vss), 0) / 400
Bdnp  vdd dn  I = max(v(ds,vss) * v(vdd,vss) - v(dn,vss), 0) / 400
Bdnn  dn  vss I = max(v(dn,vss) - v(ds,vss) * v(vdd,vss), 0) / 400
Bdbp  vdd dnb I = max((1 - v(ds,vss)) * v(vdd,vss) - v(dnb,vss), 0) / 400
Bdbn  dnb vss I = max(v(dnb,vss) - (1 - v(ds,vss)) * v(vdd,vss), 0) / 400
Cup  up  vss 5f
Cupb upb vss 5f
Cdn  dn  vss 5f
Cdnb dnb vss 5f
Rup  up  vss 10meg
Rupb upb vss 10meg
Rdn  dn  vss 10meg
Rdnb dnb vss 10meg

* ---- internal switching charge -----------------------------------------------
Bsupply vdd vss I = 80f * v(vdd,vss) * (abs(ddt(v(uq,vss))) + abs(ddt(v(dq,vss))))
.ends pfd
