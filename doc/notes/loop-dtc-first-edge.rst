DTC first edge after the operating point
========================================

The first DTC edge of every loop run came about 350 ps later than the
following ones at the same code (``dtc_gain`` run at typical: 1218.7 ps
against 866.2 ps at code 0). The DTC's reset latch sits idle at the operating
point, so its DAC has never been precharged when the first divided edge
arrives. With the reference placed on the nominal grid, the PFD saw a 350 ps
error on the first cycle and the pump kicked the loop off its preset point.

The loop bench now runs each configuration once with the reference held, to
find the first two divided edges and DTC edges. The first reference edge is
placed on the late first DTC edge, and the rest on the grid that the first
edge would have had, taken from the DTC's delay at the second edge. A real
part sees the same late edge once after power-up, while the loop is held.
