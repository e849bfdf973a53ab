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
rests about 7 ps late. The charge per ps is above the pump's 220 uA of DC
current. The detector's own bench gives a pulse-width difference equal to the
phase offset (gain 1.0), so the extra charge comes from the pump's switching
transients, which lift its charge per ps of width difference about 35 % over
the DC current (first loop's review, L3).

The lock point is now that zero-charge error, fitted over the settling run,
and the bench prints it as ``lock_offset_ps``. The settling run's hold and the
all-transistor run's hold and sign are judged about it. The errors that the
all-transistor run is given about it are described in the note "Pump sign
check of the all-transistor run".

The first all-transistor run judged about the new lock point gave 4 sign
errors in 10 cycles (``signoff sim``, typical). The charge had been read from
the capacitor voltages half a period either side of the reference edge,
which is where the reference falls, and that edge kicks vctrl by about
500 uV with the sign alternating from cycle to cycle. The voltages are now
averaged over 1 ns at 0.3 of a period before the edge and 0.7 after, and the
same run's cycles then all carried -1.6 to -2.0 fC, as the settling run's fit
predicts. The later window made the next run stop on its last cycle, whose
window ran past the end of the simulation, so the all-transistor run now
continues 0.9 of a period past its last reference edge instead of 0.6.

The source of the 2 fC a cycle has not been traced. Switch charge in the pump
is the first candidate, because the mismatch of the up and down currents at
vctrl 0.565 V (about 0.3 %) accounts for only 0.1 fC.
