# chargeramp-synth

chargeramp-synth is a 4.4 to 4.6 GHz fractional-N charge-pump PLL that clocks
the RF-sampling ADC of a data-converter chip. It runs from a 150 MHz reference
on IHP SG13G2 at 1.2 V ±5 % and −40 to 125 °C. A first-order accumulator picks
moduli 29, 30 or 31 (N = 29.33 to 30.67), and a constant-slope DTC delays each
divided edge by the accumulator's residue so that the phase detector sees no
quantisation error. The DTC ramps a MIM capacitor with matched PMOS and NMOS
current sources from a start voltage set by a 9-bit capacitor DAC, and a
differential comparator with hysteresis fires at the crossing (its
level-shifted Schmitt form is still open). The loop bandwidth is aimed at
1.5 MHz.

## Block diagram

```
ref_in ──► buffer ─────────────────► PFD ──► CP ──► LPF ──► vctrl
              │                       ▲                       │
              │          dtc_out ─────┤                       ▼
              │                       │    coil (pi, Q 10) ─ VCO ──► outbuf ──► clk_out_p/n
              └──► BBPD ◄─────────────┘                       │
                     │            DTC ◄── CMOS 2/3 ×3 ◄── CML-to-CMOS ◄── CML 2/3
                     ▼             ▲ code[8:0]                 ▲ p[3:0]
                  ctrl: sequencer, band search, accumulator, offset loop and LMS,
                        lock detection, registers (in d_cosim in the all-transistor runs)
bias ──► CP, VCO, CML 2/3, DTC, outbuf, vmid
```

Every analog block is an xschem schematic of kit devices in `cells/`. The loop
above the cells is SPICE (`cells/chargeramp.spice`), the coil is a pi model
outside every cell (`models/coil_pi.spice`), and the logic is SystemVerilog
(`rtl/`), with its register block generated from `rtl/chargeramp.rdl`. The
phase-domain model (`model/`, NumPy and SciPy) takes its parameters from the
blocks bench at each corner and closes the logic bench's loops.

## Results

The figures below come from the schematic, or from the phase-domain model
with parameters that the blocks bench measured on the schematic at the same
corner (no block is drawn yet). Each names the bench and corner that made it;
the full tables are in the datasheet (`doc/datasheet.rst`).

| Row | Specification | Figure | Bench, corner | Status |
|---|---|---|---|---|
| First lock on transistors | within 10 ps over the last ten cycles | 7.88 ps from the lock point, errors of both signs | `loop` (all-transistor run), typ_1p20V_27C | met |
| Power, whole loop in lock | at most 90 mW | 24.0 mW | `loop` (all-transistor run), typ_1p20V_27C | met |
| Divider count against the logic's moduli | no error | 0 of 10 cycles | `loop` (all-transistor run), typ_1p20V_27C | met at typical; slow and fast open |
| Pump correction sign | no error | 0 errors on 10 judged cycles | `loop` (all-transistor run), typ_1p20V_27C | met at typical; slow and fast open |
| Settling from a 50 ps phase error | reaches and holds 10 ps | within 10 ps from cycle 21, held | `loop` (settling run, behavioural oscillator), typ_1p20V_27C | met at typical; slow and fast open |
| Model against transistors | at most 20 % of the step | 4.77 % | `loop` (settling run against the model), typ_1p20V_27C | met at typical; slow and fast open |
| Lock time after band search | at most 5 us | 5.46 / 9.17 us | `blocks` (model), typ / fast | open |
| Bandwidth | 1.0 to 2.2 MHz | 3.25 / 3.36 MHz | `blocks` (model), typ / fast | open |
| Peaking | at most 2.5 dB | 1.05 / 1.29 dB | `blocks` (model), typ / fast | met at typical and fast; slow not measured |
| Integrated jitter, estimate | at most 1.5 ps rms | 0.411 / 0.315 ps | `blocks` (model), typ / fast | met at typical and fast; slow not measured |
| Fractional spur | at most -40 dBc | -45.7 / -44.2 dBc | `blocks` (model), typ / fast | met at typical and fast; slow not measured |
| Oscillator coverage | 4.4 to 4.6 GHz | 4.182 to 4.859 GHz (typ), 4.064 to 4.772 (slow), 4.312 to 4.950 (fast) | `vco`, each corner | met |
| Band overlap | at least 10 MHz | 49.0 MHz worst (fast) | `vco`, each corner | met |
| Oscillator device stress | at most 1.65 V | 1.601 V worst (fast) | `vco`, each corner | met |
| DTC range | at least 240 ps | 366.8 / 493.1 / 281.8 ps | `dtc`, typ / slow / fast | met |
| DTC LSB | under 2 ps | 0.718 / 0.965 / 0.552 ps | `dtc`, typ / slow / fast | met |
| DTC INL after a least-squares line | at most 1.5 ps | 1.10 / 1.75 / 0.83 ps | `dtc`, typ / slow / fast | open (slow) |
| Logic bench | no failure | 0 of 37 cases | `logic` (Icarus against the model's plant) | met |
| Logic reset | no unknown output | 0 | `logic` (Icarus) | met |
| vctrl under hold | within 5 mV of vmid | 0.055 / 0.223 / 0.009 mV | `hold_start`, typ / slow / fast | met |

The lock point is the loop's static phase offset, 7.07 ps at typical: the
phase error at which the pump's net charge a reference cycle is zero, fitted
over the settling run. The loop bench stops at the slow and fast corners,
where the all-transistor run's operating point does not converge, and the
blocks bench stops at the slow corner, where the prescaler does not divide.
The reference-spur bench, the logic's flow, the register map's C header and
the bring-up code are not built yet and stand in `signoff/pending`.

## Use

Two commands do all the set-up on a fresh machine of this kind (the tools and
the IHP SG13G2 kit come with the machine; missing Debian and Python packages
are installed by the commands):

| Command | What it does |
|---|---|
| `make loop` | The main job: the whole loop on transistors at the typical corner. Prints its figures and writes `doc/lock_transient.png`. |
| `make test` | Builds the netlists, runs the Tcl, model and logic unit tests and the accumulator's bench, then `signoff run` on every configuration in `signoff/`. CI (`.ci/run`) calls it. |

`make sim BENCH=vco CORNER=slow_1p14V_125C` runs one bench at one corner,
`make -C tb logic` runs the logic bench, `python3 -m model.loop --icp A
--kvco HZ_PER_V --ratio N --r OHM --c1 F --c2 F --fref HZ` prints the
bandwidth, peaking and phase margin of a loop, and three longer runs stay
outside CI: `make loop-100ps` (the settling run from the plan's 100 ps start),
`make dtc-full` (the DTC's full 512-code table) and `make phase-noise` (the
phase-noise plot by source from the blocks bench).

`make swap` runs the loop's bring-up sequence (every block from its
behavioural model in `models/bhv/` to transistors, one at a time), and
`tclsh scripts/rundeck.tcl benches/tb_cp.sp` runs a block's own testbench.

## Sign-off

The project needs `signoff`, the sign-off command installed on these machines
(`signoff help`). It runs the benches at the typical, slow and fast corners and
holds each figure to the specification's limits, which stand unedited in
`signoff/chargeramp.limits.toml`. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
stands in `signoff/pending`, with its reason. That list also names every part
of the specification not built yet.

## Documents

The datasheet and the design review are in `doc/`, with one short note per
design failure in `doc/notes/`.
