CML prescaler latches did not regenerate
========================================

The first cut of ``div23_cml`` did not divide at all, even at 1 GHz. The
outputs sat near 1.05 V on both sides and every latch lost its state in the
hold phase.

Two sizes were wrong. The clock pairs were 2 um wide, so at the crossing of
the AC-coupled clock (gates near 0.7 V) they needed most of that voltage and
pulled the tail node down to 60 mV, where the tail mirror is deep in triode.
The cross-coupled pairs were also 2 um wide with 1.2 kOhm loads, which gave a
hold-phase loop gain of about 0.8.

The clock pairs were widened to 5 um (3 um in the mod flop) and the clock bias
raised to 0.8 V, which keeps the tail node above 0.18 V. The cross-coupled and
data pairs went to 4 um and the loads to 1.5 kOhm (0.45 V swing), for a loop
gain near 3. The chain then divided by 29 at 4.5 GHz on the first try
(``tb_divider.sp``, typ_1p20V_27C, schematic).
