PFD reset pulse outside its window
==================================

The first detector used two ``sg13g2_dfrbp_1`` flip-flops and a NAND2 on
their reset. Its reset pulse was 378.6 ps at typical (``benches/tb_pfd.sp``,
schematic), because the reset-to-Q delay of the kit flip-flop is 290 ps by
itself. A four-inverter delay in the reset path gave 789 ps, and
``sg13g2_dfrbp_2`` was slower (396 ps).

The flip-flops were replaced by dynamic flip-flops of own transistors, reset
through a NAND, a 14 kOhm rppd and an inverter. The pulse was then short
enough, but gate delays alone differ by a factor of two between the slow and
the fast corner, against 1.67 for the 150 to 250 ps window. An RC delay with
a plain inverter threshold still spread by about 1.6 over the corners, and
the MOS threshold voltage hardly moves between them (0.41, 0.40 and 0.40 V at
1 uA), so a threshold detector gives no compensation either.

The rising edge of each output is therefore delayed by a chain of five
minimum inverters, while its falling edge is not. The chain takes a
gate-delay term off the pulse, which cancels most of the gate delay in the
reset loop and leaves the RC term. The pulse is now 150 to 250 ps at every
corner, with the figures in note "pfd: tri-state phase-frequency detector".
