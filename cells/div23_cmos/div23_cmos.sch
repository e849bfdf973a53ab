v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {flop A: a = NOR(a, b) on the rising clock} -60 -460 0 0 0.3 0.3 {}
T {output} 480 -460 0 0 0.3 0.3 {}
T {flop B: b = a AND enable} 940 -460 0 0 0.3 0.3 {}
T {clock inverter} 1760 -460 0 0 0.3 0.3 {}
T {flop M: modulus flop on the falling clock} 2040 -460 0 0 0.3 0.3 {}
T {modout} 2560 -460 0 0 0.3 0.3 {}
T {enable = p AND modin} -40 160 0 0 0.3 0.3 {}
T {modin inverter} 320 160 0 0 0.3 0.3 {}
T {three PMOS in series (2 um) charge x in half a period} -80 60 0 0 0.15 0.15 {}
T {NOR pull-downs 0.5 um, precharge and evaluate 1 um} -80 80 0 0 0.15 0.15 {}
T {output stage 1.5 um up, 1 um down} -80 100 0 0 0.15 0.15 {}
T {a_n 1.5/3 um drives 9.5 um of gate in B, M and the output} 460 60 0 0 0.15 0.15 {}
T {1.5/3 um drives the next cell's clock} 460 80 0 0 0.15 0.15 {}
T {wire load, 30 um} 700 100 0 0 0.15 0.15 {}
T {as flop A} 940 60 0 0 0.15 0.15 {}
T {0.5/1 um, falling-edge clock} 1740 60 0 0 0.15 0.15 {}
T {wire load, 15 um} 1740 80 0 0 0.15 0.15 {}
T {as flop A} 2040 60 0 0 0.15 0.15 {}
T {0.5/1 um isolates the dynamic node} 2560 60 0 0 0.15 0.15 {}
T {1/2 um drives the previous cell and a kit buffer} 2560 80 0 0 0.15 0.15 {}
T {NAND 1 um, pull-ups in parallel, series pair} -40 660 0 0 0.15 0.15 {}
T {0.5/1 um, slow path} 320 660 0 0 0.15 0.15 {}
N -100 -400 2900 -400 {lab=vdd}
N -100 20 2900 20 {lab=vss}
N 0 -400 0 -360 {lab=vdd}
N 0 -300 0 -280 {lab=pull_A1}
N 0 -220 0 -200 {lab=pull_A2}
N 0 -140 0 -90 {lab=x_A}
N 0 -90 40 -90 {lab=x_A}
N 0 -30 0 20 {lab=vss}
N 40 -30 40 20 {lab=vss}
N 0 -330 30 -330 {lab=vdd}
N 0 -250 30 -250 {lab=vdd}
N 0 -170 30 -170 {lab=vdd}
N 0 -60 40 -60 {lab=vss}
N -40 -330 -80 -330 {lab=a}
N -80 -330 -80 -60 {lab=a}
N -80 -60 -40 -60 {lab=a}
N -40 -250 -60 -250 {lab=b}
N -40 -170 -60 -170 {lab=clk}
N 80 -60 100 -60 {lab=b}
N 0 -115 140 -115 {lab=x_A}
N 140 -115 140 -140 {lab=x_A}
N 140 -140 160 -140 {lab=x_A}
N 200 -280 200 -400 {lab=vdd}
N 160 -250 140 -250 {lab=clk}
N 200 -220 200 -170 {lab=y_A}
N 200 -110 200 -90 {lab=foot_A1}
N 160 -60 140 -60 {lab=clk}
N 200 -30 200 20 {lab=vss}
N 200 -250 230 -250 {lab=vdd}
N 200 -140 230 -140 {lab=vss}
N 200 -60 230 -60 {lab=vss}
N 200 -195 280 -195 {lab=y_A}
N 280 -250 280 -60 {lab=y_A}
N 280 -250 320 -250 {lab=y_A}
N 280 -60 320 -60 {lab=y_A}
N 360 -280 360 -400 {lab=vdd}
N 360 -220 360 -170 {lab=a}
N 320 -140 300 -140 {lab=clk}
N 360 -110 360 -90 {lab=foot_A2}
N 360 -30 360 20 {lab=vss}
N 360 -250 390 -250 {lab=vdd}
N 360 -140 390 -140 {lab=vss}
N 360 -60 390 -60 {lab=vss}
N 360 -195 460 -195 {lab=a}
N 480 -250 460 -250 {lab=a}
N 460 -250 460 -140 {lab=a}
N 460 -140 480 -140 {lab=a}
N 520 -280 520 -400 {lab=vdd}
N 520 -220 520 -170 {lab=a_n}
N 520 -110 520 20 {lab=vss}
N 520 -250 550 -250 {lab=vdd}
N 520 -140 550 -140 {lab=vss}
N 520 -195 620 -195 {lab=a_n}
N 640 -250 620 -250 {lab=a_n}
N 620 -250 620 -140 {lab=a_n}
N 620 -140 640 -140 {lab=a_n}
N 680 -280 680 -400 {lab=vdd}
N 680 -220 680 -170 {lab=out}
N 680 -110 680 20 {lab=vss}
N 680 -250 710 -250 {lab=vdd}
N 680 -140 710 -140 {lab=vss}
N 680 -195 760 -195 {lab=out}
N 760 -195 800 -195 {lab=out}
N 760 -135 760 20 {lab=vss}
N 1000 -400 1000 -360 {lab=vdd}
N 1000 -300 1000 -280 {lab=pull_B1}
N 1000 -220 1000 -200 {lab=pull_B2}
N 1000 -140 1000 -90 {lab=x_B}
N 1000 -90 1040 -90 {lab=x_B}
N 1000 -30 1000 20 {lab=vss}
N 1040 -30 1040 20 {lab=vss}
N 1000 -330 1030 -330 {lab=vdd}
N 1000 -250 1030 -250 {lab=vdd}
N 1000 -170 1030 -170 {lab=vdd}
N 1000 -60 1040 -60 {lab=vss}
N 960 -330 920 -330 {lab=a_n}
N 920 -330 920 -60 {lab=a_n}
N 920 -60 960 -60 {lab=a_n}
N 960 -250 940 -250 {lab=enable_n}
N 960 -170 940 -170 {lab=clk}
N 1080 -60 1100 -60 {lab=enable_n}
N 1000 -115 1140 -115 {lab=x_B}
N 1140 -115 1140 -140 {lab=x_B}
N 1140 -140 1160 -140 {lab=x_B}
N 1200 -280 1200 -400 {lab=vdd}
N 1160 -250 1140 -250 {lab=clk}
N 1200 -220 1200 -170 {lab=y_B}
N 1200 -110 1200 -90 {lab=foot_B1}
N 1160 -60 1140 -60 {lab=clk}
N 1200 -30 1200 20 {lab=vss}
N 1200 -250 1230 -250 {lab=vdd}
N 1200 -140 1230 -140 {lab=vss}
N 1200 -60 1230 -60 {lab=vss}
N 1200 -195 1280 -195 {lab=y_B}
N 1280 -250 1280 -60 {lab=y_B}
N 1280 -250 1320 -250 {lab=y_B}
N 1280 -60 1320 -60 {lab=y_B}
N 1360 -280 1360 -400 {lab=vdd}
N 1360 -220 1360 -170 {lab=b}
N 1320 -140 1300 -140 {lab=clk}
N 1360 -110 1360 -90 {lab=foot_B2}
N 1360 -30 1360 20 {lab=vss}
N 1360 -250 1390 -250 {lab=vdd}
N 1360 -140 1390 -140 {lab=vss}
N 1360 -60 1390 -60 {lab=vss}
N 1360 -195 1420 -195 {lab=b}
N 1780 -195 1840 -195 {lab=clk}
N 1780 -135 1780 20 {lab=vss}
N 1860 -250 1840 -250 {lab=clk}
N 1840 -250 1840 -140 {lab=clk}
N 1840 -140 1860 -140 {lab=clk}
N 1900 -280 1900 -400 {lab=vdd}
N 1900 -220 1900 -170 {lab=clock_n}
N 1900 -110 1900 20 {lab=vss}
N 1900 -250 1930 -250 {lab=vdd}
N 1900 -140 1930 -140 {lab=vss}
N 2100 -400 2100 -360 {lab=vdd}
N 2100 -300 2100 -280 {lab=pull_M1}
N 2100 -220 2100 -200 {lab=pull_M2}
N 2100 -140 2100 -90 {lab=x_M}
N 2100 -90 2140 -90 {lab=x_M}
N 2100 -30 2100 20 {lab=vss}
N 2140 -30 2140 20 {lab=vss}
N 2100 -330 2130 -330 {lab=vdd}
N 2100 -250 2130 -250 {lab=vdd}
N 2100 -170 2130 -170 {lab=vdd}
N 2100 -60 2140 -60 {lab=vss}
N 2060 -330 2020 -330 {lab=a_n}
N 2020 -330 2020 -60 {lab=a_n}
N 2020 -60 2060 -60 {lab=a_n}
N 2060 -250 2040 -250 {lab=modin_n}
N 2060 -170 2040 -170 {lab=clock_n}
N 2180 -60 2200 -60 {lab=modin_n}
N 2100 -115 2240 -115 {lab=x_M}
N 2240 -115 2240 -140 {lab=x_M}
N 2240 -140 2260 -140 {lab=x_M}
N 2300 -280 2300 -400 {lab=vdd}
N 2260 -250 2240 -250 {lab=clock_n}
N 2300 -220 2300 -170 {lab=y_M}
N 2300 -110 2300 -90 {lab=foot_M1}
N 2260 -60 2240 -60 {lab=clock_n}
N 2300 -30 2300 20 {lab=vss}
N 2300 -250 2330 -250 {lab=vdd}
N 2300 -140 2330 -140 {lab=vss}
N 2300 -60 2330 -60 {lab=vss}
N 2300 -195 2380 -195 {lab=y_M}
N 2380 -250 2380 -60 {lab=y_M}
N 2380 -250 2420 -250 {lab=y_M}
N 2380 -60 2420 -60 {lab=y_M}
N 2460 -280 2460 -400 {lab=vdd}
N 2460 -220 2460 -170 {lab=m}
N 2420 -140 2400 -140 {lab=clock_n}
N 2460 -110 2460 -90 {lab=foot_M2}
N 2460 -30 2460 20 {lab=vss}
N 2460 -250 2490 -250 {lab=vdd}
N 2460 -140 2490 -140 {lab=vss}
N 2460 -60 2490 -60 {lab=vss}
N 2460 -195 2560 -195 {lab=m}
N 2580 -250 2560 -250 {lab=m}
N 2560 -250 2560 -140 {lab=m}
N 2560 -140 2580 -140 {lab=m}
N 2620 -280 2620 -400 {lab=vdd}
N 2620 -220 2620 -170 {lab=m_n}
N 2620 -110 2620 20 {lab=vss}
N 2620 -250 2650 -250 {lab=vdd}
N 2620 -140 2650 -140 {lab=vss}
N 2620 -195 2720 -195 {lab=m_n}
N 2740 -250 2720 -250 {lab=m_n}
N 2720 -250 2720 -140 {lab=m_n}
N 2720 -140 2740 -140 {lab=m_n}
N 2780 -280 2780 -400 {lab=vdd}
N 2780 -220 2780 -170 {lab=modout}
N 2780 -110 2780 20 {lab=vss}
N 2780 -250 2810 -250 {lab=vdd}
N 2780 -140 2810 -140 {lab=vss}
N 2780 -195 2860 -195 {lab=modout}
N -100 220 500 220 {lab=vdd}
N -100 640 500 640 {lab=vss}
N 100 340 100 220 {lab=vdd}
N 180 340 180 220 {lab=vdd}
N 100 400 100 440 {lab=enable_n}
N 180 400 180 440 {lab=enable_n}
N 100 440 180 440 {lab=enable_n}
N 100 440 100 460 {lab=enable_n}
N 100 520 100 540 {lab=nand_e}
N 100 600 100 640 {lab=vss}
N 60 370 30 370 {lab=p}
N 30 370 30 490 {lab=p}
N 30 490 60 490 {lab=p}
N 30 430 0 430 {lab=p}
N 220 370 240 370 {lab=modin}
N 60 570 40 570 {lab=modin}
N 100 370 130 370 {lab=vdd}
N 180 370 150 370 {lab=vdd}
N 100 490 130 490 {lab=vss}
N 100 570 130 570 {lab=vss}
N 180 440 260 440 {lab=enable_n}
N 400 340 400 220 {lab=vdd}
N 400 400 400 450 {lab=modin_n}
N 400 510 400 640 {lab=vss}
N 360 370 340 370 {lab=modin}
N 340 370 340 480 {lab=modin}
N 340 480 360 480 {lab=modin}
N 340 425 300 425 {lab=modin}
N 400 370 430 370 {lab=vdd}
N 400 480 430 480 {lab=vss}
N 400 425 460 425 {lab=modin_n}
C {iopin.sym} -200 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -580 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 -560 0 0 {name=p3 lab=clk}
C {ipin.sym} -200 -540 0 0 {name=p4 lab=p}
C {ipin.sym} -200 -520 0 0 {name=p5 lab=modin}
C {opin.sym} -200 -500 0 0 {name=p6 lab=modout}
C {opin.sym} -200 -480 0 0 {name=p7 lab=out}
C {lab_pin.sym} -100 -400 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -100 20 0 0 {name=l2 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -330 0 0 {name=MPA1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -250 0 0 {name=MPA2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -170 0 0 {name=MPA3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 -60 0 0 {name=MNA1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 -60 0 1 {name=MNA2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 0 -290 0 0 {name=l3 sig_type=std_logic lab=pull_A1}
C {lab_wire.sym} 0 -210 0 0 {name=l4 sig_type=std_logic lab=pull_A2}
C {lab_wire.sym} 0 -125 0 0 {name=l5 sig_type=std_logic lab=x_A}
C {lab_pin.sym} 30 -330 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 30 -250 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 30 -170 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -60 0 0 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} -80 -200 0 0 {name=l106 sig_type=std_logic lab=a}
C {lab_pin.sym} -60 -250 0 0 {name=l10 sig_type=std_logic lab=b}
C {lab_pin.sym} -60 -170 0 0 {name=l11 sig_type=std_logic lab=clk}
C {lab_pin.sym} 100 -60 0 1 {name=l12 sig_type=std_logic lab=b}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 -250 0 0 {name=MPA4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 -140 0 0 {name=MNA3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 -60 0 0 {name=MNA4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 140 -250 0 0 {name=l13 sig_type=std_logic lab=clk}
C {lab_pin.sym} 140 -60 0 0 {name=l14 sig_type=std_logic lab=clk}
C {lab_wire.sym} 200 -205 0 0 {name=l15 sig_type=std_logic lab=y_A}
C {lab_wire.sym} 200 -100 0 0 {name=l16 sig_type=std_logic lab=foot_A1}
C {lab_pin.sym} 230 -250 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 230 -140 0 1 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 230 -60 0 1 {name=l19 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 -250 0 0 {name=MPA5 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 -140 0 0 {name=MNA5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 -60 0 0 {name=MNA6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 300 -140 0 0 {name=l20 sig_type=std_logic lab=clk}
C {lab_wire.sym} 360 -205 0 0 {name=l21 sig_type=std_logic lab=a}
C {lab_wire.sym} 360 -100 0 0 {name=l22 sig_type=std_logic lab=foot_A2}
C {lab_pin.sym} 390 -250 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 390 -140 0 1 {name=l24 sig_type=std_logic lab=vss}
C {lab_pin.sym} 390 -60 0 1 {name=l25 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -250 0 0 {name=MPAB l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -140 0 0 {name=MNAB l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 520 -210 0 0 {name=l26 sig_type=std_logic lab=a_n}
C {lab_pin.sym} 550 -250 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 550 -140 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 -250 0 0 {name=MPOUT l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 -140 0 0 {name=MNOUT l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 710 -250 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 710 -140 0 1 {name=l30 sig_type=std_logic lab=vss}
C {capa.sym} 760 -165 0 0 {name=CW1 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 800 -195 0 1 {name=l31 sig_type=std_logic lab=out}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 -330 0 0 {name=MPB1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 -250 0 0 {name=MPB2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 -170 0 0 {name=MPB3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 -60 0 0 {name=MNB1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 -60 0 1 {name=MNB2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 1000 -290 0 0 {name=l32 sig_type=std_logic lab=pull_B1}
C {lab_wire.sym} 1000 -210 0 0 {name=l33 sig_type=std_logic lab=pull_B2}
C {lab_wire.sym} 1000 -125 0 0 {name=l34 sig_type=std_logic lab=x_B}
C {lab_pin.sym} 1030 -330 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1030 -250 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1030 -170 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 -60 0 0 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 -200 0 0 {name=l39 sig_type=std_logic lab=a_n}
C {lab_pin.sym} 940 -250 0 0 {name=l40 sig_type=std_logic lab=enable_n}
C {lab_pin.sym} 940 -170 0 0 {name=l41 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1100 -60 0 1 {name=l42 sig_type=std_logic lab=enable_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 -250 0 0 {name=MPB4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 -140 0 0 {name=MNB3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 -60 0 0 {name=MNB4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 -250 0 0 {name=l43 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1140 -60 0 0 {name=l44 sig_type=std_logic lab=clk}
C {lab_wire.sym} 1200 -205 0 0 {name=l45 sig_type=std_logic lab=y_B}
C {lab_wire.sym} 1200 -100 0 0 {name=l46 sig_type=std_logic lab=foot_B1}
C {lab_pin.sym} 1230 -250 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1230 -140 0 1 {name=l48 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1230 -60 0 1 {name=l49 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 -250 0 0 {name=MPB5 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 -140 0 0 {name=MNB5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 -60 0 0 {name=MNB6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 -140 0 0 {name=l50 sig_type=std_logic lab=clk}
C {lab_wire.sym} 1360 -205 0 0 {name=l51 sig_type=std_logic lab=b}
C {lab_wire.sym} 1360 -100 0 0 {name=l52 sig_type=std_logic lab=foot_B2}
C {lab_pin.sym} 1390 -250 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1390 -140 0 1 {name=l54 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1390 -60 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 -195 0 1 {name=l56 sig_type=std_logic lab=b}
C {lab_pin.sym} 1780 -195 0 0 {name=l57 sig_type=std_logic lab=clk}
C {capa.sym} 1780 -165 0 0 {name=CW2 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 -250 0 0 {name=MPCK l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 -140 0 0 {name=MNCK l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 1900 -195 0 0 {name=l58 sig_type=std_logic lab=clock_n}
C {lab_pin.sym} 1930 -250 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1930 -140 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 -330 0 0 {name=MPM1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 -250 0 0 {name=MPM2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 -170 0 0 {name=MPM3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 -60 0 0 {name=MNM1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 -60 0 1 {name=MNM2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 2100 -290 0 0 {name=l61 sig_type=std_logic lab=pull_M1}
C {lab_wire.sym} 2100 -210 0 0 {name=l62 sig_type=std_logic lab=pull_M2}
C {lab_wire.sym} 2100 -125 0 0 {name=l63 sig_type=std_logic lab=x_M}
C {lab_pin.sym} 2130 -330 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2130 -250 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2130 -170 0 1 {name=l66 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 -60 0 0 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 -200 0 0 {name=l68 sig_type=std_logic lab=a_n}
C {lab_pin.sym} 2040 -250 0 0 {name=l69 sig_type=std_logic lab=modin_n}
C {lab_pin.sym} 2040 -170 0 0 {name=l70 sig_type=std_logic lab=clock_n}
C {lab_pin.sym} 2200 -60 0 1 {name=l71 sig_type=std_logic lab=modin_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 2280 -250 0 0 {name=MPM4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 -140 0 0 {name=MNM3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 -60 0 0 {name=MNM4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2240 -250 0 0 {name=l72 sig_type=std_logic lab=clock_n}
C {lab_pin.sym} 2240 -60 0 0 {name=l73 sig_type=std_logic lab=clock_n}
C {lab_wire.sym} 2300 -205 0 0 {name=l74 sig_type=std_logic lab=y_M}
C {lab_wire.sym} 2300 -100 0 0 {name=l75 sig_type=std_logic lab=foot_M1}
C {lab_pin.sym} 2330 -250 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2330 -140 0 1 {name=l77 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2330 -60 0 1 {name=l78 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2440 -250 0 0 {name=MPM5 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2440 -140 0 0 {name=MNM5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2440 -60 0 0 {name=MNM6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2400 -140 0 0 {name=l79 sig_type=std_logic lab=clock_n}
C {lab_wire.sym} 2460 -205 0 0 {name=l80 sig_type=std_logic lab=m}
C {lab_wire.sym} 2460 -100 0 0 {name=l81 sig_type=std_logic lab=foot_M2}
C {lab_pin.sym} 2490 -250 0 1 {name=l82 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2490 -140 0 1 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2490 -60 0 1 {name=l84 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -250 0 0 {name=MPMB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 -140 0 0 {name=MNMB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 2620 -210 0 0 {name=l85 sig_type=std_logic lab=m_n}
C {lab_pin.sym} 2650 -250 0 1 {name=l86 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2650 -140 0 1 {name=l87 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2760 -250 0 0 {name=MPMO l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2760 -140 0 0 {name=MNMO l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2810 -250 0 1 {name=l88 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2810 -140 0 1 {name=l89 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2860 -195 0 1 {name=l90 sig_type=std_logic lab=modout}
C {lab_pin.sym} -100 220 0 0 {name=l91 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -100 640 0 0 {name=l92 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 370 0 0 {name=MPE1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 370 0 1 {name=MPE2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 490 0 0 {name=MNE1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 570 0 0 {name=MNE2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 0 430 0 0 {name=l93 sig_type=std_logic lab=p}
C {lab_pin.sym} 240 370 0 1 {name=l94 sig_type=std_logic lab=modin}
C {lab_pin.sym} 40 570 0 0 {name=l95 sig_type=std_logic lab=modin}
C {lab_pin.sym} 130 370 0 1 {name=l96 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 150 370 0 0 {name=l97 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 130 490 0 1 {name=l98 sig_type=std_logic lab=vss}
C {lab_pin.sym} 130 570 0 1 {name=l99 sig_type=std_logic lab=vss}
C {lab_wire.sym} 100 530 0 0 {name=l100 sig_type=std_logic lab=nand_e}
C {lab_pin.sym} 260 440 0 1 {name=l101 sig_type=std_logic lab=enable_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 370 0 0 {name=MPMI l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 480 0 0 {name=MNMI l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 300 425 0 0 {name=l102 sig_type=std_logic lab=modin}
C {lab_pin.sym} 430 370 0 1 {name=l103 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 430 480 0 1 {name=l104 sig_type=std_logic lab=vss}
C {lab_pin.sym} 460 425 0 1 {name=l105 sig_type=std_logic lab=modin_n}
