=================================
DTC: short bench above 2 minutes
=================================

Cause
=====

The short bench (``benches/dtc.sp``) must finish in 2 minutes, and it took
3 min 39 s at typical (203 s of CPU, run ``build/signoff/base_typ``,
schematic). Its cost is set by the number of time points, about 330 in
every 5 ns period, at about 7 ms each. The 25 ps maximum step gives 200 of
them, and the marks, the bit steps and the clock edges give the rest. The
following changes were tried on copies of the deck that measure codes 0 to
15 at typ_1p20V_27C (schematic, outside the worktree).

=========================================  ===========  ==========================================
Change                                     Time points  Codes 0 to 15
=========================================  ===========  ==========================================
none (25 ps, trapezoidal, 12 fine marks)   7500         steps 0.722 to 0.748 ps
maximum step 40 ps                         5621         code 12 reads 2.4 ps early
maximum step 50 ps                         5097         code 8 reads 2.4 ps early
Gear method, 35 ps and 50 ps               6534, 6178   steps from 0.67 to 1.78 ps
``reltol=3e-3 vntol=1e-5``                 7500         6 % fewer iterations, 7 % less CPU
``trtol=20``                               7500         no change
KLU solver                                 7501         no change in CPU time
6 fine marks 8 ps apart                    7025         steps within 0.01 ps of the reference
no fine marks                              6612         LSB 1.6 % high
=========================================  ===========  ==========================================

The six-mark spacing was then run over the whole bench (``build/signoff/new_typ``),
where code 264 read 0.55 ps off its neighbours, so the twelve 4 ps marks stay.

A shorter clock period fails at slow_1p14V_125C. With 4.5 ns the nine codes
0, 64 ... 448 and 511 moved by up to 3 ps against a 5 ns run, and with 4 ns
every code fell outside its marks (code 0 read 1582 ps instead of 1176 ps).
The cell therefore does not meet its stated 4 ns minimum period at slow,
because the reset and the precharge both follow a decision that ends up to
1.67 ns after the edge.

Fix
===

The bench now keeps the 5 ns period, the 25 ps step and the marks, and saves
where the figures do not move:

* The first run warms up on three edges instead of six.
* Four of the seven check codes from 9 to 15 are dropped (9, 12 and 15 stay),
  which leaves 78 measured codes.
* The PFD flip-flop and the kit buffer on ``out`` are replaced by the four
  gates that ``out`` drives in the loop (the N and P gates behind ``fb`` of
  the PFD and ``d`` of the BBPD).

Run side by side at typ_1p20V_27C from copies of their sign-off folders, the
earlier deck took 26270 time points and 282 s of CPU and the present one 24552
time points and 206 s, so the flip-flop that no longer loads ``out`` saved
most of it. Through ``signoff sim`` the present bench took 3 min 33 s at typical
and fast (two runs side by side, ``build/signoff/final_typfast``) and 3 min
28 s at slow (``build/signoff/new2_slow``). The 2 minute target is not met. It needs about
half the time points or half the devices, which only the cell can give: a
reset and precharge that fit in 4 ns would save a fifth, and the DAC drivers
and the ramp flip-flop hold about 40 % of the transistors that the bench
simulates.
