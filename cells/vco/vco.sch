v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {W 160u: gm 19 mS at 1.7 mA, loop gain 1.5 on band 0 at slow} 40 -10 0 0 0.2 0.2 {}
T {W 160u: matches M1} 440 -10 0 0 0.2 0.2 {}
T {W 30u L 0.5u: upper slice on vgate, long L widens the C-V step} 40 290 0 0 0.2 0.2 {}
T {W 30u L 0.5u: matches MV1} 440 290 0 0 0.2 0.2 {}
T {0.35 pF: 1.7x the slice at its largest, small node C for fast gate bias} 820 290 0 0 0.2 0.2 {}
T {0.35 pF: matches CC1} 1120 290 0 0 0.2 0.2 {}
T {0.4 kOhm from vgate: gate bias settles in 0.3 ns, small against the tank loss} 820 540 0 0 0.2 0.2 {}
T {0.4 kOhm: matches RB1} 1120 540 0 0 0.2 0.2 {}
T {0.4 kOhm from vgatelow: matches RB1} 1420 540 0 0 0.2 0.2 {}
T {0.4 kOhm: matches RB3} 1720 540 0 0 0.2 0.2 {}
T {W 30u L 0.5u: lower slice on vgatelow, one stack diode below MV1} 40 740 0 0 0.2 0.2 {}
T {W 30u L 0.5u: matches MV3} 440 740 0 0 0.2 0.2 {}
T {0.35 pF: matches CC1} 820 740 0 0 0.2 0.2 {}
T {0.35 pF: matches CC1} 1120 740 0 0 0.2 0.2 {}
T {isolbox: varactor bodies on vctrl, so no body effect squeezes the steps} 2140 290 0 0 0.2 0.2 {}
T {wire load estimate, 40 um} -580 740 0 0 0.2 0.2 {}
T {wire load estimate, 40 um} -280 740 0 0 0.2 0.2 {}
T {0.24 pF: NQS time step, fast vctrl recovery} 1720 290 0 0 0.2 0.2 {}
T {0.58 pF: centres the bands on 4.5 GHz} 820 -10 0 0 0.2 0.2 {}
T {W 4u L 2u: reference diode, 25 uA in moderate inversion} 40 -1010 0 0 0.2 0.2 {}
T {m 4 of MBN1: the 4:1 density sets the current with RBS} 440 -1010 0 0 0.2 0.2 {}
T {5.2 kOhm: 25 uA at typical, rising with temperature} 840 -1010 0 0 0.2 0.2 {}
T {W 40u L 2u: low Vov, leaves MPR in saturation at 1.14 V} 1240 -1010 0 0 0.2 0.2 {}
T {matches MBP1} 1640 -1010 0 0 0.2 0.2 {}
T {W 0.5u L 10u: weak pull-up, about 1 uA} 40 -1310 0 0 0.2 0.2 {}
T {turns the start-up off once nref rises} 440 -1310 0 0 0.2 0.2 {}
T {pulls pref down while the reference is off} 840 -1310 0 0 0.2 0.2 {}
T {m 40 of MBP1: 1 mA, vgate settles in 4 ns} 40 -710 0 0 0.2 0.2 {}
T {W 400u L 0.5u: 2.5 uA/um, vgate near 1.06 V} 440 -710 0 0 0.2 0.2 {}
T {matches MR1, vgatelow one diode below vgate} 840 -710 0 0 0.2 0.2 {}
T {0.5 pF: filters 2f, small to keep vgate fast} 1240 -710 0 0 0.2 0.2 {}
T {matches MR1} 2040 -710 0 0 0.2 0.2 {}
T {0.5 pF: matches CR} 2440 -710 0 0 0.2 0.2 {}
T {wire load estimate, 100 um} 2840 -710 0 0 0.2 0.2 {}
T {wire load estimate, 100 um} 1640 -710 0 0 0.2 0.2 {}
T {W 2u L 0.5u: ibias near 0.56 V at 50 uA} 40 -410 0 0 0.2 0.2 {}
T {m 8: 400 uA, so pgate settles within 1 ns} 440 -410 0 0 0.2 0.2 {}
T {W 20u L 0.3u: low Vdsat, so MPO stays saturated} 840 -410 0 0 0.2 0.2 {}
T {m 52 against MPD m 4: 5.2 mA, covers the bias resistor loss} 1240 -410 0 0 0.2 0.2 {}
T {1.35 pF: shorts the 2f common mode at the centre tap} 1620 -410 0 0 0.2 0.2 {}
T {inverts the bit: band high removes C} -340 920 0 0 0.2 0.2 {}
T {LSB: unit 26 fF, step 0.5 %} 20 890 0 0 0.2 0.2 {}
T {LSB: matches CP0} 320 890 0 0 0.2 0.2 {}
T {W 8u per unit: Q 28 when on} 640 890 0 0 0.2 0.2 {}
T {minimum: holds bankp at 0 V when on} 1040 890 0 0 0.2 0.2 {}
T {minimum: holds bankn at 0 V when on} 1440 890 0 0 0.2 0.2 {}
T {W 2.4u: bankp at the tank common mode when off within 1 ns of start-up} 1840 890 0 0 0.2 0.2 {}
T {matches MPP} 2240 890 0 0 0.2 0.2 {}
T {static, drives the bit's gates} -340 1270 0 0 0.2 0.2 {}
T {x2 of the unit} 20 1240 0 0 0.2 0.2 {}
T {x2: matches CP1} 320 1240 0 0 0.2 0.2 {}
T {scaled with the unit} 640 1240 0 0 0.2 0.2 {}
T {minimum: holds bankp at 0 V when on} 1040 1240 0 0 0.2 0.2 {}
T {minimum: holds bankn at 0 V when on} 1440 1240 0 0 0.2 0.2 {}
T {scaled, same settling for every bit} 1840 1240 0 0 0.2 0.2 {}
T {matches MPP} 2240 1240 0 0 0.2 0.2 {}
T {static, drives the bit's gates} -340 1620 0 0 0.2 0.2 {}
T {x4 of the unit} 20 1590 0 0 0.2 0.2 {}
T {x4: matches CP2} 320 1590 0 0 0.2 0.2 {}
T {scaled with the unit} 640 1590 0 0 0.2 0.2 {}
T {minimum: holds bankp at 0 V when on} 1040 1590 0 0 0.2 0.2 {}
T {minimum: holds bankn at 0 V when on} 1440 1590 0 0 0.2 0.2 {}
T {scaled, same settling for every bit} 1840 1590 0 0 0.2 0.2 {}
T {matches MPP} 2240 1590 0 0 0.2 0.2 {}
T {static, drives the bit's gates} -340 1970 0 0 0.2 0.2 {}
T {x8 of the unit} 20 1940 0 0 0.2 0.2 {}
T {x8: matches CP3} 320 1940 0 0 0.2 0.2 {}
T {scaled with the unit} 640 1940 0 0 0.2 0.2 {}
T {minimum: holds bankp at 0 V when on} 1040 1940 0 0 0.2 0.2 {}
T {minimum: holds bankn at 0 V when on} 1440 1940 0 0 0.2 0.2 {}
T {scaled, same settling for every bit} 1840 1940 0 0 0.2 0.2 {}
T {matches MPP} 2240 1940 0 0 0.2 0.2 {}
T {static, drives the bit's gates} -340 2320 0 0 0.2 0.2 {}
T {x16 of the unit} 20 2290 0 0 0.2 0.2 {}
T {x16: matches CP4} 320 2290 0 0 0.2 0.2 {}
T {scaled with the unit} 640 2290 0 0 0.2 0.2 {}
T {minimum: holds bankp at 0 V when on} 1040 2290 0 0 0.2 0.2 {}
T {minimum: holds bankn at 0 V when on} 1440 2290 0 0 0.2 0.2 {}
T {scaled, same settling for every bit} 1840 2290 0 0 0.2 0.2 {}
T {matches MPP} 2240 2290 0 0 0.2 0.2 {}
T {wire load estimate, 150 um} -280 -10 0 0 0.2 0.2 {}
T {wire load estimate, 150 um} -280 290 0 0 0.2 0.2 {}
T {wire load estimate, 40 um} -580 290 0 0 0.2 0.2 {}
T {wire load estimate, 40 um} -580 -10 0 0 0.2 0.2 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=tankp}
C {iopin.sym} -400 -340 0 0 {name=p4 lab=tankn}
C {opin.sym} -400 -320 0 0 {name=p5 lab=ct}
C {ipin.sym} -400 -300 0 0 {name=p6 lab=ibias}
C {ipin.sym} -400 -280 0 0 {name=p7 lab=vctrl}
C {ipin.sym} -400 -260 0 0 {name=p8 lab=band[4:0]}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=160u ng=80 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=tankp}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=tankn}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M2 l=0.13u w=160u ng=80 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=tankn}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=tankp}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 0 300 0 0 {name=MV1 l=0.5u w=30u ng=15 m=1 model=sg13_lv_nmos rfmode=1 spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l9 lab=vctrl}
C {lab_pin.sym} -20 300 0 0 {name=l10 lab=varp}
C {lab_pin.sym} 20 330 0 0 {name=l11 lab=vctrl}
C {lab_pin.sym} 20 300 0 0 {name=l12 lab=vctrl}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 400 300 0 0 {name=MV2 l=0.5u w=30u ng=15 m=1 model=sg13_lv_nmos rfmode=1 spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l13 lab=vctrl}
C {lab_pin.sym} 380 300 0 0 {name=l14 lab=varn}
C {lab_pin.sym} 420 330 0 0 {name=l15 lab=vctrl}
C {lab_pin.sym} 420 300 0 0 {name=l16 lab=vctrl}
C {sg13g2_pr/cap_cmim.sym} 800 300 0 0 {name=CC1 model=cap_cmim w=15.2e-6 l=15.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 270 0 0 {name=l17 lab=tankp}
C {lab_pin.sym} 800 330 0 0 {name=l18 lab=varp}
C {sg13g2_pr/cap_cmim.sym} 1100 300 0 0 {name=CC2 model=cap_cmim w=15.2e-6 l=15.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1100 270 0 0 {name=l19 lab=tankn}
C {lab_pin.sym} 1100 330 0 0 {name=l20 lab=varn}
C {sg13g2_pr/rppd.sym} 800 550 0 0 {name=RB1 w=1e-6 l=1.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 520 0 0 {name=l21 lab=varp}
C {lab_pin.sym} 800 580 0 0 {name=l22 lab=vgate}
C {sg13g2_pr/rppd.sym} 1100 550 0 0 {name=RB2 w=1e-6 l=1.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 520 0 0 {name=l23 lab=varn}
C {lab_pin.sym} 1100 580 0 0 {name=l24 lab=vgate}
C {sg13g2_pr/rppd.sym} 1400 550 0 0 {name=RB3 w=1e-6 l=1.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 520 0 0 {name=l237 lab=varlowp}
C {lab_pin.sym} 1400 580 0 0 {name=l238 lab=vgatelow}
C {sg13g2_pr/rppd.sym} 1700 550 0 0 {name=RB4 w=1e-6 l=1.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 520 0 0 {name=l239 lab=varlown}
C {lab_pin.sym} 1700 580 0 0 {name=l240 lab=vgatelow}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 0 750 0 0 {name=MV3 l=0.5u w=30u ng=15 m=1 model=sg13_lv_nmos rfmode=1 spiceprefix=X}
C {lab_pin.sym} 20 720 0 0 {name=l241 lab=vctrl}
C {lab_pin.sym} -20 750 0 0 {name=l242 lab=varlowp}
C {lab_pin.sym} 20 780 0 0 {name=l243 lab=vctrl}
C {lab_pin.sym} 20 750 0 0 {name=l244 lab=vctrl}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 400 750 0 0 {name=MV4 l=0.5u w=30u ng=15 m=1 model=sg13_lv_nmos rfmode=1 spiceprefix=X}
C {lab_pin.sym} 420 720 0 0 {name=l245 lab=vctrl}
C {lab_pin.sym} 380 750 0 0 {name=l246 lab=varlown}
C {lab_pin.sym} 420 780 0 0 {name=l247 lab=vctrl}
C {lab_pin.sym} 420 750 0 0 {name=l248 lab=vctrl}
C {sg13g2_pr/cap_cmim.sym} 800 750 0 0 {name=CC3 model=cap_cmim w=15.2e-6 l=15.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 720 0 0 {name=l249 lab=tankp}
C {lab_pin.sym} 800 780 0 0 {name=l250 lab=varlowp}
C {sg13g2_pr/cap_cmim.sym} 1100 750 0 0 {name=CC4 model=cap_cmim w=15.2e-6 l=15.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1100 720 0 0 {name=l251 lab=tankn}
C {lab_pin.sym} 1100 780 0 0 {name=l252 lab=varlown}
C {sg13g2_pr/isolbox.sym} 2100 300 0 0 {name=DISO model=isolbox l=30u w=20u spiceprefix=X}
C {lab_pin.sym} 2100 240 0 0 {name=l253 lab=vctrl}
C {lab_pin.sym} 2100 300 0 0 {name=l254 lab=vdd}
C {lab_pin.sym} 2100 360 0 0 {name=l255 lab=vss}
C {capa.sym} -600 750 0 0 {name=CW6 m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} -600 720 0 0 {name=l256 lab=varlowp}
C {lab_pin.sym} -600 780 0 0 {name=l257 lab=vss}
C {capa.sym} -300 750 0 0 {name=CW7 m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} -300 720 0 0 {name=l258 lab=varlown}
C {lab_pin.sym} -300 780 0 0 {name=l259 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1700 300 0 0 {name=CV model=cap_cmim w=12.5e-6 l=12.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1700 270 0 0 {name=l31 lab=vctrl}
C {lab_pin.sym} 1700 330 0 0 {name=l32 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=CF model=cap_cmim w=19.6e-6 l=19.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l33 lab=tankp}
C {lab_pin.sym} 800 30 0 0 {name=l34 lab=tankn}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -400 0 0 {name=MB l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 0 {name=l35 lab=ibias}
C {lab_pin.sym} -20 -400 0 0 {name=l36 lab=ibias}
C {lab_pin.sym} 20 -370 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 20 -400 0 0 {name=l38 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -400 0 0 {name=MN l=0.5u w=2u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -430 0 0 {name=l39 lab=pgate}
C {lab_pin.sym} 380 -400 0 0 {name=l40 lab=ibias}
C {lab_pin.sym} 420 -370 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 420 -400 0 0 {name=l42 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -400 0 0 {name=MPD l=0.3u w=20u ng=4 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -430 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 780 -400 0 0 {name=l44 lab=pgate}
C {lab_pin.sym} 820 -370 0 0 {name=l45 lab=pgate}
C {lab_pin.sym} 820 -400 0 0 {name=l46 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -400 0 0 {name=MPO l=0.3u w=20u ng=4 m=52 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -430 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 1180 -400 0 0 {name=l48 lab=pgate}
C {lab_pin.sym} 1220 -370 0 0 {name=l49 lab=ct}
C {lab_pin.sym} 1220 -400 0 0 {name=l50 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1600 -400 0 0 {name=CT model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 -430 0 0 {name=l51 lab=ct}
C {lab_pin.sym} 1600 -370 0 0 {name=l52 lab=vss}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -300 900 0 0 {name=XI0 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -340 900 0 0 {name=l53 lab=band[0]}
C {lab_pin.sym} -260 900 0 0 {name=l54 lab=sw0}
C {sg13g2_pr/cap_cmim.sym} 0 900 0 0 {name=CP0 model=cap_cmim w=4.17e-6 l=4.17e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 870 0 0 {name=l55 lab=tankp}
C {lab_pin.sym} 0 930 0 0 {name=l56 lab=bankp0}
C {sg13g2_pr/cap_cmim.sym} 300 900 0 0 {name=CN0 model=cap_cmim w=4.17e-6 l=4.17e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 870 0 0 {name=l57 lab=tankn}
C {lab_pin.sym} 300 930 0 0 {name=l58 lab=bankn0}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 900 0 0 {name=MS0 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 870 0 0 {name=l59 lab=bankp0}
C {lab_pin.sym} 580 900 0 0 {name=l60 lab=sw0}
C {lab_pin.sym} 620 930 0 0 {name=l61 lab=bankn0}
C {lab_pin.sym} 620 900 0 0 {name=l62 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 900 0 0 {name=MSP0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 870 0 0 {name=l63 lab=bankp0}
C {lab_pin.sym} 980 900 0 0 {name=l64 lab=sw0}
C {lab_pin.sym} 1020 930 0 0 {name=l65 lab=vss}
C {lab_pin.sym} 1020 900 0 0 {name=l66 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 900 0 0 {name=MSN0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 870 0 0 {name=l67 lab=bankn0}
C {lab_pin.sym} 1380 900 0 0 {name=l68 lab=sw0}
C {lab_pin.sym} 1420 930 0 0 {name=l69 lab=vss}
C {lab_pin.sym} 1420 900 0 0 {name=l70 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 900 0 0 {name=MPP0 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 870 0 0 {name=l71 lab=ct}
C {lab_pin.sym} 1780 900 0 0 {name=l72 lab=sw0}
C {lab_pin.sym} 1820 930 0 0 {name=l73 lab=bankp0}
C {lab_pin.sym} 1820 900 0 0 {name=l74 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 900 0 0 {name=MPN0 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 870 0 0 {name=l75 lab=ct}
C {lab_pin.sym} 2180 900 0 0 {name=l76 lab=sw0}
C {lab_pin.sym} 2220 930 0 0 {name=l77 lab=bankn0}
C {lab_pin.sym} 2220 900 0 0 {name=l78 lab=vdd}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -300 1250 0 0 {name=XI1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -340 1250 0 0 {name=l79 lab=band[1]}
C {lab_pin.sym} -260 1250 0 0 {name=l80 lab=sw1}
C {sg13g2_pr/cap_cmim.sym} 0 1250 0 0 {name=CP1 model=cap_cmim w=4.17e-6 l=4.17e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 0 1220 0 0 {name=l81 lab=tankp}
C {lab_pin.sym} 0 1280 0 0 {name=l82 lab=bankp1}
C {sg13g2_pr/cap_cmim.sym} 300 1250 0 0 {name=CN1 model=cap_cmim w=4.17e-6 l=4.17e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 300 1220 0 0 {name=l83 lab=tankn}
C {lab_pin.sym} 300 1280 0 0 {name=l84 lab=bankn1}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1250 0 0 {name=MS1 l=0.13u w=8u ng=4 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1220 0 0 {name=l85 lab=bankp1}
C {lab_pin.sym} 580 1250 0 0 {name=l86 lab=sw1}
C {lab_pin.sym} 620 1280 0 0 {name=l87 lab=bankn1}
C {lab_pin.sym} 620 1250 0 0 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1250 0 0 {name=MSP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1220 0 0 {name=l89 lab=bankp1}
C {lab_pin.sym} 980 1250 0 0 {name=l90 lab=sw1}
C {lab_pin.sym} 1020 1280 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 1020 1250 0 0 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1250 0 0 {name=MSN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1220 0 0 {name=l93 lab=bankn1}
C {lab_pin.sym} 1380 1250 0 0 {name=l94 lab=sw1}
C {lab_pin.sym} 1420 1280 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 1420 1250 0 0 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1250 0 0 {name=MPP1 l=0.13u w=2.4u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1220 0 0 {name=l97 lab=ct}
C {lab_pin.sym} 1780 1250 0 0 {name=l98 lab=sw1}
C {lab_pin.sym} 1820 1280 0 0 {name=l99 lab=bankp1}
C {lab_pin.sym} 1820 1250 0 0 {name=l100 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 1250 0 0 {name=MPN1 l=0.13u w=2.4u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 1220 0 0 {name=l101 lab=ct}
C {lab_pin.sym} 2180 1250 0 0 {name=l102 lab=sw1}
C {lab_pin.sym} 2220 1280 0 0 {name=l103 lab=bankn1}
C {lab_pin.sym} 2220 1250 0 0 {name=l104 lab=vdd}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -300 1600 0 0 {name=XI2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -340 1600 0 0 {name=l105 lab=band[2]}
C {lab_pin.sym} -260 1600 0 0 {name=l106 lab=sw2}
C {sg13g2_pr/cap_cmim.sym} 0 1600 0 0 {name=CP2 model=cap_cmim w=4.17e-6 l=4.17e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 0 1570 0 0 {name=l107 lab=tankp}
C {lab_pin.sym} 0 1630 0 0 {name=l108 lab=bankp2}
C {sg13g2_pr/cap_cmim.sym} 300 1600 0 0 {name=CN2 model=cap_cmim w=4.17e-6 l=4.17e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 300 1570 0 0 {name=l109 lab=tankn}
C {lab_pin.sym} 300 1630 0 0 {name=l110 lab=bankn2}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1600 0 0 {name=MS2 l=0.13u w=8u ng=4 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1570 0 0 {name=l111 lab=bankp2}
C {lab_pin.sym} 580 1600 0 0 {name=l112 lab=sw2}
C {lab_pin.sym} 620 1630 0 0 {name=l113 lab=bankn2}
C {lab_pin.sym} 620 1600 0 0 {name=l114 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1600 0 0 {name=MSP2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1570 0 0 {name=l115 lab=bankp2}
C {lab_pin.sym} 980 1600 0 0 {name=l116 lab=sw2}
C {lab_pin.sym} 1020 1630 0 0 {name=l117 lab=vss}
C {lab_pin.sym} 1020 1600 0 0 {name=l118 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1600 0 0 {name=MSN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1570 0 0 {name=l119 lab=bankn2}
C {lab_pin.sym} 1380 1600 0 0 {name=l120 lab=sw2}
C {lab_pin.sym} 1420 1630 0 0 {name=l121 lab=vss}
C {lab_pin.sym} 1420 1600 0 0 {name=l122 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1600 0 0 {name=MPP2 l=0.13u w=2.4u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1570 0 0 {name=l123 lab=ct}
C {lab_pin.sym} 1780 1600 0 0 {name=l124 lab=sw2}
C {lab_pin.sym} 1820 1630 0 0 {name=l125 lab=bankp2}
C {lab_pin.sym} 1820 1600 0 0 {name=l126 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 1600 0 0 {name=MPN2 l=0.13u w=2.4u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 1570 0 0 {name=l127 lab=ct}
C {lab_pin.sym} 2180 1600 0 0 {name=l128 lab=sw2}
C {lab_pin.sym} 2220 1630 0 0 {name=l129 lab=bankn2}
C {lab_pin.sym} 2220 1600 0 0 {name=l130 lab=vdd}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -300 1950 0 0 {name=XI3 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -340 1950 0 0 {name=l131 lab=band[3]}
C {lab_pin.sym} -260 1950 0 0 {name=l132 lab=sw3}
C {sg13g2_pr/cap_cmim.sym} 0 1950 0 0 {name=CP3 model=cap_cmim w=4.17e-6 l=4.17e-6 m=8 spiceprefix=X}
C {lab_pin.sym} 0 1920 0 0 {name=l133 lab=tankp}
C {lab_pin.sym} 0 1980 0 0 {name=l134 lab=bankp3}
C {sg13g2_pr/cap_cmim.sym} 300 1950 0 0 {name=CN3 model=cap_cmim w=4.17e-6 l=4.17e-6 m=8 spiceprefix=X}
C {lab_pin.sym} 300 1920 0 0 {name=l135 lab=tankn}
C {lab_pin.sym} 300 1980 0 0 {name=l136 lab=bankn3}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1950 0 0 {name=MS3 l=0.13u w=8u ng=4 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1920 0 0 {name=l137 lab=bankp3}
C {lab_pin.sym} 580 1950 0 0 {name=l138 lab=sw3}
C {lab_pin.sym} 620 1980 0 0 {name=l139 lab=bankn3}
C {lab_pin.sym} 620 1950 0 0 {name=l140 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1950 0 0 {name=MSP3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1920 0 0 {name=l141 lab=bankp3}
C {lab_pin.sym} 980 1950 0 0 {name=l142 lab=sw3}
C {lab_pin.sym} 1020 1980 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 1020 1950 0 0 {name=l144 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1950 0 0 {name=MSN3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1920 0 0 {name=l145 lab=bankn3}
C {lab_pin.sym} 1380 1950 0 0 {name=l146 lab=sw3}
C {lab_pin.sym} 1420 1980 0 0 {name=l147 lab=vss}
C {lab_pin.sym} 1420 1950 0 0 {name=l148 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1950 0 0 {name=MPP3 l=0.13u w=2.4u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1920 0 0 {name=l149 lab=ct}
C {lab_pin.sym} 1780 1950 0 0 {name=l150 lab=sw3}
C {lab_pin.sym} 1820 1980 0 0 {name=l151 lab=bankp3}
C {lab_pin.sym} 1820 1950 0 0 {name=l152 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 1950 0 0 {name=MPN3 l=0.13u w=2.4u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 1920 0 0 {name=l153 lab=ct}
C {lab_pin.sym} 2180 1950 0 0 {name=l154 lab=sw3}
C {lab_pin.sym} 2220 1980 0 0 {name=l155 lab=bankn3}
C {lab_pin.sym} 2220 1950 0 0 {name=l156 lab=vdd}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -300 2300 0 0 {name=XI4 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -340 2300 0 0 {name=l157 lab=band[4]}
C {lab_pin.sym} -260 2300 0 0 {name=l158 lab=sw4}
C {sg13g2_pr/cap_cmim.sym} 0 2300 0 0 {name=CP4 model=cap_cmim w=4.17e-6 l=4.17e-6 m=16 spiceprefix=X}
C {lab_pin.sym} 0 2270 0 0 {name=l159 lab=tankp}
C {lab_pin.sym} 0 2330 0 0 {name=l160 lab=bankp4}
C {sg13g2_pr/cap_cmim.sym} 300 2300 0 0 {name=CN4 model=cap_cmim w=4.17e-6 l=4.17e-6 m=16 spiceprefix=X}
C {lab_pin.sym} 300 2270 0 0 {name=l161 lab=tankn}
C {lab_pin.sym} 300 2330 0 0 {name=l162 lab=bankn4}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2300 0 0 {name=MS4 l=0.13u w=8u ng=4 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2270 0 0 {name=l163 lab=bankp4}
C {lab_pin.sym} 580 2300 0 0 {name=l164 lab=sw4}
C {lab_pin.sym} 620 2330 0 0 {name=l165 lab=bankn4}
C {lab_pin.sym} 620 2300 0 0 {name=l166 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 2300 0 0 {name=MSP4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 2270 0 0 {name=l167 lab=bankp4}
C {lab_pin.sym} 980 2300 0 0 {name=l168 lab=sw4}
C {lab_pin.sym} 1020 2330 0 0 {name=l169 lab=vss}
C {lab_pin.sym} 1020 2300 0 0 {name=l170 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 2300 0 0 {name=MSN4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 2270 0 0 {name=l171 lab=bankn4}
C {lab_pin.sym} 1380 2300 0 0 {name=l172 lab=sw4}
C {lab_pin.sym} 1420 2330 0 0 {name=l173 lab=vss}
C {lab_pin.sym} 1420 2300 0 0 {name=l174 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 2300 0 0 {name=MPP4 l=0.13u w=2.4u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 2270 0 0 {name=l175 lab=ct}
C {lab_pin.sym} 1780 2300 0 0 {name=l176 lab=sw4}
C {lab_pin.sym} 1820 2330 0 0 {name=l177 lab=bankp4}
C {lab_pin.sym} 1820 2300 0 0 {name=l178 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 2300 0 0 {name=MPN4 l=0.13u w=2.4u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 2270 0 0 {name=l179 lab=ct}
C {lab_pin.sym} 2180 2300 0 0 {name=l180 lab=sw4}
C {lab_pin.sym} 2220 2330 0 0 {name=l181 lab=bankn4}
C {lab_pin.sym} 2220 2300 0 0 {name=l182 lab=vdd}
C {capa.sym} -300 0 0 0 {name=CW1 m=1 value=20f footprint=1206 device="wire load"}
C {lab_pin.sym} -300 -30 0 0 {name=l183 lab=tankp}
C {lab_pin.sym} -300 30 0 0 {name=l184 lab=vss}
C {capa.sym} -300 300 0 0 {name=CW2 m=1 value=20f footprint=1206 device="wire load"}
C {lab_pin.sym} -300 270 0 0 {name=l185 lab=tankn}
C {lab_pin.sym} -300 330 0 0 {name=l186 lab=vss}
C {capa.sym} -600 300 0 0 {name=CW3 m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} -600 270 0 0 {name=l187 lab=varp}
C {lab_pin.sym} -600 330 0 0 {name=l188 lab=vss}
C {capa.sym} -600 0 0 0 {name=CW4 m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} -600 -30 0 0 {name=l189 lab=varn}
C {lab_pin.sym} -600 30 0 0 {name=l190 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -1000 0 0 {name=MBN1 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -1030 0 0 {name=l191 lab=nref}
C {lab_pin.sym} -20 -1000 0 0 {name=l192 lab=nref}
C {lab_pin.sym} 20 -970 0 0 {name=l193 lab=vss}
C {lab_pin.sym} 20 -1000 0 0 {name=l194 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -1000 0 0 {name=MBN2 l=2u w=4u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -1030 0 0 {name=l195 lab=pref}
C {lab_pin.sym} 380 -1000 0 0 {name=l196 lab=nref}
C {lab_pin.sym} 420 -970 0 0 {name=l197 lab=rsrc}
C {lab_pin.sym} 420 -1000 0 0 {name=l198 lab=vss}
C {sg13g2_pr/rppd.sym} 800 -1000 0 0 {name=RBS w=1e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -1030 0 0 {name=l199 lab=rsrc}
C {lab_pin.sym} 800 -970 0 0 {name=l200 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -1000 0 0 {name=MBP1 l=2u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -1030 0 0 {name=l201 lab=vdd}
C {lab_pin.sym} 1180 -1000 0 0 {name=l202 lab=pref}
C {lab_pin.sym} 1220 -970 0 0 {name=l203 lab=pref}
C {lab_pin.sym} 1220 -1000 0 0 {name=l204 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -1000 0 0 {name=MBP2 l=2u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -1030 0 0 {name=l205 lab=vdd}
C {lab_pin.sym} 1580 -1000 0 0 {name=l206 lab=pref}
C {lab_pin.sym} 1620 -970 0 0 {name=l207 lab=nref}
C {lab_pin.sym} 1620 -1000 0 0 {name=l208 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -1300 0 0 {name=MST1 l=10u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -1330 0 0 {name=l209 lab=vdd}
C {lab_pin.sym} -20 -1300 0 0 {name=l210 lab=start}
C {lab_pin.sym} 20 -1270 0 0 {name=l211 lab=start}
C {lab_pin.sym} 20 -1300 0 0 {name=l212 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -1300 0 0 {name=MST2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -1330 0 0 {name=l213 lab=start}
C {lab_pin.sym} 380 -1300 0 0 {name=l214 lab=nref}
C {lab_pin.sym} 420 -1270 0 0 {name=l215 lab=vss}
C {lab_pin.sym} 420 -1300 0 0 {name=l216 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -1300 0 0 {name=MST3 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -1330 0 0 {name=l217 lab=pref}
C {lab_pin.sym} 780 -1300 0 0 {name=l218 lab=start}
C {lab_pin.sym} 820 -1270 0 0 {name=l219 lab=vss}
C {lab_pin.sym} 820 -1300 0 0 {name=l220 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -700 0 0 {name=MPR l=2u w=40u ng=4 m=40 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -730 0 0 {name=l221 lab=vdd}
C {lab_pin.sym} -20 -700 0 0 {name=l222 lab=pref}
C {lab_pin.sym} 20 -670 0 0 {name=l223 lab=vgate}
C {lab_pin.sym} 20 -700 0 0 {name=l224 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -700 0 0 {name=MR1 l=0.5u w=400u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -730 0 0 {name=l225 lab=vgate}
C {lab_pin.sym} 380 -700 0 0 {name=l226 lab=vgate}
C {lab_pin.sym} 420 -670 0 0 {name=l227 lab=vgatelow}
C {lab_pin.sym} 420 -700 0 0 {name=l228 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -700 0 0 {name=MR2 l=0.5u w=400u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -730 0 0 {name=l229 lab=vgatelow}
C {lab_pin.sym} 780 -700 0 0 {name=l230 lab=vgatelow}
C {lab_pin.sym} 820 -670 0 0 {name=l231 lab=vstack}
C {lab_pin.sym} 820 -700 0 0 {name=l232 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -700 0 0 {name=MR3 l=0.5u w=400u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -730 0 0 {name=l260 lab=vstack}
C {lab_pin.sym} 1980 -700 0 0 {name=l261 lab=vstack}
C {lab_pin.sym} 2020 -670 0 0 {name=l262 lab=vss}
C {lab_pin.sym} 2020 -700 0 0 {name=l263 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2400 -700 0 0 {name=CRL model=cap_cmim w=18.25e-6 l=18.25e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2400 -730 0 0 {name=l268 lab=vgatelow}
C {lab_pin.sym} 2400 -670 0 0 {name=l269 lab=vss}
C {capa.sym} 2800 -700 0 0 {name=CW8 m=1 value=10f footprint=1206 device="wire load"}
C {lab_pin.sym} 2800 -730 0 0 {name=l270 lab=vgatelow}
C {lab_pin.sym} 2800 -670 0 0 {name=l271 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1200 -700 0 0 {name=CR model=cap_cmim w=18.25e-6 l=18.25e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -730 0 0 {name=l233 lab=vgate}
C {lab_pin.sym} 1200 -670 0 0 {name=l234 lab=vss}
C {capa.sym} 1600 -700 0 0 {name=CW5 m=1 value=10f footprint=1206 device="wire load"}
C {lab_pin.sym} 1600 -730 0 0 {name=l235 lab=vgate}
C {lab_pin.sym} 1600 -670 0 0 {name=l236 lab=vss}
