v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {W 0.5u: falling-edge clock for the mod flop} 240 90 0 0 0.2 0.2 {}
T {W 1u: twice the NMOS for equal edges} 600 90 0 0 0.2 0.2 {}
T {W 2u: three PMOS in series charge x in half a period} 960 90 0 0 0.2 0.2 {}
T {W 2u: as MPA1} 1320 90 0 0 0.2 0.2 {}
T {W 2u: as MPA1} 1680 90 0 0 0.2 0.2 {}
T {W 0.5u: NOR pull-down} 2040 90 0 0 0.2 0.2 {}
T {W 0.5u: NOR pull-down} 2400 90 0 0 0.2 0.2 {}
T {W 1u: precharge} 2760 90 0 0 0.2 0.2 {}
T {W 1u: evaluate} 240 290 0 0 0.2 0.2 {}
T {W 1u: evaluate} 600 290 0 0 0.2 0.2 {}
T {W 1.5u: output stage pull-up} 960 290 0 0 0.2 0.2 {}
T {W 1u: output stage pull-down} 1320 290 0 0 0.2 0.2 {}
T {W 1u: output stage pull-down} 1680 290 0 0 0.2 0.2 {}
T {W 1.5u: drives 9.5 um of gate in B, M and the output} 2040 290 0 0 0.2 0.2 {}
T {W 3u: twice the NMOS for equal edges} 2400 290 0 0 0.2 0.2 {}
T {W 1.5u: drives the next cell clock} 2760 290 0 0 0.2 0.2 {}
T {W 3u: twice the NMOS for equal edges} 240 490 0 0 0.2 0.2 {}
T {W 1u: NAND pull-up} 600 490 0 0 0.2 0.2 {}
T {W 1u: NAND pull-up} 960 490 0 0 0.2 0.2 {}
T {W 1u: series pair} 1320 490 0 0 0.2 0.2 {}
T {W 1u: series pair} 1680 490 0 0 0.2 0.2 {}
T {W 2u: three PMOS in series charge x in half a period} 2040 490 0 0 0.2 0.2 {}
T {W 2u: as MPB1} 2400 490 0 0 0.2 0.2 {}
T {W 2u: as MPB1} 2760 490 0 0 0.2 0.2 {}
T {W 0.5u: NOR pull-down} 240 690 0 0 0.2 0.2 {}
T {W 0.5u: NOR pull-down} 600 690 0 0 0.2 0.2 {}
T {W 1u: precharge} 960 690 0 0 0.2 0.2 {}
T {W 1u: evaluate} 1320 690 0 0 0.2 0.2 {}
T {W 1u: evaluate} 1680 690 0 0 0.2 0.2 {}
T {W 1.5u: output stage pull-up} 2040 690 0 0 0.2 0.2 {}
T {W 1u: output stage pull-down} 2400 690 0 0 0.2 0.2 {}
T {W 1u: output stage pull-down} 2760 690 0 0 0.2 0.2 {}
T {W 0.5u: slow path} 240 890 0 0 0.2 0.2 {}
T {W 1u: twice the NMOS for equal edges} 600 890 0 0 0.2 0.2 {}
T {W 2u: three PMOS in series charge x in half a period} 960 890 0 0 0.2 0.2 {}
T {W 2u: as MPM1} 1320 890 0 0 0.2 0.2 {}
T {W 2u: as MPM1} 1680 890 0 0 0.2 0.2 {}
T {W 0.5u: NOR pull-down} 2040 890 0 0 0.2 0.2 {}
T {W 0.5u: NOR pull-down} 2400 890 0 0 0.2 0.2 {}
T {W 1u: precharge} 2760 890 0 0 0.2 0.2 {}
T {W 1u: evaluate} 240 1090 0 0 0.2 0.2 {}
T {W 1u: evaluate} 600 1090 0 0 0.2 0.2 {}
T {W 1.5u: output stage pull-up} 960 1090 0 0 0.2 0.2 {}
T {W 1u: output stage pull-down} 1320 1090 0 0 0.2 0.2 {}
T {W 1u: output stage pull-down} 1680 1090 0 0 0.2 0.2 {}
T {W 0.5u: isolates the dynamic node} 2040 1090 0 0 0.2 0.2 {}
T {W 1u: twice the NMOS for equal edges} 2400 1090 0 0 0.2 0.2 {}
T {W 1u: drives the previous cell and a kit buffer} 2760 1090 0 0 0.2 0.2 {}
T {W 2u: twice the NMOS for equal edges} 240 1290 0 0 0.2 0.2 {}
T {wire load estimate, 30 um} 600 1290 0 0 0.2 0.2 {}
T {wire load estimate, 15 um} 960 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=MNCK l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 100 0 0 {name=MPCK l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 100 0 0 {name=MPA1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 100 0 0 {name=MPA2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 100 0 0 {name=MPA3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 100 0 0 {name=MNA1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2360 100 0 0 {name=MNA2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2720 100 0 0 {name=MPA4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 300 0 0 {name=MNA3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 300 0 0 {name=MNA4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 300 0 0 {name=MPA5 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 300 0 0 {name=MNA5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 300 0 0 {name=MNA6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 300 0 0 {name=MNAB l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2360 300 0 0 {name=MPAB l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2720 300 0 0 {name=MNOUT l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 500 0 0 {name=MPOUT l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 500 0 0 {name=MPE1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 500 0 0 {name=MPE2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 500 0 0 {name=MNE1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 500 0 0 {name=MNE2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 500 0 0 {name=MPB1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2360 500 0 0 {name=MPB2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2720 500 0 0 {name=MPB3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 700 0 0 {name=MNB1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 700 0 0 {name=MNB2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 700 0 0 {name=MPB4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 700 0 0 {name=MNB3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 700 0 0 {name=MNB4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 700 0 0 {name=MPB5 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2360 700 0 0 {name=MNB5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2720 700 0 0 {name=MNB6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 900 0 0 {name=MNMI l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 900 0 0 {name=MPMI l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 900 0 0 {name=MPM1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 900 0 0 {name=MPM2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 900 0 0 {name=MPM3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 900 0 0 {name=MNM1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2360 900 0 0 {name=MNM2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2720 900 0 0 {name=MPM4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1100 0 0 {name=MNM3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 1100 0 0 {name=MNM4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 1100 0 0 {name=MPM5 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1100 0 0 {name=MNM5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 1100 0 0 {name=MNM6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1100 0 0 {name=MNMB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2360 1100 0 0 {name=MPMB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2720 1100 0 0 {name=MNMO l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1300 0 0 {name=MPMO l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {capa.sym} 560 1300 0 0 {name=CW1 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {capa.sym} 920 1300 0 0 {name=CW2 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 180 100 0 0 {name=l1 sig_type=std_logic lab=clk}
C {lab_pin.sym} 220 100 0 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 70 0 0 {name=l3 sig_type=std_logic lab=clock_n}
C {lab_pin.sym} 220 130 0 0 {name=l4 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 100 0 0 {name=l5 sig_type=std_logic lab=clk}
C {lab_pin.sym} 580 100 0 0 {name=l6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 70 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 130 0 0 {name=l8 sig_type=std_logic lab=clock_n}
C {lab_pin.sym} 900 100 0 0 {name=l9 sig_type=std_logic lab=a}
C {lab_pin.sym} 940 100 0 0 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 70 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 130 0 0 {name=l12 sig_type=std_logic lab=pull_A1}
C {lab_pin.sym} 1260 100 0 0 {name=l13 sig_type=std_logic lab=b}
C {lab_pin.sym} 1300 100 0 0 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 70 0 0 {name=l15 sig_type=std_logic lab=pull_A1}
C {lab_pin.sym} 1300 130 0 0 {name=l16 sig_type=std_logic lab=pull_A2}
C {lab_pin.sym} 1620 100 0 0 {name=l17 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1660 100 0 0 {name=l18 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1660 70 0 0 {name=l19 sig_type=std_logic lab=pull_A2}
C {lab_pin.sym} 1660 130 0 0 {name=l20 sig_type=std_logic lab=x_A}
C {lab_pin.sym} 1980 100 0 0 {name=l21 sig_type=std_logic lab=a}
C {lab_pin.sym} 2020 100 0 0 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 70 0 0 {name=l23 sig_type=std_logic lab=x_A}
C {lab_pin.sym} 2020 130 0 0 {name=l24 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2340 100 0 0 {name=l25 sig_type=std_logic lab=b}
C {lab_pin.sym} 2380 100 0 0 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2380 70 0 0 {name=l27 sig_type=std_logic lab=x_A}
C {lab_pin.sym} 2380 130 0 0 {name=l28 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2700 100 0 0 {name=l29 sig_type=std_logic lab=clk}
C {lab_pin.sym} 2740 100 0 0 {name=l30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2740 70 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2740 130 0 0 {name=l32 sig_type=std_logic lab=y_A}
C {lab_pin.sym} 180 300 0 0 {name=l33 sig_type=std_logic lab=x_A}
C {lab_pin.sym} 220 300 0 0 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 270 0 0 {name=l35 sig_type=std_logic lab=y_A}
C {lab_pin.sym} 220 330 0 0 {name=l36 sig_type=std_logic lab=foot_A1}
C {lab_pin.sym} 540 300 0 0 {name=l37 sig_type=std_logic lab=clk}
C {lab_pin.sym} 580 300 0 0 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 270 0 0 {name=l39 sig_type=std_logic lab=foot_A1}
C {lab_pin.sym} 580 330 0 0 {name=l40 sig_type=std_logic lab=vss}
C {lab_pin.sym} 900 300 0 0 {name=l41 sig_type=std_logic lab=y_A}
C {lab_pin.sym} 940 300 0 0 {name=l42 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 270 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 330 0 0 {name=l44 sig_type=std_logic lab=a}
C {lab_pin.sym} 1260 300 0 0 {name=l45 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1300 300 0 0 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 270 0 0 {name=l47 sig_type=std_logic lab=a}
C {lab_pin.sym} 1300 330 0 0 {name=l48 sig_type=std_logic lab=foot_A2}
C {lab_pin.sym} 1620 300 0 0 {name=l49 sig_type=std_logic lab=y_A}
C {lab_pin.sym} 1660 300 0 0 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 270 0 0 {name=l51 sig_type=std_logic lab=foot_A2}
C {lab_pin.sym} 1660 330 0 0 {name=l52 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1980 300 0 0 {name=l53 sig_type=std_logic lab=a}
C {lab_pin.sym} 2020 300 0 0 {name=l54 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 270 0 0 {name=l55 sig_type=std_logic lab=a_n}
C {lab_pin.sym} 2020 330 0 0 {name=l56 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2340 300 0 0 {name=l57 sig_type=std_logic lab=a}
C {lab_pin.sym} 2380 300 0 0 {name=l58 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2380 270 0 0 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2380 330 0 0 {name=l60 sig_type=std_logic lab=a_n}
C {lab_pin.sym} 2700 300 0 0 {name=l61 sig_type=std_logic lab=a_n}
C {lab_pin.sym} 2740 300 0 0 {name=l62 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2740 270 0 0 {name=l63 sig_type=std_logic lab=out}
C {lab_pin.sym} 2740 330 0 0 {name=l64 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 500 0 0 {name=l65 sig_type=std_logic lab=a_n}
C {lab_pin.sym} 220 500 0 0 {name=l66 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 470 0 0 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 530 0 0 {name=l68 sig_type=std_logic lab=out}
C {lab_pin.sym} 540 500 0 0 {name=l69 sig_type=std_logic lab=p}
C {lab_pin.sym} 580 500 0 0 {name=l70 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 470 0 0 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 530 0 0 {name=l72 sig_type=std_logic lab=enable_n}
C {lab_pin.sym} 900 500 0 0 {name=l73 sig_type=std_logic lab=modin}
C {lab_pin.sym} 940 500 0 0 {name=l74 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 470 0 0 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 530 0 0 {name=l76 sig_type=std_logic lab=enable_n}
C {lab_pin.sym} 1260 500 0 0 {name=l77 sig_type=std_logic lab=p}
C {lab_pin.sym} 1300 500 0 0 {name=l78 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 470 0 0 {name=l79 sig_type=std_logic lab=enable_n}
C {lab_pin.sym} 1300 530 0 0 {name=l80 sig_type=std_logic lab=nand_e}
C {lab_pin.sym} 1620 500 0 0 {name=l81 sig_type=std_logic lab=modin}
C {lab_pin.sym} 1660 500 0 0 {name=l82 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 470 0 0 {name=l83 sig_type=std_logic lab=nand_e}
C {lab_pin.sym} 1660 530 0 0 {name=l84 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1980 500 0 0 {name=l85 sig_type=std_logic lab=a_n}
C {lab_pin.sym} 2020 500 0 0 {name=l86 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 470 0 0 {name=l87 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 530 0 0 {name=l88 sig_type=std_logic lab=pull_B1}
C {lab_pin.sym} 2340 500 0 0 {name=l89 sig_type=std_logic lab=enable_n}
C {lab_pin.sym} 2380 500 0 0 {name=l90 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2380 470 0 0 {name=l91 sig_type=std_logic lab=pull_B1}
C {lab_pin.sym} 2380 530 0 0 {name=l92 sig_type=std_logic lab=pull_B2}
C {lab_pin.sym} 2700 500 0 0 {name=l93 sig_type=std_logic lab=clk}
C {lab_pin.sym} 2740 500 0 0 {name=l94 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2740 470 0 0 {name=l95 sig_type=std_logic lab=pull_B2}
C {lab_pin.sym} 2740 530 0 0 {name=l96 sig_type=std_logic lab=x_B}
C {lab_pin.sym} 180 700 0 0 {name=l97 sig_type=std_logic lab=a_n}
C {lab_pin.sym} 220 700 0 0 {name=l98 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 670 0 0 {name=l99 sig_type=std_logic lab=x_B}
C {lab_pin.sym} 220 730 0 0 {name=l100 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 700 0 0 {name=l101 sig_type=std_logic lab=enable_n}
C {lab_pin.sym} 580 700 0 0 {name=l102 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 670 0 0 {name=l103 sig_type=std_logic lab=x_B}
C {lab_pin.sym} 580 730 0 0 {name=l104 sig_type=std_logic lab=vss}
C {lab_pin.sym} 900 700 0 0 {name=l105 sig_type=std_logic lab=clk}
C {lab_pin.sym} 940 700 0 0 {name=l106 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 670 0 0 {name=l107 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 730 0 0 {name=l108 sig_type=std_logic lab=y_B}
C {lab_pin.sym} 1260 700 0 0 {name=l109 sig_type=std_logic lab=x_B}
C {lab_pin.sym} 1300 700 0 0 {name=l110 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 670 0 0 {name=l111 sig_type=std_logic lab=y_B}
C {lab_pin.sym} 1300 730 0 0 {name=l112 sig_type=std_logic lab=foot_B1}
C {lab_pin.sym} 1620 700 0 0 {name=l113 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1660 700 0 0 {name=l114 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 670 0 0 {name=l115 sig_type=std_logic lab=foot_B1}
C {lab_pin.sym} 1660 730 0 0 {name=l116 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1980 700 0 0 {name=l117 sig_type=std_logic lab=y_B}
C {lab_pin.sym} 2020 700 0 0 {name=l118 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 670 0 0 {name=l119 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 730 0 0 {name=l120 sig_type=std_logic lab=b}
C {lab_pin.sym} 2340 700 0 0 {name=l121 sig_type=std_logic lab=clk}
C {lab_pin.sym} 2380 700 0 0 {name=l122 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2380 670 0 0 {name=l123 sig_type=std_logic lab=b}
C {lab_pin.sym} 2380 730 0 0 {name=l124 sig_type=std_logic lab=foot_B2}
C {lab_pin.sym} 2700 700 0 0 {name=l125 sig_type=std_logic lab=y_B}
C {lab_pin.sym} 2740 700 0 0 {name=l126 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2740 670 0 0 {name=l127 sig_type=std_logic lab=foot_B2}
C {lab_pin.sym} 2740 730 0 0 {name=l128 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 900 0 0 {name=l129 sig_type=std_logic lab=modin}
C {lab_pin.sym} 220 900 0 0 {name=l130 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 870 0 0 {name=l131 sig_type=std_logic lab=modin_n}
C {lab_pin.sym} 220 930 0 0 {name=l132 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 900 0 0 {name=l133 sig_type=std_logic lab=modin}
C {lab_pin.sym} 580 900 0 0 {name=l134 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 870 0 0 {name=l135 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 930 0 0 {name=l136 sig_type=std_logic lab=modin_n}
C {lab_pin.sym} 900 900 0 0 {name=l137 sig_type=std_logic lab=a_n}
C {lab_pin.sym} 940 900 0 0 {name=l138 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 870 0 0 {name=l139 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 930 0 0 {name=l140 sig_type=std_logic lab=pull_M1}
C {lab_pin.sym} 1260 900 0 0 {name=l141 sig_type=std_logic lab=modin_n}
C {lab_pin.sym} 1300 900 0 0 {name=l142 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 870 0 0 {name=l143 sig_type=std_logic lab=pull_M1}
C {lab_pin.sym} 1300 930 0 0 {name=l144 sig_type=std_logic lab=pull_M2}
C {lab_pin.sym} 1620 900 0 0 {name=l145 sig_type=std_logic lab=clock_n}
C {lab_pin.sym} 1660 900 0 0 {name=l146 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1660 870 0 0 {name=l147 sig_type=std_logic lab=pull_M2}
C {lab_pin.sym} 1660 930 0 0 {name=l148 sig_type=std_logic lab=x_M}
C {lab_pin.sym} 1980 900 0 0 {name=l149 sig_type=std_logic lab=a_n}
C {lab_pin.sym} 2020 900 0 0 {name=l150 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 870 0 0 {name=l151 sig_type=std_logic lab=x_M}
C {lab_pin.sym} 2020 930 0 0 {name=l152 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2340 900 0 0 {name=l153 sig_type=std_logic lab=modin_n}
C {lab_pin.sym} 2380 900 0 0 {name=l154 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2380 870 0 0 {name=l155 sig_type=std_logic lab=x_M}
C {lab_pin.sym} 2380 930 0 0 {name=l156 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2700 900 0 0 {name=l157 sig_type=std_logic lab=clock_n}
C {lab_pin.sym} 2740 900 0 0 {name=l158 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2740 870 0 0 {name=l159 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2740 930 0 0 {name=l160 sig_type=std_logic lab=y_M}
C {lab_pin.sym} 180 1100 0 0 {name=l161 sig_type=std_logic lab=x_M}
C {lab_pin.sym} 220 1100 0 0 {name=l162 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 1070 0 0 {name=l163 sig_type=std_logic lab=y_M}
C {lab_pin.sym} 220 1130 0 0 {name=l164 sig_type=std_logic lab=foot_M1}
C {lab_pin.sym} 540 1100 0 0 {name=l165 sig_type=std_logic lab=clock_n}
C {lab_pin.sym} 580 1100 0 0 {name=l166 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 1070 0 0 {name=l167 sig_type=std_logic lab=foot_M1}
C {lab_pin.sym} 580 1130 0 0 {name=l168 sig_type=std_logic lab=vss}
C {lab_pin.sym} 900 1100 0 0 {name=l169 sig_type=std_logic lab=y_M}
C {lab_pin.sym} 940 1100 0 0 {name=l170 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 1070 0 0 {name=l171 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 1130 0 0 {name=l172 sig_type=std_logic lab=m}
C {lab_pin.sym} 1260 1100 0 0 {name=l173 sig_type=std_logic lab=clock_n}
C {lab_pin.sym} 1300 1100 0 0 {name=l174 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 1070 0 0 {name=l175 sig_type=std_logic lab=m}
C {lab_pin.sym} 1300 1130 0 0 {name=l176 sig_type=std_logic lab=foot_M2}
C {lab_pin.sym} 1620 1100 0 0 {name=l177 sig_type=std_logic lab=y_M}
C {lab_pin.sym} 1660 1100 0 0 {name=l178 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 1070 0 0 {name=l179 sig_type=std_logic lab=foot_M2}
C {lab_pin.sym} 1660 1130 0 0 {name=l180 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1980 1100 0 0 {name=l181 sig_type=std_logic lab=m}
C {lab_pin.sym} 2020 1100 0 0 {name=l182 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 1070 0 0 {name=l183 sig_type=std_logic lab=m_n}
C {lab_pin.sym} 2020 1130 0 0 {name=l184 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2340 1100 0 0 {name=l185 sig_type=std_logic lab=m}
C {lab_pin.sym} 2380 1100 0 0 {name=l186 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2380 1070 0 0 {name=l187 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2380 1130 0 0 {name=l188 sig_type=std_logic lab=m_n}
C {lab_pin.sym} 2700 1100 0 0 {name=l189 sig_type=std_logic lab=m_n}
C {lab_pin.sym} 2740 1100 0 0 {name=l190 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2740 1070 0 0 {name=l191 sig_type=std_logic lab=modout}
C {lab_pin.sym} 2740 1130 0 0 {name=l192 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 1300 0 0 {name=l193 sig_type=std_logic lab=m_n}
C {lab_pin.sym} 220 1300 0 0 {name=l194 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 1270 0 0 {name=l195 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 1330 0 0 {name=l196 sig_type=std_logic lab=modout}
C {lab_pin.sym} 560 1270 0 0 {name=l197 sig_type=std_logic lab=out}
C {lab_pin.sym} 560 1330 0 0 {name=l198 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 1270 0 0 {name=l199 sig_type=std_logic lab=clk}
C {lab_pin.sym} 920 1330 0 0 {name=l200 sig_type=std_logic lab=vss}
C {iopin.sym} -200 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 -360 0 0 {name=p3 lab=clk}
C {ipin.sym} -200 -340 0 0 {name=p4 lab=p}
C {ipin.sym} -200 -320 0 0 {name=p5 lab=modin}
C {opin.sym} -200 -300 0 0 {name=p6 lab=modout}
C {opin.sym} -200 -280 0 0 {name=p7 lab=out}
