v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {25 units 1u/2u: 50 uA in, pin near 0.42 V} 60 -40 0 0 0.2 0.2 {}
T {5 units: 10 uA for the PMOS tail bias} 520 -40 0 0 0.2 0.2 {}
T {5 units 2u/1u: PMOS tail bias diode} 980 -40 0 0 0.2 0.2 {}
T {trim[0] inverted} 1320 50 0 0 0.2 0.2 {}
T {W 1u: passes the sink gate bias} 1900 -40 0 0 0.2 0.2 {}
T {W 1u: holds an unused sink off} 2360 -40 0 0 0.2 0.2 {}
T {W 1u: passes the source gate bias} 60 220 0 0 0.2 0.2 {}
T {W 1u: holds an unused source off} 520 220 0 0 0.2 0.2 {}
T {trim[1] inverted} 860 310 0 0 0.2 0.2 {}
T {W 1u: passes the sink gate bias} 1440 220 0 0 0.2 0.2 {}
T {W 1u: holds an unused sink off} 1900 220 0 0 0.2 0.2 {}
T {W 1u: passes the source gate bias} 2360 220 0 0 0.2 0.2 {}
T {W 1u: holds an unused source off} 60 480 0 0 0.2 0.2 {}
T {trim[2] inverted} 400 570 0 0 0.2 0.2 {}
T {W 1u: passes the sink gate bias} 980 480 0 0 0.2 0.2 {}
T {W 1u: holds an unused sink off} 1440 480 0 0 0.2 0.2 {}
T {W 1u: passes the source gate bias} 1900 480 0 0 0.2 0.2 {}
T {W 1u: holds an unused source off} 2360 480 0 0 0.2 0.2 {}
T {66 units: 132 uA base down current} 60 740 0 0 0.2 0.2 {}
T {66 units: 132 uA base up current} 520 740 0 0 0.2 0.2 {}
T {11 units: 22 uA trim step} 980 740 0 0 0.2 0.2 {}
T {11 units: 22 uA trim step} 1440 740 0 0 0.2 0.2 {}
T {22 units: 44 uA trim step} 1900 740 0 0 0.2 0.2 {}
T {22 units: 44 uA trim step} 2360 740 0 0 0.2 0.2 {}
T {44 units: 88 uA trim step} 60 1000 0 0 0.2 0.2 {}
T {44 units: 88 uA trim step} 520 1000 0 0 0.2 0.2 {}
T {W 8u: 0.22 V at 206 uA, light load on its driver} 980 1000 0 0 0.2 0.2 {}
T {W 8u: matches MPSV} 1440 1000 0 0 0.2 0.2 {}
T {W 8u: 0.1 V at 206 uA, keeps MNC saturated at slow} 1900 1000 0 0 0.2 0.2 {}
T {W 8u: matches MNSV} 2360 1000 0 0 0.2 0.2 {}
T {hold inverted} -60 1350 0 0 0.2 0.2 {}
T {6 units: 1/11 of MPU} 2360 1260 0 0 0.2 0.2 {}
T {6 units: 1/11 of MND} 60 1520 0 0 0.2 0.2 {}
T {1 units: trim bit in the replica} 520 1520 0 0 0.2 0.2 {}
T {1 units: trim bit in the replica} 980 1520 0 0 0.2 0.2 {}
T {2 units: trim bit in the replica} 1440 1520 0 0 0.2 0.2 {}
T {2 units: trim bit in the replica} 1900 1520 0 0 0.2 0.2 {}
T {4 units: trim bit in the replica} 2360 1520 0 0 0.2 0.2 {}
T {4 units: trim bit in the replica} 60 1780 0 0 0.2 0.2 {}
T {W 0.72u: 1/11 of MPSV, always on} 520 1780 0 0 0.2 0.2 {}
T {W 0.72u: 1/11 of MNSV, always on} 980 1780 0 0 0.2 0.2 {}
T {L 0.5u: NMOS pair, works above 0.45 V} 1440 1780 0 0 0.2 0.2 {}
T {L 0.5u: matches} 1900 1780 0 0 0.2 0.2 {}
T {load diode, half the tail} 2360 1780 0 0 0.2 0.2 {}
T {load mirror} 60 2040 0 0 0.2 0.2 {}
T {8 uA NMOS tail} 520 2040 0 0 0.2 0.2 {}
T {L 0.5u: PMOS pair, works below 0.6 V} 980 2040 0 0 0.2 0.2 {}
T {L 0.5u: matches} 1440 2040 0 0 0.2 0.2 {}
T {load diode, half the tail} 1900 2040 0 0 0.2 0.2 {}
T {load mirror} 2360 2040 0 0 0.2 0.2 {}
T {8 uA PMOS tail} 60 2300 0 0 0.2 0.2 {}
T {1 pF Miller across the replica source} 500 2300 0 0 0.2 0.2 {}
T {l 19u: 5k, pushes the zero out} 960 2300 0 0 0.2 0.2 {}
T {2 pF: filters switching kicks on vbp} 1420 2300 0 0 0.2 0.2 {}
T {L 0.5u: NMOS pair, works above 0.45 V} 1900 2300 0 0 0.2 0.2 {}
T {L 0.5u: matches} 2360 2300 0 0 0.2 0.2 {}
T {load diode, half the tail} 60 2560 0 0 0.2 0.2 {}
T {load mirror} 520 2560 0 0 0.2 0.2 {}
T {200 uA NMOS tail} 980 2560 0 0 0.2 0.2 {}
T {L 0.5u: PMOS pair, works below 0.6 V} 1440 2560 0 0 0.2 0.2 {}
T {L 0.5u: matches} 1900 2560 0 0 0.2 0.2 {}
T {load diode, half the tail} 2360 2560 0 0 0.2 0.2 {}
T {load mirror} 60 2820 0 0 0.2 0.2 {}
T {200 uA PMOS tail} 520 2820 0 0 0.2 0.2 {}
T {2 pF: holds dummy through an edge} 960 2820 0 0 0.2 0.2 {}
T {W 20u: hold switch, with MPH a few hundred ohm} 1440 2820 0 0 0.2 0.2 {}
T {W 40u: PMOS half, carries the top of the window} 1900 2820 0 0 0.2 0.2 {}
T {wire load estimate, 100 um} 2340 2820 0 0 0.2 0.2 {}
T {wire load estimate, 100 um} 40 3080 0 0 0.2 0.2 {}
T {wire load estimate, 30 um} 500 3080 0 0 0.2 0.2 {}
T {wire load estimate, 30 um} 960 3080 0 0 0.2 0.2 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=ibias}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=trim[2:0]}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=hold}
C {ipin.sym} -400 -300 0 0 {name=p6 lab=vmid}
C {ipin.sym} -400 -280 0 0 {name=p7 lab=up}
C {ipin.sym} -400 -260 0 0 {name=p8 lab=upb}
C {ipin.sym} -400 -240 0 0 {name=p9 lab=dn}
C {ipin.sym} -400 -220 0 0 {name=p10 lab=dnb}
C {iopin.sym} -400 -200 0 0 {name=p11 lab=vctrl}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNB l=2u w=1u ng=1 m=25 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 0 0 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 30 0 0 {name=l4 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 0 0 0 {name=MNBP l=2u w=1u ng=1 m=5 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 0 0 0 {name=l5 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 480 0 0 0 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 -30 0 0 {name=l7 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 480 30 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 0 0 0 {name=MPBP l=1u w=2u ng=1 m=5 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 0 0 0 {name=l9 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 940 0 0 0 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 -30 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 30 0 0 {name=l12 sig_type=std_logic lab=pbias}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1380 0 0 0 {name=xt0 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1340 0 0 0 {name=l13 sig_type=std_logic lab=trim[0]}
C {lab_pin.sym} 1420 0 0 0 {name=l14 sig_type=std_logic lab=trimb0}
C {sg13g2_pr/sg13_lv_nmos.sym} 1840 0 0 0 {name=MNG0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 0 0 0 {name=l15 sig_type=std_logic lab=trim[0]}
C {lab_pin.sym} 1860 0 0 0 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1860 -30 0 0 {name=l17 sig_type=std_logic lab=ng0}
C {lab_pin.sym} 1860 30 0 0 {name=l18 sig_type=std_logic lab=ibias}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 0 0 0 {name=MNZ0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2280 0 0 0 {name=l19 sig_type=std_logic lab=trimb0}
C {lab_pin.sym} 2320 0 0 0 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2320 -30 0 0 {name=l21 sig_type=std_logic lab=ng0}
C {lab_pin.sym} 2320 30 0 0 {name=l22 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=MPG0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 260 0 0 {name=l23 sig_type=std_logic lab=trimb0}
C {lab_pin.sym} 20 260 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 230 0 0 {name=l25 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 290 0 0 {name=l26 sig_type=std_logic lab=pg0}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 260 0 0 {name=MPZ0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 260 0 0 {name=l27 sig_type=std_logic lab=trim[0]}
C {lab_pin.sym} 480 260 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 230 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 290 0 0 {name=l30 sig_type=std_logic lab=pg0}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 920 260 0 0 {name=xt1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 880 260 0 0 {name=l31 sig_type=std_logic lab=trim[1]}
C {lab_pin.sym} 960 260 0 0 {name=l32 sig_type=std_logic lab=trimb1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 260 0 0 {name=MNG1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1360 260 0 0 {name=l33 sig_type=std_logic lab=trim[1]}
C {lab_pin.sym} 1400 260 0 0 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1400 230 0 0 {name=l35 sig_type=std_logic lab=ng1}
C {lab_pin.sym} 1400 290 0 0 {name=l36 sig_type=std_logic lab=ibias}
C {sg13g2_pr/sg13_lv_nmos.sym} 1840 260 0 0 {name=MNZ1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 260 0 0 {name=l37 sig_type=std_logic lab=trimb1}
C {lab_pin.sym} 1860 260 0 0 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1860 230 0 0 {name=l39 sig_type=std_logic lab=ng1}
C {lab_pin.sym} 1860 290 0 0 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 260 0 0 {name=MPG1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2280 260 0 0 {name=l41 sig_type=std_logic lab=trimb1}
C {lab_pin.sym} 2320 260 0 0 {name=l42 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2320 230 0 0 {name=l43 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2320 290 0 0 {name=l44 sig_type=std_logic lab=pg1}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=MPZ1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 520 0 0 {name=l45 sig_type=std_logic lab=trim[1]}
C {lab_pin.sym} 20 520 0 0 {name=l46 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 490 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 550 0 0 {name=l48 sig_type=std_logic lab=pg1}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 460 520 0 0 {name=xt2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 420 520 0 0 {name=l49 sig_type=std_logic lab=trim[2]}
C {lab_pin.sym} 500 520 0 0 {name=l50 sig_type=std_logic lab=trimb2}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 520 0 0 {name=MNG2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 520 0 0 {name=l51 sig_type=std_logic lab=trim[2]}
C {lab_pin.sym} 940 520 0 0 {name=l52 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 490 0 0 {name=l53 sig_type=std_logic lab=ng2}
C {lab_pin.sym} 940 550 0 0 {name=l54 sig_type=std_logic lab=ibias}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 520 0 0 {name=MNZ2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1360 520 0 0 {name=l55 sig_type=std_logic lab=trimb2}
C {lab_pin.sym} 1400 520 0 0 {name=l56 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1400 490 0 0 {name=l57 sig_type=std_logic lab=ng2}
C {lab_pin.sym} 1400 550 0 0 {name=l58 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 520 0 0 {name=MPG2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 520 0 0 {name=l59 sig_type=std_logic lab=trimb2}
C {lab_pin.sym} 1860 520 0 0 {name=l60 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1860 490 0 0 {name=l61 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1860 550 0 0 {name=l62 sig_type=std_logic lab=pg2}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 520 0 0 {name=MPZ2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2280 520 0 0 {name=l63 sig_type=std_logic lab=trim[2]}
C {lab_pin.sym} 2320 520 0 0 {name=l64 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2320 490 0 0 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2320 550 0 0 {name=l66 sig_type=std_logic lab=pg2}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=MND l=2u w=1u ng=1 m=66 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 780 0 0 {name=l67 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 780 0 0 {name=l68 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 750 0 0 {name=l69 sig_type=std_logic lab=dn_s}
C {lab_pin.sym} 20 810 0 0 {name=l70 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 780 0 0 {name=MPU l=1u w=2u ng=1 m=66 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 780 0 0 {name=l71 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 480 780 0 0 {name=l72 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 750 0 0 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 810 0 0 {name=l74 sig_type=std_logic lab=up_s}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 780 0 0 {name=MND0 l=2u w=1u ng=1 m=11 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 780 0 0 {name=l75 sig_type=std_logic lab=ng0}
C {lab_pin.sym} 940 780 0 0 {name=l76 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 750 0 0 {name=l77 sig_type=std_logic lab=dn_s}
C {lab_pin.sym} 940 810 0 0 {name=l78 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 780 0 0 {name=MPU0 l=1u w=2u ng=1 m=11 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1360 780 0 0 {name=l79 sig_type=std_logic lab=pg0}
C {lab_pin.sym} 1400 780 0 0 {name=l80 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1400 750 0 0 {name=l81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1400 810 0 0 {name=l82 sig_type=std_logic lab=up_s}
C {sg13g2_pr/sg13_lv_nmos.sym} 1840 780 0 0 {name=MND1 l=2u w=1u ng=1 m=22 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 780 0 0 {name=l83 sig_type=std_logic lab=ng1}
C {lab_pin.sym} 1860 780 0 0 {name=l84 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1860 750 0 0 {name=l85 sig_type=std_logic lab=dn_s}
C {lab_pin.sym} 1860 810 0 0 {name=l86 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 780 0 0 {name=MPU1 l=1u w=2u ng=1 m=22 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2280 780 0 0 {name=l87 sig_type=std_logic lab=pg1}
C {lab_pin.sym} 2320 780 0 0 {name=l88 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2320 750 0 0 {name=l89 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2320 810 0 0 {name=l90 sig_type=std_logic lab=up_s}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1040 0 0 {name=MND2 l=2u w=1u ng=1 m=44 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1040 0 0 {name=l91 sig_type=std_logic lab=ng2}
C {lab_pin.sym} 20 1040 0 0 {name=l92 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1010 0 0 {name=l93 sig_type=std_logic lab=dn_s}
C {lab_pin.sym} 20 1070 0 0 {name=l94 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 1040 0 0 {name=MPU2 l=1u w=2u ng=1 m=44 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1040 0 0 {name=l95 sig_type=std_logic lab=pg2}
C {lab_pin.sym} 480 1040 0 0 {name=l96 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 1010 0 0 {name=l97 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 1070 0 0 {name=l98 sig_type=std_logic lab=up_s}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 1040 0 0 {name=MPSV l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 1040 0 0 {name=l99 sig_type=std_logic lab=g_pv}
C {lab_pin.sym} 940 1040 0 0 {name=l100 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 1010 0 0 {name=l101 sig_type=std_logic lab=up_x}
C {lab_pin.sym} 940 1070 0 0 {name=l102 sig_type=std_logic lab=vctrl}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 1040 0 0 {name=MPSD l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1360 1040 0 0 {name=l103 sig_type=std_logic lab=g_pd}
C {lab_pin.sym} 1400 1040 0 0 {name=l104 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1400 1010 0 0 {name=l105 sig_type=std_logic lab=up_x}
C {lab_pin.sym} 1400 1070 0 0 {name=l106 sig_type=std_logic lab=dummy}
C {sg13g2_pr/sg13_lv_nmos.sym} 1840 1040 0 0 {name=MNSV l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1040 0 0 {name=l107 sig_type=std_logic lab=g_nv}
C {lab_pin.sym} 1860 1040 0 0 {name=l108 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1860 1010 0 0 {name=l109 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1860 1070 0 0 {name=l110 sig_type=std_logic lab=dn_x}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 1040 0 0 {name=MNSD l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2280 1040 0 0 {name=l111 sig_type=std_logic lab=g_nd}
C {lab_pin.sym} 2320 1040 0 0 {name=l112 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2320 1010 0 0 {name=l113 sig_type=std_logic lab=dummy}
C {lab_pin.sym} 2320 1070 0 0 {name=l114 sig_type=std_logic lab=dn_x}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 1300 0 0 {name=xh VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -40 1300 0 0 {name=l115 sig_type=std_logic lab=hold}
C {lab_pin.sym} 40 1300 0 0 {name=l116 sig_type=std_logic lab=holdb}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 1300 0 0 {name=MPR l=1u w=2u ng=1 m=6 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2280 1300 0 0 {name=l129 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2320 1300 0 0 {name=l130 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2320 1270 0 0 {name=l131 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2320 1330 0 0 {name=l132 sig_type=std_logic lab=rep_us}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1560 0 0 {name=MNR l=2u w=1u ng=1 m=6 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1560 0 0 {name=l133 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 1560 0 0 {name=l134 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1530 0 0 {name=l135 sig_type=std_logic lab=rep_ds}
C {lab_pin.sym} 20 1590 0 0 {name=l136 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 1560 0 0 {name=MPR0 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1560 0 0 {name=l137 sig_type=std_logic lab=pg0}
C {lab_pin.sym} 480 1560 0 0 {name=l138 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 1530 0 0 {name=l139 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 1590 0 0 {name=l140 sig_type=std_logic lab=rep_us}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 1560 0 0 {name=MNR0 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 1560 0 0 {name=l141 sig_type=std_logic lab=ng0}
C {lab_pin.sym} 940 1560 0 0 {name=l142 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 1530 0 0 {name=l143 sig_type=std_logic lab=rep_ds}
C {lab_pin.sym} 940 1590 0 0 {name=l144 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 1560 0 0 {name=MPR1 l=1u w=2u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1360 1560 0 0 {name=l145 sig_type=std_logic lab=pg1}
C {lab_pin.sym} 1400 1560 0 0 {name=l146 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1400 1530 0 0 {name=l147 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1400 1590 0 0 {name=l148 sig_type=std_logic lab=rep_us}
C {sg13g2_pr/sg13_lv_nmos.sym} 1840 1560 0 0 {name=MNR1 l=2u w=1u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1560 0 0 {name=l149 sig_type=std_logic lab=ng1}
C {lab_pin.sym} 1860 1560 0 0 {name=l150 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1860 1530 0 0 {name=l151 sig_type=std_logic lab=rep_ds}
C {lab_pin.sym} 1860 1590 0 0 {name=l152 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 1560 0 0 {name=MPR2 l=1u w=2u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2280 1560 0 0 {name=l153 sig_type=std_logic lab=pg2}
C {lab_pin.sym} 2320 1560 0 0 {name=l154 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2320 1530 0 0 {name=l155 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2320 1590 0 0 {name=l156 sig_type=std_logic lab=rep_us}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1820 0 0 {name=MNR2 l=2u w=1u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1820 0 0 {name=l157 sig_type=std_logic lab=ng2}
C {lab_pin.sym} 20 1820 0 0 {name=l158 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1790 0 0 {name=l159 sig_type=std_logic lab=rep_ds}
C {lab_pin.sym} 20 1850 0 0 {name=l160 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 1820 0 0 {name=MPRS l=0.13u w=0.72u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1820 0 0 {name=l161 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 1820 0 0 {name=l162 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 1790 0 0 {name=l163 sig_type=std_logic lab=rep_u}
C {lab_pin.sym} 480 1850 0 0 {name=l164 sig_type=std_logic lab=rep}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 1820 0 0 {name=MNRS l=0.13u w=0.72u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 1820 0 0 {name=l165 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 1820 0 0 {name=l166 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 1790 0 0 {name=l167 sig_type=std_logic lab=rep}
C {lab_pin.sym} 940 1850 0 0 {name=l168 sig_type=std_logic lab=rep_d}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 1820 0 0 {name=MNA1 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1360 1820 0 0 {name=l169 sig_type=std_logic lab=rep}
C {lab_pin.sym} 1400 1820 0 0 {name=l170 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1400 1790 0 0 {name=l171 sig_type=std_logic lab=an_d1}
C {lab_pin.sym} 1400 1850 0 0 {name=l172 sig_type=std_logic lab=an_s1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1840 1820 0 0 {name=MNB1 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1820 0 0 {name=l173 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1860 1820 0 0 {name=l174 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1860 1790 0 0 {name=l175 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1860 1850 0 0 {name=l176 sig_type=std_logic lab=an_s1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 1820 0 0 {name=MPL1 l=1u w=2u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2280 1820 0 0 {name=l177 sig_type=std_logic lab=an_d1}
C {lab_pin.sym} 2320 1820 0 0 {name=l178 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2320 1790 0 0 {name=l179 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2320 1850 0 0 {name=l180 sig_type=std_logic lab=an_d1}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2080 0 0 {name=MPM1 l=1u w=2u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 2080 0 0 {name=l181 sig_type=std_logic lab=an_d1}
C {lab_pin.sym} 20 2080 0 0 {name=l182 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 2050 0 0 {name=l183 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 2110 0 0 {name=l184 sig_type=std_logic lab=vbp}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 2080 0 0 {name=MNT1 l=2u w=1u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 2080 0 0 {name=l185 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 480 2080 0 0 {name=l186 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 2050 0 0 {name=l187 sig_type=std_logic lab=an_s1}
C {lab_pin.sym} 480 2110 0 0 {name=l188 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 2080 0 0 {name=MPA1 l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 2080 0 0 {name=l189 sig_type=std_logic lab=rep}
C {lab_pin.sym} 940 2080 0 0 {name=l190 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 2050 0 0 {name=l191 sig_type=std_logic lab=ap_s1}
C {lab_pin.sym} 940 2110 0 0 {name=l192 sig_type=std_logic lab=ap_d1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 2080 0 0 {name=MPB1 l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1360 2080 0 0 {name=l193 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1400 2080 0 0 {name=l194 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1400 2050 0 0 {name=l195 sig_type=std_logic lab=ap_s1}
C {lab_pin.sym} 1400 2110 0 0 {name=l196 sig_type=std_logic lab=vbp}
C {sg13g2_pr/sg13_lv_nmos.sym} 1840 2080 0 0 {name=MNL1 l=2u w=1u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 2080 0 0 {name=l197 sig_type=std_logic lab=ap_d1}
C {lab_pin.sym} 1860 2080 0 0 {name=l198 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1860 2050 0 0 {name=l199 sig_type=std_logic lab=ap_d1}
C {lab_pin.sym} 1860 2110 0 0 {name=l200 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 2080 0 0 {name=MNM1 l=2u w=1u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2280 2080 0 0 {name=l201 sig_type=std_logic lab=ap_d1}
C {lab_pin.sym} 2320 2080 0 0 {name=l202 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2320 2050 0 0 {name=l203 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2320 2110 0 0 {name=l204 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2340 0 0 {name=MPT1 l=1u w=2u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 2340 0 0 {name=l205 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 20 2340 0 0 {name=l206 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 2310 0 0 {name=l207 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 2370 0 0 {name=l208 sig_type=std_logic lab=ap_s1}
C {sg13g2_pr/cap_cmim.sym} 460 2340 0 0 {name=CC model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 460 2310 0 0 {name=l209 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 460 2370 0 0 {name=l210 sig_type=std_logic lab=cz}
C {sg13g2_pr/rppd.sym} 920 2340 0 0 {name=RZ w=1e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 920 2310 0 0 {name=l211 sig_type=std_logic lab=cz}
C {lab_pin.sym} 920 2370 0 0 {name=l212 sig_type=std_logic lab=rep}
C {sg13g2_pr/cap_cmim.sym} 1380 2340 0 0 {name=CB model=cap_cmim w=37e-6 l=37e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1380 2310 0 0 {name=l213 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1380 2370 0 0 {name=l214 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1840 2340 0 0 {name=MNA2 l=0.5u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 2340 0 0 {name=l215 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1860 2340 0 0 {name=l216 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1860 2310 0 0 {name=l217 sig_type=std_logic lab=an_d2}
C {lab_pin.sym} 1860 2370 0 0 {name=l218 sig_type=std_logic lab=an_s2}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 2340 0 0 {name=MNB2 l=0.5u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2280 2340 0 0 {name=l219 sig_type=std_logic lab=dummy}
C {lab_pin.sym} 2320 2340 0 0 {name=l220 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2320 2310 0 0 {name=l221 sig_type=std_logic lab=dummy}
C {lab_pin.sym} 2320 2370 0 0 {name=l222 sig_type=std_logic lab=an_s2}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2600 0 0 {name=MPL2 l=1u w=2u ng=1 m=50 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 2600 0 0 {name=l223 sig_type=std_logic lab=an_d2}
C {lab_pin.sym} 20 2600 0 0 {name=l224 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 2570 0 0 {name=l225 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 2630 0 0 {name=l226 sig_type=std_logic lab=an_d2}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 2600 0 0 {name=MPM2 l=1u w=2u ng=1 m=50 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 2600 0 0 {name=l227 sig_type=std_logic lab=an_d2}
C {lab_pin.sym} 480 2600 0 0 {name=l228 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 2570 0 0 {name=l229 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 2630 0 0 {name=l230 sig_type=std_logic lab=dummy}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 2600 0 0 {name=MNT2 l=2u w=1u ng=1 m=100 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 2600 0 0 {name=l231 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 940 2600 0 0 {name=l232 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 2570 0 0 {name=l233 sig_type=std_logic lab=an_s2}
C {lab_pin.sym} 940 2630 0 0 {name=l234 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 2600 0 0 {name=MPA2 l=0.5u w=32u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1360 2600 0 0 {name=l235 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1400 2600 0 0 {name=l236 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1400 2570 0 0 {name=l237 sig_type=std_logic lab=ap_s2}
C {lab_pin.sym} 1400 2630 0 0 {name=l238 sig_type=std_logic lab=ap_d2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 2600 0 0 {name=MPB2 l=0.5u w=32u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 2600 0 0 {name=l239 sig_type=std_logic lab=dummy}
C {lab_pin.sym} 1860 2600 0 0 {name=l240 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1860 2570 0 0 {name=l241 sig_type=std_logic lab=ap_s2}
C {lab_pin.sym} 1860 2630 0 0 {name=l242 sig_type=std_logic lab=dummy}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 2600 0 0 {name=MNL2 l=2u w=1u ng=1 m=50 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2280 2600 0 0 {name=l243 sig_type=std_logic lab=ap_d2}
C {lab_pin.sym} 2320 2600 0 0 {name=l244 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2320 2570 0 0 {name=l245 sig_type=std_logic lab=ap_d2}
C {lab_pin.sym} 2320 2630 0 0 {name=l246 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2860 0 0 {name=MNM2 l=2u w=1u ng=1 m=50 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 2860 0 0 {name=l247 sig_type=std_logic lab=ap_d2}
C {lab_pin.sym} 20 2860 0 0 {name=l248 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2830 0 0 {name=l249 sig_type=std_logic lab=dummy}
C {lab_pin.sym} 20 2890 0 0 {name=l250 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 2860 0 0 {name=MPT2 l=1u w=2u ng=1 m=100 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 2860 0 0 {name=l251 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 480 2860 0 0 {name=l252 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 2830 0 0 {name=l253 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 2890 0 0 {name=l254 sig_type=std_logic lab=ap_s2}
C {sg13g2_pr/cap_cmim.sym} 920 2860 0 0 {name=CD model=cap_cmim w=37e-6 l=37e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 920 2830 0 0 {name=l255 sig_type=std_logic lab=dummy}
C {lab_pin.sym} 920 2890 0 0 {name=l256 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 2860 0 0 {name=MNH l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1360 2860 0 0 {name=l257 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1400 2860 0 0 {name=l258 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1400 2830 0 0 {name=l259 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1400 2890 0 0 {name=l260 sig_type=std_logic lab=vmid}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 2860 0 0 {name=MPH l=0.13u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 2860 0 0 {name=l261 sig_type=std_logic lab=holdb}
C {lab_pin.sym} 1860 2860 0 0 {name=l262 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1860 2830 0 0 {name=l263 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 1860 2890 0 0 {name=l264 sig_type=std_logic lab=vctrl}
C {capa.sym} 2300 2860 0 0 {name=CW1 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2300 2830 0 0 {name=l265 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 2300 2890 0 0 {name=l266 sig_type=std_logic lab=vss}
C {capa.sym} 0 3120 0 0 {name=CW2 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 3090 0 0 {name=l267 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 0 3150 0 0 {name=l268 sig_type=std_logic lab=vss}
C {capa.sym} 460 3120 0 0 {name=CW3 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 460 3090 0 0 {name=l269 sig_type=std_logic lab=up_x}
C {lab_pin.sym} 460 3150 0 0 {name=l270 sig_type=std_logic lab=vss}
C {capa.sym} 920 3120 0 0 {name=CW4 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 920 3090 0 0 {name=l271 sig_type=std_logic lab=dn_x}
C {lab_pin.sym} 920 3150 0 0 {name=l272 sig_type=std_logic lab=vss}
T {W 2u: fast fall, MPSV turns on first} 60 3340 0 0 0.2 0.2 {}
T {W 0.8u: slower than MPDUD, up pulse balances dn} 520 3340 0 0 0.2 0.2 {}
T {W 2u: matches MNDUV} 980 3340 0 0 0.2 0.2 {}
T {W 1u: slow rise, crossing near 0.2 V} 1440 3340 0 0 0.2 0.2 {}
T {W 4u: fast rise, MNSV turns on first} 1900 3340 0 0 0.2 0.2 {}
T {W 0.7u: slow fall, crossing near 0.95 V} 2360 3340 0 0 0.2 0.2 {}
T {W 4u: matches MPDNV} 60 3600 0 0 0.2 0.2 {}
T {W 0.7u: matches MNDNV} 520 3600 0 0 0.2 0.2 {}
T {11 units of MPRC: cascode, up_s stays put} 980 3600 0 0 0.2 0.2 {}
T {11 units of MNRC: cascode, dn_s stays put} 1440 3600 0 0 0.2 0.2 {}
T {W 3.64u: one unit of MPC} 1900 3600 0 0 0.2 0.2 {}
T {W 1.45u: one unit of MNC} 2360 3600 0 0 0.2 0.2 {}
T {5 units: 10 uA into the PMOS cascode diode} 60 3860 0 0 0.2 0.2 {}
T {L 0.75u: weak diode, leaves MPU 0.18 V} 520 3860 0 0 0.2 0.2 {}
T {5 units: 10 uA into the NMOS cascode diode} 980 3860 0 0 0.2 0.2 {}
T {L 2u: weak diode, leaves MND 0.2 V} 1440 3860 0 0 0.2 0.2 {}
T {W 1u: passes vcp while hold is low} 1900 3860 0 0 0.2 0.2 {}
T {W 1u: hold turns MPC off} 2360 3860 0 0 0.2 0.2 {}
T {W 1u: passes vcn while hold is low} 60 4120 0 0 0.2 0.2 {}
T {W 1u: hold turns MNC off} 520 4120 0 0 0.2 0.2 {}
T {1 pF: holds cg_p through an edge} 960 4120 0 0 0.2 0.2 {}
T {1 pF: holds cg_n through an edge} 1420 4120 0 0 0.2 0.2 {}
T {wire load estimate, 30 um} 1880 4120 0 0 0.2 0.2 {}
T {wire load estimate, 30 um} 2340 4120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3380 0 0 {name=MNDUV l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 3380 0 0 {name=l273 sig_type=std_logic lab=up}
C {lab_pin.sym} 20 3380 0 0 {name=l274 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 3350 0 0 {name=l275 sig_type=std_logic lab=g_pv}
C {lab_pin.sym} 20 3410 0 0 {name=l276 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 3380 0 0 {name=MPDUV l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 3380 0 0 {name=l277 sig_type=std_logic lab=up}
C {lab_pin.sym} 480 3380 0 0 {name=l278 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 3350 0 0 {name=l279 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 3410 0 0 {name=l280 sig_type=std_logic lab=g_pv}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 3380 0 0 {name=MNDUD l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 3380 0 0 {name=l281 sig_type=std_logic lab=upb}
C {lab_pin.sym} 940 3380 0 0 {name=l282 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 3350 0 0 {name=l283 sig_type=std_logic lab=g_pd}
C {lab_pin.sym} 940 3410 0 0 {name=l284 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 3380 0 0 {name=MPDUD l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1360 3380 0 0 {name=l285 sig_type=std_logic lab=upb}
C {lab_pin.sym} 1400 3380 0 0 {name=l286 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1400 3350 0 0 {name=l287 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1400 3410 0 0 {name=l288 sig_type=std_logic lab=g_pd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 3380 0 0 {name=MPDNV l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 3380 0 0 {name=l289 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 1860 3380 0 0 {name=l290 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1860 3350 0 0 {name=l291 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1860 3410 0 0 {name=l292 sig_type=std_logic lab=g_nv}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 3380 0 0 {name=MNDNV l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2280 3380 0 0 {name=l293 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 2320 3380 0 0 {name=l294 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2320 3350 0 0 {name=l295 sig_type=std_logic lab=g_nv}
C {lab_pin.sym} 2320 3410 0 0 {name=l296 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3640 0 0 {name=MPDND l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 3640 0 0 {name=l297 sig_type=std_logic lab=dn}
C {lab_pin.sym} 20 3640 0 0 {name=l298 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 3610 0 0 {name=l299 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 3670 0 0 {name=l300 sig_type=std_logic lab=g_nd}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 3640 0 0 {name=MNDND l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 3640 0 0 {name=l301 sig_type=std_logic lab=dn}
C {lab_pin.sym} 480 3640 0 0 {name=l302 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 3610 0 0 {name=l303 sig_type=std_logic lab=g_nd}
C {lab_pin.sym} 480 3670 0 0 {name=l304 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 3640 0 0 {name=MPC l=0.2u w=3.64u ng=1 m=11 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 3640 0 0 {name=l305 sig_type=std_logic lab=cg_p}
C {lab_pin.sym} 940 3640 0 0 {name=l306 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 3610 0 0 {name=l307 sig_type=std_logic lab=up_s}
C {lab_pin.sym} 940 3670 0 0 {name=l308 sig_type=std_logic lab=up_x}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 3640 0 0 {name=MNC l=0.2u w=1.45u ng=1 m=11 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1360 3640 0 0 {name=l309 sig_type=std_logic lab=cg_n}
C {lab_pin.sym} 1400 3640 0 0 {name=l310 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1400 3610 0 0 {name=l311 sig_type=std_logic lab=dn_x}
C {lab_pin.sym} 1400 3670 0 0 {name=l312 sig_type=std_logic lab=dn_s}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 3640 0 0 {name=MPRC l=0.2u w=3.64u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 3640 0 0 {name=l313 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 1860 3640 0 0 {name=l314 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1860 3610 0 0 {name=l315 sig_type=std_logic lab=rep_us}
C {lab_pin.sym} 1860 3670 0 0 {name=l316 sig_type=std_logic lab=rep_u}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 3640 0 0 {name=MNRC l=0.2u w=1.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2280 3640 0 0 {name=l317 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 2320 3640 0 0 {name=l318 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2320 3610 0 0 {name=l319 sig_type=std_logic lab=rep_d}
C {lab_pin.sym} 2320 3670 0 0 {name=l320 sig_type=std_logic lab=rep_ds}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3900 0 0 {name=MNCP l=2u w=1u ng=1 m=5 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 3900 0 0 {name=l321 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 3900 0 0 {name=l322 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 3870 0 0 {name=l323 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 20 3930 0 0 {name=l324 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 3900 0 0 {name=MPCB l=0.75u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 3900 0 0 {name=l325 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 480 3900 0 0 {name=l326 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 3870 0 0 {name=l327 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 3930 0 0 {name=l328 sig_type=std_logic lab=vcp}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 3900 0 0 {name=MPCN l=1u w=2u ng=1 m=5 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 3900 0 0 {name=l329 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 940 3900 0 0 {name=l330 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 3870 0 0 {name=l331 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 3930 0 0 {name=l332 sig_type=std_logic lab=vcn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 3900 0 0 {name=MNCB l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1360 3900 0 0 {name=l333 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1400 3900 0 0 {name=l334 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1400 3870 0 0 {name=l335 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1400 3930 0 0 {name=l336 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1840 3900 0 0 {name=MNGH l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 3900 0 0 {name=l337 sig_type=std_logic lab=holdb}
C {lab_pin.sym} 1860 3900 0 0 {name=l338 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1860 3870 0 0 {name=l339 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 1860 3930 0 0 {name=l340 sig_type=std_logic lab=cg_p}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 3900 0 0 {name=MPZH l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2280 3900 0 0 {name=l341 sig_type=std_logic lab=holdb}
C {lab_pin.sym} 2320 3900 0 0 {name=l342 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2320 3870 0 0 {name=l343 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2320 3930 0 0 {name=l344 sig_type=std_logic lab=cg_p}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4160 0 0 {name=MPGN l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 4160 0 0 {name=l345 sig_type=std_logic lab=hold}
C {lab_pin.sym} 20 4160 0 0 {name=l346 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 4130 0 0 {name=l347 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 20 4190 0 0 {name=l348 sig_type=std_logic lab=cg_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 4160 0 0 {name=MNZN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 4160 0 0 {name=l349 sig_type=std_logic lab=hold}
C {lab_pin.sym} 480 4160 0 0 {name=l350 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 4130 0 0 {name=l351 sig_type=std_logic lab=cg_n}
C {lab_pin.sym} 480 4190 0 0 {name=l352 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 920 4160 0 0 {name=CCP model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 920 4130 0 0 {name=l353 sig_type=std_logic lab=cg_p}
C {lab_pin.sym} 920 4190 0 0 {name=l354 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1380 4160 0 0 {name=CCN model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1380 4130 0 0 {name=l355 sig_type=std_logic lab=cg_n}
C {lab_pin.sym} 1380 4190 0 0 {name=l356 sig_type=std_logic lab=vss}
C {capa.sym} 1840 4160 0 0 {name=CW5 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1840 4130 0 0 {name=l357 sig_type=std_logic lab=up_s}
C {lab_pin.sym} 1840 4190 0 0 {name=l358 sig_type=std_logic lab=vss}
C {capa.sym} 2300 4160 0 0 {name=CW6 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2300 4130 0 0 {name=l359 sig_type=std_logic lab=dn_s}
C {lab_pin.sym} 2300 4190 0 0 {name=l360 sig_type=std_logic lab=vss}
