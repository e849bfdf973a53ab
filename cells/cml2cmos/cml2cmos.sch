v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {W 2u: threshold low in the amplifier swing, duty near 50 %} 2760 90 0 0 0.2 0.2 {}
T {W 2u: as MP1N} 240 290 0 0 0.2 0.2 {}
T {W 2u: as MN1P} 600 290 0 0 0.2 0.2 {}
T {W 2u: equal to the NMOS for a low threshold} 960 290 0 0 0.2 0.2 {}
T {W 2u: restores full swing} 1320 290 0 0 0.2 0.2 {}
T {W 4u: twice the NMOS for equal edges} 1680 290 0 0 0.2 0.2 {}
T {W 2u: as MN2P} 2040 290 0 0 0.2 0.2 {}
T {W 4u: twice the NMOS for equal edges} 2400 290 0 0 0.2 0.2 {}
T {W 0.5u: weak cross-coupling aligns both sides} 2760 290 0 0 0.2 0.2 {}
T {W 1u: twice the NMOS for equal edges} 240 490 0 0 0.2 0.2 {}
T {W 0.5u: as MN3P} 600 490 0 0 0.2 0.2 {}
T {W 1u: twice the NMOS for equal edges} 960 490 0 0 0.2 0.2 {}
T {W 3u: drives the first CMOS cell} 1320 490 0 0 0.2 0.2 {}
T {W 6u: twice the NMOS for equal edges} 1680 490 0 0 0.2 0.2 {}
T {wire load estimate, 30 um} 2040 490 0 0 0.2 0.2 {}
T {W 2u L 0.5u: about 0.2 mA from vdd, no bias pin} 240 690 0 0 0.2 0.2 {}
T {W 2u: DC-coupled pair, no drift with the 2/3 pattern} 600 690 0 0 0.2 0.2 {}
T {W 2u: as MIP1} 960 690 0 0 0.2 0.2 {}
T {W 2u: mirror load, single-ended output} 1320 690 0 0 0.2 0.2 {}
T {W 2u: as MLP1} 1680 690 0 0 0.2 0.2 {}
T {W 2u L 0.5u: as MTP} 240 890 0 0 0.2 0.2 {}
T {W 2u: mirrored copy for the other phase} 600 890 0 0 0.2 0.2 {}
T {W 2u: as MIN1} 960 890 0 0 0.2 0.2 {}
T {W 2u: as MLP1} 1320 890 0 0 0.2 0.2 {}
T {W 2u: as MLP1} 1680 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2720 100 0 0 {name=MN1P l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 300 0 0 {name=MP1P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 300 0 0 {name=MN1N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 300 0 0 {name=MP1N l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 300 0 0 {name=MN2P l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 300 0 0 {name=MP2P l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 300 0 0 {name=MN2N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2360 300 0 0 {name=MP2N l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2720 300 0 0 {name=MN3P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 500 0 0 {name=MP3P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 500 0 0 {name=MN3N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 500 0 0 {name=MP3N l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 500 0 0 {name=MN4 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 500 0 0 {name=MP4 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {capa.sym} 2000 500 0 0 {name=CW1 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2700 100 0 0 {name=l19 sig_type=std_logic lab=amp_p}
C {lab_pin.sym} 2740 100 0 0 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2740 70 0 0 {name=l21 sig_type=std_logic lab=stage_p}
C {lab_pin.sym} 2740 130 0 0 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 300 0 0 {name=l23 sig_type=std_logic lab=amp_p}
C {lab_pin.sym} 220 300 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 270 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 330 0 0 {name=l26 sig_type=std_logic lab=stage_p}
C {lab_pin.sym} 540 300 0 0 {name=l27 sig_type=std_logic lab=amp_n}
C {lab_pin.sym} 580 300 0 0 {name=l28 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 270 0 0 {name=l29 sig_type=std_logic lab=stage_n}
C {lab_pin.sym} 580 330 0 0 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 900 300 0 0 {name=l31 sig_type=std_logic lab=amp_n}
C {lab_pin.sym} 940 300 0 0 {name=l32 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 270 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 330 0 0 {name=l34 sig_type=std_logic lab=stage_n}
C {lab_pin.sym} 1260 300 0 0 {name=l35 sig_type=std_logic lab=stage_p}
C {lab_pin.sym} 1300 300 0 0 {name=l36 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 270 0 0 {name=l37 sig_type=std_logic lab=swing_p}
C {lab_pin.sym} 1300 330 0 0 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 300 0 0 {name=l39 sig_type=std_logic lab=stage_p}
C {lab_pin.sym} 1660 300 0 0 {name=l40 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1660 270 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1660 330 0 0 {name=l42 sig_type=std_logic lab=swing_p}
C {lab_pin.sym} 1980 300 0 0 {name=l43 sig_type=std_logic lab=stage_n}
C {lab_pin.sym} 2020 300 0 0 {name=l44 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 270 0 0 {name=l45 sig_type=std_logic lab=swing_n}
C {lab_pin.sym} 2020 330 0 0 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2340 300 0 0 {name=l47 sig_type=std_logic lab=stage_n}
C {lab_pin.sym} 2380 300 0 0 {name=l48 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2380 270 0 0 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2380 330 0 0 {name=l50 sig_type=std_logic lab=swing_n}
C {lab_pin.sym} 2700 300 0 0 {name=l51 sig_type=std_logic lab=swing_p}
C {lab_pin.sym} 2740 300 0 0 {name=l52 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2740 270 0 0 {name=l53 sig_type=std_logic lab=swing_n}
C {lab_pin.sym} 2740 330 0 0 {name=l54 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 500 0 0 {name=l55 sig_type=std_logic lab=swing_p}
C {lab_pin.sym} 220 500 0 0 {name=l56 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 470 0 0 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 530 0 0 {name=l58 sig_type=std_logic lab=swing_n}
C {lab_pin.sym} 540 500 0 0 {name=l59 sig_type=std_logic lab=swing_n}
C {lab_pin.sym} 580 500 0 0 {name=l60 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 470 0 0 {name=l61 sig_type=std_logic lab=swing_p}
C {lab_pin.sym} 580 530 0 0 {name=l62 sig_type=std_logic lab=vss}
C {lab_pin.sym} 900 500 0 0 {name=l63 sig_type=std_logic lab=swing_n}
C {lab_pin.sym} 940 500 0 0 {name=l64 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 470 0 0 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 530 0 0 {name=l66 sig_type=std_logic lab=swing_p}
C {lab_pin.sym} 1260 500 0 0 {name=l67 sig_type=std_logic lab=swing_n}
C {lab_pin.sym} 1300 500 0 0 {name=l68 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 470 0 0 {name=l69 sig_type=std_logic lab=out}
C {lab_pin.sym} 1300 530 0 0 {name=l70 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 500 0 0 {name=l71 sig_type=std_logic lab=swing_n}
C {lab_pin.sym} 1660 500 0 0 {name=l72 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1660 470 0 0 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1660 530 0 0 {name=l74 sig_type=std_logic lab=out}
C {lab_pin.sym} 2000 470 0 0 {name=l75 sig_type=std_logic lab=out}
C {lab_pin.sym} 2000 530 0 0 {name=l76 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 700 0 0 {name=MTP l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 700 0 0 {name=l77 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 700 0 0 {name=l78 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 670 0 0 {name=l79 sig_type=std_logic lab=tail_p}
C {lab_pin.sym} 220 730 0 0 {name=l80 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 700 0 0 {name=MIP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 700 0 0 {name=l81 sig_type=std_logic lab=inp}
C {lab_pin.sym} 580 700 0 0 {name=l82 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 670 0 0 {name=l83 sig_type=std_logic lab=mirror_p}
C {lab_pin.sym} 580 730 0 0 {name=l84 sig_type=std_logic lab=tail_p}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 700 0 0 {name=MIP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 700 0 0 {name=l85 sig_type=std_logic lab=inn}
C {lab_pin.sym} 940 700 0 0 {name=l86 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 670 0 0 {name=l87 sig_type=std_logic lab=amp_p}
C {lab_pin.sym} 940 730 0 0 {name=l88 sig_type=std_logic lab=tail_p}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 700 0 0 {name=MLP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 700 0 0 {name=l89 sig_type=std_logic lab=mirror_p}
C {lab_pin.sym} 1300 700 0 0 {name=l90 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 670 0 0 {name=l91 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 730 0 0 {name=l92 sig_type=std_logic lab=mirror_p}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 700 0 0 {name=MLP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 700 0 0 {name=l93 sig_type=std_logic lab=mirror_p}
C {lab_pin.sym} 1660 700 0 0 {name=l94 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1660 670 0 0 {name=l95 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1660 730 0 0 {name=l96 sig_type=std_logic lab=amp_p}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 900 0 0 {name=MTN l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 900 0 0 {name=l97 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 900 0 0 {name=l98 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 870 0 0 {name=l99 sig_type=std_logic lab=tail_n}
C {lab_pin.sym} 220 930 0 0 {name=l100 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 900 0 0 {name=MIN1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 900 0 0 {name=l101 sig_type=std_logic lab=inn}
C {lab_pin.sym} 580 900 0 0 {name=l102 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 870 0 0 {name=l103 sig_type=std_logic lab=mirror_n}
C {lab_pin.sym} 580 930 0 0 {name=l104 sig_type=std_logic lab=tail_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 900 0 0 {name=MIN2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 900 0 0 {name=l105 sig_type=std_logic lab=inp}
C {lab_pin.sym} 940 900 0 0 {name=l106 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 870 0 0 {name=l107 sig_type=std_logic lab=amp_n}
C {lab_pin.sym} 940 930 0 0 {name=l108 sig_type=std_logic lab=tail_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 900 0 0 {name=MLN1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 900 0 0 {name=l109 sig_type=std_logic lab=mirror_n}
C {lab_pin.sym} 1300 900 0 0 {name=l110 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 870 0 0 {name=l111 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 930 0 0 {name=l112 sig_type=std_logic lab=mirror_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 900 0 0 {name=MLN2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 900 0 0 {name=l113 sig_type=std_logic lab=mirror_n}
C {lab_pin.sym} 1660 900 0 0 {name=l114 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1660 870 0 0 {name=l115 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1660 930 0 0 {name=l116 sig_type=std_logic lab=amp_n}
C {iopin.sym} -200 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 -360 0 0 {name=p3 lab=inp}
C {ipin.sym} -200 -340 0 0 {name=p4 lab=inn}
C {opin.sym} -200 -320 0 0 {name=p5 lab=out}
