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
Offset, code 0      -11.9 ps  -17.9 ps  -7.3 ps
Offset, code 32     1.2 ps    2.4 ps    1.1 ps
Offset, code 63     13.6 ps   21.6 ps   8.6 ps
Trim range          25.4 ps   39.5 ps   15.9 ps
Resolution, 0.1 ps  0.63 ns   0.93 ns   0.43 ns
==================  ========  ========  ========

The flip point is found by bisection to 0.02 ps. The trim range follows the
strength of the trim-node driver, from 15.9 ps at the fast corner to 39.5 ps
at the slow corner, so the step per code spans 0.25 to 0.63 ps. At the fast
corner the range covers only -7.3 to +8.6 ps. Mismatch has not been
simulated.
