Block benches at the corner crossings
=====================================

1. Failure
----------

``make crossings`` ran every block bench with corners (all but the loop and
blocks benches) at the four crossings that the specification's supply and
temperature ranges allow beside the sign-off corners, on commit a9cf76c,
schematic, without mismatch. The full table is in the document "Corner
crossings". The cases below failed or were not measured.

=========================  ============================  ==============================================
Crossing                   Bench                         Result
=========================  ============================  ==============================================
ss, 1.14 V, -40 C, wcs     dtc, dtc_comparator           operating point fails (timestep too small)
ss, 1.14 V, -40 C, wcs     bbpd                          the flop never flips within the search span
ss, 1.14 V, -40 C, wcs     pump                          offset 1.03 fC against 0.5
ss, 1.14 V, 125 C, bcs     div23_cml                     11 wrong or missed periods
ss, 1.14 V, 125 C, bcs     vco                           lowest frequency 4.404 GHz against 4.4
ff, 1.26 V, -40 C, wcs     vco                           transient stops at its first step at vss
every crossing             vco_temperature               -58 to -214 mV, as at the sign-off corners
=========================  ============================  ==============================================

2. Cause
--------

The two simulations that stop are traced in sections 4 and 5. The other
cases are not traced yet. The cold slow crossing is the hardest for the
DTC's ramp and comparator and for the flop, whose benches were tuned at the
three sign-off corners. The prescaler's miss at slow transistors with fast
passives points at its clock bias divider (RBT and RBB set the clock gates at
0.8 vdd, and a lower sheet resistance moves the input corner and the tail's
headroom together).

3. Fix
------

The DTC benches now run at the cold slow crossing and meet every row
(section 4). The other cases are open. Each is listed in the pending list
under a key beginning with ``crossing_`` and stays there until its block is
mended and the crossing runs clean.

4. DTC operating point at ss, 1.14 V, -40 C
--------------------------------------------

The dtc and dtc_comparator benches were rerun at the crossing through the
configuration that ``scripts/crossings.tcl`` writes (``signoff sim
build/crossings/crossings.toml dtc dtc_comparator --corner ss_1p14V_m40C
--samples 0 -j 2 --out build/crossings/ss_1p14V_m40C``, schematic). Both
decks stop before their first transient. Dynamic gmin stepping, true gmin
stepping, source stepping and ngspice's transient operating point (by
default 100 ns steps over 10 us) fail in turn, every node ends at NaN, and
the last trouble is reported at ``xbias.rt_mid``.

The dtc deck's operating point alone reproduces the stop in a copy of the
run folder (ngspice, one thread, ``build/trace/dtc``). The trials below
change one thing each. Those marked diagnostic are not bench candidates.

==============================================================  ============================
Trial (dtc deck, operating point only)                          Result
==============================================================  ============================
unchanged                                                       fails, NaN, ``xbias.rt_mid``
typical resistors instead of wcs                                fails
-20 C instead of -40 C                                          converges
DTC cell removed, bias cell alone                               converges
bias cell replaced by 10 uA into ``ibias`` (diagnostic)         fails, trouble at ``ibias``
as the last, and flop replaced by a fixed low ``go``            fails
as the last but one, and ``clr`` of the reset latch held low    converges, ``rst`` high
``.nodeset`` on the reset latch and ``out``                     fails
``.nodeset`` on ``rp``, ``dp``, ``rn``, ``dn``                  fails
``.ic`` on the same four (first transient of the deck)          fails
``rshunt=1e12`` (diagnostic)                                    fails
transient operating point, 1 ns steps over 1 us                 converges
transient operating point, 200 ps steps over 600 ns             converges
transient operating point, 100 ps steps over 2 ns (whole deck)  converges, bias not yet up
==============================================================  ============================

The cell has a DC state at this corner, and the transient fallback finds
it once its step is short enough to follow the cell. With 1 ns steps the
bias is up (``ibias`` 0.541 V, ``vmid`` 0.546 V), ``rst``, ``go`` and
``out`` are low, and the ramp islands float at 0.334 V (``rp``, ``dp``) and
0.810 V (``rn``, ``dn``). Because ``clr`` is a delayed copy of ``rst``, the
reset latch can only rest with ``rst`` low, so in DC the islands are cut off
by their switches and reset devices and are set by leakage alone (0.019 V
and 1.192 V at typical). This is the cell's normal state between edges, not
a fault, and the stop is the bench's choice of operating-point method. The
2 ns fallback ends before the bias has charged its decoupling, which leaves
the comparator tails off and the DTC silent in the first run, so it was not
used.

Both decks now start their control section with ``optran 1 1 1 1n 1u 0``.
It replaces only the fallback, which runs after the three DC methods have
failed. At the sign-off corners the logs show dynamic gmin stepping
completing and no transient operating point, so those runs are the same
computation as before. The figures below are from ``signoff sim
signoff/chargeramp.toml dtc dtc_comparator --corner CORNER --samples 0 -j
2`` (schematic) in ``build/signoff/cross_dtc_typ``, ``cross_dtc_slow`` and
``cross_dtc_fast``. The references are the reference figures of the
document "DTC: run time of the bench" and the table of today's figures in
"DTC: level-shifted comparator attempt".

The table gives the figures of the changed decks at the sign-off corners.
Each agrees with its reference in every printed digit.

==========================  =============  ===============  ===============
Figure                      typ_1p20V_27C  slow_1p14V_125C  fast_1p26V_m40C
==========================  =============  ===============  ===============
range_ps                    352.46         431.33           282.74
lsb_ps                      0.6897         0.8441           0.5533
inl_ps                      0.5663         0.8342           0.6278
inl_harmonic_ps             0.2886         0.3815           0.4487
superposition_error_ps      0.08           0.20             0.22
set_lead_ps                 43.92          57.07            34.37
reset_lead_ps               8.41           13.09            4.75
set_threshold_mv            -3.86          -4.65            -2.53
release_threshold_mv        -74.96         -78.01           -74.97
hysteresis_mv               71.10          73.36            72.44
set_sweep_lead_mv           67.75          68.90            69.90
reset_sweep_lead_mv         67.54          68.90            69.71
==========================  =============  ===============  ===============

The dtc deck also prints ``dnl_max_ps`` and ``dtc_power_mw`` (0.2997 ps and
1.4403 mW, 0.3041 ps and 1.1774 mW, 0.1667 ps and 1.7598 mW), which have no
reference in those documents. They come from the same computation as before.

At the crossing both benches now run (``build/crossings/ss_1p14V_m40C``,
same command as above), and every row is met. The DTC is slower than at
slow, and its INL is the largest of any corner.

==========================  ================  ===============
Row                         ss_1p14V_m40C     Limit
==========================  ================  ===============
dtc_range                   430.43 ps         at least 240
dtc_lsb                     0.8423 ps         at most 1.99
dtc_inl                     1.1911 ps         at most 1.5
dtc_superposition           0.13 ps           at most 0.2
dtc_comparator_set_order    48.82 ps          at least 0
dtc_comparator_reset_order  18.11 ps          at least 0
dtc_comparator_hysteresis   57.15 mV          at least 0
==========================  ================  ===============

The deck also prints ``inl_harmonic_ps`` 0.5313 and ``dnl_max_ps`` 1.0023
there. The harmonic row (at most 0.45 ps) is judged only at the three
sign-off corners with mismatch samples, so the crossing does not list it.

5. Oscillator start at ff with slow passives
--------------------------------------------

The vco bench was rerun at the crossing (``signoff sim
build/crossings/crossings.toml vco --corner ff_passwcs_1p26V_m40C --samples
0 -j 1 --out build/crossings/ff_passwcs_1p26V_m40C``, schematic). Its 32 band
runs stop at their first step (time 50 fs, step 6.25e-24 s, trouble at
``vss#branch``), after an operating point that converges. The two pushing
runs, which hold vctrl at 0.45 V, run through (amplitude 0.719 and
0.754 V). A band run holds vctrl at 0.24 V until the ramp starts at
0.85 ns.

Band 0 alone reproduces the stop in 7 s in a copy of the group deck (ngspice,
one thread, ``build/trace/vco``). The trials below change one thing each.

==========================================================================  ================================
Trial (band 0)                                                              Result
==========================================================================  ================================
unchanged                                                                   stops at the first step
bcs or typical resistors                                                    runs (amplitude 0.787, 0.747 V)
bcs capacitors                                                              stops
no ``.ic`` on the tank                                                      stops
Gear integration                                                            stops
``itl4=100``, ``noopiter``, ``gmin=1e-15``, ``gminsteps=0`` or ``xmu=0.4``  stops
``Vss`` removed, vss on ground                                              stops, trouble at ``vdd#branch``
prescaler, buffer or both removed                                           stops
no loads, rppd of the oscillator ideal (diagnostic)                         stops
no loads, isolation box removed (diagnostic)                                stops, trouble at ``vctrl``
as the last, and vctrl decoupling or low varactor pair removed              stops
as the last, and high varactor pair removed                                 runs
vctrl held at 0.2399 or 0.2401 V                                            stops
vctrl held at 0.20, 0.23, 0.25, 0.27 or 0.30 V                              runs
vctrl from 0.23 or 0.25 V, at 0.24 V by 0.2 ns                              runs
==========================================================================  ================================

The stop needs the high varactor pair (``XMV1``, ``XMV2``, sg13_lv_nmos with
rfmode=1) with vctrl within about 10 mV of 0.24 V and its gates at the
0.974 V that the reference stack gives at this corner (1.016 V with bcs
resistors, which runs). The oscillator starts and runs at this crossing from
the other holds tried, and nothing in the trials points at a node without a DC
path or an undefined state. The cause is taken to be the convergence of the
kit's varactor model at one bias on the first step, which is a bench matter.
A single varactor pair driven from ideal sources at the same bias ran, so
the failure was not reproduced outside the bench.

No fix was kept. The candidate started the vctrl source at 0.23 V and
reached 0.24 V at 0.2 ns, ahead of the first period at 0.6 ns, in both the
source line and the band runs' ``alter`` of ``benches/vco.sp``. At the
crossing it ran every band and met every row (``signoff sim
build/crossings/crossings.toml vco --corner ff_passwcs_1p26V_m40C --samples
0 -j 1 --out build/crossings/ff_passwcs_1p26V_m40C``, schematic, f_low
4.05602 GHz, f_high 4.77664 GHz, overlap 72.1297 MHz, stress 1.33863 V,
band step 0.197302, gain ratio 1.84671). At typ_1p20V_27C it moved the
figures beyond their printed digits, as the table shows (``signoff sim
signoff/chargeramp.toml vco --corner typ_1p20V_27C --samples 0 -j 1``,
schematic, folders ``build/signoff/cross_vco_typ`` and
``build/signoff/cross_vco_typ_base``). The unchanged run agrees with
section 3.2 ("Oscillator") of the datasheet "chargeramp-synth: 4.4 to 4.6
GHz fractional-N PLL".

=================  ==========  =========
Figure             Unchanged   Candidate
=================  ==========  =========
f_low_ghz          4.21719     4.21695
f_high_ghz         4.93246     4.93185
overlap_min_mhz    71.1975     70.8129
step_to_span_max   0.202272    0.201087
kvco_ratio_max     1.39558     1.4005
kvco_mhz_per_v     202.6       202.45
lock_vctrl_v       0.56008     0.56178
stress_max_v       1.37187     1.37186
=================  ==========  =========

The 10 mV step at the start is taken to reach the varactor gates through
the varactors, whose gate nodes take nanoseconds to recover, so that the
first period's gate reference moves with it. The same sensitivity is
recorded in the document "Bench run time: bbpd, pump, spur and ref_loss"
(section "Trials that were not kept"). The bench is therefore unchanged, and the crossing
still gives no vco figures. A start that leaves the gate reference alone
was not found in this work.
