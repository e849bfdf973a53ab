Pump gain and offset set by the switching
=========================================

1. Cause
--------

Each switch pair of the pump was driven through a NAND and a NOR that also
took ``hold``. Both gates switch near half the supply, so the two switches
of a pair were both off for a moment at every edge (break before make). The
current sources then charged ``up_x`` and discharged ``dn_x``, whose
capacitance included the drains of the whole source and sink arrays, and
the nodes took about 400 ps to recover. Charge per picosecond of width
difference came out 28 % above the DC current, and 2.6 fC was left at zero
width difference.

The figures below come from the pump bench on the schematic at typical
(``signoff sim signoff/chargeramp.toml pump --corner typ_1p20V_27C --out
build/signoff/pump_base_typ``), run on the pump as it was before the fix
and with an earlier form of the bench that wired the two cells itself.

========================  ============
Figure                    Old pump
========================  ============
Charge gain               0.285 fC/ps
DC current, trim 4        222.3 uA
Gain over DC current      1.283
Charge at zero width      -2.59 fC
========================  ============

2. Fix
------

The changes to ``cells/cp/cp.sch`` are listed below.

* Each switch gate has its own inverter, sized for a fast edge that turns a
  switch on and a slow edge that turns it off. At the slow corner the
  complementary gates of a PMOS pair cross near 0.2 V and those of an NMOS
  pair near 0.95 V, so each pair makes before it breaks.
* ``hold`` no longer reaches the switch gates. It turns off the two
  cascodes instead, by pulling their gates to the rails, so the pump stops
  while the switches still follow ``up`` and ``dn``.
* A PMOS cascode (MPC) and an NMOS cascode (MNC) sit between the arrays and
  the switches. They hold the array drains (``up_s``, ``dn_s``) steady
  through a pulse, and they leave only their own drains and the switch
  sources on ``up_x`` and ``dn_x``. Their gates come from weak
  diodes fed with 10 uA, which leave the arrays about 0.2 V.
* The replica branch carries matching cascodes. Each main cascode is 11
  units of the replica's device, because a single wide device left the
  replica's sink at a different drain voltage and gave 3.8 uA of up/down
  mismatch at typical (0.5 uA with the units).
* The NMOS switches were widened from 4 to 8 um (the replica's from 0.36
  to 0.72 um) to keep MNC out of triode at the slow corner.
* MPDUV, which turns MPSV off, is 0.8 um against 1 um for its dummy-side
  twin MPDUD. The slower edge lengthens the up pulse by the time that the
  NMOS side loses to its own switch charge, which left -0.4 to -0.9 fC
  with equal drivers.

3. Results
----------

The table gives the pump bench's figures on the schematic after the fix.
Each column is one run of ``signoff sim signoff/chargeramp.toml pump
--corner CORNER --out build/signoff/pump_final_CORNER`` (typ, slow, fast).

========================  ==========  ==========  ==========
Figure                    typical     slow        fast
========================  ==========  ==========  ==========
Charge gain               0.2022      0.1774      0.2321
                          fC/ps       fC/ps       fC/ps
DC current, trim 4        206.4 uA    179.1 uA    240.3 uA
Gain over DC current      0.980       0.990       0.966
Charge at zero width      +0.17 fC    -0.07 fC    +0.04 fC
========================  ==========  ==========  ==========

The DC current at trim 4 fell by 7 % at typical, because the sinks now work
at 0.2 V instead of about 0.4 V. The trim covers this, and the blocks bench
picks up the new current and gain. At typical it gives 202.4 uA of charge
gain (0.98 of the DC current), +0.24 fC at zero width difference and a
model bandwidth of 2.31 MHz (``signoff sim signoff/chargeramp.toml blocks
--corner typ_1p20V_27C --out build/signoff/blocks_typ``, schematic). The
bandwidth is still over 2.2 MHz because of the oscillator's gain. Slow and
fast were not run on the blocks bench. Mismatch has not been simulated on
the pump bench.

With ``tclsh scripts/rundeck.tcl benches/tb_cp.sp CORNER`` (schematic), up
and down currents agree within 2.90 % over 0.30 to 0.82 V at typical and
within 3.41 % at slow, where the bench's ramp only reaches 0.69 V. The slow
figure misses the 3 % target, and the fast corner was not run.

``hold`` still brings vctrl to vmid. ``hold_start`` gives 0.055 mV and
``ref_loss`` gives -0.96 mV at typical (schematic), both within 5 mV. The
other corners were not run.

The new drivers load the detector unequally: ``up`` and ``upb`` see 2.8 and
3 um of gate, ``dn`` and ``dnb`` 4.7 um each. ``tb_pfd`` now carries these
drivers as its load (``tclsh scripts/rundeck.tcl benches/tb_pfd.sp
typ_1p20V_27C``, schematic). A 100 ps lead then gives 98.2 ps of width
difference and a 100 ps lag 103.4 ps, against 100.8 and 100.5 ps with the
gates that the previous pump presented, and the skew between ``dn`` and
``dnb`` rose from 4.3 to 5.6 ps. The reset pulse stays at 202 ps. Matching
the two drivers' input capacitance is left open.
