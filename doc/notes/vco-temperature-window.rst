Oscillator window over temperature and supply
=============================================

1. Failure
----------

With the varactor gates biased from ``vdd``, the frequency moved by -160 to
-200 MHz per volt of supply, and a band chosen at -40 C and 1.26 V needed
vctrl 190 mV below the control window at 125 C and 1.14 V (review of the
first loop, L8).

2. Cause
--------

The varactor's bias is its gate voltage minus vctrl. With the gates on
``vdd`` every supply step acts as an equal step of vctrl in the other
direction. The tank also runs faster when hot. In a diagnostic deck (band 16,
typical process, gates held at a fixed 0.95 V) the frequency at 125 C and
1.14 V lay 18 MHz above that at -40 C and 1.26 V at vctrl = 0.30 V, and
5.6 MHz above it at 0.45 V. A gate bias that falls when hot, as a plain diode
stack does, adds to this drift.

3. Fix
------

The gates now return through RB1 and RB2 to ``vgate``, a reference inside the
cell. Its devices are listed below.

==============  ==========================================================
Device          Role
==============  ==========================================================
MBN1, MBN2      NMOS pair at a 4:1 current density, with RBS (5.2 kOhm)
MBP1, MBP2      PMOS mirror that closes the supply-independent loop
MST1 to MST3    start-up, off once ``nref`` rises
MPR             copy of MBP1 at 20:1, about 500 uA
MR1, MR2        two stacked NMOS diodes that set ``vgate``
CR              0.5 pF, filters the second harmonic on ``vgate``
==============  ==========================================================

The loop's current is set by RBS and the mobility, not by the supply. It
rises from about 18 uA at -40 C to 37 uA at 125 C, which lifts ``vgate``
when hot and offsets the tank's own drift. Running, ``vgate`` sits near
0.90 V at typical. The recovery of ``vgate`` after start-up is slower than
with the gates on ``vdd`` (``vco-reference-settling.rst``). The core current still comes from ``ibias``, which the
bias cell makes in proportion to ``vdd``, so the supply still reaches the
tank through its amplitude.

The window held by band search is measured by ``benches/vco_temperature.sp``
(post ``scripts/vco_temperature_post.tcl``). At each process corner it
searches the band for 4.5 GHz at the vctrl of band search at one extreme
of temperature and supply, and then ramps that band at the other extreme. The channels that band search would still assign to that
band reach halfway to the neighbouring bands, so both halfway frequencies
are carried over. The figure ``window_margin_mv`` is the smallest distance
of the two vctrl values to the window in either direction. The project row
``vco_temperature_window`` holds it at 0 mV or more.

4. Results
----------

The results below were taken with band search at 0.575 V (``vmid``), the
point that this bench proposes. They come from the schematic, run with
``signoff sim signoff/chargeramp.toml vco_temperature --corner CORNER``
(run folders ``build/signoff/vco_temperature_typ5``,
``vco_temperature_slow5`` and ``vco_temperature_fast5``).

==================  ==============  ==============  ==============
Figure              typ_1p20V_27C   slow_1p14V      fast_1p26V
                                    _125C           _m40C
==================  ==============  ==============  ==============
cold_to_hot_band    15              21              6
cold_to_hot (V)     0.535, 0.605    0.529, 0.600    0.558, 0.622
hot_to_cold_band    14              21              7
hot_to_cold (V)     0.559, 0.639    0.591, 0.684    0.532, 0.604
window_margin_mv    210.8           165.7           228.2
wall time (s)       197             185             161
==================  ==============  ==============  ==============

The same bench with the gates returned to ``vdd``
(``tests/faults/vco_gate_from_vdd.patch``, run folder
``build/signoff/fault_gate_typ``) gives -243 mV at typical, so the row fails
on the old bias. There the band kept at -40 C and 1.26 V would need vctrl
below the ramp's start (0.057 V) at 125 C and 1.14 V, so the true margin is
lower still.

A copy of the deck with band search at 0.675 V, the logic's present
``vmid`` + 0.1 V, gives -243 mV at slow (run folder ``build/diag/t675_slow``,
run with ``tclsh scripts/rundeck.tcl``). The band kept when hot would need
up to 1.09 V when cold, because the gain above 0.75 V is low. Band search
should therefore run at ``vmid`` (0.575 V), where every corner keeps more
than 160 mV.

5. Band search at vmid, tried
-----------------------------

The logic searches the band at ``vmid`` + 0.1 V (``SEARCH_VSTEP`` 01), and
the bench searches where the logic does, so the row fails at every corner
(-92.8, -104.2 and -58.3 mV, CI run before this work). A copy of the bench
searching at ``vmid`` (0.575 V) meets it at every corner. The results below
come from the schematic with the split varactor, run with ``signoff sim
signoff/chargeramp.toml vco_temperature --corner CORNER`` in a working copy with
the search at ``vmid`` (run folders ``build/signoff/vt575-CORNER`` there).

==================  ==============  ==============  ==============
Figure              typ_1p20V_27C   slow_1p14V      fast_1p26V
                                    _125C           _m40C
==================  ==============  ==============  ==============
cold_to_hot_band    15              21              7
cold_to_hot (V)     0.328, 0.427    0.321, 0.422    0.370, 0.460
hot_to_cold_band    13              19              5
hot_to_cold (V)     0.690, 0.800    0.705, 0.830    0.655, 0.752
cold_to_hot (mV)    28.4            21.2            70.3
hot_to_cold (mV)    49.8            20.3            98.4
window_margin_mv    28.4            20.3            70.3
wall time (s)       199             274             328
==================  ==============  ==============  ==============

The logic bench's plant now carries the present oscillator's curves at
each corner (bands 0, 8, 16, 24 and 31 typed in from the vco bench into
``tests/cases/model_params_typ.py`` and ``model_params_corners.py``), and
every case passes with the search at ``vmid`` + 0.1 V. Moving the logic,
the model and the logic bench to ``vmid`` on that plant failed
``fraction_1_150_gain_low`` and ``offset_off_1_150_plus_2ps``, because the
gain loop took decisions during the loop's pull-in. A gate that holds the
gain loop until the flop is balanced passed both, but raised the model's
lock time (9.14 us at typical on the near-integer channel) and left
``cold_start_slow`` failing on the pump trim step (notes "Logic: gain loop
driven by the pull-in transient" and "Logic: pump trim step at the present
oscillator's gain"). The search therefore stays at ``vmid`` + 0.1 V and the
row stays open.
