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

Blocks and vco benches
======================

Cause
-----

In the CI run of this work the ``blocks`` bench took 768, 780 and 772 s at
typ_1p20V_27C, slow_1p14V_125C and fast_1p26V_m40C, and the ``vco`` bench
587, 557 and 589 s, and their planted faults (``halved_pump_bias``,
``vco_band_bits_swapped``) rerun each of them at three corners. Both
benches spend their time in fixed-step transients of the oscillator with its
coil, bias cell and loads. Every run of the vco deck is a 4.4 ns transient
(2.5 ns for the two pushing runs) at 5 ps, about 910 time points at 15 to
17 ms each after an operating point of about 2 s, and the 34 runs followed
one another in one ngspice process. The blocks bench ran its DTC deck beside
the others, but its eight rf and core decks ran one after another, so the
DTC's process sat idle for the second half of the run.

The blocks bench at typical was run unchanged
(``signoff sim signoff/chargeramp.toml blocks --corner typ_1p20V_27C --samples 0 --out build/signoff/base_blocks_typ``,
schematic, load average 13 to 15 on 8 cores). Its decks took the times in
the following table. Both runs of the table were made under the same load.

=============  ==========================  ===========================
Deck           Unchanged bench             Decks side by side
=============  ==========================  ===========================
rf_probe       62.2 s                      75.7 s
rf_table       238.1 s                     239.7 s
rf_kick        330.9 s                     360.7 s
rf_noise       91.3 s                      71.9 s
core_small     20.4 s                      33.9 s
core_pulses    67.8 s                      111.3 s
core_flip      123.3 s                     199.6 s
core_resolve   48.1 s                      78.0 s
dtc            518 s                       567.5 s
whole bench    16:37, 954 s of CPU         15:07, 980 s of CPU
=============  ==========================  ===========================

Trials that were not kept
-------------------------

Each trial ran bands 0, 16 and 31 and both pushing runs of the vco deck at
typ_1p20V_27C (schematic) through ``signoff sim`` from a copy of the
worktree outside it (``/tmp/bs3-exp/wt``), against the same runs at the
committed settings (run ``vs5``). The grid points are those of
``scripts/vco_post.tcl``.

================================  =========  ========================================================
Trial                             Run        Result against the 5 ps runs
================================  =========  ========================================================
10 ps maximum step                ``vs10``   483 time points a band against 912 and a third less
                                             transient time, frequencies moved by up to 4.8 MHz
                                             and slopes by up to 12 %
ramp and readings 0.25 ns         ``vsh25``  6 % fewer points, slopes at 0.30 V moved by up to 8 %,
earlier                                      because the first period is read before the tank settles
================================  =========  ========================================================

The slopes set the ``vco_gain_ratio`` row, and these changes were held to
0.1 % of its value, so neither was kept. No deck of the blocks bench was
changed, and its figures were held to 1 %. Its ISF mean (``isf_dc``, 0.020
at typical) is a small difference of phase steps, which a change to the kick
run, or to the probe that sets its step, would likely move by more than that.
The plateaus of the band table are still moving by about 1 MHz when read
(see ``blocks-rf.rst``), so a shorter plateau would move the gain that the
model takes from them. Neither was tried.

Fix
---

Neither change alters a deck. Every run is the same transient as before,
and the CPU time stays that of the decks.

===========  ==========================================================================
Bench        Change
===========  ==========================================================================
vco          ``benches/vco.sp`` lists its runs on one line (``set runs = ( ... )``),
             and the bench is now a command, ``scripts/vco_bench.tcl``. It deals the
             runs out in turn to two copies of the deck, each with the corner's
             header and cells, runs them side by side, merges their band files and
             hands the result to ``scripts/vco_post.tcl``.
blocks       Each chain of decks that needs nothing from another runs as a task (a
             Tcl coroutine) in ``scripts/blocks.tcl``: the DTC, the probe and then
             the table, the kick run and then the noise run, the small-signal deck
             and then the pulses, and the flip search and then the resolution run.
             At most ``blocks::lanes`` ngspice processes run at once, the DTC's
             included. The kick run starts ahead of the table because its chain is
             the longer.
===========  ==========================================================================

Both benches run two ngspice processes at once, as the blocks bench did
before. The number is set by ``vco_bench::lanes`` and ``blocks::lanes``.
Three or four were not run, because the runs of this change were held to two
processes. From the deck times above, three lanes would bring the blocks
bench close to the time of its DTC deck alone.

The run times are given in the following table as wall time and user CPU
time of the whole ``signoff sim`` call (schematic, ``--samples 0``). The
times before are those of the CI run, in which the three corners ran at once.
The load on the machine changed between runs, so each change was also
compared with the unchanged bench under the same load. The vco deck as
committed took 6:17 and 376 s of CPU at typical (load average about 7,
``/tmp/bs3-base``, run ``build/signoff/base_vco_typ``), and the split bench
3:16 and 383 s right after it. The blocks bench as committed took 16:37 and
954 s at typical (load average 13 to 15), and with its decks side by side
15:07 and 980 s under the same load.

=======  ========  =======  ========================  =======================================
Bench    Corner    CI run   After                     Run folder
=======  ========  =======  ========================  =======================================
vco      typ       9:47     3:16, 383 s               ``build/signoff/vco_split_typ2``
vco      typ       9:47     6:51, 503 s (load 13)     ``build/signoff/vco_split_typ``
vco      slow      9:17     4:51, 371 s               ``build/signoff/vco_split_slow``
vco      fast      9:49     5:01, 357 s               ``build/signoff/vco_split_fast``
blocks   typ       12:48    15:07, 980 s (load 14)    ``build/signoff/blocks_lanes_typ``
blocks   slow      13:00    11:04, 732 s              ``build/signoff/blocks_lanes_slow``
blocks   fast      12:52    10:06, 720 s              ``build/signoff/blocks_lanes_fast``
=======  ========  =======  ========================  =======================================

Every figure agrees with the CI run in every printed digit at all three
corners: the eleven figures of ``scripts/vco_post.tcl``, the 626 numbers of
the blocks bench's ``params.json`` and its five model rows. They are listed
in the following table.

=======================  ==========  ==========  ==========
Figure                   typ         slow        fast
=======================  ==========  ==========  ==========
``f_low_ghz``            4.21689     4.09525     4.35127
``f_high_ghz``           4.93089     4.83012     5.05555
``overlap_min_mhz``      70.4994     68.0339     75.7756
``step_to_span_max``     0.204591    0.211028    0.184295
``kvco_ratio_max``       1.39211     1.28647     1.4924
``kvco_mhz_per_v``       200.119     199.571     199.654
``pushing_mhz_per_v``    -108.93     -149.06     -51.3672
``stress_max_v``         1.39212     1.30998     1.41345
``lock_time_us``         5.480       9.207       9.187
``bandwidth_mhz``        1.2724      1.2503      1.2776
``peaking_db``           1.4990      1.3150      1.7476
``jitter_ps``            0.4596      0.5715      0.3902
``frac_spur_dbc``        -48.83      -43.00      -44.64
=======================  ==========  ==========  ==========

The two benches stay above their aims of 3 and 6 minutes under load, and
their CPU time is unchanged (2 to 3 % more). The CPU time of both is set by
fixed-step transients of the tank, and for the vco bench the trials above
show that neither the step nor the start can be changed within the
tolerances. The blocks bench also reruns the whole DTC deck
(258 to 568 s of the run), which is the dtc bench's own deck at the same
corner.

Planted faults
--------------

Each fault was applied with ``patch -p1`` to a copy of the worktree in /tmp
and built with ``make -s netlists``, and its bench was run there through
``signoff sim`` at typ_1p20V_27C with the changed benches.

=========================  ==============  ==========================================  ===========
Fault                      Row             Result                                      Run
=========================  ==============  ==========================================  ===========
``vco_band_bits_swapped``  vco_band_step   caught, 0.3892 (at most 0.3333),            7:31, 466 s
                                           0.2046 without the fault
``halved_pump_bias``       bandwidth       caught, 0.6936 MHz (at least 1),            6:47, 691 s
                                           1.2724 MHz without the fault
=========================  ==============  ==========================================  ===========

The fault runs are ``/tmp/bs3-fault/build/signoff/fault_vco_typ`` and
``/tmp/bs3-fault-pump/build/signoff/fault_blocks_typ``. The faults were not
run at slow or fast. The ``minutes`` of the benches are now 12 (vco) and 23
(blocks), 1.5 times the longest run measured here (7:31 and 15:07).
