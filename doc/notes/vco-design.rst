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
frequency rises with the band code. The varactors (sg13_lv_nmos, rfmode=1)
have source and drain at ``vctrl``. Their gates are coupled to the tank
through 0.86 pF and biased through 0.4 kOhm from ``vgate``, so the frequency
rises with ``vctrl``. ``vgate`` comes from a supply-independent reference
inside the cell, a beta multiplier copied into two stacked NMOS diodes,
which runs near 0.90 V at typical and rises when hot to offset the tank's
drift (``vco-temperature-window.rst``).

The coil is ``models/coil_pi.spice`` (``coil_pi p n ct vss``): 0.5 nH and
1.41 ohm from each end to the centre tap (Q of 10 at 4.5 GHz) and 50 fF from
each end to ``vss``. It stays outside the cell.

2. Ports
--------

The ports, in subcircuit order, are listed below.

=============  =========  ====================================================
Port           Direction  Use
=============  =========  ====================================================
``vdd``        supply     1.2 V +-5 %, 4.8 mA at slow (tb_vco) before the reference, which adds 0.7 mA at typical
``vss``        supply     ground
``tankp``      inout      coil end, prescaler and output buffer inputs
``tankn``      inout      coil end, prescaler and output buffer inputs
``ct``         output     coil centre tap, about 4.4 mA DC at slow
``ibias``      input      50 uA from ``bias``, diode to ``vss`` (0.54 to 0.59 V)
``vctrl``      input      0.30 to 0.85 V, 0.94 pF inside, no DC current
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
``build/signoff/vco_typ5``, ``vco_slow5`` and ``vco_fast5``).

=====================  ===========  ===========  ===========
Figure                 typ_1p20V    slow_1p14V   fast_1p26V
                       _27C         _125C        _m40C
=====================  ===========  ===========  ===========
f_low_ghz              4.195        4.069        4.337
f_high_ghz             4.907        4.794        5.034
overlap_min_mhz        74.1         72.0         71.5
step_to_span_max       0.199        0.202        0.195
kvco_mhz_per_v         226          287          186
lock_band              14           21           6
lock_vctrl_v           0.591        0.566        0.609
kvco_ratio_max         11.4         5.9          10.6
pushing_mhz_per_v      -85          -170         -56
stress_max_v           1.29         1.30         1.39
amplitude_max_v        0.83         0.70         0.95
wall time (s)          444          317          520
=====================  ===========  ===========  ===========

The typical and slow figures were taken from each run's table again with the
final post, which fits over 150 mV. The slow run's own post, which fitted
over 120 mV, found too few periods near 0.74 V on one band and printed no
figure. The pushing at slow comes from 1.11 and 1.17 V, and the lower point
lies below the supply range.

Static runs of band 16 at typical (one operating point per vctrl, read
after 2.5 ns) lay 4.3, 3.9, 3.6, 1.3 and 0.7 MHz above the bench's curve at
0.30 to 0.74 V and 0.4 MHz below it at 0.85 V, so the lowest frequencies
read slightly low. The wall times were taken on the shared machine and are
over the 5 minutes aimed at.

The gain is not held within a factor of 2 over the window. A single MOS
varactor's C-V step is narrower than the 0.55 V window, and the gate bias
that would centre a wider, split varactor lies above 1.0 V, which a
reference under a 1.14 V supply cannot reach. The curves are plotted in
``doc/tuning_curves.png``.

4. Start-up
-----------

The testbench ``benches/tb_vco.sp`` starts band 0 at vctrl = 0.30 V, the
case with the lowest tank resistance, from a 4 mV kick. Its results are
listed below. They predate the gate reference and have not been run again.

=====================  ===========  ===========  ===========
Figure                 typ_1p20V    slow_1p14V   fast_1p26V
                       _27C         _125C        _m40C
=====================  ===========  ===========  ===========
startup_growth_per_ns  (not run)    0.98         (not run)
startup_time_ns        (not run)    2.4          (not run)
amplitude_v (8-10 ns)  (not run)    0.50         (not run)
=====================  ===========  ===========  ===========

Before the bias change the slow corner gave a growth of 0.93 per ns, a
start-up time of 2.7 ns and 0.47 V, and an AC run of the biased tank gave a
loop gain of about 1.5 (gm/2 of 9.5 mS against 6.3 mS). The faster growth
now shows a margin at least as large.
