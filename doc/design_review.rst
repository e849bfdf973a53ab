===========================================================
chargeramp-synth design review
===========================================================

1. Findings of the plan's review
================================

The plan was reviewed against the specification before design work. Each
finding below gives its failing case, its severity (A blocks the design, B
misses a binding row, C degrades margin), the fix taken into the plan, and the
test or run that covers it. A finding whose test is not built yet says so.

.. list-table::
   :header-rows: 1
   :widths: 4 30 4 30 32

   * - No.
     - Failing case
     - Sev.
     - Fix
     - Test or run
   * - 1
     - All logic on the divided clock: with the bias off at reset there is no
       divided clock, so the sequencer never starts; the divided clock also
       reaches 190 MHz during band search.
     - A
     - Sequencer, band search and lock detection on the reference; accumulator
       and LMS on the divided clock, constrained at 5.0 ns; registers on
       ``pclk``; each domain watches another for a stopped clock.
     - Logic bench (``logic``, Icarus): the reset test finds every output of
       ``ctrl`` known with no divided clock until ``en`` rises
       (``logic_reset``), the cold starts begin from reset, and
       ``stopped_divider`` asserts ``hold`` 71 ns after the divided clock
       stops. The flow at 5.0 ns is not built yet.
   * - 2
     - Nothing holds vctrl during band search, so it starts at 0 V and half the
       channels lock below the 0.30 V window floor.
     - A
     - ``bias`` provides a buffered ``vmid`` (0.575 V) and ``cp`` has ``hold``,
       which ties vctrl (and C1 through R) to it; 5 us are allowed.
     - Deck ``hold_start`` (bias, cp and lpf from power-up with ``hold``
       asserted, vctrl within 5 mV of ``vmid`` after 5 us). The model's band
       search from 0 V is not built yet.
   * - 3
     - LMS stalls on the static offset between pump and BBPD, or runs away on
       an integer channel.
     - B
     - Offset loop trims the BBPD's reference delay to a ones density of 1/2;
       LMS regresses on r minus its mean and freezes on integer channels.
     - Logic bench cases ``offset_on_*`` and ``offset_off_*`` (pump
       mismatch and +-2 ps BBPD offset at N = 30 + 1/150, 30 + 1/256 and
       30.000, offset loop on and off). With the offset loop on every case
       locks with g within 0.22 % at the fractional channels; with it off g
       holds where it was preset. The gain loop also holds after 16 equal
       decisions.
   * - 4
     - LMS pairs a BBPD decision with the residue of the wrong edge.
     - B
     - Decision for edge k retimed on the falling reference edge, read at edge
       k+1 and paired with r_k; the DTC code for edge k is set at edge k-1.
     - The code for edge k is computed at edge k-1 and moved on that cycle's
       falling edge, after the DTC has fired; the accumulator's bench
       (``tb_accumulator``) checks both, and the loop bench runs it in
       d_cosim. Logic bench cases ``fraction_*_gain_high`` and
       ``_low`` (fractions 1/150, 1/3, 1/2, 2/3, g preset +-10 %, BBPD
       latency 2 ns) end within 0.41 % of the fitted g; the planted fault
       ``lms_extra_latency`` (one more cycle in the pairing) makes 21 cases
       fail (CI run of a clean clone of b4a96a5) and is caught by
       ``logic_bench``.
   * - 5
     - LMS waits for a lock that the uncalibrated DTC prevents.
     - A
     - Offset loop and LMS start when the loop closes; lock is declared after g
       settles.
     - Logic bench cold starts at the typical, slow and fast parameters and
       cases ``gain_preset_high_23`` and ``_low_23``: the phase settles
       2.2 to 3.2 us after the loop closes and g ends within 0.6 %. The
       model's ``lock_time`` in the ``blocks`` bench at every corner.
   * - 6
     - Peaking over 2.5 dB at the fast corner.
     - B
     - C1/C2 = 20 with R 6 kOhm, C1 120 pF, C2 6 pF, Icp 220 uA at
       150 MHz/V, and the 3-bit pump trim set from the Kvco measurement.
     - ``blocks`` bench at every corner: the model's bandwidth and peaking,
       worst over the channel set, with the trim chosen from two Kvco counts
       of 8192 cycles (rows ``bandwidth`` and ``peaking``).
   * - 7
     - A band step too large for the varactor's span leaves targets that need
       vctrl above the up source's headroom.
     - A
     - Band step near 0.6 % against a span near 1.8 % a band; band search keeps
       the nearer of the last two bands.
     - ``vco`` bench prints the largest band step over that band's span
       (``step_to_span_max``, at most 1/3) at each corner. The model's band
       search at band edges is not built yet.
   * - 8
     - Oscillator swing breaks the 1.65 V device rating.
     - B
     - Tail near 4 mA, differential amplitude under 1.4 V at the fast corner.
     - Row ``vco_stress`` in the ``vco`` bench, every band, every corner.
   * - 9
     - The fractional-spur budget left out peaking and the rounding line.
     - B
     - Loop of finding 6 and a 9-bit DTC with a 0.70 ps LSB.
     - ``blocks`` bench at every corner: the model's worst fractional spur
       over a 1 MHz channel grid, near-integer channels, N = 30.0037 and
       channels where g times alpha is near an integer, with the INL table
       measured in the same run (rows ``frac_spur`` and
       ``frac_spur_stretch``).
   * - 10
     - A 30-cycle transistor run cannot show a hold after a step.
     - B
     - The plan's fix is a 60-cycle all-transistor run with a 20 ps step at
       cycle 10. Measured at typical, the whole loop on transistors costs
       about 6.8 s of CPU per simulated ns, so 60 cycles with the oscillator
       fit and the settling run would take over an hour a corner, past the 30 minutes beyond which the specification
       allows two runs in place of one. The loop bench therefore runs the
       settling run (behavioural oscillator and dividers, every other block
       on transistors, from preset codes and a 50 ps phase error) and ten
       reference cycles on transistors alone, started in lock from the
       settling run's end state. The step response on transistors is not
       covered.
     - ``loop`` bench, every phase error logged cycle by cycle (rows
       ``first_lock``, ``loop_holds``, ``loop_count``, ``loop_sign``,
       ``loop_settles``).
   * - 11
     - The phase-step comparison cannot see a Kvco error.
     - C
     - The ``vco`` and loop benches print Kvco at the lock point, and the
       pump's own testbench (``tb_cp``) its up and down currents.
     - ``loop`` bench at typical: Kvco of the whole loop's held runs against
       the rf part's fit (-3.9 %, project row ``loop_kvco_model``) and the
       pump's charge gain in the all-transistor run against the settling
       run's fit (-25.5 %, row ``loop_icp_model``, listed as pending). The
       planted varactor fault of the finding is not built.
   * - 12
     - A lost reference rails vctrl before the pump stops.
     - C
     - The pump stops within 2 ns of a missing edge while locked, or the droop
       is stated in the datasheet.
     - Bench ``ref_loss`` (bias, pfd, cp and lpf in lock on transistors, the
       logic in d_cosim, then no reference): the logic's ``hold`` reaches the
       pump 40 ns after the first missing edge, after a droop of about
       0.5 V, and returns vctrl to within 5 mV of ``vmid`` (project row
       ``ref_loss_hold_to_vmid``). The droop is printed at every corner by the
       stretch row ``ref_loss_droop`` and stated in the datasheet; the 2 ns
       stop is not met.
   * - 13
     - CPU time of the loop bench over the CI aim.
     - C
     - Phase-domain oscillator and dividers in the settling run; the loop bench
       measures only what the step response needs.
     - Run times of a clean clone's CI run are recorded in the datasheet's
       bench table (70.7 min on 8 cores). The ``dtc`` bench (3.6 to 5.3 min a
       run, 82 codes rebuilt by superposition), the ``loop`` bench (40.5 min
       at typical) and the ``blocks`` bench (11.6 min a corner) are over their
       budgets and stand in the pending list.

2. Cases of the second review
=============================

A second reading of the plan raised the cases below. Each was worked on paper
and is kept either as a row of the project's configuration or, where its part
is not built yet, as a rule for that part and an entry of the pending list.

.. list-table::
   :header-rows: 1
   :widths: 4 34 30 32

   * - No.
     - Failing case
     - Rule or fix
     - Test or run
   * - R1
     - On a channel within 2 MHz of an integer (4.5001 GHz) the residue wraps
       every 10 us and the loop tracks each 60 ps jump; the BBPD signs then
       correlate with r minus its mean the wrong way for most of the wrap, so
       a sign-only LMS drives g away and reports a false failure.
     - LMS on near-integer channels trains at a fraction 0.05 away and
       rescales, or correlates against r filtered by the loop's error
       transfer.
     - Logic bench case ``near_integer_4g5001``: lock is flagged and g is
       2.8 % off after 25 us from a 5 % error (the LMS correlates against r
       through a first-order high-pass near the loop bandwidth). The model's
       lock time includes N = 30.0037 at every corner.
   * - R2
     - A Kvco count of 700 reference cycles with vmid stepped by 0.1 V differs
       by only 4.7 counts, so one count is a 21 % Kvco error and Icp times
       Kvco can be 27 % off, pushing the bandwidth outside 1.0 to 2.2 MHz.
     - Each Kvco count spans at least 8192 reference cycles; the ``blocks``
       bench sets the pump trim through the same counting with its worst
       rounding.
     - Band search in ``rtl/band_search.sv`` counts 8192 reference cycles at
       each step of ``vstep`` (logic bench cold starts: counts 8205 and 8145
       at typical, Icp times Kvco within 7.2 % of nominal at every corner).
       The ``blocks`` bench chooses the trim through the same counting in the
       model.
   * - R3
     - A mismatch sample with a 2.8 ps step mid-range passes the 1.5 ps INL
       row but carries a 0.67 ps second harmonic, a -38.4 dBc fractional spur
       at the loop's peak.
     - The ``dtc`` bench prints the largest INL harmonic of every run.
     - Row ``dtc_inl_harmonic`` of the project's configuration, at most
       0.45 ps on every mismatch sample at every corner.
   * - R4
     - The loop closes at an arbitrary divider phase after ``hold``; slewing a
       6.6 ns error, settling and calibrating take about 5.3 us, over the lock
       time row, while a 100 ps start passes it.
     - The PFD and the CMOS dividers have no reset, so the loop closes at
       an arbitrary divider phase when ``hold`` ends; ``lock_time`` is
       measured from the worst remaining phase, frequency and gain errors
       together.
     - The model's ``lock_time`` starts from an arbitrary divider phase, an
       error of up to 0.9 reference periods, with the preset g and the
       counted Kvco.
   * - R5
     - A band chosen at -40 C with vctrl at 0.75 V leaves 0.10 V of window;
       warming to 125 C moves the tank's common mode and the varactor's bias
       by more than that, so lock is lost.
     - A bench fixes the band at one temperature and supply extreme and finds
       vctrl at the others; the varactor span and the lock-point range keep it
       within 0.30 to 0.85 V.
     - Row ``vco_temperature_window`` (``vco_temperature`` bench). It fails
       with band search at ``vmid`` + 0.1 V, where the logic searches, and
       is met in a copy of the bench searching at ``vmid`` (+28.4, +20.3 and
       +70.3 mV). Moving the logic there was tried and not kept (notes
       "Logic: gain loop driven by the pull-in transient" and "Logic: pump
       trim step at the present oscillator's gain"); pending.

3. Review of the first loop
===========================

The landed first loop was reviewed by reading its netlists, benches and
scripts and by running them. L1, L2, L4, L13 and L14 belong to the logic, the
model and the loop bench. L3 and L5 to L12 concern the blocks at every corner.
L15 was found later, in the logic bench with the flop's own trim step.
What is still open stands in the pending list with its figure. Figures named
"quick run" come from ``signoff sim signoff/chargeramp.toml hold_start
ref_loss pump spur dtc dtc_comparator --samples 0`` on the merged blocks at
the three corners (schematic).

.. list-table::
   :header-rows: 1
   :widths: 4 30 4 30 32

   * - No.
     - Failing case
     - Sev.
     - Fix
     - Test or run
   * - L1
     - The all-transistor run started and ended inside the band on the
       pump's offset charge, so a dead or reversed pump passed the hold and
       sign checks.
     - A
     - The run starts 5 ps late of the lock point and the reference steps by
       -10 ps at cycle 6. A cycle is a sign error unless its charge has the
       right sign and at least half the size that the settling run's charge
       gain predicts. The run's largest gap to the model from the same start
       is a project row.
     - Known-answer tests of ``measure::sign_errors`` with a working, a dead
       and a reversed pump (only the first passes); ``loop`` bench at typical
       (errors -5.1 to +7.9 ps, 0 sign errors on 10 judged cycles, gap to the
       model 2.19 ps against the row's 2 ps with the accumulator alone in
       d_cosim and 2.91 ps with the whole ``ctrl``, listed as pending). The
       five sign errors after the step that the previous CI run found at
       typical and fast came from the oscillator control port's DC current
       (119 nA at typical), which the settling run did not carry; with the
       port's capacitance and current measured and carried, this work's
       loop runs (schematic) find 0, 0 and 2 sign errors of 10 at
       typical, slow and fast, and a gap to the model of 1.47, 435 and
       1.15 ps (note "Pump sign errors after the reference step", pending
       for fast).
   * - L2
     - Six slips planted in the loop bench's script passed the unit tests.
     - A
     - Every measurement of the loop bench is a proc of ``scripts/measure.tcl``
       with known-answer tests.
     - ``tests/test_measure.tcl`` (101 tests): a 4.5 GHz sine sampled at 4 ps
       gives its frequency within 0.01 %, 10 uV across 120 pF gives 1.2 fC,
       p = 1101 gives modulus 29, a halved power and a swapped sign fail, and
       garbled or missing input fails.
   * - L3
     - The pump's switching lifted its charge gain to 1.35 times its DC
       current and left 2.72 fC at zero width difference.
     - B
     - Each switch gate has its own inverter with a fast turn-on and a slow
       turn-off edge, so each pair makes before it breaks. ``hold`` switches
       off two new cascodes instead of the switches, and the cascodes pin
       ``up_x`` and ``dn_x``.
     - ``pump`` bench, rows ``pump_charge_gain`` and ``pump_offset``, quick
       run: 0.966 to 0.990 of the DC current and -0.07 to +0.17 fC at the
       three corners (1.28 times and -2.59 fC before, typical). ``spur``
       bench: -118.6 to -105.5 dBc.
   * - L4
     - The settling run started at 56.6 ps on the DTC's second edge, and slow
       and fast printed no loop figure.
     - A
     - The grid comes from the DTC's third edge, the settling figures and the
       model comparison print before the all-transistor run, and the 100 ps
       start runs outside CI (``make loop-100ps``).
     - ``loop`` bench at typical (start 44.2 ps from the lock point, held from
       cycle 21, 4.77 % from the model); the 100 ps run held from cycle 76.
       Where the whole loop's operating point fails, the two halves are
       solved apart and passed as ``.nodeset``, and where it solves, its own
       nodes are passed. The CMOS dividers start just after their output
       rose, so no divided edge comes before a full count
       (note "Divided clock before a full count in the held run"). The rf decks start from the
       oscillator's own operating point. At slow the detector half solves
       with the DTC's edge flop started reset, so the bench runs to its end
       there. In this work's loop runs (schematic) ``first_lock`` is met at
       typical (5.79 ps), and the settling run holds from cycle 24, 25
       and 23 of 46 at typical, slow and fast (2.22, 11.22 and 9.15 %
       from the model). At slow the all-transistor run misses three
       swallows of the first CMOS cell (pending).
   * - L5
     - The DTC comparator is neither level-shifted nor a Schmitt trigger.
     - A
     - Open. The comparator bench prints the order of the output stage's
       crossings and, with the ramps driven apart from the DTC, both
       thresholds and the hysteresis, with a planted fault that reverses the
       order. Source followers on both ramps were tried: a PMOS follower
       does not fit under the 1.2 V supply, and NMOS followers of 1 um by
       1 um alone raised the INL at typical from 0.566 to 0.912 ps (note
       "DTC: level-shifted comparator attempt"). The cell is unchanged.
     - ``dtc_comparator`` bench (schematic, ``build/signoff/hyst_final`` of
       the helper's worktree, three corners): the switch-off crossing leads
       by 34.4 to 57.1 ps, the reset by 4.8 to 13.1 ps, and the hysteresis
       is 71.1 to 73.4 mV. Fault ``dtc_comparator_order`` gives -45.0 ps
       and -64.2 mV there. The redesign stands as pending item
       ``dtc_comparator``.
   * - L6
     - The DTC's ramp current falls towards the crossing, which bows the
       INL (2.05 ps at slow).
     - B
     - The ramp's sources and switches are sized to stay saturated over the
       start range, the share switches open one stage before the ramp
       switches, and the comparator's tail bias carries 1.9 pF. The bow came
       from the sources' headroom at slow, bias lines that moved during the
       ramp and the switch order at the ramp's start
       (note "DTC: INL bow at the slow corner").
     - ``dtc`` bench (schematic, helper runs before the CI run): INL 0.57,
       0.83 and 0.63 ps at typical, slow and fast (1.20, 1.86 and 0.90
       before), 8 of 8 slow mismatch samples met. Superposition misses at
       fast (0.22 ps against 0.2, a time-step artefact of code 15), and one
       slow sample misses the harmonic row; both pending.
   * - L7
     - The DTC's DAC cannot be drawn as it stands.
     - B
     - Open. Note that the kit draws a ``cap_cmim``'s mismatch once per
       instance, so the unit arrays must be vector instances to carry their
       real mismatch.
     - The present DAC's mismatch is covered by the ``dtc`` bench's eight
       mismatch samples a corner (row ``dtc_inl_mismatch``, worst 1.08 ps
       at typical sample 5, schematic, this work's CI run). The unit arrays
       stand as pending item ``dtc_dac_units``.
   * - L8
     - The oscillator lost its window over temperature and supply.
     - A
     - The varactor gates return to a supply-independent reference inside
       the cell. A bench fixes the band at one extreme and tunes at the
       other. Band search stays at ``vmid`` + 0.1 V, where the window is
       not held, because moving it to ``vmid`` failed two logic-bench cases.
       The varactor is split into two body-tied slices in an isolated
       p-well on vctrl, biased one stack diode apart, so their C-V steps
       tile the window.
     - Row ``vco_gain_ratio``: 1.40, 1.33 and 1.58 at typical, slow and
       fast (5.9 to 10.3 before; ``vco`` bench, schematic, this work's CI
       run, note "Oscillator gain across the control window"). The reference stack now
       carries 1 mA, so the tank is within 20 ppm of its final frequency
       5 ns after start-up at every corner (``tb_vco_settle``, outside CI,
       note "Oscillator drift after start-up, gate reference and vctrl"). Row ``vco_temperature_window``
       still fails at ``vmid`` + 0.1 V (-104 to -58 mV), and at ``vmid``
       its margin fell to +21 to +71 mV because the new gate stack falls
       when hot (pending).
   * - L9
     - The prescaler and the first CMOS cell failed at slow, the output
       buffer did not toggle at slow, and the flop's trim was short at
       fast.
     - B
     - Prescaler tails m 12 and 6 with the swallow device at 16 um and its
       cross-coupled pairs at 8 um, so it leaves its balanced start on the
       tank's own swing at slow; the CMOS cell's ``a_n`` at 1.5/3 um;
       benches fed from the bias cell; the flop's banks of 1.6 um MIM
       units. The output buffer's third and fourth inverters are AC-coupled
       and held at their trip points by feedback resistors, and its
       cross-coupled pairs are gone. The prescaler's swallow enable is ``p``
       with ``modin`` or a delayed copy, so it spans one swallow slot at any
       phase; the NAND it replaces lost a swallow in the whole loop at fast.
     - Rows ``prescaler_divides`` (now from a 0.5 V tank with every latch
       balanced), ``cmos_cell_divides``, ``bbpd_trim_early`` and
       ``bbpd_trim_late`` met at every corner, each with a planted fault.
       ``outbuf_duty``, ``outbuf_toggles`` and ``outbuf_power`` met at every
       corner (50.4 to 50.6 %, 6.4 to 10.9 mW; ``outbuf`` bench, schematic,
       note "outbuf: toggling at every corner"). The blocks bench now runs
       through at slow (note "Prescaler stalled on the tank's own swing at slow").
   * - L10
     - Bench time put CI at 67 minutes.
     - B
     - The dtc bench measures 78 codes and rebuilds the rest; the blocks
       bench runs its decks in two lanes beside the DTC deck and the vco
       bench splits its 34 runs over two decks, both with the same figures
       in every digit; the loop bench runs one held run beside a 46-cycle
       settling run and takes the whole loop's Kvco from the all-transistor
       run. The bbpd, pump and ref_loss benches were shortened with every
       figure within 0.02 ps, 0.001 fC and 0.2 mV
       (note "Bench run time: bbpd, pump, spur and ref_loss"). Fewer DTC codes, a shorter DTC
       period, a coarser step and fewer marks were measured and rejected
       (note "DTC: run time of the bench"). The loop bench's all-transistor
       run now runs beside the settling run, placed from the lock point of a
       copy of the settling run that ends after cycle 20 (0.15 ps from the
       whole run's at typical, 0.32 ps at fast), and every settling table is
       unchanged byte for byte. At typical the bench fell from 1558 to
       1352 s run alone (note "Run time of the loop bench", sections 12 and
       13); in this work's CI run it took 25 to 32 minutes a corner, and
       the whole CI 59.0 minutes on 8 cores against 98.9 before.
     - Bench times of this work's CI run in document "Bench run times"
       (written by ``scripts/bench_times.tcl``) and the datasheet, section
       4; pending item ``bench_run_time``.
   * - L11
     - The band step over a band's span had no row, and figures were
       quoted without their runs.
     - C
     - Row ``vco_band_step`` with a test case whose frequency falls with the
       band; the note on the lock point now names the pump's switching, not
       a detector gain, as the source of the extra charge.
     - ``vco`` bench at every corner (0.185 to 0.214, schematic, this
       work's CI run), fault ``vco_band_bits_swapped`` caught in the same
       run.
   * - L12
     - The cells contain no wires.
     - C
     - ``lpf``, ``bias``, ``cml2cmos``, ``div23_cmos``, ``cp``, ``pfd``,
       ``bbpd``, ``outbuf``, ``div23_cml`` and ``vco`` are drawn with wires
       in signal-flow order, with labels for supplies and far nets. The
       script that wrote the PFD grid is removed. ``dtc`` is still a grid.
     - Each redrawn cell netlists to the same devices and nets as before
       (sorted netlist lines compared); the faults that patch these cells were
       remade against the new drawings.
   * - L13
     - The lost-reference flag rises in the divided domain but reaches the
       sequencer only through a synchroniser clocked by the stopped reference,
       so ``hold`` never rises.
     - A
     - The divided-domain flag asserts ``hold`` directly (and ``pfd_rst``,
       which reaches nothing: the PFD and the CMOS dividers have no reset);
       the sequencer clears it through ``div_rst`` when the reference returns
       and runs band search again, and the loop closes at an arbitrary
       divider phase.
     - Logic bench case ``lost_reference`` (``hold`` 47 ns after the reference
       stops, relock after its return) and the ``ref_loss`` bench with the
       logic in d_cosim (``hold`` at the pump after 40 ns, vctrl back within
       5 mV of ``vmid``).
   * - L14
     - Two planted circuit faults would not be caught where they were aimed:
       two swapped low trim bits leave the bandwidth inside its row, and up
       and down swapped between detector and pump either balance at the
       mirrored offset or crash the bench.
     - B
     - A halved mirror ratio in the pump's bias, aimed at ``bandwidth``; the
       up-and-down swap belongs with the signed charge-gain row of the
       detector-and-pump bench.
     - Fault ``swapped_pump`` in ``signoff run``: ``pump_charge_gain``
       reads -0.975 with the fault at typical (0.980 clean). Fault
       ``halved_pump_bias``: not caught yet, because the clean bandwidth
       misses its row (0.79 MHz at typical after this work's pump and
       oscillator changes), and it stands in the pending list. The logic
       fault ``lms_extra_latency`` is caught by ``logic_bench``.
   * - L15
     - At slow one offset-loop step swung a window past 32 +- 28,
       ending lock.
     - A
     - Lock ends on two windows in a row outside it on one side.
     - Cases ``lock_held_*``, ``lost_lock_drift`` (logic bench, model plant,
       CI run of b4a96a5).

