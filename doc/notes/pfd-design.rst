pfd: tri-state phase-frequency detector
=======================================

1. Design
---------

Each input clocks a dynamic flip-flop of own transistors. A node ``a`` is
precharged while the clock is low, and the rising clock edge discharges the
state node ``b`` through a two-NMOS stack. A weak inverter pair holds ``b``,
so a missing edge on the other input leaves the output asserted for as long
as needed. ``b`` is active low, and ``up`` is asserted while the ref flop is
set.

When both flops are set, a NAND of their ``q`` nodes pulls ``rsb`` low. The
edge passes a 14 kOhm rppd into the drain junction of an off NMOS, and an
inverter squares it into ``rst``, which clears ``a`` in both flops and
releases ``b``.

Each output pair is made by a NAND and a NOR, each followed by a 1.5/3 um
inverter. One input of each gate is the flop state and the other is the same
state delayed by five minimum inverters, so the outputs rise late but fall
with the flop. This takes a gate-delay term off every pulse, which cancels
most of the gate delay in the reset loop and keeps the reset pulse within its
window at every corner. A pass gate matches the two complementary paths, and a
weak inverter pair between ``up`` and ``upb`` (and ``dn`` and ``dnb``)
aligns the edges. The schematic is drawn in rows: each flop with its pass
gate, the two delay chains with their output gates, and the reset gate with
its RC delay.

2. Ports
--------

The ports are listed below in subcircuit order.

=====  =========  ============================================================
Port   Direction  Description
=====  =========  ============================================================
vdd    inout      1.2 V supply
vss    inout      ground
ref    input      reference from a kit buffer, rising edge active, 2 um of gate
fb     input      DTC output, rising edge active, 2 um of gate
up     output     high while the reference leads, drives a pump gate and wire
upb    output     complement of ``up``, aligned within 15 ps
dn     output     high while fb leads, drives a pump gate and wire
dnb    output     complement of ``dn``, aligned within 15 ps
=====  =========  ============================================================

3. Results
----------

The figures below come from the schematic with ``benches/tb_pfd.sp``. Both
inputs are driven by ``sg13g2_buf_4`` from 50 Ohm sources with 60 ps edges at
150 MHz, and each output is loaded by the kit NAND2 or NOR2 that the pump
uses. Widths are taken at half the supply on the third edge. The reset pulse
is the width of ``up`` and ``dn`` with aligned inputs. The hold time is the
width of ``dn`` when the reference skips one edge.

===================================  =========  =========  =========
Figure                               typical    slow       fast
===================================  =========  =========  =========
Reset pulse                          202.1 ps   238.7 ps   163.5 ps
up width, fb leads 100 ps            189.8 ps   221.6 ps   154.5 ps
dn width, fb leads 100 ps            290.6 ps   323.9 ps   254.9 ps
up width, fb lags 100 ps             292.0 ps   324.9 ps   256.7 ps
dn width, fb lags 100 ps             191.5 ps   223.0 ps   156.4 ps
Difference, fb leads 100 ps          100.8 ps   102.3 ps   100.4 ps
Difference, fb lags 100 ps           100.5 ps   101.9 ps   100.3 ps
Difference, fb leads 1 ps            0.89 ps    0.88 ps    0.89 ps
Difference, fb leads 5 ps            4.97 ps    5.05 ps    4.95 ps
dn hold, one reference edge missing  6.88 ns    6.92 ns    6.84 ns
Complementary skew, worst edge       4.3 ps     6.4 ps     5.0 ps
===================================  =========  =========  =========

The reset pulse must lie within 150 to 250 ps at every corner, so that both
pump currents are fully on at lock. The RC term grows with the rppd and
junction corners, and the remaining gate term makes the slow corner the
longest. Mismatch has not been simulated.
