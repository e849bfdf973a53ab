PFD reset pulse longer than its window
======================================

The first schematic placed four kit inverters with 38 fF loads behind the
NAND and gave a reset pulse of 789 ps at typical. With the NAND driving
``RESET_B`` directly the pulse is still 378 ps (``benches/tb_pfd.sp``,
typical, schematic), because the reset-to-Q delay of ``sg13g2_dfrbp_1`` is
290 ps by itself. ``sg13g2_dfrbp_2`` was tried and is slower (396 ps).

The delay chain was removed. The 150 to 250 ps window cannot be met with the
kit flip-flop and needs a flip-flop of own transistors with a faster reset, or
a wider window in the loop budget (the static phase offset grows with it).
