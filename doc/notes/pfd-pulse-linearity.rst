PFD pulse difference larger than the phase offset
=================================================

With the rising-edge trim built from a NOR of ``b`` and its delayed copy,
followed by a pass gate and inverters, the up and dn widths differed by 108 to
121 ps for a 100 ps offset (``benches/tb_pfd.sp`` transcribed to a test
subcircuit, schematic, all three corners). The output of the later detector
rises only one stage delay before its reset edge arrives, so its nodes are
still moving when the falling edge passes. The large PMOS of the output NOR
then loaded its input with a gate capacitance that depended on the state of
the stack, and the later pulse came out up to 20 ps shorter than the earlier
one.

The final gates were made small (a NAND and a NOR of 1 um and 2 um devices)
and each drives a 1.5/3 um inverter. Their inputs come from inverters of
1/2 um, not from a pass gate. The difference is now within 1 ps of the offset
at typical and the fast corner and within 3 ps at the slow corner.
