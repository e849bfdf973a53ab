=====================================
DTC: ramp current and the INL bow
=====================================

Cause
=====

A DC sweep of the ramp sources (source, cascode and switch, fed from the bias
cell, ramp node held by a source) gives the current at each ramp voltage.
Over the start range of ``rp`` (0 to 0.36 V) the PMOS current of today's
schematic falls by 1.6 % at typ_1p20V_27C and by 2.7 % at slow_1p14V_125C,
and the NMOS current by 0.4 % and 1.7 %. The operating point at the crossing
shows why. The cascode gate ``vbpc`` sits at 0.12 V, so that ``xp`` is 0.96 V
and MPK has 0.08 V across it, and the 4 um switch MPON needs 0.28 V. MPK, MNK
(0.07 V) and MPS are in triode.

The sweeps were run on copies of the ramp devices outside the worktree. The
delays below come from a nine-code copy of the earlier short bench (codes 0,
64 ... 448 and 511, schematic, the same marks, a kit flip-flop on ``out``) and
give the INL of those nine codes against their own least-squares line.

==========================================  =================  =================  =================
Circuit                                     typ_1p20V_27C      slow_1p14V_125C    fast_1p26V_m40C
==========================================  =================  =================  =================
today's ``dtc.sch``                         0.78 ps            1.30 ps            not run
``dtc_next.sch`` (below)                    0.86 ps            0.77 ps            0.85 ps
switches 8 um and 4 um, otherwise as next   not run            0.90 ps            not run
switches 32 um and 16 um, wells on sp       not run            2.56 ps            not run
cascodes on the ramp nodes                  4.96 ps            5.54 ps            not run
==========================================  =================  =================  =================

The flatter current halves the bow at slow and leaves it at typical, where the
bow of both circuits has the same shape (ends 0.7 to 0.9 ps low, middle 0.55
to 0.65 ps high). A transient of codes 0 and 511 at slow shows what remains.
With the current flat in DC, the current through the P switch still falls
from 162 uA at 0.19 V to 148 uA at 0.49 V while MPS delivers 162 to 166 uA.
This points to charge stored in the switch channel and in the comparator
gates, which acts as a capacitance that grows towards the crossing. Wider
switches, wells tied to the sources and cascodes on the ramp nodes all add
such capacitance, which fits each of them making the bow worse.

Fix
===

``cells/dtc/dtc_next.sch`` holds the ramp changes. It is not netlisted by
``make`` and today's ``dtc.sch`` stays in place, because the new ramp is not
better at every corner. It differs from today's schematic as follows.

* MPS and its diode MPD are 24 um wide (W/L 96 at 200 uA), MPK is 16 um with
  its well on ``xp``, and MPC is 3.2 um, so that MPS and MPK stay saturated
  up to the crossing at slow.
* The switches are 16 um (P) and 8 um (N) in two fingers, which shares their
  drain on the ramp node. MSP and MSN have two fingers for the same reason.
* MNOFF is driven from ``gox``, an inverter after ``god``, so that the N pair
  is make-before-break like the P pair.
* The comparator tails run from their own diode (``vbt``, fed by MP4), so
  that their kicks no longer reach the ramp sink through ``ibias``.
* ``vbp``, ``vbpc``, ``vbnc`` and ``vbt`` are decoupled with kit MIMs.

The dump path is still tied to the rails, and no replica was added. With
the switches in saturation over the start range, ``sp`` moved by about 40 mV
at switch-on in the transient at slow, alike for code 0 and code 511.

The table below compares both on the short bench
(schematic, ``signoff sim signoff/chargeramp.toml dtc --samples 0``). The
``dtc_next`` runs used its netlist in place of ``build/cells/dtc.spice``
(folder ``build/signoff/next_nominal``), and today's runs are those of
``build/signoff/final_typfast`` and ``build/signoff/new2_slow``.

=======================  ===============  ===============  ===============
Figure (today / next)    typ_1p20V_27C    slow_1p14V_125C  fast_1p26V_m40C
=======================  ===============  ===============  ===============
range_ps                 366.94 / 352.45  492.89 / 431.28  281.90 / 280.65
lsb_ps                   0.718 / 0.690    0.965 / 0.844    0.552 / 0.549
inl_ps                   1.204 / 1.084    1.862 / 1.329    0.900 / 1.059
inl_harmonic_ps          0.659 / 0.565    1.289 / 0.869    0.480 / 0.418
dnl_max_ps               0.308 / 0.280    0.495 / 0.404    0.262 / 0.739
superposition_error_ps   0.08 / 0.17      0.16 / 0.09      0.04 / 0.66
=======================  ===============  ===============  ===============

At fast the new ramp's INL is set by code 0 (−1.06 ps), and two single codes
stand out: check code 15 reads 0.66 ps late against its rebuilt delay and
code 272 about 0.5 ps early. Neither has been checked against a finer time
step.

Eight mismatch samples of ``dtc_next`` at slow (``--samples 8``, run from a
copy of the worktree with the same netlist swap, logs copied to
``build/signoff/next_slow_mc``) give an INL of 1.22 to 1.47 ps, all under the
1.5 ps row, and a largest harmonic of 0.71 to 1.02 ps, all over its 0.45 ps
row. The DTC's power at slow rises from 1.04 to 1.17 mW, because the sources
now deliver their full current.

At fast the same eight samples (``build/signoff/next_fast_mc``) give 0.60 to
1.91 ps and three of them miss the row. Sample 5 reads 1.91 ps at code 2,
where the bow at the code 0 end (−1.42 ps) adds to a bit 1 that is 0.5 ps
light. Sample 1 reads 3.53 ps because its code 56 is 3.7 ps late against its
neighbours, and its check code 63 misses its rebuilt delay by the same
amount. A copy of that sample's deck with codes 0, 48, 56, 64 and 511 alone
(outside the worktree) put code 56 0.3 ps off the line of its neighbours with
the 25 ps step and 0.1 ps off with a 5 ps step, so the 3.7 ps is a time-step
artefact of the long run and not of the circuit. Sample 5 and sample 8
(1.74 ps) have no such single code.
