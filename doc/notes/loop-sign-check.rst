Pump sign check of the all-transistor run
=========================================

The all-transistor run started where the settling run ended, in the slow
return from the overshoot, about 6.7 ps early of the lock point. Every cycle
then carried -1.5 to -2.0 fC, and the check only asked whether the charge had
the sign of the error. A linear model with the measured charge gain gave
-4.1 ps after ten cycles for a working loop, -6.5 ps for a dead pump and
-9.4 ps for a reversed one, so each of the three held the 10 ps band and
judged 0 of 10 cycles wrong (design review, finding L1).

The run now starts with vctrl and C1 at the same voltage, as in lock, and
with its first reference edges placed 5 ps late of the lock point, so the
feedback edge is 5 ps early. From cycle 6 every reference edge comes 10 ps
earlier, and the error changes sign to about +5 ps. The loop has to correct
both errors, and the band still holds them with a few ps to spare.

A cycle now passes only if its charge has the sign of the error from the lock
point and at least half the expected size, where the expected charge is the
settling run's charge gain times that error. Cycles within 2 ps of the lock
point are not judged. A dead pump then fails every judged cycle, as a
reversed one does, and the unit tests check a working, a dead, a reversed and
a third-strength pump built from a linear model.

1. Results
----------

The table gives the all-transistor run at typ_1p20V_27C (``signoff sim
signoff/chargeramp.toml loop``, schematic, accumulator in d_cosim), about
the settling run's lock point of 7.07 ps.

.. list-table::
   :header-rows: 1

   * - Cycles
     - Error from the lock point
     - Charge a cycle
   * - 1 to 5
     - -5.06 to -3.37 ps
     - -0.94 to -1.23 fC
   * - 6 to 10
     - +6.48 to +7.88 ps
     - +1.22 to +1.97 fC

Every cycle was judged, with no sign error and no count error, and the run
held 7.88 ps (``xtor_locked`` = 1). The first run of this form placed its
grid 6 ps early (see the note "DTC first edge after the operating point"),
and its cycles at +3.1 ps carried 0.42 fC against 0.97 fC expected, so that
run gave one sign error in seven judged cycles.

A line through the ten cycles gives 0.23 fC a ps and zero charge 0.3 ps from
the settling run's lock point, so the whole loop balances where the settling
run does, with about 25 % less charge gain (see the note "Loop bench against
the step-response model"). The errors also rise by about 0.1 ps a cycle,
because the start was trimmed to -15.5 ppm of the channel, and cycles 5 and
9 (one of the fraction's four codes) read about 1.3 ps above their
neighbours, which was not traced further.
The positive cycles therefore have the least margin, 2.1 ps to the band.
