Pump sign errors after the reference step
=========================================

1. Failure
----------

In this work's CI run (loop bench, schematic) the all-transistor run held the
10 ps band at typical and fast, with every divider count right, but
``loop_sign`` counted 5 of 10 judged cycles wrong at both corners. The
cycles' charges are listed below, from the bench's log.

================  ====================================  ====================================
Cycles            typ_1p20V_27C                         fast_1p26V_m40C
================  ====================================  ====================================
1 to 5            -5.1 to -5.4 ps from the lock point,  -6.1 to -6.5 ps,
                  -1.05 to -1.71 fC                     -1.23 to -2.78 fC
6 to 10           +5.0 to +5.3 ps, -0.01 to +0.46 fC    +4.7 to +5.9 ps, -0.24 to +0.65 fC
================  ====================================  ====================================

The settling run's charge gain is about 0.2 fC a ps at typical, so cycles 6
to 10 should carry about +1 fC. They carry under half of that, and the first
one carries none, so each counts as a sign error.

2. Cause
--------

The oscillator's vctrl port is not a pure voltage sense. Its four MOS
varactors (source, drain and bulk on vctrl), XCV and the isolation well load
it with about 1.2 pF, and the port draws about 120 nA at DC. The settling run's
behavioural oscillator had neither, and ``cycle_charges`` counted charge on
C1 and C2 only. The two parts of the load act in different ways.

The DC current drains 0.79 fC from the filter in every reference cycle
(118.9 nA over 6.67 ns). The whole loop therefore comes to rest where the
pump delivers that charge, 3.6 ps later than the settling run at its
0.222 fC a ps. Judged about the settling run's lock point, the cycles after
the step at about +5 ps lay only 1.5 ps late of the whole loop's own
balance, and carried a fraction of the charge that the check expected.

The capacitance takes about 16 % of every cycle's fresh charge on vctrl,
which the count missed, so the whole loop's charge gain read low by about
that share. It causes no sign error by itself.

The operating point of the oscillator alone (band 16, vctrl at 0.5804 V
through 1 kohm, typ_1p20V_27C, schematic) was solved in diagnostic copies of
the bench's oscillator deck with devices removed (not kept). The table gives
the current into vctrl.

===================================  ============
Oscillator                           Into vctrl
===================================  ============
Cell as it is                        121.7 nA
Without the four varactors           29.0 nA
Without the isolation well (XDISO)   110.1 nA
Without both                         17.4 nA
===================================  ============

The varactors draw 92.7 nA and the well 11.6 nA. The rest is the 100 Mohm
``rshunt`` of the decks on vctrl and on XCV's inner plate.

The baseline's tables (``signoff sim signoff/chargeramp.toml loop --corner
typ_1p20V_27C``, unchanged main, run folder ``build/signoff/base_loop_typ``,
schematic) were counted again offline with the port load that the changed
bench measures (1.181 pF, 118.9 nA). The lock point was moved by the DC
current's charge a cycle over the settling run's charge gain. The table gives
the result against the settling run's 222.1 uA.

===================================  ==========  ===========  ==================  ===============
Count on vctrl                       Lock point  Sign errors  Whole-loop gain     Whole loop's
                                                                                  zero charge
===================================  ==========  ===========  ==================  ===============
C2, as run                           -3.96 ps    5 of 10      154.0 uA, -30.7 %   -0.08 ps
C2 and 1.181 pF                      -3.96 ps    5 of 10      192.6 uA, -13.3 %   -0.29 ps
C2 and 1.181 pF, lock point moved    -0.39 ps    0 of 5       192.6 uA, -13.3 %   -0.29 ps
===================================  ==========  ===========  ==================  ===============

The capacitance closes 17 of the 31 points of the gain deficit. The DC
current puts the lock point within 0.1 ps of the whole loop's own balance,
and removes the sign errors. With the moved lock point the baseline's cycles
6 to 10 lie within the 2 ps dead band, so the changed bench was run again to
judge both signs (section 4).

3. Fix
------

After the oscillator fit the loop bench measures the port at the lock point
(``vctrl_load``). The rf part with its loads runs for 18 ns with the lpf's C2
on vctrl, and vctl steps by 10 mV at 10 ns through 1 kohm. The charge through
the resistor from 8 ns, once the tank has grown, is fitted as
``a + I t + C v(vctrl)`` on means over one tank period, which take out the
tank's ripple and its harmonics (``measure::port_load``). C2 is then taken
off C, and the ``rshunt`` current of vctrl and of C2's inner plate (11.6 nA)
off I, because the settling run carries those two nodes itself. The bench
prints ``vctrl_load_pf`` and ``vctrl_leak_na``. The deck took 49.0 s at
typical and 54.6 s at fast, and runs alone.

C2 is placed in that deck because through 1 kohm alone the tank leaves about
±9 mV of ripple on vctrl, which the loop's filter does not allow. In
diagnostic copies of the deck at typical the fit then read 1.12 to 1.14 pF
and 114 to 184 nA over different windows, against 1.17 to 1.19 pF and 114 to
132 nA with C2 (currents before the ``rshunt`` correction). In the bench's
own deck the current still moves by about ±9 nA (±0.3 ps of lock point)
between windows that start at 6 or 8 ns and end at 14 to 18 ns, and the
capacitance by under 1 %. With C2 the tank also ran 1.47 MHz (324 ppm)
slower over 4 to 12 ns than through 1 kohm alone, although its vctrl sat up
to 1 mV higher. The oscillator fit's decks drive vctrl through 1 kohm alone.

The load is then used in three places:

* ``cycle_charges`` counts C2 and the port's capacitance on vctrl in both
  runs. The DC current is not counted, so the charge a cycle is zero at the
  loop's own balance point, in the settling run as in the whole loop.
* The settling run's ``osc_div`` carries the port's capacitance and current
  (parameters ``cport`` and ``iport``), so its loop rests where the whole
  loop does.
* The step-response model is given C2 plus the port's capacitance.

``tests/test_measure.tcl`` checks the fit on exact RC records behind 1 kohm.
A 1.15 pF port drawing 120 nA is found within 1 %, also under 9 mV of ripple
at twice the tank frequency, and so is 7.2 pF that has not settled by the
end. A record without a step, a window under 20 tank periods or past the
samples, swapped source and node, a table without the node's column and a
garbled or short row all fail.

The blocks bench takes R, C1 and C2 from the admittance of the lpf cell
alone, so its model of the loop carries neither the port's capacitance nor
its current. It was not changed here.

4. Results
----------

The table compares the loop bench at typ_1p20V_27C before and after the
change (``signoff sim signoff/chargeramp.toml loop --corner typ_1p20V_27C
--samples 0``, schematic, run folders ``build/signoff/base_loop_typ`` from
unchanged main and ``build/signoff/loopsign_typ``).

=========================  ==============  ==============
Figure                     Before          After
=========================  ==============  ==============
vctrl_load_pf                              1.1809
vctrl_leak_na                              118.88
settle_locked              1               1
settle_cycles              24              24
lock_offset_ps             -3.958          -0.490
model_error_pct            2.02            2.22
icp_model_ua               222.1           220.9
xtor_locked                1               1
xtor_held_error_ps         5.392           5.710
xtor_count_errors          0               0
xtor_sign_errors           5 of 10         0 of 10
icp_run_ua                 154.0           190.7
icp_run_vs_model_pct       -30.66          -13.68
kvco_run_vs_model_pct      4.07            4.12
xtor_model_gap_ps          0.700           1.458
power_mw                   24.206          24.206
=========================  ==============  ==============

The settling run's lock point moved by 3.47 ps, against 3.57 ps from the
offline count. The all-transistor cycles now lie at -5.16 to -5.71 ps and
+4.05 to +4.57 ps from it, with -0.69 to -1.26 fC and +0.75 to +1.07 fC, and
every cycle passes.

The whole loop's charge gain is still 13.7 % under the settling run's, which
``loop_icp_model`` does not allow. The deficit sits in the first two cycles
after the start and after the step, whose charge lags the change of error.
The bench's log gives these charges against the settling run's line:

=============  ==============  ==============
Cycle          Charge          Line
=============  ==============  ==============
1              -0.69 fC        -1.14 fC
2              -0.90 fC        -1.20 fC
3 to 5         -0.94 to -1.26  -1.18 to -1.26
6              +0.75 fC        +1.01 fC
7              +0.77 fC        +1.00 fC
8 to 10        +0.80 to +1.07  +0.89 to +0.96
=============  ==============  ==============

A line through cycles 3 to 5 and 8 to 10 alone gives 213.0 uA (-3.6 %). The
same detector, pump and filter with the behavioural oscillator, driven with
the all-transistor run's start and reference step (a diagnostic copy of the
settling deck, typical, not kept), gave charges on the line from the first
cycle after the step and 234.7 uA (+6.3 %) over nine cycles. The rf part
left floating on the lpf cell (diagnostic, typical) drew a steady 157 to
158 nA (port, filter and ``rshunt``) from 8 to 78 ns, so the lag is not a
slow drift of the port. A copy of the all-transistor deck with the rf part
on a bias cell of its own, and diode loads on the core's rf bias outputs
(diagnostic, typical), gave the same charges within 0.01 fC and 190.8 uA,
so it does not come through the shared bias cell either. Reading the
capacitor voltages at 0.2 and 0.8 of a period instead of 0.3 and 0.7 moved
no charge by more than 0.03 fC. The cause of the lag was not traced further.

The changed bench was also run at fast_1p26V_m40C (``signoff sim
signoff/chargeramp.toml loop --corner fast_1p26V_m40C --samples 0``,
schematic, run folder ``build/signoff/loopsign_fast``). The table compares
it with this work's CI run at that corner.

=========================  ==============  ==============
Figure                     CI run          After
=========================  ==============  ==============
vctrl_load_pf                              0.5404
vctrl_leak_na                              134.43
lock_offset_ps             -1.85           1.568
model_error_pct            8.85            9.15
xtor_sign_errors           5 of 10         2 of 10
icp_run_vs_model_pct       -21.3           -11.48
kvco_run_vs_model_pct      +5.68           +5.69
xtor_model_gap_ps          0.96            1.117
=========================  ==============  ==============

The settling run held from cycle 23 and the all-transistor run held 6.77 ps
with no count error, at 30.107 mW. The two cycles that fail are the first
after the start (-0.62 fC against -1.70 fC at -6.19 ps) and the first after
the step (+0.54 fC against +1.12 fC at +4.09 ps), the same lag as at
typical. Cycles 3 to 5 and 8 to 10 alone give 282 uA against the settling
run's 275.0 uA. The port at fast (band 9, 0.5670 V) is 0.54 pF, under half
of typical's.

5. Control port deck at slow
----------------------------

At slow the control port's deck failed in its operating point (gmin and
source stepping failed, "Timestep too small" at ``ibias_cml``) with C2 on
vctrl, while the same rf part without C2 solved by gmin stepping in a few
seconds (hand runs on copies of the deck from run ``m2_slow_1p14V_125C``).
Where the first try fails in its operating point, the bench now solves the
rf part without C2 and passes its 346 nodes as ``.nodeset``, and the deck
then solves without stepping. At slow it measured 1.790 pF and 115.1 nA
(run ``m4_slow``, schematic). At typical and fast the first try solves and
nothing changes.
