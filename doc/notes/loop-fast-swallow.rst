Swallow missed in the whole loop at fast
========================================

1. Failure
----------

In this work's CI run of a clean clone, the all-transistor run at
fast_1p26V_m40C (schematic, loop bench) counted 30 in the three cycles where
the logic chose 31, and the phase error ran to -578 ps. The pump's signs
were right on all ten judged cycles. The prescaler's own bench divides by 3
without a wrong period at fast from a 0.5 V tank with every latch starting
balanced, and the blocks bench at fast counts its periods right. A run of
the faster loop bench on the previous prescaler (4 um latches) showed the
same three misses at typical.

2. Cause
--------

Not traced. The misses fall on the cycles where the logic asks for 31, so
the swallowed cycle is lost between the logic's ``p`` bits, the CMOS cells'
modulus chain and the prescaler's ``modin`` in the whole loop, where the
tank, not a source, drives the prescaler and the kit buffers drive ``p``.

3. Fix
------

Open. The next step is to save ``p``, ``mod1`` to ``mod3`` and the
prescaler's ``modin`` in the all-transistor run at fast and compare their
timing with the prescaler bench's.
