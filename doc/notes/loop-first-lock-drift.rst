First lock lost to the oscillator's drift after start-up
========================================================

1. Failure
----------

With the split varactor, the 8 um prescaler latches and the new DTC ramp,
the loop bench at typical (run before this work's CI run, schematic) missed
``first_lock``: the all-transistor run ended 18.3 ps from its lock point
against 10 ps. Every cycle's error rose by about 1.3 ps, before and after the
reference step at cycle 6 (-3.75 ps at cycle 1, +1.55 ps at cycle 5, +18.28 ps
at cycle 10), while the model from the same start stayed within 6.8 ps. The
divider counts and the pump's signs were right (0 count errors, 0 sign errors
on 7 judged cycles), and the whole loop's Kvco was within 4.8 % of the fit.

2. Cause
--------

A rise of 1.3 ps a cycle is a frequency error of about 195 ppm (0.88 MHz)
that the 1.27 MHz loop cannot pull in over ten reference cycles. The held run
reads the frequency from 2 ns up to the first DTC edge, and the start is
trimmed by that reading, but the oscillator keeps moving afterwards: its
in-cell gate reference and the two varactor slices' bias networks recover
from the tank's start-up for tens of nanoseconds (``tb_vco_settle``: 945 kHz
off after 5 ns at typical). This is the drift that the oscillator's earlier
bias network showed (``loop-oscillator-drift.rst``), back with the new
varactor's 0.4 kOhm bias resistors, 0.35 pF coupling and the 0.5 pF on
``vgatelow``.

3. Fix
------

The oscillator's reference stack now carries 1 mA and its vctrl decoupling
is 0.24 pF, so the tank is within 20 ppm of its final frequency 5 ns after
start-up at every corner (note "Oscillator drift after start-up, gate reference and vctrl"). In this work's
CI run (loop bench, schematic, typical) the all-transistor run held within
5.39 ps of its lock point over its ten cycles and within 0.70 ps of the
model from the same start, so ``first_lock`` is met. At fast it held within
6.48 ps.
