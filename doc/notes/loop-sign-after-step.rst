Pump sign errors after the reference step
=========================================

1. Failure
----------

In this work's CI run (loop bench, schematic) the all-transistor run held the
10 ps band at typical and fast, with every divider count right, but
``loop_sign`` counted 5 of 10 judged cycles wrong at both corners. The
cycles' charges are listed below, from the bench's log.

================  ====================================  ====================================
Cycles            typ_1p20V_27C                         fast_1p26V_m40C
================  ====================================  ====================================
1 to 5            -5.1 to -5.4 ps from the lock point,  -6.1 to -6.5 ps,
                  -1.05 to -1.71 fC                     -1.23 to -2.78 fC
6 to 10           +5.0 to +5.3 ps, -0.01 to +0.46 fC    +4.7 to +5.9 ps, -0.24 to +0.65 fC
================  ====================================  ====================================

The settling run's charge gain is about 0.2 fC a ps at typical, so cycles 6
to 10 should carry about +1 fC. They carry under half of that, and the first
one carries none, so each counts as a sign error.

2. Cause
--------

Not traced. The charges cross zero about 4 ps late of the settling run's
lock point (-3.96 ps at typical), so the whole loop rests later than the
settling run, and its charge gain is 21 to 31 % lower (``loop_icp_model``).
Both runs use the same detector, pump and filter on transistors; they differ
in the oscillator and dividers (behavioural in the settling run) and in the
``ctrl`` logic, which drives the flop's trim and the DTC's gain in the
all-transistor run. Before this work the oscillator's drift after start-up
kept every error far positive, which hid the offset.

3. Fix
------

Open. The next step is a held whole-loop run at several fixed reference
offsets, which gives the whole loop's own charge against phase error and
balance point, to compare with the settling run's fit cycle by cycle.
