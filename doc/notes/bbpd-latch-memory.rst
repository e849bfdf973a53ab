bbpd: decision depends on the previous one
==========================================

The first flop drove a NAND set-reset latch straight from the StrongARM
outputs. The gate capacitance of a NAND input depends on the latch state, so
the two latch outputs loaded the sense amplifier unequally, and the flip point
moved with the previous decision. With ``q`` at 1 beforehand, a ``d`` edge
0.1 ps later than the flip point found from ``q`` at 0 was still read as early
(``benches/tb_bbpd.sp``, typical, schematic).

The StrongARM outputs now drive two equal inverters, which are both low
during precharge whatever the latch holds, and those drive a NOR latch. Both
resolution cases of the testbench then give the expected output.
