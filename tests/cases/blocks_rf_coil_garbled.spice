* ============================================================================
* blocks_rf_coil_garbled.spice   coil model without its inductance
* ============================================================================

.subckt coil_pi p n ct vss q=10 fq=4.5g cend=50f
Lp  p   xp  0.5n
Rp  xp  ct  1.41
Ln  n   xn  0.5n
Rn  xn  ct  1.41
.ends coil_pi
