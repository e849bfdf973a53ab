Oscillator gain across the control window
=========================================

1. Failure
----------

With one varactor pair (sg13_lv_nmos, rfmode=1, W 184 um, L 0.2 um, body at
``vss``) on ``vgate`` (0.90 V at typical), the gain of a band varied by 10.3,
5.9 and 9.5 over the window at typical, slow and fast (``vco`` bench, CI run
of a clean clone, row ``vco_gain_ratio``). A short diagnostic deck of band 0
at typical gave the gains below (run folder ``build/diag/base_typ``).

=========  =====  =====  =====  =====  =====  =====
vctrl (V)  0.30   0.41   0.52   0.63   0.74   0.85
=========  =====  =====  =====  =====  =====  =====
MHz/V      141    225    227    165    78     23
=========  =====  =====  =====  =====  =====  =====

2. Cause
--------

The C-V step of an inversion-mode varactor lies where the gate voltage less
vctrl reaches the threshold. With the body at ``vss``, vctrl is also the
source-to-body voltage, so the threshold rises with vctrl. A gate raised by
0.2 V moved the peak of the gain by only about 0.12 V, and a slice peaking
near the top of the window would need a gate bias near 1.2 V, which no
reference under a 1.14 V supply can give. Staggered gate biases alone
therefore do not tile the window (attempts A to F below).

3. Attempts
-----------

Every attempt was run as a short copy of ``benches/vco.sp`` that ramps
bands 0 and 31 only and has no pushing runs, with
``tclsh scripts/rundeck.tcl build/diag/NAME.sp CORNER build/diag/NAME_CORNER``.
Attempts A to L, S1 and S2 drive each slice's bias resistors from ideal
offsets on ``vgate``, so they are exploration only. R1, CC25, R2 and T3 are
the schematic's own reference. The ratio is the larger of the two
bands' largest over smallest gain at the six points of the window. The
schematic figures are in section 5.

=======  ======================================================  ======  =========
Run      Varactor slices (gate bias, length, body)               Corner  Ratio
=======  ======================================================  ======  =========
base     one pair at 0.90 V, L 0.2 um, body ``vss``              typ     9.76
A        0.75 and 1.05 V, L 0.2 um, body ``vss``                 typ     4.38
B        one pair at 0.90 V, L 0.5 um, body ``vss``              typ     3.42
C        0.80 and 1.00 V, L 0.5 um, body ``vss``                 typ     3.27
D        one pair at 0.90 V, L 1.0 um, body ``vss``              typ     3.40
E        0.90 and 1.10 V, L 0.5 um, body ``vss``                 typ     3.80
F        0.75, 0.90 and 1.05 V, L 0.5 um, body ``vss``           typ     3.63
G        one pair at 0.90 V, L 0.5 um, body ``vctrl``            typ     4.25
H        0.75 and 1.00 V, L 0.5 um, body ``vctrl``               typ     1.82
I        0.65 and 0.90 V, L 0.5 um, body ``vctrl``               typ     3.04
J        0.70 V (40 %) and 0.90 V (60 %), as I                   typ     2.55
K        0.725 and 0.975 V, as H                                 slow    2.18
L        0.743 and 0.993 V, as H                                 fast    1.81
R1       four-diode stack, W 1000 um (0.735 and 1.029 V)         typ     1.63
R1       0.653 and 0.918 V                                       slow    2.66
R1       0.751 and 1.049 V                                       fast    1.61
CC25     R1 with 0.58 pF coupling capacitors                     slow    2.57
S1       0.638, 0.798 and 0.958 V, body ``vctrl``                slow    3.20
S2       0.618 and 0.968 V, body ``vctrl``                       slow    1.64
R2       R1 with MR1 at W 250 um (0.728 and 1.071 V)             typ     1.38
R2       0.642 and 0.973 V                                       slow    1.65
R2       0.750 and 1.090 V                                       fast    1.46
T3       present design (section 4)                              typ     1.36
T3       present design                                          slow    1.28
T3       present design                                          fast    1.48
=======  ======================================================  ======  =========

R2 met every row of the full ``vco`` bench at the three corners (ratio
1.40, 1.65 and 1.46, run folders ``build/signoff/vco_flat_typ``,
``vco_flat_slow`` and ``vco_flat_fast``), but its weak-inversion stack fell
by 0.39 V from -40 C to 125 C on the typical process, and at -40 C it left
MPR only 0.05 V. The ``vco_temperature`` bench then gave -248.0 mV at
typical (run folder ``build/signoff/vco_temperature_flat_typ``), against
-92.8 mV before, so R2 was replaced by the three-diode stack of T3.

A PMOS slice in accumulation (source, drain and n-well on ``vctrl``) was
also looked at in a small-signal C-V deck (``build/diag/cv.sp``). Its
capacitance changed by less than 10 % over the window, so it was not
pursued.

4. Fix
------

The varactor is split into two slices, each a pair of sg13_lv_nmos devices
(W 30 um, L 0.5 um) with its own coupling capacitors (0.35 pF) and bias
resistors (0.4 kOhm). All four sit in one ``isolbox`` whose p-well is tied to
``vctrl`` and whose n-well is tied to ``vdd``. With the body on the source
and drain, the threshold no longer rises with vctrl and a step in gate bias
moves the C-V step by the same amount. The longer channel also gives a
larger capacitance ratio and a wider step.

The upper slice (MV1, MV2) is biased from ``vgate`` and the lower slice (MV3,
MV4) from ``vgatelow``, one diode lower in the same stack, so the two biases
sit about 0.38 V apart. The stack is now three NMOS diodes (W 100 um, L
0.5 um) in moderate inversion, fed with 250 uA from MPR. A resistor ladder
was not used, because the diode node returns the gate charge after start-up
through a lower impedance than a ladder tap, adds no resistor noise, and
follows the threshold over process and temperature. Both bias nodes are
filtered by 0.5 pF (CR, CRL).

An operating point of the reference devices alone gave the biases below.
The last two columns hold the typical process at the two extremes of the
``vco_temperature`` bench.

==============  =========  =========  =========  ==========  ==========
Node (V)        typ        slow       fast       typ, -40 C  typ, 125 C
                                                 1.26 V      1.14 V
==============  =========  =========  =========  ==========  ==========
``vgate``       1.057      1.032      1.016      1.128       0.971
``vgatelow``    0.672      0.653      0.646      0.718       0.614
vdd - vgate     0.143      0.108      0.244      0.132       0.169
==============  =========  =========  =========  ==========  ==========

The stack falls by 0.16 V from -40 C to 125 C on the typical process. The
earlier two-diode stack rose by 0.04 V over the same range, which offset
part of the tank's own drift (``vco-temperature-window.rst``), so that
offset is now lost. MPR keeps only 0.11 V at slow, so part of the supply
reaches ``vgate`` there.
The ``vco`` bench now also includes the lower slice's gates in its stress
figure.

5. Results
----------

The full ``vco`` bench was run on the schematic at every corner with
``signoff sim signoff/chargeramp.toml vco --corner CORNER --out
build/signoff/vco_split_CORNER`` (``typ``, ``slow`` and ``fast``). Its
figures are listed below, with the CI figures of the single varactor for
comparison.

=====================  ===========  ===========  ===========  ==================
Figure                 typ_1p20V    slow_1p14V   fast_1p26V   single varactor
                       _27C         _125C        _m40C        (typ/slow/fast)
=====================  ===========  ===========  ===========  ==================
f_low_ghz              4.216        4.095        4.351        4.195/4.068/4.337
f_high_ghz             4.930        4.830        5.056        4.906/4.793/5.034
overlap_min_mhz        70.6         67.9         75.6         74.0/71.9/72.1
step_to_span_max       0.201        0.213        0.190        0.199/0.202/0.195
kvco_ratio_max         1.36         1.29         1.51         10.3/5.9/9.5
kvco_mhz_per_v         200          200          195          225/286/190
lock_band              14           19           6
lock_vctrl_v           0.563        0.617        0.605
pushing_mhz_per_v      -108         -148         -40          -91.6/-171.2/-56.3
stress_max_v           1.39         1.31         1.41         1.29/1.30/1.39
amplitude_max_v        0.79         0.63         0.92
wall time (s)          510          511          555
=====================  ===========  ===========  ===========  ==================

Over every band and point of the window the gain lies between 133 and
281 MHz/V at typical and between 104 and 276 MHz/V at slow, so the model's
loop figures must be taken again from the blocks bench.

The start-up testbench was run with ``tclsh scripts/rundeck.tcl
benches/tb_vco.sp CORNER build/diag/tbvco_split_CORNER``.

=====================  ===========  ===========  ===========
Figure                 typ_1p20V    slow_1p14V   fast_1p26V
                       _27C         _125C        _m40C
=====================  ===========  ===========  ===========
startup_growth_per_ns  0.62         1.01         0.19
startup_time_ns        1.38         2.40         1.10
amplitude_v (8-10 ns)  0.71         0.52         0.86
=====================  ===========  ===========  ===========

At typical and fast the tank reaches its full swing before the second
window of the growth figure (1.5 to 2.0 ns), so that figure reads the
saturated envelope there, and the start-up time is the better measure. A
copy of the testbench on the single varactor (netlisted from the previous
schematic, run folders ``build/diag/tbold_CORNER``) gave 0.65 and 0.20 per
ns, 1.38 and 1.10 ns and 0.69 and 0.84 V at typical and fast, and the
single varactor's note gives 0.98 per ns, 2.4 ns and 0.50 V at slow.

The ``vco_temperature`` bench (band search at 0.675 V, as the logic does it)
was run with ``signoff sim signoff/chargeramp.toml vco_temperature --corner
CORNER --out build/signoff/vco_temperature_split_CORNER``. The row still
fails at every corner.

==================  ==============  ==============  ==============
Figure              typ_1p20V_27C   slow_1p14V      fast_1p26V
                                    _125C           _m40C
==================  ==============  ==============  ==============
cold_to_hot_band    14              20              5
cold_to_hot (V)     0.438, 0.531    0.418, 0.521    0.480, 0.563
hot_to_cold_band    12              18              4
hot_to_cold (V)     0.812, 0.941    0.823, 0.954    0.781, 0.907
window_margin_mv    -90.9           -104.2          -57.0
single varactor     -92.8           -22.0           -244.3
wall time (s)       217             225             198
==================  ==============  ==============  ==============

A copy of the bench with band search at 0.575 V (``vmid``, deck
``build/diag/t575.sp``, run with ``tclsh scripts/rundeck.tcl`` and the same
post, run folders ``build/diag/t575_typ``, ``t575_slow`` and ``t575_fast``)
keeps the row, but with far less room than the single varactor had.

==================  ==============  ==============  ==============
Figure              typ_1p20V_27C   slow_1p14V      fast_1p26V
                                    _125C           _m40C
==================  ==============  ==============  ==============
cold_to_hot (V)     0.329, 0.427    0.321, 0.423    0.371, 0.461
hot_to_cold (V)     0.690, 0.802    0.704, 0.827    0.653, 0.749
window_margin_mv    29.2            21.0            71.0
single varactor     210.8           165.7           228.2
==================  ==============  ==============  ==============

6. Open
-------

The margin at ``vmid`` fell because the stack no longer rises when hot. A
bias with a small positive temperature coefficient on both taps (for
example part of the stack replaced by a resistor carrying the beta
multiplier's current) would restore part of it, and it has not been tried.
The settling testbench gave ``settle_khz`` = 945 at typical (``tclsh
scripts/rundeck.tcl benches/tb_vco_settle.sp typ_1p20V_27C
build/diag/settle_typ``), against 1.29 MHz after 5 ns before. It was not run
at slow or fast, and the blocks and loop benches have not been run with the
split varactor.
