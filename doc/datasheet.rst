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

The DTC bench steps through all 512 codes in one transient. Its figures from
the schematic are listed below. In the sign-off run of CI, eight mismatch
samples at each corner gave an INL of 0.87 to 2.08 ps (9 of 24 over 1.5 ps,
worst at the slow corner) and a largest harmonic of 0.45 to 1.17 ps.

.. list-table::
   :header-rows: 1

   * - Figure
     - typ_1p20V_27C
     - slow_1p14V_125C
     - fast_1p26V_m40C
     - Limit
   * - Range (ps)
     - 367.07
     - 492.65
     - 282.16
     - at least 240
   * - LSB (ps)
     - 0.7183
     - 0.9641
     - 0.5522
     - under 2
   * - INL after a least-squares line (ps)
     - 1.127
     - 2.048
     - 0.877
     - at most 1.5
   * - Largest INL harmonic (ps)
     - 0.581
     - 1.086
     - 0.495
     - at most 0.45 (project row)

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
   * - vctrl change in 50 ns after the reference stops (typ / slow / fast)
     - -515 / -491 / -514 mV
     - ``ref_loss``

With no reference edge the PFD holds DN and the pump is not stopped, so vctrl
falls to between 0.04 and 0.07 V within 50 ns of a lost reference. That droop
is stated here in place of a pump stop, and the sequencer must rerun band
search after the reference returns. The project's stretch row
``ref_loss_droop`` prints the droop at every corner in ``signoff run`` against
the 10 mV that a pump stopping within 2 ns would allow. It gates nothing.


4. Benches and run time
=======================

The table gives the CPU time of one run of each sign-off bench on one core,
measured at typical on this machine while other runs shared it, against the
plan's budget.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Budget
     - Measured
     - Time steps
   * - ``vco``
     - 3
     - 3 min
     - 4.7 min
     - 4 ps fixed, about 55 a period
   * - ``dtc``
     - 3 + 24
     - 1.5 min
     - 12 to 13 min
     - 25 ps with marks around each crossing, about 200 a code
   * - ``loop``
     - 3
     - 15 min
     - 27 min
     - 4 ps at most in the all-transistor run, 3.7 ps on average (59 an
       oscillator period); 112 a reference cycle in the settling run
   * - ``hold_start``
     - 3
     -
     - 3 s
     -
   * - ``ref_loss``
     - 3
     -
     - 75 s
     -

The whole loop on transistors costs about 6.8 s of CPU per simulated ns
(about 5 ms of device evaluation an iteration and three iterations a step),
so the 60-cycle run of the plan would take about 45 minutes by itself and
over an hour with the oscillator fit and the settling run. The loop bench
uses the specification's two-run form in its place. Of the loop bench's
27 minutes at typical (``signoff sim``, with seven other runs on the machine),
the settling run takes 10, the two held runs 4, the ten all-transistor cycles
9.5 and the oscillator and DTC measurements 3.5.


5. Known limitations
====================

The items below are open. Each stands in ``signoff/pending`` with its reason.

- The phase-domain model, the ``blocks`` and ``spur`` benches, the logic
  beyond the accumulator, its flow, the register map and the bring-up code are
  not built.
- The DTC's INL misses at the slow corner (2.05 ps), and its largest INL
  harmonic is over 0.45 ps at every corner. The INL is a smooth bow from the
  ramps' closing slope, which changes by 1.3 % over the code range.
- The output buffer does not toggle at the slow corner, the prescaler fails at
  5.5 GHz at the slow corner, and the first CMOS divider cell divides by 2 at
  3.3 GHz there.
- The bang-bang flop's trim covers 15.9 ps at the fast corner, short of
  +-12 ps.
- The loop rows at the slow and fast corners are not met yet.

