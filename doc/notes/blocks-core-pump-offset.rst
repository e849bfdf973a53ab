Pump charge left at zero width difference
=========================================

The blocks bench drives the detector and the pump at trim 4 into the filter
with edges through kit buffers, and reads each cycle's charge from the two
capacitor voltages. Each cycle leaves a negative charge at zero width
difference, between 2.5 and 4.1 fC over the corners. The design review's fix
for the pump's switching (review of the first loop, L3) aims at under 0.5 fC.
The charge gain is also 1.20 to 1.45 times the DC current.

Part of the offset is static. At typical, with both switches held on at vmid,
the down current exceeds the up current by 3.2 uA, which over the 195 ps
overlap is -0.63 fC. The other -1.85 fC comes from the switching itself and
was not split further.

The loop locks where the cycle's charge is zero, so the feedback edge sits
late by the offset over the gain. The offset loop must then move the
bang-bang flop's flip point there from its place at trim 32. The figures
below are from the blocks bench's core part (schematic) at each corner.

=======  ========  ======  =======  ========  ==========  =========  ======
Corner   DC (uA)   Gain    Offset   Lock      Flop flip   Trim step  Codes
         trim 4    (uA)    (fC)     (ps)      (ps)        (ps)       needed
=======  ========  ======  =======  ========  ==========  =========  ======
typ      220.7     286.4   -2.48    8.7       3.57        0.420      +12
slow     182.7     265.4   -3.85    14.5      4.33        0.634      +16
fast     267.4     320.5   -4.07    12.7      3.70        0.229      +39
=======  ========  ======  =======  ========  ==========  =========  ======

At the fast corner the flop would need code 71, beyond its 6-bit trim, so the
offset loop cannot centre it there. Either a pump offset near the review's
aim or a longer trim at fast (already listed for the flop) will close it. The
figures go to the model as ``offset_c`` and ``gain_a``.

The table is the pump before its make-before-break drive. The detector-and-pump
bench of the present pump gives 0.966 to 0.990 of the DC current as charge
gain and -0.07 to +0.17 fC at zero width difference at the three corners
(note "Pump gain and offset set by the switching"), and the flop's trim now reaches at least 12.3 ps
on each side at fast. The table above has not been measured again.
