v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 250 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 290 0 0 {name=p2 lab=vss}
C {ipin.sym} 100 400 0 0 {name=p3 lab=inp}
C {ipin.sym} 820 400 0 1 {name=p4 lab=inn}
C {opin.sym} 2180 150 0 0 {name=p5 lab=outp}
C {opin.sym} 2180 650 0 0 {name=p6 lab=outn}
C {ipin.sym} -20 540 0 0 {name=p7 lab=ibias}
C {sg13g2_pr/rppd.sym} -250 400 0 0 {name=RV1 w=0.5e-6 l=14e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -250 370 0 0 {name=l13 lab=vdd}
C {sg13g2_pr/rppd.sym} -250 490 0 0 {name=RV2 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -250 520 0 0 {name=l14 lab=vss}
C {lab_pin.sym} -290 445 0 0 {name=l15 lab=vg}
C {sg13g2_pr/cap_cmim.sym} -130 475 0 0 {name=CV model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -130 505 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 600 0 1 {name=MB1 l=0.5u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 40 600 0 0 {name=l1 lab=vss}
C {lab_pin.sym} 40 630 0 0 {name=l2 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 600 0 0 {name=MB2 l=0.5u w=2u ng=1 m=64 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 600 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 240 630 0 1 {name=l4 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 180 400 3 0 {name=CIP model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 240 430 0 1 {name=RGP w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 460 0 0 {name=l5 lab=vg}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 400 0 0 {name=M1 l=0.13u w=6u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 400 0 0 {name=l6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 400 0 1 {name=M2 l=0.13u w=6u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 400 0 1 {name=l7 lab=vss}
C {sg13g2_pr/rppd.sym} 320 300 0 0 {name=RLN w=1e-6 l=3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 270 0 0 {name=l8 lab=vdd}
C {lab_pin.sym} 260 350 0 0 {name=l9 lab=on}
C {sg13g2_pr/rppd.sym} 540 300 0 0 {name=RLP w=1e-6 l=3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 540 270 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 600 350 0 1 {name=l11 lab=op}
C {sg13g2_pr/rppd.sym} 620 430 0 0 {name=RGN w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 620 460 0 1 {name=l12 lab=vg}
C {sg13g2_pr/cap_cmim.sym} 720 400 1 0 {name=CIN model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_wire.sym} 430 520 0 0 {name=w1 sig_type=std_logic lab=tail}
C {lab_wire.sym} 240 400 0 0 {name=w2 sig_type=std_logic lab=gp}
C {lab_wire.sym} 620 400 0 0 {name=w3 sig_type=std_logic lab=gn}
N -250 430 -250 445 {lab=vg}
N -250 445 -250 460 {lab=vg}
N -290 445 -250 445 {lab=vg}
N -250 445 -130 445 {lab=vg}
N -20 540 40 540 {lab=ibias}
N 40 540 40 570 {lab=ibias}
N 40 540 100 540 {lab=ibias}
N 100 540 100 600 {lab=ibias}
N 80 600 100 600 {lab=ibias}
N 100 600 200 600 {lab=ibias}
N 240 570 240 520 {lab=tail}
N 240 520 430 520 {lab=tail}
N 430 520 430 460 {lab=tail}
N 320 460 430 460 {lab=tail}
N 430 460 540 460 {lab=tail}
N 320 430 320 460 {lab=tail}
N 540 430 540 460 {lab=tail}
N 100 400 150 400 {lab=inp}
N 210 400 240 400 {lab=gp}
N 240 400 280 400 {lab=gp}
N 820 400 750 400 {lab=inn}
N 690 400 620 400 {lab=gn}
N 620 400 580 400 {lab=gn}
N 320 330 320 350 {lab=on}
N 320 350 320 370 {lab=on}
N 260 350 320 350 {lab=on}
N 540 330 540 350 {lab=op}
N 540 350 540 370 {lab=op}
N 540 350 600 350 {lab=op}
T {7.3 k: upper leg, vg near 0.9 V} -400 330 0 0 0.2 0.2 {}
T {21 k: lower leg} -400 540 0 0 0.2 0.2 {}
T {96 fF: quiet gate bias} -160 520 0 0 0.2 0.2 {}
T {2 x 2u/0.5u: diode for the 50 uA input} -100 660 0 0 0.2 0.2 {}
T {64 x 2u/0.5u: 1.6 mA tail, 32 x the diode} 160 680 0 0 0.2 0.2 {}
T {54 fF: blocks the tank common mode} 80 350 0 0 0.2 0.2 {}
T {21 k: gate bias, RC 1.5 ns} 120 480 0 0 0.2 0.2 {}
T {2 x 6u: switches fully at 0.3 V per side} 340 560 0 0 0.2 0.2 {}
T {820 ohm: 0.8 V swing per side} 340 220 0 0 0.2 0.2 {}
T {54 fF: blocks the tank common mode} 620 340 0 0 0.2 0.2 {}
T {21 k: gate bias, RC 1.5 ns} 600 480 0 0 0.2 0.2 {}
C {lab_wire.sym} 960 150 0 0 {name=w4 sig_type=std_logic lab=ap}
C {lab_wire.sym} 1160 150 0 0 {name=w5 sig_type=std_logic lab=bp}
C {lab_wire.sym} 1360 150 0 0 {name=w6 sig_type=std_logic lab=cp}
C {lab_wire.sym} 1480 150 0 0 {name=w7 sig_type=std_logic lab=cpx}
C {lab_wire.sym} 1680 150 0 0 {name=w8 sig_type=std_logic lab=dp}
C {lab_wire.sym} 1860 150 0 0 {name=w9 sig_type=std_logic lab=dpx}
C {lab_wire.sym} 960 650 0 0 {name=w10 sig_type=std_logic lab=an}
C {lab_wire.sym} 1160 650 0 0 {name=w11 sig_type=std_logic lab=bn}
C {lab_wire.sym} 1360 650 0 0 {name=w12 sig_type=std_logic lab=cn}
C {lab_wire.sym} 1480 650 0 0 {name=w13 sig_type=std_logic lab=cnx}
C {lab_wire.sym} 1680 650 0 0 {name=w14 sig_type=std_logic lab=dn}
C {lab_wire.sym} 1860 650 0 0 {name=w15 sig_type=std_logic lab=dnx}
C {lab_pin.sym} 800 150 0 0 {name=l20 lab=op}
C {capa.sym} 840 210 0 0 {name=CW1 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 840 240 0 0 {name=l21 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 900 150 3 0 {name=CCP model=cap_cmim w=9e-6 l=9e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1160 -10 0 0 {name=RFP w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 110 0 0 {name=P1P l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1040 80 0 0 {name=l22 lab=vdd}
C {lab_pin.sym} 1040 110 0 1 {name=l23 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 190 0 0 {name=N1P l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 220 0 0 {name=l24 lab=vss}
C {lab_pin.sym} 1040 190 0 1 {name=l25 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 110 0 0 {name=P2P l=0.13u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 80 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 1260 110 0 1 {name=l27 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 190 0 0 {name=N2P l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 220 0 0 {name=l28 lab=vss}
C {lab_pin.sym} 1260 190 0 1 {name=l29 lab=vss}
C {capa.sym} 1360 210 0 0 {name=CWP1 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1360 240 0 0 {name=l30 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1420 150 3 0 {name=C3P model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1680 -10 0 0 {name=R3P w=0.5e-6 l=8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 110 0 0 {name=P3P l=0.13u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1560 80 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 1560 110 0 1 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 190 0 0 {name=N3P l=0.13u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 220 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 1560 190 0 1 {name=l34 lab=vss}
C {capa.sym} 1740 210 0 0 {name=CWP3 m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 1740 240 0 0 {name=l35 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1800 150 3 0 {name=C4P model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2060 -10 0 0 {name=R4P w=0.5e-6 l=4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 110 0 0 {name=P4P l=0.13u w=60u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 80 0 0 {name=l36 lab=vdd}
C {lab_pin.sym} 1940 110 0 1 {name=l37 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 190 0 0 {name=N4P l=0.13u w=30u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 220 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 1940 190 0 1 {name=l39 lab=vss}
C {capa.sym} 2120 210 0 0 {name=CWP2 m=1 value=8f footprint=1206 device="wire load"}
C {lab_pin.sym} 2120 240 0 0 {name=l40 lab=vss}
N 800 150 840 150 {lab=op}
N 840 150 840 180 {lab=op}
N 840 150 870 150 {lab=op}
N 930 150 960 150 {lab=ap}
N 960 150 1000 150 {lab=ap}
N 960 150 960 -40 {lab=ap}
N 960 -40 1160 -40 {lab=ap}
N 1000 110 1000 150 {lab=ap}
N 1000 150 1000 190 {lab=ap}
N 1040 140 1040 150 {lab=bp}
N 1040 150 1040 160 {lab=bp}
N 1040 150 1160 150 {lab=bp}
N 1160 20 1160 150 {lab=bp}
N 1160 150 1220 150 {lab=bp}
N 1220 110 1220 150 {lab=bp}
N 1220 150 1220 190 {lab=bp}
N 1260 140 1260 150 {lab=cp}
N 1260 150 1260 160 {lab=cp}
N 1260 150 1360 150 {lab=cp}
N 1360 150 1360 180 {lab=cp}
N 1360 150 1390 150 {lab=cp}
N 1450 150 1480 150 {lab=cpx}
N 1480 150 1520 150 {lab=cpx}
N 1480 150 1480 -40 {lab=cpx}
N 1480 -40 1680 -40 {lab=cpx}
N 1520 110 1520 150 {lab=cpx}
N 1520 150 1520 190 {lab=cpx}
N 1560 140 1560 150 {lab=dp}
N 1560 150 1560 160 {lab=dp}
N 1560 150 1680 150 {lab=dp}
N 1680 20 1680 150 {lab=dp}
N 1680 150 1740 150 {lab=dp}
N 1740 150 1740 180 {lab=dp}
N 1740 150 1770 150 {lab=dp}
N 1830 150 1860 150 {lab=dpx}
N 1860 150 1900 150 {lab=dpx}
N 1860 150 1860 -40 {lab=dpx}
N 1860 -40 2060 -40 {lab=dpx}
N 1900 110 1900 150 {lab=dpx}
N 1900 150 1900 190 {lab=dpx}
N 1940 140 1940 150 {lab=outp}
N 1940 150 1940 160 {lab=outp}
N 1940 150 2060 150 {lab=outp}
N 2060 20 2060 150 {lab=outp}
N 2060 150 2120 150 {lab=outp}
N 2120 150 2120 180 {lab=outp}
N 2120 150 2180 150 {lab=outp}
T {wire load estimate, 15 um} 780 300 0 0 0.2 0.2 {}
T {121 fF: passes 85 % of the pair swing} 830 60 0 0 0.2 0.2 {}
T {21 k: holds the input at the trip point} 960 -70 0 0 0.2 0.2 {}
T {W 8u: PMOS twice the NMOS} 980 260 0 0 0.2 0.2 {}
T {W 4u: first stage, light load on the pair} 980 280 0 0 0.2 0.2 {}
T {W 12u: 1.5 x the NMOS, less load} 1200 260 0 0 0.2 0.2 {}
T {W 8u: fanout 2} 1200 280 0 0 0.2 0.2 {}
T {wire load estimate, 15 um} 1300 300 0 0 0.2 0.2 {}
T {150 fF: recentres stage 3} 1360 60 0 0 0.2 0.2 {}
T {4.2 k: bias settles within 4 ns} 1480 -70 0 0 0.2 0.2 {}
T {W 24u: 1.5 x the NMOS, less load} 1500 260 0 0 0.2 0.2 {}
T {W 16u: fanout 2} 1500 280 0 0 0.2 0.2 {}
T {wire load estimate, 20 um} 1680 300 0 0 0.2 0.2 {}
T {294 fF: recentres the output stage} 1740 60 0 0 0.2 0.2 {}
T {2.1 k: outp mean at the stage-4 trip point} 1860 -70 0 0 0.2 0.2 {}
T {W 60u: PMOS twice the NMOS} 1880 260 0 0 0.2 0.2 {}
T {W 30u: 200 fF, 61 ps rise at slow} 1880 280 0 0 0.2 0.2 {}
T {wire load estimate, 50 um} 2060 300 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 650 0 0 {name=l120 lab=on}
C {capa.sym} 840 710 0 0 {name=CW2 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 840 740 0 0 {name=l121 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 900 650 3 0 {name=CCN model=cap_cmim w=9e-6 l=9e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1160 490 0 0 {name=RFN w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 610 0 0 {name=P1N l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1040 580 0 0 {name=l122 lab=vdd}
C {lab_pin.sym} 1040 610 0 1 {name=l123 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 690 0 0 {name=N1N l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 720 0 0 {name=l124 lab=vss}
C {lab_pin.sym} 1040 690 0 1 {name=l125 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 610 0 0 {name=P2N l=0.13u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 580 0 0 {name=l126 lab=vdd}
C {lab_pin.sym} 1260 610 0 1 {name=l127 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 690 0 0 {name=N2N l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 720 0 0 {name=l128 lab=vss}
C {lab_pin.sym} 1260 690 0 1 {name=l129 lab=vss}
C {capa.sym} 1360 710 0 0 {name=CWN1 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1360 740 0 0 {name=l130 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1420 650 3 0 {name=C3N model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1680 490 0 0 {name=R3N w=0.5e-6 l=8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 610 0 0 {name=P3N l=0.13u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1560 580 0 0 {name=l131 lab=vdd}
C {lab_pin.sym} 1560 610 0 1 {name=l132 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 690 0 0 {name=N3N l=0.13u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 720 0 0 {name=l133 lab=vss}
C {lab_pin.sym} 1560 690 0 1 {name=l134 lab=vss}
C {capa.sym} 1740 710 0 0 {name=CWN3 m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 1740 740 0 0 {name=l135 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1800 650 3 0 {name=C4N model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2060 490 0 0 {name=R4N w=0.5e-6 l=4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 610 0 0 {name=P4N l=0.13u w=60u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 580 0 0 {name=l136 lab=vdd}
C {lab_pin.sym} 1940 610 0 1 {name=l137 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 690 0 0 {name=N4N l=0.13u w=30u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 720 0 0 {name=l138 lab=vss}
C {lab_pin.sym} 1940 690 0 1 {name=l139 lab=vss}
C {capa.sym} 2120 710 0 0 {name=CWN2 m=1 value=8f footprint=1206 device="wire load"}
C {lab_pin.sym} 2120 740 0 0 {name=l140 lab=vss}
N 800 650 840 650 {lab=on}
N 840 650 840 680 {lab=on}
N 840 650 870 650 {lab=on}
N 930 650 960 650 {lab=an}
N 960 650 1000 650 {lab=an}
N 960 650 960 460 {lab=an}
N 960 460 1160 460 {lab=an}
N 1000 610 1000 650 {lab=an}
N 1000 650 1000 690 {lab=an}
N 1040 640 1040 650 {lab=bn}
N 1040 650 1040 660 {lab=bn}
N 1040 650 1160 650 {lab=bn}
N 1160 520 1160 650 {lab=bn}
N 1160 650 1220 650 {lab=bn}
N 1220 610 1220 650 {lab=bn}
N 1220 650 1220 690 {lab=bn}
N 1260 640 1260 650 {lab=cn}
N 1260 650 1260 660 {lab=cn}
N 1260 650 1360 650 {lab=cn}
N 1360 650 1360 680 {lab=cn}
N 1360 650 1390 650 {lab=cn}
N 1450 650 1480 650 {lab=cnx}
N 1480 650 1520 650 {lab=cnx}
N 1480 650 1480 460 {lab=cnx}
N 1480 460 1680 460 {lab=cnx}
N 1520 610 1520 650 {lab=cnx}
N 1520 650 1520 690 {lab=cnx}
N 1560 640 1560 650 {lab=dn}
N 1560 650 1560 660 {lab=dn}
N 1560 650 1680 650 {lab=dn}
N 1680 520 1680 650 {lab=dn}
N 1680 650 1740 650 {lab=dn}
N 1740 650 1740 680 {lab=dn}
N 1740 650 1770 650 {lab=dn}
N 1830 650 1860 650 {lab=dnx}
N 1860 650 1900 650 {lab=dnx}
N 1860 650 1860 460 {lab=dnx}
N 1860 460 2060 460 {lab=dnx}
N 1900 610 1900 650 {lab=dnx}
N 1900 650 1900 690 {lab=dnx}
N 1940 640 1940 650 {lab=outn}
N 1940 650 1940 660 {lab=outn}
N 1940 650 2060 650 {lab=outn}
N 2060 520 2060 650 {lab=outn}
N 2060 650 2120 650 {lab=outn}
N 2120 650 2120 680 {lab=outn}
N 2120 650 2180 650 {lab=outn}
T {wire load estimate, 15 um} 780 800 0 0 0.2 0.2 {}
T {121 fF: passes 85 % of the pair swing} 830 560 0 0 0.2 0.2 {}
T {21 k: holds the input at the trip point} 960 430 0 0 0.2 0.2 {}
T {W 8u: PMOS twice the NMOS} 980 760 0 0 0.2 0.2 {}
T {W 4u: first stage, light load on the pair} 980 780 0 0 0.2 0.2 {}
T {W 12u: 1.5 x the NMOS, less load} 1200 760 0 0 0.2 0.2 {}
T {W 8u: fanout 2} 1200 780 0 0 0.2 0.2 {}
T {wire load estimate, 15 um} 1300 800 0 0 0.2 0.2 {}
T {150 fF: recentres stage 3} 1360 560 0 0 0.2 0.2 {}
T {4.2 k: bias settles within 4 ns} 1480 430 0 0 0.2 0.2 {}
T {W 24u: 1.5 x the NMOS, less load} 1500 760 0 0 0.2 0.2 {}
T {W 16u: fanout 2} 1500 780 0 0 0.2 0.2 {}
T {wire load estimate, 20 um} 1680 800 0 0 0.2 0.2 {}
T {294 fF: recentres the output stage} 1740 560 0 0 0.2 0.2 {}
T {2.1 k: outn mean at the stage-4 trip point} 1860 430 0 0 0.2 0.2 {}
T {W 60u: PMOS twice the NMOS} 1880 760 0 0 0.2 0.2 {}
T {W 30u: 200 fF, 61 ps rise at slow} 1880 780 0 0 0.2 0.2 {}
T {wire load estimate, 50 um} 2060 800 0 0 0.2 0.2 {}
