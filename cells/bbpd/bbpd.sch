v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {W 2u: drives the 18 um trim driver} 260 50 0 0 0.2 0.2 {}
T {W 4u: PMOS twice the NMOS} 680 50 0 0 0.2 0.2 {}
T {W 4u: falling edge unused} 1100 50 0 0 0.2 0.2 {}
T {W 14u: 0.67 ps per code at typical} 1520 50 0 0 0.2 0.2 {}
T {1 units of 4 fF, bit 0} 1940 50 0 0 0.2 0.2 {}
T {1 units: halves the switched step} 2360 50 0 0 0.2 0.2 {}
T {1 x 0.5u: on resistance well below the driver} 260 230 0 0 0.2 0.2 {}
T {2 units of 4 fF, bit 1} 680 230 0 0 0.2 0.2 {}
T {2 units: halves the switched step} 1100 230 0 0 0.2 0.2 {}
T {2 x 0.5u: on resistance well below the driver} 1520 230 0 0 0.2 0.2 {}
T {4 units of 4 fF, bit 2} 1940 230 0 0 0.2 0.2 {}
T {4 units: halves the switched step} 2360 230 0 0 0.2 0.2 {}
T {4 x 0.5u: on resistance well below the driver} 260 410 0 0 0.2 0.2 {}
T {8 units of 4 fF, bit 3} 680 410 0 0 0.2 0.2 {}
T {8 units: halves the switched step} 1100 410 0 0 0.2 0.2 {}
T {8 x 0.5u: on resistance well below the driver} 1520 410 0 0 0.2 0.2 {}
T {16 units of 4 fF, bit 4} 1940 410 0 0 0.2 0.2 {}
T {16 units: halves the switched step} 2360 410 0 0 0.2 0.2 {}
T {16 x 0.5u: on resistance well below the driver} 260 590 0 0 0.2 0.2 {}
T {32 units of 4 fF, bit 5} 680 590 0 0 0.2 0.2 {}
T {32 units: halves the switched step} 1100 590 0 0 0.2 0.2 {}
T {32 x 0.5u: on resistance well below the driver} 1520 590 0 0 0.2 0.2 {}
T {W 2u: sharpens the slow trim-node edge} 1940 590 0 0 0.2 0.2 {}
T {W 4u: PMOS twice the NMOS} 2360 590 0 0 0.2 0.2 {}
T {W 4u: drives the latch clock} 260 770 0 0 0.2 0.2 {}
T {W 8u: about 20 ps into 20 fF} 680 770 0 0 0.2 0.2 {}
T {wire load estimate, 20 um} 1100 770 0 0 0.2 0.2 {}
T {wire load estimate, 20 um} 1520 770 0 0 0.2 0.2 {}
T {W 2u: matches the clock path} 1940 770 0 0 0.2 0.2 {}
T {W 4u: matches the clock path} 2360 770 0 0 0.2 0.2 {}
T {W 4u: matches the clock path} 260 950 0 0 0.2 0.2 {}
T {W 14u: matches the clock path} 680 950 0 0 0.2 0.2 {}
T {replica of bit 0} 1100 950 0 0 0.2 0.2 {}
T {replica of bit 0} 1520 950 0 0 0.2 0.2 {}
T {replica switch, code 32} 1940 950 0 0 0.2 0.2 {}
T {replica of bit 1} 2360 950 0 0 0.2 0.2 {}
T {replica of bit 1} 260 1130 0 0 0.2 0.2 {}
T {replica switch, code 32} 680 1130 0 0 0.2 0.2 {}
T {replica of bit 2} 1100 1130 0 0 0.2 0.2 {}
T {replica of bit 2} 1520 1130 0 0 0.2 0.2 {}
T {replica switch, code 32} 1940 1130 0 0 0.2 0.2 {}
T {replica of bit 3} 2360 1130 0 0 0.2 0.2 {}
T {replica of bit 3} 260 1310 0 0 0.2 0.2 {}
T {replica switch, code 32} 680 1310 0 0 0.2 0.2 {}
T {replica of bit 4} 1100 1310 0 0 0.2 0.2 {}
T {replica of bit 4} 1520 1310 0 0 0.2 0.2 {}
T {replica switch, code 32} 1940 1310 0 0 0.2 0.2 {}
T {replica of bit 5} 2360 1310 0 0 0.2 0.2 {}
T {replica of bit 5} 260 1490 0 0 0.2 0.2 {}
T {replica switch, code 32} 680 1490 0 0 0.2 0.2 {}
T {W 2u: matches the clock path} 1100 1490 0 0 0.2 0.2 {}
T {W 4u: matches the clock path} 1520 1490 0 0 0.2 0.2 {}
T {W 4u: matches the clock path} 1940 1490 0 0 0.2 0.2 {}
T {W 8u: matches the clock path} 2360 1490 0 0 0.2 0.2 {}
T {wire load estimate, 20 um} 260 1670 0 0 0.2 0.2 {}
T {wire load estimate, 20 um} 680 1670 0 0 0.2 0.2 {}
T {dummy of the tail gate} 1100 1670 0 0 0.2 0.2 {}
T {dummy of the precharge gates} 1520 1670 0 0 0.2 0.2 {}
T {6.0 k: upper leg of the threshold divider} 1940 1670 0 0 0.2 0.2 {}
T {24.0 k: lower leg of the threshold divider} 2360 1670 0 0 0.2 0.2 {}
T {54 fF: holds vref against kickback} 260 1850 0 0 0.2 0.2 {}
T {W 8u: tail, fast regeneration} 680 1850 0 0 0.2 0.2 {}
T {W 4u: input pair} 1100 1850 0 0 0.2 0.2 {}
T {W 4u: input pair} 1520 1850 0 0 0.2 0.2 {}
T {W 2u: cross-coupled NMOS} 1940 1850 0 0 0.2 0.2 {}
T {W 2u: cross-coupled NMOS} 2360 1850 0 0 0.2 0.2 {}
T {W 1u: cross-coupled PMOS} 260 2030 0 0 0.2 0.2 {}
T {W 1u: cross-coupled PMOS} 680 2030 0 0 0.2 0.2 {}
T {W 1u: precharge} 1100 2030 0 0 0.2 0.2 {}
T {W 1u: precharge} 1520 2030 0 0 0.2 0.2 {}
T {W 0.5u: precharge of the inner node} 1940 2030 0 0 0.2 0.2 {}
T {W 0.5u: precharge of the inner node} 2360 2030 0 0 0.2 0.2 {}
T {wire load estimate, 6 um} 260 2210 0 0 0.2 0.2 {}
T {wire load estimate, 6 um} 680 2210 0 0 0.2 0.2 {}
T {W 1u: same load on both latch outputs} 1100 2210 0 0 0.2 0.2 {}
T {W 2u: PMOS twice the NMOS} 1520 2210 0 0 0.2 0.2 {}
T {W 1u: same load on both latch outputs} 1940 2210 0 0 0.2 0.2 {}
T {W 2u: PMOS twice the NMOS} 2360 2210 0 0 0.2 0.2 {}
T {W 1u: NOR, q side} 260 2390 0 0 0.2 0.2 {}
T {W 1u: NOR, q side} 680 2390 0 0 0.2 0.2 {}
T {W 2u: NOR, q side} 1100 2390 0 0 0.2 0.2 {}
T {W 2u: NOR, q side} 1520 2390 0 0 0.2 0.2 {}
T {W 1u: NOR, inverted side} 1940 2390 0 0 0.2 0.2 {}
T {W 1u: NOR, inverted side} 2360 2390 0 0 0.2 0.2 {}
T {W 2u: NOR, inverted side} 260 2570 0 0 0.2 0.2 {}
T {W 2u: NOR, inverted side} 680 2570 0 0 0.2 0.2 {}
T {W 0.5u: light load on the latch} 1100 2570 0 0 0.2 0.2 {}
T {W 1u: PMOS twice the NMOS} 1520 2570 0 0 0.2 0.2 {}
T {dummy, balances the latch} 1940 2570 0 0 0.2 0.2 {}
T {dummy, balances the latch} 2360 2570 0 0 0.2 0.2 {}
T {W 2u: drives a flop input and wire} 260 2750 0 0 0.2 0.2 {}
T {W 1u: drives a flop input and wire} 680 2750 0 0 0.2 0.2 {}
T {wire load estimate, 15 um} 1100 2750 0 0 0.2 0.2 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -280 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -260 0 0 {name=p3 lab=d}
C {ipin.sym} -400 -240 0 0 {name=p4 lab=clk}
C {ipin.sym} -400 -220 0 0 {name=p5 lab=trim[5:0]}
C {opin.sym} -400 -200 0 0 {name=p6 lab=q}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=NCA l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 70 0 0 {name=l1 lab=cka}
C {lab_pin.sym} 180 100 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 220 130 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 220 100 0 0 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 100 0 0 {name=PCA l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 130 0 0 {name=l5 lab=cka}
C {lab_pin.sym} 600 100 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 640 70 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 640 100 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 100 0 0 {name=NCB l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 70 0 0 {name=l9 lab=ckt}
C {lab_pin.sym} 1020 100 0 0 {name=l10 lab=cka}
C {lab_pin.sym} 1060 130 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 1060 100 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 100 0 0 {name=PCB l=0.13u w=14u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 130 0 0 {name=l13 lab=ckt}
C {lab_pin.sym} 1440 100 0 0 {name=l14 lab=cka}
C {lab_pin.sym} 1480 70 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 1480 100 0 0 {name=l16 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1880 100 0 0 {name=CT0 model=cap_cmim w=1.6e-6 l=1.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1880 70 0 0 {name=l17 lab=ckt}
C {lab_pin.sym} 1880 130 0 0 {name=l18 lab=cks0}
C {sg13g2_pr/cap_cmim.sym} 2300 100 0 0 {name=CU0 model=cap_cmim w=1.6e-6 l=1.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2300 70 0 0 {name=l19 lab=cks0}
C {lab_pin.sym} 2300 130 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 280 0 0 {name=MT0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 250 0 0 {name=l21 lab=cks0}
C {lab_pin.sym} 180 280 0 0 {name=l22 lab=trim[0]}
C {lab_pin.sym} 220 310 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 220 280 0 0 {name=l24 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 620 280 0 0 {name=CT1 model=cap_cmim w=1.6e-6 l=1.6e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 620 250 0 0 {name=l25 lab=ckt}
C {lab_pin.sym} 620 310 0 0 {name=l26 lab=cks1}
C {sg13g2_pr/cap_cmim.sym} 1040 280 0 0 {name=CU1 model=cap_cmim w=1.6e-6 l=1.6e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 1040 250 0 0 {name=l27 lab=cks1}
C {lab_pin.sym} 1040 310 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 280 0 0 {name=MT1 l=0.13u w=0.5u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 250 0 0 {name=l29 lab=cks1}
C {lab_pin.sym} 1440 280 0 0 {name=l30 lab=trim[1]}
C {lab_pin.sym} 1480 310 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 1480 280 0 0 {name=l32 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1880 280 0 0 {name=CT2 model=cap_cmim w=1.6e-6 l=1.6e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 1880 250 0 0 {name=l33 lab=ckt}
C {lab_pin.sym} 1880 310 0 0 {name=l34 lab=cks2}
C {sg13g2_pr/cap_cmim.sym} 2300 280 0 0 {name=CU2 model=cap_cmim w=1.6e-6 l=1.6e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 2300 250 0 0 {name=l35 lab=cks2}
C {lab_pin.sym} 2300 310 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 460 0 0 {name=MT2 l=0.13u w=0.5u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 430 0 0 {name=l37 lab=cks2}
C {lab_pin.sym} 180 460 0 0 {name=l38 lab=trim[2]}
C {lab_pin.sym} 220 490 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 220 460 0 0 {name=l40 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 620 460 0 0 {name=CT3 model=cap_cmim w=1.6e-6 l=1.6e-6 m=8 spiceprefix=X}
C {lab_pin.sym} 620 430 0 0 {name=l41 lab=ckt}
C {lab_pin.sym} 620 490 0 0 {name=l42 lab=cks3}
C {sg13g2_pr/cap_cmim.sym} 1040 460 0 0 {name=CU3 model=cap_cmim w=1.6e-6 l=1.6e-6 m=8 spiceprefix=X}
C {lab_pin.sym} 1040 430 0 0 {name=l43 lab=cks3}
C {lab_pin.sym} 1040 490 0 0 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 460 0 0 {name=MT3 l=0.13u w=0.5u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 430 0 0 {name=l45 lab=cks3}
C {lab_pin.sym} 1440 460 0 0 {name=l46 lab=trim[3]}
C {lab_pin.sym} 1480 490 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1480 460 0 0 {name=l48 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1880 460 0 0 {name=CT4 model=cap_cmim w=1.6e-6 l=1.6e-6 m=16 spiceprefix=X}
C {lab_pin.sym} 1880 430 0 0 {name=l49 lab=ckt}
C {lab_pin.sym} 1880 490 0 0 {name=l50 lab=cks4}
C {sg13g2_pr/cap_cmim.sym} 2300 460 0 0 {name=CU4 model=cap_cmim w=1.6e-6 l=1.6e-6 m=16 spiceprefix=X}
C {lab_pin.sym} 2300 430 0 0 {name=l51 lab=cks4}
C {lab_pin.sym} 2300 490 0 0 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 640 0 0 {name=MT4 l=0.13u w=0.5u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 610 0 0 {name=l53 lab=cks4}
C {lab_pin.sym} 180 640 0 0 {name=l54 lab=trim[4]}
C {lab_pin.sym} 220 670 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 220 640 0 0 {name=l56 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 620 640 0 0 {name=CT5 model=cap_cmim w=1.6e-6 l=1.6e-6 m=32 spiceprefix=X}
C {lab_pin.sym} 620 610 0 0 {name=l57 lab=ckt}
C {lab_pin.sym} 620 670 0 0 {name=l58 lab=cks5}
C {sg13g2_pr/cap_cmim.sym} 1040 640 0 0 {name=CU5 model=cap_cmim w=1.6e-6 l=1.6e-6 m=32 spiceprefix=X}
C {lab_pin.sym} 1040 610 0 0 {name=l59 lab=cks5}
C {lab_pin.sym} 1040 670 0 0 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 640 0 0 {name=MT5 l=0.13u w=0.5u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 610 0 0 {name=l61 lab=cks5}
C {lab_pin.sym} 1440 640 0 0 {name=l62 lab=trim[5]}
C {lab_pin.sym} 1480 670 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1480 640 0 0 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 640 0 0 {name=NCC l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 610 0 0 {name=l65 lab=ckc}
C {lab_pin.sym} 1860 640 0 0 {name=l66 lab=ckt}
C {lab_pin.sym} 1900 670 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 1900 640 0 0 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 640 0 0 {name=PCC l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 670 0 0 {name=l69 lab=ckc}
C {lab_pin.sym} 2280 640 0 0 {name=l70 lab=ckt}
C {lab_pin.sym} 2320 610 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 2320 640 0 0 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 820 0 0 {name=NCD l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 790 0 0 {name=l73 lab=ck}
C {lab_pin.sym} 180 820 0 0 {name=l74 lab=ckc}
C {lab_pin.sym} 220 850 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 220 820 0 0 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 820 0 0 {name=PCD l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 850 0 0 {name=l77 lab=ck}
C {lab_pin.sym} 600 820 0 0 {name=l78 lab=ckc}
C {lab_pin.sym} 640 790 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 640 820 0 0 {name=l80 lab=vdd}
C {capa.sym} 1040 820 0 0 {name=CW1 m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 1040 790 0 0 {name=l81 lab=ckt}
C {lab_pin.sym} 1040 850 0 0 {name=l82 lab=vss}
C {capa.sym} 1460 820 0 0 {name=CW2 m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 1460 790 0 0 {name=l83 lab=ck}
C {lab_pin.sym} 1460 850 0 0 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 820 0 0 {name=NDA l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 790 0 0 {name=l85 lab=dda}
C {lab_pin.sym} 1860 820 0 0 {name=l86 lab=d}
C {lab_pin.sym} 1900 850 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 1900 820 0 0 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 820 0 0 {name=PDA l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 850 0 0 {name=l89 lab=dda}
C {lab_pin.sym} 2280 820 0 0 {name=l90 lab=d}
C {lab_pin.sym} 2320 790 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 2320 820 0 0 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1000 0 0 {name=NDB l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 970 0 0 {name=l93 lab=ddt}
C {lab_pin.sym} 180 1000 0 0 {name=l94 lab=dda}
C {lab_pin.sym} 220 1030 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 220 1000 0 0 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 1000 0 0 {name=PDB l=0.13u w=14u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 1030 0 0 {name=l97 lab=ddt}
C {lab_pin.sym} 600 1000 0 0 {name=l98 lab=dda}
C {lab_pin.sym} 640 970 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 640 1000 0 0 {name=l100 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1040 1000 0 0 {name=CR0 model=cap_cmim w=1.6e-6 l=1.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1040 970 0 0 {name=l101 lab=ddt}
C {lab_pin.sym} 1040 1030 0 0 {name=l102 lab=dds0}
C {sg13g2_pr/cap_cmim.sym} 1460 1000 0 0 {name=CQ0 model=cap_cmim w=1.6e-6 l=1.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1460 970 0 0 {name=l103 lab=dds0}
C {lab_pin.sym} 1460 1030 0 0 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 1000 0 0 {name=MR0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 970 0 0 {name=l105 lab=dds0}
C {lab_pin.sym} 1860 1000 0 0 {name=l106 lab=vss}
C {lab_pin.sym} 1900 1030 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 1900 1000 0 0 {name=l108 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2300 1000 0 0 {name=CR1 model=cap_cmim w=1.6e-6 l=1.6e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 2300 970 0 0 {name=l109 lab=ddt}
C {lab_pin.sym} 2300 1030 0 0 {name=l110 lab=dds1}
C {sg13g2_pr/cap_cmim.sym} 200 1180 0 0 {name=CQ1 model=cap_cmim w=1.6e-6 l=1.6e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 200 1150 0 0 {name=l111 lab=dds1}
C {lab_pin.sym} 200 1210 0 0 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 1180 0 0 {name=MR1 l=0.13u w=0.5u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 1150 0 0 {name=l113 lab=dds1}
C {lab_pin.sym} 600 1180 0 0 {name=l114 lab=vss}
C {lab_pin.sym} 640 1210 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 640 1180 0 0 {name=l116 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1040 1180 0 0 {name=CR2 model=cap_cmim w=1.6e-6 l=1.6e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 1040 1150 0 0 {name=l117 lab=ddt}
C {lab_pin.sym} 1040 1210 0 0 {name=l118 lab=dds2}
C {sg13g2_pr/cap_cmim.sym} 1460 1180 0 0 {name=CQ2 model=cap_cmim w=1.6e-6 l=1.6e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 1460 1150 0 0 {name=l119 lab=dds2}
C {lab_pin.sym} 1460 1210 0 0 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 1180 0 0 {name=MR2 l=0.13u w=0.5u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 1150 0 0 {name=l121 lab=dds2}
C {lab_pin.sym} 1860 1180 0 0 {name=l122 lab=vss}
C {lab_pin.sym} 1900 1210 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 1900 1180 0 0 {name=l124 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2300 1180 0 0 {name=CR3 model=cap_cmim w=1.6e-6 l=1.6e-6 m=8 spiceprefix=X}
C {lab_pin.sym} 2300 1150 0 0 {name=l125 lab=ddt}
C {lab_pin.sym} 2300 1210 0 0 {name=l126 lab=dds3}
C {sg13g2_pr/cap_cmim.sym} 200 1360 0 0 {name=CQ3 model=cap_cmim w=1.6e-6 l=1.6e-6 m=8 spiceprefix=X}
C {lab_pin.sym} 200 1330 0 0 {name=l127 lab=dds3}
C {lab_pin.sym} 200 1390 0 0 {name=l128 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 1360 0 0 {name=MR3 l=0.13u w=0.5u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 1330 0 0 {name=l129 lab=dds3}
C {lab_pin.sym} 600 1360 0 0 {name=l130 lab=vss}
C {lab_pin.sym} 640 1390 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 640 1360 0 0 {name=l132 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1040 1360 0 0 {name=CR4 model=cap_cmim w=1.6e-6 l=1.6e-6 m=16 spiceprefix=X}
C {lab_pin.sym} 1040 1330 0 0 {name=l133 lab=ddt}
C {lab_pin.sym} 1040 1390 0 0 {name=l134 lab=dds4}
C {sg13g2_pr/cap_cmim.sym} 1460 1360 0 0 {name=CQ4 model=cap_cmim w=1.6e-6 l=1.6e-6 m=16 spiceprefix=X}
C {lab_pin.sym} 1460 1330 0 0 {name=l135 lab=dds4}
C {lab_pin.sym} 1460 1390 0 0 {name=l136 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 1360 0 0 {name=MR4 l=0.13u w=0.5u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 1330 0 0 {name=l137 lab=dds4}
C {lab_pin.sym} 1860 1360 0 0 {name=l138 lab=vss}
C {lab_pin.sym} 1900 1390 0 0 {name=l139 lab=vss}
C {lab_pin.sym} 1900 1360 0 0 {name=l140 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2300 1360 0 0 {name=CR5 model=cap_cmim w=1.6e-6 l=1.6e-6 m=32 spiceprefix=X}
C {lab_pin.sym} 2300 1330 0 0 {name=l141 lab=ddt}
C {lab_pin.sym} 2300 1390 0 0 {name=l142 lab=dds5}
C {sg13g2_pr/cap_cmim.sym} 200 1540 0 0 {name=CQ5 model=cap_cmim w=1.6e-6 l=1.6e-6 m=32 spiceprefix=X}
C {lab_pin.sym} 200 1510 0 0 {name=l143 lab=dds5}
C {lab_pin.sym} 200 1570 0 0 {name=l144 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 1540 0 0 {name=MR5 l=0.13u w=0.5u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 1510 0 0 {name=l145 lab=dds5}
C {lab_pin.sym} 600 1540 0 0 {name=l146 lab=vdd}
C {lab_pin.sym} 640 1570 0 0 {name=l147 lab=vss}
C {lab_pin.sym} 640 1540 0 0 {name=l148 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1540 0 0 {name=NDC l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1510 0 0 {name=l149 lab=ddc}
C {lab_pin.sym} 1020 1540 0 0 {name=l150 lab=ddt}
C {lab_pin.sym} 1060 1570 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 1060 1540 0 0 {name=l152 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 1540 0 0 {name=PDC l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 1570 0 0 {name=l153 lab=ddc}
C {lab_pin.sym} 1440 1540 0 0 {name=l154 lab=ddt}
C {lab_pin.sym} 1480 1510 0 0 {name=l155 lab=vdd}
C {lab_pin.sym} 1480 1540 0 0 {name=l156 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 1540 0 0 {name=NDD l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 1510 0 0 {name=l157 lab=dd}
C {lab_pin.sym} 1860 1540 0 0 {name=l158 lab=ddc}
C {lab_pin.sym} 1900 1570 0 0 {name=l159 lab=vss}
C {lab_pin.sym} 1900 1540 0 0 {name=l160 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 1540 0 0 {name=PDD l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 1570 0 0 {name=l161 lab=dd}
C {lab_pin.sym} 2280 1540 0 0 {name=l162 lab=ddc}
C {lab_pin.sym} 2320 1510 0 0 {name=l163 lab=vdd}
C {lab_pin.sym} 2320 1540 0 0 {name=l164 lab=vdd}
C {capa.sym} 200 1720 0 0 {name=CW3 m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 200 1690 0 0 {name=l165 lab=ddt}
C {lab_pin.sym} 200 1750 0 0 {name=l166 lab=vss}
C {capa.sym} 620 1720 0 0 {name=CW4 m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 620 1690 0 0 {name=l167 lab=dd}
C {lab_pin.sym} 620 1750 0 0 {name=l168 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1720 0 0 {name=MD1 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1690 0 0 {name=l169 lab=vss}
C {lab_pin.sym} 1020 1720 0 0 {name=l170 lab=dd}
C {lab_pin.sym} 1060 1750 0 0 {name=l171 lab=vss}
C {lab_pin.sym} 1060 1720 0 0 {name=l172 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 1720 0 0 {name=MD2 l=0.13u w=1u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 1750 0 0 {name=l173 lab=vdd}
C {lab_pin.sym} 1440 1720 0 0 {name=l174 lab=dd}
C {lab_pin.sym} 1480 1690 0 0 {name=l175 lab=vdd}
C {lab_pin.sym} 1480 1720 0 0 {name=l176 lab=vdd}
C {sg13g2_pr/rppd.sym} 1880 1720 0 0 {name=RV1 w=0.5e-6 l=11.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1880 1690 0 0 {name=l177 lab=vdd}
C {lab_pin.sym} 1880 1750 0 0 {name=l178 lab=vref}
C {sg13g2_pr/rppd.sym} 2300 1720 0 0 {name=RV2 w=0.5e-6 l=46.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2300 1690 0 0 {name=l179 lab=vref}
C {lab_pin.sym} 2300 1750 0 0 {name=l180 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 200 1900 0 0 {name=CV model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 1870 0 0 {name=l181 lab=vref}
C {lab_pin.sym} 200 1930 0 0 {name=l182 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 1900 0 0 {name=M1 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 1870 0 0 {name=l183 lab=tail}
C {lab_pin.sym} 600 1900 0 0 {name=l184 lab=ck}
C {lab_pin.sym} 640 1930 0 0 {name=l185 lab=vss}
C {lab_pin.sym} 640 1900 0 0 {name=l186 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1900 0 0 {name=M2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1870 0 0 {name=l187 lab=xp}
C {lab_pin.sym} 1020 1900 0 0 {name=l188 lab=dd}
C {lab_pin.sym} 1060 1930 0 0 {name=l189 lab=tail}
C {lab_pin.sym} 1060 1900 0 0 {name=l190 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 1900 0 0 {name=M3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 1870 0 0 {name=l191 lab=xn}
C {lab_pin.sym} 1440 1900 0 0 {name=l192 lab=vref}
C {lab_pin.sym} 1480 1930 0 0 {name=l193 lab=tail}
C {lab_pin.sym} 1480 1900 0 0 {name=l194 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 1900 0 0 {name=M4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 1870 0 0 {name=l195 lab=outn}
C {lab_pin.sym} 1860 1900 0 0 {name=l196 lab=outp}
C {lab_pin.sym} 1900 1930 0 0 {name=l197 lab=xp}
C {lab_pin.sym} 1900 1900 0 0 {name=l198 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 1900 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 1870 0 0 {name=l199 lab=outp}
C {lab_pin.sym} 2280 1900 0 0 {name=l200 lab=outn}
C {lab_pin.sym} 2320 1930 0 0 {name=l201 lab=xn}
C {lab_pin.sym} 2320 1900 0 0 {name=l202 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2080 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 2110 0 0 {name=l203 lab=outn}
C {lab_pin.sym} 180 2080 0 0 {name=l204 lab=outp}
C {lab_pin.sym} 220 2050 0 0 {name=l205 lab=vdd}
C {lab_pin.sym} 220 2080 0 0 {name=l206 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 2080 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 2110 0 0 {name=l207 lab=outp}
C {lab_pin.sym} 600 2080 0 0 {name=l208 lab=outn}
C {lab_pin.sym} 640 2050 0 0 {name=l209 lab=vdd}
C {lab_pin.sym} 640 2080 0 0 {name=l210 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 2080 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 2110 0 0 {name=l211 lab=outn}
C {lab_pin.sym} 1020 2080 0 0 {name=l212 lab=ck}
C {lab_pin.sym} 1060 2050 0 0 {name=l213 lab=vdd}
C {lab_pin.sym} 1060 2080 0 0 {name=l214 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 2080 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 2110 0 0 {name=l215 lab=outp}
C {lab_pin.sym} 1440 2080 0 0 {name=l216 lab=ck}
C {lab_pin.sym} 1480 2050 0 0 {name=l217 lab=vdd}
C {lab_pin.sym} 1480 2080 0 0 {name=l218 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 2080 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 2110 0 0 {name=l219 lab=xp}
C {lab_pin.sym} 1860 2080 0 0 {name=l220 lab=ck}
C {lab_pin.sym} 1900 2050 0 0 {name=l221 lab=vdd}
C {lab_pin.sym} 1900 2080 0 0 {name=l222 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 2080 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 2110 0 0 {name=l223 lab=xn}
C {lab_pin.sym} 2280 2080 0 0 {name=l224 lab=ck}
C {lab_pin.sym} 2320 2050 0 0 {name=l225 lab=vdd}
C {lab_pin.sym} 2320 2080 0 0 {name=l226 lab=vdd}
C {capa.sym} 200 2260 0 0 {name=CW5 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 200 2230 0 0 {name=l227 lab=outp}
C {lab_pin.sym} 200 2290 0 0 {name=l228 lab=vss}
C {capa.sym} 620 2260 0 0 {name=CW6 m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 620 2230 0 0 {name=l229 lab=outn}
C {lab_pin.sym} 620 2290 0 0 {name=l230 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 2260 0 0 {name=NSN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 2230 0 0 {name=l231 lab=set}
C {lab_pin.sym} 1020 2260 0 0 {name=l232 lab=outn}
C {lab_pin.sym} 1060 2290 0 0 {name=l233 lab=vss}
C {lab_pin.sym} 1060 2260 0 0 {name=l234 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 2260 0 0 {name=PSN l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 2290 0 0 {name=l235 lab=set}
C {lab_pin.sym} 1440 2260 0 0 {name=l236 lab=outn}
C {lab_pin.sym} 1480 2230 0 0 {name=l237 lab=vdd}
C {lab_pin.sym} 1480 2260 0 0 {name=l238 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 2260 0 0 {name=NSP l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 2230 0 0 {name=l239 lab=rst}
C {lab_pin.sym} 1860 2260 0 0 {name=l240 lab=outp}
C {lab_pin.sym} 1900 2290 0 0 {name=l241 lab=vss}
C {lab_pin.sym} 1900 2260 0 0 {name=l242 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 2260 0 0 {name=PSP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 2290 0 0 {name=l243 lab=rst}
C {lab_pin.sym} 2280 2260 0 0 {name=l244 lab=outp}
C {lab_pin.sym} 2320 2230 0 0 {name=l245 lab=vdd}
C {lab_pin.sym} 2320 2260 0 0 {name=l246 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2440 0 0 {name=MS1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2410 0 0 {name=l247 lab=lq}
C {lab_pin.sym} 180 2440 0 0 {name=l248 lab=rst}
C {lab_pin.sym} 220 2470 0 0 {name=l249 lab=vss}
C {lab_pin.sym} 220 2440 0 0 {name=l250 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 2440 0 0 {name=MS2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 2410 0 0 {name=l251 lab=lq}
C {lab_pin.sym} 600 2440 0 0 {name=l252 lab=lqb}
C {lab_pin.sym} 640 2470 0 0 {name=l253 lab=vss}
C {lab_pin.sym} 640 2440 0 0 {name=l254 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 2440 0 0 {name=MS3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 2470 0 0 {name=l255 lab=ls}
C {lab_pin.sym} 1020 2440 0 0 {name=l256 lab=rst}
C {lab_pin.sym} 1060 2410 0 0 {name=l257 lab=vdd}
C {lab_pin.sym} 1060 2440 0 0 {name=l258 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 2440 0 0 {name=MS4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 2470 0 0 {name=l259 lab=lq}
C {lab_pin.sym} 1440 2440 0 0 {name=l260 lab=lqb}
C {lab_pin.sym} 1480 2410 0 0 {name=l261 lab=ls}
C {lab_pin.sym} 1480 2440 0 0 {name=l262 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 2440 0 0 {name=MS5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 2410 0 0 {name=l263 lab=lqb}
C {lab_pin.sym} 1860 2440 0 0 {name=l264 lab=set}
C {lab_pin.sym} 1900 2470 0 0 {name=l265 lab=vss}
C {lab_pin.sym} 1900 2440 0 0 {name=l266 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 2440 0 0 {name=MS6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 2410 0 0 {name=l267 lab=lqb}
C {lab_pin.sym} 2280 2440 0 0 {name=l268 lab=lq}
C {lab_pin.sym} 2320 2470 0 0 {name=l269 lab=vss}
C {lab_pin.sym} 2320 2440 0 0 {name=l270 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2620 0 0 {name=MS7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 2650 0 0 {name=l271 lab=lsb}
C {lab_pin.sym} 180 2620 0 0 {name=l272 lab=set}
C {lab_pin.sym} 220 2590 0 0 {name=l273 lab=vdd}
C {lab_pin.sym} 220 2620 0 0 {name=l274 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 2620 0 0 {name=MS8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 2650 0 0 {name=l275 lab=lqb}
C {lab_pin.sym} 600 2620 0 0 {name=l276 lab=lq}
C {lab_pin.sym} 640 2590 0 0 {name=l277 lab=lsb}
C {lab_pin.sym} 640 2620 0 0 {name=l278 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 2620 0 0 {name=NQ1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 2590 0 0 {name=l279 lab=qn}
C {lab_pin.sym} 1020 2620 0 0 {name=l280 lab=lq}
C {lab_pin.sym} 1060 2650 0 0 {name=l281 lab=vss}
C {lab_pin.sym} 1060 2620 0 0 {name=l282 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 2620 0 0 {name=PQ1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 2650 0 0 {name=l283 lab=qn}
C {lab_pin.sym} 1440 2620 0 0 {name=l284 lab=lq}
C {lab_pin.sym} 1480 2590 0 0 {name=l285 lab=vdd}
C {lab_pin.sym} 1480 2620 0 0 {name=l286 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 2620 0 0 {name=NQ2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 2590 0 0 {name=l287 lab=lqbn}
C {lab_pin.sym} 1860 2620 0 0 {name=l288 lab=lqb}
C {lab_pin.sym} 1900 2650 0 0 {name=l289 lab=vss}
C {lab_pin.sym} 1900 2620 0 0 {name=l290 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 2620 0 0 {name=PQ2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 2650 0 0 {name=l291 lab=lqbn}
C {lab_pin.sym} 2280 2620 0 0 {name=l292 lab=lqb}
C {lab_pin.sym} 2320 2590 0 0 {name=l293 lab=vdd}
C {lab_pin.sym} 2320 2620 0 0 {name=l294 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2800 0 0 {name=Q3P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 2830 0 0 {name=l295 lab=q}
C {lab_pin.sym} 180 2800 0 0 {name=l296 lab=qn}
C {lab_pin.sym} 220 2770 0 0 {name=l297 lab=vdd}
C {lab_pin.sym} 220 2800 0 0 {name=l298 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 2800 0 0 {name=Q3N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 2770 0 0 {name=l299 lab=q}
C {lab_pin.sym} 600 2800 0 0 {name=l300 lab=qn}
C {lab_pin.sym} 640 2830 0 0 {name=l301 lab=vss}
C {lab_pin.sym} 640 2800 0 0 {name=l302 lab=vss}
C {capa.sym} 1040 2800 0 0 {name=CW7 m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1040 2770 0 0 {name=l303 lab=q}
C {lab_pin.sym} 1040 2830 0 0 {name=l304 lab=vss}
