* ============================================================================
* cml2cmos.spice          behavioural CML to CMOS converter
* ============================================================================

* out is high while inp is above inn, after a fixed delay.

.subckt cml2cmos vdd vss inp inn out

Cinp inp vss 3f
Cinn inn vss 3f

Bx x vss I = -(0.5 * (1 + tanh(v(inp,inn) / 0.03)) - v(x,vss)) * 1e-3
Cx x vss 4f
Bxc xc vss V = v(x,vss)
Tdelay xc vss xd vss Z0=100 TD=175p
Rxd xd vss 100

Bop vdd out I = max(v(xd,vss) * v(vdd,vss) - v(out,vss), 0) / 500
Bon out vss I = max(v(out,vss) - v(xd,vss) * v(vdd,vss), 0) / 500
Cout out vss 3f
Rout out vss 10meg

* ---- amplifier tails and inverter charge -------------------------------------
Bsupply vdd vss I = 250e-6 + 30f * abs(ddt(v(out,vss)))
.ends cml2cmos
