Logic: gain loop driven by the pull-in transient
================================================

1. Failure
----------

With band search moved to ``vmid`` (``SEARCH_VSTEP`` 00), the logic bench
(``make -C tb logic``) failed two cases on the first oscillator's band
table: ``fraction_1_150_gain_low`` flagged lock with g 5.34 % below the
fitted gain, and ``offset_off_1_150_minus_2ps`` moved g from +1.75 % to
+3.99 % with the offset loop off. With the present oscillator's band table
(``tests/cases/model_params_*.json``) the same move failed
``fraction_1_150_gain_low`` at -5.99 % and ``offset_off_1_150_plus_2ps`` at
-5.31 %. With the search left at ``vmid`` + 0.1 V every case passed on both
tables.

2. Cause
--------

The loop closes with vctrl at ``vmid`` after band search and the Kvco counts.
With the search at ``vmid`` + 0.1 V every band was chosen so that its lock
point lay near 0.675 V. The oscillator was therefore slow at every close, and
the PFD error pulled in from the late side (about +360 ps after the close in
``fraction_1_150_gain_low``) down to its rest point of +7.5 ps, which lies
later than the flop's clock (near +2 ps with the trim at mid-code). The gain
loop was held by long runs of equal decisions through the whole pull-in, and
the offset loop's trim ran to the top rail and came back to its lock value
(code 48) while the gain loop was still in its first gear.

With the search at ``vmid`` about half of the channels lock below ``vmid``.
The oscillator then starts fast, the error pulls in from the early side
(-80 ps) and crosses the flop's threshold on its way to the rest point. A
copy of the harness that recorded g, gear and trim every 0.1 us (in
``build/diag``, not kept) showed two effects at N = 30 + 1/150, typical
table:

- During the crossing the decisions change with the transient, not with g.
  Because r ramps slowly at this fraction, r minus its mean keeps one sign
  over the crossing, so the correlation builds up and g takes full steps.
  In ``offset_off_1_150_plus_2ps`` g went from +1.75 % to -4.67 % in the
  1.2 us in which the error rose from -1 ps to +5.4 ps.
- The offset loop follows the transient down to the bottom rail (code 0 at
  1.9 us after the close) and must then climb 48 codes. The gain loop's gear
  had already advanced twice on the crossing, so the trim's vote limit
  (8 shifted by the gear) was 32, and the trim had reached only code 42
  after 15 us. Over that time the flop sat 4 to 18 ps off centre, the gain
  loop's steps leaned and its quiet-update rule shrank the step, so g was
  declared settled at -6 %.

At fractions 1/3, 1/2 and 2/3, r changes sign every cycle or two, so the
crossing averages out and those cases passed.

3. Fix tried
------------

A gain loop that starts only after two windows of 64
decisions in a row each hold 20 to 44 ones, which is the balance that the
lock detector uses, was built in a working copy of the logic and the model, which was not kept. The flop then sits inside the error's spread, so the
pull-in has passed and the offset loop has centred the flop. The offset
loop still starts when the loop closes. One window is not enough, because a
window that straddles the crossing is balanced. The model's lock run did the same, and a model test that
holds g fixed with the flop's clock beyond the trim's reach failed on the
present model (g moved from 324.5 to 315.3) and passed on the working copy.

The attempts that were not kept are listed below. Each was run on the
present oscillator's table with the search at ``vmid``.

=====  ===============================================  ==================================
No.    Change                                           Result
=====  ===============================================  ==================================
1      gain loop and offset loop enabled 2 us after     ``offset_off_1_150_plus_2ps`` held
       the close (from the bench, diagnostic only)      (+0.46 %), but in
                                                        ``fraction_1_150_gain_low`` the
                                                        gear advanced while the trim walked
                                                        from 33 to 48, and lock was flagged
                                                        at g -7.9 %. Model lock time at
                                                        N = 30.0037, typical, rose from
                                                        3.73 to 7.25 us
2      gear shift, not updates, held until two          ``fraction_1_150_gain_low`` passed,
       balanced windows                                 ``offset_off_1_150_plus_2ps``
                                                        still went to -5.31 %
3      gear shift held until the trim had turned        ``offset_on_1_256_plus_2ps`` and
       twice in a row                                   ``near_integer_4g5001`` did not
                                                        lock in time,
                                                        ``offset_off_1_150_plus_2ps``
                                                        still failed
4      updates held until one balanced window           every LMS case passed on the present
                                                        table, but on the first
                                                        oscillator's table
                                                        ``fraction_1_150_gain_low`` locked
                                                        at -8.47 %: the window that opened
                                                        the gate straddled the crossing
=====  ===============================================  ==================================

4. Results
----------

The table gives the cases that moved. Each comes from ``make -C tb logic`` on
the present oscillator's table, with the search at ``vmid``, before and after
the fix. Lock flag times are from the loop's close, against the cases' 20 us.

================================  ===========================  ===========================
Case                              Before                       After
================================  ===========================  ===========================
``fraction_1_150_gain_low``       fail, g -5.99 %, lock        pass, g +0.11 %, lock
                                  15.81 us                     14.96 us
``fraction_1_150_gain_high``      pass, g +0.13 %, 8.56 us     pass, g +0.05 %, 15.81 us
``offset_off_1_150_plus_2ps``     fail, g -5.31 % at end       pass, g +1.75 % at end
``offset_off_1_150_minus_2ps``    pass, g +1.11 % at end       pass, g +1.75 % at end
``offset_on_1_150_plus_2ps``      pass, 6.85 us                pass, 12.40 us
``offset_on_1_256_plus_2ps``      pass, 14.53 us               pass, 17.95 us
``offset_off_1_256_minus_2ps``    pass, g -2.11 % at end       pass, g +1.74 % at end
================================  ===========================  ===========================

On the first oscillator's table with the search at ``vmid``, the eight LMS
cases that were run there pass with the fix: the six at 1/150,
``offset_on_1_256_plus_2ps`` and ``near_integer_4g5001``
(``fraction_1_150_gain_low`` at -0.05 %, run in a copy of the worktree with
that table). The rest of the bench was not run on that table.

The gate costs lock time, because the gain loop now starts after the
pull-in and after the offset loop has come back from it. The blocks bench
measures the blocks and then runs the model (``signoff sim
signoff/chargeramp.toml blocks --corner CORNER``, schematic, run folders
``build/signoff/blocks-typ``, ``blocks-slow_1p14V_125C`` and
``blocks-fast_1p26V_m40C``). The table gives its worst lock time, at
N = 30.0037, and the worst away from near-integer channels. The middle rows
come from the model run again on each run's parameter file with the earlier
gain loop, so they separate the search point from the gate.

==================================  =============  =============  =============
Lock time (us)                      typical        slow           fast
==================================  =============  =============  =============
N = 30.0037, CI run before          5.48           9.21           9.19
N = 30.0037, vmid, earlier loop     5.47           9.21           9.19
N = 30.0037, vmid, gate             9.14           9.23           9.24
other channels, CI run before       3.37           4.83           3.55
other channels, vmid, earlier loop  3.33           4.87           3.51
other channels, vmid, gate          3.31           7.01           5.67
==================================  =============  =============  =============

The other rows of the same runs moved little: bandwidth 1.277, 1.252 and
1.305 MHz, peaking 1.50, 1.31 and 1.72 dB, jitter 0.459, 0.573 and
0.390 ps, fractional spur -48.9, -43.1 and -44.6 dBc at typical, slow and
fast.

5. Status
---------

The gate is not in the product. It raises the model's lock time at every
corner (9.14 us at typical on the near-integer channel, 7.01 us at slow
elsewhere), and with the search at ``vmid`` the case ``cold_start_slow``
still fails on the pump trim step (note "Logic: pump trim step at the
present oscillator's gain"). Band search therefore stays at ``vmid`` +
0.1 V, where every case of the logic bench passes on the present
oscillator's table, and the row ``vco_temperature_window`` stays open. The
two ways forward are a gain loop that cannot be stepped by the pull-in
without costing lock time (for example the gate with a shorter window once
the trim has centred), and a finer pump trim.
