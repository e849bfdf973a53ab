Run time of the loop bench
==========================

The loop bench (``signoff sim signoff/chargeramp.toml loop``) ran its
decks one after the other on one core. Before the first change it ran eight,
of which the settling run, the two held runs and the all-transistor run took
more than nine tenths of the time. The bench must come well under 45 minutes
a corner on a loaded machine, and each change must leave the per-cycle phase
errors of the settling run and the all-transistor run (the ``settle cycle``
and ``xtor cycle`` lines) within 0.2 ps of the run before it.

Every time below is a wall time printed by the bench, on the shared
machine, where seven other jobs ran at once. The same unchanged deck took
up to 1.65 times as long from one run to the next (``settle_first``, 49.8 s
and 82.2 s), so accepted time points are given where a run's cost is
compared.

1. Second held run
------------------

The first held run (20 mV below the settling run's end) gave the whole
loop's frequency error, and the second, at the start trimmed by that error,
gave the whole loop's Kvco and the first three divided and DTC edges. The
second held run is dropped:

* The first held run (``xtor_held``) now goes on to its third DTC edge, as
  the second did, so its DTC delays (taken from the divided edges, which
  vctrl does not move) are carried into the reference grid.
* The divided and DTC edges are moved to the start's frequency by their
  time since the divider starts counting, about 1 ns after the kick, times
  the relative change of the period.
* The all-transistor run is itself held up to its first DTC edge, so its
  tank frequency from 2 ns to that edge is the second held run's figure,
  and Kvco in the whole loop is taken from it.

Both steps were checked on the baseline's own runs at typical. The
all-transistor run's window gave 4.537430 GHz, as the second held run did,
and its first DTC edge came 0.03 ps from the second held run's. The first
held run's divided edge, moved to the second run's frequency, fell 0.05 ps
from it. Counted from the kick (100 ps) instead of 1 ns, it fell 0.39 ps
from it.

2. Settling run's time step
---------------------------

The settling run limits its step to 20 ps, and a chirp in the oscillator
model walks the step down at each divided edge (see the note "Oscillator
and divider model: time steps at the edge"). A guide that starts its
approach 0.1 cycle ahead of the edge instead of 0.3, holds a 240 ps period
up to 1.7 ns after it (through the DTC ramp, its edge and the pump pulses)
and lets the step rise to 100 ps in the rest of the cycle was tried and is
not kept. The table compares it with the baseline at typical.

.. list-table::
   :header-rows: 1

   * - Figure
     - Baseline
     - Guide held to 1.7 ns, 100 ps step
   * - Accepted time points, 50 cycles
     - 39300
     - 35822
   * - Wall time of ``settle``
     - 1043 s
     - 1347 s (``kvco``, unchanged, took 1.38 times its baseline time)
   * - Largest per-cycle difference from the baseline
     - (reference)
     - 1.03 ps (+0.4 ps on average from cycle 17)

Over most of the cycle the step is set by the circuit's own truncation
error, because ngspice reduces ``trtol`` from 7 to 1 once XSPICE devices are
in the deck. Around the divided clock's falling edge and the reference's
falling edge the step stayed at 10 to 20 ps, and only about 1.5 ns of each
cycle took the 100 ps step, for 9 % fewer time points. The charge
windows of the bench also failed on it, because a 1 ns window then held
samples over only 89.6 % of its span. ``.options xtrtol=7`` cut the Newton
iterations of the held settling deck by 35 %, but moved its DTC delays by
+1.9 to +2.9 ps, and is not used either.

The 0.2 ps check is tighter than the time-step noise of the run itself. On
the first twelve cycles, a run with the tried guide read the reference
edges, which come from the same PWL source in both runs, up to 0.63 ps
away from the baseline, and the DTC edges within 0.25 ps. Both edges are
crossed with steps of about 10 ps.

3. Operating point
------------------

The operating point of the whole loop is now solved first on its own (see
the note "Operating point of the all-transistor loop"). Where it solves
whole, as at typical, this costs one more run (``xtor_op``) and the loop's
decks are unchanged.

4. Not done
-----------

The first divided edge was not brought forward with ``.ic`` on the divider
latches, and this was not tried. At the operating point the tank is at rest
and the prescaler's clock inputs sit at zero difference, so a preset state
would first have to be shown to survive until the tank has grown. The
all-transistor run's window before its first edge (2 ns to about 10.5 ns)
now also gives the whole loop's Kvco, and an earlier edge would shorten it.

5. Runs
-------

The table gives the wall time of each deck in the baseline run and in the
run with the changes kept, both at typ_1p20V_27C (``signoff sim
signoff/chargeramp.toml loop --corner typ_1p20V_27C``, schematic, run
folders ``build/signoff/base-typ`` and ``build/signoff/new-typ2``). The two
ran at different times on the shared machine, so unchanged decks differ too.

.. list-table::
   :header-rows: 1

   * - Deck
     - Baseline
     - Changed
   * - ``coarse``, ``dtc_gain``, ``kvco``
     - 245.2 s
     - 298.0 s
   * - ``settle_first``, ``settle``
     - 1093.0 s
     - 1266.7 s
   * - ``xtor_op``
     - not run
     - 36 s
   * - ``xtor_held_a``, ``xtor_held_b`` (now ``xtor_held``)
     - 432.3 s
     - 347.9 s
   * - ``xtor``
     - 987.9 s
     - 947.2 s
   * - Bench (signoff)
     - 2765 s
     - 2903 s

The unchanged decks took 1.16 to 1.22 times as long in the second run.
Scaled by that, the held runs went from 432 s to about 300 s, and they
accepted 7212 time points against 10470 before. The bench as a whole is
about 100 s shorter, so it still takes about 44 minutes a corner at
typical, and the 20 minute budget is not met.

The settling run's 50 cycles are unchanged, so every ``settle cycle`` line
equals the baseline's. Every ``xtor cycle`` line lies 0.15 to 0.22 ps above
the baseline's (0.18 ps on average), three of the ten by more than 0.2 ps.
The start was trimmed to the same -15.5 ppm as before, and the first edges
were moved to the channel frequency rather than to that residual, which
accounts for about 0.13 ps of the offset. The rows did not change their
outcome: ``xtor_locked`` 1, 0 count errors, 0 sign errors in 10 judged
cycles, 24.044 mW, ``kvco_run_vs_model_pct`` -3.91 % (158.68 MHz/V, the
same as before), ``icp_run_vs_model_pct`` -25.46 % (-25.49 % before) and
``xtor_model_gap_ps`` 2.239 ps (2.192 ps before).

6. Decks side by side
---------------------

The bench now runs independent decks two at a time, with ``spice::start``
and ``spice::finish``. Every analysis is the same as before apart from the
held run's start, so every row keeps its meaning. The changes are:

* The coarse scan (one deck, three bands) runs beside ``dtc_gain``.
* The three Kvco points run in two decks side by side, 0.475 V and 0.575 V
  in ``kvco_a`` and 0.675 V in ``kvco_b``.
* The held run (``xtor_held``) starts 20 mV below the lock point of the
  oscillator fit instead of 20 mV below the settling run's end, with the
  accumulator preset that the settling run leaves after its 51 DTC edges
  (49152). It then needs nothing from the settling run, so the whole loop's
  operating point (``xtor_op``) is solved while ``settle_first`` runs, and the
  held run runs beside ``settle``. It is collected after the settling run's
  rows are printed, so that a failure there leaves them in the log.

One deck for each coarse band and each Kvco point was tried first, at slow
(``build/signoff/new-slow``, first run). It cost more than it saved, because
every deck reads and sets up the rf part again. The three band decks took
72.2, 76.0 and 71.0 s against 177.7 s for the one deck of the baseline, and
the three Kvco decks 119.4, 128.6 and 115.2 s against 180.9 s.

The held run's start was checked against the baseline at typical. The table
gives the figures that the all-transistor run takes from it, with the held
run's DTC edges moved to the channel frequency.

.. list-table::
   :header-rows: 1

   * - Figure
     - Baseline (settling run's end)
     - Oscillator fit's lock point
   * - Held run's voltage
     - 0.58743 V
     - 0.58610 V
   * - Held run's frequency error
     - -498.6 ppm
     - -565.9 ppm
   * - Start of the all-transistor run
     - 0.59804 V
     - 0.59814 V
   * - First three DTC edges
     - 9972.67, 16180.26, 22916.75 ps
     - 9972.63, 16180.26, 22916.79 ps

The edges agree within 0.04 ps. The start lies 0.10 mV higher, about 4.7 ppm
of frequency (0.03 ps a reference cycle), because the whole loop's Kvco is
3.9 % under the fit's and the two held runs lie 1.3 mV apart. No ``xtor
cycle`` line could be compared, because the baseline's all-transistor run
failed in its operating point (see the note "Operating point of the
all-transistor run at typical"). The offset would stay under 0.2 ps over
about six cycles without correction by the loop, so the 0.2 ps check of the
last cycles is not shown to hold.

The settling decks at typical are the baseline's, apart from one blank line,
because ``settle_op`` solved whole there. ``settle_first`` wrote the same
table, byte for byte.

The table gives the wall time of each deck in the baseline and in the run
with these changes, both at typ_1p20V_27C (``signoff sim
signoff/chargeramp.toml loop --corner typ_1p20V_27C``, schematic, run folders
``build/signoff/base-typ`` and ``build/signoff/new-typ``). Both ran while
other benches loaded the machine (load average 6 to 10 on 8 cores), so
unchanged decks differ too.

.. list-table::
   :header-rows: 1

   * - Deck
     - Baseline
     - Side by side
   * - ``coarse`` and ``dtc_gain``
     - 204.4 s, then 81.0 s
     - 192.5 s beside 78.4 s
   * - ``kvco``
     - 216.9 s
     - 180.8 s (``kvco_a``) beside 98.6 s (``kvco_b``)
   * - ``settle_op``
     - not run
     - 9.7 s, solved whole
   * - ``settle_first`` and ``xtor_op``
     - 75.6 s, then 68.9 s
     - 72.0 s beside 79.4 s
   * - ``settle``
     - 1975.6 s
     - 1714.6 s
   * - ``xtor_held``
     - 662.4 s
     - 980.5 s, beside ``settle``
   * - Start of the bench to the start of ``xtor``
     - 3290 s
     - 2181 s
   * - ``xtor``
     - failed in its operating point after 91 s
     - 1781.6 s, its operating point solved by source stepping, rows
       failed (see the note "Operating point of the all-transistor run at
       typical")

The bench reached its all-transistor run 1109 s (18.5 minutes) earlier. Of
that, 261 s is the settling run's own difference between the two runs, with
the same deck, so about 14 minutes come from the changes. The held run took
48 % longer beside the settling run than alone. The settling run (29 to 33
minutes here) and the all-transistor run (about 20 minutes in CI) remain one
after the other, so the bench still takes close to an hour a corner on a
loaded machine, and the 45 minute aim is not met. The settling run's 50 cycles
were kept, because at typical it holds the band only from cycle 24 and
``settle_locked`` judges the last 20 cycles.

7. Settling run's length
------------------------

The settling run costs 25.6 s a reference cycle at typical and 29.1 s at
fast (``settle``, 1281.5 s and 1455.5 s for 50 cycles in the last CI run, on
one core), so its length is chosen in cycles. ``loop_settles`` needs the run
to reach 10 ps of the lock point and hold it over the last 20 cycles, and
``model_agreement`` takes the largest gap to the model over every cycle as a
share of the start. The table gives the cycle from which the model's response
stays within 10 ps, for each start, with the parameters of the CI run's two
settling runs (``model.step``).

.. list-table::
   :header-rows: 1

   * - Start
     - typ_1p20V_27C
     - fast_1p26V_m40C
   * - 20 ps
     - 17
     - 14
   * - 30 ps
     - 21
     - 17
   * - 40 ps
     - 23
     - 19
   * - 50 ps
     - 24
     - 20
   * - 60 ps
     - 25
     - 21
   * - 80 ps
     - 73
     - 51
   * - 100 ps
     - 93
     - 68

Above about 70 ps the overshoot leaves the band (-10.8 ps at cycle 58 from
80 ps at typical), which is why the plan's 100 ps start needs about 95
cycles. Below 50 ps the count falls slowly, because the first cycles move
little. From 30 ps the run would save three cycles, but the step that
``model_error_pct`` divides by falls from 54 to 34 ps at typical and from 52
to 32 ps at fast. At fast the largest gap is 4.61 ps at cycle 25 (8.89 %),
and if that gap does not shrink with the start it becomes 14.5 %. The start
therefore stays at 50 ps.

From 50 ps the CI run held the band from cycle 24 at typical and from cycle 23
at fast (the model says 20), so 43 cycles would do. The held and
all-transistor runs are preset to the accumulator's state at the settling
run's end, whose fraction is (N + 1) x 0.25 modulo 1 after N cycles. With 46
cycles it stays 0.75, and their decks do not change. The run is now 46
cycles, which saves four cycles (about 102 s at typical and 116 s at fast).

The arithmetic against the budget is as follows. At 25.6 s a cycle, 46
cycles take 1178 s, about the 20 minutes allowed for the whole bench, and the
all-transistor run alone took 1205 s. No start error brings the bench within
20 minutes a corner on one core.

Up to its last point the 46-cycle run is the 50-cycle run, because neither
the step limit nor the reference's points before the end depend on the stop
time. The CI run's settling tables cut after 46 cycles give the figures
below (the bench's own measures, run on the tables outside the bench).

.. list-table::
   :header-rows: 1

   * - Figure
     - typ, 50 cycles
     - typ, 46 cycles
     - fast, 50 cycles
     - fast, 46 cycles
   * - Lock point
     - -3.956 ps
     - -3.946 ps
     - -1.788 ps
     - -1.805 ps
   * - Largest error over the last 20 cycles
     - 7.04 ps
     - 6.40 ps
     - 7.09 ps
     - 6.53 ps
   * - Within 10 ps from cycle
     - 24
     - 24
     - 23
     - 23
   * - ``model_error_pct``
     - 2.05 %
     - 2.06 %
     - 8.89 %
     - 8.89 %

The bench's own 46-cycle runs (``build/signoff/new-typ`` and
``build/signoff/new-fast``) wrote the same settling table as the CI run, row
for row up to their last point (36784 of 36785 rows at typical, 38568 of
38569 at fast), so every phase error is unchanged. They gave lock points of
-3.943 and -1.802 ps (-3.953 and -1.79 ps in CI), ``model_error_pct`` 2.07
and 8.87 % (2.06 and 8.87 %), and ``settle_locked`` 1 from cycle 24 and 23.
The ``from lock point`` and ``model`` columns moved by at most 0.02 ps.

The largest gap to the model lies at cycle 36 at typical and cycle 25 at
fast, inside both lengths. The lock point moves by at most 0.017 ps, and the
all-transistor run's reference edges move with it. Note that a ten-cycle
hold window, as the all-transistor rows use, would allow 38 cycles (4.34 ps
at typical, 4.08 ps at fast, lock point within 0.13 ps). The window of
``settle_locked`` was left at 20 cycles.

8. Held run's end
-----------------

The held run gives the oscillator's frequency from 2 ns to its first DTC
edge and the first three divided and DTC edges. Its third DTC edge came at
22.53 ns at typical and 21.68 ns at fast, and the run went on to 27.33 ns
(4.1 reference periods). It now stops at 25.00 ns (3.75 periods). The step
limit is the 4 ps given to ``.tran``, so the run is the same as before up to
its end. A run that does not reach its third DTC edge still stops the bench
("fewer than 3 divided or DTC edges").

The held run of the baseline at typical (``build/signoff/base-typ``) and the
one of the changed bench (``build/signoff/new-typ``) wrote the same 7355 rows
up to 25 ns, digit for digit, out of 7946 and 7356. The frequency
(4.533711 GHz), the three divided edges (8072.776, 14921.528 and
21587.935 ps) and the three DTC edges (9308.445, 15807.159 and 22530.481 ps)
are therefore the same, and the run has 7.4 % fewer time points.

9. Not changed
--------------

The coarse scan and the Kvco decks read the tank's frequency from 4 ns to
their end (10 ns and 12 ns). The oscillator still drifts there, so a shorter
deck reads a different frequency. Cut on the CI run's tables at typical, the
frequency to 8 ns lay 49 to 57 ppm above the 10 ns reading in the three
bands, and 83 to 95 ppm above the 12 ns reading at the three Kvco points
(the 10 ppm check fails). Both decks keep their length.

The KLU solver was tried on ``settle_first`` from the baseline at typical. It
took 249 s of CPU against 167 s with the default solver, on the same loaded
machine but not side by side, so it is not used.

``dtc_gain`` (28 ns) and ``settle_first`` (30.7 ns) end 2 to 5 ns after their
last edge, and each could lose about 5 s. They were left as they are.

10. One deck at a time
----------------------

``LOOP_DECKS=1`` in the environment makes the bench run each deck alone, in
the same order, with the held run after the settling run's rows. The decks
themselves do not change. It is meant for a machine shared with other
benches, where two corners at once would otherwise start four simulators.

11. Runs
--------

The baseline ran at typical with the merged decks side by side (``signoff
sim signoff/chargeramp.toml loop --corner typ_1p20V_27C --out
build/signoff/base-typ``, schematic). Its held run was kept to the end, and
the bench was stopped in its settling run, which is the CI run's deck with
the same cells, model and accumulator, to free the machine for the runs
below. Its all-transistor run was not run. The changed bench then ran at the
three corners (``--out build/signoff/new-slow``, ``new-typ`` and
``new-fast``, schematic), typical with two decks at once and slow and fast
with ``LOOP_DECKS=1``, so that no more than three simulators ran.

The machine ran 9 to 15 other simulators at the time (load average 8 to
15 on 8 cores), and unchanged decks took 1.6 to 3.5 times their CI time, so
the times below compare the runs' time points rather than their seconds.

.. list-table::
   :header-rows: 1

   * - Deck
     - CI run, typical
     - ``new-typ``
     - CI run, fast
     - ``new-fast``
   * - ``coarse``
     - 140.7 s
     - 367.7 s
     - 161.0 s
     - 371.7 s
   * - ``dtc_gain``
     - 64.5 s
     - 228.6 s (beside ``coarse``)
     - 67.7 s
     - 222.2 s
   * - ``kvco`` (``kvco_a``, ``kvco_b``)
     - 170.7 s
     - 282.8 s beside 180.6 s
     - 185.2 s
     - 403.4 s, 218.8 s
   * - ``settle_op``
     - not run
     - 15.1 s
     - not run
     - 27.7 s
   * - ``settle_first``
     - 77.5 s
     - 271.8 s
     - 77.0 s
     - 286.0 s
   * - ``xtor_op``
     - 54.8 s
     - 147.0 s (beside ``settle_first``)
     - 17.5 s
     - 42.1 s
   * - ``settle``
     - 1281.5 s, 39856 points
     - 2367.9 s, 36785 points
     - 1455.5 s, 41797 points
     - 1952.8 s, 38569 points
   * - ``xtor_held``
     - 488.6 s, 7949 points
     - 1214.4 s, 7356 points (beside ``settle``)
     - 440.0 s, 9038 points
     - 399.7 s, 8402 points
   * - ``xtor``
     - 1205.4 s
     - 1243.2 s
     - 1521.1 s
     - 1372.6 s
   * - Bench, start to end
     - about 57 min
     - 76.0 min (two decks at once)
     - about 64 min
     - 88.5 min (one deck at a time)

The CI run's held runs started 20 mV below the settling run's end, so the
baseline's held run (1115.7 s, 7946 points, beside its settling run) is the
one that the changed run repeats up to 25 ns. At slow the bench stopped in
the coarse scan after 381 s (band 16's operating point at the varactor's
isolation diode, as in CI, see the note "Settling run without an operating
point at slow").

From the time points, the two changes save 7.7 % of the settling run and
7.4 % of the held run, about 135 s of one core at typical and 145 s at fast
against the CI run's times. The bench at typical then needs about 56
minutes of one core, and with two decks at once its path through
``coarse``, ``kvco_a``, ``settle_first``, ``settle`` and ``xtor`` is about
45 minutes at the CI run's speed. The 20 minute aim is not met, because the
settling run (1178 s at typical) and the all-transistor run (1205 s) follow
one another and neither can be shortened without changing a row.

The all-transistor run at typical gave the CI run's counts and moduli. Its
ten ``xtor cycle`` errors from the lock point lay 0.00 to 0.17 ps below the
CI run's (0.15 ps and more from cycle 8), with its start 0.06 mV higher
(0.57938 V) because the held run now starts from the oscillator fit's lock
point. At fast the counts and moduli were the CI run's too (30 in every cycle
where the logic chose 31 in cycles 1, 5 and 9), and the errors lay 0.09 to
0.26 ps below the CI run's, with the start 0.09 mV higher (0.57191 V). The
changes above move the reference edges only by the lock point's 0.01 to
0.02 ps, so the rest of both offsets is taken to come from the held run's
new start. The
0.2 ps check against the CI run therefore holds at typical and is exceeded
by up to 0.06 ps at fast from cycle 6, and no all-transistor run of the
merged decks before these changes exists to compare with.

12. Early lock point
--------------------

The all-transistor run's reference edges are placed 5 ps early of the
settling run's lock point (``xtor_start``), so that run used to wait for the
whole settling run. With two decks at once it now starts from the lock point
of the settling run's first 20 reference cycles:

* A copy of the settling deck (``settle_early``) ends half a period after
  reference cycle 20 and runs beside the held run once ``settle_first`` has
  ended. Its lock point is fitted on cycles 2 to 19 with the same measures
  (``cycle_charges``, ``measure::balance_point``) as the whole run's.
* The whole settling run (``settle``) then starts, and the all-transistor
  run (``xtor``) starts beside it as soon as the held run has been collected.
  No more than two simulators run at once.
* The settling run's rows are printed when it ends, from the whole run, and
  the all-transistor rows are still judged against the whole run's lock
  point. The bench prints both lock points, their difference and the
  all-transistor run's start from the whole run's lock point.

The copy is the settling deck with another stop time, so its table is the
settling run's table up to its last row (see section 7). The held run is now
collected before the settling run ends, so a failure there stops the bench
without the settling run's rows. With ``LOOP_DECKS=1`` the copy is not run,
and the order is that of section 10.

The number of cycles was chosen on the settling tables of two runs of
unchanged main, schematic: the baseline at typical (``signoff sim
signoff/chargeramp.toml loop --corner typ_1p20V_27C --samples 0 --out
build/signoff/base_loop_typ``) and the settling part alone at fast
(``tclsh scripts/swap.tcl 6 fast_1p26V_m40C``, ``build/swap/fast_1p26V_m40C/step6``).
Each table was cut half a period after reference cycle K, as the copy's
deck is, and fitted with the bench's own measures. The table gives the lock
point from cycles 2 to K-1 less the whole run's (-3.958 ps at typical,
-1.849 ps at fast).

.. list-table::
   :header-rows: 1

   * - K
     - typ_1p20V_27C
     - fast_1p26V_m40C
   * - 8
     - -68.43 ps
     - +2.61 ps
   * - 10
     - -8.07 ps
     - +6.50 ps
   * - 12
     - +1.83 ps
     - +3.30 ps
   * - 16
     - +2.24 ps
     - +0.34 ps
   * - 20
     - +0.15 ps
     - +0.32 ps

K = 20 is the smallest of these within 0.5 ps at both corners. The estimate
does not converge evenly. At fast, 18 and 19 cycles gave +0.49 and +0.51 ps,
and at typical +1.07 and +0.60 ps, so the margin at fast is small.

ngspice's own stop inside the settling deck (stop after cycle K, write the
table so far, ``delete all``, ``resume``) was tried first and is not used.
It was compared with the same deck without the stop on the baseline's
settling deck cut to 8 cycles, with the stop at 50.886 ns:

* ``stop when time > T`` makes ngspice place a time point at T, because a
  stop whose first condition is on ``time`` is entered as a breakpoint. The
  run then had 7543 rows against 7537.
* With the time condition second (``stop when time gt 0 when time gt T``) no
  point was added, and the 5206 rows up to the stop were the same. From the
  first point after the resume the node voltages differed (by 1.2e-15 V in
  v(div) there), the time points differed from the 24th point after the
  stop, and the phase errors of cycles 6 to 8 moved by +0.043, +0.041 and
  -0.004 ps.

The resume runs the transient analysis again through the same job, and
ngspice applies the ``.ic`` and ``.nodeset`` values to the solution before
it, so the first Newton solve after the resume starts from another point. A
ring of five kit inverters gave the same table with and without the stop
only when its deck had neither line. The settling deck needs its ``.ic``
line, so the copy is run instead.

13. Runs with the early lock point
----------------------------------

The changed bench ran at typical and fast (``signoff sim
signoff/chargeramp.toml loop --corner typ_1p20V_27C --samples 0 --out
build/signoff/looptime_typ``, and ``fast_1p26V_m40C`` into
``build/signoff/looptime_fast``, schematic). The typical run is compared
with the baseline of unchanged main above (``build/signoff/base_loop_typ``),
which ran half an hour earlier on the same shared machine.

The settling table at typical is the baseline's, byte for byte (36770
rows), and at fast it is that of the settling part alone above (38562 rows),
so every ``settle cycle`` line and every settling row is unchanged. The
copies' tables equal the whole runs' up to their last row (16798 and 17579
rows). The copies gave -3.81 ps at typical and -1.53 ps at fast, as the
cut tables above did, so the all-transistor run started 4.85 ps and 4.68 ps
early of the whole run's lock point instead of 5 ps.

The table gives the rows at typical against the baseline, and at fast
against this work's CI run (datasheet, section 3.1).

.. list-table::
   :header-rows: 1

   * - Row
     - typ, baseline
     - typ, changed
     - fast, CI
     - fast, changed
   * - ``xtor_locked``, ``xtor_held_error_ps``
     - 1, 5.392 ps
     - 1, 5.425 ps
     - 1, 6.48 ps
     - 1, 6.189 ps
   * - ``xtor_count_errors``
     - 0
     - 0
     - 0
     - 0
   * - ``xtor_sign_errors`` (judged)
     - 5 (10)
     - 5 (10)
     - 5 (10)
     - 5 (10)
   * - ``power_mw``
     - 24.206
     - 24.206
     - 30.11
     - 30.107
   * - ``settle_locked``, from cycle
     - 1, 24
     - 1, 24
     - 1, 23
     - 1, 23
   * - ``model_error_pct``
     - 2.02 %
     - 2.02 %
     - 8.85 %
     - 8.85 %
   * - ``icp_run_vs_model_pct``
     - -30.66 %
     - -30.82 %
     - -21.3 %
     - -20.93 %
   * - ``kvco_run_vs_model_pct``
     - +4.07 %
     - +4.07 %
     - +5.7 %
     - +5.69 %
   * - ``xtor_model_gap_ps``
     - 0.700 ps
     - 0.710 ps
     - 0.96 ps
     - 0.926 ps

Every ``xtor cycle`` error at typical lies 0.12 to 0.15 ps above the
baseline's, which is the start's own offset (+0.15 ps), and the largest
error moved from cycle 2 (-5.39 ps) to cycle 10 (+5.43 ps). At fast the
start lay 0.32 ps later, and the largest error fell from 6.48 ps to 6.19 ps
(cycle 3). No row changed its outcome, and at fast the counts followed the
logic's moduli on all eleven divided edges.

The table gives the wall time of each deck, as the bench prints it.

.. list-table::
   :header-rows: 1

   * - Deck
     - typ, baseline
     - typ, changed
     - fast, changed
   * - ``coarse`` beside ``dtc_gain``
     - 72.9 s, 38.4 s
     - 86.9 s, 43.2 s
     - 96.8 s, 40.2 s
   * - ``kvco_a`` beside ``kvco_b``
     - 53.3 s, 28.4 s
     - 69.0 s, 35.2 s
     - 72.5 s, 40.0 s
   * - ``settle_first`` (``xtor_op`` beside)
     - 44.6 s
     - 52.1 s
     - 52.6 s
   * - ``settle_early``
     - not run
     - 375.9 s
     - 418.8 s
   * - ``xtor_held``
     - 222.6 s (beside ``settle``)
     - 261.4 s (beside ``settle_early``)
     - 300.5 s (beside ``settle_early``)
   * - ``settle``
     - 678.3 s
     - 756.9 s (beside ``xtor``)
     - 929.1 s (beside ``xtor``)
   * - ``xtor``
     - 699.4 s (after ``settle``)
     - 756.6 s
     - 1065.4 s
   * - End of ``settle_first`` to the end
     - 1381 s
     - 1136 s
     - 1486 s
   * - Bench, first to last write in the run folder
     - 1558 s
     - 1352 s
     - 1716 s

At typical the path from ``settle_first`` to the end is 245 s (18 %)
shorter, and the bench 206 s shorter. Side by side the settling and
all-transistor runs took 12 % and 8 % longer than in the baseline, and the
copy costs 376 s of a second core. The path is now the copy plus the longer
of the two runs, instead of the sum of the two runs. At the CI run's times at
typical (1281.5 s and 1205.4 s, section 11), and with the copy at half the
settling run as here, the path would be about 1920 s instead of 2490 s,
before any slowing from the runs side by side.

With ``LOOP_DECKS=1`` the bench ran at typical in the order of section 10
(``LOOP_DECKS=1 signoff sim signoff/chargeramp.toml loop --corner
typ_1p20V_27C --samples 0 --out build/signoff/looptime_typ_one``,
schematic, 2260 s). It ran no copy, and its all-transistor deck, its table,
every row and every cycle line were the baseline's.

14. Merged with the control port and the slow operating point
--------------------------------------------------------------

The early lock point was merged with the control port's load (note "Pump
sign errors after the reference step") and the slow operating point (note
"Settling run without an operating point at slow"), and the bench was run at
the three corners (``signoff sim signoff/chargeramp.toml loop --corner C
--samples 0``, schematic, run folders ``m2_typ_1p20V_27C``,
``m2_fast_1p26V_m40C`` and ``m4_slow``, the three side by side).

The first slow run (``m3_slow``) stopped at the whole loop's operating point
with a Tcl error. ``simulate_tried`` had been changed to take a started run,
while the slow fix called it with a deck's name and text, and neither side
of the merge had run at slow. The call now starts its run first.

The copy to cycle 20 gave the table below against the whole settling run.

.. list-table::
   :header-rows: 1

   * - Corner
     - Copy to cycle 20
     - Whole run
     - Start of the all-transistor run from the whole run's lock point
   * - typ_1p20V_27C
     - -0.57 ps
     - -0.49 ps
     - -5.08 ps
   * - slow_1p14V_125C
     - +2.04 ps
     - -0.36 ps
     - -2.60 ps
   * - fast_1p26V_m40C
     - +1.87 ps
     - +1.57 ps
     - -4.69 ps

At slow the copy lies 2.40 ps from the whole run, so K = 20, chosen at
typical and fast, does not hold the 0.5 ps aim there, and the
all-transistor run starts 2.6 ps rather than 5 ps early of the lock point.
At slow its errors are dominated by three missed swallows of the first CMOS
cell, so this does not change a row's outcome there. A K of 25 or a fit
weighted towards the last cycles of the copy was not tried.

The bench took 25 minutes at typical, about 30 at fast and 28 at slow with
six ngspice processes on the machine (settle 871, 888 and 840 s; xtor 843,
1044 and 498 s at typical, fast and slow).
