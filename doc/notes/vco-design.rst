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
through 0.86 pF and biased at ``vdd`` through 0.4 kOhm, which places the
steep part of their C-V curve inside the control window, so the frequency
rises with ``vctrl``. The low bias impedance lets the gates settle within
about 1 ns of start-up (see ``vco-bias-settling.rst``).

The coil is ``models/coil_pi.spice`` (``coil_pi p n ct vss``): 0.5 nH and
1.41 ohm from each end to the centre tap (Q of 10 at 4.5 GHz) and 50 fF from
each end to ``vss``. It stays outside the cell.

2. Ports
--------

The ports, in subcircuit order, are listed below.

=============  =========  ====================================================
Port           Direction  Use
=============  =========  ====================================================
``vdd``        supply     1.2 V +-5 %, 4.8 mA at slow (tb_vco)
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

The results below come from the schematic, with the bias cell feeding
``ibias``, the prescaler ``div23_cml`` and the output buffer ``outbuf`` (each
output into 200 fF) on the tank, ``vctrl`` through 1 kOhm and the band bits
through kit inverters (deck ``benches/vco.sp``, post-processed by
``scripts/vco_post.tcl``).

=====================  ===========  ===========  ===========
Figure                 typ_1p20V    slow_1p14V   fast_1p26V
                       _27C         _125C        _m40C
=====================  ===========  ===========  ===========
f_low_ghz              4.182        4.064        4.312
f_high_ghz             4.859        4.772        4.950
overlap_min_mhz        61.6         66.4         49.0
step_to_span_max       0.232        0.222        0.265
kvco_mhz_per_v         204          240          116
stress_max_v           1.51         1.42         1.60
amplitude_max_v        0.84         0.73         0.93
CPU time (s)           283          249          264
=====================  ===========  ===========  ===========

The bench runs each band for 2.7 ns at a fixed 5 ps step (44 steps per
period at 4.5 GHz) and reads the frequency over periods 4 to 10, corrected
for the trapezoidal rule's phase error. Note that the frequency is not fully
settled then (``vco-bias-settling.rst``). The amplitude is the largest
differential peak over the run, so it includes the start-up overshoot.

4. Start-up
-----------

The testbench ``benches/tb_vco.sp`` starts band 0 at vctrl = 0.30 V, the
case with the lowest tank resistance, from a 4 mV kick. Its results are
listed below.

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
