Loop bench against the step-response model
==========================================

The loop bench compares both of its runs with the per-cycle step-response
model (``python3 -m model.step``). After the settling run it writes
``settle_step.json`` into the run folder with what the bench itself measured
at the corner, and after the all-transistor run ``xtor_step.json`` with the
same loop and that run's start and reference step. The model's errors are
relative to the lock point, so the bench compares them with each run's
errors less the lock point.

The table lists what the model is given.

.. list-table::
   :header-rows: 1

   * - Key
     - Source
   * - ``kvco_hz_per_v``
     - slope of the oscillator fit (rf part with its loads) at the lock point
   * - ``gain_a``
     - slope of the settling run's charge a cycle against its phase error
   * - ``r_ohm``
     - rppd in the lpf netlist at 260 ohm a square (6006 ohm)
   * - ``c1_f``, ``c2_f``
     - cap_cmim in the lpf netlist at 1.5 fF/um2 (120.2 pF, 6.0 pF), with
       the oscillator's vctrl port capacitance (``vctrl_load_pf``) added to
       C2
   * - ``ratio``, ``fref_hz``
     - channel of the bench (30.25, 150 MHz)
   * - ``phase0_s``
     - first cycle's error from the lock point in each run
   * - ``ref_steps``
     - the all-transistor run's reference step (cycle 6, -10 ps)

The settling run's worst gap to the model is printed as ``model_error_pct``,
a percentage of the start error. The all-transistor run's worst gap is
printed as ``xtor_model_gap_ps``. The bench also prints the pump's charge
gain and Kvco measured in the whole loop against the values that the model
was given (design review, finding 11). The whole-loop charge gain is the
least-squares slope of charge against error over the all-transistor run's
ten cycles. The whole-loop Kvco is taken from two held runs of the whole
loop, 20 mV below the settling run's end and at the trimmed start, each read
over the tank's cycles before the first DTC edge.

1. Results
----------

The table gives the figures from ``signoff sim signoff/chargeramp.toml loop``
at typ_1p20V_27C (schematic, accumulator in d_cosim).

.. list-table::
   :header-rows: 1

   * - Figure
     - Run
     - Model given
   * - Worst gap, settling run (``model_error_pct``)
     - 4.77 % of 44.2 ps
     -
   * - Worst gap, all-transistor run (``xtor_model_gap_ps``)
     - 2.19 ps
     -
   * - Charge gain (``icp_run_ua``, ``icp_model_ua``)
     - 229.5 uA
     - 308.1 uA
   * - Kvco (``kvco_run_mhz_per_v``, ``kvco_model_mhz_per_v``)
     - 158.7 MHz/V
     - 165.1 MHz/V

The settling run follows the model to within 2.1 ps over its 50 cycles,
including the undershoot to about -5 ps. Before the second reference edge
was placed on the DTC's second edge, the first cycle started 5.6 ps under
the rest and the same comparison gave 22.5 %.

Kvco in the whole loop is 3.9 % under the fit on the rf part, inside the
5 % that the design review (finding 11) asks for. The whole loop also needs
its lock point about 8 mV lower (0.5577 against 0.5655 V), as the note
"Oscillator frequency in the whole loop" describes.

The charge gain over the all-transistor run's ten cycles is 25 % under the
settling run's. Those cycles lie within 8 ps of the lock point, on both
sides, while the settling run's fit covers 0 to 50 ps late, mostly on UP
pulses. This points to a lower pump gain near zero width difference or on DN
pulses, which the single linear gain of the model does not carry. It has not
been checked on a detector-and-pump bench. The gap to the model after the step
(up to 2.19 ps at cycle 9) is in the direction of that lower gain plus the
start's 0.1 ps a cycle of frequency error.
