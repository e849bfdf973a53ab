Behavioural models of the blocks
================================

1. Design
---------

Every analog block has a behavioural model in ``models/bhv/NAME.spice``. The
model defines ``.subckt NAME`` with the cell's name and port order, so a deck
swaps one block between its transistors and its model by including one file
or the other. The models are meant for bringing the loop up and never enter a
sign-off figure, so ideal elements are used freely.

Logic state is held on internal nodes between 0 and 1 V. Each node is driven
by a B-source current towards its target through 1 mS into a few fF, which
gives time constants of 2 to 22 ps. Flip-flops are master-slave pairs whose
clock weights open at different thresholds (40 and 60 % of the supply in
the DTC and the CMOS divider, 45 and 55 % in the PFD and the BBPD, +-60 mV
on the prescaler's differential clock), so a rising edge never races through both
latches. Fixed delays are lossless lines (``T``, matched at the far end and
driven from a B voltage source), which keep an edge exact at any time step.
CMOS outputs are two B current sources from ``vdd`` and to ``vss``, so the
charge for the load is drawn from ``vdd`` as in the cell. No digital event
models are used, because an event is placed at the time step where its
crossing was seen.

A testbench includes a model under another name through a wrapper whose body
holds the include, for example:

.. code-block:: spice

   .subckt pfd_bhv vdd vss ref fb up upb dn dnb
   .include $ROOT/models/bhv/pfd.spice
   xpfd vdd vss ref fb up upb dn dnb pfd
   .ends

The ``pfd`` defined inside the wrapper is local to it and hides the cell of
the same name that ``scripts/rundeck.tcl`` includes. A deck that uses the
model alone includes the file directly and leaves the cell netlist out.

2. Models
---------

The function of each model is listed below.

==============  ==============================================================
Model           Function
==============  ==============================================================
``bias``        five 50.47 uA sources with the PMOS compliance slope, vmid of
                0.576, 0.676 and 0.476 V selected by ``vstep`` (01 high, 10
                low), a sourcing-only vmid buffer, start at 1.15 V of supply
``pfd``         two edge flops with D = 1, reset by their product after an
                ideal delay, outputs that rise late (379 ps line) and fall
                with the state, complementary outputs
``cp``          up and down currents of (66 + 11 trim)/24.82 times the current
                into ``ibias``, switched by ``up`` and ``dn`` and steered off
                by ``hold``, hold switch of 60 Ohm to ``vmid``
``lpf``         the cell's R1, C1 and C2 as ideal elements at typical
``vco``         tank capacitance fitted as a function of band and vctrl, a
                limited negative conductance and a common-mode sink for the
                ct current, 104 times the current into ``ibias``
``div23_cml``   2/3 cell on ``inp - inn``, CML outputs of 8 units of tail
                current into 785 Ohm, CMOS ``modout``
``cml2cmos``    comparator on ``inp - inn`` and a 175 ps line
``div23_cmos``  2/3 cell on ``clk`` with 206 ps lines on ``out`` and ``modout``
``dtc``         edge flop, ramp of 1 V/ns from minus code times 0.7169 ps,
                comparator, reset 0.9 ns after ``out`` rises
``bbpd``        ``d`` as a 5 V/ns ramp against a trim-dependent level, sampled
                at the delayed rising ``clk``, ``q`` after 0.5 ns
``outbuf``      comparator on ``inp - inn``, 172 ps line, drivers of 87 and
                80 Ohm into the 200 fF loads
==============  ==============================================================

The logic of both 2/3 cells follows the cell exactly. On a rising clock,
``out`` takes NOR(out, b) and ``b`` takes out AND p AND modin. On a falling
clock, ``m`` takes out AND modin, and ``modout`` is ``m``. A chain of one
``div23_cml``, ``cml2cmos`` and three ``div23_cmos`` therefore divides by
16 + p0 + 2 p1 + 4 p2 + 8 p3, as the cells do.

The oscillator model keeps the coil outside. Its capacitance is the value that
tunes 1 nH at the frequency of the cell in ``benches/vco.sp`` (40 runs over
bands and vctrl at typical), scaled by 0.975 and less 36.6 fF, which stand for
the coil loss, the coil end caps and the prescaler and buffer loads. A band
change scales the current of a 1 pF copy of the tank capacitor, so that it
injects no charge into the tank.

3. Results
----------

Every figure below is from the deck named in its row, run with
``tclsh scripts/rundeck.tcl DECK typ_1p20V_27C`` at typical. The cell column
is the schematic.

=============================  ==================  ==========  ==========
Figure                         Deck                Schematic   Model
=============================  ==================  ==========  ==========
Each bias current              tb_bhv_bias.sp      50.47 uA    50.46 uA
Bias current, pin at 0.35 V    tb_bhv_bias.sp      50.55 uA    50.57 uA
Bias current, pin at 0.75 V    tb_bhv_bias.sp      49.72 uA    49.73 uA
vmid, vstep 00 and 11          tb_bhv_bias.sp      0.5760 V    0.5757 V
vmid, vstep 01                 tb_bhv_bias.sp      0.6764 V    0.6761 V
vmid, vstep 10                 tb_bhv_bias.sp      0.4761 V    0.4759 V
Bias power                     tb_bhv_bias.sp      0.480 mW    0.480 mW
Bias start, 95 % of current    tb_bhv_bias.sp      1.918 us    1.915 us
lpf impedance, 100 kHz         tb_bhv_bias.sp      13804 Ohm   13805 Ohm
lpf impedance, 10 MHz          tb_bhv_bias.sp      2388 Ohm    2390 Ohm
PFD reset pulse                tb_bhv_pfd.sp       202.1 ps    201.9 ps
up width, fb leads 100 ps      tb_bhv_pfd.sp       189.8 ps    190.4 ps
dn width, fb leads 100 ps      tb_bhv_pfd.sp       290.6 ps    290.4 ps
up width, fb lags 100 ps       tb_bhv_pfd.sp       292.0 ps    290.4 ps
dn width, fb lags 100 ps       tb_bhv_pfd.sp       191.5 ps    190.4 ps
Difference, fb leads 1 ps      tb_bhv_pfd.sp       0.89 ps     0.96 ps
Difference, fb leads 5 ps      tb_bhv_pfd.sp       4.97 ps     4.98 ps
dn hold, one ref edge missing  tb_bhv_pfd.sp       6.877 ns    6.857 ns
ref pin to up rising           tb_bhv_pfd.sp       405.0 ps    405.3 ps
Complementary skew             tb_bhv_pfd.sp       4.2 ps      0.05 ps
Supply, six detectors          tb_bhv_pfd.sp       386 uA      402 uA
Pump up current, trim 4        tb_bhv_cp.sp        223.3 uA    223.4 uA
Pump down current, trim 4      tb_bhv_cp.sp        223.2 uA    223.4 uA
Up/down mismatch, worst        tb_bhv_cp.sp        1.88 %      0.10 %
vctrl minus vmid after hold    tb_bhv_cp.sp        9.1 mV      5.0 mV
Pump supply current            tb_bhv_cp.sp        623 uA      626 uA
f, band 0, 0.30 V              tb_bhv_vco.sp       4182.3 MHz  4182.2 MHz
f, band 0, 0.85 V              tb_bhv_vco.sp       4258.9 MHz  4261.5 MHz
f, band 16, 0.30 V             tb_bhv_vco.sp       4448.0 MHz  4448.4 MHz
f, band 16, 0.575 V            tb_bhv_vco.sp       4469.2 MHz  4469.8 MHz
f, band 16, 0.85 V             tb_bhv_vco.sp       4537.4 MHz  4540.7 MHz
f, band 31, 0.30 V             tb_bhv_vco.sp       4753.1 MHz  4753.6 MHz
f, band 31, 0.85 V             tb_bhv_vco.sp       4859.4 MHz  4863.1 MHz
Kvco (MHz/V), 0.525-0.625 V    tb_bhv_vco.sp       203.9       209.7
Kvco (MHz/V), 0.30-0.85 V      tb_bhv_vco.sp       162.4       167.9
Tank amplitude, band 0-31      tb_bhv_vco.sp       0.75-0.84 V 0.72-0.95 V
Oscillator supply (mA)         tb_bhv_vco.sp       5.97-6.01   6.00
Count errors, counts 29-31     tb_bhv_divider.sp   0           0
Prescaler delay                tb_bhv_divider.sp   47.5 ps     45.8 ps
Converter delay                tb_bhv_divider.sp   182.4 ps    183.3 ps
First CMOS cell delay          tb_bhv_divider.sp   211.7 ps    216.7 ps
Tank crossing to divided edge  tb_bhv_divider.sp   209.0 ps    209.4 ps
Spread of that lag             tb_bhv_divider.sp   0.02 ps     0.65 ps
Prescaler output swing         tb_bhv_divider.sp   0.316 V     0.316 V
Chain current                  tb_bhv_divider.sp   2.99 mA     2.99 mA
DTC delay, code 0              tb_bhv_dtc.sp       868.3 ps    867.6 ps
DTC LSB, codes 0 to 511        tb_bhv_dtc.sp       0.7182 ps   0.7186 ps
out high time                  tb_bhv_dtc.sp       0.903 ns    0.916 ns
DTC power, 5 ns period         tb_bhv_dtc.sp       1.35 mW     1.34 mW
BBPD offset, code 0            tb_bhv_bbpd.sp      -11.9 ps    -9.0 ps
BBPD offset, code 32           tb_bhv_bbpd.sp      1.2 ps      1.7 ps
BBPD offset, code 63           tb_bhv_bbpd.sp      13.6 ps     14.0 ps
clk to q, d 0.1 ps early       tb_bhv_bbpd.sp      0.614 ns    0.619 ns
outbuf delay, tank to outp     tb_bhv_outbuf.sp    189.8 ps    189.9 ps
outbuf duty cycle              tb_bhv_outbuf.sp    51.2 %      49.5 %
outbuf skew                    tb_bhv_outbuf.sp    0.13 ps     -1.0 ps
outbuf rise and fall           tb_bhv_outbuf.sp    25, 22 ps   26, 24 ps
outbuf power                   tb_bhv_outbuf.sp    11.4 mW     11.7 mW
=============================  ==================  ==========  ==========

The DTC deck runs at a 1 ps maximum step and measures codes 0, 1, 255, 256,
511 and 128 on single edges, so the cell's own steps (0.27 ps at code 1, 1.34
ps at code 256) are included in its column and the model is ideal there. The
chain current of the model and the DTC power were trimmed after the full
runs, and the model columns of those two rows come from the same decks with
the cells left out. The BBPD model row for code 0 and code 63 and the clock
to q delay were read from the deck's log, because the deck stops before its
figures (see section 5).

4. Problems on the way
----------------------

The problems met while the models were brought up are listed below with
their cause and fix.

* The first oscillator model held its constants as ``.param`` lines inside
  the subcircuit, and the wrapped instance failed with "Mismatch: 0 formal
  but 4 actual params". ngspice turns such lines into subcircuit parameters
  and then matched the instance against the cell of the same name. Every
  constant is now written into its expression.
* A lossless line hung directly on a state node loaded it with its 100 Ohm,
  against the 1 mS drive, and the PFD state stopped at 0.09 V. Each line is
  now driven from a B voltage source copy of the state.
* The CMOS outputs are two one-sided current sources, which leave the node
  floating in the operating point (singular matrix at ``up``). Each output
  carries 10 MOhm to ``vss``.
* The first divider models matched the cell's lag from the tank crossing to
  the divided edge within 6 ps, but the converter (28 ps against 182 ps) and
  the CMOS cell (56 ps against 212 ps) were far too fast. The lag is taken
  modulo the 222 ps tank period, so it hid the error. The deck now measures
  each stage, and the delay lines were set from it.
* With clock weights 10 mV wide on the 17 V/ns tank edge, the 2 ps step did
  not resolve the prescaler's latches and the divided edge moved by 1.1 ps
  over the modulus pattern. The weights are now 30 mV wide at +-60 mV, and
  the spread is 0.65 ps.
* The BBPD flip point moved with the time step, and at first the trim steps
  came out as 10 and 13.6 ps for the two halves of the code range. Wider
  sampling windows (a few ps) improved this to 10.7 and 12.3 ps.
* In ``tb_bhv_bbpd.sp`` the model's data sources and flops were first named
  ``wd0`` and ``y0``, which ngspice reads as a switch and a transmission
  line. They are now ``ve0`` and ``xm0``.
* Both oscillators first shared one ``vctrl`` node behind 1 kOhm, so the
  cell's varactor ripple reached the model. Each now has its own resistor,
  and the cell frequencies agree with ``benches/vco.sp`` within 0.1 MHz.
* With ``hold`` asserted on the 1 nF node of the pump deck, the bias cell's
  vmid is pulled up with the node, because its buffer only sources current.
  The model copies this, and the deck reports the gap between vctrl and vmid.

5. Open gaps
------------

The following figures are not matched.

* The BBPD model's flip point depends on the time step by more than 0.1 ps,
  so the resolution cases of the deck (d 0.1 ps from the flip point) do not
  both flip, and ``tb_bhv_bbpd.sp`` ends with an error before its model
  figures. The trim range is 23.0 ps against 25.5 ps, with 0.33 ps per code
  below code 32 and 0.40 ps above it. The offset at code 32 is within
  0.5 ps.
* The oscillator model's amplitude rises more with the band than the cell's
  (0.72 to 0.95 V against 0.75 to 0.84 V), and its frequency at 0.85 V is 3
  to 4 MHz high, which puts both tuning slopes 3 % above the cell.
* The PFD's complementary skew, the pump's up/down mismatch and the DTC's
  nonlinearity are ideal in the models.
* The divided edge of the model chain moves by 0.65 ps over the modulus
  pattern, against 0.02 ps in the cells.
* The edge flops of the PFD, DTC and dividers fire at 55 to 60 % of the
  supply, not at half of it, so their delay moves with the input edge. The DTC
  offset read 865.6 ps instead of 867.6 ps when the cell's clock load was
  taken off ``in``.
* Every model holds the typical figures only and does not follow the corner,
  the supply or the temperature.
