outbuf: CML-to-CMOS output buffer
=================================

1. Design
---------

Each tank input is AC-coupled through 54 fF of cap_cmim to the gate of an
NMOS differential pair, biased through 21 kOhm rppd resistors from a divider
near 0.9 V. The pair carries 1.6 mA, mirrored 32 to 1 from the diode that
terminates ``ibias``, into 820 Ohm rppd loads. Each pair output drives its
own inverter chain of four stages (NMOS 4, 8, 16 and 30 um). Stage 1 is
AC-coupled through 121 fF and held at its trip point by a 21 kOhm feedback
resistor. Stage 2 is DC-coupled. Stages 3 and 4 are AC-coupled again through
150 and 294 fF and held at their trip points by 4.2 and 2.1 kOhm feedback
resistors, so the output mean sits at the trip point of the last stage at
every corner. The two chains are not cross-coupled. ``outp`` is in phase
with ``inp``.

2. Ports
--------

The ports are listed below in subcircuit order.

======  =========  =========================================================
Port    Direction  Description
======  =========  =========================================================
vdd     inout      1.2 V supply
vss     inout      ground
inp     input      tank, 1.0 to 1.4 V peak differential, any common mode
inn     input      tank, complement of ``inp``
outp    output     CMOS clock into 200 fF
outn    output     CMOS clock into 200 fF, complement of ``outp``
ibias   input      50 uA from the bias cell into a diode NMOS (0.48 V typical)
======  =========  =========================================================

3. Results
----------

The figures below come from the schematic with ``benches/tb_outbuf.sp``, a
1.2 V peak differential sine at a common mode of 0.8 V through 100 Ohm per
side, and 200 fF of cap_cmim on each output. They were taken with
``signoff sim signoff/chargeramp.toml outbuf --corner CORNER --samples 0
--out build/signoff/final_outbuf_CORNER``. The duty cycle is that of the
output farther from 50 %, over ten cycles after 4 ns. The skew is the larger
of the two crossings of opposite edges. Edges are 20 to 80 % of the supply on
``outp``, and the swing is that of ``outp`` over the same cycles. The input
capacitance is the small-signal value at 4.5 GHz with the pair balanced.
Power includes the bias cell.

=====================  ==========  ==========  ==========
Figure                 typical     slow        fast
=====================  ==========  ==========  ==========
Duty cycle, 4.5 GHz    50.5 %      50.4 %      50.5 %
Duty cycle, 4.4 GHz    50.5 %      50.4 %      50.5 %
Duty cycle, 4.6 GHz    50.6 %      50.4 %      50.5 %
Skew, 4.5 GHz          1.1 ps      0.5 ps      -1.2 ps
Rise and fall          34, 34 ps   61, 63 ps   22, 23 ps
Swing, 4.6 GHz         1.20 V      0.85 V      1.27 V
Power, 4.6 GHz         9.1 mW      6.4 mW      10.9 mW
Input capacitance      19.4 fF     19.2 fF     19.2 fF
=====================  ==========  ==========  ==========

At the slow corner (ss, 1.14 V, 125 C) the output swings 0.13 to 0.98 V at
4.6 GHz and does not reach the rails. The attempts that led to this design
are in ``outbuf-every-corner.rst``.
