Lost-reference deck: hold comes after the droop
===============================================

With ``ctrl`` in the ``ref_loss`` deck, ``hold`` reaches the pump 40.2 to
40.3 ns after the first missing reference edge at every corner. By then the
PFD has held DN for six reference periods and vctrl has fallen by 475 to 512
mV, to about 56 mV at the typical corner, where it levels off. ``hold`` then
ties vctrl to ``vmid`` and it is back within 1.2 mV of ``vmid`` 50 ns later,
so the logic ends the droop but does not limit its depth.

The delay is six divided periods, longer than the four periods of
``REF_WAIT`` (26.7 ns) that the design review quotes. The reference's gray
count crosses into the divided domain through two flops, and the watch
compares it with the previous value before it counts four edges without a
change. In this deck the reference passes one more gate than ``div`` (the
AND gate that stops it), so the divided edge that coincides with the last
reference edge most likely samples the old count, which adds one period.
The edge times inside the logic were not recorded.

A limit near the review's 2 ns needs a detector on the analog side, for
example one that stops the pump when DN stays high for a large part of a
reference period. Shortening ``REF_WAIT`` alone cannot reach it, because the
synchroniser takes two divided periods by itself.

``pfd_rst`` cannot reach the detector, because the ``pfd`` cell has no reset
port, so the deck leaves it on a digital node. It is not needed to stop the
pump, because ``hold`` switches off the pump's two cascodes in the ``cp``
cell (its switches before the make-before-break drive). The
PFD then keeps DN asserted until the next reference edge. The deck does not
run the reference's return.
