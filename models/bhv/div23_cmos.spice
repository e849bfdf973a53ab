* ============================================================================
* div23_cmos.spice        behavioural CMOS 2/3 cell
* ============================================================================

* Same logic as the TSPC flops of the cell. On a rising clk, a takes
* NOR(a, b) and b takes a AND p AND modin. On a falling clk, m takes
* a AND modin. out is a and modout is m, each after a fixed delay.

.subckt div23_cmos vdd vss clk p modin modout out

.func low(x, s)    {0.5 * (1 - tanh((x - 0.4 * s) / 0.04))}
.func high(x, s)   {0.5 * (1 + tanh((x - 0.6 * s) / 0.04))}
.func bit(x, s)    {0.5 * (1 + tanh((x - 0.5 * s) / 0.03))}
.func keep(x)      {0.5 * (1 + tanh(10 * (x - 0.5)))}

Cclk   clk   vss 8f
Cp     p     vss 2f
Cmodin modin vss 3f

* ---- clock phases, never both open -------------------------------------------
Blo lo vss V = low(v(clk,vss), v(vdd,vss))
Bhi hi vss V = high(v(clk,vss), v(vdd,vss))
Ben en vss V = bit(v(p,vss), v(vdd,vss)) * bit(v(modin,vss), v(vdd,vss))
Bmi mi vss V = bit(v(modin,vss), v(vdd,vss))
Rlo lo vss 1meg
Rhi hi vss 1meg
Ren en vss 1meg
Rmi mi vss 1meg

* ---- flop a: NOR(a, b) on the rising edge ------------------------------------
Bam am vss I = -(v(lo,vss) * (1 - keep(v(as,vss))) * (1 - keep(v(bs,vss)))
+              + (1 - v(lo,vss)) * keep(v(am,vss)) - v(am,vss)) * 1e-3
Cam am vss 5f
Bas as vss I = -(v(hi,vss) * keep(v(am,vss)) + (1 - v(hi,vss)) * keep(v(as,vss)) - v(as,vss)) * 1e-3
Cas as vss 5f

* ---- flop b: a AND enable on the rising edge ---------------------------------
Bbm bm vss I = -(v(lo,vss) * keep(v(as,vss)) * v(en,vss)
+              + (1 - v(lo,vss)) * keep(v(bm,vss)) - v(bm,vss)) * 1e-3
Cbm bm vss 5f
Bbs bs vss I = -(v(hi,vss) * keep(v(bm,vss)) + (1 - v(hi,vss)) * keep(v(bs,vss)) - v(bs,vss)) * 1e-3
Cbs bs vss 5f

* ---- flop m: a AND modin on the falling edge ---------------------------------
Bmm mm vss I = -(v(hi,vss) * keep(v(as,vss)) * v(mi,vss)
+              + (1 - v(hi,vss)) * keep(v(mm,vss)) - v(mm,vss)) * 1e-3
Cmm mm vss 5f
Bms ms vss I = -(v(lo,vss) * keep(v(mm,vss)) + (1 - v(lo,vss)) * keep(v(ms,vss)) - v(ms,vss)) * 1e-3
Cms ms vss 5f

* ---- output delays -----------------------------------------------------------
Bac ac vss V = keep(v(as,vss))
Tout ac vss ad vss Z0=100 TD=206p
Rad ad vss 100
Bmc mc vss V = keep(v(ms,vss))
Tmod mc vss md vss Z0=100 TD=206p
Rmd md vss 100

* ---- output drivers ----------------------------------------------------------
Bop vdd out    I = max(v(ad,vss) * v(vdd,vss) - v(out,vss), 0) / 600
Bon out vss    I = max(v(out,vss) - v(ad,vss) * v(vdd,vss), 0) / 600
Bmp vdd modout I = max(v(md,vss) * v(vdd,vss) - v(modout,vss), 0) / 600
Bmn modout vss I = max(v(modout,vss) - v(md,vss) * v(vdd,vss), 0) / 600
Cout    out    vss 4f
Cmodout modout vss 3f
Rout    out    vss 10meg
Rmodout modout vss 10meg

* ---- internal switching charge -----------------------------------------------
Bsupply vdd vss I = 20f * abs(ddt(v(clk,vss)))
.ends div23_cmos
