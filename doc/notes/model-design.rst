Phase-domain model (model)
==========================

1. Design
---------

The model is a Python package (``model/``, NumPy and SciPy) that turns the
block benches' figures at one corner into the loop figures that the
specification judges on the model: lock time, bandwidth, peaking, jitter and
the fractional spur. It reads one parameter file, written by the ``blocks``
bench, and checks every key, type and length before it computes anything.

The loop is linear in phase. The detector and pump give Kq/(2π) amperes a
radian, where Kq is the pump's charge gain from detector-and-pump pulses
(not its DC current), and the oscillator gives 2π·Kvco rad/s a volt. The
open-loop gain is G(s) = Kq·Z(s)·Kvco/(s·N), with Z(s) of R in series with C1,
both across C2. The closed loop H = N·G/(1 + G) shapes the sources at the
PFD, and 1/(1 + G) shapes the oscillator.

Each channel first goes through the sequencer's own steps. Band search holds
vctrl at vmid and compares counts of divided edges over 1024 reference
cycles, then keeps the nearer of the last two bands. Kvco comes from two
counts of 8192 reference cycles at vmid ± 0.1 V, and the pump trim is the
code whose DC current times that Kvco is nearest 220 µA × 150 MHz/V. The
loop of that channel then uses the trimmed charge gain and the true Kvco at
the lock point.

The modules are listed below.

====================  ==========================================================
Module                Contents
====================  ==========================================================
``params.py``         Parameter file checks (``ParameterError``)
``vco.py``            Tuning curves, a quadratic a band, interpolated between
                      measured bands in log frequency
``loop.py``           G, H, bandwidth, peaking, crossover, phase margin
``step.py``           Per-reference-cycle step response, exact filter solution
``band_search.py``    Band search, Kvco counts, pump trim
``lock.py``           Lock transient with the offset loop and the LMS
``noise.py``          Phase noise and jitter by source
``spur.py``           Fractional spur from the DTC's INL
``plant.py``          Event-driven plant for the logic's testbench
``blocks.py``         Figures of one corner over the channel set
====================  ==========================================================

2. Commands
-----------

The commands are listed below. Each exits with status 2 and a message
naming the key on a missing or garbled input.

.. list-table::
   :header-rows: 1

   * - Command
     - Output
   * - ``python3 -m model.blocks PARAMS.json [--plot FILE.png]``
     - lock_time_us, bandwidth_mhz, peaking_db, jitter_ps and frac_spur_dbc,
       with bandwidth_min_mhz and bandwidth_max_mhz
   * - ``python3 -m model.loop --icp A --kvco HZ_PER_V --ratio N --r OHM --c1 F --c2 F --fref HZ``
     - bandwidth_mhz, peaking_db and phase_margin_deg
   * - ``python3 -m model.step STEP.json``
     - ``{"errors_s": [...]}`` on stdout
   * - ``python3 -m pytest -q model/tests``
     - the model's unit tests

3. Figures and channel set
--------------------------

Every figure is the worst over the channel set: a 1 MHz grid over 4.4 to
4.6 GHz, a 100 kHz grid within 2 MHz of 4.5 GHz, N = 30.0037, and channels
where g·α lies 0.4 % from 1, 2, 3, 5, 10, 31 and 62. Bandwidth and peaking
are computed for a count error of −1, 0 and +1 edge in the upper Kvco count,
and the bandwidth printed is the one farthest in ratio from 1.5 MHz. The
lock runs are made on four channels (4.4 GHz, 4.6 GHz, N = 30.0037 and the
channel with the largest frequency error after band search), each with the
first error and the frequency error of either sign.

The rules below are the model's own choices where the plan gives no number.

==========================================  ==================================
Item                                        Model
==========================================  ==================================
First PFD error after release               ±0.9 reference period
Frequency error at loop close               worst over the channel set, both
                                            signs, held at vmid
LMS preset g                                1/(4.5 GHz × 0.70 ps) codes
LMS step                                    2 codes, halved down to ¼ code
                                            whenever the net move of g over
                                            32 updates turns against the
                                            32 before
LMS hold                                    after 16 equal BBPD decisions
LMS regressor                               r − r̄ through 1/(1 + G)
Offset loop                                 one trim step when decisions lean
                                            8 either way
Lock                                        every later error within 10 ps of
                                            −Q0/Kq, over 1500 cycles
LMS residue (spur, jitter)                  ¼ code of g
Reference phase noise                       1 kHz point falling 10 dB a
                                            decade onto the floor
==========================================  ==================================

The jitter sources are the pump (white current times the reset-pulse duty
reset_delay·fref, with its flicker corner), the filter resistor (4kTR), the
oscillator (impulse sensitivity, white and flicker), DTC and divider edge
jitter, the reference, DTC rounding (LSB/√12) and the LMS residue. The
jitter is an estimate from these sources, never from a noiseless run.

The fractional spur is taken from the timing error code·lsb + inl[code] −
r·Tvco over one period of the 16-bit accumulator, with g from a
least-squares line over the codes in use and then ¼ code off either way.
Each line is weighted by the magnitude of H/N at its offset.

4. Results from typed-in figures
--------------------------------

``tests/cases/model_params_typ.json`` holds the datasheet's typical figures
typed in (written by ``python3 tests/cases/model_params_typ.py``), not a
simulation. Its band curves are those of bands 0, 8, 16, 24 and 31 from the
vco bench at typical (schematic, split varactor). Its INL bow, noise and BBPD
figures are shapes and plan estimates around the datasheet's figures. The
table gives what ``python3 -m model.blocks`` printed for it over 252
channels, with band search at ``vmid`` + 0.1 V.

=====================  ============  ======================================
Figure                 Model         Worst case
=====================  ============  ======================================
Lock time              3.73 µs       N = 30.0037 (near-integer), 3.25 µs
                                     on the other channels run
Bandwidth              1.84 to
                       2.21 MHz
Peaking                1.18 dB
Jitter                 0.247 ps      reference −150 dBc/Hz floor and
                                     −130 dBc/Hz at 1 kHz
Fractional spur        −47.6 dBc     N = 30.0032, 478 kHz offset
=====================  ============  ======================================

The model's step response from a 50 ps error at N = 30.25 with the loop
bench's Kvco (165.1 MHz/V) and charge gain (0.301 fC/ps) enters the 10 ps
band at cycle 23, against cycle 22 in the loop bench's settling run at
typical (schematic).

5. Plant for the logic testbench
--------------------------------

``plant.Plant`` runs the oscillator, dividers, DTC, PFD, pump, filter, hold
and BBPD from event to event in seconds. The testbench sets its inputs
(band, p, code, trim, btrim, hold, vstep, bias) between events and reads the
events from ``next_event()``. The modulus 16 + p is taken 3 ns after a
divided edge, and the DTC takes its code at the divided edge. Hold pulls
vctrl to vmid with a 10 ns time constant and C1 through R. The flop's
metastable window and the edge jitter draw from a fixed-seed NumPy
generator. About 10 µs of closed loop take 0.2 s of CPU.
