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
corner (no block is drawn yet), all from this work's CI run of a clean clone
(`signoff run`, 59.0 minutes on 8 cores) unless a row names another run. The loop rows are also those of
this work's loop bench runs at each corner (`signoff sim`), in every printed
figure. Each names its bench and corner; the full tables are in the
datasheet (document "chargeramp-synth: 4.4 to 4.6 GHz fractional-N PLL").

| Row | Specification | Figure | Bench, corner | Status |
|---|---|---|---|---|
| First lock on transistors | within 10 ps over the last ten cycles | 5.79 ps from the lock point at worst | `loop` (all-transistor run, ctrl in d_cosim), typ_1p20V_27C | met |
| Power, whole loop in lock | at most 90 mW | 24.2 mW | `loop` (all-transistor run), typ_1p20V_27C | met |
| Divider count against the logic's moduli | no error | 0 / 3 / 0 | `loop` (all-transistor run), typ / slow / fast | open: three missed swallows at slow |
| Pump correction sign | no error | 0 / 0 / 2 of 10 | `loop` (all-transistor run), typ / slow / fast | open: charge lags on two cycles at fast |
| Settling from a 50 ps phase error | reaches and holds 10 ps | 1 / 1 (from cycle 25 of 46) / 1 (1 = held) | `loop` (settling run, behavioural oscillator), typ / slow / fast | met |
| Model against transistors | at most 20 % of the step | 2.22 / 11.22 / 9.15 % | `loop` (settling run against the model), typ / slow / fast | met |
| Lock time after band search | at most 5 us | 5.48 / 9.18 / 9.19 us, at the near-integer channel N = 30.0037 | `blocks` (model), typ / slow / fast | open |
| Bandwidth | 1.0 to 2.2 MHz | 1.26 / 1.25 / 1.31 MHz | `blocks` (model), typ / slow / fast | met |
| Peaking | at most 2.5 dB | 1.51 / 1.31 / 1.72 dB | `blocks` (model), typ / slow / fast | met |
| Integrated jitter, estimate | at most 1.5 ps rms | 0.497 / 0.573 / 0.390 ps | `blocks` (model), typ / slow / fast | met |
| Fractional spur | at most -40 dBc | -48.8 / -43.1 / -44.6 dBc | `blocks` (model), typ / slow / fast | met |
| Reference spur | at most -40 dBc | -117.9 / -107.1 / -108.1 dBc, -95.4 worst of 8 mismatch samples | `spur`, typ / slow / fast | met |
| Oscillator coverage | 4.4 to 4.6 GHz | 4.217 to 4.932 GHz (typ), 4.096 to 4.832 (slow), 4.351 to 5.057 (fast) | `vco`, each corner | met |
| Oscillator gain over the window | within a factor of 2 | 1.40 / 1.33 / 1.58 | `vco`, typ / slow / fast | met |
| Band overlap | at least 10 MHz | 68.0 MHz worst (slow) | `vco`, each corner | met |
| Oscillator device stress | at most 1.65 V | 1.39 V worst (fast) | `vco`, each corner | met |
| DTC range | at least 240 ps | 352.5 / 431.3 / 282.7 ps | `dtc`, typ / slow / fast | met |
| DTC LSB | under 2 ps | 0.690 / 0.844 / 0.553 ps | `dtc`, typ / slow / fast | met |
| DTC INL after a least-squares line | at most 1.5 ps | 0.57 / 0.83 / 0.63 ps | `dtc`, typ / slow / fast | met |
| Logic bench | no failure | 0 of 41 cases | `logic` (Icarus against the model's plant), CI run of a clean clone of b4a96a5 | met |
| Logic reset | no unknown output | 0 | `logic` (Icarus) | met |
| vctrl under hold | within 5 mV of vmid | 0.055 / 0.223 / 0.009 mV | `hold_start`, typ / slow / fast | met |
| Pump charge gain over DC current | 0.9 to 1.1 | 0.980 / 0.990 / 0.966 | `pump`, typ / slow / fast | met |
| Pump charge at zero width difference | within 0.5 fC | +0.17 / -0.07 / +0.04 fC | `pump`, typ / slow / fast | met |
| Dividers divide correctly | no wrong period | 0 at every corner | `div23_cml`, `div23_cmos` | met |
| Output buffer duty at 4.6 GHz | 48 to 52 % | 50.6 / 50.4 / 50.6 % | `outbuf`, typ / slow / fast | met |

At slow the all-transistor run misses three swallows of the first CMOS
divider cell, so the loop does not hold there. At fast the pump's charge
lags the change of error on the first cycle after the start and after the
reference step, and in the whole loop its charge gain stays 12 to 14 %
below the settling run's fit at typical and fast. The lock time misses its
row on a near-integer channel, and the oscillator loses its control window
between temperature extremes with band search at `vmid` + 0.1 V. The corner
crossings (`make crossings`, document "Corner crossings") show failures of
the DTC, flop, pump offset, prescaler and oscillator bench at some
crossings. The logic's flow, the register map's C header, the bring-up code
and the DTC's
layout are not built yet. Each of these stands in `signoff/pending`.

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
bandwidth, peaking and phase margin of a loop, and four longer runs stay
outside CI: `make loop-100ps` (the settling run from the plan's 100 ps start),
`make dtc-full` (the DTC's full 512-code table), `make phase-noise` (the
phase-noise plot by source from the blocks bench) and `make crossings` (each
block's bench at the corner crossings, written to document "Corner crossings").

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
