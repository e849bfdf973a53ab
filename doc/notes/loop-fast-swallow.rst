Swallow missed in the whole loop at fast
========================================

1. Failure
----------

In this work's CI run of a clean clone, the all-transistor run at
fast_1p26V_m40C (schematic, loop bench) counted 30 in the three cycles where
the logic chose 31, and the phase error ran to -578 ps. The pump's signs
were right on all ten judged cycles. The prescaler's own bench divides by 3
without a wrong period at fast from a 0.5 V tank with every latch starting
balanced, and the blocks bench at fast counts its periods right. A run of
the faster loop bench on the previous prescaler (4 um latches) showed the
same three misses at typical.

2. Cause
--------

The all-transistor deck of the CI run at fast was rerun to 15.5 ns, past the
first count where the logic chose 31 (schematic, fast_1p26V_m40C, deck and
raw file in ``build/trace_fast``), and the same deck at typical, where the
count is right (``build/trace_typ``). The logic's ``p0`` rose 60 ps after
the divided edge and held for the whole count, and ``mod1`` and the
prescaler's ``enable`` (``p`` and ``modin``) came once in the count, 2.6 ns
after the divided edge (2.5 ns at typical). The swallow is lost inside the
prescaler.

The swallow latch (``bm``) takes the swallow only in a track phase in which
``outp`` is high, which comes once every two tank periods (441 ps), and only
if ``enable`` is high over that track phase. ``mod1`` comes from the first
CMOS cell, clocked by the converter, so ``enable`` is high for one period of
``clk1`` less the skew of its edges (423 ps), a little less than the spacing
of those track phases. Its phase against the prescaler is set by the
converter and the CMOS cell's delays, which change with the corner. The
table gives the enable edges against the track phases on each side.

===========  =======  =================================  ==================================
Corner       Width    Rise, from start of earlier phase  Fall, from end of later phase
===========  =======  =================================  ==================================
typical      426 ps   +200 ps (misses it)                +75 ps (taken, count 31)
fast         423 ps   +75 ps (misses it)                 -54 ps (misses it, count 30)
===========  =======  =================================  ==================================

At fast ``enable`` rises too late for one track phase and falls too early
for the next, so neither takes the swallow. The rf part alone with ``p`` at
1111 (no logic and no bridges, ``build/swallow``) loses the swallow at fast
in the same way (30 tank periods a count where 31 are due) and counts 31 at
typical. A phase sweep of the prescaler alone, with ``modin`` from a kit
buffer in pulses of 424 ps moved 20 ps a pulse against a source tank at
4.5375 GHz (``build/swallow/sweep``), loses the swallow where ``enable``
rises 79 ps after the track phase starts, and takes it from 6 to 61 ps and
from 318 to 427 ps. The loss therefore depends on the phase alone, and the
window is narrower than the spacing of the track phases at both corners.

3. Fix
------

The swallow enable is now held open longer than the spacing of the track
phases, so it always covers one. It must stay shorter than the 662 ps from
a taken swallow to the next track phase with ``outp`` high (three tank
periods), so it never covers two. In ``div23_cml`` the NAND of ``p`` and
``modin`` is replaced by a kit ``o21ai`` of ``p`` with ``modin`` or a copy
of it through a kit ``dlygate4sd1``, which keeps the enable up for that
much longer after ``modin`` falls.

The prescaler's phase sweep of section 2 was run on the old and the new
cell at each corner, with 22 pulses of ``modin`` 20 ps apart over the two
tank periods (schematic). With the new cell the enable lasted 546 to 575 ps
at fast, 588 to 640 ps at typical and 660 to 692 ps at slow. The table
gives the pulses without exactly one swallow. The old cell lost the swallow
where ``enable`` rose 78 to 103 ps after a track phase started, at every
corner, so the loop at typical takes it only because its phase lies
elsewhere.

==========  ===============  ===============
Corner      Old cell         New cell
==========  ===============  ===============
fast        2 of 22, none    0 of 22
typical     2 of 22, none    0 of 22
slow        3 of 22, none    0 of 22
==========  ===============  ===============

The all-transistor deck of section 2, rerun with the new cell and nothing
else changed, counted 31 tank periods from the divided edge at 7.639 ns to
the next at 14.472 ns, where the old cell counted 30 (``trace_fix.sp`` in
``build/trace_fast``). The prescaler's own bench holds ``modin`` static, so
it does not see the window, and it still divides without a wrong period at
every corner (``signoff sim signoff/chargeramp.toml div23_cml --corner CORNER
--samples 0``, folders ``build/signoff/cml_window_CORNER``, 0 of 63, 0 of 63
and 0 of 64 at fast, slow and typical).


4. Whole loop after the fix
---------------------------

The loop bench was run once at fast with the new cell (``signoff sim
signoff/chargeramp.toml loop --corner fast_1p26V_m40C --out
build/signoff/fast_fix``, schematic, 59 minutes). The counts now follow the
logic's moduli on all eleven edges (31, 30, 30, 30, 31, 30, 30, 30, 31, 30,
30), so ``loop_count`` is met. The table gives the other loop rows of that
run.

=======================  ==============  =========
Row                      Value           Result
=======================  ==============  =========
``loop_settles``         1, cycle 23     met
``model_agreement``      8.86 %          met
``power``                29.235 mW       met
``loop_holds``           19.134 ps       missed
``first_lock``           0               missed
``loop_sign``            2 of 7 judged   missed
``loop_icp_model``       -25.33 %        missed
``loop_kvco_model``      6.91 %          missed
``loop_xtor_model_gap``  13.171 ps       missed
=======================  ==============  =========

The phase error now drifts by about 1.4 ps a cycle, as at typical in the CI
run (18.27 ps held error there). The two wrong pump signs at fast have not
been traced.

In this work's CI run (loop bench, schematic) the all-transistor run counted
every modulus right at typical and fast (``xtor_count_errors`` 0 at both).
