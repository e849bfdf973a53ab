Bench run time: bbpd, pump, spur and ref_loss
=============================================

Cause
=====

Sign-off ran over its CPU budget, and these four benches with the two planted
faults that use them (``bbpd_open_bit5``, ``swapped_pump``) took about 84 CPU
minutes of it in the last CI run. The time of a run is set by its number of
time points and by the devices evaluated at each. In all four decks the
maximum step fixes the number of points over the whole run, including the
quiet time before the measured window, and the pump's cycle run also carried
the DC copy of the pump. An operating point with its model loading took
1.5 s against 12.8 s for one search run of the bbpd deck (slow, run alone),
so the repeated operating points were left alone. Baselines were run on the
unchanged decks with
``signoff sim signoff/chargeramp.toml BENCH --corner slow_1p14V_125C --samples 0 --out build/signoff/base_BENCH_slow``
(schematic, load average about 10 on 8 cores).

Trials that were not kept
-------------------------

The following trials were run at slow_1p14V_125C (schematic), through
``signoff sim`` where a run folder is named, and otherwise on copies of the
baseline run folders outside the worktree.

===================================  ===================================  ==============================================
Trial                                Run folder                           Result against the baseline
===================================  ===================================  ==============================================
bbpd, 20 ps maximum step             ``build/signoff/bbpd_t20_slow``      flip points moved by up to 2.9 ps
                                                                          (``bbpd_offset0_ps`` -28.42 against -31.30)
bbpd, clock high for 0.96 ns and     ``build/signoff/bbpd_short_slow``    every flip point moved by about -1.4 ps
low for 1.13 ns before sampling                                           (``bbpd_offset63_ps`` 32.56 against 34.05)
pump, 20 ps maximum step             ``/tmp/bs_pump_t20``                 ``offset_fc`` -0.024 against -0.070, fit
                                                                          residual 0.086 fC against 0.032 fC
spur, 10 ps maximum step             ``/tmp/bs_spur_t10``                 ``lock_offset_ps`` -3.69 against -4.09,
                                                                          ``ref_spur_dbc`` -105.15 against -105.46
ref_loss, 100 ps maximum step        ``/tmp/bs_rl_t100``                  vctrl figures moved by up to 0.22 mV
===================================  ===================================  ==============================================

The flop's flip point depends on how long its clock has been low before the
sampling edge, so the bench must keep the full 150 MHz low phase. In the loop
the clock is always low for that long.

Fix
===

The following changes were made, and each was run through ``signoff sim`` at
slow_1p14V_125C and fast_1p26V_m40C against a baseline of the unchanged deck
at the same corner. The fast baselines ran from a copy of the worktree with
the committed decks (``/tmp/base_wt``).

=================  ==========================================================================
Bench              Change
=================  ==========================================================================
bbpd               The clock stays high for 1 ns after the clearing edge instead of 3.29 ns,
                   and the low phase keeps its 3.2933 ns, so each run is 2.333 ns shorter.
                   The pin offsets are timed in the last search run and shifted by the half
                   final bracket (0.01 ps) to the flip point, which removes one run of 15.
pump               The DC copy of the pump and its bias cell move to their own deck
                   (``benches/pump_dc.sp``), so the cycle run no longer evaluates them at
                   every 5 ps step.
spur               No change. Its decks need the 5 ps step.
ref_loss           35 ps maximum step instead of 20 ps.
=================  ==========================================================================

The run times are given in the following table as user CPU time and wall
time of the whole ``signoff sim`` call. Load varied between runs, so the CPU
times compare better than the wall times.

=========================  ========  ==============  ==============  ======================================
Run                        Corner    Before          After           Run folder of the change
=========================  ========  ==============  ==============  ======================================
bbpd                       slow      263 s, 4:37     184 s, 3:45     ``build/signoff/bbpd_high_slow``
bbpd                       fast      238 s, 5:04     176 s, 4:02     ``build/signoff/bbpd_high_fast``
pump                       slow      121 s, 2:16     70 s, 1:31      ``build/signoff/pump_split_slow``
pump                       fast      190 s, 4:02     77 s, 1:26      ``build/signoff/pump_split_fast``
spur                       slow      83 s, 1:33      unchanged       ``build/signoff/base_spur_slow``
ref_loss                   slow      84 s, 1:43      57 s, 1:00      ``build/signoff/ref_loss_t35_slow``
ref_loss                   fast      82 s, 1:54      61 s, 1:06      ``build/signoff/ref_loss_t35_fast``
fault ``swapped_pump``     slow      not run         72 s, 1:37      ``/tmp/fault_swapped_pump``
fault ``bbpd_open_bit5``   slow      not run         195 s, 4:34     ``/tmp/fault_bbpd_open_bit5``
=========================  ========  ==============  ==============  ======================================

The bbpd bench stays above the 1.5 minute aim. Its twelve search runs and two
resolution runs still need the 5 ps step over 6.3 and 7.7 ns, and the
3.29 ns low phase before the sampling edge is now half of every run.

The figures of the changed runs are compared with their baselines in the
following table, with the tolerance that each was held to.

==========================  ===========  ===========  ===========  ===========  ===========
Figure                      Slow before  Slow after   Fast before  Fast after   Tolerance
==========================  ===========  ===========  ===========  ===========  ===========
``bbpd_offset0_ps``         -31.301      -31.304      -12.330      -12.330      0.02 ps
``bbpd_offset_ps``          2.035        2.044        0.681        0.672        0.02 ps
``bbpd_offset63_ps``        34.047       34.045       13.624       13.605       0.02 ps
``trim_step_ps``            1.0373       1.0373       0.41197      0.41167      0.001 ps
``resolve_early_ns``        0.96739      0.97279      0.45428      0.45467      0.01 ns
``resolve_late_ns``         0.79154      0.79493      0.38064      0.38076      0.01 ns
``charge_gain_fc_per_ps``   0.177354     0.177354     0.232138     0.232138     0.0001
``offset_fc``               -0.0698422   -0.0698426   0.0360645    0.0360643    0.001 fC
``fit_residual_fc``         0.0318554    0.031855     0.0250534    0.0250583    0.001 fC
``dc_current_ua``           179.13       179.13       240.008      240.017      0.01 uA
``gain_to_dc``              0.990091     0.990091     0.967208     0.967174     0.0001
``vctrl_ref_stop_v``        0.572840     0.573008     0.561472     0.561621     0.2 mV
``ref_loss_droop_mv``       -478.575     -478.743     -513.462     -513.614     0.2 mV
``hold_delay_ns``           40.2828      40.2889      40.1872      40.1832      0.01 ns
``ref_loss_droop_held_mv``  -10.3058     -10.4689     50.250       50.102       0.2 mV
``held_from_vmid_mv``       -0.9381      -0.9378      -1.1192      -1.1188      0.01 mV
==========================  ===========  ===========  ===========  ===========  ===========

At slow the bbpd search found the same source brackets as the baseline for
all three codes. At fast it found the same brackets for codes 0 and 32, and
the bracket next to the baseline's for code 63, which is the 0.019 ps of
``bbpd_offset63_ps``. The vctrl figures of ref_loss scatter with the step
rather than drift. A 50 ps step (``build/signoff/ref_loss_t50_slow`` and
``build/signoff/ref_loss_t50_fast``) moved them by 0.06 to 0.09 mV at slow
but by up to 0.38 mV at fast, so 35 ps was kept. ``held_from_vmid_mv`` moved
by less than 0.002 mV in every trial.

Planted faults
--------------

Each fault was applied with ``patch -p1`` to a copy of the worktree in /tmp
(``make -s netlists`` for ``bbpd_open_bit5``), and its bench was run there
through ``signoff sim`` at slow_1p14V_125C with the changed decks.

====================  ==================  ==========================================
Fault                 Row                 Result
====================  ==================  ==========================================
``swapped_pump``      pump_charge_gain    missed, -0.981 (at least 0.9)
``bbpd_open_bit5``    bbpd_trim_late      missed, 1.00 ps (at least 12)
====================  ==================  ==========================================

The typical corner, the faults at fast and typical, and the mismatch samples
of spur were not run. The ``minutes`` of the four benches stay at 20 (bbpd),
15 (pump), 15 (spur) and 10 (ref_loss), because a planted fault's bbpd run
took 9.6 minutes in a loaded CI run before this change.
