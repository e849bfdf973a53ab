bbpd: trim range and threshold
==============================

The first trim bank hung bare cap_cmim units (1.2 um square, about 2.3 fF)
from the trim node through NMOS switches, driven by an 8 um PMOS. The slow
trim-node edge also slowed the next inverter, so the range came out at 70 ps
instead of 24 ps, and a stronger driver alone only brought it to 40 ps. Each
unit is now a series pair of cap_cmim units with the switch across the lower
one, which halves the switched step, and the driver PMOS is 14 um. The range
at typical is 25.4 ps.

The sense amplifier first compared ``dd`` with a 0.53 V reference from a
self-biased inverter. Its input pair integrates over the first tens of
picoseconds of evaluation, so a late ``d`` with full gate drive still won and
the flip point lay beyond +20 ps. The reference is now an rppd divider at
0.8 of the supply, which brings the offset at code 32 to about 1 ps.
