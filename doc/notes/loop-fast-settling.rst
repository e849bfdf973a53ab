Settling run at fast
====================

The first loop bench at fast_1p26V_m40C that reached its settling figures
(``signoff sim signoff/chargeramp.toml loop --corner fast_1p26V_m40C``, run
folder ``build/signoff/new-fast``, schematic) gave ``settle_locked`` = 0.

Cause
-----

The oscillator fit at fast put the lock point on band 14 at 0.5539 V with a
Kvco of 82.6 MHz/V, half of the 165.1 MHz/V at typical, while the pump's
charge gain rose to 0.37 fC a ps. The loop's gain is lower by about 40 %,
and the run crawls without overshoot: from a start 38.00 ps off the lock
point (12.56 ps) the error falls by about 0.8 ps a cycle, enters the 10 ps
band at cycle 34 and is still falling at cycle 50 (0.40 ps from the lock
point). The hold needs the last 20 cycles inside the band, and cycle 31 lay
10.77 ps off. The model's response from the same start agreed within
7.56 % (``model_error_pct``), so the slow response belongs to the loop and
not to the bench.

The lock point is fitted over a run that has not come to rest, as at
typical before (see the note "Lock point of the loop bench").

Fix
---

Not fixed. The oscillator's gain spread over the corners (design review,
finding L8) sets the loop gain here, and the pump trim would have to make up
a factor of 1.7. The bench's 50 cycles were left as they are.
