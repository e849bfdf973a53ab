* ============================================================================
* dtc.spice               behavioural digital-to-time converter
* ============================================================================

* A rising edge of in starts a ramp of 1 V/ns from minus code times the LSB
* (in ns), and out rises where the ramp crosses a fixed level, so the delay
* is t0 + code * LSB with the figures of benches/dtc.sp at typical
* (865.4 ps, 0.7183 ps). out falls 0.9 ns later and the ramp is re-armed
* 0.9 ns after that.

.subckt dtc vdd vss in code[8] code[7] code[6] code[5] code[4] code[3] code[2] code[1] code[0] out ibias

.func low(x, s)    {0.5 * (1 - tanh((x - 0.4 * s) / 0.04))}
.func high(x, s)   {0.5 * (1 + tanh((x - 0.6 * s) / 0.04))}
.func bit(x, s)    {0.5 * (1 + tanh((x - 0.5 * s) / 0.03))}
.func keep(x)      {0.5 * (1 + tanh(10 * (x - 0.5)))}

Cin in vss 3f
Cc8 code[8] vss 2f
Cc7 code[7] vss 2f
Cc6 code[6] vss 2f
Cc5 code[5] vss 2f
Cc4 code[4] vss 2f
Cc3 code[3] vss 2f
Cc2 code[2] vss 2f
Cc1 code[1] vss 2f
Cc0 code[0] vss 2f

* ---- bias diode --------------------------------------------------------------
Bdiode ibias vss I = 2.22e-3 * pow(max(v(ibias,vss) - 0.37, 0), 2) + 1e-9 * v(ibias,vss)

* ---- code as a start level in ns ---------------------------------------------
Bcode code vss V = -0.7169e-3 * (256 * bit(v(code[8],vss), v(vdd,vss)) + 128 * bit(v(code[7],vss), v(vdd,vss))
+                + 64 * bit(v(code[6],vss), v(vdd,vss)) + 32 * bit(v(code[5],vss), v(vdd,vss))
+                + 16 * bit(v(code[4],vss), v(vdd,vss)) + 8 * bit(v(code[3],vss), v(vdd,vss))
+                + 4 * bit(v(code[2],vss), v(vdd,vss)) + 2 * bit(v(code[1],vss), v(vdd,vss))
+                + bit(v(code[0],vss), v(vdd,vss)))
Rcode code vss 1meg

* ---- start flop on the rising edge of in, cleared by the reset ---------------
Bgm gm vss I = -((1 - v(clear,vss)) * (low(v(in,vss), v(vdd,vss))
+              + (1 - low(v(in,vss), v(vdd,vss))) * keep(v(gm,vss))) - v(gm,vss)) * 1e-3
Cgm gm vss 3f
Bgo go vss I = -((1 - v(clear,vss)) * (high(v(in,vss), v(vdd,vss)) * keep(v(gm,vss))
+              + (1 - high(v(in,vss), v(vdd,vss))) * keep(v(go,vss))) - v(go,vss)) * 1e-3
Cgo go vss 3f

* ---- ramp: 1 mA into 1 pF while go is high, else it tracks the code ----------
Bramp ramp vss I = -(keep(v(go,vss)) * 1e-3
+                + (1 - keep(v(go,vss))) * (v(code,vss) - v(ramp,vss)) * 0.05)
Cramp ramp vss 1p

* ---- comparator and reset ----------------------------------------------------
Bfire fire vss V = 0.5 * (1 + tanh((v(ramp,vss) - 0.85578) / 0.004))
Rfire fire vss 1meg
Tclear fire vss late vss Z0=100 TD=0.9n
Rlate late vss 100
Bclear clear vss V = keep(v(late,vss))
Rclear clear vss 1meg

* ---- output driver -----------------------------------------------------------
Bop vdd out I = max(v(fire,vss) * v(vdd,vss) - v(out,vss), 0) / 500
Bon out vss I = max(v(out,vss) - v(fire,vss) * v(vdd,vss), 0) / 500
Cout out vss 3f
Rout out vss 10meg

* ---- ramp sources, comparator and logic, 1.12 mA at 5 ns per edge ------------
Bsupply vdd vss I = 22.2 * 2.22e-3 * pow(max(v(ibias,vss) - 0.37, 0), 2)
.ends dtc
