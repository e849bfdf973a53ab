* ============================================================================
* vco.spice               behavioural LC oscillator core
* ============================================================================

* The coil stays outside, as with the cell. The tank capacitance is fitted as
* the capacitance that tunes 1 nH in benches/vco.sp at typical. The scale and
* the 36.6 fF subtracted from it stand for the coil end caps, the prescaler
* and buffer loads and the coil's series loss, found by running the model in
* that deck's setup.

.subckt vco vdd vss tankp tankn ct ibias vctrl band[4] band[3] band[2] band[1] band[0]

.func bit(x)     {0.5 * (1 + tanh((x - 0.6) / 0.05))}

* ---- bias mirror -------------------------------------------------------------
* A square-law diode terminates ibias, and the tank current is 104 times it.
Bdiode ibias vss I = 1.84e-3 * pow(max(v(ibias,vss) - 0.4, 0), 2) + 1e-9 * v(ibias,vss)
Btail  vdd   ct  I = 104 * 1.84e-3 * pow(max(v(ibias,vss) - 0.4, 0), 2)
Bref   vdd   vss I = 15.6 * 1.84e-3 * pow(max(v(ibias,vss) - 0.4, 0), 2)
Cct    ct    vss 1.3p

* ---- band code and varactor --------------------------------------------------
Bcode code vss V = 16 * bit(v(band[4],vss)) + 8 * bit(v(band[3],vss)) + 4 * bit(v(band[2],vss))
+                + 2 * bit(v(band[1],vss)) + bit(v(band[0],vss))
Rcode code vss 1meg

* tank capacitance in fF, differential
Btune tune vss V = 0.97517 * (1435.86 - 10.534 * v(code,vss) + 0.00375 * v(code,vss) * (31 - v(code,vss))
+                + (1 - 0.0022 * (v(code,vss) - 16)) * pwl(v(vctrl,vss),
+                  0.30, 12.09, 0.35, 11.31, 0.40, 10.29, 0.45, 8.84, 0.50, 6.57,
+                  0.55, 2.72, 0.575, 0, 0.60, -3.22, 0.65, -10.25, 0.70, -17.71,
+                  0.75, -24.92, 0.80, -31.62, 0.85, -37.85)) - 36.6
Rtune tune vss 1meg
Cvctrl vctrl vss 0.94p

* ---- tank capacitance --------------------------------------------------------
* A 1 pF copy carries the tank's dv/dt, and its current is scaled to the
* fitted value. This keeps a band step from injecting charge into the tank.
Bcopy copy vss V = v(tankp,tankn)
Vsense copy sense 0
Cunit sense vss 1p
Bcap tankp tankn I = v(tune,vss) * 1e-3 * i(vsense)

* ---- cross-coupled pair ------------------------------------------------------
* The common mode takes the ct current through a stiff conductance and the
* differential part is a limited negative conductance.
Bpairp tankp vss I = 0.5 * 0.05 * 0.02 * ln(1 + exp((v(tankp,vss) + v(tankn,vss) - 1.0) / 0.04))
+                  - 0.5 * 5.0e-3 * tanh(v(tankp,tankn) / 0.12) + 0.25e-3 * v(tankp,tankn)
Bpairn tankn vss I = 0.5 * 0.05 * 0.02 * ln(1 + exp((v(tankp,vss) + v(tankn,vss) - 1.0) / 0.04))
+                  + 0.5 * 5.0e-3 * tanh(v(tankp,tankn) / 0.12) - 0.25e-3 * v(tankp,tankn)
.ends vco
