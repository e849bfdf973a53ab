v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {W 4u L 1u: 50 uA diode near 0.5 V} 30 40 0 0 0.15 0.15 {}
T {0.5 pF: holds ibias against switching kicks} 350 40 0 0 0.15 0.15 {}
T {1:1 copy feeds the PMOS diode} 670 40 0 0 0.15 0.15 {}
T {W 24u L 1u: diode at the density of MPS} 990 40 0 0 0.15 0.15 {}
T {1:1 copy for the PMOS cascode bias} 1310 40 0 0 0.15 0.15 {}
T {W 3.2u: MPK gate low enough for MPK to saturate} 1630 40 0 0 0.15 0.15 {}
T {50 uA into the NMOS cascode diode} 1950 40 0 0 0.15 0.15 {}
T {W 1.2u: leaves MNS 0.3 V of drain at slow} 2270 40 0 0 0.15 0.15 {}
T {W 24u m 4: 200 uA, 1 V/ns into 0.2 pF, low Vov} 30 260 0 0 0.15 0.15 {}
T {W 16u m 4, well on xp: saturated up to the crossing} 350 260 0 0 0.15 0.15 {}
T {W 16u, 2 fingers: under 0.1 V drop, shared drain on rp} 670 260 0 0 0.15 0.15 {}
T {dump path while idle, matches MPON} 990 260 0 0 0.15 0.15 {}
T {m 4: 200 uA, matched to MPS} 1310 260 0 0 0.15 0.15 {}
T {cascode: current flat over the DAC span} 1630 260 0 0 0.15 0.15 {}
T {W 8u, 2 fingers: sn stays above the knee of MNK} 1950 260 0 0 0.15 0.15 {}
T {dump path, gate gox: off only after MNON is on} 2270 260 0 0 0.15 0.15 {}
T {170 fF: ramp capacitor, 1 V/ns} 30 480 0 0 0.15 0.15 {}
T {170 fF: ramp capacitor, 1 V/ns} 350 480 0 0 0.15 0.15 {}
T {W 4u, 2 fingers, gate go_n: opens ahead of MPON} 670 480 0 0 0.15 0.15 {}
T {W 8u, 2 fingers, gate goe: opens ahead of MNON} 990 480 0 0 0.15 0.15 {}
T {W 32u: 3.6 pF to 50 uV within the reset} 1310 480 0 0 0.15 0.15 {}
T {W 64u: PMOS twice MRP} 1630 480 0 0 0.15 0.15 {}
T {2.3 pF: sets the DAC span to 0.3 vdd} 1950 480 0 0 0.15 0.15 {}
T {2.3 pF: sets the DAC span to 0.3 vdd} 2270 480 0 0 0.15 0.15 {}
T {unit 1.14 um square, 2.13 fF} 30 700 0 0 0.15 0.15 {}
T {2 units, side trimmed for the edge term} 350 700 0 0 0.15 0.15 {}
T {4 units, side trimmed for the edge term} 670 700 0 0 0.15 0.15 {}
T {8 units, side trimmed for the edge term} 990 700 0 0 0.15 0.15 {}
T {16 units, side trimmed for the edge term} 1310 700 0 0 0.15 0.15 {}
T {32 units, side trimmed for the edge term} 1630 700 0 0 0.15 0.15 {}
T {64 units, side trimmed for the edge term} 1950 700 0 0 0.15 0.15 {}
T {128 units, side trimmed for the edge term} 2270 700 0 0 0.15 0.15 {}
T {256 units, side trimmed for the edge term} 30 920 0 0 0.15 0.15 {}
T {mirror of the rp-side bit} 350 920 0 0 0.15 0.15 {}
T {mirror of the rp-side bit} 670 920 0 0 0.15 0.15 {}
T {mirror of the rp-side bit} 990 920 0 0 0.15 0.15 {}
T {mirror of the rp-side bit} 1310 920 0 0 0.15 0.15 {}
T {mirror of the rp-side bit} 1630 920 0 0 0.15 0.15 {}
T {mirror of the rp-side bit} 1950 920 0 0 0.15 0.15 {}
T {mirror of the rp-side bit} 2270 920 0 0 0.15 0.15 {}
T {mirror of the rp-side bit} 30 1140 0 0 0.15 0.15 {}
T {mirror of the rp-side bit} 350 1140 0 0 0.15 0.15 {}
T {bottom plates low during reset} 670 1140 0 0 0.15 0.15 {}
T {settles 1 units within 1 ns} 990 1140 0 0 0.15 0.15 {}
T {settles 1 units within 1 ns} 1310 1140 0 0 0.15 0.15 {}
T {bottom plates low during reset} 1630 1140 0 0 0.15 0.15 {}
T {settles 2 units within 1 ns} 1950 1140 0 0 0.15 0.15 {}
T {settles 2 units within 1 ns} 2270 1140 0 0 0.15 0.15 {}
T {bottom plates low during reset} 30 1360 0 0 0.15 0.15 {}
T {settles 4 units within 1 ns} 350 1360 0 0 0.15 0.15 {}
T {settles 4 units within 1 ns} 670 1360 0 0 0.15 0.15 {}
T {bottom plates low during reset} 990 1360 0 0 0.15 0.15 {}
T {settles 8 units within 1 ns} 1310 1360 0 0 0.15 0.15 {}
T {settles 8 units within 1 ns} 1630 1360 0 0 0.15 0.15 {}
T {bottom plates low during reset} 1950 1360 0 0 0.15 0.15 {}
T {settles 16 units within 1 ns} 2270 1360 0 0 0.15 0.15 {}
T {settles 16 units within 1 ns} 30 1580 0 0 0.15 0.15 {}
T {bottom plates low during reset} 350 1580 0 0 0.15 0.15 {}
T {settles 32 units within 1 ns} 670 1580 0 0 0.15 0.15 {}
T {settles 32 units within 1 ns} 990 1580 0 0 0.15 0.15 {}
T {bottom plates low during reset} 1310 1580 0 0 0.15 0.15 {}
T {settles 64 units within 1 ns} 1630 1580 0 0 0.15 0.15 {}
T {settles 64 units within 1 ns} 1950 1580 0 0 0.15 0.15 {}
T {bottom plates low during reset} 2270 1580 0 0 0.15 0.15 {}
T {settles 128 units within 1 ns} 30 1800 0 0 0.15 0.15 {}
T {settles 128 units within 1 ns} 350 1800 0 0 0.15 0.15 {}
T {bottom plates low during reset} 670 1800 0 0 0.15 0.15 {}
T {settles 256 units within 1 ns} 990 1800 0 0 0.15 0.15 {}
T {settles 256 units within 1 ns} 1310 1800 0 0 0.15 0.15 {}
T {m 2: 100 uA tail on vbt, off the ramp bias} 1630 1800 0 0 0.15 0.15 {}
T {W 2u: on during the ramp, bootstrapped} 1950 1800 0 0 0.15 0.15 {}
T {balanced: fires at the crossing} 2270 1800 0 0 0.15 0.15 {}
T {W 1u: light load for speed} 30 2020 0 0 0.15 0.15 {}
T {mirror of M3A} 350 2020 0 0 0.15 0.15 {}
T {m 2: 100 uA tail on vbt, off the ramp bias} 670 2020 0 0 0.15 0.15 {}
T {W 2u: on during the ramp, bootstrapped} 990 2020 0 0 0.15 0.15 {}
T {W 4u: 2:1 skew, fires about 20 ps early} 1310 2020 0 0 0.15 0.15 {}
T {W 1u: light load for speed} 1630 2020 0 0 0.15 0.15 {}
T {mirror of M3B} 1950 2020 0 0 0.15 0.15 {}
T {slicer on the balanced pair} 2270 2020 0 0 0.15 0.15 {}
T {drives the output PMOS} 30 2240 0 0 0.15 0.15 {}
T {slicer on the early pair} 350 2240 0 0 0.15 0.15 {}
T {drives the output NMOS} 670 2240 0 0 0.15 0.15 {}
T {W 6u: 20 ps edge into two kit clock pins} 990 2240 0 0 0.15 0.15 {}
T {W 3u: pull-down, off before MPO turns on} 1310 2240 0 0 0.15 0.15 {}
T {keeper sense} 1630 2240 0 0 0.15 0.15 {}
T {weak keeper: holds out between the two crossings} 1950 2240 0 0 0.15 0.15 {}
T {weak keeper} 2270 2240 0 0 0.15 0.15 {}
T {starts the ramp on the rising edge of in} 30 2460 0 0 0.15 0.15 {}
T {drives switch gates} 350 2460 0 0 0.15 0.15 {}
T {drives switch gates} 670 2460 0 0 0.15 0.15 {}
T {reset latch, set by out} 990 2460 0 0 0.15 0.15 {}
T {reset latch, cleared by clr} 1310 2460 0 0 0.15 0.15 {}
T {clears the ramp flop} 1630 2460 0 0 0.15 0.15 {}
T {drives MRP and the DAC gates} 1950 2460 0 0 0.15 0.15 {}
T {drives MRN} 2270 2460 0 0 0.15 0.15 {}
T {reset length} 30 2680 0 0 0.15 0.15 {}
T {reset length} 350 2680 0 0 0.15 0.15 {}
T {reset length, about 1.5 ns in all} 670 2680 0 0 0.15 0.15 {}
T {wire load estimate, 40 um} 990 2680 0 0 0.15 0.15 {}
T {wire load estimate, 40 um} 1310 2680 0 0 0.15 0.15 {}
T {wire load estimate, 200 um} 1630 2680 0 0 0.15 0.15 {}
T {wire load estimate, 200 um} 1950 2680 0 0 0.15 0.15 {}
T {wire load estimate, 50 um} 2270 2680 0 0 0.15 0.15 {}
T {wire load estimate, 50 um} 30 2900 0 0 0.15 0.15 {}
T {wire load estimate, 30 um} 350 2900 0 0 0.15 0.15 {}
T {drives MNOFF after MNON: make-before-break} 670 2900 0 0 0.15 0.15 {}
T {W 24u L 1u: 50 uA copy for the comparator tails} 990 2900 0 0 0.15 0.15 {}
T {W 4u L 1u: tail diode, same as MB0} 1310 2900 0 0 0.15 0.15 {}
T {1.9 pF: slows the drift of vbt in the ramp} 1630 2900 0 0 0.15 0.15 {}
T {0.3 pF: holds vbp against switching} 1950 2900 0 0 0.15 0.15 {}
T {0.3 pF: holds vbpc against switching} 2270 2900 0 0 0.15 0.15 {}
T {0.3 pF: holds vbnc against switching} 30 3120 0 0 0.15 0.15 {}
T {one stage after go: MSN off before MNON on} 350 3120 0 0 0.15 0.15 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=in}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=code[8:0]}
C {opin.sym} -400 -320 0 0 {name=p5 lab=out}
C {iopin.sym} -400 -300 0 0 {name=p6 lab=ibias}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MB0 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} 20 0 0 0 {name=l2 lab=vss}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=ibias}
C {lab_pin.sym} 20 30 0 0 {name=l4 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 320 0 0 0 {name=CB model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=ibias}
C {lab_pin.sym} 320 30 0 0 {name=l6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 0 0 0 {name=MB1 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 0 0 0 {name=l7 lab=ibias}
C {lab_pin.sym} 660 0 0 0 {name=l8 lab=vss}
C {lab_pin.sym} 660 -30 0 0 {name=l9 lab=vbp}
C {lab_pin.sym} 660 30 0 0 {name=l10 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 0 0 0 {name=MPD l=1u w=24u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 0 0 0 {name=l11 lab=vbp}
C {lab_pin.sym} 980 0 0 0 {name=l12 lab=vdd}
C {lab_pin.sym} 980 -30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 980 30 0 0 {name=l14 lab=vbp}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 0 0 0 {name=MB2 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 0 0 0 {name=l15 lab=ibias}
C {lab_pin.sym} 1300 0 0 0 {name=l16 lab=vss}
C {lab_pin.sym} 1300 -30 0 0 {name=l17 lab=vbpc}
C {lab_pin.sym} 1300 30 0 0 {name=l18 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MPC l=1u w=3.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 0 0 0 {name=l19 lab=vbpc}
C {lab_pin.sym} 1620 0 0 0 {name=l20 lab=vdd}
C {lab_pin.sym} 1620 -30 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 1620 30 0 0 {name=l22 lab=vbpc}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 0 0 0 {name=MP3 l=1u w=24u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 0 0 0 {name=l23 lab=vbp}
C {lab_pin.sym} 1940 0 0 0 {name=l24 lab=vdd}
C {lab_pin.sym} 1940 -30 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 1940 30 0 0 {name=l26 lab=vbnc}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 0 0 0 {name=MNC l=1u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 0 0 0 {name=l27 lab=vbnc}
C {lab_pin.sym} 2260 0 0 0 {name=l28 lab=vss}
C {lab_pin.sym} 2260 -30 0 0 {name=l29 lab=vbnc}
C {lab_pin.sym} 2260 30 0 0 {name=l30 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 220 0 0 {name=MPS l=1u w=24u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 220 0 0 {name=l31 lab=vbp}
C {lab_pin.sym} 20 220 0 0 {name=l32 lab=vdd}
C {lab_pin.sym} 20 190 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 20 250 0 0 {name=l34 lab=xp}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 220 0 0 {name=MPK l=0.5u w=16u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 300 220 0 0 {name=l35 lab=vbpc}
C {lab_pin.sym} 340 220 0 0 {name=l36 lab=xp}
C {lab_pin.sym} 340 190 0 0 {name=l37 lab=xp}
C {lab_pin.sym} 340 250 0 0 {name=l38 lab=sp}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 220 0 0 {name=MPON l=0.13u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 220 0 0 {name=l39 lab=gob}
C {lab_pin.sym} 660 220 0 0 {name=l40 lab=vdd}
C {lab_pin.sym} 660 190 0 0 {name=l41 lab=sp}
C {lab_pin.sym} 660 250 0 0 {name=l42 lab=rp}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 220 0 0 {name=MPOFF l=0.13u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 220 0 0 {name=l43 lab=god}
C {lab_pin.sym} 980 220 0 0 {name=l44 lab=vdd}
C {lab_pin.sym} 980 190 0 0 {name=l45 lab=sp}
C {lab_pin.sym} 980 250 0 0 {name=l46 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 220 0 0 {name=MNS l=1u w=4u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 220 0 0 {name=l47 lab=ibias}
C {lab_pin.sym} 1300 220 0 0 {name=l48 lab=vss}
C {lab_pin.sym} 1300 190 0 0 {name=l49 lab=xn}
C {lab_pin.sym} 1300 250 0 0 {name=l50 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 220 0 0 {name=MNK l=0.5u w=4u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 220 0 0 {name=l51 lab=vbnc}
C {lab_pin.sym} 1620 220 0 0 {name=l52 lab=vss}
C {lab_pin.sym} 1620 190 0 0 {name=l53 lab=sn}
C {lab_pin.sym} 1620 250 0 0 {name=l54 lab=xn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 220 0 0 {name=MNON l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 220 0 0 {name=l55 lab=god}
C {lab_pin.sym} 1940 220 0 0 {name=l56 lab=vss}
C {lab_pin.sym} 1940 190 0 0 {name=l57 lab=rn}
C {lab_pin.sym} 1940 250 0 0 {name=l58 lab=sn}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 220 0 0 {name=MNOFF l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 220 0 0 {name=l59 lab=gox}
C {lab_pin.sym} 2260 220 0 0 {name=l60 lab=vss}
C {lab_pin.sym} 2260 190 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 2260 250 0 0 {name=l62 lab=sn}
C {sg13g2_pr/cap_cmim.sym} 0 440 0 0 {name=CRP model=cap_cmim w=10.6e-6 l=10.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 410 0 0 {name=l63 lab=rp}
C {lab_pin.sym} 0 470 0 0 {name=l64 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 320 440 0 0 {name=CRN model=cap_cmim w=10.6e-6 l=10.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 320 410 0 0 {name=l65 lab=rn}
C {lab_pin.sym} 320 470 0 0 {name=l66 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 440 0 0 {name=MSP l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 440 0 0 {name=l67 lab=go_n}
C {lab_pin.sym} 660 440 0 0 {name=l68 lab=vss}
C {lab_pin.sym} 660 410 0 0 {name=l69 lab=rp}
C {lab_pin.sym} 660 470 0 0 {name=l70 lab=dp}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 440 0 0 {name=MSN l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 440 0 0 {name=l71 lab=goe}
C {lab_pin.sym} 980 440 0 0 {name=l72 lab=vdd}
C {lab_pin.sym} 980 410 0 0 {name=l73 lab=dn}
C {lab_pin.sym} 980 470 0 0 {name=l74 lab=rn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 440 0 0 {name=MRP l=0.13u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 440 0 0 {name=l75 lab=rsta}
C {lab_pin.sym} 1300 440 0 0 {name=l76 lab=vss}
C {lab_pin.sym} 1300 410 0 0 {name=l77 lab=dp}
C {lab_pin.sym} 1300 470 0 0 {name=l78 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 440 0 0 {name=MRN l=0.13u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 440 0 0 {name=l79 lab=rstba}
C {lab_pin.sym} 1620 440 0 0 {name=l80 lab=vdd}
C {lab_pin.sym} 1620 410 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 1620 470 0 0 {name=l82 lab=dn}
C {sg13g2_pr/cap_cmim.sym} 1920 440 0 0 {name=CFP model=cap_cmim w=39.4e-6 l=39.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1920 410 0 0 {name=l83 lab=dp}
C {lab_pin.sym} 1920 470 0 0 {name=l84 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2240 440 0 0 {name=CFN model=cap_cmim w=39.4e-6 l=39.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2240 410 0 0 {name=l85 lab=dn}
C {lab_pin.sym} 2240 470 0 0 {name=l86 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 660 0 0 {name=CP0 model=cap_cmim w=1.14e-6 l=1.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 630 0 0 {name=l87 lab=dp}
C {lab_pin.sym} 0 690 0 0 {name=l88 lab=bp0}
C {sg13g2_pr/cap_cmim.sym} 320 660 0 0 {name=CP1 model=cap_cmim w=1.633e-6 l=1.633e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 320 630 0 0 {name=l89 lab=dp}
C {lab_pin.sym} 320 690 0 0 {name=l90 lab=bp1}
C {sg13g2_pr/cap_cmim.sym} 640 660 0 0 {name=CP2 model=cap_cmim w=2.332e-6 l=2.332e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 640 630 0 0 {name=l91 lab=dp}
C {lab_pin.sym} 640 690 0 0 {name=l92 lab=bp2}
C {sg13g2_pr/cap_cmim.sym} 960 660 0 0 {name=CP3 model=cap_cmim w=3.319e-6 l=3.319e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 630 0 0 {name=l93 lab=dp}
C {lab_pin.sym} 960 690 0 0 {name=l94 lab=bp3}
C {sg13g2_pr/cap_cmim.sym} 1280 660 0 0 {name=CP4 model=cap_cmim w=4.716e-6 l=4.716e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1280 630 0 0 {name=l95 lab=dp}
C {lab_pin.sym} 1280 690 0 0 {name=l96 lab=bp4}
C {sg13g2_pr/cap_cmim.sym} 1600 660 0 0 {name=CP5 model=cap_cmim w=6.691e-6 l=6.691e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 630 0 0 {name=l97 lab=dp}
C {lab_pin.sym} 1600 690 0 0 {name=l98 lab=bp5}
C {sg13g2_pr/cap_cmim.sym} 1920 660 0 0 {name=CP6 model=cap_cmim w=9.484e-6 l=9.484e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1920 630 0 0 {name=l99 lab=dp}
C {lab_pin.sym} 1920 690 0 0 {name=l100 lab=bp6}
C {sg13g2_pr/cap_cmim.sym} 2240 660 0 0 {name=CP7 model=cap_cmim w=13.434e-6 l=13.434e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2240 630 0 0 {name=l101 lab=dp}
C {lab_pin.sym} 2240 690 0 0 {name=l102 lab=bp7}
C {sg13g2_pr/cap_cmim.sym} 0 880 0 0 {name=CP8 model=cap_cmim w=19.021e-6 l=19.021e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 850 0 0 {name=l103 lab=dp}
C {lab_pin.sym} 0 910 0 0 {name=l104 lab=bp8}
C {sg13g2_pr/cap_cmim.sym} 320 880 0 0 {name=CN0 model=cap_cmim w=1.14e-6 l=1.14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 320 850 0 0 {name=l105 lab=dn}
C {lab_pin.sym} 320 910 0 0 {name=l106 lab=bn0}
C {sg13g2_pr/cap_cmim.sym} 640 880 0 0 {name=CN1 model=cap_cmim w=1.633e-6 l=1.633e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 640 850 0 0 {name=l107 lab=dn}
C {lab_pin.sym} 640 910 0 0 {name=l108 lab=bn1}
C {sg13g2_pr/cap_cmim.sym} 960 880 0 0 {name=CN2 model=cap_cmim w=2.332e-6 l=2.332e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 850 0 0 {name=l109 lab=dn}
C {lab_pin.sym} 960 910 0 0 {name=l110 lab=bn2}
C {sg13g2_pr/cap_cmim.sym} 1280 880 0 0 {name=CN3 model=cap_cmim w=3.319e-6 l=3.319e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1280 850 0 0 {name=l111 lab=dn}
C {lab_pin.sym} 1280 910 0 0 {name=l112 lab=bn3}
C {sg13g2_pr/cap_cmim.sym} 1600 880 0 0 {name=CN4 model=cap_cmim w=4.716e-6 l=4.716e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 850 0 0 {name=l113 lab=dn}
C {lab_pin.sym} 1600 910 0 0 {name=l114 lab=bn4}
C {sg13g2_pr/cap_cmim.sym} 1920 880 0 0 {name=CN5 model=cap_cmim w=6.691e-6 l=6.691e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1920 850 0 0 {name=l115 lab=dn}
C {lab_pin.sym} 1920 910 0 0 {name=l116 lab=bn5}
C {sg13g2_pr/cap_cmim.sym} 2240 880 0 0 {name=CN6 model=cap_cmim w=9.484e-6 l=9.484e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2240 850 0 0 {name=l117 lab=dn}
C {lab_pin.sym} 2240 910 0 0 {name=l118 lab=bn6}
C {sg13g2_pr/cap_cmim.sym} 0 1100 0 0 {name=CN7 model=cap_cmim w=13.434e-6 l=13.434e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1070 0 0 {name=l119 lab=dn}
C {lab_pin.sym} 0 1130 0 0 {name=l120 lab=bn7}
C {sg13g2_pr/cap_cmim.sym} 320 1100 0 0 {name=CN8 model=cap_cmim w=19.021e-6 l=19.021e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 320 1070 0 0 {name=l121 lab=dn}
C {lab_pin.sym} 320 1130 0 0 {name=l122 lab=bn8}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 640 1100 0 0 {name=XG0 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 580 1080 0 0 {name=l123 lab=code[0]}
C {lab_pin.sym} 580 1120 0 0 {name=l124 lab=rsta}
C {lab_pin.sym} 700 1100 0 0 {name=l125 lab=x0}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 960 1100 0 0 {name=XBN0 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 920 1100 0 0 {name=l126 lab=x0}
C {lab_pin.sym} 1000 1100 0 0 {name=l127 lab=bn0}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1280 1100 0 0 {name=XBP0 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1240 1100 0 0 {name=l128 lab=bn0}
C {lab_pin.sym} 1320 1100 0 0 {name=l129 lab=bp0}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1600 1100 0 0 {name=XG1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1540 1080 0 0 {name=l130 lab=code[1]}
C {lab_pin.sym} 1540 1120 0 0 {name=l131 lab=rsta}
C {lab_pin.sym} 1660 1100 0 0 {name=l132 lab=x1}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1920 1100 0 0 {name=XBN1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1880 1100 0 0 {name=l133 lab=x1}
C {lab_pin.sym} 1960 1100 0 0 {name=l134 lab=bn1}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2240 1100 0 0 {name=XBP1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2200 1100 0 0 {name=l135 lab=bn1}
C {lab_pin.sym} 2280 1100 0 0 {name=l136 lab=bp1}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 0 1320 0 0 {name=XG2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -60 1300 0 0 {name=l137 lab=code[2]}
C {lab_pin.sym} -60 1340 0 0 {name=l138 lab=rsta}
C {lab_pin.sym} 60 1320 0 0 {name=l139 lab=x2}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 320 1320 0 0 {name=XBN2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 280 1320 0 0 {name=l140 lab=x2}
C {lab_pin.sym} 360 1320 0 0 {name=l141 lab=bn2}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 640 1320 0 0 {name=XBP2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 600 1320 0 0 {name=l142 lab=bn2}
C {lab_pin.sym} 680 1320 0 0 {name=l143 lab=bp2}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 960 1320 0 0 {name=XG3 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 900 1300 0 0 {name=l144 lab=code[3]}
C {lab_pin.sym} 900 1340 0 0 {name=l145 lab=rsta}
C {lab_pin.sym} 1020 1320 0 0 {name=l146 lab=x3}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1280 1320 0 0 {name=XBN3 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1240 1320 0 0 {name=l147 lab=x3}
C {lab_pin.sym} 1320 1320 0 0 {name=l148 lab=bn3}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1600 1320 0 0 {name=XBP3 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1560 1320 0 0 {name=l149 lab=bn3}
C {lab_pin.sym} 1640 1320 0 0 {name=l150 lab=bp3}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1920 1320 0 0 {name=XG4 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1860 1300 0 0 {name=l151 lab=code[4]}
C {lab_pin.sym} 1860 1340 0 0 {name=l152 lab=rsta}
C {lab_pin.sym} 1980 1320 0 0 {name=l153 lab=x4}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2240 1320 0 0 {name=XBN4 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2200 1320 0 0 {name=l154 lab=x4}
C {lab_pin.sym} 2280 1320 0 0 {name=l155 lab=bn4}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 1540 0 0 {name=XBP4 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -40 1540 0 0 {name=l156 lab=bn4}
C {lab_pin.sym} 40 1540 0 0 {name=l157 lab=bp4}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 320 1540 0 0 {name=XG5 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 260 1520 0 0 {name=l158 lab=code[5]}
C {lab_pin.sym} 260 1560 0 0 {name=l159 lab=rsta}
C {lab_pin.sym} 380 1540 0 0 {name=l160 lab=x5}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 640 1540 0 0 {name=XBN5 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 600 1540 0 0 {name=l161 lab=x5}
C {lab_pin.sym} 680 1540 0 0 {name=l162 lab=bn5}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 960 1540 0 0 {name=XBP5 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 920 1540 0 0 {name=l163 lab=bn5}
C {lab_pin.sym} 1000 1540 0 0 {name=l164 lab=bp5}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1280 1540 0 0 {name=XG6 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1220 1520 0 0 {name=l165 lab=code[6]}
C {lab_pin.sym} 1220 1560 0 0 {name=l166 lab=rsta}
C {lab_pin.sym} 1340 1540 0 0 {name=l167 lab=x6}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 1600 1540 0 0 {name=XBN6 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1560 1540 0 0 {name=l168 lab=x6}
C {lab_pin.sym} 1640 1540 0 0 {name=l169 lab=bn6}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 1920 1540 0 0 {name=XBP6 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1880 1540 0 0 {name=l170 lab=bn6}
C {lab_pin.sym} 1960 1540 0 0 {name=l171 lab=bp6}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 2240 1540 0 0 {name=XG7 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2180 1520 0 0 {name=l172 lab=code[7]}
C {lab_pin.sym} 2180 1560 0 0 {name=l173 lab=rsta}
C {lab_pin.sym} 2300 1540 0 0 {name=l174 lab=x7}
C {sg13g2_stdcells/sg13g2_inv_8.sym} 0 1760 0 0 {name=XBN7 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -40 1760 0 0 {name=l175 lab=x7}
C {lab_pin.sym} 40 1760 0 0 {name=l176 lab=bn7}
C {sg13g2_stdcells/sg13g2_inv_8.sym} 320 1760 0 0 {name=XBP7 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 280 1760 0 0 {name=l177 lab=bn7}
C {lab_pin.sym} 360 1760 0 0 {name=l178 lab=bp7}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 640 1760 0 0 {name=XG8 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 580 1740 0 0 {name=l179 lab=code[8]}
C {lab_pin.sym} 580 1780 0 0 {name=l180 lab=rsta}
C {lab_pin.sym} 700 1760 0 0 {name=l181 lab=x8}
C {sg13g2_stdcells/sg13g2_inv_16.sym} 960 1760 0 0 {name=XBN8 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 920 1760 0 0 {name=l182 lab=x8}
C {lab_pin.sym} 1000 1760 0 0 {name=l183 lab=bn8}
C {sg13g2_stdcells/sg13g2_inv_16.sym} 1280 1760 0 0 {name=XBP8 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1240 1760 0 0 {name=l184 lab=bn8}
C {lab_pin.sym} 1320 1760 0 0 {name=l185 lab=bp8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1760 0 0 {name=MTA l=1u w=4u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1760 0 0 {name=l186 lab=vbt}
C {lab_pin.sym} 1620 1760 0 0 {name=l187 lab=vss}
C {lab_pin.sym} 1620 1730 0 0 {name=l188 lab=ta}
C {lab_pin.sym} 1620 1790 0 0 {name=l189 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 1760 0 0 {name=M1A l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 1760 0 0 {name=l190 lab=rn}
C {lab_pin.sym} 1940 1760 0 0 {name=l191 lab=vss}
C {lab_pin.sym} 1940 1730 0 0 {name=l192 lab=da}
C {lab_pin.sym} 1940 1790 0 0 {name=l193 lab=ta}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 1760 0 0 {name=M2A l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 1760 0 0 {name=l194 lab=rp}
C {lab_pin.sym} 2260 1760 0 0 {name=l195 lab=vss}
C {lab_pin.sym} 2260 1730 0 0 {name=l196 lab=oa}
C {lab_pin.sym} 2260 1790 0 0 {name=l197 lab=ta}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1980 0 0 {name=M3A l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1980 0 0 {name=l198 lab=da}
C {lab_pin.sym} 20 1980 0 0 {name=l199 lab=vdd}
C {lab_pin.sym} 20 1950 0 0 {name=l200 lab=vdd}
C {lab_pin.sym} 20 2010 0 0 {name=l201 lab=da}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 1980 0 0 {name=M4A l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 300 1980 0 0 {name=l202 lab=da}
C {lab_pin.sym} 340 1980 0 0 {name=l203 lab=vdd}
C {lab_pin.sym} 340 1950 0 0 {name=l204 lab=vdd}
C {lab_pin.sym} 340 2010 0 0 {name=l205 lab=oa}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1980 0 0 {name=MTB l=1u w=4u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1980 0 0 {name=l206 lab=vbt}
C {lab_pin.sym} 660 1980 0 0 {name=l207 lab=vss}
C {lab_pin.sym} 660 1950 0 0 {name=l208 lab=tb}
C {lab_pin.sym} 660 2010 0 0 {name=l209 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1980 0 0 {name=M1B l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 1980 0 0 {name=l210 lab=rn}
C {lab_pin.sym} 980 1980 0 0 {name=l211 lab=vss}
C {lab_pin.sym} 980 1950 0 0 {name=l212 lab=db}
C {lab_pin.sym} 980 2010 0 0 {name=l213 lab=tb}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1980 0 0 {name=M2B l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 1980 0 0 {name=l214 lab=rp}
C {lab_pin.sym} 1300 1980 0 0 {name=l215 lab=vss}
C {lab_pin.sym} 1300 1950 0 0 {name=l216 lab=ob}
C {lab_pin.sym} 1300 2010 0 0 {name=l217 lab=tb}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1980 0 0 {name=M3B l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1980 0 0 {name=l218 lab=db}
C {lab_pin.sym} 1620 1980 0 0 {name=l219 lab=vdd}
C {lab_pin.sym} 1620 1950 0 0 {name=l220 lab=vdd}
C {lab_pin.sym} 1620 2010 0 0 {name=l221 lab=db}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 1980 0 0 {name=M4B l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 1980 0 0 {name=l222 lab=db}
C {lab_pin.sym} 1940 1980 0 0 {name=l223 lab=vdd}
C {lab_pin.sym} 1940 1950 0 0 {name=l224 lab=vdd}
C {lab_pin.sym} 1940 2010 0 0 {name=l225 lab=ob}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2240 1980 0 0 {name=XIA1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2200 1980 0 0 {name=l226 lab=oa}
C {lab_pin.sym} 2280 1980 0 0 {name=l227 lab=oa1}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 0 2200 0 0 {name=XIA2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -40 2200 0 0 {name=l228 lab=oa1}
C {lab_pin.sym} 40 2200 0 0 {name=l229 lab=gp}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 320 2200 0 0 {name=XIB1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 280 2200 0 0 {name=l230 lab=ob}
C {lab_pin.sym} 360 2200 0 0 {name=l231 lab=ob1}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 640 2200 0 0 {name=XIB2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 600 2200 0 0 {name=l232 lab=ob1}
C {lab_pin.sym} 680 2200 0 0 {name=l233 lab=gn}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 2200 0 0 {name=MPO l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 2200 0 0 {name=l234 lab=gp}
C {lab_pin.sym} 980 2200 0 0 {name=l235 lab=vdd}
C {lab_pin.sym} 980 2170 0 0 {name=l236 lab=vdd}
C {lab_pin.sym} 980 2230 0 0 {name=l237 lab=out}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 2200 0 0 {name=MNO l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 2200 0 0 {name=l238 lab=gn}
C {lab_pin.sym} 1300 2200 0 0 {name=l239 lab=vss}
C {lab_pin.sym} 1300 2170 0 0 {name=l240 lab=out}
C {lab_pin.sym} 1300 2230 0 0 {name=l241 lab=vss}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1600 2200 0 0 {name=XIK1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1560 2200 0 0 {name=l242 lab=out}
C {lab_pin.sym} 1640 2200 0 0 {name=l243 lab=outb}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 2200 0 0 {name=MKP l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 2200 0 0 {name=l244 lab=outb}
C {lab_pin.sym} 1940 2200 0 0 {name=l245 lab=vdd}
C {lab_pin.sym} 1940 2170 0 0 {name=l246 lab=vdd}
C {lab_pin.sym} 1940 2230 0 0 {name=l247 lab=out}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 2200 0 0 {name=MKN l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 2200 0 0 {name=l248 lab=outb}
C {lab_pin.sym} 2260 2200 0 0 {name=l249 lab=vss}
C {lab_pin.sym} 2260 2170 0 0 {name=l250 lab=out}
C {lab_pin.sym} 2260 2230 0 0 {name=l251 lab=vss}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 2420 0 0 {name=XFR VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -90 2400 0 0 {name=l252 lab=in}
C {lab_pin.sym} -90 2420 0 0 {name=l253 lab=vdd}
C {lab_pin.sym} -90 2440 0 0 {name=l254 lab=rstb}
C {lab_pin.sym} 90 2400 0 0 {name=l255 lab=go}
C {lab_pin.sym} 90 2420 0 0 {name=l256 lab=go_n}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 320 2420 0 0 {name=XIG1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 280 2420 0 0 {name=l257 lab=go}
C {lab_pin.sym} 360 2420 0 0 {name=l258 lab=gob}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 640 2420 0 0 {name=XIG2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 600 2420 0 0 {name=l259 lab=gob}
C {lab_pin.sym} 680 2420 0 0 {name=l260 lab=god}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 960 2420 0 0 {name=XLS1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 900 2400 0 0 {name=l261 lab=clr}
C {lab_pin.sym} 900 2440 0 0 {name=l262 lab=rstq}
C {lab_pin.sym} 1020 2420 0 0 {name=l263 lab=rst}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1280 2420 0 0 {name=XLS2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1220 2400 0 0 {name=l264 lab=out}
C {lab_pin.sym} 1220 2440 0 0 {name=l265 lab=rst}
C {lab_pin.sym} 1340 2420 0 0 {name=l266 lab=rstq}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1600 2420 0 0 {name=XIR1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1560 2420 0 0 {name=l267 lab=rst}
C {lab_pin.sym} 1640 2420 0 0 {name=l268 lab=rstb}
C {sg13g2_stdcells/sg13g2_buf_4.sym} 1920 2420 0 0 {name=XIR2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1880 2420 0 0 {name=l269 lab=rst}
C {lab_pin.sym} 1960 2420 0 0 {name=l270 lab=rsta}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 2240 2420 0 0 {name=XIR3 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2200 2420 0 0 {name=l271 lab=rst}
C {lab_pin.sym} 2280 2420 0 0 {name=l272 lab=rstba}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 0 2640 0 0 {name=XD1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -40 2640 0 0 {name=l273 lab=rst}
C {lab_pin.sym} 40 2640 0 0 {name=l274 lab=d1}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 320 2640 0 0 {name=XD2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 280 2640 0 0 {name=l275 lab=d1}
C {lab_pin.sym} 360 2640 0 0 {name=l276 lab=d2}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 640 2640 0 0 {name=XD3 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 600 2640 0 0 {name=l277 lab=d2}
C {lab_pin.sym} 680 2640 0 0 {name=l278 lab=clr}
C {capa.sym} 960 2640 0 0 {name=CWRP m=1 value=4f}
C {lab_pin.sym} 960 2610 0 0 {name=l279 lab=rp}
C {lab_pin.sym} 960 2670 0 0 {name=l280 lab=vss}
C {capa.sym} 1280 2640 0 0 {name=CWRN m=1 value=4f}
C {lab_pin.sym} 1280 2610 0 0 {name=l281 lab=rn}
C {lab_pin.sym} 1280 2670 0 0 {name=l282 lab=vss}
C {capa.sym} 1600 2640 0 0 {name=CWDP m=1 value=20f}
C {lab_pin.sym} 1600 2610 0 0 {name=l283 lab=dp}
C {lab_pin.sym} 1600 2670 0 0 {name=l284 lab=vss}
C {capa.sym} 1920 2640 0 0 {name=CWDN m=1 value=20f}
C {lab_pin.sym} 1920 2610 0 0 {name=l285 lab=dn}
C {lab_pin.sym} 1920 2670 0 0 {name=l286 lab=vss}
C {capa.sym} 2240 2640 0 0 {name=CWGB m=1 value=5f}
C {lab_pin.sym} 2240 2610 0 0 {name=l287 lab=gob}
C {lab_pin.sym} 2240 2670 0 0 {name=l288 lab=vss}
C {capa.sym} 0 2860 0 0 {name=CWGD m=1 value=5f}
C {lab_pin.sym} 0 2830 0 0 {name=l289 lab=god}
C {lab_pin.sym} 0 2890 0 0 {name=l290 lab=vss}
C {capa.sym} 320 2860 0 0 {name=CWO m=1 value=3f}
C {lab_pin.sym} 320 2830 0 0 {name=l291 lab=out}
C {lab_pin.sym} 320 2890 0 0 {name=l292 lab=vss}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 640 2860 0 0 {name=XIG3 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 600 2860 0 0 {name=l293 lab=god}
C {lab_pin.sym} 680 2860 0 0 {name=l294 lab=gox}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 2860 0 0 {name=MP4 l=1u w=24u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 2860 0 0 {name=l295 lab=vbp}
C {lab_pin.sym} 980 2860 0 0 {name=l296 lab=vdd}
C {lab_pin.sym} 980 2830 0 0 {name=l297 lab=vdd}
C {lab_pin.sym} 980 2890 0 0 {name=l298 lab=vbt}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 2860 0 0 {name=MB3 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 2860 0 0 {name=l299 lab=vbt}
C {lab_pin.sym} 1300 2860 0 0 {name=l300 lab=vss}
C {lab_pin.sym} 1300 2830 0 0 {name=l301 lab=vbt}
C {lab_pin.sym} 1300 2890 0 0 {name=l302 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1600 2860 0 0 {name=CBT model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 2830 0 0 {name=l303 lab=vbt}
C {lab_pin.sym} 1600 2890 0 0 {name=l304 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1920 2860 0 0 {name=CBP model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1920 2830 0 0 {name=l305 lab=vbp}
C {lab_pin.sym} 1920 2890 0 0 {name=l306 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 2240 2860 0 0 {name=CBPC model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2240 2830 0 0 {name=l307 lab=vbpc}
C {lab_pin.sym} 2240 2890 0 0 {name=l308 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 0 3080 0 0 {name=CBNC model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 3050 0 0 {name=l309 lab=vbnc}
C {lab_pin.sym} 0 3110 0 0 {name=l310 lab=vss}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 320 3080 0 0 {name=XIG4 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 280 3080 0 0 {name=l311 lab=go_n}
C {lab_pin.sym} 360 3080 0 0 {name=l312 lab=goe}
