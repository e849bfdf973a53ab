Settling run without an operating point at slow
===============================================

1. Failure
----------

In the first CI run of this work (clean clone, schematic) the loop bench
stopped at the slow corner before its settling run: the operating point of
``settle_first`` failed under dynamic gmin, true gmin and source stepping
("Transient op failed, timestep too small"). Band 22, a lock point of
0.6215 V and a DTC gain of 223.3 codes a period had been found, and the
deck held vctrl and the filter's C1 node at 0.6215 V and both PFD flops
reset with ``.ic``. The same bench's settling run had solved at slow with the
previous pump. Every loop row is therefore unmeasured at slow.

The failure was repeated on the present tree (``signoff sim
signoff/chargeramp.toml loop --corner slow_1p14V_125C --out
build/signoff/base-slow``, schematic). After the failed source stepping every
node of the deck read NaN, those of the oscillator model included.

2. Cause
--------

Not traced to one device. The detector-and-pump half alone (the settling
deck less the oscillator model, with the divided clock held low through
1 kohm) also fails both gmin steppings at slow, and solves only by source
stepping (18.6 s, run by hand on the deck of ``base-slow`` in
``build/exp-slow``). With the oscillator model in the deck, source stepping
fails as well. The same whole deck with the oscillator model's time-step
guide (``Bguide``, ``Rguide``, ``Cguide``) taken out failed in the same way
(82 s), so the guide is not the cause. The whole deck given the detector
half's 383 node voltages as ``.nodeset`` solved at once, without any
stepping, in 3.4 s.

3. Fix
------

The settling decks now get the same fallback as the all-transistor runs.
Before ``settle_first``, the bench solves the settling deck's operating
point alone in a one-step transient (``settle_op``). Where it solves, the
decks are left unchanged, as at typical. Where it fails, the
detector-and-pump half is solved alone under the same ``.ic`` lines with
the divided clock held low, where the oscillator model leaves it at time 0
(``settle_op_core``), and every node except those under ``.ic`` is passed to
``settle_first`` and ``settle`` as a ``.nodeset``.

The table gives the bench's run at slow with the fallback (``signoff sim
signoff/chargeramp.toml loop --corner slow_1p14V_125C --out
build/signoff/new-slow``, schematic).

.. list-table::
   :header-rows: 1

   * - Step
     - Result
   * - ``settle_op``, solved whole
     - failed after 49.3 s
   * - ``settle_op_core``, detector half
     - solved in 23.8 s, 383 nodes set
   * - ``settle_first``
     - ran through (126.8 s), three divided and DTC edges
   * - DTC delay in place at code 0
     - 1183.44 ps, first edge 346.67 ps late, second 5.28 ps early
   * - ``xtor_op``, whole loop
     - solved whole in 140.4 s
   * - ``xtor_held``
     - failed: no divided edge in 27.3 ns

4. Failure further on
---------------------

The held run of the whole loop on transistors fails at slow. Its tank
oscillates at 4.533719 GHz (833 ppm under the channel at 0.60155 V, about
1.27 V peak to peak differential), but the divided clock stays at vdd for
the whole 27.3 ns, so no divided or DTC edge comes and the bench stops
("fewer than 3 divided or DTC edges in the run with the reference held").
This matches the blocks bench at slow, where the CML-to-CMOS converter never
switches. It is a failure of the rf chain at slow and not of the loop bench,
and no loop row of the all-transistor run can be measured at slow until the
converter switches there.

In that run the bench stopped the settling run beside the held run when the
held run failed. The bench now collects the held run only after the settling
run's rows are printed. The settling run at slow was not repeated in time,
so its rows (``settle_locked``, ``model_error_pct``) are still unmeasured at
slow. In the stopped run it had run for about 20 minutes without an error.
Note that signoff takes no row from a bench that exits with an error, so
while the held run fails at slow the settling rows will stand in the log
only.

5. Coarse scan at slow with the split varactor
----------------------------------------------

With the split varactor the bench now stops before the settling run. The
coarse band scan runs the rf part alone at three bands, and at slow one
band's operating point fails under gmin, source and transient stepping:
without a start for the CMOS dividers band 31's transient solve had not ended
after 25 minutes; with the dividers' start as ``.ic`` band 0 failed its first
time point; with it as ``.nodeset`` band 16 failed, with ngspice naming the
varactor's isolation diode (``xrf.xvco.xdiso``). The same decks solve at
typical and fast, and the blocks and oscillator benches solve at slow. Open:
the loop's rf decks need the operating point that the oscillator bench
finds, passed as ``.nodeset``, or a start for the isolated p-well.

6. Cause and fix of the coarse scan
-----------------------------------

The coarse deck of the CI run at slow was rerun band by band (schematic,
slow_1p14V_125C, decks and logs in ``build/trace_slow``). Band 16 failed in
the same way on its own, so it does not inherit a state from band 0. The
start decides the outcome, as the table shows.

=============================================  ==========  =============  ==========
Start of the rf part                           band 0      band 16        band 31
=============================================  ==========  =============  ==========
dividers only (CI)                             gmin        fails (NaN)    gmin
none                                           transient   gmin           no end
dividers and the oscillator's own nodes        gmin        gmin           gmin
=============================================  ==========  =============  ==========

"gmin" is dynamic gmin stepping and "transient" is the transient stepping
after gmin and source stepping had failed. Without a start, band 31 was
still in its transient stepping when the run was stopped after about a
minute (section 4 reports 25 minutes). In the failing solve every node
voltage is NaN, and ngspice names the isolation diode only because its
error is the largest. The tank frequencies at 0.575 V do not depend on the
start (4.1353, 4.4267 and 4.7636 GHz on bands 0, 16 and 31).

The vco cell is not at fault. Each of its nodes has a DC path: the varactor
well is ``vctrl`` itself, the varactor gates are fed through rppd from
``vgate`` and ``vgatelow``, and the isolation diode is reverse biased by
about 0.57 V. The solve is lost where two poorly conditioned parts meet: the
CMOS cells' dynamic nodes, which have no unique DC state, and the oscillator's
self-biased gate reference (``nref``, ``pref`` and its start-up device),
from which ``vgate`` and ``vgatelow`` hang.

The bench now solves the oscillator alone first (bias cell, coil, band from
tie cells, 1 to 2 s) and passes its nodes as ``.nodeset`` with the dividers'
start, leaving out the bank's switch nodes, which follow the band
(``oscillator_start`` and ``rf_start_line`` in ``scripts/characterise.tcl``).
The coarse and oscillator-gain decks take the start. At typical and fast
the two steps gave the same bands, frequencies and lock points as the CI
run (``build/signoff/typ_start`` and ``build/signoff/fast_start``, both
stopped after the oscillator gain). The loop bench ran at slow as follows (``signoff sim signoff/chargeramp.toml loop --corner
slow_1p14V_125C --out build/signoff/slow_start``, schematic).

====================  ==========================================================
Step                  Result
====================  ==========================================================
coarse (185 s)        4.1353, 4.4267 and 4.7636 GHz on bands 0, 16 and 31
DTC gain (74 s)       1169.31 ps at code 0, LSB 0.855 ps
kvco (235 s)          4.50944, 4.53053 and 4.55178 GHz at 0.475, 0.575, 0.675 V
lock point            band 21, 0.6079 V, Kvco 212.3 MHz/V, 257.88 codes a period
settle_first          fails its operating point, as in section 1
====================  ==========================================================

The settling run's operating point is still open. It failed under dynamic
gmin, true gmin, source and transient stepping ("Timestep too small; initial
timepoint: cause unrecorded"), so every loop row is still unmeasured at slow.

The start is not a general cure. A diagnostic deck of the rf part at slow
with ``p`` at 1111 and a kit buffer on ``div`` failed in the same way with
the oscillator's nodes and the dividers' start, and solved only with every
node of the oscillator-gain deck's solution as ``.nodeset``
(``build/swallow/slow_1p14V_125C``).

7. Whole loop's operating point at slow
---------------------------------------

With the oscillator's start and the settling deck's fallback together, the
loop bench in this work's CI run (schematic, slow_1p14V_125C) got past the
coarse scan, the oscillator gain (band 21, 0.6076 V, 212.8 MHz/V) and the
settling deck's operating point (solved from the detector half, 390 nodes
set). It then stopped at the whole loop's operating point (``xtor_op``). The
loop did not solve whole (135 s), the oscillator-and-divider half solved
(19 s), and the detector-and-pump half with the logic in d_cosim failed at
its first time point ("Timestep too small; initial timepoint"), with the
logic's output bridge currents at NaN. The settling half solves the same
detector and pump with only the accumulator in d_cosim, so the difference
lies in the ``ctrl`` bridges and their start at this corner.

The cause is not traced. The next step is to solve that half with the
``ctrl`` outputs held by their buffers at the logic's reset state, and to
pass the settling half's nodes as its start. Because the bench exits at
this point, signoff takes none of its rows at slow, including the
settling run's, which would have run after the operating point.

8. Cause and fix of the whole loop's operating point
----------------------------------------------------

The failure of section 7 was repeated on the present tree (``signoff sim
signoff/chargeramp.toml loop --corner slow_1p14V_125C --samples 0 --out
build/signoff/slowop-a``, schematic). The whole loop failed after 52.7 s, the
oscillator half solved in 8.8 s and the detector half failed every stepping.
Its deck was then rerun by hand, one change at a time, in
``build/exp-slowop`` (slow_1p14V_125C, schematic, one thread).

The two detector halves differ in the divided clock. The settling half holds
``div`` at 0 V, where the oscillator model leaves it, while the loop's half
holds it at 1.13999 V, where the oscillator half leaves it (each CMOS cell
starts just after its output rose). The logic's bridges are not the cause.
At the failed point the bridge outputs stand at 0 V, as d_cosim starts its
outputs at zero, and the bridge currents read NaN only because every analog
node of the core does. The table gives the runs of the detector half.

=====================================================  ==========================  ==========
Detector half                                          Result                      Time
=====================================================  ==========================  ==========
as in the bench                                        fails                       about 22 s
``btrim`` pins on tie cells at code 32                 fails                       28.2 s
logic's ``div`` input on a tie cell, ``div`` high      fails                       22.2 s
``div`` held at 0 V                                    source stepping             9.9 s
``div`` high, nodes of the 0 V solve as ``.nodeset``   fails                       38.1 s
``.nodeset`` of ``xcore.xdtc.go`` at 0 V               fails                       23.6 s
``.ic`` of ``xcore.xdtc.go`` at 0 V                    source stepping             12.0 s
``.ic`` of ``xcore.xdtc.xfr.net5`` at 0 V              source stepping             9.6 s
=====================================================  ==========================  ==========

"Fails" means that dynamic gmin, true gmin, source and transient stepping all
failed ("Timestep too small; initial timepoint") with every node at NaN.

The divided clock reaches the DTC's edge flop (``xfr``, a kit
``sg13g2_dfrbp_1`` with D at vdd), whose output ``go`` starts the ramps.
With its clock high the flop's slave is transparent, so ``go`` follows the
master. With ``go`` high the ramps run to the rails and the comparator's
output stays high. The reset latch is then set and cleared in turn through
its own delay gates, and its reset would also clear ``go``, so no DC
solution has ``go`` high. The only operating point has ``go`` low and the
master holding the reset state, as after the DTC's own edge with the clock
still high. At slow the solve does not find it, while at typical and fast
the whole loop finds it unaided. Why slow differs has not been traced.

The ``.ic`` on ``go`` solved, but with ``go_n`` also at 0 V, because the flop
still held a one behind its clamped output. The ``.ic`` on the slave's
storage node (``net5``, which drives both ``go`` and ``go_n``) gave a
consistent state: ``go`` 0 V, ``go_n`` 1.14 V and the master node ``net6``
at 1.14 V.

The whole loop's deck was run by hand in the same way. The table gives the
results.

==================================================================  ===============  ========
Whole loop                                                          Result           Time
==================================================================  ===============  ========
solved whole (bench)                                                fails            52.7 s
``.ic`` of ``xcore.xdtc.go`` at 0 V                                 source stepping  37.2 s
nodes of the half with ``div`` at 0 V as ``.nodeset``               fails            76.0 s
nodes of the half with the ``.ic`` on ``go`` as ``.nodeset``        fails            81.2 s
nodes of the half with the ``.ic`` on ``net5`` as ``.nodeset``      no stepping      5.0 s
==================================================================  ===============  ========

The ``.nodeset`` runs take the oscillator half's nodes as the bench does
(672 nodes set).

Fix. Where the detector half fails its operating point, the bench keeps the
log as ``xtor_op_core_free.log`` and solves the half again with the slave
node of the DTC's edge flop under ``.ic`` at 0 V (``dtc_flop_ic`` in
``op_halves``). The whole loop's decks get the resulting nodes as
``.nodeset`` as before, with no ``.ic`` of their own on the flop, so the
circuit and the loop's decks are unchanged apart from the nodes set. A failure of another kind still
stops the bench. The new path is taken only after a failed detector half.
At typical and fast the whole loop solved whole (24.4 s and 10.2 s), so no
half was solved there (``signoff sim signoff/chargeramp.toml loop --corner
CORNER --samples 0`` with ``LOOP_DECKS=1``, schematic, run folders
``build/signoff/slowop-typ`` and ``build/signoff/slowop-fast``, both
stopped after ``xtor_op``).

9. Loop rows at slow
--------------------

With the fix the loop bench ran through at slow in 26.3 minutes
(``signoff sim signoff/chargeramp.toml loop --corner slow_1p14V_125C
--samples 0 --out build/signoff/slowop-b``, schematic). The detector half
failed in about 22 s with the flop free and solved in 9.6 s with it reset, and
672 nodes were set. The held run and the all-transistor run then found
their operating points without gmin or source stepping (150.7 s and
589.5 s). The held run gave 4.532576 GHz at 0.58764 V (-1085.1 ppm), and the
all-transistor run started at 0.61077 V, 12.9 ppm from the channel. A
second run of the same command (``build/signoff/slowop-c``, 29.0 minutes)
printed the same figures and cycle errors. The table gives the bench's
figures.

=========================  ============
Figure                     Value
=========================  ============
``settle_locked``          1
``settle_cycles``          24
``lock_offset_ps``         -4.502
``model_error_pct``        10.46
``icp_model_ua``           182.0
``kvco_mhz_per_v``         212.82
``xtor_locked``            0
``xtor_held_error_ps``     609.352
``xtor_count_errors``      3
``xtor_sign_errors``       0 of 10
``power_mw``               17.585
``icp_run_ua``             154.8
``icp_run_vs_model_pct``   -14.98
``kvco_run_mhz_per_v``     215.34
``kvco_run_vs_model_pct``  1.19
``xtor_model_gap_ps``      440.569
``xtor_g_first``           16504
``xtor_g_last``            16536
``xtor_btrim_first``       32
``xtor_btrim_last``        32
=========================  ============

The divider counted 30 tank periods in every cycle, while the logic chose 31
in cycles 1, 5 and 9, as in the rf part alone at slow (see the note "First
CMOS cell gives no modout at slow"). Each missed swallow moved the phase
error by about one oscillator period (-224.8 ps from the lock point in cycle
1, -435.2 ps in cycle 5 and -609.4 ps in cycle 9), which accounts for
``xtor_locked``, ``xtor_held_error_ps`` and ``xtor_model_gap_ps``. The pump's
charge gain of the run is fitted on those errors, far outside the range of
the settling run's fit, so ``icp_run_vs_model_pct`` at slow is not a figure
of the pump until the swallow works there.
