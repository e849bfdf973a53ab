v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clock path with the 6-bit trim bank} -80 -580 0 0 0.3 0.3 {}
T {data path with its replica bank, set to code 32} -80 -80 0 0 0.3 0.3 {}
T {threshold, sense amplifier, precharge} -80 520 0 0 0.3 0.3 {}
T {set and reset, NOR latch, output} 1340 520 0 0 0.3 0.3 {}
T {CA 2/4u drives the 18 um trim driver; CB 4/14u: 0.67 ps per code at typical} -80 -60 0 0 0.15 0.15 {}
T {bank units of 4 fF (1.6 um MIM) in series pairs halve the switched step; switches 0.5u a unit} 300 -40 0 0 0.15 0.15 {}
T {CC 2/4u sharpens the slow trim-node edge; CD 4/8u: about 20 ps into 20 fF} 1260 -60 0 0 0.15 0.15 {}
T {wire loads 3 fF, 20 um} 1260 -40 0 0 0.15 0.15 {}
T {every device matches the clock path; MD1 and MD2 copy the tail and precharge gates} -80 440 0 0 0.15 0.15 {}
T {6.0k and 24.0k threshold divider, 54 fF against kickback} -80 1240 0 0 0.15 0.15 {}
T {tail 8u, pair 4u, cross-coupled 2u NMOS and 1u PMOS} 300 1240 0 0 0.15 0.15 {}
T {precharge 1u, inner nodes 0.5u; wire loads 1 fF} 740 1240 0 0 0.15 0.15 {}
T {set and reset 1/2u, same load on both latch outputs} 1300 1240 0 0 0.15 0.15 {}
T {NOR 1u down, 2u up} 1760 1240 0 0 0.15 0.15 {}
T {0.5/1u light load on the latch, lqbn a dummy; output 1/2u and 2 fF} 2200 1240 0 0 0.15 0.15 {}
C {iopin.sym} -400 -700 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -680 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -660 0 0 {name=p3 lab=d}
C {ipin.sym} -400 -640 0 0 {name=p4 lab=clk}
C {ipin.sym} -400 -620 0 0 {name=p5 lab=trim[5:0]}
C {opin.sym} -400 -600 0 0 {name=p6 lab=q}
N -100 -500 1580 -500 {lab=vdd}
N -100 -100 1580 -100 {lab=vss}
N 0 -500 0 -390 {lab=vdd}
N 0 -210 0 -100 {lab=vss}
N 0 -330 0 -270 {lab=cka}
N -40 -360 -60 -360 {lab=clk}
N -60 -360 -60 -240 {lab=clk}
N -60 -240 -40 -240 {lab=clk}
N -60 -300 -90 -300 {lab=clk}
N 0 -360 30 -360 {lab=vdd}
N 0 -240 30 -240 {lab=vss}
N 0 -300 100 -300 {lab=cka}
N 160 -500 160 -390 {lab=vdd}
N 160 -210 160 -100 {lab=vss}
N 160 -330 160 -270 {lab=ckt}
N 120 -360 100 -360 {lab=cka}
N 100 -360 100 -240 {lab=cka}
N 100 -240 120 -240 {lab=cka}
N 160 -360 190 -360 {lab=vdd}
N 160 -240 190 -240 {lab=vss}
N 160 -300 1260 -300 {lab=ckt}
N 230 -240 230 -100 {lab=vss}
N 300 -240 300 -220 {lab=cks0}
N 300 -230 360 -230 {lab=cks0}
N 360 -230 360 -220 {lab=cks0}
N 300 -160 300 -100 {lab=vss}
N 360 -160 360 -100 {lab=vss}
N 360 -190 340 -190 {lab=vss}
N 460 -240 460 -220 {lab=cks1}
N 460 -230 520 -230 {lab=cks1}
N 520 -230 520 -220 {lab=cks1}
N 460 -160 460 -100 {lab=vss}
N 520 -160 520 -100 {lab=vss}
N 520 -190 500 -190 {lab=vss}
N 620 -240 620 -220 {lab=cks2}
N 620 -230 680 -230 {lab=cks2}
N 680 -230 680 -220 {lab=cks2}
N 620 -160 620 -100 {lab=vss}
N 680 -160 680 -100 {lab=vss}
N 680 -190 660 -190 {lab=vss}
N 780 -240 780 -220 {lab=cks3}
N 780 -230 840 -230 {lab=cks3}
N 840 -230 840 -220 {lab=cks3}
N 780 -160 780 -100 {lab=vss}
N 840 -160 840 -100 {lab=vss}
N 840 -190 820 -190 {lab=vss}
N 940 -240 940 -220 {lab=cks4}
N 940 -230 1000 -230 {lab=cks4}
N 1000 -230 1000 -220 {lab=cks4}
N 940 -160 940 -100 {lab=vss}
N 1000 -160 1000 -100 {lab=vss}
N 1000 -190 980 -190 {lab=vss}
N 1100 -240 1100 -220 {lab=cks5}
N 1100 -230 1160 -230 {lab=cks5}
N 1160 -230 1160 -220 {lab=cks5}
N 1100 -160 1100 -100 {lab=vss}
N 1160 -160 1160 -100 {lab=vss}
N 1160 -190 1140 -190 {lab=vss}
N 1320 -500 1320 -390 {lab=vdd}
N 1320 -210 1320 -100 {lab=vss}
N 1320 -330 1320 -270 {lab=ckc}
N 1280 -360 1260 -360 {lab=ckt}
N 1260 -360 1260 -240 {lab=ckt}
N 1260 -240 1280 -240 {lab=ckt}
N 1320 -360 1350 -360 {lab=vdd}
N 1320 -240 1350 -240 {lab=vss}
N 1320 -300 1420 -300 {lab=ckc}
N 1480 -500 1480 -390 {lab=vdd}
N 1480 -210 1480 -100 {lab=vss}
N 1480 -330 1480 -270 {lab=ck}
N 1440 -360 1420 -360 {lab=ckc}
N 1420 -360 1420 -240 {lab=ckc}
N 1420 -240 1440 -240 {lab=ckc}
N 1480 -360 1510 -360 {lab=vdd}
N 1480 -240 1510 -240 {lab=vss}
N 1480 -300 1540 -300 {lab=ck}
N 1540 -240 1540 -100 {lab=vss}
N -100 0 1580 0 {lab=vdd}
N -100 400 1580 400 {lab=vss}
N 0 0 0 110 {lab=vdd}
N 0 290 0 400 {lab=vss}
N 0 170 0 230 {lab=dda}
N -40 140 -60 140 {lab=d}
N -60 140 -60 260 {lab=d}
N -60 260 -40 260 {lab=d}
N -60 200 -90 200 {lab=d}
N 0 140 30 140 {lab=vdd}
N 0 260 30 260 {lab=vss}
N 0 200 100 200 {lab=dda}
N 160 0 160 110 {lab=vdd}
N 160 290 160 400 {lab=vss}
N 160 170 160 230 {lab=ddt}
N 120 140 100 140 {lab=dda}
N 100 140 100 260 {lab=dda}
N 100 260 120 260 {lab=dda}
N 160 140 190 140 {lab=vdd}
N 160 260 190 260 {lab=vss}
N 160 200 1260 200 {lab=ddt}
N 230 260 230 400 {lab=vss}
N 300 260 300 280 {lab=dds0}
N 300 270 360 270 {lab=dds0}
N 360 270 360 280 {lab=dds0}
N 300 340 300 400 {lab=vss}
N 360 340 360 400 {lab=vss}
N 360 310 340 310 {lab=vss}
N 460 260 460 280 {lab=dds1}
N 460 270 520 270 {lab=dds1}
N 520 270 520 280 {lab=dds1}
N 460 340 460 400 {lab=vss}
N 520 340 520 400 {lab=vss}
N 520 310 500 310 {lab=vss}
N 620 260 620 280 {lab=dds2}
N 620 270 680 270 {lab=dds2}
N 680 270 680 280 {lab=dds2}
N 620 340 620 400 {lab=vss}
N 680 340 680 400 {lab=vss}
N 680 310 660 310 {lab=vss}
N 780 260 780 280 {lab=dds3}
N 780 270 840 270 {lab=dds3}
N 840 270 840 280 {lab=dds3}
N 780 340 780 400 {lab=vss}
N 840 340 840 400 {lab=vss}
N 840 310 820 310 {lab=vss}
N 940 260 940 280 {lab=dds4}
N 940 270 1000 270 {lab=dds4}
N 1000 270 1000 280 {lab=dds4}
N 940 340 940 400 {lab=vss}
N 1000 340 1000 400 {lab=vss}
N 1000 310 980 310 {lab=vss}
N 1100 260 1100 280 {lab=dds5}
N 1100 270 1160 270 {lab=dds5}
N 1160 270 1160 280 {lab=dds5}
N 1100 340 1100 400 {lab=vss}
N 1160 340 1160 400 {lab=vss}
N 1160 310 1140 310 {lab=vss}
N 1320 0 1320 110 {lab=vdd}
N 1320 290 1320 400 {lab=vss}
N 1320 170 1320 230 {lab=ddc}
N 1280 140 1260 140 {lab=ddt}
N 1260 140 1260 260 {lab=ddt}
N 1260 260 1280 260 {lab=ddt}
N 1320 140 1350 140 {lab=vdd}
N 1320 260 1350 260 {lab=vss}
N 1320 200 1420 200 {lab=ddc}
N 1480 0 1480 110 {lab=vdd}
N 1480 290 1480 400 {lab=vss}
N 1480 170 1480 230 {lab=dd}
N 1440 140 1420 140 {lab=ddc}
N 1420 140 1420 260 {lab=ddc}
N 1420 260 1440 260 {lab=ddc}
N 1480 140 1510 140 {lab=vdd}
N 1480 260 1510 260 {lab=vss}
N 1480 200 1540 200 {lab=dd}
N 1540 260 1540 400 {lab=vss}
N 1580 0 1740 0 {lab=vdd}
N 1580 400 1740 400 {lab=vss}
N 1540 200 1600 200 {lab=dd}
N 1600 130 1600 270 {lab=dd}
N 1600 130 1640 130 {lab=dd}
N 1600 270 1640 270 {lab=dd}
N 1680 100 1680 0 {lab=vdd}
N 1680 160 1680 180 {lab=vdd}
N 1680 130 1710 130 {lab=vdd}
N 1680 300 1680 400 {lab=vss}
N 1680 240 1680 220 {lab=vss}
N 1680 270 1710 270 {lab=vss}
N -100 600 2780 600 {lab=vdd}
N -100 1200 2780 1200 {lab=vss}
N 0 600 0 650 {lab=vdd}
N 0 710 0 740 {lab=vref}
N 0 800 0 1200 {lab=vss}
N 0 725 80 725 {lab=vref}
N 80 785 80 1200 {lab=vss}
N 400 800 400 600 {lab=vdd}
N 600 800 600 600 {lab=vdd}
N 400 860 400 920 {lab=outn}
N 600 860 600 920 {lab=outp}
N 400 980 400 1010 {lab=xp}
N 600 980 600 1010 {lab=xn}
N 400 1070 400 1100 {lab=tail}
N 600 1070 600 1100 {lab=tail}
N 400 1100 600 1100 {lab=tail}
N 500 1160 500 1200 {lab=vss}
N 340 830 340 950 {lab=outp}
N 340 830 360 830 {lab=outp}
N 340 950 360 950 {lab=outp}
N 600 905 340 905 {lab=outp}
N 660 830 660 950 {lab=outn}
N 640 830 660 830 {lab=outn}
N 640 950 660 950 {lab=outn}
N 400 875 660 875 {lab=outn}
N 400 830 430 830 {lab=vdd}
N 600 830 570 830 {lab=vdd}
N 400 950 430 950 {lab=vss}
N 600 950 570 950 {lab=vss}
N 400 1040 430 1040 {lab=vss}
N 600 1040 570 1040 {lab=vss}
N 500 1130 530 1130 {lab=vss}
N 780 670 780 600 {lab=vdd}
N 780 730 780 760 {lab=outn}
N 780 700 810 700 {lab=vdd}
N 900 670 900 600 {lab=vdd}
N 900 730 900 760 {lab=outp}
N 900 700 930 700 {lab=vdd}
N 1020 670 1020 600 {lab=vdd}
N 1020 730 1020 760 {lab=xp}
N 1020 700 1050 700 {lab=vdd}
N 1140 670 1140 600 {lab=vdd}
N 1140 730 1140 760 {lab=xn}
N 1140 700 1170 700 {lab=vdd}
N 1240 780 1240 1200 {lab=vss}
N 1290 780 1290 1200 {lab=vss}
N 1400 810 1400 600 {lab=vdd}
N 1400 990 1400 1200 {lab=vss}
N 1400 870 1400 930 {lab=set}
N 1360 840 1340 840 {lab=outn}
N 1340 840 1340 960 {lab=outn}
N 1340 960 1360 960 {lab=outn}
N 1340 900 1310 900 {lab=outn}
N 1400 840 1430 840 {lab=vdd}
N 1400 960 1430 960 {lab=vss}
N 1400 900 1460 900 {lab=set}
N 1600 810 1600 600 {lab=vdd}
N 1600 990 1600 1200 {lab=vss}
N 1600 870 1600 930 {lab=rst}
N 1560 840 1540 840 {lab=outp}
N 1540 840 1540 960 {lab=outp}
N 1540 960 1560 960 {lab=outp}
N 1540 900 1510 900 {lab=outp}
N 1600 840 1630 840 {lab=vdd}
N 1600 960 1630 960 {lab=vss}
N 1600 900 1660 900 {lab=rst}
N 1800 750 1800 600 {lab=vdd}
N 1800 810 1800 820 {lab=ls}
N 1800 880 1800 920 {lab=lq}
N 1800 920 1840 920 {lab=lq}
N 1800 980 1800 1200 {lab=vss}
N 1840 980 1840 1200 {lab=vss}
N 1800 780 1830 780 {lab=vdd}
N 1800 850 1830 850 {lab=vdd}
N 1800 950 1840 950 {lab=vss}
N 2100 750 2100 600 {lab=vdd}
N 2100 810 2100 820 {lab=lsb}
N 2100 880 2100 920 {lab=lqb}
N 2100 920 2140 920 {lab=lqb}
N 2100 980 2100 1200 {lab=vss}
N 2140 980 2140 1200 {lab=vss}
N 2100 780 2130 780 {lab=vdd}
N 2100 850 2130 850 {lab=vdd}
N 2100 950 2140 950 {lab=vss}
N 2300 810 2300 600 {lab=vdd}
N 2300 990 2300 1200 {lab=vss}
N 2300 870 2300 930 {lab=qn}
N 2260 840 2240 840 {lab=lq}
N 2240 840 2240 960 {lab=lq}
N 2240 960 2260 960 {lab=lq}
N 2240 900 2210 900 {lab=lq}
N 2300 840 2330 840 {lab=vdd}
N 2300 960 2330 960 {lab=vss}
N 2300 900 2400 900 {lab=qn}
N 2460 810 2460 600 {lab=vdd}
N 2460 990 2460 1200 {lab=vss}
N 2460 870 2460 930 {lab=q}
N 2420 840 2400 840 {lab=qn}
N 2400 840 2400 960 {lab=qn}
N 2400 960 2420 960 {lab=qn}
N 2460 840 2490 840 {lab=vdd}
N 2460 960 2490 960 {lab=vss}
N 2460 900 2520 900 {lab=q}
N 2520 960 2520 1200 {lab=vss}
N 2700 810 2700 600 {lab=vdd}
N 2700 990 2700 1200 {lab=vss}
N 2700 870 2700 930 {lab=lqbn}
N 2660 840 2640 840 {lab=lqb}
N 2640 840 2640 960 {lab=lqb}
N 2640 960 2660 960 {lab=lqb}
N 2640 900 2610 900 {lab=lqb}
N 2700 840 2730 840 {lab=vdd}
N 2700 960 2730 960 {lab=vss}
N 2700 900 2740 900 {lab=lqbn}
C {lab_pin.sym} -100 -500 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -100 -100 0 0 {name=l2 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -360 0 0 {name=PCA l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 -240 0 0 {name=NCA l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -90 -300 0 0 {name=l3 sig_type=std_logic lab=clk}
C {lab_pin.sym} 30 -360 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 30 -240 0 1 {name=l5 sig_type=std_logic lab=vss}
C {lab_wire.sym} 50 -300 0 0 {name=l6 sig_type=std_logic lab=cka}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 -360 0 0 {name=PCB l=0.13u w=14u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 -240 0 0 {name=NCB l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 190 -360 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 190 -240 0 1 {name=l8 sig_type=std_logic lab=vss}
C {lab_wire.sym} 200 -300 0 0 {name=l9 sig_type=std_logic lab=ckt}
C {capa.sym} 230 -270 0 0 {name=CW1 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {sg13g2_pr/cap_cmim.sym} 300 -270 0 0 {name=CT0 model=cap_cmim w=1.6e-6 l=1.6e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 300 -190 0 0 {name=CU0 model=cap_cmim w=1.6e-6 l=1.6e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 -190 0 1 {name=MT0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 -190 0 1 {name=l10 sig_type=std_logic lab=trim[0]}
C {lab_pin.sym} 340 -190 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_wire.sym} 330 -230 0 0 {name=l12 sig_type=std_logic lab=cks0}
C {sg13g2_pr/cap_cmim.sym} 460 -270 0 0 {name=CT1 model=cap_cmim w=1.6e-6 l=1.6e-6 m=2 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 460 -190 0 0 {name=CU1 model=cap_cmim w=1.6e-6 l=1.6e-6 m=2 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 -190 0 1 {name=MT1 l=0.13u w=0.5u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 560 -190 0 1 {name=l13 sig_type=std_logic lab=trim[1]}
C {lab_pin.sym} 500 -190 0 0 {name=l14 sig_type=std_logic lab=vss}
C {lab_wire.sym} 490 -230 0 0 {name=l15 sig_type=std_logic lab=cks1}
C {sg13g2_pr/cap_cmim.sym} 620 -270 0 0 {name=CT2 model=cap_cmim w=1.6e-6 l=1.6e-6 m=4 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 620 -190 0 0 {name=CU2 model=cap_cmim w=1.6e-6 l=1.6e-6 m=4 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -190 0 1 {name=MT2 l=0.13u w=0.5u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -190 0 1 {name=l16 sig_type=std_logic lab=trim[2]}
C {lab_pin.sym} 660 -190 0 0 {name=l17 sig_type=std_logic lab=vss}
C {lab_wire.sym} 650 -230 0 0 {name=l18 sig_type=std_logic lab=cks2}
C {sg13g2_pr/cap_cmim.sym} 780 -270 0 0 {name=CT3 model=cap_cmim w=1.6e-6 l=1.6e-6 m=8 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 780 -190 0 0 {name=CU3 model=cap_cmim w=1.6e-6 l=1.6e-6 m=8 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 -190 0 1 {name=MT3 l=0.13u w=0.5u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 -190 0 1 {name=l19 sig_type=std_logic lab=trim[3]}
C {lab_pin.sym} 820 -190 0 0 {name=l20 sig_type=std_logic lab=vss}
C {lab_wire.sym} 810 -230 0 0 {name=l21 sig_type=std_logic lab=cks3}
C {sg13g2_pr/cap_cmim.sym} 940 -270 0 0 {name=CT4 model=cap_cmim w=1.6e-6 l=1.6e-6 m=16 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 940 -190 0 0 {name=CU4 model=cap_cmim w=1.6e-6 l=1.6e-6 m=16 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 -190 0 1 {name=MT4 l=0.13u w=0.5u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 -190 0 1 {name=l22 sig_type=std_logic lab=trim[4]}
C {lab_pin.sym} 980 -190 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_wire.sym} 970 -230 0 0 {name=l24 sig_type=std_logic lab=cks4}
C {sg13g2_pr/cap_cmim.sym} 1100 -270 0 0 {name=CT5 model=cap_cmim w=1.6e-6 l=1.6e-6 m=32 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1100 -190 0 0 {name=CU5 model=cap_cmim w=1.6e-6 l=1.6e-6 m=32 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 -190 0 1 {name=MT5 l=0.13u w=0.5u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 -190 0 1 {name=l25 sig_type=std_logic lab=trim[5]}
C {lab_pin.sym} 1140 -190 0 0 {name=l26 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1130 -230 0 0 {name=l27 sig_type=std_logic lab=cks5}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -360 0 0 {name=PCC l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -240 0 0 {name=NCC l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1350 -360 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1350 -240 0 1 {name=l29 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1370 -300 0 0 {name=l30 sig_type=std_logic lab=ckc}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 -360 0 0 {name=PCD l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 -240 0 0 {name=NCD l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1510 -360 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1510 -240 0 1 {name=l32 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1540 -300 0 1 {name=l33 sig_type=std_logic lab=ck}
C {capa.sym} 1540 -270 0 0 {name=CW2 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -100 0 0 0 {name=l201 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -100 400 0 0 {name=l202 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 140 0 0 {name=PDA l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 260 0 0 {name=NDA l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -90 200 0 0 {name=l203 sig_type=std_logic lab=d}
C {lab_pin.sym} 30 140 0 1 {name=l204 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 30 260 0 1 {name=l205 sig_type=std_logic lab=vss}
C {lab_wire.sym} 50 200 0 0 {name=l206 sig_type=std_logic lab=dda}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 140 0 0 {name=PDB l=0.13u w=14u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 260 0 0 {name=NDB l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 190 140 0 1 {name=l207 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 190 260 0 1 {name=l208 sig_type=std_logic lab=vss}
C {lab_wire.sym} 200 200 0 0 {name=l209 sig_type=std_logic lab=ddt}
C {capa.sym} 230 230 0 0 {name=CW3 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {sg13g2_pr/cap_cmim.sym} 300 230 0 0 {name=CR0 model=cap_cmim w=1.6e-6 l=1.6e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 300 310 0 0 {name=CQ0 model=cap_cmim w=1.6e-6 l=1.6e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 310 0 1 {name=MR0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 310 0 1 {name=l210 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 310 0 0 {name=l211 sig_type=std_logic lab=vss}
C {lab_wire.sym} 330 270 0 0 {name=l212 sig_type=std_logic lab=dds0}
C {sg13g2_pr/cap_cmim.sym} 460 230 0 0 {name=CR1 model=cap_cmim w=1.6e-6 l=1.6e-6 m=2 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 460 310 0 0 {name=CQ1 model=cap_cmim w=1.6e-6 l=1.6e-6 m=2 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 310 0 1 {name=MR1 l=0.13u w=0.5u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 560 310 0 1 {name=l213 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 310 0 0 {name=l214 sig_type=std_logic lab=vss}
C {lab_wire.sym} 490 270 0 0 {name=l215 sig_type=std_logic lab=dds1}
C {sg13g2_pr/cap_cmim.sym} 620 230 0 0 {name=CR2 model=cap_cmim w=1.6e-6 l=1.6e-6 m=4 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 620 310 0 0 {name=CQ2 model=cap_cmim w=1.6e-6 l=1.6e-6 m=4 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 310 0 1 {name=MR2 l=0.13u w=0.5u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 310 0 1 {name=l216 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 310 0 0 {name=l217 sig_type=std_logic lab=vss}
C {lab_wire.sym} 650 270 0 0 {name=l218 sig_type=std_logic lab=dds2}
C {sg13g2_pr/cap_cmim.sym} 780 230 0 0 {name=CR3 model=cap_cmim w=1.6e-6 l=1.6e-6 m=8 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 780 310 0 0 {name=CQ3 model=cap_cmim w=1.6e-6 l=1.6e-6 m=8 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 310 0 1 {name=MR3 l=0.13u w=0.5u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 310 0 1 {name=l219 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 310 0 0 {name=l220 sig_type=std_logic lab=vss}
C {lab_wire.sym} 810 270 0 0 {name=l221 sig_type=std_logic lab=dds3}
C {sg13g2_pr/cap_cmim.sym} 940 230 0 0 {name=CR4 model=cap_cmim w=1.6e-6 l=1.6e-6 m=16 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 940 310 0 0 {name=CQ4 model=cap_cmim w=1.6e-6 l=1.6e-6 m=16 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 310 0 1 {name=MR4 l=0.13u w=0.5u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 310 0 1 {name=l222 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 310 0 0 {name=l223 sig_type=std_logic lab=vss}
C {lab_wire.sym} 970 270 0 0 {name=l224 sig_type=std_logic lab=dds4}
C {sg13g2_pr/cap_cmim.sym} 1100 230 0 0 {name=CR5 model=cap_cmim w=1.6e-6 l=1.6e-6 m=32 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1100 310 0 0 {name=CQ5 model=cap_cmim w=1.6e-6 l=1.6e-6 m=32 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 310 0 1 {name=MR5 l=0.13u w=0.5u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 310 0 1 {name=l225 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1140 310 0 0 {name=l226 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1130 270 0 0 {name=l227 sig_type=std_logic lab=dds5}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 140 0 0 {name=PDC l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 260 0 0 {name=NDC l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1350 140 0 1 {name=l228 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1350 260 0 1 {name=l229 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1370 200 0 0 {name=l230 sig_type=std_logic lab=ddc}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 140 0 0 {name=PDD l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 260 0 0 {name=NDD l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1510 140 0 1 {name=l231 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1510 260 0 1 {name=l232 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1540 200 0 1 {name=l233 sig_type=std_logic lab=dd}
C {capa.sym} 1540 230 0 0 {name=CW4 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 130 0 0 {name=MD2 l=0.13u w=1u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 180 0 1 {name=l250 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1710 130 0 1 {name=l251 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 270 0 0 {name=MD1 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 220 0 1 {name=l252 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1710 270 0 1 {name=l253 sig_type=std_logic lab=vss}
C {lab_pin.sym} -100 600 0 0 {name=l401 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -100 1200 0 0 {name=l402 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 0 680 0 0 {name=RV1 w=0.5e-6 l=11.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 770 0 0 {name=RV2 w=0.5e-6 l=46.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 80 755 0 0 {name=CV model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_wire.sym} 40 725 0 0 {name=l403 sig_type=std_logic lab=vref}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 830 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 830 0 1 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 950 0 0 {name=M4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 950 0 1 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 1040 0 0 {name=M2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 1040 0 1 {name=M3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 1130 0 0 {name=M1 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 1040 0 0 {name=l404 sig_type=std_logic lab=dd}
C {lab_pin.sym} 640 1040 0 1 {name=l405 sig_type=std_logic lab=vref}
C {lab_pin.sym} 460 1130 0 0 {name=l406 sig_type=std_logic lab=ck}
C {lab_pin.sym} 430 830 0 1 {name=l407 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 570 830 0 0 {name=l408 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 430 950 0 1 {name=l409 sig_type=std_logic lab=vss}
C {lab_pin.sym} 570 950 0 0 {name=l410 sig_type=std_logic lab=vss}
C {lab_pin.sym} 430 1040 0 1 {name=l411 sig_type=std_logic lab=vss}
C {lab_pin.sym} 570 1040 0 0 {name=l412 sig_type=std_logic lab=vss}
C {lab_pin.sym} 530 1130 0 1 {name=l413 sig_type=std_logic lab=vss}
C {lab_wire.sym} 400 912 0 0 {name=l414 sig_type=std_logic lab=outn}
C {lab_wire.sym} 600 865 0 0 {name=l415 sig_type=std_logic lab=outp}
C {lab_wire.sym} 400 995 0 0 {name=l416 sig_type=std_logic lab=xp}
C {lab_wire.sym} 600 995 0 0 {name=l417 sig_type=std_logic lab=xn}
C {lab_wire.sym} 450 1100 0 0 {name=l418 sig_type=std_logic lab=tail}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 700 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 700 0 0 {name=l419 sig_type=std_logic lab=ck}
C {lab_pin.sym} 810 700 0 1 {name=l420 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 760 0 1 {name=l421 sig_type=std_logic lab=outn}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 700 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 700 0 0 {name=l422 sig_type=std_logic lab=ck}
C {lab_pin.sym} 930 700 0 1 {name=l423 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 900 760 0 1 {name=l424 sig_type=std_logic lab=outp}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 700 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 700 0 0 {name=l425 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1050 700 0 1 {name=l426 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 760 0 1 {name=l427 sig_type=std_logic lab=xp}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 700 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 700 0 0 {name=l428 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1170 700 0 1 {name=l429 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1140 760 0 1 {name=l430 sig_type=std_logic lab=xn}
C {capa.sym} 1240 750 0 0 {name=CW5 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1240 720 0 0 {name=l431 sig_type=std_logic lab=outp}
C {capa.sym} 1290 750 0 0 {name=CW6 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1290 720 0 1 {name=l432 sig_type=std_logic lab=outn}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 840 0 0 {name=PSN l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 960 0 0 {name=NSN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1310 900 0 0 {name=l433 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1430 840 0 1 {name=l434 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1430 960 0 1 {name=l435 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1460 900 0 1 {name=l436 sig_type=std_logic lab=set}
C {sg13g2_pr/sg13_lv_pmos.sym} 1580 840 0 0 {name=PSP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 960 0 0 {name=NSP l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1510 900 0 0 {name=l437 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1630 840 0 1 {name=l438 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1630 960 0 1 {name=l439 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 900 0 1 {name=l440 sig_type=std_logic lab=rst}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 780 0 0 {name=MS3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 850 0 0 {name=MS4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 950 0 0 {name=MS1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 950 0 1 {name=MS2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1760 780 0 0 {name=l441 sig_type=std_logic lab=rst}
C {lab_pin.sym} 1760 850 0 0 {name=l442 sig_type=std_logic lab=lqb}
C {lab_pin.sym} 1760 950 0 0 {name=l443 sig_type=std_logic lab=rst}
C {lab_pin.sym} 1880 950 0 1 {name=l444 sig_type=std_logic lab=lqb}
C {lab_pin.sym} 1830 780 0 1 {name=l445 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1830 850 0 1 {name=l446 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 950 0 0 {name=l447 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1800 815 0 0 {name=l448 sig_type=std_logic lab=ls}
C {lab_wire.sym} 1800 900 0 0 {name=l449 sig_type=std_logic lab=lq}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 780 0 0 {name=MS7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 850 0 0 {name=MS8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 950 0 0 {name=MS5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 950 0 1 {name=MS6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2060 780 0 0 {name=l450 sig_type=std_logic lab=set}
C {lab_pin.sym} 2060 850 0 0 {name=l451 sig_type=std_logic lab=lq}
C {lab_pin.sym} 2060 950 0 0 {name=l452 sig_type=std_logic lab=set}
C {lab_pin.sym} 2180 950 0 1 {name=l453 sig_type=std_logic lab=lq}
C {lab_pin.sym} 2130 780 0 1 {name=l454 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2130 850 0 1 {name=l455 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 950 0 0 {name=l456 sig_type=std_logic lab=vss}
C {lab_wire.sym} 2100 815 0 0 {name=l457 sig_type=std_logic lab=lsb}
C {lab_wire.sym} 2100 900 0 0 {name=l458 sig_type=std_logic lab=lqb}
C {sg13g2_pr/sg13_lv_pmos.sym} 2280 840 0 0 {name=PQ1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 960 0 0 {name=NQ1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2210 900 0 0 {name=l459 sig_type=std_logic lab=lq}
C {lab_pin.sym} 2330 840 0 1 {name=l460 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2330 960 0 1 {name=l461 sig_type=std_logic lab=vss}
C {lab_wire.sym} 2350 900 0 0 {name=l462 sig_type=std_logic lab=qn}
C {sg13g2_pr/sg13_lv_pmos.sym} 2440 840 0 0 {name=Q3P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2440 960 0 0 {name=Q3N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2490 840 0 1 {name=l463 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2490 960 0 1 {name=l464 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2520 900 0 1 {name=l465 sig_type=std_logic lab=q}
C {capa.sym} 2520 930 0 0 {name=CW7 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {sg13g2_pr/sg13_lv_pmos.sym} 2680 840 0 0 {name=PQ2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2680 960 0 0 {name=NQ2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2610 900 0 0 {name=l466 sig_type=std_logic lab=lqb}
C {lab_pin.sym} 2730 840 0 1 {name=l467 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2730 960 0 1 {name=l468 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2740 900 0 1 {name=l469 sig_type=std_logic lab=lqbn}
