Oscillator drift after start-up, gate reference and vctrl
=========================================================

1. Failure
----------

The loop bench's all-transistor run at typical ended 18.3 ps from its lock
point, because the oscillator moved by about 195 ppm through the run
(``loop-first-lock-drift.rst``). The testbench ``benches/tb_vco_settle.sp``
kicks the tank at 0.1 ns on band 19 with vctrl fed from 0.575 V through
1 kOhm, and its post now gives the frequency error of an 8-period window
against the run's last 40 periods. With the reference of 250 uA the error
5 ns after the kick was far above 20 ppm at every corner (section 4).

2. Cause
--------

Two nodes move after the kick. Their share was found with diagnostic copies
of the testbench at typical (40 ns, reference window at 37.8 ns, run with
``tclsh scripts/rundeck.tcl``). Some of them hold the reference's outputs on
ideal sources at their running levels or feed vctrl through 10 Ohm. These
exist only to split the causes and are not kept.

As the swing builds up, the varactor gates take up charge through CC1 to
CC4, and it is drawn through RB1 to RB4 from ``vgate`` and ``vgatelow``. The
mean of ``vgate`` fell by 24 mV within 1 ns (1.033 V against 1.057 V) and
that of ``vgatelow`` by 19 mV. Both recovered with a time constant of about
1.7 ns and were still 2.7 and 2.1 mV low at 5 ns. The stack of three NMOS
diodes at 250 uA looks like roughly 0.75 kOhm from ``vgate``, and the node
carries about 2.3 pF (CR, MPR's drain and, through RB1 and RB2, the gate
nodes). The beta multiplier's ``pref`` and ``nref`` moved by under 3 mV.

The varactor channels also push charge into ``vctrl``. It returns through
the testbench's 1 kOhm and about 1.6 pF on ``vctrl`` inside the cell, mostly
CV (0.94 pF), so ``vctrl`` rose by 3 to 5 mV and decayed with a time
constant of about 1.6 ns. A slow gate reference drags this node as well.
``vctrl`` was 1.9 mV high at 5 ns with the old reference and 0.6 mV high with
ideal gate sources. The errors at 5 ns of the diagnostic runs are listed
below.

==========================================  ===============
Diagnostic run (typical)                    Error at 5 ns
==========================================  ===============
Cell as it was                              +212.5 ppm
Gate nodes on ideal sources                 +17.5 ppm
vctrl through 10 Ohm                        +115.1 ppm
Both                                        -13.3 ppm
Stack at 1 mA                               +38.7 ppm
Stack at 1 mA, vctrl through 10 Ohm         -10.6 ppm
Stack at 1 mA, CV at 0.24 pF                +15.4 ppm
==========================================  ===============

The remaining -13 ppm with both nodes held comes from the rest of the tank
(the loads' input bias, the bank nodes and the amplitude), which settles
with a time constant near 2 ns.

3. Fix
------

The changes to the cell are listed below.

===============  ======================  ======================
Device           Before                  After
===============  ======================  ======================
MPR              m 10 (250 uA)           m 40 (1 mA)
MR1, MR2, MR3    W 100 um, ng 10         W 400 um, ng 40
CV               25 x 25 um (0.94 pF)    12.5 x 12.5 um (0.24 pF)
===============  ======================  ======================

The stack keeps its current density, so ``vgate`` and ``vgatelow`` keep
their levels and their drift with temperature, and its impedance falls by
about four. A source follower on each output was considered, but at the
same current it gives about the same output impedance, needs a matched
level shift for ``vgate`` and adds a Vgs offset that moves with the corner.
CV only has to hold the varactor's non-quasi-static model to a usable time
step, and the loop filter's 6 pF sits on ``vctrl`` in the loop.

The stack adds 750 uA at typical (30 more copies of the 25 uA reference),
rising with the reference to about 1.1 mA at 125 C. From two diagnostic runs
with the cell's supply measured alone, the cell draws 6.9 mA at typical
(8.3 mW) against 6.2 mA (7.4 mW) before, above the 5 mW of the architecture's
budget, which the core's 5.2 mA already exceeded.

4. Results
----------

Each window is one ``meas`` of the 8-period span, which ngspice keeps to
seven digits (1 fs, about 0.6 ppm). The testbench's earlier figures were
computed from absolute crossing times kept to 10 fs at 58 ns, about 11 ppm.
Single windows have read 18 to 29 ppm off both neighbours, so the reference
spans the 40 periods from 52 ns. ``settle_ppm`` is the largest error of the
windows from 5 ns to 49 ns, 1 ns apart.

The figures come from the schematic, run with ``tclsh scripts/rundeck.tcl
benches/tb_vco_settle.sp CORNER`` and the post ``scripts/vco_settle_post.tcl``
in the run folder (``build/diag/settle_before3_CORNER`` with the previous
cell, ``build/diag/settle_after_CORNER`` with this one). They are listed
below.

================  ============  ============  ============  ============  =============
Corner            5 ns before   5 ns after    10 ns before  10 ns after   f_final (GHz)
================  ============  ============  ============  ============  =============
typ_1p20V_27C     +213.8 ppm    +15.5 ppm     +24.4 ppm     -0.6 ppm      4.5999
slow_1p14V_125C   +132.3 ppm    +17.5 ppm     +13.2 ppm     -0.4 ppm      4.4923
fast_1p26V_m40C   +186.0 ppm    +6.5 ppm      +19.2 ppm     +3.6 ppm      4.7291
================  ============  ============  ============  ============  =============

After the change ``settle_ppm`` is 17.8, 17.5 and 6.5 ppm. At typical it
comes from the window at 14 ns, which reads -17.8 ppm while its neighbours
read under 1 ppm. The same window reads -17.6 ppm with the previous cell, so
it is not the reference. The runs took 235, 217 and 264 s of wall time on a
shared machine.

The oscillator's own rows, run with ``signoff sim signoff/chargeramp.toml vco
--corner CORNER`` (run folders ``build/signoff/vco_ref_typ``, ``_slow`` and
``_fast``), are listed below with the limits of the project's rows.

==========================  =========  =========  =========  ===========
Figure                      typ        slow       fast       Limit
==========================  =========  =========  =========  ===========
Lowest frequency (GHz)      4.217      4.096      4.351      at most 4.4
Highest frequency (GHz)     4.932      4.832      5.057      at least 4.6
Band overlap (MHz)          71.1       67.9       75.9       at least 10
Band step over span         0.203      0.213      0.186      at most 1/3
Gain ratio                  1.40       1.32       1.59       at most 2
Gain at lock (MHz/V)        202        199        196
Pushing, band 16 (MHz/V)    -108.4     -150.4     -37.5
Tank device stress (V)      1.372      1.293      1.386      at most 1.65
==========================  =========  =========  =========  ===========

The gain ratio at fast rose from the datasheet's 1.49 to 1.59. The temperature bench
(``signoff sim ... vco_temperature``, run folders
``build/signoff/vco_temperature_ref_CORNER``), with band search at
``vmid`` + 0.1 V, gives a window margin of -85.1, -96.9 and -46.4 mV against
-92.8, -104.2 and -58.3 mV in the datasheet's CI run, so that row still
fails. A copy of that bench with band search at ``vmid`` (run with
``tclsh scripts/rundeck.tcl``, outside CI) gives +31.4, +19.9 and +77.7 mV
against the datasheet's +29, +21 and +71 mV.

5. Open
-------

The 20 ppm at 5 ns depends on the source that feeds ``vctrl``. In the loop
the charge pushed into ``vctrl`` stays on the filter. From the charge seen
here, near 10 fC, that is about 1 mV on C2 and the cell, which leaks into C1
with a time constant near 35 ns. The loop bench was not run with this cell.
