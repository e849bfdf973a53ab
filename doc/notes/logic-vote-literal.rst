Logic: offset vote counted the wrong way
========================================

The first ``lms.sv`` stepped the offset vote by ``1'sd1``. A one-bit signed
literal with value 1 is -1, so every decision would have moved the vote the
wrong way and the offset loop would have run ``btrim`` to its end. Slang
warned of the literal during the Yosys check. The vote now steps by a
literal of its own width.
