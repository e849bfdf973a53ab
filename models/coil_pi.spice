* ============================================================================
* coil_pi.spice           centre-tapped tank coil, pi model
* ============================================================================

.subckt coil_pi p n ct vss ltotal=1.0n q=10 fq=4.5g cend=50f
.param rhalf={2*3.14159265*fq*ltotal/(2*q)}

* half windings
Lp  p   xp  {ltotal/2}
Rp  xp  ct  {rhalf}
Ln  n   xn  {ltotal/2}
Rn  xn  ct  {rhalf}

* end capacitance to substrate
Cp  p   vss {cend}
Cn  n   vss {cend}
.ends coil_pi
