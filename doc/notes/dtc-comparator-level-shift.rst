======================================
DTC: level-shifted comparator attempt
======================================

1. Design
=========

Today's comparator takes ``rp`` and ``rn`` straight on the gates of two NMOS
pairs. The level-shifted form of the thesis "Jitter Reduction on High-Speed
Clock Signals" (Chapter 4, section 4.3) puts a source follower with L of at
least 1 um on each ramp, keeps the followers in saturation so that the
ramps see only their bootstrapped gates, and compares the shifted copies.
The attempt below adds cascoded tails on their own bias and positive
feedback for the hysteresis. It was built as a netlist copy of the cell
(``build/exp/next/dtc_v3.spice``), because the question of headroom had to
be answered before the schematic was redrawn. The cell and its schematic
are unchanged, and the comparator bench was extended to measure the
hysteresis of today's circuit.

The ramps leave little room for followers. ``rp`` starts between 0 and
0.36 V and ``rn`` between 0.84 V and vdd, and they cross at vdd/2. A PMOS
follower on ``rp`` must sit a source-gate voltage above the crossing, and an
NMOS follower on ``rp`` is close to or below its threshold over the whole
start range.

2. Follower headroom
====================

The table gives the source voltage of single followers with the gate at
vdd/2 and an ideal current sink or source, from ngspice with the kit models
at each corner (decks ``build/exp/dc/dc_*.sp`` and ``dc2_*.sp``, devices
only, not the cell). The PMOS wells are tied to their sources.

==========================================  =============  ===============  ===============
Follower                                    typ_1p20V_27C  slow_1p14V_125C  fast_1p26V_m40C
==========================================  =============  ===============  ===============
NMOS 8u/1u, 25 uA, source at                0.237 V        0.202 V          0.283 V
NMOS 4u/1u, 25 uA, source at                0.166 V        0.112 V          0.223 V
NMOS 2u/1u, 12.5 uA, source at              0.156 V        0.101 V          0.215 V
NMOS 1u/1u, 12.5 uA, source at              0.075 V        −0.006 V         0.150 V
PMOS 8u/1u, 25 uA, source at                1.223 V        1.224 V          1.204 V
PMOS 4u/1u, 25 uA, source at                1.337 V        1.359 V          1.302 V
==========================================  =============  ===============  ===============

The PMOS follower's source lies above the supply at typical and slow, and
56 mV below it at fast, so no current source fits above it at the
crossing. NMOS followers therefore have to be used on both ramps. Their
outputs sit 0.1 to 0.28 V above vss at the crossing, which only a PMOS pair
can compare, and the ``rp`` follower carries its current only once ``rp``
is above about 0.4 V.

3. Load of the followers on the ramps
=====================================

To see what the followers alone do to the delay table, today's cell was run
on the short bench with two NMOS followers added on ``rp`` and ``rn`` (sinks
from their own diode on ``vbp``, 15 fF on each follower output for the pair
gates) and today's comparator left in place. The runs used the deck, model
sections and cells of the sign-off run ``build/signoff/cmp_base_typ`` with
the DTC's netlist swapped (``build/exp/runs/load_typ`` and
``load_small_typ``, schematic, typ_1p20V_27C).

=======================  ===========  ================  ==================
Figure                   today        followers 4u/1u   followers 1u/1u
                                      at 25 uA          at 12.5 uA
=======================  ===========  ================  ==================
range_ps                 352.46       372.93            358.25
lsb_ps                   0.6897       0.7298            0.7011
inl_ps                   0.5663       1.7067            0.9117
inl_harmonic_ps          0.2886       0.9420            0.5117
superposition_error_ps   0.08         0.23              0.06
code 0 delay             899.62 ps    925.36 ps         908.98 ps
dtc_power_mw             1.440        1.536             1.516
=======================  ===========  ================  ==================

Both deepen the bow that today's table already has (code 0 at −0.57 ps,
code 255 at +0.39 ps). With the 4u/1u followers code 0 reads −1.71 ps, code
231 +1.07 ps and code 511 −1.03 ps. The INL grows with the follower's gate
area, as a load that changes over the start range would make it. The likely
cause is the ``rp`` follower, which is below its threshold over that range,
so its gate capacitance changes with ``rp`` and is not bootstrapped. This
was not probed directly. Even the 1u/1u follower, whose output at slow
would sit at vss, makes the INL 0.35 ps worse at typical and misses the
0.45 ps harmonic row, where the change was allowed 0.05 ps.

4. Complete comparator
======================

The netlist ``build/exp/next/dtc_v3.spice`` replaces the comparator as
follows. Both ramps drive 4u/1u NMOS followers with 25 uA sinks from
``vbt``, whose diode is widened to 16u/1u so that the sinks saturate at a
low drain voltage. Each of pairs A and B is a PMOS pair with its well on
the tail, fed by a 24u/1u source and a 24u/0.5u cascode from two new diodes
(``vbtp``, ``vbtpc``) mirrored from ``vbt``. Each pair has diode loads with cross-coupled NMOS 1.25 times their
width for positive feedback, and a 3u/0.3u NMOS with a PMOS current load
turns the low-swing load node into a CMOS level for the present slicers.
Pair B keeps the 2:1 width skew. The change adds 18 MOS devices and two MIMs
to the cell.

The comparator bench on this netlist (a copy of the schematic's netlist,
``build/exp/runs/next_cmp2_typ``, typ_1p20V_27C) gives the following figures against today's
(``build/signoff/hyst_old_typ``).

=======================  ===========  ===============
Figure                   today        attempt
=======================  ===========  ===============
set_lead_ps              43.92        −23.88
reset_lead_ps            8.41         31.63
set_threshold_mv         −3.86        5.79
release_threshold_mv     −74.96       −58.94
hysteresis_mv            71.10        64.73
set_sweep_lead_mv        67.75        51.73
reset_sweep_lead_mv      67.54        51.15
=======================  ===========  ===============

In the slow sweep the two pairs switch in the right order, and pair A
alone shows 13.6 mV between its two thresholds. On the ramp the output PMOS
switches on 24 ps before the output NMOS switches off, so the set order row
fails. A 13 ns copy of the deck with the inner nodes saved
(``build/exp/runs/next_cmp_typ``, ``dbg.sp``, and ``base_dbg_typ`` for
today's cell) shows why. On the second edge ``out`` rises 935 ps after the
ramps cross, against 265 ps today. The PMOS pairs take about 360 ps to
move their load nodes to 0.3 V, and the level stage another 390 ps, so the
2:1 skew of pair B is small beside the spread of those delays.

On the short bench (ngspice on copies of the sign-off folder with the
netlist swapped, ``build/exp/runs/v3_typ`` and ``v3_slow``) the operating
point fails at typ_1p20V_27C ("Transient op failed, timestep too small"),
so that run gives no figures. At slow_1p14V_125C the first run reads code 0
at 2327.3 ps and code 511 at 2460.5 ps, a span of 133 ps against 431 ps
today, and 71 of the 78 measured codes fall outside their marks. The DTC
draws 1.195 mW there, against 1.18 mW today. The decision comes more than
2.3 ns after the edge, so the likely cause is that the reset and the
precharge no longer fit in the 5 ns period, as with the 4 ns period in the
note on bench time.

5. Hysteresis bench
===================

``benches/dtc_comparator.sp`` keeps its first run (six edges, a 5 ps step)
and adds a second run from the start with a 200 ps step. After edge 6 an
NMOS on ``xdtc.rst`` holds the reset latch off (it overpowers the series
pull-up of the latch's nor2), and kit transmission gates
(NMOS 1 um, PMOS 2 um) drive both islands through 50 ohm from a
differential sweep about vdd/2, from −150 mV to +150 mV and back at
1 mV/ns. The deck writes ``rp`` − ``rn`` at the four gate crossings, and
``scripts/dtc_comparator_post.tcl`` prints both thresholds, the hysteresis
and the two sweep leads. The off transmission gates and the reset holder
load the cell, which moves the set lead by about 0.4 ps and the reset lead by up to 0.1 ps. The
unextended deck, run on the same cells (``build/exp/runs/orig_cmp_typ``),
gives 43.52 ps and 8.52 ps at typical, as in the note on the INL at slow.

The table gives today's figures (``signoff sim signoff/chargeramp.toml
dtc_comparator --samples 0 -j 2``, schematic, folder
``build/signoff/hyst_final``, the same as the single-corner runs
``hyst_old_typ``, ``hyst_slow`` and ``hyst_fast``).

=======================  =============  ===============  ===============
Figure                   typ_1p20V_27C  slow_1p14V_125C  fast_1p26V_m40C
=======================  =============  ===============  ===============
set_lead_ps              43.92          57.07            34.37
reset_lead_ps            8.41           13.09            4.75
set_threshold_mv         −3.86          −4.65            −2.53
release_threshold_mv     −74.96         −78.01           −74.97
hysteresis_mv            71.10          73.36            72.44
set_sweep_lead_mv        67.75          68.90            69.90
reset_sweep_lead_mv      67.54          68.90            69.71
=======================  =============  ===============  ===============

Today's hysteresis is the input skew of pair B, held between the two
crossings by the keeper. The comparator's delay near its threshold moves
each threshold in the direction of the sweep. The same deck at 5 mV/ns
(±200 mV, 50 ps step, ``build/exp/runs/rate5_typ``) gives 0.64 mV and
−78.69 mV, a hysteresis of 79.33 mV. Taken as linear in the sweep rate,
this puts the threshold shift at about 1 mV each at 1 mV/ns, so the bench
reads the hysteresis about 2 mV high. That is small against 71 mV, and the
row needs only its sign.

With the input skew swapped (``tests/faults/dtc_comparator_order.patch``,
applied to a copy of the worktree, ``build/exp/fault_tree``, run folder
``build/signoff/fault_typ`` there) the typical run gives a set lead of
−45.04 ps and a reset lead of −29.58 ps, so dtc_comparator_set_order fails
as intended, and the hysteresis reads −64.22 mV.

The second run adds about 35 s a corner. At typical the unextended deck
took 38 s of CPU and the extended one 73 s, each run with ngspice on a copy
of the sign-off folder beside one other run (``build/exp/runs/orig_cmp_typ``
and ``ext_cmp_typ``). The short bench and its 27 runs are not affected,
because the cell is unchanged. Its typical run repeated here
(``build/signoff/cmp_base_typ``) gives the figures of the note on the INL at
slow (range 352.46 ps, LSB 0.6897 ps, INL 0.5663 ps, harmonic 0.2886 ps,
superposition 0.08 ps), code 0 at 899.62 ps and 1.440 mW, in 2 min 30 s of
wall time.

6. Outcome
==========

The cell keeps today's comparator. L of at least 1 um on a follower of
``rp`` costs more INL at typical than the 0.05 ps allowed for the change,
and the
kit's PMOS threshold leaves no current source above a PMOS follower at the
crossing. The bench extension measures today's circuit, and the project row
``dtc_comparator_hysteresis`` holds its hysteresis above zero.
