v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {inp phase: mirror-load amplifier, two inverters, weak cross-coupling} -100 -480 0 0 0.3 0.3 {}
T {inn phase and output} -100 20 0 0 0.3 0.3 {}
T {pairs 2u DC-coupled, no drift with the 2/3 pattern; mirror loads 2u} -100 -30 0 0 0.15 0.15 {}
T {tails 2u/0.5u on vdd: about 0.2 mA, no bias pin} -100 -15 0 0 0.15 0.15 {}
T {first inverters 2/2u: threshold low in the amplifier swing, duty near 50 %} 280 -30 0 0 0.15 0.15 {}
T {second inverters 2/4u restore full swing} 280 -15 0 0 0.15 0.15 {}
T {0.5/1u: weak cross-coupling aligns both sides} 600 -30 0 0 0.15 0.15 {}
T {3/6u drives the first CMOS cell; wire load 30 um} 840 520 0 0 0.15 0.15 {}
C {iopin.sym} -300 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -580 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -560 0 0 {name=p3 lab=inp}
C {ipin.sym} -300 -540 0 0 {name=p4 lab=inn}
C {opin.sym} -300 -520 0 0 {name=p5 lab=out}
N -100 -400 780 -400 {lab=vdd}
N -100 0 780 0 {lab=vss}
N 20 -330 20 -400 {lab=vdd}
N 180 -330 180 -400 {lab=vdd}
N 60 -300 140 -300 {lab=mirror_p}
N 20 -270 20 -200 {lab=mirror_p}
N 20 -240 100 -240 {lab=mirror_p}
N 100 -240 100 -300 {lab=mirror_p}
N 180 -270 180 -200 {lab=amp_p}
N 20 -300 -10 -300 {lab=vdd}
N 180 -300 210 -300 {lab=vdd}
N 20 -140 20 -110 {lab=tail_p}
N 180 -140 180 -110 {lab=tail_p}
N 20 -110 180 -110 {lab=tail_p}
N 20 -170 -10 -170 {lab=vss}
N 180 -170 210 -170 {lab=vss}
N 100 -50 100 0 {lab=vss}
N 100 -80 130 -80 {lab=vss}
N 180 -235 280 -235 {lab=amp_p}
N 340 -290 340 -400 {lab=vdd}
N 340 -110 340 0 {lab=vss}
N 340 -230 340 -170 {lab=stage_p}
N 300 -260 280 -260 {lab=amp_p}
N 280 -260 280 -140 {lab=amp_p}
N 280 -140 300 -140 {lab=amp_p}
N 340 -260 370 -260 {lab=vdd}
N 340 -140 370 -140 {lab=vss}
N 340 -200 440 -200 {lab=stage_p}
N 500 -290 500 -400 {lab=vdd}
N 500 -110 500 0 {lab=vss}
N 500 -230 500 -170 {lab=swing_p}
N 460 -260 440 -260 {lab=stage_p}
N 440 -260 440 -140 {lab=stage_p}
N 440 -140 460 -140 {lab=stage_p}
N 500 -260 530 -260 {lab=vdd}
N 500 -140 530 -140 {lab=vss}
N 500 -200 600 -200 {lab=swing_p}
N 660 -290 660 -400 {lab=vdd}
N 660 -110 660 0 {lab=vss}
N 660 -230 660 -170 {lab=swing_n}
N 620 -260 600 -260 {lab=swing_p}
N 600 -260 600 -140 {lab=swing_p}
N 600 -140 620 -140 {lab=swing_p}
N 660 -260 690 -260 {lab=vdd}
N 660 -140 690 -140 {lab=vss}
N 660 -200 720 -200 {lab=swing_n}
N -100 100 780 100 {lab=vdd}
N -100 500 780 500 {lab=vss}
N 20 170 20 100 {lab=vdd}
N 180 170 180 100 {lab=vdd}
N 60 200 140 200 {lab=mirror_n}
N 20 230 20 300 {lab=mirror_n}
N 20 260 100 260 {lab=mirror_n}
N 100 260 100 200 {lab=mirror_n}
N 180 230 180 300 {lab=amp_n}
N 20 200 -10 200 {lab=vdd}
N 180 200 210 200 {lab=vdd}
N 20 360 20 390 {lab=tail_n}
N 180 360 180 390 {lab=tail_n}
N 20 390 180 390 {lab=tail_n}
N 20 330 -10 330 {lab=vss}
N 180 330 210 330 {lab=vss}
N 100 450 100 500 {lab=vss}
N 100 420 130 420 {lab=vss}
N 180 265 280 265 {lab=amp_n}
N 340 210 340 100 {lab=vdd}
N 340 390 340 500 {lab=vss}
N 340 270 340 330 {lab=stage_n}
N 300 240 280 240 {lab=amp_n}
N 280 240 280 360 {lab=amp_n}
N 280 360 300 360 {lab=amp_n}
N 340 240 370 240 {lab=vdd}
N 340 360 370 360 {lab=vss}
N 340 300 440 300 {lab=stage_n}
N 500 210 500 100 {lab=vdd}
N 500 390 500 500 {lab=vss}
N 500 270 500 330 {lab=swing_n}
N 460 240 440 240 {lab=stage_n}
N 440 240 440 360 {lab=stage_n}
N 440 360 460 360 {lab=stage_n}
N 500 240 530 240 {lab=vdd}
N 500 360 530 360 {lab=vss}
N 500 300 600 300 {lab=swing_n}
N 660 210 660 100 {lab=vdd}
N 660 390 660 500 {lab=vss}
N 660 270 660 330 {lab=swing_p}
N 620 240 600 240 {lab=swing_n}
N 600 240 600 360 {lab=swing_n}
N 600 360 620 360 {lab=swing_n}
N 660 240 690 240 {lab=vdd}
N 660 360 690 360 {lab=vss}
N 660 300 720 300 {lab=swing_p}
N 780 100 1040 100 {lab=vdd}
N 780 500 1040 500 {lab=vss}
N 940 210 940 100 {lab=vdd}
N 940 390 940 500 {lab=vss}
N 940 270 940 330 {lab=out}
N 900 240 880 240 {lab=swing_n}
N 880 240 880 360 {lab=swing_n}
N 880 360 900 360 {lab=swing_n}
N 880 300 850 300 {lab=swing_n}
N 940 240 970 240 {lab=vdd}
N 940 360 970 360 {lab=vss}
N 940 300 1000 300 {lab=out}
N 1000 360 1000 500 {lab=vss}
C {lab_pin.sym} -100 -400 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -100 0 0 0 {name=l2 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 -300 0 1 {name=MLP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -300 0 0 {name=MLP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -10 -300 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 210 -300 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 60 -240 0 0 {name=l5 sig_type=std_logic lab=mirror_p}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 -170 0 1 {name=MIP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 -170 0 0 {name=MIP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 60 -170 0 1 {name=l6 sig_type=std_logic lab=inp}
C {lab_pin.sym} 140 -170 0 0 {name=l7 sig_type=std_logic lab=inn}
C {lab_pin.sym} -10 -170 0 0 {name=l8 sig_type=std_logic lab=vss}
C {lab_pin.sym} 210 -170 0 1 {name=l9 sig_type=std_logic lab=vss}
C {lab_wire.sym} 140 -110 0 0 {name=l10 sig_type=std_logic lab=tail_p}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 -80 0 0 {name=MTP l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 60 -80 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 130 -80 0 1 {name=l12 sig_type=std_logic lab=vss}
C {lab_wire.sym} 230 -235 0 0 {name=l13 sig_type=std_logic lab=amp_p}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -260 0 0 {name=MP1P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -140 0 0 {name=MN1P l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 370 -260 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 370 -140 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_wire.sym} 390 -200 0 0 {name=l16 sig_type=std_logic lab=stage_p}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -260 0 0 {name=MP2P l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 -140 0 0 {name=MN2P l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 530 -260 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 530 -140 0 1 {name=l18 sig_type=std_logic lab=vss}
C {lab_wire.sym} 550 -200 0 0 {name=l19 sig_type=std_logic lab=swing_p}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -260 0 0 {name=MP3P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -140 0 0 {name=MN3P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 690 -260 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 690 -140 0 1 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 -200 0 1 {name=l22 sig_type=std_logic lab=swing_n}
C {lab_pin.sym} -100 100 0 0 {name=l101 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -100 500 0 0 {name=l102 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 200 0 1 {name=MLN1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 200 0 0 {name=MLN2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -10 200 0 0 {name=l103 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 210 200 0 1 {name=l104 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 60 260 0 0 {name=l105 sig_type=std_logic lab=mirror_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 330 0 1 {name=MIN1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 330 0 0 {name=MIN2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 60 330 0 1 {name=l106 sig_type=std_logic lab=inn}
C {lab_pin.sym} 140 330 0 0 {name=l107 sig_type=std_logic lab=inp}
C {lab_pin.sym} -10 330 0 0 {name=l108 sig_type=std_logic lab=vss}
C {lab_pin.sym} 210 330 0 1 {name=l109 sig_type=std_logic lab=vss}
C {lab_wire.sym} 140 390 0 0 {name=l110 sig_type=std_logic lab=tail_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 420 0 0 {name=MTN l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 60 420 0 0 {name=l111 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 130 420 0 1 {name=l112 sig_type=std_logic lab=vss}
C {lab_wire.sym} 230 265 0 0 {name=l113 sig_type=std_logic lab=amp_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 240 0 0 {name=MP1N l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 360 0 0 {name=MN1N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 370 240 0 1 {name=l114 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 370 360 0 1 {name=l115 sig_type=std_logic lab=vss}
C {lab_wire.sym} 390 300 0 0 {name=l116 sig_type=std_logic lab=stage_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 240 0 0 {name=MP2N l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 360 0 0 {name=MN2N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 530 240 0 1 {name=l117 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 530 360 0 1 {name=l118 sig_type=std_logic lab=vss}
C {lab_wire.sym} 550 300 0 0 {name=l119 sig_type=std_logic lab=swing_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 240 0 0 {name=MP3N l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 360 0 0 {name=MN3N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 690 240 0 1 {name=l120 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 690 360 0 1 {name=l121 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 300 0 1 {name=l122 sig_type=std_logic lab=swing_p}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 240 0 0 {name=MP4 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 360 0 0 {name=MN4 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 850 300 0 0 {name=l201 sig_type=std_logic lab=swing_n}
C {lab_pin.sym} 970 240 0 1 {name=l202 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 970 360 0 1 {name=l203 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 300 0 1 {name=l204 sig_type=std_logic lab=out}
C {capa.sym} 1000 330 0 0 {name=CW1 m=1 value=2f footprint=1206 device="ceramic capacitor"}
