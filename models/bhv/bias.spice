* ============================================================================
* bias.spice              behavioural bias currents and vmid
* ============================================================================

.subckt bias vdd vss en vstep[1] vstep[0] ibias_cp ibias_vco ibias_cml ibias_dtc ibias_buf vmid

.func bit(x, s)    {0.5 * (1 + tanh((x - 0.5 * s) / 0.03))}
.func source(v)    {(50.47e-6 + 2.06e-6 * (v - 0.795)) * tanh(v / 0.1)}

* ---- enable and supply detect ------------------------------------------------
* The cell reaches 95 % of its current at 1.15 V on a rising supply.
Bon on vss V = bit(v(en,vss), v(vdd,vss)) * 0.5 * (1 + tanh((v(vdd,vss) - 1.091) / 0.04)) / 0.996
Ron on vss 1meg

* ---- output currents, 50 uA each ---------------------------------------------
Bcp  vdd ibias_cp  I = v(on,vss) * source(v(vdd,ibias_cp))
Bvco vdd ibias_vco I = v(on,vss) * source(v(vdd,ibias_vco))
Bcml vdd ibias_cml I = v(on,vss) * source(v(vdd,ibias_cml))
Bdtc vdd ibias_dtc I = v(on,vss) * source(v(vdd,ibias_dtc))
Bbuf vdd ibias_buf I = v(on,vss) * source(v(vdd,ibias_buf))

* ---- reference, amplifiers and dividers --------------------------------------
Bcore vdd vss I = v(on,vss) * 90e-6

* ---- vmid from the tap that vstep selects ------------------------------------
* 01 selects the high tap, 10 the low one, 00 and 11 the middle one.
Bhigh high vss V = bit(v(vstep[0],vss), v(vdd,vss)) * (1 - bit(v(vstep[1],vss), v(vdd,vss)))
Blow  low  vss V = bit(v(vstep[1],vss), v(vdd,vss)) * (1 - bit(v(vstep[0],vss), v(vdd,vss)))
Rhigh high vss 1meg
Rlow  low  vss 1meg
Bset  set  vss V = v(on,vss) * (0.57596 + 0.10048 * v(high,vss) - 0.09987 * v(low,vss))
Rset  set  vss 1meg
Bvmid vdd vmid I = 0.5 * max(v(set,vss) - v(vmid,vss), 0)
Rvmid vmid vss 10k
Cvmid vmid vss 2p
.ends bias
