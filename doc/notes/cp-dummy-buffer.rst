CP dummy buffer starved by a steered current
============================================

With 40 uA in each input pair, the unity-gain buffer that holds the dummy
node could not supply a down current steered to the dummy, so the dummy fell
to 30 mV while vctrl sat at 0.41 V. Each switch-over then shared the charge
of the collapsed node with vctrl, and the up and down currents measured after
10 ns differed by up to 16 %.

Both input pairs of the buffer now carry 200 uA. The dummy still sags by about
0.1 V when one current stays on the dummy for longer than about 10 ns (for
example with the reference lost), but in lock both currents are on the dummy
together and the net current there is the mismatch only.
