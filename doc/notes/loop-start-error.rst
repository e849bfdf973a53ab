Start error of the settling run
===============================

The settling run was planned to start from a 100 ps phase error. One run
from 100 ps at typical (``signoff sim signoff/chargeramp.toml loop``, 60
cycles, schematic) settled to within 10 ps of zero error from cycle 29, then
overshot to -5.4 ps at cycle 51 and lay between -5.4 and -3.6 ps over the last
ten cycles. The loop's lock point is 7 ps (see the note "Lock point of the loop bench"), so
the overshoot went 12.3 ps past it, and the run ended outside the 10 ps band
about the lock point.

The return from the overshoot follows the filter zero's 0.72 us (108
reference cycles). Reaching the band again would take about 25 more cycles
and holding it 20 more, near 95 cycles in all, or about 20 minutes of
settling run at typical. The bench is already over its run-time budget, so
the settling run starts from 50 ps over 50 cycles. Its overshoot stays inside
the band (about 7 ps past the lock point).

The 13 % overshoot of a phase step belongs to the loop filter. The model's
peaking and lock-time rows will judge it once the model exists.

1. The 100 ps start outside CI
------------------------------

The plan's 100 ps start runs outside CI as a settling run alone, with every
block but the oscillator and dividers on transistors (step 6 of the swap
sequence):

.. code-block:: sh

   tclsh scripts/swap.tcl 6 typ_1p20V_27C 100 100

The third argument is the start error in ps and the fourth the number of
reference cycles. The log is written to
``build/swap/CORNER/step6_100ps/command.log``. The table compares the run at
typ_1p20V_27C with the loop bench's own settling run from 50 ps (schematic,
reference grid from the DTC's third edge).

.. list-table::
   :header-rows: 1

   * - Figure
     - 100 ps, 100 cycles
     - 50 ps, 50 cycles
   * - Start from the lock point
     - 92.55 ps
     - 44.23 ps
   * - Lock point
     - 8.09 ps
     - 7.07 ps
   * - Largest overshoot past the lock point
     - -12.79 ps (cycle 47)
     - -6.52 ps (cycle 47)
   * - Within 10 ps of the lock point from
     - cycle 76
     - cycle 21
   * - Held over the last 20 cycles
     - yes
     - yes
   * - Largest gap to the model (``model_error_pct``)
     - 4.51 %
     - 4.77 %
   * - Settling run's time (``settle`` deck)
     - 38 min
     - 19 min

From 100 ps the run leaves the band once more after it first enters it, and
holds the band from cycle 76, as the model predicts within 4.5 % of the
start. The 50 ps start therefore stays in CI.
