=============================
DTC: run time of the bench
=============================

1. Cause
========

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

2. Fix
======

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

3. Levers measured on the present cell
======================================

After the ramp change (see the note on the INL at slow) the bench was run
again as it stands, through ``signoff sim signoff/chargeramp.toml dtc
--corner CORNER --samples 0`` (schematic, folders ``build/signoff/base_typ``,
``base_slow`` and ``base_fast``). Each lever below was then run with ngspice
on a copy of that deck, with the same model sections, cells and
``.spiceinit`` as the sign-off run (schematic, folders
``build/exp/runs/NAME_CORNER`` of this worktree). The machine carried 9 to
15 runnable jobs on 8 cores throughout, so CPU times are given for
comparison and time points for cost.

The table gives the reference figures.

======================  =============  ===============  ===============
Figure                  typ_1p20V_27C  slow_1p14V_125C  fast_1p26V_m40C
======================  =============  ===============  ===============
range_ps                352.46         431.33           282.74
lsb_ps                  0.6897         0.8441           0.5533
inl_ps                  0.5663         0.8342           0.6278
inl_harmonic_ps         0.2886         0.3815           0.4487
superposition_error_ps  0.08           0.20             0.22
wall time               5 min 14 s     6 min 23 s       8 min 52 s
CPU time                276 s          276 s            298 s
======================  =============  ===============  ===============

A copy of the deck that measures codes 0 to 7 at typical (``prof8``) shows
where the time goes. A measured period takes 285 time points and a warm-up
period 213. The 25 ps grid gives 200 of the 285, the sixteen marks add
about 65, and the two clock edges and the bit step add 4 to 8 each. Device
evaluation takes 91 % of the analysis time, at 3.3 iterations a point.

Every lever was judged against the reference run at the same corner, by the
delay of each of the 78 codes (within 0.05 ps) and the figures (within
0.02 ps). The results are listed below.

==============================================  ======  ===========  ==============================================================
Lever (run)                                     Corner  Time points  Result against the reference
==============================================  ======  ===========  ==============================================================
bits added alone (typical table, no run)        typ     —            code 504 misses its bit sum by 1.94 ps, code 255 by 0.50 ps
codes 16a + b (typical table, no run)           typ     —            code 264 misses 256 + 8 by 0.29 ps
maximum step 100 ps (``e1``)                    typ     17120        every code 14 ps late and outside its marks, 244 s of CPU
period 4 ns (``p4``)                            slow    —            first run reads code 0 at 1543.7 ps and an LSB of 0.135 ps
three warm-up edges (``c3``)                    typ     24176        code 0 0.09 ps late, every other code unchanged, INL 0.483
one coarse mark instead of four (``c2``)        typ     24027        code 360 0.11 ps early, code 400 0.06 ps late, INL 0.571
c2 and c3, first run on two edges (``c1``)      typ     23140        code 0 0.12 ps late, codes 264 to 496 up to 0.17 ps, INL 0.498
c1                                              slow    22842        code 0 0.55 ps late, the rest up to 0.49 ps early, INL 1.404
every mark 2 ps later (``m2``)                  slow    24488        every code 0.06 to 0.29 ps early, INL 0.874, harmonic 0.401
==============================================  ======  ===========  ==============================================================

Fewer codes cannot be used. The bits add in the start voltage, which the
DAC sets by charge sharing, but not in the delay. The misses follow the
products of the bits that are set, as a quadratic bow of delay against start
voltage would give. Fitted at code 504, such a bow predicts −0.50 ps at code
255 and −1.34 ps at code 448, which is what the table shows. A smooth
function of a weighted bit sum, fitted to all 78 codes, still leaves code
256 0.2 ps off, so the table keeps codes 0 to 7 and every 8th code.

The 4 ns period fails as it did on the earlier cell. Its first run reads
code 0 359 ps late and the span from code 0 to code 511 as 69 ps, so the
ramp has not recovered by the next edge at slow, and the run was stopped
there. The larger step moves the whole table and takes more
iterations a point, so it saves little CPU time. Three warm-up edges leave
code 0 unsettled, and code 0 sets the INL at typical. The coarse marks cost
about 2 % of the time points.

The ``m2`` run sets what the check can resolve. Moving every mark by 2 ps,
with nothing else changed, moves the slow table by 0.16 ps on average and
single codes by up to 0.29 ps. At slow the crossings already fall 2.3 to
4.0 ps ahead of the line through the first run's two delays, on which the
marks are placed. The first run reads code 0 at 1184.71 ps against
1180.95 ps in the measured run, as it comes on the fourth edge after three
edges of code 511. Any lever that moves the grid or the first run is
therefore bound to move the slow table by more than 0.05 ps, whether or not
the circuit changes.

No lever was adopted, and ``benches/dtc.sp`` is unchanged. A run took
3.4 to 8.9 minutes here (section 4) and 4.6 minutes in CI, against 2 minutes
in the issue. Centring the marks on the crossings (a first run whose code 0 follows
code 0) would make the grid the same at every code, but it would move the
slow figures by a few tenths of a picosecond and needs its own check against
a finer step.

4. Whole bench with mismatch
============================

The unchanged bench was run at every corner with its eight mismatch samples
(``signoff sim signoff/chargeramp.toml dtc -j 2``, schematic, folder
``build/signoff/final_mc``). The 27 runs took 69 min 46 s of wall time two
at a time and 102 min 52 s of CPU in all. A run took 206 s to 519 s of
wall time, and a sample run about 180 s to 240 s of CPU. The machine load
fell from about 14 to 7 during the run. The table gives the nominal figures and the spread
of the samples.

=====================================  ===============  ===============  ===============
Figure                                 typ_1p20V_27C    slow_1p14V_125C  fast_1p26V_m40C
=====================================  ===============  ===============  ===============
range_ps, nominal                      352.46           431.33           282.74
range_ps, lowest sample                340.96           420.05           273.65
lsb_ps, nominal                        0.6897           0.8441           0.5533
inl_ps, nominal                        0.566            0.834            0.628
inl_ps, samples                        0.483 to 1.079   0.574 to 0.976   0.407 to 0.843
inl_harmonic_ps, nominal               0.289            0.382            0.449
inl_harmonic_ps, samples               0.250 to 0.318   0.252 to 0.453   0.138 to 0.505
superposition_error_ps, nominal        0.08             0.20             0.22
wall time of a run                     333 s to 519 s   216 s to 487 s   206 s to 359 s
=====================================  ===============  ===============  ===============

The superposition row is missed at fast (0.22 ps, code 15), and the
harmonic row by fast sample 5 (0.505 ps) and slow sample 2 (0.453 ps). The
other rows are met. The longest run measured was 532 s (``base_fast``), so
the bench's time limit is set to 14 minutes.
