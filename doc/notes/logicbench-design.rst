Logic bench: ctrl closed around the plant
=========================================

1. Design
---------

The logic bench runs ``ctrl`` in Icarus 13 under cocotb 2.1, with the
event-driven plant of the model (``model/plant.py``) closing every loop. The
plant holds the oscillator from the corner's band table, the dividers, the
DTC with its INL table, the PFD and pump, the R-C1-C2 filter, the hold
switch and the BBPD with its offset, metastable window, trim and latency.
A harness (``tb/cocotb/ctrl_harness.sv``) places ``ctrl``, drives the
reference and the register clock, and packs the outputs to the analog blocks
into two words that the bench reads at each wake-up.

The reference runs at 6667 ps (149.993 MHz), so that every reference edge
falls on a whole picosecond, and the plant is given the same period. The
register clock runs at 50 MHz. All register accesses go through the APB
port, and lock, failure and loss flags are judged from ``status`` as
software would read it.

While the loop is closed the plant runs event by event. Each divided edge of
the plant is driven into ``div``, and ``ctrl``'s outputs are read 1.5 ns
later, after ``p`` has moved on the edge and the code on the falling edge,
and before the plant takes ``p`` 3 ns after the edge. Each BBPD decision is
driven into ``bbq`` at the plant's decision time, which is the reference
edge plus the BBPD's latency (2 ns in the typical file). While the dividers
are held in reset the outputs are read 1 ps after every reference edge
instead, so the release of ``div_rst`` and ``pfd_rst`` restarts the plant's
divider and PFD on the reference edge that released them.

While ``hold`` is asserted with the dividers running (band search and the
Kvco counts) the plant is not stepped, because vctrl is tied to vmid. The
harness then divides the band table's period at vmid (plus ``vstep``) by
16 + ``p`` on its own, with edge times summed in real numbers. A fresh plant,
with both filter nodes at vmid and its own fixed seed, takes over when the
sequencer enters ``ALIGN`` or ``hold`` falls. This keeps the 26 000
reference cycles of a full start-up out of Python, and it makes the counts
exact to the table. Note that the plant's own hold transient (10 ns on vctrl,
R·C1 on C1) is not run during these phases.

2. Use
------

The commands are listed below. Each is run from the project's root.

.. list-table::
   :header-rows: 1

   * - Command
     - What it does
   * - ``make -C tb logic``
     - Every case, one line each with PASS or FAIL and its figures or
       reason, then ``failures`` and ``unknown_outputs``. Exits 0 when the
       bench ran, whatever the failures, and 1 on a compile error, a crash,
       a missing file or a missing result.
   * - ``python3 tb/cocotb/run_logic.py CASE ...``
     - The named cases only (``--list`` lists them, ``--strict`` exits 1
       when a case fails).
   * - ``make -C tb logic-unit``
     - Unit tests of the bench's own parts (results file, output words,
       fitted gain, settling time, corner files).
   * - ``make -C tb logic-fault-check``
     - Applies ``tests/faults/lms_extra_latency.patch`` to a copy in
       ``/tmp/chargeramp-logic-fault`` and requires ``failures`` above 0.

Logs and results of each build are kept in ``build/logic/GROUP/``
(``sim.log``, ``results.xml``).

3. Cases
--------

The cases and what each one requires are listed below. The channel is
N = 30 + 1/3 unless a case names another. g is judged against the gain that
a least-squares line through the corner's DTC table fits to one oscillator
period.

.. list-table::
   :header-rows: 1

   * - Case
     - Covers
     - Passes when
   * - ``reset_unknowns``
     - design review, finding 1
     - every output of ``ctrl`` is known in reset, after it, with no divided
       clock, with the bias enabled and in band search
   * - ``cold_start_typ``, ``_slow``, ``_fast``
     - design review, finding 5, second review R2
     - lock flag within 20 us of the loop closing, no failure, lock point
       in 0.40 to 0.75 V, phase error within 10 ps of the lock point within
       5 us of the loop closing, g within 1 %, Icp·Kvco within 10 % of
       220 uA × 150 MHz/V
   * - ``band_edge_below_16``, ``band_edge_above_16``,
       ``band_edge_below_24_slow``, ``band_edge_above_8_fast``
     - finding 7
     - target half a count under or over a band at the search voltage (16
       at typical, 24 at slow, 8 at fast, each a legal channel), lock with
       the lock point in 0.40 to 0.75 V and g within 1 %
   * - ``fraction_*_gain_high``, ``_low``
     - finding 4
     - fractions 1/150, 1/3, 1/2 and 2/3 with g preset 10 % high or low, lock
       and g within 1 %
   * - ``gain_preset_high_23``, ``_low_23``
     - finding 5
     - g preset 23 % off, as a cold start
   * - ``offset_on_*``, ``offset_off_*``
     - finding 3
     - BBPD offset +2 or −2 ps with the pump mismatch and charge offset of
       the typical file, at N = 30 + 1/150, 30 + 1/256 and 30. Offset loop
       on: lock, g within 1 %, g unmoved on the integer channel. Offset loop
       off (15 us): no failure flag, g unmoved on the integer channel and no
       further from the fitted gain than at the start plus 1 %
   * - ``near_integer_4g5001``
     - second review, R1
     - N = 30 + 44/65536 with g 5 % high, 25 us after the loop closes: no
       failure flag, lock, g no further off than at the start
   * - ``lost_reference``
     - design review, finding 12 and L13
     - ``hold`` and ``pfd_rst`` within 70 ns of the last reference edge,
       ``status.ref_lost`` set and kept, lock within 150 us of the
       reference's return
   * - ``stopped_divider``
     - finding 1
     - ``hold`` within 150 ns, ``status.div_stopped`` set and no lock while
       the divider is stopped, lock within 150 us of its restart
   * - ``calibration_fails_short_dtc``
     - specification
     - DTC LSB of 0.40 ps (204 ps over the codes, short of the 220 ps
       period): failure flag set, never locked
   * - ``accumulator_*``
     - bench set-up
     - the accumulator alone against its residue and count

The plant has no divider stall of its own, so ``stopped_divider`` pushes the
plant's count out of reach and later restarts it. The oscillator and the
pump keep running meanwhile.

4. Counts
---------

Four builds of ``ctrl`` are used. Counts are shortened through ``ctrl``'s
parameters only where a case does not judge them, as the table shows.

.. list-table::
   :header-rows: 1

   * - Build
     - Cases
     - HOLD_CYCLES
     - SEARCH_CYCLES
     - KVCO_CYCLES (KVCO_NOMINAL)
   * - ``ctrl_start``
     - reset test, cold starts
     - 750
     - 1024
     - 8192 (55)
   * - ``ctrl_search``
     - band edges
     - 150
     - 1024
     - 1024 (7)
   * - ``ctrl_recovery``
     - lost reference, stopped divider
     - 150
     - 1024
     - 1024 (7)
   * - ``ctrl_calibration``
     - fractions, g presets, offsets, near integer, short DTC
     - 150
     - 512
     - 1024 (7)

``HOLD_CYCLES`` can be short in the bench because each fresh plant starts
with both filter nodes at vmid. A band count of 512 cycles resolves 0.2 %,
more than the quarter band step that the search needs, so the calibration
cases print their lock point without judging it. With 512 cycles the lost
reference case once relocked at 0.756 V, outside the window, which the full
count does not do. ``KVCO_NOMINAL`` is scaled with the count
(55 × 1024/8192, rounded), so the pump trim keeps its meaning but has a
coarser step.

5. Corner parameters
--------------------

``tests/cases/model_params_slow.json`` and ``model_params_fast.json`` are
written from the typical file by ``tests/cases/model_params_corners.py``.
They are not simulated. Each takes the corner's own band curves (bands 0, 8,
16, 24 and 31, typed in from the vco bench at that corner, schematic). The
DTC takes the corner's LSB (0.9641 and 0.5522 ps), its INL bow is scaled by
the corner's INL over the typical one (2.048 and 0.877 against 1.127 ps),
and the PFD takes the corner's reset pulse (239 and 164 ps). The pump,
filter, BBPD and noise figures stay typical.

6. Results
----------

``make -C tb logic`` on the current ``ctrl`` gives the results below (the
model's plant, typical parameter file unless the case names a corner). The
whole bench took 61 s of CPU on a loaded machine (8 cores, load near 8).

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - ``failures``
     - 6 of 37 cases
   * - ``unknown_outputs``
     - 0
   * - Phase settled after the loop closed (typ / slow / fast)
     - 2.19 / 2.75 / 3.20 us
   * - Lock flag after the loop closed (typ / slow / fast)
     - 5.57 / 7.71 / 7.28 us
   * - g after lock against the fitted gain (typ / slow / fast)
     - −0.32 / −0.38 / −0.35 %
   * - ``hold`` after the reference stopped
     - 47.3 ns
   * - ``hold`` after the divider stopped
     - 71.3 ns
   * - ``failures`` with ``lms_extra_latency.patch``
     - 22 of 37 cases

The six failures are listed misses of the logic. The four ``offset_off``
cases at 30 + 1/150 and 30 + 1/256 move g by 8.6 to 10.3 % (see
``logicbench-lms-one-sided``), ``near_integer_4g5001`` has no lock flag
25 us after the loop closes (see ``logicbench-near-integer``), and
``band_edge_above_8_fast`` declares lock with g 14.4 % low (see
``logicbench-early-lock``).
