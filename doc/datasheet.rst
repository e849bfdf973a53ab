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

RESULTS_SECTION

4. Benches and run time
=======================

RUNTIME_SECTION

5. Known limitations
====================

LIMITS_SECTION
