* ============================================================================
* bbpd.spice              behavioural bang-bang retiming flop
* ============================================================================

* d is turned into a 5 V/ns ramp and compared with a level set by the trim
* code, which moves the flip point by 0.404 ps per code. The flop takes the
* comparison at the delayed rising clk, which puts the flip point at 1.2 ps
* (d minus clk at the pins) for code 32, and q follows after a fixed delay.

.subckt bbpd vdd vss d clk trim[5] trim[4] trim[3] trim[2] trim[1] trim[0] q

.func low(x, s)    {0.5 * (1 - tanh((x - 0.45 * s) / 0.1))}
.func high(x, s)   {0.5 * (1 + tanh((x - 0.55 * s) / 0.1))}
.func bit(x, s)    {0.5 * (1 + tanh((x - 0.5 * s) / 0.03))}
.func keep(x)      {0.5 * (1 + tanh(10 * (x - 0.5)))}

Cd   d   vss 5f
Cclk clk vss 5f

* ---- trim code ---------------------------------------------------------------
Btrim trim vss V = 32 * bit(v(trim[5],vss), v(vdd,vss)) + 16 * bit(v(trim[4],vss), v(vdd,vss))
+                + 8 * bit(v(trim[3],vss), v(vdd,vss)) + 4 * bit(v(trim[2],vss), v(vdd,vss))
+                + 2 * bit(v(trim[1],vss), v(vdd,vss)) + bit(v(trim[0],vss), v(vdd,vss))
Rtrim trim vss 1meg

* ---- d as a ramp: slew-limited to 5 V/ns, 0 to 1 V ---------------------------
Bslew slew vss I = -5e-3 * tanh((bit(v(d,vss), v(vdd,vss)) - v(slew,vss)) / 0.02)
Cslew slew vss 1p
Rslew slew vss 1meg

* ---- flip level: 0.5 V at code 32, 1.856 mV lower per code -------------------
Bdata data vss V = 0.5 * (1 + tanh((v(slew,vss) - 0.5 + 0.001856 * (v(trim,vss) - 32)) / 0.03))
Rdata data vss 1meg

* ---- clock, delayed to match the data ramp -----------------------------------
Bck ck vss V = v(clk,vss) / max(v(vdd,vss), 0.1)
Tck ck vss ckd vss Z0=100 TD=110.1p
Rckd ckd vss 100

* ---- flop --------------------------------------------------------------------
Bqm qm vss I = -(low(v(ckd,vss), 1) * v(data,vss)
+              + (1 - low(v(ckd,vss), 1)) * keep(v(qm,vss)) - v(qm,vss)) * 1e-3
Rqm qm vss 1meg
Cqm qm vss 10f
Bqs qs vss I = -(high(v(ckd,vss), 1) * keep(v(qm,vss))
+              + (1 - high(v(ckd,vss), 1)) * keep(v(qs,vss)) - v(qs,vss)) * 1e-3
Rqs qs vss 1meg
Cqs qs vss 5f
Bqc qc vss V = keep(v(qs,vss))
Tq qc vss qd vss Z0=100 TD=0.5n
Rqd qd vss 100

* ---- output driver -----------------------------------------------------------
Bop vdd q I = max(v(qd,vss) * v(vdd,vss) - v(q,vss), 0) / 1k
Bon q vss I = max(v(q,vss) - v(qd,vss) * v(vdd,vss), 0) / 1k
Cq q vss 2f
Rq q vss 10meg

* ---- reference divider -------------------------------------------------------
Rref vdd vss 30k
.ends bbpd
