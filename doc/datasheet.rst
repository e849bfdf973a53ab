======================================================
chargeramp-synth: 4.4 to 4.6 GHz fractional-N PLL
======================================================

1. Description
==============

chargeramp-synth is a fractional-N charge-pump PLL that clocks an RF-sampling
ADC at 4.4 to 4.6 GHz from a 150 MHz reference. It is built on IHP SG13G2 core
devices at 1.2 V. A first-order accumulator selects moduli 29, 30 or 31, and a
constant-slope DTC delays each divided edge by the accumulator's residue, so
the phase detector compares edges that carry no quantisation error.

The DTC ramps a MIM capacitor pair with matched PMOS and NMOS current sources.
The start voltage of each ramp is set by charge sharing with a 9-bit binary
capacitor DAC while the DTC is idle, so the slope at the crossing is the same
for every code. A comparator with hysteresis fires at the crossing, and its
output stage turns the conducting device off before the other one turns on.

2. Blocks
=========

Each block is an xschem schematic of kit devices. The table lists them with
their ports.

.. list-table::
   :header-rows: 1

   * - Cell
     - Ports
     - Function
   * - ``bias``
     - vdd vss en vstep[1:0] ibias_cp ibias_vco ibias_cml ibias_dtc ibias_buf vmid
     - (vdd/2)/R reference in rppd, five 50 uA PMOS outputs, buffered vmid
   * - ``pfd``
     - vdd vss ref fb up upb dn dnb
     - Tri-state phase-frequency detector with delayed reset
   * - ``cp``
     - vdd vss ibias trim[2:0] hold vmid up upb dn dnb vctrl
     - Current-steering pump, 220 uA x (0.6 + 0.1 trim), hold to vmid
   * - ``lpf``
     - vctrl vss
     - 6.0 kOhm rppd in series with 120 pF, 6.0 pF across
   * - ``vco``
     - vdd vss tankp tankn ct ibias vctrl band[4:0]
     - Cross-coupled NMOS core, 5-bit MIM bank, AC-coupled MOS varactor
   * - ``div23_cml``
     - vdd vss inp inn p modin modout outp outn ibias
     - CML 2/3 prescaler, AC-coupled from the tank
   * - ``cml2cmos``
     - vdd vss inp inn out
     - DC-coupled CML-to-CMOS converter for the first CMOS cell
   * - ``div23_cmos``
     - vdd vss clk p modin modout out
     - CMOS 2/3 cell, three in a chain; the last output is the divided clock
   * - ``dtc``
     - vdd vss in code[8:0] out ibias
     - Constant-slope DTC, 9 bits
   * - ``bbpd``
     - vdd vss d clk trim[5:0] q
     - Sense-amplifier bang-bang flop with a 6-bit clock-delay trim
   * - ``outbuf``
     - vdd vss inp inn outp outn ibias
     - CML-to-CMOS output buffer, 200 fF per output

The coil is a centre-tapped 1.0 nH pi model with Q = 10 at 4.5 GHz and 50 fF
at each end. It stays outside every cell.

3. Results
==========

3.1 Loop
--------

The loop bench (``scripts/characterise.tcl loop``) measures the oscillator and
the DTC at the corner, runs the settling run, compares it with the model, and
then runs ten reference cycles with every block on transistors. Its figures
at typical are listed below, from the schematic, on channel N = 30.25
(4.5375 GHz), from ``signoff sim signoff/chargeramp.toml loop``. At the slow
and fast corners the bench stops at the all-transistor run, whose operating
point does not converge there.

The lock point is the static phase offset, the phase error at which the net
charge into the filter over a reference cycle is zero. It is fitted over the
settling run, and the loop rests 7.07 ps late of it because the pump leaves
about 2.3 fC in the filter each cycle at zero error. The settling run's
reference grid is taken from the DTC's third edge, the first one whose delay
has settled. The all-transistor run starts 5 ps late of the lock point, and
the reference steps by -10 ps at cycle 6, so that the pump must correct
errors of both signs inside the 10 ps band. A cycle counts as a sign error
unless its charge has the right sign and at least half the size that the
settling run's charge gain predicts.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Run
   * - Largest phase error from the lock point, cycles 1 to 10
     - 7.88 ps (errors -5.06 to +7.88 ps)
     - all-transistor run
   * - Divider count errors
     - 0 of 10 cycles
     - all-transistor run
   * - Pump sign errors
     - 0 of 10 judged cycles
     - all-transistor run
   * - Supply power, output buffer loaded
     - 24.0 mW
     - all-transistor run
   * - Largest gap to the model from the same start
     - 2.19 ps (project row at most 2 ps)
     - all-transistor run against the model
   * - Pump charge gain, run against model
     - 229.5 uA against 308.1 uA (-25.5 %)
     - all-transistor run against the settling run's fit
   * - Kvco, run against model
     - 158.7 against 165.1 MHz/V (-3.9 %)
     - held runs of the whole loop against the rf part's fit
   * - Lock point (static phase offset)
     - 7.07 ps
     - settling run
   * - Settled within 10 ps of the lock point
     - from cycle 21 of 50, held to the end
     - settling run (behavioural oscillator and dividers)
   * - Largest gap to the model's step response
     - 4.77 % of the 44.2 ps start (limit 20 %)
     - settling run against the model

At slow and fast the settling run printed its figures before the
all-transistor run failed: it held the band from cycle 15 at slow (13.5 %
from the model, lock point 9.98 ps) and entered it at cycle 34 at fast
without holding it for the last 20 cycles (7.6 % from the model, lock point
12.6 ps). Sign-off drops them, because the bench exits non-zero.

From the plan's 100 ps start (``make loop-100ps``, outside CI) the settling
run reaches and holds the band from cycle 76 with a 12.8 ps overshoot, and
the model's response stays within 4.51 % of it. That run takes 38 minutes, so
CI starts from 50 ps.

The charge gain in the all-transistor run, where the errors stay within
+-8 ps, is a quarter below the 308 uA fitted over the settling run's 0 to
50 ps, so the pump's gain falls near zero error. The cause is not traced
yet, and the rows that hold the run against the model stand in the pending
list. Phase errors of every cycle are printed in the bench's log and
plotted with the model's response in ``doc/lock_transient.png``.

3.2 Oscillator
--------------

The oscillator bench sweeps every band at both ends of the control window
(0.30 and 0.85 V) with the prescaler, the output buffer and the bias cell on
the tank. The table gives its figures from the schematic.

.. list-table::
   :header-rows: 1

   * - Figure
     - typ_1p20V_27C
     - slow_1p14V_125C
     - fast_1p26V_m40C
     - Limit
   * - Lowest frequency (GHz)
     - 4.182
     - 4.064
     - 4.312
     - at most 4.4
   * - Highest frequency (GHz)
     - 4.859
     - 4.772
     - 4.950
     - at least 4.6
   * - Smallest band overlap (MHz)
     - 61.6
     - 66.4
     - 49.0
     - at least 10
   * - Largest band step over band span
     - 0.232
     - 0.222
     - 0.265
     - at most 1/3
   * - Kvco at the lock point (MHz/V)
     - 204
     - 240
     - 116
     -
   * - Largest terminal voltage of a tank device (V)
     - 1.513
     - 1.415
     - 1.601
     - at most 1.65

3.3 DTC
-------

The DTC bench measures codes 0 to 15, every 8th code and both sides of each
major carry (31/32, 63/64, 127/128, 255/256) in one transient and rebuilds
the 512-code table by superposition, delay(8a + b) = delay(8a) + delay(b) -
delay(0). The carry codes that it measures but does not use check the rebuilt
table. Its figures from the schematic, in the sign-off run of a clean clone,
are listed below. Eight mismatch samples at each corner gave an INL of 0.48 to
1.87 ps (8 of 24 over 1.5 ps, all at the slow corner) and a largest harmonic
of 0.21 to 1.10 ps (21 of 24 over 0.45 ps).

.. list-table::
   :header-rows: 1

   * - Figure
     - typ_1p20V_27C
     - slow_1p14V_125C
     - fast_1p26V_m40C
     - Limit
   * - Range (ps)
     - 366.76
     - 493.08
     - 281.82
     - at least 240
   * - LSB (ps)
     - 0.7177
     - 0.9649
     - 0.5515
     - under 2
   * - INL after a least-squares line (ps)
     - 1.103
     - 1.750
     - 0.828
     - at most 1.5
   * - Largest INL harmonic (ps)
     - 0.599
     - 1.045
     - 0.486
     - at most 0.45 (project row)
   * - Largest gap of a check code to the rebuilt table (ps)
     - 0.07
     - 0.10
     - 0.09
     - at most 0.2 (project row)

The full 512-code table (``make dtc-full``, outside CI) gives 367.07, 492.65
ps of range and 1.127, 2.048 ps of INL at typical and slow. At slow its INL
is larger because code 12 reads 0.92 ps early in the full run only; the
comparison is in ``doc/dtc_short_table.rst``.

3.4 Detector, pump, filter and bias
-----------------------------------

The blocks' own testbenches give the figures below at typical, from the
schematic.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Testbench
   * - PFD reset pulse (typ / slow / fast)
     - 202 / 239 / 164 ps
     - ``tb_pfd``
   * - Pump up and down current, trim 4
     - 223.4 and 222.8 uA
     - ``tb_cp``
   * - Pump mismatch over 0.30 to 0.85 V
     - 1.89 %
     - ``tb_cp``
   * - Bias output current (typ / slow / fast)
     - 50.5 / 42.5 / 59.6 uA
     - ``tb_bias``
   * - vctrl under hold, 5 us after power-up (typ / slow / fast)
     - 0.055 / 0.223 / 0.009 mV from vmid
     - ``hold_start``
   * - Deepest vctrl droop in 50 ns after the reference stops (typ / slow / fast)
     - -510 / -475 / -512 mV
     - ``ref_loss`` (with the logic's ``hold``)

With no reference edge the PFD holds DN until the logic's ``hold`` reaches
the pump 40 ns later (section 3.6), so vctrl falls by about 0.5 V before it
is pulled back to ``vmid``. That droop is stated here in place of a pump
stop within 2 ns, and the sequencer reruns band search after the reference
returns. The project's stretch row ``ref_loss_droop`` prints it at every
corner against the 10 mV that a pump stopping within 2 ns would allow, and
gates nothing.

3.5 Loop dynamics (model)
-------------------------

The blocks bench (``scripts/characterise.tcl blocks``) measures every block
at the corner, writes the figures to a parameter file and runs the
phase-domain model (``python3 -m model.blocks``). The model searches the band
and counts Kvco as the logic does, with the trim picked from the two counts
alone, and gives the worst figure over 252 channels: a 1 MHz grid over 4.4
to 4.6 GHz, channels within 2 MHz of an integer, N = 30.0037 and channels
where g times the fraction is near an integer. Its figures from the
schematic's block measurements, in the sign-off run of a clean clone, are
listed below. Jitter is an estimate from ``.noise`` and the oscillator's
impulse sensitivity, with the reference assumed at -150 dBc/Hz floor and
-130 dBc/Hz at 1 kHz. At the slow corner the prescaler does not divide at
4.51 GHz, so the bench stops after the oscillator's figures and no model row
is measured there.

.. list-table::
   :header-rows: 1

   * - Figure (model)
     - typ_1p20V_27C
     - fast_1p26V_m40C
     - Limit
   * - Lock time after band search (us)
     - 5.46
     - 9.17
     - at most 5
   * - Closed-loop bandwidth, worst channel (MHz)
     - 3.25 (2.20 to 3.25)
     - 3.36
     - 1.0 to 2.2
   * - Peaking (dB)
     - 1.05
     - 1.29
     - at most 2.5
   * - Integrated jitter, 10 kHz to 75 MHz (ps rms)
     - 0.411
     - 0.315
     - at most 1.5 (stretch 1.2)
   * - Worst fractional spur (dBc)
     - -45.7
     - -44.2
     - at most -40 (stretch -45)

The lock time is set by the channel N = 30.0037, whose residue ramps over
270 reference cycles. Away from near-integer channels the model locks within
3.19 us at typical. The bandwidth is over its limit because the oscillator's
gain at the lock point is 225 to 275 MHz/V against the 150 MHz/V planned,
while the Kvco count at 0.475 and 0.675 V spans the flat part of the curve
below 0.44 V, and because the pump's charge gain is 1.2 to 1.3 times its DC
current. Both are repairs of the blocks at every corner.

The block figures that the model takes are listed below.

.. list-table::
   :header-rows: 1

   * - Figure (blocks bench, schematic)
     - typ_1p20V_27C
     - slow_1p14V_125C
     - fast_1p26V_m40C
   * - Filter R, C1, C2
     - 6005 Ohm, 120.6 pF, 6.06 pF
     - 6734 Ohm, 132.7 pF, 6.66 pF
     - 5359 Ohm, 108.5 pF, 5.46 pF
   * - Pump DC current at trim 4, up and down match over the window
     - 220.7 uA, 1.57 %
     - 182.7 uA, 1.87 %
     - 267.4 uA, 1.29 %
   * - Pump charge gain, charge at zero width difference
     - 286.4 uA, -2.48 fC
     - 265.4 uA, -3.85 fC
     - 320.5 uA, -4.07 fC
   * - PFD reset delay
     - 194.8 ps
     - 229.9 ps
     - 157.6 ps
   * - Flop offset at trim 32, trim step, latency
     - +3.57 ps, 0.420 ps, 476 ps
     - +4.33 ps, 0.634 ps, 684 ps
     - +3.70 ps, 0.229 ps, 344 ps
   * - DTC LSB, INL of the rebuilt table
     - 0.7177 ps, 1.10 ps
     - 0.9649 ps, 1.75 ps
     - 0.5515 ps, 0.83 ps
   * - Oscillator ISF rms, q_max
     - 0.729, 0.939 pC
     - 0.731, 0.764 pC
     - 0.727, 1.064 pC
   * - Tank noise current, white
     - 3.24e-22 A^2/Hz
     - 3.25e-22 A^2/Hz
     - 3.52e-22 A^2/Hz

The slow corner's core figures come from a run of the core part alone, with
the same decks, because the sign-off run stops before it. The DTC's jitter
(0.8 ps rms) is the plan's estimate, not a simulation, and the dividers'
jitter is a kT/C estimate over the converter's measured slew, because every
stage of the divided path latches and ``.noise`` has no bias point in the
middle of a transition. At typical the jitter is 0.337 ps from the pump,
0.176 ps from the DTC and dividers, 0.097 ps from the reference, 0.084 ps
from the oscillator and 0.077 ps from the filter resistor. The phase noise by
source at typical is plotted in ``doc/phase_noise.png`` (model, from the
parameters of the sign-off run, written by ``make phase-noise``).

3.6 Control logic
-----------------

The control logic ``ctrl`` is synthesisable SystemVerilog in three clock
domains: the sequencer, band search and the stopped-clock watch on the
reference, the accumulator, offset loop, LMS and the lost-reference watch on
the divided clock, and the registers on ``pclk``. Its ports, registers,
states and timing exceptions are in ``doc/logic_ports.rst``. The register
block is generated from ``rtl/chargeramp.rdl`` by PeakRDL regblock
(``make -C rtl regs``).

Band search counts divided edges over 1024 reference cycles with vctrl held
at ``vmid`` + 0.1 V and keeps the nearer of the last two bands. Two counts of
8192 cycles at ``vmid`` +- 0.1 V give Kvco, and the pump trim is the code
whose (6 + trim) times the count difference is nearest 10 x 55. The PFD and
the CMOS dividers are held in reset and released with ``hold`` on one
reference edge. The offset loop and the LMS then start at once. The LMS
pairs the decision for edge k with r_k, correlates it against r through a
first-order high-pass near the loop bandwidth, holds after 16 equal
decisions, and shrinks its step from 2 codes to 1/4 code. A lost reference
is flagged in the divided domain and asserts ``hold`` at once.

The logic bench (``make -C tb logic``, cocotb on Icarus) closes every loop
of ``ctrl`` around the model's event-driven plant with the typical, slow and
fast parameter files in ``tests/cases`` (typed in from the block figures of
the first loop, not simulated). All 37 cases pass. The cold starts settle the
phase 2.2 to 3.2 us after the loop closes and end with g within 0.41 %, and
the lock flag follows 7.7 to 8.1 us after closing. The lost reference
asserts ``hold`` 47 ns after the last edge and the loop relocks after the
reference returns. The case whose DTC range is shorter than one oscillator
period ends with ``fail`` set and no lock. The reset test finds every output
known after reset with no divided clock. The planted fault
``lms_extra_latency`` (one more cycle of BBPD latency in the LMS pairing)
makes 17 cases fail.

With the reference stopped in lock, the ``ref_loss`` bench (bias, PFD, pump
and filter on transistors, ``ctrl`` in d_cosim) sees ``hold`` at the pump
40.2 ns after the first missing edge at every corner. vctrl has fallen 475 to
512 mV by then and returns to within 1.2 mV of ``vmid``. The plan's stop
within 2 ns is not met, so the droop is stated here.

4. Benches and run time
=======================

One run of ``.ci/run`` on a clean clone, with an empty HOME and nothing beside
it, took 70.7 minutes on 8 cores: 3 minutes of unit tests, the logic bench's
units and the accumulator's bench, 60.1 minutes of ``signoff run`` benches and
10.1 minutes of planted faults. It ended SIGNOFF OPEN. The table gives the
wall time of each bench's runs in that run (from the first to the last file
of each run folder), with the machine shared by up to eight runs, against the
plan's budget.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Budget a run
     - Measured a run
     - Run minutes in all
   * - ``vco``
     - 3
     - 3 min
     - 7.3 to 8.5 min
     - 24
   * - ``dtc``
     - 3 + 24
     - 2 min
     - 3.6 to 5.3 min
     - 113
   * - ``blocks``
     - 3
     - 8 min
     - 11.6 min (typical and fast), 4.7 min to the slow corner's stop
     - 28
   * - ``loop``
     - 3
     - 15 min (20 asked)
     - 40.5 min at typical, 21 min to the slow and fast stop
     - 85
   * - ``logic``
     - 1
     - 1 min
     - 0.8 min
     - 1
   * - ``ref_loss``
     - 3
     -
     - 1.0 min
     - 3
   * - ``hold_start``
     - 3
     -
     - 3 s
     - 0.2
   * - Faults (``lms_extra_latency``, ``halved_pump_bias``)
     - 1 + 3
     -
     - 10.1 min for both
     - 32

In all the benches and faults took about 285 minutes of one-core runs, so a
2-core machine would need about 2.4 hours, over CI's limit. The run is longer than
the 60 minutes aimed at because the loop bench at typical starts only after
the DTC's 27 runs have been dispatched (sign-off runs the benches in the
order of the specification's rows) and then takes 40 minutes: the settling
run 15, the all-transistor run 13, the two held runs of the whole loop 6 and
the oscillator and DTC measurements 6. The DTC bench's 82 codes cost about
3 s of CPU a 5 ns period at its 25 ps step, so it misses its 2 minutes. The
blocks bench spends half its time on the same DTC deck.

The whole loop on transistors costs about 6.8 s of CPU per simulated ns, so
the plan's 60-cycle run would take about 45 minutes by itself. The loop
bench uses the specification's two-run form in its place.

5. Known limitations
====================

The items below are open. Each stands in ``signoff/pending`` with its reason
and figure.

- The loop bench stops at the slow and fast corners, where the all-transistor
  run's operating point does not converge, and sign-off then drops the
  settling figures that the bench printed before it: the settling run held
  the band from cycle 15 at slow (13.5 % from the model) and entered it at
  cycle 34 at fast without holding it for the last 20 cycles (7.6 % from the
  model).
- The all-transistor run still takes the accumulator alone in d_cosim, not the
  whole ``ctrl`` with its offset loop and LMS, and its pump charge gain is
  25.5 % under the settling run's, so the rows that hold the run against the
  model are not met.
- The model's bandwidth is over 2.2 MHz at typical and fast, and its lock time
  over 5 us on the channel N = 30.0037, because the oscillator's gain at the
  lock point is about 1.7 times the plan's and the pump's charge gain 1.2 to
  1.3 times its DC current. With the bandwidth already over its limit, the
  planted halved pump bias cannot be caught by the bandwidth row.
- At the slow corner the prescaler does not divide at 4.51 GHz, so the
  blocks bench measures no model row there.
- The DTC's INL misses at the slow corner (1.75 ps, 1.87 ps on the worst
  mismatch sample), and its largest INL harmonic is over 0.45 ps at every
  corner. The INL is a smooth bow from the ramps' closing slope.
- The output buffer does not toggle at the slow corner, and the first CMOS
  divider cell divides by 2 at 3.3 GHz there.
- The bang-bang flop's trim covers 15.9 ps at the fast corner, short of
  +-12 ps, and at fast the pump's offset charge puts the lock point where the
  offset loop would need trim code 71 of 63.
- The logic's ``hold`` reaches the pump 40 ns after a lost reference, not
  within 2 ns.
- The reference-spur bench, the logic's flow, the C header and bring-up code,
  the DTC's layout and the crossings run are not built.
- CI takes 70.7 minutes on 8 cores, over the 60 aimed at.
