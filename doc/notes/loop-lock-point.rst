Lock point of the loop bench
============================

The loop bench took the mean phase error of the settling run's last ten
cycles as its lock point. At typical that mean was 0.56 ps, every
all-transistor cycle lay within 2 ps of it, and the pump-sign check judged no
cycle. That mean is not where the loop comes to rest. The settling run was
still in its slow tail, the return after the overshoot that the filter zero
(6 kohm and 120 pF, 0.72 us) sets.

The net charge into the filter over each reference cycle (C1 and C2 times
their voltage steps) was fitted against the cycle's phase error in the
settling runs at typical (``signoff sim signoff/chargeramp.toml loop``,
schematic). The table gives the fits.

.. list-table::
   :header-rows: 1

   * - Settling run
     - Charge per ps of error
     - Zero charge at
   * - 50 ps start, cycles 2 to 49
     - 0.31 fC
     - 7.1 ps
   * - 100 ps start, cycles 2 to 59
     - 0.29 fC
     - 7.9 ps
   * - 100 ps start, cycles 31 to 59
     - 0.34 fC
     - 6.9 ps

About 2 fC leaves the filter every cycle at zero phase error, so the loop
rests about 7 ps late. The charge per ps is above the pump's 220 uA, because
the detector widens the pulse difference by about 1.2 (see the note "PFD pulse
difference larger than the phase offset").

The lock point is now that zero-charge error, fitted over the settling run,
and the bench prints it as ``lock_offset_ps``. The settling run's hold and the
all-transistor run's hold and sign are judged about it. The all-transistor
run starts where the settling run ended (its last ten cycles' mean), so its
cycles lie a few ps early of the lock point and each has a sign to judge.

The source of the 2 fC a cycle has not been traced. Switch charge in the pump
is the first candidate, because the mismatch of the up and down currents at
vctrl 0.565 V (about 0.3 %) accounts for only 0.1 fC.
