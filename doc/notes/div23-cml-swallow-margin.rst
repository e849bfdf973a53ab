CML prescaler lost the swallowed cycle at fast
==============================================

The prescaler bench now feeds ``ibias`` from the bias cell and runs the
prescaler, converter and first CMOS cell by 2 and by 3 at 3.5, 4.5 and 5.5 GHz
from a 1.0 V tank. ``scripts/divider_post.tcl`` counts the tank cycles between
converter edges, and the ``prescaler_divides`` row allows no wrong period.

Cause
-----

With the latch tails at m 12 and the mod latches at m 6, the fast corner
divided by 3 at 3.5 GHz with counts of 1, 4, 3, 1, 3, 1, 3 and 1 (5 wrong
periods). The A master takes ``outn`` on one side against ``outp`` and
``b_p`` (MDam3, then 12 um) on the other. At fast the larger swing and
current left MDam3 too weak to pull ``am_p`` down against ``outn``, so the
master stayed within 0.2 V of balance through the swallowed cycle and the
converter glitched. The same sizes at m 8 and 4 divided correctly there.

Tails at m 10 and 5 cleared the fast corner but lost 5.5 GHz by 3 at the slow
corner altogether, and one period at 3.5 GHz, because the swing at 5.5 GHz
by 2 fell to 0.17 V. They also lost 8 periods at typical.

Fix
---

The tails stay at m 12 and 6 and MDam3 is widened to 16 um. Netlist variants
of MDam3 were run from the sign-off decks of these runs: 12 um fails at fast,
14 and 16 um pass at every corner, and 20 um loses 11 periods at slow at
5.5 GHz by 3, so the window is narrow.

Runs
----

The figures below come from the schematic, each with
``signoff sim signoff/chargeramp.toml div23_cml --corner CORNER --samples 0``,
and give wrong periods against periods counted.

==========================  ==========  ==========  ==========
Sizes                       slow        typical     fast
==========================  ==========  ==========  ==========
m 12, MDam3 12 um           0 of 42     0 of 41     5 of 44
m 10, MDam3 12 um           12 of 51    8 of 62     0 of 62
m 12, MDam3 16 um (kept)    0 of 62     0 of 62     0 of 62
==========================  ==========  ==========  ==========

The runs are in ``build/signoff/`` as ``cml_slow3``, ``cml_typ_1p20V_27C`` and
``cml_fast_1p26V_m40C`` (first row, 3.5 and 5.5 GHz only), ``cml10_CORNER``
and ``final_div23_cml_CORNER``. The MDam3 variants are in
``build/scratch/pv``. With the kept sizes the swing of ``prep`` at 5.5 GHz by
2 is 0.24, 0.38 and 0.45 V (slow, typical, fast), the lowest tail node is
0.135, 0.153 and 0.173 V, and the supply of the bias cell, prescaler,
converter and first CMOS cell draws 4.1 mA at typical.
