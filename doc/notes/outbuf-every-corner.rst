outbuf: toggling at every corner
================================

1. Cause
--------

At the slow corner (ss, 1.14 V, 125 C) a five-stage ring of kit inverters
loaded by their own size runs at 2.8 GHz, against 4.0 GHz at typical and
5.5 GHz at the fast corner (scratch deck, 4/8 um lv devices). An inverter at
fanout 2 therefore cannot complete a transition in the 109 ps half period at
4.6 GHz, and even a full-swing square into a 2, 4, 8, 16, 24 um chain left
the last stage swinging 0.22 to 0.91 V. Every stage of the previous chain
lost swing, and because the later stages were DC-coupled, the unequal rise
and fall also moved the mean of each node until the output no longer crossed
half the supply. The cross-coupled inverters on the stage-2 outputs made it
worse, because with a partial swing they held both chains in one state
(stage-2 output 0.02 to 0.48 V with them, 0.13 to 0.69 V without).

2. Fix
------

The chain accepts a partial swing at the slow corner and recentres it before
each stage that sets the duty cycle. Stages 3 and 4 are AC-coupled (150 and
294 fF of cap_cmim) and each holds its input at its own trip point through an
rppd resistor from its output (4.2 and 2.1 kOhm). The output mean therefore
sits at the trip point of the output stage, and the duty cycle at half the
supply follows from the tank crossing rather than from the edge rates. The
resistors are small enough for the bias to settle before the bench's 4 ns
window opens (at slow the duty cycle is within 0.15 % of its 8 ns value at
4 ns). The cross-coupled pairs are removed. The coupling into stage 1 grew
from 63 to 121 fF and now passes 85 % of the pair swing. Stages 2 and 3 have
PMOS at 1.5 times the NMOS, which saved 0.3 mW at the fast corner against a
ratio of 2 with the same swing at slow, and the output stage is 30/60 um.
The CML pair, its bias and the input network are unchanged.

3. Attempts
-----------

Each variant below was a netlist edit of ``outbuf`` in a scratch deck with
the bench's tank drive and loads and the bias cell, run at 4.6 GHz only, with
figures from ``scripts/outbuf_post.tcl`` over ten cycles after 4 ns. The duty cycle is that of the worse output and
the power includes the bias cell. All figures come from the schematic-level
netlist.

==================================================  =========================  ===============  ===============
Variant                                             slow                       typical          fast
==================================================  =========================  ===============  ===============
Previous design (signoff runs)                      no edge                    48.2 %, 11.6 mW  51.2 %, 14.5 mW
Stage-2 cross-coupled pair removed                  no edge                    44.5 %, 11.2 mW  50.4 %, 14.2 mW
Pair removed, chain 4/8/16/24 um, 3 um output pair  no edge, outp 0 to 0.64 V  49.4 %, 10.6 mW  50.6 %, 12.7 mW
Output stage AC-coupled, 21 k bias                  58.6 %, 1 missed           54.0 %, 9.2 mW   53.2 %, 11.1 mW
Stages 3 and 4 AC-coupled, 21 k bias                40.7 %, 1 missed           48.9 %, 8.9 mW   50.1 %, 10.7 mW
Same, 216 and 384 fF coupling, no output pair       41.1 %                     49.2 %           50.8 %, 10.5 mW
Same, 5.2 k bias                                    48.5 %                     50.5 %, 8.9 mW   50.6 %, 10.7 mW
Same, 2 um cross-coupled pair on the outputs        48.3 %                     50.4 %           50.6 %, 11.1 mW
2.1 k bias, 150 and 294 fF, output 30/60 um         50.0 %, 0.19 to 0.92 V     50.4 %, 9.2 mW   50.5 %, 11.3 mW
Larger stages 3 and 4 (20/40 and 36/72 um)          50.0 %, 0.21 to 0.90 V     50.6 %           51.0 %, 11.9 mW
Stage 4 DC-coupled again (stage 3 recentred only)   57.4 %                     52.5 %           51.5 %, 11.8 mW
CML tail 80 units, 620 Ohm loads                    49.9 %, 0.18 to 0.94 V     50.3 %           50.5 %, 11.8 mW
Output stage 34/68 um, 384 fF coupling              50.3 %, 0.11 to 0.99 V     50.5 %           50.5 %, 11.3 mW
Chosen (section 2)                                  50.4 %, 0.13 to 0.98 V     50.6 %, 9.1 mW   50.5 %, 10.9 mW
==================================================  =========================  ===============  ===============

The 21 kOhm bias networks of the fourth to sixth rows were still settling
when the figures were taken, which is why those duty cycles scatter. With
5.2 kOhm and a 30/60 um output stage the duty cycle of outp at slow still
moved from 48.3 % in the window from 4 ns to 50.2 % from 8 ns. Larger
inverters after stage 2 gave less swing at the slow corner, not more,
because stages 1 and 2 could not drive them. Keeping stage 4 DC-coupled
moved the duty cycle to 57 % at slow, so the recentring of the output stage
is what sets the duty cycle.

4. Results
----------

The chosen design was drawn in ``cells/outbuf/outbuf.sch`` and run with
``signoff sim signoff/chargeramp.toml outbuf --corner CORNER --samples 0
--out build/signoff/final_outbuf_CORNER`` (schematic). The table gives the
rows and the bench's other figures.

=============================  =========  =========  =========
Figure                         typical    slow       fast
=============================  =========  =========  =========
Duty cycle, worse output       50.56 %    50.37 %    50.55 %
Skipped cycles, 4.6 GHz        0          0          0
Power with the bias cell       9.11 mW    6.41 mW    10.93 mW
Duty cycle, 4.4 and 4.5 GHz    50.5 %     50.4 %     50.5 %
Skew, 4.5 GHz                  1.1 ps     0.5 ps     -1.2 ps
Rise and fall, 4.5 GHz         34, 34 ps  61, 63 ps  22, 23 ps
Swing of outp, 4.6 GHz         1.20 V     0.85 V     1.27 V
Input capacitance              19.4 fF    19.2 fF    19.2 fF
=============================  =========  =========  =========

The output does not reach the rails at the slow corner (0.13 to 0.98 V at
4.6 GHz). The input capacitance is 0.5 fF below that of the previous design
at typical.

The same netlist was also run in the scratch deck at 4.6 GHz outside the
sign-off corners. At ss, -40 C and 1.14 V the duty cycle was 50.96 %, the
power 5.86 mW and the swing 0.18 to 0.93 V. At ff, 125 C the duty cycle was
50.73 % at 1.14 V (8.8 mW) and 50.53 % at 1.26 V (11.4 mW). With a tank of
1.0 and 1.4 V peak differential at the slow and fast corners the duty cycle
of the worse output stayed between 50.31 and 50.57 % and the power between
6.27 and 10.94 mW.

The oscillator bench was rerun with this buffer on its tank (``signoff sim
signoff/chargeramp.toml vco --corner CORNER --samples 0 --out
build/signoff/every_vco_CORNER``, schematic). Its band edges moved by at most
2 MHz and its overlap by 0.2 MHz from the datasheet values. The table gives
the new figures. The gain-ratio row misses as before.

=============================  =========  =========  =========
Figure                         typical    slow       fast
=============================  =========  =========  =========
Lowest frequency               4.196 GHz  4.069 GHz  4.337 GHz
Highest frequency              4.907 GHz  4.794 GHz  5.035 GHz
Smallest band overlap          73.9 MHz   72.0 MHz   72.0 MHz
Largest over smallest gain     10.5       5.9        9.3
=============================  =========  =========  =========

Broken copies of the netlist fail the rows at the slow corner. With the
stage-4 feedback resistor of ``outp`` open the duty cycle is 18.2 %. With
that resistor tied to ``vdd``, or with the NMOS of the ``outn`` output stage
cut to 3 um, no output edge appears.

5. Not covered
--------------

No mismatch samples were run, and the buffer has not been drawn or
extracted. The behavioural model ``models/bhv/outbuf.spice`` still describes
the previous design (19.9 fF input, 190 ps delay, 11.7 mW), while
``benches/tb_bhv_outbuf.sp`` at typical now gives 150 ps delay, 34 ps edges
and 8.8 mW for the cell.
