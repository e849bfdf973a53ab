Oscillator (vco)
================

1. Design
---------

The oscillator is a cross-coupled pair of sg13_lv NMOS devices (160 um /
0.13 um each) with their sources at ``vss``. A PMOS mirror feeds about 5.2 mA
from ``vdd`` into the centre tap of the coil through ``ct``, so the tank common
mode sits near one Vgs (0.45 to 0.65 V). This keeps every thin-oxide device
within 1.65 V with the swing added.

The tank capacitance is made of a fixed cap_cmim across the tank, a 5-bit
binary bank and two MOS varactors. Each bank bit is a cap_cmim on each side
with one differential NMOS switch between them. When the switch is off, small
PMOS devices hold both bank nodes at ``ct``, and when it is on, small NMOS
devices hold them at 0 V. A band bit high switches its capacitors out, so the
frequency rises with the band code. The varactor is split into two slices,
each a pair of sg13_lv_nmos devices (rfmode=1, W 30 um, L 0.5 um) with
source, drain and body at ``vctrl``, placed in one ``isolbox``. Each gate is
coupled to the tank through 0.35 pF and biased through 0.4 kOhm, the upper
slice from ``vgate`` and the lower slice from ``vgatelow``, so the frequency
rises with ``vctrl`` and the two C-V steps tile the window
(``vco-gain-flatness.rst``). Both biases come from a supply-independent
reference inside the cell, a beta multiplier copied into three stacked NMOS
diodes, with ``vgate`` near 1.06 V and ``vgatelow`` near 0.67 V at
typical.

The coil is ``models/coil_pi.spice`` (``coil_pi p n ct vss``): 0.5 nH and
1.41 ohm from each end to the centre tap (Q of 10 at 4.5 GHz) and 50 fF from
each end to ``vss``. It stays outside the cell.

2. Ports
--------

The ports, in subcircuit order, are listed below.

=============  =========  ====================================================
Port           Direction  Use
=============  =========  ====================================================
``vdd``        supply     1.2 V +-5 %, 5.0 mA at slow with the reference (tb_vco)
``vss``        supply     ground
``tankp``      inout      coil end, prescaler and output buffer inputs
``tankn``      inout      coil end, prescaler and output buffer inputs
``ct``         output     coil centre tap, about 4.4 mA DC at slow
``ibias``      input      50 uA from ``bias``, diode to ``vss`` (0.54 to 0.59 V)
``vctrl``      input      0.30 to 0.85 V, 0.94 pF and the isolbox junction inside, no DC current
``band[4:0]``  input      CMOS levels, static, high raises the frequency
=============  =========  ====================================================

3. Results
----------

The bench ``benches/vco.sp`` (post ``scripts/vco_post.tcl``) feeds ``ibias``
from the bias cell, loads the tank with the prescaler ``div23_cml`` and the
output buffer ``outbuf`` (each output into 200 fF), drives ``vctrl`` through
100 Ohm and the band bits through kit inverters. Each band runs once while
vctrl ramps from 0.24 to 0.99 V, at a fixed 5 ps step. Every period gives one
frequency, corrected for the trapezoidal rule's phase error, at the vctrl of
its middle, referred to the static gate bias (``vco-ramp-gate-lift.rst``).
A quadratic fitted to the periods within 150 mV of each point gives the
frequency and gain at 0.30, 0.41, 0.52, 0.63, 0.74 and 0.85 V. Band 16 is run
twice more, from 0.45 to 0.70 V, at 30 mV below and above the corner's
supply, which gives the pushing at 0.575 V. The gain at the lock point is
read where 4.5 GHz falls nearest the middle of the window. The amplitude is
the largest differential peak over a run, so it includes the start-up
overshoot.

The results from the schematic are listed below (run folders
``build/signoff/vco_split_typ``, ``vco_split_slow`` and
``vco_split_fast``).

=====================  ===========  ===========  ===========
Figure                 typ_1p20V    slow_1p14V   fast_1p26V
                       _27C         _125C        _m40C
=====================  ===========  ===========  ===========
f_low_ghz              4.216        4.095        4.351
f_high_ghz             4.930        4.830        5.056
overlap_min_mhz        70.6         67.9         75.6
step_to_span_max       0.201        0.213        0.190
kvco_mhz_per_v         200          200          195
lock_band              14           19           6
lock_vctrl_v           0.563        0.617        0.605
kvco_ratio_max         1.36         1.29         1.51
pushing_mhz_per_v      -108         -148         -40
stress_max_v           1.39         1.31         1.41
amplitude_max_v        0.79         0.63         0.92
wall time (s)          510          511          555
=====================  ===========  ===========  ===========

The pushing at slow comes from 1.11 and 1.17 V, and the lower point lies
below the supply range. The wall times were taken on the shared machine
and are over the 5 minutes aimed at. The curves in
``doc/tuning_curves.png`` were plotted from the single varactor and have not
been drawn again.

4. Start-up
-----------

The testbench ``benches/tb_vco.sp`` starts band 0 at vctrl = 0.30 V, the
case with the lowest tank resistance, from a 4 mV kick. Its results with the
split varactor are listed below (run with ``tclsh scripts/rundeck.tcl
benches/tb_vco.sp CORNER build/diag/tbvco_split_CORNER``).

=====================  ===========  ===========  ===========
Figure                 typ_1p20V    slow_1p14V   fast_1p26V
                       _27C         _125C        _m40C
=====================  ===========  ===========  ===========
startup_growth_per_ns  0.62         1.01         0.19
startup_time_ns        1.38         2.40         1.10
amplitude_v (8-10 ns)  0.71         0.52         0.86
=====================  ===========  ===========  ===========

At typical and fast the tank is already at full swing in the second window
of the growth figure (1.5 to 2.0 ns), so there the start-up time is the
measure of margin. An AC run of the biased tank before the gate reference
gave a loop gain of about 1.5 at slow (gm/2 of 9.5 mS against 6.3 mS).
