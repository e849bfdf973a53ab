outbuf: CML-to-CMOS output buffer
=================================

1. Design
---------

Each tank input is AC-coupled through 54 fF of cap_cmim to the gate of an
NMOS differential pair, biased through 21 kOhm rppd resistors from a divider
near 0.9 V. The pair carries 1.6 mA, mirrored 32 to 1 from the diode that
terminates ``ibias``, into 820 Ohm rppd loads. Each pair output is AC-coupled
again into an inverter held at its own trip point by a 21 kOhm feedback
resistor, followed by three inverters tapering to 44/88 um. Cross-coupled
inverters on the stage-2 and stage-3 outputs hold the two chains
complementary. ``outp`` is in phase with ``inp``.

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
side, and 200 fF of cap_cmim on each output. The duty cycle is that of the
output farther from 50 %, over ten cycles after 4 ns. The skew is the larger
of the two crossings of opposite edges. Edges are 20 to 80 % on ``outp``. The
input capacitance is the small-signal value at 4.5 GHz with the pair balanced.

=====================  ==========  ========  ==========
Figure                 typical     slow      fast
=====================  ==========  ========  ==========
Duty cycle, 4.5 GHz    50.8 %      fails     51.2 %
Duty cycle, 4.4 GHz    50.9 %      fails     51.2 %
Duty cycle, 4.6 GHz    48.2 %      fails     51.2 %
Skew, 4.5 GHz          0.0 ps      fails     -2.5 ps
Rise and fall          25, 23 ps   fails     16, 15 ps
Power                  11.6 mW     fails     14.5 mW
Input capacitance      19.9 fF     19.6 fF   19.6 fF
=====================  ==========  ========  ==========

At the slow corner (ss, 1.14 V, 125 C) the inverter chain does not toggle at
4.5 GHz and the testbench reports an error instead of figures. The buffer
therefore does not yet meet its duty-cycle limits at that corner.
