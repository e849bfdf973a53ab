* ============================================================================
* div23_cml.spice         behavioural CML 2/3 prescaler
* ============================================================================

* The clock is inp - inn, so the tank common mode does not matter, as with
* the cell's AC coupling. On a rising clock, out takes NOR(out, b) and b takes
* out AND p AND modin. On a falling clock, m takes out AND modin. modout is m
* at CMOS levels.

.subckt div23_cml vdd vss inp inn p modin modout outp outn ibias

.func bit(x, s)    {0.5 * (1 + tanh((x - 0.5 * s) / 0.03))}
.func keep(x)      {0.5 * (1 + tanh(10 * (x - 0.5)))}

Cinp  inp   vss 20f
Cinn  inn   vss 20f
Cp    p     vss 2f
Cmodin modin vss 3f

* ---- bias: diode, eight times its current per latch pair ---------------------
Bdiode ibias vss I = 2.22e-3 * pow(max(v(ibias,vss) - 0.35, 0), 2) + 1e-9 * v(ibias,vss)
Bunit unit vss V = 1e6 * 2.22e-3 * pow(max(v(ibias,vss) - 0.35, 0), 2)
Runit unit vss 1meg

* ---- clock phases, never both open -------------------------------------------
Blo lo vss V = 0.5 * (1 - tanh((v(inp,inn) + 0.06) / 0.03))
Bhi hi vss V = 0.5 * (1 + tanh((v(inp,inn) - 0.06) / 0.03))
Ben en vss V = bit(v(p,vss), v(vdd,vss)) * bit(v(modin,vss), v(vdd,vss))
Bmi mi vss V = bit(v(modin,vss), v(vdd,vss))
Rlo lo vss 1meg
Rhi hi vss 1meg
Ren en vss 1meg
Rmi mi vss 1meg

* ---- flop a: NOR(out, b) on the rising clock ---------------------------------
Bam am vss I = -(v(lo,vss) * (1 - keep(v(as,vss))) * (1 - keep(v(bs,vss)))
+              + (1 - v(lo,vss)) * keep(v(am,vss)) - v(am,vss)) * 1e-3
Cam am vss 3f
Bas as vss I = -(v(hi,vss) * keep(v(am,vss)) + (1 - v(hi,vss)) * keep(v(as,vss)) - v(as,vss)) * 1e-3
Cas as vss 3f

* ---- flop b: out AND enable on the rising clock ------------------------------
Bbm bm vss I = -(v(lo,vss) * keep(v(as,vss)) * v(en,vss)
+              + (1 - v(lo,vss)) * keep(v(bm,vss)) - v(bm,vss)) * 1e-3
Cbm bm vss 3f
Bbs bs vss I = -(v(hi,vss) * keep(v(bm,vss)) + (1 - v(hi,vss)) * keep(v(bs,vss)) - v(bs,vss)) * 1e-3
Cbs bs vss 3f

* ---- flop m: out AND modin on the falling clock ------------------------------
Bmm mm vss I = -(v(hi,vss) * keep(v(as,vss)) * v(mi,vss)
+              + (1 - v(hi,vss)) * keep(v(mm,vss)) - v(mm,vss)) * 1e-3
Cmm mm vss 3f
Bms ms vss I = -(v(lo,vss) * keep(v(mm,vss)) + (1 - v(lo,vss)) * keep(v(ms,vss)) - v(ms,vss)) * 1e-3
Cms ms vss 3f

* ---- output delays -----------------------------------------------------------
Bac ac vss V = keep(v(as,vss))
Tout ac vss ad vss Z0=100 TD=37p
Rad ad vss 100
Bmc mc vss V = keep(v(ms,vss))
Tmod mc vss md vss Z0=100 TD=60p
Rmd md vss 100

* ---- CML outputs: 8 units of tail current into 785 Ohm loads -----------------
Rlp vdd outp 785
Rln vdd outn 785
Bop outp vss I = 8e-6 * v(unit,vss) * (1 - v(ad,vss))
Bon outn vss I = 8e-6 * v(unit,vss) * v(ad,vss)
Coutp outp vss 5f
Coutn outn vss 5f

* ---- modout at CMOS levels ---------------------------------------------------
Bmp vdd modout I = max(v(md,vss) * v(vdd,vss) - v(modout,vss), 0) / 600
Bmn modout vss I = max(v(modout,vss) - v(md,vss) * v(vdd,vss), 0) / 600
Cmodout modout vss 3f
Rmodout modout vss 10meg

* ---- other latch pairs and logic, 38.6 units ---------------------------------
Bcore vdd vss I = 38.6e-6 * v(unit,vss)
.ends div23_cml
