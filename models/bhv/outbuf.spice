* ============================================================================
* outbuf.spice            behavioural tank-to-CMOS output buffer
* ============================================================================

* outp is high while inp is above inn, after a fixed delay, and outn is its
* complement. The drivers give 25 and 23 ps edges (20 to 80 %) into 200 fF.

.subckt outbuf vdd vss inp inn outp outn ibias

Cinp inp vss 19.9f
Cinn inn vss 19.9f

* ---- bias diode, 32 units of pair current ------------------------------------
Bdiode ibias vss I = 2.22e-3 * pow(max(v(ibias,vss) - 0.33, 0), 2) + 1e-9 * v(ibias,vss)
Bpair vdd vss I = 32 * 2.22e-3 * pow(max(v(ibias,vss) - 0.33, 0), 2)

* ---- comparator and delay ----------------------------------------------------
Bx x vss I = -(0.5 * (1 + tanh(v(inp,inn) / 0.05)) - v(x,vss)) * 1e-3
Cx x vss 3f
Rx x vss 1meg
Bxc xc vss V = v(x,vss)
Tdelay xc vss xd vss Z0=100 TD=172p
Rxd xd vss 100

* ---- drivers -----------------------------------------------------------------
Bpp vdd outp I = max(v(xd,vss) * v(vdd,vss) - v(outp,vss), 0) / 87
Bpn outp vss I = max(v(outp,vss) - v(xd,vss) * v(vdd,vss), 0) / 80
Bnp vdd outn I = max((1 - v(xd,vss)) * v(vdd,vss) - v(outn,vss), 0) / 87
Bnn outn vss I = max(v(outn,vss) - (1 - v(xd,vss)) * v(vdd,vss), 0) / 80
Coutp outp vss 8f
Coutn outn vss 8f
Routp outp vss 10meg
Routn outn vss 10meg

* ---- inverter chains, charge per edge ----------------------------------------
Bchain vdd vss I = 550f * v(vdd,vss) * abs(ddt(v(x,vss)))
.ends outbuf
