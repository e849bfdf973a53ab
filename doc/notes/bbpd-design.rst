bbpd: bang-bang retiming flop
=============================

1. Design
---------

Both inputs pass through matched four-inverter paths. The clock path carries
the trim bank on its second node, a 6-bit binary bank of series cap_cmim pairs
whose lower unit is shorted by an NMOS switch when its bit is set. The data
path carries an identical bank wired to code 32, so the two paths match at the
nominal code and drift together over the corners. The delayed clock fires a
StrongARM sense amplifier that compares the data path against a reference at
0.8 of the supply (rppd divider). Its outputs drive two equal inverters and a
NOR set-reset latch, and a two-inverter buffer drives ``q``.

``q`` is 1 when ``d`` rose before the delayed clock edge. It changes within
about 0.6 ns of the rising ``clk`` edge at typical and holds until the next
rising edge, so it is stable at the falling edge of the reference.

2. Ports
--------

The ports are listed below in subcircuit order.

=========  =========  ======================================================
Port       Direction  Description
=========  =========  ======================================================
vdd        inout      1.2 V supply
vss        inout      ground
d          input      DTC output, CMOS rising edge (2/4 um inverter load)
clk        input      reference from a kit buffer, CMOS (2/4 um inverter load)
trim[5:0]  input      static CMOS code, 32 nominal, higher code delays the clock
q          output     CMOS decision, drives a kit flop input
=========  =========  ======================================================

3. Results
----------

The figures below come from the schematic with ``benches/tb_bbpd.sp``. The
offset is the time of ``d`` minus that of ``clk`` at the cell pins, both at
half the supply, where ``q`` flips. The resolution time runs from ``clk`` at
half the supply to ``q`` at half the supply, with ``d`` 0.1 ps from the flip
point on the side that makes ``q`` change.

==================  ========  ========  ========
Figure              typical   slow      fast
==================  ========  ========  ========
Offset, code 0      -20.5 ps  -31.3 ps  -12.3 ps
Offset, code 32     1.0 ps    2.0 ps    0.7 ps
Offset, code 63     21.5 ps   34.0 ps   13.6 ps
Trim range          42.0 ps   65.3 ps   26.0 ps
Step per code       0.67 ps   1.04 ps   0.41 ps
Resolution, 0.1 ps  0.66 ns   0.97 ns   0.45 ns
==================  ========  ========  ========

The flip point is found by bisection to 0.02 ps. The trim range follows the
strength of the trim-node driver, so the step per code spans 0.41 to 1.04 ps
over the corners. The trim and matching banks use 1.6 um cap_cmim units,
which keep at least 12 ps of reach on each side of zero at the fast corner.
With the first 1.2 um units the fast corner reached only -7.3 to +8.6 ps.
``scripts/bbpd_post.tcl`` turns the offsets at codes 0 and 63 into the reach
on each side (rows ``bbpd_trim_early`` and ``bbpd_trim_late``). The runs are
``signoff sim signoff/chargeramp.toml bbpd --corner CORNER --samples 0``
into ``build/signoff/final_bbpd_CORNER``. Mismatch has not been simulated.
