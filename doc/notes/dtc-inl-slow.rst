=====================================
DTC: INL bow at the slow corner
=====================================

1. Cause
========

Today's ramp gave an INL of 1.86 ps at slow_1p14V_125C (``signoff sim
signoff/chargeramp.toml dtc --corner slow_1p14V_125C --samples 0``, run
folder ``build/signoff/base_slow``, schematic). Three causes were found,
each on the schematic.

The first is the headroom of the ramp sources. A sweep of the ramp devices
alone (switches held in the ramp state, ``rp`` and ``rn`` held by sources at
the start voltage of each code) gives, at slow, a P current that falls from
136.9 uA to 133.3 uA over the start range and an N current that falls from
150.4 uA to 148.0 uA. At ``rp`` = 0.17 V the P switch MPON needs 0.83 V at
``sp``, which leaves MPK 0.12 V and MPS 0.18 V, so both are in triode. The
sizes of the earlier ``dtc_next`` ramp (MPS and MPD 24 um, MPK 16 um with
its well on ``xp``, 16 um and 8 um switches) keep the current flat within
0.2 %.

The second is the bias lines moving during the ramp. In a transient of the
``dtc_next`` ramp at fast_1p26V_m40C (``build/exp/run_next_fast``), ``vbt``
falls by 3.4 mV and ``vbpc`` rises by 11 mV within 0.5 ns of the edge that
carries code 0, and both move less for code 511, whose crossing comes later. The comparator tail current
and the P cascode therefore differ from code to code at the decision. With
every bias line held by a source (a diagnostic copy, not a circuit) the INL of
the nine-code deck below fell from 0.95 ps to 0.47 ps at fast.

The third is the order of the switches at the start of the ramp. The share
switches MSP and MSN opened on the same gate signals (``gob``, ``god``) that
turn the ramp switches on. The gate level at which a share switch turns off
depends on the start voltage, so the likely mechanism is that the ramp current
began while the DAC island was still partly connected, for a time that changes
with the code. This was not probed directly. Opening MSP from ``go_n`` and MSN
one stage after it removed about half of the remaining bow at typ_1p20V_27C and
at fast.

2. Fix
======

``cells/dtc/dtc.sch`` now holds the ``dtc_next`` ramp, which is removed as a
separate schematic, with these changes:

* MSP is driven from ``go_n``, the ramp flip-flop's inverted output, so that
  it opens one stage before MPON turns on.
* MSN is driven from ``goe``, a kit inverter (XIG4) after ``go_n``, so that it
  opens one stage before MNON turns on. Driving MSN from ``go`` itself made
  the steps of codes 480 to 511 about 9 % short at slow.
* CBT, the decoupling of the comparator tail bias ``vbt``, is 36 um square
  (about 1.9 pF) instead of 10 um.

The ports and the DAC are unchanged, and the comparator differs from today's
only in its tail bias (``vbt``, as in ``dtc_next``). Larger decoupling on
``ibias``, ``vbp``, ``vbpc`` and ``vbnc`` (30 um square each) was tried as
well. It lowered the bow a little, but by their capacitance and diode
transconductance these nodes settle with time constants of 3 ns to 9 ns. In
the full run at slow the first codes after the warm-up then read steps of
0.76 ps rising to 0.85 ps, and the checked codes missed their rebuilt delays
by 0.12 ps to 0.31 ps (run folder ``build/signoff/x2_slow``, INL 0.893 ps).
Those capacitors therefore keep the ``dtc_next`` sizes. CBT adds about
1200 um² of MIM.

3. Attempts
===========

The attempts below were run with a nine-code copy of ``benches/dtc.sp``
(codes 0, 64 ... 448 and 511, the same marks, load and 25 ps step), started
with ngspice directly on each corner's model sections from ``build/exp``
(schematic netlists, no mismatch). The figure is the largest deviation of the
nine delays from their own least-squares line, so it reads lower than the
full bench. Rows marked "diagnostic" hold nodes with sources and are not
circuits.

==============================================================  ======  ======  ======
Circuit (nine-code INL, ps)                                     slow    typ     fast
==============================================================  ======  ======  ======
today's ``dtc.sch``                                             1.448   —       0.858
``dtc_next``                                                    0.893   —       0.954
``dtc_next``, every bias line held (diagnostic)                 —       —       0.466
``dtc_next``, ``ibias`` and ``vbt`` held (diagnostic)           —       —       0.583
``dtc_next``, CBT 1.9 pF                                        —       —       0.634
``dtc_next``, CBT 1.9 pF, the other bias decaps 1.3 pF (A)      0.680   0.705   0.558
A with ``vbt`` held (diagnostic)                                —       0.702   —
A with the ``vbt`` diode at 200 uA                              —       0.732   —
A with MPK 4 um, L 0.25 um, m 4                                 0.626   0.722   0.663
A with MPK 8 um, L 0.5 um, m 4                                  —       —       0.589
A, MSP on ``go_n``, MSN on ``go``                               1.359   0.327   0.270
A, MSP on ``go_n`` (B)                                          0.435   0.466   0.441
B, MSN on ``goe`` (C)                                           0.398   0.399   0.293
C with every decap at its ``dtc_next`` size                     —       —       0.670
today's ``dtc.sch``, MSP on ``go_n``, MSN on ``go``             failed  —       —
==============================================================  ======  ======  ======

The adopted circuit is C with the ``dtc_next`` decoupling on every bias line
except ``vbt``. It was not run on the nine-code deck, and its results from the
full bench follow in section 4. The last row did not run through, because code
0 fell outside its marks, and the cause was not looked into.

In the static sweep at slow the ``rp`` capacitance rises over the start range
from 222.6 fF to 231.1 fF for ``dtc_next`` and from 214.4 fF to 218.7 fF with
MPK 4 um wide. Because the transient did not improve at typical and fast, MPK
keeps its size. A 5 ps run of C for codes 0 to 16 at slow was stopped before
it finished.

4. Results
==========

The full bench was run on the adopted schematic at each corner (``signoff sim
signoff/chargeramp.toml dtc --corner CORNER --samples 0``, run folders
``build/signoff/x3_slow``, ``x3_typ`` and ``x3_fast``). The table compares it
with today's figures.

=======================  ===============  ===============  ===============
Figure (today / new)     typ_1p20V_27C    slow_1p14V_125C  fast_1p26V_m40C
=======================  ===============  ===============  ===============
range_ps                 366.94 / 352.46  492.89 / 431.33  281.90 / 282.73
lsb_ps                   0.718 / 0.690    0.965 / 0.844    0.552 / 0.553
inl_ps                   1.204 / 0.566    1.862 / 0.834    0.900 / 0.628
inl_harmonic_ps          0.659 / 0.289    1.289 / 0.382    0.480 / 0.448
dnl_max_ps               0.308 / 0.300    0.495 / 0.304    0.262 / 0.167
superposition_error_ps   0.08 / 0.08      0.16 / 0.20      0.04 / 0.22
dtc_power_mw             1.31 / 1.44      1.04 / 1.18      1.62 / 1.76
=======================  ===============  ===============  ===============

Today's figures are those of the design review's quick run, and the slow run
was repeated here with the same result (``build/signoff/base_slow``). The range stays above one oscillator period at
every corner. At slow one period of 227 ps (4.4 GHz) is now about 269 codes
instead of 235, so the loop bench's DTC gain at slow changes with it.

The superposition row is missed at fast by code 15, which reads 0.22 ps late
against its rebuilt delay. A copy of the deck that measures codes 0 to 16 at
fast with a 5 ps step (``build/exp/run_x3f5_fast``) rebuilds codes 9, 12 and 15
within 0.02 ps, so the miss is a time-step artefact of the 25 ps bench and not
a property of the circuit. At slow the row is met at its limit (0.20 ps, code
12).

The eight mismatch samples at slow (``signoff sim signoff/chargeramp.toml dtc
--corner slow_1p14V_125C -j 2``, run folder ``build/signoff/x3_slow_mc``) all
meet the INL row, and one misses the harmonic row. The samples at typical and
fast were not run.

======  ========  ===============  ======================
Sample  inl_ps    inl_harmonic_ps  superposition_error_ps
======  ========  ===============  ======================
1       0.781     0.448            0.15
2       0.989     0.461            0.17
3       0.799     0.379            0.15
4       0.576     0.256            0.17
5       0.854     0.432            0.18
6       0.848     0.370            0.15
7       0.695     0.296            0.15
8       0.705     0.264            0.16
======  ========  ===============  ======================

The crossing order of the output stage still holds at every corner. The
table below gives the comparator bench's leads (``signoff sim
signoff/chargeramp.toml dtc_comparator --samples 0``, run folders
``build/signoff/x3_cmp_typ`` and ``build/signoff/x3_cmp_slowfast``) against
those before.

===========================  ===============  ===============  ===============
Lead, ps (before / new)      typ_1p20V_27C    slow_1p14V_125C  fast_1p26V_m40C
===========================  ===============  ===============  ===============
set_lead_ps                  40.78 / 43.52    58.87 / 56.61    29.85 / 33.95
reset_lead_ps                7.83 / 8.52      12.75 / 13.12    4.13 / 4.80
===========================  ===============  ===============  ===============
