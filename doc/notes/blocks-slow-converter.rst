Prescaler stalled on the tank's own swing at slow
==================================================

1. Failure
----------

The ``blocks`` bench stopped at slow_1p14V_125C in the CI run of the clean
clone because the converter's output never switched in the kick run (no
rising edge through 0.57 V between 3.5 and 21.7 ns). At typical and fast it
ran through. The prescaler bench (``div23_cml``, row ``prescaler_divides``)
passed at all three corners with the same cells.

2. Cause
--------

The prescaler never left the balanced state that the operating point gives
it. In a 10 ns copy of the slow kick deck (band 21, 4.512 GHz, tank
0.645 V peak differential) ``am_p`` and ``am_n`` stayed within 60 mV of each
other near 0.9 V, ``prep`` and ``pren`` swung less than 40 mV, and the clock
gates swung 0.37 V peak to peak around 0.90 V. The same deck with one latch
tipped by 0.2 V (``.ic`` on ``xpre.am_p`` and ``xpre.am_n``) fell back to
balance within 1 ns. The balanced state is therefore stable at this corner
and swing, and the latches do not regenerate in the hold phase. At typical
the same deck divided from 1 ns on.

The prescaler bench hid this in two ways. It drove 1.0 V peak differential,
where the tank gives 0.57 to 0.70 V at slow (band 0 of the probe run and
``amplitude_max_v`` of the ``vco`` bench) and 0.72 to 0.83 V at typical, and
it tipped one latch with ``.ic``, which the loop and the kick run do not do.

3. Fix
------

The cross-coupled pairs of all six latches (``MXam1`` to ``MXms2``) were
widened from 4 to 8 um. The clock coupling, tails, loads and the data pairs
are unchanged, and no device on the clock nets moved (``cin_ff`` is
32.35 fF at slow). The band table still rose by 0.4 MHz while dividing
(section 6). The prescaler bench now drives 0.5 V peak differential at a
common mode of 0.45 V, 12 % below the tank's lowest swing, and every latch
starts balanced.

Other changes were tried first in scratch decks (``build/scratch``), each a
netlist edit of ``div23_cml`` driven through 100 ohm at 4.5 GHz by 2 at
slow, with the converter and the first CMOS cell, and no ``.ic``. A variant
passes when the converter gives all 9 edges between 4 and 8 ns. The table
below lists them.

======================================  ==============  ==============
Variant                                 0.645 V tank    0.5 V tank
======================================  ==============  ==============
as drawn                                fails           not run
coupling 7 to 10 um                     passes          fails
coupling 7 to 12 um                     not run         fails
clock bias raised to 0.87 vdd           fails           fails
clock pairs twice as wide, 10 um cap    fails           fails
loads 4 to 5 um                         passes          fails
loads 4 to 6 um                         passes          passes
cross-coupled pairs 6 um                passes          passes
cross-coupled pairs 8 um (kept)         not run         passes
======================================  ==============  ==============

Longer loads also raise the swing at fast, where the swallowed cycle already
has a narrow window (``div23-cml-swallow-margin.rst``), so the wider
cross-coupled pairs were kept. With them the slow kick run's converter gave
its first edge at 1.61 ns and one edge every two tank periods after it.

4. Runs
-------

The figures below come from the schematic. The prescaler bench was run with
``signoff sim signoff/chargeramp.toml div23_cml --corner CORNER --samples 0
--out build/signoff/cml8_CORNER``. The results are listed below.

=================  ==============  ===============  ==============
Corner             Wrong periods   prep swing,      Supply current
                                   5.5 GHz by 2     4.5 GHz by 2
=================  ==============  ===============  ==============
slow_1p14V_125C    0 of 63         0.18 V           3.19 mA
typ_1p20V_27C      0 of 64         0.37 V           4.03 mA
fast_1p26V_m40C    0 of 63         0.43 V           4.94 mA
=================  ==============  ===============  ==============

The same slow deck with the cross-coupled pairs set back to 4 um in its
netlist (``build/scratch/oldcell_slow``, read by
``scripts/divider_post.tcl -traces 6``) gave 65 wrong periods and none
counted, so the bench now fails the cell as it was.

The ``blocks`` bench at slow with the fixed cell, before the change of
section 5 (``signoff sim signoff/chargeramp.toml blocks --corner
slow_1p14V_125C --samples 0 --out build/signoff/blocks8_slow``, 726 s), gave
a converter slew of 21.77 V/ns and these model rows: lock_time 9.26 us,
bandwidth 1.075 MHz, peaking 1.46 dB, jitter 0.580 ps and frac_spur
-46.2 dBc.

5. Alternating ISF samples
--------------------------

The ISF samples of the kick run alternated between neighbours by up to
1.0 at every corner, typical included. The kicks alternate in sign, so a
part of the phase steps that does not follow the sign shows up in exactly
that way. The mean of neighbouring steps (``blocks::rf::common_step``)
measures that part. It was 0.136 ps in the typical run of the CI, 26 % of
the rms step, and 0.142 ps (23 %) at slow.

A copy of the typical kick deck with the kicks set to zero charge
(``build/debug/zero_typ.sp``, cells of the CI run) gave the same common
part, 0.137 ps, so the kicks did not cause it. The tank period reaches its
shortest (221.45 ps) near 2 ns after start-up and then lengthens by 0.16 ps
with a time constant near 2 ns until about 10 ns. The fit starts six periods
ahead of the first kick, at about 2.2 ns, and its quadratic drift cannot
follow that shape. The settling fits the slow recovery of the oscillator's
gate reference after start-up, which is still open
(``vco_reference_settling`` in the pending list).

The kicks now start at 10 ns, which makes the kick run 28 ns long. The
bench fails when the mean period of the six periods before the first kick
differs from that of the six before them by more than 1e-4 of the period.
The runs of the CI give 4.7e-4 (typical) and 5.3e-4 (slow) and would now
fail, and the runs below give 2.2e-5 (typical and slow) and 8.6e-6 (fast). A zero-charge copy of the new typical
deck (``build/debug/zero10_typ.sp``) gave steps of at most 0.008 ps.

At slow and fast the ISF is now smooth (common part 3.6 % and -2.4 % of
the rms step). At typical a smaller alternation remains, with a common part of -0.064 ps
(14 % of the rms step) and the opposite sign. It is not drift, because the
zero-charge run shows none, and it halves with the kick
(``build/debug/half10_typ.sp``, 9 fC, -0.032 ps), so it is linear in the
charge. Reading each kick's step from the period that holds it, against
the periods around it, gives a smooth ISF on the same run, so the cause is
likely in the fit of ``kick_steps``, which keeps two edges after each kick.
This part is open, and the bench reports the common part without failing
on it.

6. Figures
----------

The ``blocks`` bench runs below used
``signoff sim signoff/chargeramp.toml blocks --corner CORNER --samples 0
--out build/signoff/RUN`` on the schematic. The model rows are listed below,
with those of the CI run at typical before these changes.

================  ==========  ==========  ==========  ==========  ==========
Row               Typical,    Typical     Slow,       Slow        Fast
                  CI                      cell only
================  ==========  ==========  ==========  ==========  ==========
lock_time (us)    9.107       7.293       9.260       9.260       9.207
bandwidth (MHz)   0.789       0.799       1.075       1.075       0.658
peaking (dB)      2.132       2.111       1.457       1.457       2.957
jitter (ps)       0.493       0.490       0.580       0.577       0.379
frac_spur (dBc)   -44.05      -44.06      -46.20      -46.20      -42.07
================  ==========  ==========  ==========  ==========  ==========

The runs are ``blocks_final_typ`` (730 s), ``blocks8_slow`` (726 s, with
the new cell but before the change of section 5), ``blocks_final_slow``
(714 s) and ``blocks_final_fast`` (633 s).

At typical the ISF change alone moves only the jitter, from 0.4926 to
0.4895 ps (``python3 -m model.blocks`` on the CI parameters with the new
oscillator figures, ``build/modelcheck/ci_with_new_isf.json``). The lock
time and the bandwidth moved with the band table, which rose by 0.4 MHz on
every band with the new prescaler. The CI parameters with only the new band
table (``build/modelcheck/ci_with_new_bands.json``) give 7.293 us and
0.7989 MHz, so the lock time reacts strongly to a 0.01 % shift of the
table.
