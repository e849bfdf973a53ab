Logic: pump trim step at the present oscillator's gain
======================================================

1. Failure
----------

With the present oscillator's band table in the logic bench's plant and band
search at ``vmid``, ``cold_start_slow`` fails its pump trim check:
``band_search`` picked trim 2, which leaves Icp·Kvco at 1.102 of the nominal
220 uA × 150 MHz/V, where 0.90 to 1.10 is allowed (``make -C tb logic``,
counts 8205 and 8132, band 21). The same case passed with trim 1 (0.964)
with the search at ``vmid`` + 0.1 V, where the counts were 8205 and 8131.

2. Cause
--------

The Kvco counts are taken at ``vmid`` ± 0.1 V whatever the search point, so
the two runs differ only in where the count windows start, which moves each
count by up to one edge. Band 21 of the slow table has a gain of 204 MHz/V
there, a count difference of 74.2, and the boundary between trims 1 and 2
lies at 73.3 (``trim_for`` in ``rtl/band_search.sv``). The figures of the
trim near this band are given below (plant, slow table).

========  ============  ================  =================
Band      Kvco (MHz/V)  Count difference  Icp·Kvco, trim 1
                                          and trim 2
========  ============  ================  =================
20        200.9         73.13             0.951, 1.086
21        203.8         74.21             0.964, 1.102
22        206.8         75.29             0.979, 1.118
========  ============  ================  =================

The plan put Kvco near 150 MHz/V, where the trim sits at code 4 and a code
is 10 % of the current. The present oscillator runs near 200 MHz/V, so the
trim lands on codes 1 and 2, where a code is 12.5 to 14 % of the current.
Rounding alone then leaves up to ±7 %, one edge of count error adds 1.4 %,
and the pump's trim-4 current (223.1 uA against 220 uA) adds 1.4 %, which
together pass 10 %.

3. Status
---------

No fix was made. A finer trim step in ``cp`` or a lower oscillator gain would
bring the product back inside 10 %. A longer Kvco count only halves the
count error at the cost of 109 us of start-up. Band search stays at
``vmid`` + 0.1 V in the product, where the case passes (trim 1, 0.964), so
the margin is one count, and a finer trim is needed before the search can
move to ``vmid``.
