v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {2 x 2u/0.5u: diode for 50 uA, about 0.5 V} 260 50 0 0 0.2 0.2 {}
T {64 x 2u/0.5u: 1.6 mA tail} 680 50 0 0 0.2 0.2 {}
T {54 fF: blocks the tank common mode} 1100 50 0 0 0.2 0.2 {}
T {54 fF: blocks the tank common mode} 1520 50 0 0 0.2 0.2 {}
T {21 k: gate bias, RC 1.5 ns} 1940 50 0 0 0.2 0.2 {}
T {21 k: gate bias, RC 1.5 ns} 2360 50 0 0 0.2 0.2 {}
T {7.3 k: upper leg, vg near 0.9 V} 260 230 0 0 0.2 0.2 {}
T {21 k: lower leg, vg near 0.9 V} 680 230 0 0 0.2 0.2 {}
T {96 fF: quiet gate bias} 1100 230 0 0 0.2 0.2 {}
T {2 x 6u: switches fully at 0.3 V per side} 1520 230 0 0 0.2 0.2 {}
T {2 x 6u: switches fully at 0.3 V per side} 1940 230 0 0 0.2 0.2 {}
T {820 ohm: load, 0.5 V swing} 2360 230 0 0 0.2 0.2 {}
T {820 ohm: load, 0.5 V swing} 260 410 0 0 0.2 0.2 {}
T {wire load estimate, 15 um} 680 410 0 0 0.2 0.2 {}
T {wire load estimate, 15 um} 1100 410 0 0 0.2 0.2 {}
T {65 fF: 4 x the inverter gate} 1520 410 0 0 0.2 0.2 {}
T {65 fF: 4 x the inverter gate} 1940 410 0 0 0.2 0.2 {}
T {21 k: holds the input at the trip point} 2360 410 0 0 0.2 0.2 {}
T {21 k: holds the input at the trip point} 260 590 0 0 0.2 0.2 {}
T {W 3u: first stage} 680 590 0 0 0.2 0.2 {}
T {W 6u: equal rise and fall} 1100 590 0 0 0.2 0.2 {}
T {W 8u: fanout 2.5} 1520 590 0 0 0.2 0.2 {}
T {W 16u: equal rise and fall} 1940 590 0 0 0.2 0.2 {}
T {W 16u: fanout 2.5} 2360 590 0 0 0.2 0.2 {}
T {W 40u: equal rise and fall} 260 770 0 0 0.2 0.2 {}
T {W 44u: 200 fF in 30 ps} 680 770 0 0 0.2 0.2 {}
T {W 88u: 200 fF in 30 ps} 1100 770 0 0 0.2 0.2 {}
T {wire load estimate, 15 um} 1520 770 0 0 0.2 0.2 {}
T {wire load estimate, 50 um} 1940 770 0 0 0.2 0.2 {}
T {W 3u: first stage} 2360 770 0 0 0.2 0.2 {}
T {W 6u: equal rise and fall} 260 950 0 0 0.2 0.2 {}
T {W 8u: fanout 2.5} 680 950 0 0 0.2 0.2 {}
T {W 16u: equal rise and fall} 1100 950 0 0 0.2 0.2 {}
T {W 16u: fanout 2.5} 1520 950 0 0 0.2 0.2 {}
T {W 40u: equal rise and fall} 1940 950 0 0 0.2 0.2 {}
T {W 44u: 200 fF in 30 ps} 2360 950 0 0 0.2 0.2 {}
T {W 88u: 200 fF in 30 ps} 260 1130 0 0 0.2 0.2 {}
T {wire load estimate, 15 um} 680 1130 0 0 0.2 0.2 {}
T {wire load estimate, 50 um} 1100 1130 0 0 0.2 0.2 {}
T {W 2u: a quarter of stage 2, pulls the pair together} 1520 1130 0 0 0.2 0.2 {}
T {W 4u: PMOS twice the NMOS} 1940 1130 0 0 0.2 0.2 {}
T {W 2u: a quarter of stage 2, pulls the pair together} 2360 1130 0 0 0.2 0.2 {}
T {W 4u: PMOS twice the NMOS} 260 1310 0 0 0.2 0.2 {}
T {W 4u: holds the drive inputs complementary} 680 1310 0 0 0.2 0.2 {}
T {W 8u: PMOS twice the NMOS} 1100 1310 0 0 0.2 0.2 {}
T {W 4u: holds the drive inputs complementary} 1520 1310 0 0 0.2 0.2 {}
T {W 8u: PMOS twice the NMOS} 1940 1310 0 0 0.2 0.2 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -280 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -260 0 0 {name=p3 lab=inp}
C {ipin.sym} -400 -240 0 0 {name=p4 lab=inn}
C {opin.sym} -400 -220 0 0 {name=p5 lab=outp}
C {opin.sym} -400 -200 0 0 {name=p6 lab=outn}
C {ipin.sym} -400 -180 0 0 {name=p7 lab=ibias}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=MB1 l=0.5u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 70 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} 180 100 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 220 130 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 220 100 0 0 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 100 0 0 {name=MB2 l=0.5u w=2u ng=1 m=64 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 70 0 0 {name=l5 lab=tail}
C {lab_pin.sym} 600 100 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 640 130 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 640 100 0 0 {name=l8 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1040 100 0 0 {name=CIP model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1040 70 0 0 {name=l9 lab=inp}
C {lab_pin.sym} 1040 130 0 0 {name=l10 lab=gp}
C {sg13g2_pr/cap_cmim.sym} 1460 100 0 0 {name=CIN model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1460 70 0 0 {name=l11 lab=inn}
C {lab_pin.sym} 1460 130 0 0 {name=l12 lab=gn}
C {sg13g2_pr/rppd.sym} 1880 100 0 0 {name=RGP w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1880 70 0 0 {name=l13 lab=gp}
C {lab_pin.sym} 1880 130 0 0 {name=l14 lab=vg}
C {sg13g2_pr/rppd.sym} 2300 100 0 0 {name=RGN w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2300 70 0 0 {name=l15 lab=gn}
C {lab_pin.sym} 2300 130 0 0 {name=l16 lab=vg}
C {sg13g2_pr/rppd.sym} 200 280 0 0 {name=RV1 w=0.5e-6 l=14e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 250 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 200 310 0 0 {name=l18 lab=vg}
C {sg13g2_pr/rppd.sym} 620 280 0 0 {name=RV2 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 620 250 0 0 {name=l19 lab=vg}
C {lab_pin.sym} 620 310 0 0 {name=l20 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1040 280 0 0 {name=CV model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1040 250 0 0 {name=l21 lab=vg}
C {lab_pin.sym} 1040 310 0 0 {name=l22 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 280 0 0 {name=M1 l=0.13u w=6u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 250 0 0 {name=l23 lab=on}
C {lab_pin.sym} 1440 280 0 0 {name=l24 lab=gp}
C {lab_pin.sym} 1480 310 0 0 {name=l25 lab=tail}
C {lab_pin.sym} 1480 280 0 0 {name=l26 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 280 0 0 {name=M2 l=0.13u w=6u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 250 0 0 {name=l27 lab=op}
C {lab_pin.sym} 1860 280 0 0 {name=l28 lab=gn}
C {lab_pin.sym} 1900 310 0 0 {name=l29 lab=tail}
C {lab_pin.sym} 1900 280 0 0 {name=l30 lab=vss}
C {sg13g2_pr/rppd.sym} 2300 280 0 0 {name=RLP w=1e-6 l=3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2300 250 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 2300 310 0 0 {name=l32 lab=op}
C {sg13g2_pr/rppd.sym} 200 460 0 0 {name=RLN w=1e-6 l=3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 430 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 200 490 0 0 {name=l34 lab=on}
C {capa.sym} 620 460 0 0 {name=CW1 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 620 430 0 0 {name=l35 lab=op}
C {lab_pin.sym} 620 490 0 0 {name=l36 lab=vss}
C {capa.sym} 1040 460 0 0 {name=CW2 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1040 430 0 0 {name=l37 lab=on}
C {lab_pin.sym} 1040 490 0 0 {name=l38 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1460 460 0 0 {name=CCP model=cap_cmim w=6.5e-6 l=6.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1460 430 0 0 {name=l39 lab=op}
C {lab_pin.sym} 1460 490 0 0 {name=l40 lab=ap}
C {sg13g2_pr/cap_cmim.sym} 1880 460 0 0 {name=CCN model=cap_cmim w=6.5e-6 l=6.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1880 430 0 0 {name=l41 lab=on}
C {lab_pin.sym} 1880 490 0 0 {name=l42 lab=an}
C {sg13g2_pr/rppd.sym} 2300 460 0 0 {name=RFP w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2300 430 0 0 {name=l43 lab=ap}
C {lab_pin.sym} 2300 490 0 0 {name=l44 lab=bp}
C {sg13g2_pr/rppd.sym} 200 640 0 0 {name=RFN w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 610 0 0 {name=l45 lab=an}
C {lab_pin.sym} 200 670 0 0 {name=l46 lab=bn}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 640 0 0 {name=N1P l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 610 0 0 {name=l47 lab=bp}
C {lab_pin.sym} 600 640 0 0 {name=l48 lab=ap}
C {lab_pin.sym} 640 670 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 640 640 0 0 {name=l50 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 640 0 0 {name=P1P l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 670 0 0 {name=l51 lab=bp}
C {lab_pin.sym} 1020 640 0 0 {name=l52 lab=ap}
C {lab_pin.sym} 1060 610 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 1060 640 0 0 {name=l54 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 640 0 0 {name=N2P l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 610 0 0 {name=l55 lab=cp}
C {lab_pin.sym} 1440 640 0 0 {name=l56 lab=bp}
C {lab_pin.sym} 1480 670 0 0 {name=l57 lab=vss}
C {lab_pin.sym} 1480 640 0 0 {name=l58 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 640 0 0 {name=P2P l=0.13u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 670 0 0 {name=l59 lab=cp}
C {lab_pin.sym} 1860 640 0 0 {name=l60 lab=bp}
C {lab_pin.sym} 1900 610 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 1900 640 0 0 {name=l62 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 640 0 0 {name=N3P l=0.13u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 610 0 0 {name=l63 lab=dp}
C {lab_pin.sym} 2280 640 0 0 {name=l64 lab=cp}
C {lab_pin.sym} 2320 670 0 0 {name=l65 lab=vss}
C {lab_pin.sym} 2320 640 0 0 {name=l66 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 820 0 0 {name=P3P l=0.13u w=40u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 850 0 0 {name=l67 lab=dp}
C {lab_pin.sym} 180 820 0 0 {name=l68 lab=cp}
C {lab_pin.sym} 220 790 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 220 820 0 0 {name=l70 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 820 0 0 {name=N4P l=0.13u w=44u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 790 0 0 {name=l71 lab=outp}
C {lab_pin.sym} 600 820 0 0 {name=l72 lab=dp}
C {lab_pin.sym} 640 850 0 0 {name=l73 lab=vss}
C {lab_pin.sym} 640 820 0 0 {name=l74 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 820 0 0 {name=P4P l=0.13u w=88u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 850 0 0 {name=l75 lab=outp}
C {lab_pin.sym} 1020 820 0 0 {name=l76 lab=dp}
C {lab_pin.sym} 1060 790 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 1060 820 0 0 {name=l78 lab=vdd}
C {capa.sym} 1460 820 0 0 {name=CWP1 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1460 790 0 0 {name=l79 lab=cp}
C {lab_pin.sym} 1460 850 0 0 {name=l80 lab=vss}
C {capa.sym} 1880 820 0 0 {name=CWP2 m=1 value=8f footprint=1206 device="wire load"}
C {lab_pin.sym} 1880 790 0 0 {name=l81 lab=outp}
C {lab_pin.sym} 1880 850 0 0 {name=l82 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 820 0 0 {name=N1N l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 790 0 0 {name=l83 lab=bn}
C {lab_pin.sym} 2280 820 0 0 {name=l84 lab=an}
C {lab_pin.sym} 2320 850 0 0 {name=l85 lab=vss}
C {lab_pin.sym} 2320 820 0 0 {name=l86 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1000 0 0 {name=P1N l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1030 0 0 {name=l87 lab=bn}
C {lab_pin.sym} 180 1000 0 0 {name=l88 lab=an}
C {lab_pin.sym} 220 970 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 220 1000 0 0 {name=l90 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 1000 0 0 {name=N2N l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 970 0 0 {name=l91 lab=cn}
C {lab_pin.sym} 600 1000 0 0 {name=l92 lab=bn}
C {lab_pin.sym} 640 1030 0 0 {name=l93 lab=vss}
C {lab_pin.sym} 640 1000 0 0 {name=l94 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1000 0 0 {name=P2N l=0.13u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1030 0 0 {name=l95 lab=cn}
C {lab_pin.sym} 1020 1000 0 0 {name=l96 lab=bn}
C {lab_pin.sym} 1060 970 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 1060 1000 0 0 {name=l98 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 1000 0 0 {name=N3N l=0.13u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 970 0 0 {name=l99 lab=dn}
C {lab_pin.sym} 1440 1000 0 0 {name=l100 lab=cn}
C {lab_pin.sym} 1480 1030 0 0 {name=l101 lab=vss}
C {lab_pin.sym} 1480 1000 0 0 {name=l102 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 1000 0 0 {name=P3N l=0.13u w=40u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 1030 0 0 {name=l103 lab=dn}
C {lab_pin.sym} 1860 1000 0 0 {name=l104 lab=cn}
C {lab_pin.sym} 1900 970 0 0 {name=l105 lab=vdd}
C {lab_pin.sym} 1900 1000 0 0 {name=l106 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 1000 0 0 {name=N4N l=0.13u w=44u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 970 0 0 {name=l107 lab=outn}
C {lab_pin.sym} 2280 1000 0 0 {name=l108 lab=dn}
C {lab_pin.sym} 2320 1030 0 0 {name=l109 lab=vss}
C {lab_pin.sym} 2320 1000 0 0 {name=l110 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1180 0 0 {name=P4N l=0.13u w=88u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1210 0 0 {name=l111 lab=outn}
C {lab_pin.sym} 180 1180 0 0 {name=l112 lab=dn}
C {lab_pin.sym} 220 1150 0 0 {name=l113 lab=vdd}
C {lab_pin.sym} 220 1180 0 0 {name=l114 lab=vdd}
C {capa.sym} 620 1180 0 0 {name=CWN1 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 620 1150 0 0 {name=l115 lab=cn}
C {lab_pin.sym} 620 1210 0 0 {name=l116 lab=vss}
C {capa.sym} 1040 1180 0 0 {name=CWN2 m=1 value=8f footprint=1206 device="wire load"}
C {lab_pin.sym} 1040 1150 0 0 {name=l117 lab=outn}
C {lab_pin.sym} 1040 1210 0 0 {name=l118 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 1180 0 0 {name=NXP l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 1150 0 0 {name=l119 lab=cn}
C {lab_pin.sym} 1440 1180 0 0 {name=l120 lab=cp}
C {lab_pin.sym} 1480 1210 0 0 {name=l121 lab=vss}
C {lab_pin.sym} 1480 1180 0 0 {name=l122 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 1180 0 0 {name=PXP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 1210 0 0 {name=l123 lab=cn}
C {lab_pin.sym} 1860 1180 0 0 {name=l124 lab=cp}
C {lab_pin.sym} 1900 1150 0 0 {name=l125 lab=vdd}
C {lab_pin.sym} 1900 1180 0 0 {name=l126 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 1180 0 0 {name=NXN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 1150 0 0 {name=l127 lab=cp}
C {lab_pin.sym} 2280 1180 0 0 {name=l128 lab=cn}
C {lab_pin.sym} 2320 1210 0 0 {name=l129 lab=vss}
C {lab_pin.sym} 2320 1180 0 0 {name=l130 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1360 0 0 {name=PXN l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1390 0 0 {name=l131 lab=cp}
C {lab_pin.sym} 180 1360 0 0 {name=l132 lab=cn}
C {lab_pin.sym} 220 1330 0 0 {name=l133 lab=vdd}
C {lab_pin.sym} 220 1360 0 0 {name=l134 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 1360 0 0 {name=NYP l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 1330 0 0 {name=l135 lab=dn}
C {lab_pin.sym} 600 1360 0 0 {name=l136 lab=dp}
C {lab_pin.sym} 640 1390 0 0 {name=l137 lab=vss}
C {lab_pin.sym} 640 1360 0 0 {name=l138 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1360 0 0 {name=PYP l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1390 0 0 {name=l139 lab=dn}
C {lab_pin.sym} 1020 1360 0 0 {name=l140 lab=dp}
C {lab_pin.sym} 1060 1330 0 0 {name=l141 lab=vdd}
C {lab_pin.sym} 1060 1360 0 0 {name=l142 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 1360 0 0 {name=NYN l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 1330 0 0 {name=l143 lab=dp}
C {lab_pin.sym} 1440 1360 0 0 {name=l144 lab=dn}
C {lab_pin.sym} 1480 1390 0 0 {name=l145 lab=vss}
C {lab_pin.sym} 1480 1360 0 0 {name=l146 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 1360 0 0 {name=PYN l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 1390 0 0 {name=l147 lab=dp}
C {lab_pin.sym} 1860 1360 0 0 {name=l148 lab=dn}
C {lab_pin.sym} 1900 1330 0 0 {name=l149 lab=vdd}
C {lab_pin.sym} 1900 1360 0 0 {name=l150 lab=vdd}
