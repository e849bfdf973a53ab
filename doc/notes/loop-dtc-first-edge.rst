DTC first edge after the operating point
========================================

The first DTC edge of every loop run came about 350 ps later than the
following ones at the same code (``dtc_gain`` run at typical: 1218.7 ps
against 866.2 ps at code 0). The DTC's reset latch sits idle at the operating
point, so its DAC has never been precharged when the first divided edge
arrives. With the reference placed on the nominal grid, the PFD saw a 350 ps
error on the first cycle and the pump kicked the loop off its preset point.

The loop bench now runs each configuration once with the reference held, to
find the first divided edges and DTC edges. The first reference edge is
placed on the late first DTC edge, and the rest on the grid that the first
edge would have had. A real part sees the same late edge once after
power-up, while the loop is held.

The grid was first taken from the DTC's delay at the second edge, but that
edge is still short of the delay that the DTC keeps from the third edge on
(863.1 ps against 869 to 871 ps at typical), so the settling run started
56.6 ps late where 50 ps was meant (design review, finding L4). Every held
run now goes on to the third DTC edge, and the grid is taken from the delay
there (869.04 ps at code 0 in the settling run at typical). The second
reference edge is moved by the second edge's own difference from it
(-5.95 ps in the settling run), so the first cycle starts from the intended
error as well.

The whole loop's held run gave a second edge that was already at the later
delay, and its first edge was not late at all, so the difference cannot be
carried over from the settling run's held run. Carried over, it put the
first all-transistor run 6 ps early of the intended errors. The held run
cannot give edge times either, because once its first DTC edge has passed
the PFD holds DN, vctrl falls by about 0.2 V and the later divided edges come
late (5.7 ps at the second edge). Delays measured from the divided edge are
not affected, so only those are carried into the grid.
