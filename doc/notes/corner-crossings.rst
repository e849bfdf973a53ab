Block benches at the corner crossings
=====================================

1. Failure
----------

``make crossings`` ran every block bench with corners (all but the loop and
blocks benches) at the four crossings that the specification's supply and
temperature ranges allow beside the sign-off corners, on commit a9cf76c,
schematic, without mismatch. The full table is in the document "Corner
crossings". The cases below failed or were not measured.

=========================  ============================  ==============================================
Crossing                   Bench                         Result
=========================  ============================  ==============================================
ss, 1.14 V, -40 C, wcs     dtc, dtc_comparator           operating point fails (timestep too small)
ss, 1.14 V, -40 C, wcs     bbpd                          the flop never flips within the search span
ss, 1.14 V, -40 C, wcs     pump                          offset 1.03 fC against 0.5
ss, 1.14 V, 125 C, bcs     div23_cml                     11 wrong or missed periods
ss, 1.14 V, 125 C, bcs     vco                           lowest frequency 4.404 GHz against 4.4
ff, 1.26 V, -40 C, wcs     vco                           transient stops at its first step at vss
every crossing             vco_temperature               -58 to -214 mV, as at the sign-off corners
=========================  ============================  ==============================================

2. Cause
--------

Not traced yet. The cold slow crossing is the hardest for the DTC's ramp
and comparator and for the flop, whose benches were tuned at the three
sign-off corners. The prescaler's miss at slow transistors with fast
passives points at its clock bias divider (RBT and RBB set the clock gates at
0.8 vdd, and a lower sheet resistance moves the input corner and the tail's
headroom together). The vco bench's stop at ff with slow passives is a
convergence failure of its first step, not a measured figure.

3. Fix
------

Open. Each case is listed in the pending list under a key beginning with
``crossing_`` and stays there until its block is mended and the crossing
runs clean.
