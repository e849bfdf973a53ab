# chargeramp-synth

chargeramp-synth is a 4.4 to 4.6 GHz fractional-N charge-pump PLL that clocks
the RF-sampling ADC of a data-converter chip. It runs from a 150 MHz reference
on IHP SG13G2 at 1.2 V ±5 % and −40 to 125 °C. A first-order accumulator picks
moduli 29, 30 or 31 (N = 29.33 to 30.67), and a constant-slope DTC delays each
divided edge by the accumulator's residue so that the phase detector sees no
quantisation error. The DTC ramps a MIM capacitor with matched PMOS and NMOS
current sources from a start voltage set by a 9-bit capacitor DAC, and a
level-shifted differential Schmitt comparator fires at the crossing. The loop
bandwidth is 1.5 MHz.

## Block diagram

```
ref_in ──► buffer ─────────────────► PFD ──► CP ──► LPF ──► vctrl
              │                       ▲                       │
              │          dtc_out ─────┤                       ▼
              │                       │    coil (pi, Q 10) ─ VCO ──► outbuf ──► clk_out_p/n
              └──► BBPD ◄─────────────┘                       │
                     │            DTC ◄── CMOS 2/3 ×3 ◄── CML-to-CMOS ◄── CML 2/3
                     ▼             ▲ code[8:0]                 ▲ p[3:0]
                  logic: accumulator (d_cosim in the loop runs)
bias ──► CP, VCO, CML 2/3, DTC, outbuf, vmid
```

Every analog block is an xschem schematic of kit devices in `cells/`. The loop
above the cells is SPICE (`cells/chargeramp.spice`), the coil is a pi model
outside every cell (`models/coil_pi.spice`), and the logic is SystemVerilog
(`rtl/`).

## Results

The figures below come from the schematic (no block is drawn yet). Each names
the bench and corner that made it; the full tables are in the datasheet
(`doc/datasheet.rst`).

| Row | Specification | Figure | Bench, corner | Status |
|---|---|---|---|---|
| First lock on transistors | within 10 ps over the last ten cycles | 6.75 ps from the lock point | `loop` (all-transistor run), typ_1p20V_27C | met |
| Power, whole loop in lock | at most 90 mW | 24.0 mW | `loop` (all-transistor run), typ_1p20V_27C | met |
| Divider count against the logic's moduli | no error | 0 of 10 cycles | `loop` (all-transistor run), typ_1p20V_27C | met at typical; slow and fast open |
| Pump correction sign | no error | 0 errors on 10 judged cycles | `loop` (all-transistor run), typ_1p20V_27C | met at typical; slow and fast open |
| Settling from a 50 ps phase error | reaches and holds 10 ps | within 10 ps from cycle 22, last 20 cycles held | `loop` (settling run, behavioural oscillator), typ_1p20V_27C | met at typical; slow and fast open |
| Oscillator coverage | 4.4 to 4.6 GHz | 4.182 to 4.859 GHz (typ), 4.064 to 4.772 (slow), 4.312 to 4.950 (fast) | `vco`, each corner | met |
| Band overlap | at least 10 MHz | 49.0 MHz worst (fast) | `vco`, each corner | met |
| Oscillator device stress | at most 1.65 V | 1.601 V worst (fast) | `vco`, each corner | met |
| DTC range | at least 240 ps | 367.1 / 492.7 / 282.2 ps | `dtc`, typ / slow / fast | met |
| DTC LSB | under 2 ps | 0.718 / 0.964 / 0.552 ps | `dtc`, typ / slow / fast | met |
| DTC INL after a least-squares line | at most 1.5 ps | 1.127 / 2.048 / 0.877 ps | `dtc`, typ / slow / fast | open (slow) |
| vctrl under hold | within 5 mV of vmid | 0.055 / 0.223 / 0.009 mV | `hold_start`, typ / slow / fast | met |

The lock point is the loop's static phase offset, 7.1 ps at typical: the
phase error at which the pump's net charge a reference cycle is zero, fitted
over the settling run. The loop bench stops at the slow and fast corners,
where the all-transistor run's operating point does not converge. Rows of the model (lock time, bandwidth, peaking, jitter, fractional spur), the
reference-spur bench, the logic, its flow and the bring-up code are not built
yet and stand in `signoff/pending`.


## Use

Two commands do all the set-up on a fresh machine of this kind (the tools and
the IHP SG13G2 kit come with the machine; missing Debian and Python packages
are installed by the commands):

| Command | What it does |
|---|---|
| `make loop` | The main job: the whole loop on transistors at the typical corner. Prints its figures and writes `doc/lock_transient.png`. |
| `make test` | Builds the netlists, runs the unit tests and the logic bench, then `signoff run` on every configuration in `signoff/`. CI (`.ci/run`) calls it. |

`make sim BENCH=vco CORNER=slow_1p14V_125C` runs one bench at one corner,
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
