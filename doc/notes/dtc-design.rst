============================
DTC: constant-slope design
============================

1. Design
=========

Two ramp nodes, ``rp`` and ``rn``, start from code-dependent voltages and run
towards each other. A cascoded PMOS source charges ``rp`` with 200 uA and a
matched, cascoded NMOS sink discharges ``rn`` with 200 uA, both mirrored from the
50 uA diode at ``ibias``. Each ramp node carries 0.17 pF of cap_cmim, so each
slope is about 1 V/ns and the two nodes close at 2 V/ns. The comparator fires
where they cross, at vdd/2 for every code.

The start voltages come from two 9-bit binary cap_cmim DACs (unit 2.13 fF, one
instance per bit, each side trimmed so that the edge term keeps the ratio
binary). Each DAC top plate (``dp``, ``dn``) and its ramp node form one floating
island while the DTC is idle. During reset the islands are clamped to vss and
vdd with every bottom plate at its reset level. After reset the bottom plates
follow the code, and charge sharing moves each island by vdd·C_sel/C_total, the
same amount on both sides and in opposite directions. Because the island only
tracks the bottom plates linearly, the code may change at any time before the
next input edge. At the rising edge of ``in`` the share switches open, so the
ramp continues on its own 0.2 pF and the slope at the crossing is the same for
every code. The DAC span is 0.3·vdd on each side, which gives an LSB of
vdd·C_unit/I, about 0.7 ps.

The comparator follows the thesis "Jitter Reduction on High-Speed Clock
Signals", Chapter 4, section 4.3. Two NMOS pairs see the ramps. Pair A is
balanced and pair B has its ``rp`` device twice as wide, a built-in input shift
that makes B fire first (about 20 ps earlier at typical). B switches the output NMOS off
and A then switches the output PMOS on, so the rising edge of ``out`` has no
crowbar. On reset the order reverses by itself. A weak keeper holds ``out``
between the two crossings, which gives the Schmitt hysteresis. Both ramp nodes
see the comparator only through a bootstrapped device (``rn``) or an off device
with a few fF of gate (``rp``), so the ramp capacitance stays flat over the DAC
span.

A kit flip-flop (``XFR``) starts the ramp on the rising edge of ``in``. The
comparator output sets a latch (``rst``) that clamps both islands, forces the
bottom plates to their reset level and clears the ramp flop. Three kit delay
gates end the reset after about 1.5 ns.

2. Ports
========

The ports are listed below in the subcircuit's order.

=============  =========  ============================================================
Port           Direction  Requirement
=============  =========  ============================================================
vdd            supply     1.2 V ±5 %
vss            supply     ground
in             input      CMOS clock, rising edge starts the ramp, high for at least 1 ns
code[8:0]      input      CMOS, may change until 1.5 ns after a rising edge of ``in``
out            output     CMOS, rises t0 + code·LSB after ``in``, high about 0.9 ns
ibias          input      50 uA into a diode NMOS, 0.52 V at typical
=============  =========  ============================================================

The code used at an edge of ``in`` is the one present 2 ns before it. The next
rising edge of ``in`` must come at least 5 ns after the previous one, so that
the reset and the precharge complete. At slow_1p14V_125C a 4.5 ns period
already moves single codes by up to 3 ps (see the note on bench time).
``out`` is sized for a kit flip-flop clock pin and a kit buffer.

3. Results
==========

The figures below come from the schematic, with the full 512-code deck (now
``benches/dtc_full.sp``; the sign-off bench ``benches/dtc.sp`` measures 78
codes and rebuilds the rest) run through ``signoff sim`` at each corner, the
bias cell feeding ``ibias``, and ``scripts/dtc_post.tcl``.

=======================  =============  ===============  ===============
Figure                   typ_1p20V_27C  slow_1p14V_125C  fast_1p26V_m40C
=======================  =============  ===============  ===============
range_ps                 367.07         492.65           282.16
lsb_ps                   0.7183         0.9641           0.5522
inl_ps                   1.127          2.048            0.877
inl_harmonic_ps          0.581          1.086            0.495
dnl_max_ps               0.178          0.966            0.668
code 0 delay             865.4 ps       1176.3 ps        645.2 ps
power                    1.25 mW        0.99 mW          1.56 mW
CPU time                 about 710 s    799 s            about 710 s
=======================  =============  ===============  ===============

The INL at slow misses the 1.5 ps row, and the LSB at slow is above the
0.90 ps budget. At every corner the INL is a smooth bow, largest at both ends
and in the middle. In a 2 ps run at typical the closing slope of the two ramps
at the crossing is 1.3 % steeper at code 0 than at code 511, which is enough
for a bow of about 1 ps. The bow has not been corrected yet.

The DNL at typical comes from the step at code 256. At slow, code 12 reads
about 0.95 ps early, and at fast codes 118, 134 and 168 read about 0.55 ps
early, while the other steps scatter by a few hundredths of a picosecond. These
single codes have not been checked against a finer time step, so the DNL at
slow and fast is an upper bound. The mismatch samples have not been run.

4. Comparator crossing order
============================

The output stage must never conduct from ``vdd`` to ``vss``. When the DTC
fires, the output NMOS gate (``gn``) must cross vdd/2 before the output PMOS
gate (``gp``), and at reset ``gp`` must cross before ``gn``. The bench
``benches/dtc_comparator.sp`` runs four warm-up edges, then code 0 and code
511, with a 5 ps step, and writes both leads for each code.
``scripts/dtc_comparator_post.tcl`` prints the smaller of each, which the rows
``dtc_comparator_set_order`` and ``dtc_comparator_reset_order`` hold above
zero. The results below are from the schematic
(``signoff sim signoff/chargeramp.toml dtc_comparator --samples 0``, run
folders ``build/signoff/cmp_typ`` and ``build/signoff/cmp_slowfast``).

=============  =============  ===============  ===============
Lead           typ_1p20V_27C  slow_1p14V_125C  fast_1p26V_m40C
=============  =============  ===============  ===============
set_lead_ps    40.78          58.87            29.85
reset_lead_ps  7.83           12.75            4.13
=============  =============  ===============  ===============

With the input skew of the two pairs swapped
(``tests/faults/dtc_comparator_order.patch``, applied to a copy of the
worktree) the typical run gives −41.58 ps and −28.53 ps and both rows fail.
The bench now also sweeps the islands slowly with the reset held off and
prints both thresholds and the hysteresis, which the row
``dtc_comparator_hysteresis`` holds above zero (see the note on the
level-shifted comparator attempt).
