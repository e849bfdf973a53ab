v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tank, core and fixed capacitance} -100 -640 0 0 0.3 0.3 {}
T {M1, M2 W 160u: gm 19 mS at 1.7 mA, loop gain 1.5 on band 0 at slow} -100 -600 0 0 0.15 0.15 {}
T {CF 19.6 um: 0.58 pF, centres the bands on 4.5 GHz} -100 -580 0 0 0.15 0.15 {}
T {CW1, CW2: wire load estimates, 150 um} -100 -560 0 0 0.15 0.15 {}
T {varactor slices, bodies on vctrl} 340 -640 0 0 0.3 0.3 {}
T {MV1, MV2 W 30u L 0.5u: upper slice on vgate, long L widens the C-V step} 340 -600 0 0 0.15 0.15 {}
T {MV3, MV4 W 30u L 0.5u: lower slice on vgatelow, one stack diode below MV1} 340 -580 0 0 0.15 0.15 {}
T {CC1 to CC4 15.2 um: 0.35 pF, 1.7x the slice at its largest, small node C for fast gate bias} 340 -560 0 0 0.15 0.15 {}
T {RB1 to RB4 0.4 kOhm: gate bias settles in 0.3 ns, small against the tank loss} 340 -540 0 0 0.15 0.15 {}
T {DISO isolbox: varactor bodies on vctrl, so no body effect squeezes the steps} 340 -520 0 0 0.15 0.15 {}
T {CV 12.5 um: 0.24 pF, NQS time step, fast vctrl recovery} 340 -500 0 0 0.15 0.15 {}
T {CW3, CW4, CW6, CW7: wire load estimates, 40 um} 340 -480 0 0 0.15 0.15 {}
T {switched capacitor bank, five binary bits} 1300 -640 0 0 0.3 0.3 {}
T {XI0 to XI4: static, each drives its bit's gates; band high removes C} 1300 -600 0 0 0.15 0.15 {}
T {CP0, CN0 4.17 um: LSB unit 26 fF, step 0.5 %; bits 1 to 4 are x2, x4, x8 and x16 of the unit} 1300 -580 0 0 0.15 0.15 {}
T {MS0 W 8u per unit: Q 28 when on; MS1 to MS4 scaled with the unit} 1300 -560 0 0 0.15 0.15 {}
T {MSP, MSN minimum: hold the bank nodes at 0 V when on} 1300 -540 0 0 0.15 0.15 {}
T {MPP, MPN W 2.4u per unit: bank nodes at the tank common mode within 1 ns of start-up when off} 1300 -520 0 0 0.15 0.15 {}
T {core current} -760 20 0 0 0.3 0.3 {}
T {MB W 2u L 0.5u: ibias near 0.56 V at 50 uA} -760 330 0 0 0.15 0.15 {}
T {MN m 8: 400 uA, so pgate settles within 1 ns} -760 350 0 0 0.15 0.15 {}
T {MPD W 20u L 0.3u: low Vdsat, so MPO stays saturated} -760 370 0 0 0.15 0.15 {}
T {MPO m 52 against MPD m 4: 5.2 mA, covers the bias resistor loss} -760 390 0 0 0.15 0.15 {}
T {CT 30 um: 1.35 pF, shorts the 2f common mode at the centre tap} -760 410 0 0 0.15 0.15 {}
T {varactor gate reference, supply independent} -900 440 0 0 0.3 0.3 {}
T {MBN1 W 4u L 2u: reference diode, 25 uA in moderate inversion} -900 850 0 0 0.15 0.15 {}
T {MBN2 m 4 of MBN1: the 4:1 density sets the current with RBS} -900 870 0 0 0.15 0.15 {}
T {RBS 5.2 kOhm: 25 uA at typical, rising with temperature} -900 890 0 0 0.15 0.15 {}
T {MBP1, MBP2 W 40u L 2u: low Vov, leaves MPR in saturation at 1.14 V} -900 910 0 0 0.15 0.15 {}
T {MST1 W 0.5u L 10u: weak pull-up, about 1 uA; MST2 turns it off once nref rises; MST3 pulls pref down while the reference is off} -900 930 0 0 0.15 0.15 {}
T {MPR m 40 of MBP1: 1 mA, vgate settles in 4 ns} -900 950 0 0 0.15 0.15 {}
T {MR1 to MR3 W 400u L 0.5u: 2.5 uA/um, vgate near 1.06 V, vgatelow one diode below} -900 970 0 0 0.15 0.15 {}
T {CR, CRL 18.25 um: 0.5 pF, filter 2f, small to keep vgate fast} -900 990 0 0 0.15 0.15 {}
T {CW5, CW8: wire load estimates, 100 um} -900 1010 0 0 0.15 0.15 {}
C {iopin.sym} -900 -640 0 0 {name=p1 lab=vdd}
C {iopin.sym} -900 -610 0 0 {name=p2 lab=vss}
C {iopin.sym} 3750 -400 0 0 {name=p3 lab=tankp}
C {iopin.sym} 3750 -20 0 0 {name=p4 lab=tankn}
C {opin.sym} -260 220 0 0 {name=p5 lab=ct}
C {ipin.sym} -700 200 0 0 {name=p6 lab=ibias}
C {ipin.sym} -900 -580 0 0 {name=p7 lab=vctrl}
C {ipin.sym} -900 -550 0 0 {name=p8 lab=band[4:0]}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 100 0 0 {name=M1 l=0.13u w=160u ng=80 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 100 0 1 {name=M2 l=0.13u w=160u ng=80 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 520 -250 0 0 {name=MV1 l=0.5u w=30u ng=15 m=1 model=sg13_lv_nmos rfmode=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 520 -150 0 0 {name=MV2 l=0.5u w=30u ng=15 m=1 model=sg13_lv_nmos rfmode=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 500 -340 0 0 {name=CC1 model=cap_cmim w=15.2e-6 l=15.2e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 500 -80 2 0 {name=CC2 model=cap_cmim w=15.2e-6 l=15.2e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 440 -265 0 0 {name=RB1 w=1e-6 l=1.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 440 -155 2 0 {name=RB2 w=1e-6 l=1.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 840 -265 0 0 {name=RB3 w=1e-6 l=1.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 840 -155 2 0 {name=RB4 w=1e-6 l=1.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 920 -250 0 0 {name=MV3 l=0.5u w=30u ng=15 m=1 model=sg13_lv_nmos rfmode=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 920 -150 0 0 {name=MV4 l=0.5u w=30u ng=15 m=1 model=sg13_lv_nmos rfmode=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 900 -340 0 0 {name=CC3 model=cap_cmim w=15.2e-6 l=15.2e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 900 -80 2 0 {name=CC4 model=cap_cmim w=15.2e-6 l=15.2e-6 m=1 spiceprefix=X}
C {sg13g2_pr/isolbox.sym} 1100 -200 0 0 {name=DISO model=isolbox l=30u w=20u spiceprefix=X}
C {capa.sym} 740 -265 0 0 {name=CW6 m=1 value=5f footprint=1206 device="wire load"}
C {capa.sym} 740 -95 0 0 {name=CW7 m=1 value=5f footprint=1206 device="wire load"}
C {sg13g2_pr/cap_cmim.sym} 1200 -200 0 0 {name=CV model=cap_cmim w=12.5e-6 l=12.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 100 -340 0 0 {name=CF model=cap_cmim w=19.6e-6 l=19.6e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -620 250 0 0 {name=MB l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -480 250 0 0 {name=MN l=0.5u w=2u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -440 130 0 1 {name=MPD l=0.3u w=20u ng=4 m=4 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -360 130 0 0 {name=MPO l=0.3u w=20u ng=4 m=52 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -340 250 0 0 {name=CT model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1460 -460 0 0 {name=XI0 VDD=vdd VSS=vss prefix=sg13g2_ }
C {sg13g2_pr/cap_cmim.sym} 1500 -340 0 0 {name=CP0 model=cap_cmim w=4.17e-6 l=4.17e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1500 -120 2 0 {name=CN0 model=cap_cmim w=4.17e-6 l=4.17e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 -230 0 0 {name=MS0 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 -250 0 0 {name=MSP0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 -140 0 1 {name=MSN0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 -320 0 0 {name=MPP0 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 -210 0 1 {name=MPN0 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1960 -460 0 0 {name=XI1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {sg13g2_pr/cap_cmim.sym} 2000 -340 0 0 {name=CP1 model=cap_cmim w=4.17e-6 l=4.17e-6 m=2 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2000 -120 2 0 {name=CN1 model=cap_cmim w=4.17e-6 l=4.17e-6 m=2 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 -230 0 0 {name=MS1 l=0.13u w=8u ng=4 m=2 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 -250 0 0 {name=MSP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2140 -140 0 1 {name=MSN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1860 -320 0 0 {name=MPP1 l=0.13u w=2.4u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2140 -210 0 1 {name=MPN1 l=0.13u w=2.4u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2460 -460 0 0 {name=XI2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {sg13g2_pr/cap_cmim.sym} 2500 -340 0 0 {name=CP2 model=cap_cmim w=4.17e-6 l=4.17e-6 m=4 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2500 -120 2 0 {name=CN2 model=cap_cmim w=4.17e-6 l=4.17e-6 m=4 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2480 -230 0 0 {name=MS2 l=0.13u w=8u ng=4 m=4 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2360 -250 0 0 {name=MSP2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2640 -140 0 1 {name=MSN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2360 -320 0 0 {name=MPP2 l=0.13u w=2.4u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2640 -210 0 1 {name=MPN2 l=0.13u w=2.4u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2960 -460 0 0 {name=XI3 VDD=vdd VSS=vss prefix=sg13g2_ }
C {sg13g2_pr/cap_cmim.sym} 3000 -340 0 0 {name=CP3 model=cap_cmim w=4.17e-6 l=4.17e-6 m=8 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3000 -120 2 0 {name=CN3 model=cap_cmim w=4.17e-6 l=4.17e-6 m=8 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2980 -230 0 0 {name=MS3 l=0.13u w=8u ng=4 m=8 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2860 -250 0 0 {name=MSP3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3140 -140 0 1 {name=MSN3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2860 -320 0 0 {name=MPP3 l=0.13u w=2.4u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3140 -210 0 1 {name=MPN3 l=0.13u w=2.4u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 3460 -460 0 0 {name=XI4 VDD=vdd VSS=vss prefix=sg13g2_ }
C {sg13g2_pr/cap_cmim.sym} 3500 -340 0 0 {name=CP4 model=cap_cmim w=4.17e-6 l=4.17e-6 m=16 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3500 -120 2 0 {name=CN4 model=cap_cmim w=4.17e-6 l=4.17e-6 m=16 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3480 -230 0 0 {name=MS4 l=0.13u w=8u ng=4 m=16 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3360 -250 0 0 {name=MSP4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3640 -140 0 1 {name=MSN4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3360 -320 0 0 {name=MPP4 l=0.13u w=2.4u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3640 -210 0 1 {name=MPN4 l=0.13u w=2.4u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {capa.sym} 150 -340 0 0 {name=CW1 m=1 value=20f footprint=1206 device="wire load"}
C {capa.sym} 320 10 0 0 {name=CW2 m=1 value=20f footprint=1206 device="wire load"}
C {capa.sym} 340 -265 0 0 {name=CW3 m=1 value=5f footprint=1206 device="wire load"}
C {capa.sym} 340 -95 0 0 {name=CW4 m=1 value=5f footprint=1206 device="wire load"}
C {sg13g2_pr/sg13_lv_nmos.sym} -580 600 0 1 {name=MBN1 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -420 600 0 0 {name=MBN2 l=2u w=4u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} -400 690 0 0 {name=RBS w=1e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} -420 500 0 0 {name=MBP1 l=2u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -580 500 0 1 {name=MBP2 l=2u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -820 500 0 0 {name=MST1 l=10u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -780 600 0 1 {name=MST2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -760 720 0 0 {name=MST3 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -220 500 0 0 {name=MPR l=2u w=40u ng=4 m=40 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -220 590 0 0 {name=MR1 l=0.5u w=400u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -220 680 0 0 {name=MR2 l=0.5u w=400u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -220 770 0 0 {name=MR3 l=0.5u w=400u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -100 665 0 0 {name=CRL model=cap_cmim w=18.25e-6 l=18.25e-6 m=1 spiceprefix=X}
C {capa.sym} -20 665 0 0 {name=CW8 m=1 value=10f footprint=1206 device="wire load"}
C {sg13g2_pr/cap_cmim.sym} -100 575 0 0 {name=CR model=cap_cmim w=18.25e-6 l=18.25e-6 m=1 spiceprefix=X}
C {capa.sym} -20 575 0 0 {name=CW5 m=1 value=10f footprint=1206 device="wire load"}
N 0 -400 100 -400 {lab=tankp}
N 100 -400 150 -400 {lab=tankp}
N 150 -400 500 -400 {lab=tankp}
N 500 -400 900 -400 {lab=tankp}
N 900 -400 1500 -400 {lab=tankp}
N 1500 -400 2000 -400 {lab=tankp}
N 2000 -400 2500 -400 {lab=tankp}
N 2500 -400 3000 -400 {lab=tankp}
N 3000 -400 3500 -400 {lab=tankp}
N 3500 -400 3750 -400 {lab=tankp}
N 100 -20 200 -20 {lab=tankn}
N 200 -20 320 -20 {lab=tankn}
N 320 -20 500 -20 {lab=tankn}
N 500 -20 900 -20 {lab=tankn}
N 900 -20 1500 -20 {lab=tankn}
N 1500 -20 2000 -20 {lab=tankn}
N 2000 -20 2500 -20 {lab=tankn}
N 2500 -20 3000 -20 {lab=tankn}
N 3000 -20 3500 -20 {lab=tankn}
N 3500 -20 3750 -20 {lab=tankn}
N 0 70 0 30 {lab=tankp}
N 0 30 0 -400 {lab=tankp}
N 200 70 200 40 {lab=tankn}
N 200 40 200 -20 {lab=tankn}
N -40 100 -60 100 {lab=tankn}
N -60 100 -60 40 {lab=tankn}
N -60 40 200 40 {lab=tankn}
N 240 100 260 100 {lab=tankp}
N 260 100 260 30 {lab=tankp}
N 260 30 0 30 {lab=tankp}
N 0 130 0 160 {lab=vss}
C {lab_pin.sym} 0 160 0 0 {name=l1 sig_type=std_logic lab=vss}
N 200 130 200 160 {lab=vss}
C {lab_pin.sym} 200 160 0 0 {name=l2 sig_type=std_logic lab=vss}
N 0 100 30 100 {lab=vss}
C {lab_pin.sym} 30 100 0 1 {name=l3 sig_type=std_logic lab=vss}
N 200 100 170 100 {lab=vss}
C {lab_pin.sym} 170 100 0 0 {name=l4 sig_type=std_logic lab=vss}
N 100 -370 100 -400 {lab=tankp}
N 100 -310 100 -20 {lab=tankn}
N 150 -370 150 -400 {lab=tankp}
N 150 -310 150 -290 {lab=vss}
C {lab_pin.sym} 150 -290 0 1 {name=l5 sig_type=std_logic lab=vss}
N 320 40 320 60 {lab=vss}
C {lab_pin.sym} 320 60 0 0 {name=l6 sig_type=std_logic lab=vss}
N 500 -370 500 -400 {lab=tankp}
N 500 -310 500 -295 {lab=varp}
N 500 -295 500 -250 {lab=varp}
N 500 -295 440 -295 {lab=varp}
N 440 -295 340 -295 {lab=varp}
C {lab_pin.sym} 340 -295 0 0 {name=l7 sig_type=std_logic lab=varp}
N 340 -235 340 -215 {lab=vss}
C {lab_pin.sym} 340 -215 0 0 {name=l8 sig_type=std_logic lab=vss}
N 500 -50 500 -20 {lab=tankn}
N 500 -110 500 -125 {lab=varn}
N 500 -125 500 -150 {lab=varn}
N 500 -125 440 -125 {lab=varn}
N 440 -125 340 -125 {lab=varn}
C {lab_pin.sym} 340 -125 0 0 {name=l9 sig_type=std_logic lab=varn}
N 340 -65 340 -45 {lab=vss}
C {lab_pin.sym} 340 -45 0 0 {name=l10 sig_type=std_logic lab=vss}
N 440 -235 440 -210 {lab=vgate}
N 440 -210 440 -185 {lab=vgate}
N 440 -210 420 -210 {lab=vgate}
C {lab_pin.sym} 420 -210 0 0 {name=l11 sig_type=std_logic lab=vgate}
N 540 -280 570 -280 {lab=vctrl}
N 570 -280 570 -250 {lab=vctrl}
N 540 -250 570 -250 {lab=vctrl}
N 570 -250 570 -220 {lab=vctrl}
N 540 -220 570 -220 {lab=vctrl}
N 570 -220 570 -200 {lab=vctrl}
N 570 -200 570 -180 {lab=vctrl}
N 540 -180 570 -180 {lab=vctrl}
N 570 -180 570 -150 {lab=vctrl}
N 540 -150 570 -150 {lab=vctrl}
N 570 -150 570 -120 {lab=vctrl}
N 540 -120 570 -120 {lab=vctrl}
N 570 -200 610 -200 {lab=vctrl}
C {lab_pin.sym} 610 -200 0 1 {name=l12 sig_type=std_logic lab=vctrl}
N 900 -370 900 -400 {lab=tankp}
N 900 -310 900 -295 {lab=varlowp}
N 900 -295 900 -250 {lab=varlowp}
N 900 -295 840 -295 {lab=varlowp}
N 840 -295 740 -295 {lab=varlowp}
C {lab_pin.sym} 740 -295 0 0 {name=l13 sig_type=std_logic lab=varlowp}
N 740 -235 740 -215 {lab=vss}
C {lab_pin.sym} 740 -215 0 0 {name=l14 sig_type=std_logic lab=vss}
N 900 -50 900 -20 {lab=tankn}
N 900 -110 900 -125 {lab=varlown}
N 900 -125 900 -150 {lab=varlown}
N 900 -125 840 -125 {lab=varlown}
N 840 -125 740 -125 {lab=varlown}
C {lab_pin.sym} 740 -125 0 0 {name=l15 sig_type=std_logic lab=varlown}
N 740 -65 740 -45 {lab=vss}
C {lab_pin.sym} 740 -45 0 0 {name=l16 sig_type=std_logic lab=vss}
N 840 -235 840 -210 {lab=vgatelow}
N 840 -210 840 -185 {lab=vgatelow}
N 840 -210 820 -210 {lab=vgatelow}
C {lab_pin.sym} 820 -210 0 0 {name=l17 sig_type=std_logic lab=vgatelow}
N 940 -280 970 -280 {lab=vctrl}
N 970 -280 970 -250 {lab=vctrl}
N 940 -250 970 -250 {lab=vctrl}
N 970 -250 970 -220 {lab=vctrl}
N 940 -220 970 -220 {lab=vctrl}
N 970 -220 970 -200 {lab=vctrl}
N 970 -200 970 -180 {lab=vctrl}
N 940 -180 970 -180 {lab=vctrl}
N 970 -180 970 -150 {lab=vctrl}
N 940 -150 970 -150 {lab=vctrl}
N 970 -150 970 -120 {lab=vctrl}
N 940 -120 970 -120 {lab=vctrl}
N 970 -200 1010 -200 {lab=vctrl}
C {lab_pin.sym} 1010 -200 0 1 {name=l18 sig_type=std_logic lab=vctrl}
N 1100 -260 1100 -280 {lab=vctrl}
C {lab_pin.sym} 1100 -280 0 0 {name=l19 sig_type=std_logic lab=vctrl}
N 1100 -200 1130 -200 {lab=vdd}
C {lab_pin.sym} 1130 -200 0 1 {name=l20 sig_type=std_logic lab=vdd}
N 1100 -140 1100 -120 {lab=vss}
C {lab_pin.sym} 1100 -120 0 0 {name=l21 sig_type=std_logic lab=vss}
N 1200 -230 1200 -250 {lab=vctrl}
C {lab_pin.sym} 1200 -250 0 1 {name=l22 sig_type=std_logic lab=vctrl}
N 1200 -170 1200 -150 {lab=vss}
C {lab_pin.sym} 1200 -150 0 1 {name=l23 sig_type=std_logic lab=vss}
N -700 200 -660 200 {lab=ibias}
N -660 200 -600 200 {lab=ibias}
N -660 200 -660 250 {lab=ibias}
N -660 250 -640 250 {lab=ibias}
N -600 200 -600 220 {lab=ibias}
N -600 200 -520 200 {lab=ibias}
N -520 200 -520 250 {lab=ibias}
N -520 250 -500 250 {lab=ibias}
N -600 280 -600 300 {lab=vss}
C {lab_pin.sym} -600 300 0 0 {name=l24 sig_type=std_logic lab=vss}
N -600 250 -570 250 {lab=vss}
C {lab_pin.sym} -570 250 0 1 {name=l25 sig_type=std_logic lab=vss}
N -460 280 -460 300 {lab=vss}
C {lab_pin.sym} -460 300 0 0 {name=l26 sig_type=std_logic lab=vss}
N -460 250 -430 250 {lab=vss}
C {lab_pin.sym} -430 250 0 1 {name=l27 sig_type=std_logic lab=vss}
N -460 220 -460 190 {lab=pgate}
N -460 190 -460 160 {lab=pgate}
N -420 130 -400 130 {lab=pgate}
N -400 130 -380 130 {lab=pgate}
N -400 130 -400 190 {lab=pgate}
N -400 190 -460 190 {lab=pgate}
C {lab_pin.sym} -400 190 0 1 {name=l28 sig_type=std_logic lab=pgate}
N -460 100 -460 80 {lab=vdd}
C {lab_pin.sym} -460 80 0 0 {name=l29 sig_type=std_logic lab=vdd}
N -460 130 -490 130 {lab=vdd}
C {lab_pin.sym} -490 130 0 0 {name=l30 sig_type=std_logic lab=vdd}
N -340 100 -340 80 {lab=vdd}
C {lab_pin.sym} -340 80 0 0 {name=l31 sig_type=std_logic lab=vdd}
N -340 130 -310 130 {lab=vdd}
C {lab_pin.sym} -310 130 0 1 {name=l32 sig_type=std_logic lab=vdd}
N -340 160 -340 220 {lab=ct}
N -340 220 -260 220 {lab=ct}
N -340 280 -340 300 {lab=vss}
C {lab_pin.sym} -340 300 0 0 {name=l33 sig_type=std_logic lab=vss}
N 1420 -460 1390 -460 {lab=band[0]}
C {lab_pin.sym} 1390 -460 0 0 {name=l34 sig_type=std_logic lab=band[0]}
N 1500 -460 1530 -460 {lab=sw0}
C {lab_pin.sym} 1530 -460 0 1 {name=l35 sig_type=std_logic lab=sw0}
N 1500 -370 1500 -400 {lab=tankp}
N 1500 -310 1500 -285 {lab=bankp0}
N 1500 -285 1500 -260 {lab=bankp0}
N 1500 -285 1440 -285 {lab=bankp0}
N 1440 -285 1380 -285 {lab=bankp0}
C {lab_wire.sym} 1440 -285 0 0 {name=l138 sig_type=std_logic lab=bankp0}
N 1500 -230 1530 -230 {lab=vss}
C {lab_pin.sym} 1530 -230 0 1 {name=l36 sig_type=std_logic lab=vss}
N 1460 -230 1430 -230 {lab=sw0}
C {lab_pin.sym} 1430 -230 0 0 {name=l37 sig_type=std_logic lab=sw0}
N 1500 -200 1500 -175 {lab=bankn0}
N 1500 -175 1500 -150 {lab=bankn0}
N 1500 -175 1560 -175 {lab=bankn0}
N 1560 -175 1620 -175 {lab=bankn0}
C {lab_wire.sym} 1560 -175 0 0 {name=l139 sig_type=std_logic lab=bankn0}
N 1500 -90 1500 -20 {lab=tankn}
N 1380 -290 1380 -285 {lab=bankp0}
N 1380 -285 1380 -280 {lab=bankp0}
N 1340 -320 1320 -320 {lab=sw0}
N 1320 -320 1320 -285 {lab=sw0}
N 1320 -285 1320 -250 {lab=sw0}
N 1320 -250 1340 -250 {lab=sw0}
N 1320 -285 1290 -285 {lab=sw0}
C {lab_pin.sym} 1290 -285 0 0 {name=l38 sig_type=std_logic lab=sw0}
N 1380 -350 1380 -370 {lab=ct}
C {lab_pin.sym} 1380 -370 0 0 {name=l39 sig_type=std_logic lab=ct}
N 1380 -220 1380 -200 {lab=vss}
C {lab_pin.sym} 1380 -200 0 0 {name=l40 sig_type=std_logic lab=vss}
N 1380 -320 1410 -320 {lab=vdd}
C {lab_pin.sym} 1410 -320 0 1 {name=l41 sig_type=std_logic lab=vdd}
N 1380 -250 1410 -250 {lab=vss}
C {lab_pin.sym} 1410 -250 0 1 {name=l42 sig_type=std_logic lab=vss}
N 1620 -180 1620 -175 {lab=bankn0}
N 1620 -175 1620 -170 {lab=bankn0}
N 1660 -210 1680 -210 {lab=sw0}
N 1680 -210 1680 -175 {lab=sw0}
N 1680 -175 1680 -140 {lab=sw0}
N 1680 -140 1660 -140 {lab=sw0}
N 1680 -175 1710 -175 {lab=sw0}
C {lab_pin.sym} 1710 -175 0 1 {name=l43 sig_type=std_logic lab=sw0}
N 1620 -240 1620 -260 {lab=ct}
C {lab_pin.sym} 1620 -260 0 0 {name=l44 sig_type=std_logic lab=ct}
N 1620 -110 1620 -90 {lab=vss}
C {lab_pin.sym} 1620 -90 0 0 {name=l45 sig_type=std_logic lab=vss}
N 1620 -210 1590 -210 {lab=vdd}
C {lab_pin.sym} 1590 -210 0 0 {name=l46 sig_type=std_logic lab=vdd}
N 1620 -140 1590 -140 {lab=vss}
C {lab_pin.sym} 1590 -140 0 0 {name=l47 sig_type=std_logic lab=vss}
N 1920 -460 1890 -460 {lab=band[1]}
C {lab_pin.sym} 1890 -460 0 0 {name=l48 sig_type=std_logic lab=band[1]}
N 2000 -460 2030 -460 {lab=sw1}
C {lab_pin.sym} 2030 -460 0 1 {name=l49 sig_type=std_logic lab=sw1}
N 2000 -370 2000 -400 {lab=tankp}
N 2000 -310 2000 -285 {lab=bankp1}
N 2000 -285 2000 -260 {lab=bankp1}
N 2000 -285 1940 -285 {lab=bankp1}
N 1940 -285 1880 -285 {lab=bankp1}
C {lab_wire.sym} 1940 -285 0 0 {name=l140 sig_type=std_logic lab=bankp1}
N 2000 -230 2030 -230 {lab=vss}
C {lab_pin.sym} 2030 -230 0 1 {name=l50 sig_type=std_logic lab=vss}
N 1960 -230 1930 -230 {lab=sw1}
C {lab_pin.sym} 1930 -230 0 0 {name=l51 sig_type=std_logic lab=sw1}
N 2000 -200 2000 -175 {lab=bankn1}
N 2000 -175 2000 -150 {lab=bankn1}
N 2000 -175 2060 -175 {lab=bankn1}
N 2060 -175 2120 -175 {lab=bankn1}
C {lab_wire.sym} 2060 -175 0 0 {name=l141 sig_type=std_logic lab=bankn1}
N 2000 -90 2000 -20 {lab=tankn}
N 1880 -290 1880 -285 {lab=bankp1}
N 1880 -285 1880 -280 {lab=bankp1}
N 1840 -320 1820 -320 {lab=sw1}
N 1820 -320 1820 -285 {lab=sw1}
N 1820 -285 1820 -250 {lab=sw1}
N 1820 -250 1840 -250 {lab=sw1}
N 1820 -285 1790 -285 {lab=sw1}
C {lab_pin.sym} 1790 -285 0 0 {name=l52 sig_type=std_logic lab=sw1}
N 1880 -350 1880 -370 {lab=ct}
C {lab_pin.sym} 1880 -370 0 0 {name=l53 sig_type=std_logic lab=ct}
N 1880 -220 1880 -200 {lab=vss}
C {lab_pin.sym} 1880 -200 0 0 {name=l54 sig_type=std_logic lab=vss}
N 1880 -320 1910 -320 {lab=vdd}
C {lab_pin.sym} 1910 -320 0 1 {name=l55 sig_type=std_logic lab=vdd}
N 1880 -250 1910 -250 {lab=vss}
C {lab_pin.sym} 1910 -250 0 1 {name=l56 sig_type=std_logic lab=vss}
N 2120 -180 2120 -175 {lab=bankn1}
N 2120 -175 2120 -170 {lab=bankn1}
N 2160 -210 2180 -210 {lab=sw1}
N 2180 -210 2180 -175 {lab=sw1}
N 2180 -175 2180 -140 {lab=sw1}
N 2180 -140 2160 -140 {lab=sw1}
N 2180 -175 2210 -175 {lab=sw1}
C {lab_pin.sym} 2210 -175 0 1 {name=l57 sig_type=std_logic lab=sw1}
N 2120 -240 2120 -260 {lab=ct}
C {lab_pin.sym} 2120 -260 0 0 {name=l58 sig_type=std_logic lab=ct}
N 2120 -110 2120 -90 {lab=vss}
C {lab_pin.sym} 2120 -90 0 0 {name=l59 sig_type=std_logic lab=vss}
N 2120 -210 2090 -210 {lab=vdd}
C {lab_pin.sym} 2090 -210 0 0 {name=l60 sig_type=std_logic lab=vdd}
N 2120 -140 2090 -140 {lab=vss}
C {lab_pin.sym} 2090 -140 0 0 {name=l61 sig_type=std_logic lab=vss}
N 2420 -460 2390 -460 {lab=band[2]}
C {lab_pin.sym} 2390 -460 0 0 {name=l62 sig_type=std_logic lab=band[2]}
N 2500 -460 2530 -460 {lab=sw2}
C {lab_pin.sym} 2530 -460 0 1 {name=l63 sig_type=std_logic lab=sw2}
N 2500 -370 2500 -400 {lab=tankp}
N 2500 -310 2500 -285 {lab=bankp2}
N 2500 -285 2500 -260 {lab=bankp2}
N 2500 -285 2440 -285 {lab=bankp2}
N 2440 -285 2380 -285 {lab=bankp2}
C {lab_wire.sym} 2440 -285 0 0 {name=l142 sig_type=std_logic lab=bankp2}
N 2500 -230 2530 -230 {lab=vss}
C {lab_pin.sym} 2530 -230 0 1 {name=l64 sig_type=std_logic lab=vss}
N 2460 -230 2430 -230 {lab=sw2}
C {lab_pin.sym} 2430 -230 0 0 {name=l65 sig_type=std_logic lab=sw2}
N 2500 -200 2500 -175 {lab=bankn2}
N 2500 -175 2500 -150 {lab=bankn2}
N 2500 -175 2560 -175 {lab=bankn2}
N 2560 -175 2620 -175 {lab=bankn2}
C {lab_wire.sym} 2560 -175 0 0 {name=l143 sig_type=std_logic lab=bankn2}
N 2500 -90 2500 -20 {lab=tankn}
N 2380 -290 2380 -285 {lab=bankp2}
N 2380 -285 2380 -280 {lab=bankp2}
N 2340 -320 2320 -320 {lab=sw2}
N 2320 -320 2320 -285 {lab=sw2}
N 2320 -285 2320 -250 {lab=sw2}
N 2320 -250 2340 -250 {lab=sw2}
N 2320 -285 2290 -285 {lab=sw2}
C {lab_pin.sym} 2290 -285 0 0 {name=l66 sig_type=std_logic lab=sw2}
N 2380 -350 2380 -370 {lab=ct}
C {lab_pin.sym} 2380 -370 0 0 {name=l67 sig_type=std_logic lab=ct}
N 2380 -220 2380 -200 {lab=vss}
C {lab_pin.sym} 2380 -200 0 0 {name=l68 sig_type=std_logic lab=vss}
N 2380 -320 2410 -320 {lab=vdd}
C {lab_pin.sym} 2410 -320 0 1 {name=l69 sig_type=std_logic lab=vdd}
N 2380 -250 2410 -250 {lab=vss}
C {lab_pin.sym} 2410 -250 0 1 {name=l70 sig_type=std_logic lab=vss}
N 2620 -180 2620 -175 {lab=bankn2}
N 2620 -175 2620 -170 {lab=bankn2}
N 2660 -210 2680 -210 {lab=sw2}
N 2680 -210 2680 -175 {lab=sw2}
N 2680 -175 2680 -140 {lab=sw2}
N 2680 -140 2660 -140 {lab=sw2}
N 2680 -175 2710 -175 {lab=sw2}
C {lab_pin.sym} 2710 -175 0 1 {name=l71 sig_type=std_logic lab=sw2}
N 2620 -240 2620 -260 {lab=ct}
C {lab_pin.sym} 2620 -260 0 0 {name=l72 sig_type=std_logic lab=ct}
N 2620 -110 2620 -90 {lab=vss}
C {lab_pin.sym} 2620 -90 0 0 {name=l73 sig_type=std_logic lab=vss}
N 2620 -210 2590 -210 {lab=vdd}
C {lab_pin.sym} 2590 -210 0 0 {name=l74 sig_type=std_logic lab=vdd}
N 2620 -140 2590 -140 {lab=vss}
C {lab_pin.sym} 2590 -140 0 0 {name=l75 sig_type=std_logic lab=vss}
N 2920 -460 2890 -460 {lab=band[3]}
C {lab_pin.sym} 2890 -460 0 0 {name=l76 sig_type=std_logic lab=band[3]}
N 3000 -460 3030 -460 {lab=sw3}
C {lab_pin.sym} 3030 -460 0 1 {name=l77 sig_type=std_logic lab=sw3}
N 3000 -370 3000 -400 {lab=tankp}
N 3000 -310 3000 -285 {lab=bankp3}
N 3000 -285 3000 -260 {lab=bankp3}
N 3000 -285 2940 -285 {lab=bankp3}
N 2940 -285 2880 -285 {lab=bankp3}
C {lab_wire.sym} 2940 -285 0 0 {name=l144 sig_type=std_logic lab=bankp3}
N 3000 -230 3030 -230 {lab=vss}
C {lab_pin.sym} 3030 -230 0 1 {name=l78 sig_type=std_logic lab=vss}
N 2960 -230 2930 -230 {lab=sw3}
C {lab_pin.sym} 2930 -230 0 0 {name=l79 sig_type=std_logic lab=sw3}
N 3000 -200 3000 -175 {lab=bankn3}
N 3000 -175 3000 -150 {lab=bankn3}
N 3000 -175 3060 -175 {lab=bankn3}
N 3060 -175 3120 -175 {lab=bankn3}
C {lab_wire.sym} 3060 -175 0 0 {name=l145 sig_type=std_logic lab=bankn3}
N 3000 -90 3000 -20 {lab=tankn}
N 2880 -290 2880 -285 {lab=bankp3}
N 2880 -285 2880 -280 {lab=bankp3}
N 2840 -320 2820 -320 {lab=sw3}
N 2820 -320 2820 -285 {lab=sw3}
N 2820 -285 2820 -250 {lab=sw3}
N 2820 -250 2840 -250 {lab=sw3}
N 2820 -285 2790 -285 {lab=sw3}
C {lab_pin.sym} 2790 -285 0 0 {name=l80 sig_type=std_logic lab=sw3}
N 2880 -350 2880 -370 {lab=ct}
C {lab_pin.sym} 2880 -370 0 0 {name=l81 sig_type=std_logic lab=ct}
N 2880 -220 2880 -200 {lab=vss}
C {lab_pin.sym} 2880 -200 0 0 {name=l82 sig_type=std_logic lab=vss}
N 2880 -320 2910 -320 {lab=vdd}
C {lab_pin.sym} 2910 -320 0 1 {name=l83 sig_type=std_logic lab=vdd}
N 2880 -250 2910 -250 {lab=vss}
C {lab_pin.sym} 2910 -250 0 1 {name=l84 sig_type=std_logic lab=vss}
N 3120 -180 3120 -175 {lab=bankn3}
N 3120 -175 3120 -170 {lab=bankn3}
N 3160 -210 3180 -210 {lab=sw3}
N 3180 -210 3180 -175 {lab=sw3}
N 3180 -175 3180 -140 {lab=sw3}
N 3180 -140 3160 -140 {lab=sw3}
N 3180 -175 3210 -175 {lab=sw3}
C {lab_pin.sym} 3210 -175 0 1 {name=l85 sig_type=std_logic lab=sw3}
N 3120 -240 3120 -260 {lab=ct}
C {lab_pin.sym} 3120 -260 0 0 {name=l86 sig_type=std_logic lab=ct}
N 3120 -110 3120 -90 {lab=vss}
C {lab_pin.sym} 3120 -90 0 0 {name=l87 sig_type=std_logic lab=vss}
N 3120 -210 3090 -210 {lab=vdd}
C {lab_pin.sym} 3090 -210 0 0 {name=l88 sig_type=std_logic lab=vdd}
N 3120 -140 3090 -140 {lab=vss}
C {lab_pin.sym} 3090 -140 0 0 {name=l89 sig_type=std_logic lab=vss}
N 3420 -460 3390 -460 {lab=band[4]}
C {lab_pin.sym} 3390 -460 0 0 {name=l90 sig_type=std_logic lab=band[4]}
N 3500 -460 3530 -460 {lab=sw4}
C {lab_pin.sym} 3530 -460 0 1 {name=l91 sig_type=std_logic lab=sw4}
N 3500 -370 3500 -400 {lab=tankp}
N 3500 -310 3500 -285 {lab=bankp4}
N 3500 -285 3500 -260 {lab=bankp4}
N 3500 -285 3440 -285 {lab=bankp4}
N 3440 -285 3380 -285 {lab=bankp4}
C {lab_wire.sym} 3440 -285 0 0 {name=l146 sig_type=std_logic lab=bankp4}
N 3500 -230 3530 -230 {lab=vss}
C {lab_pin.sym} 3530 -230 0 1 {name=l92 sig_type=std_logic lab=vss}
N 3460 -230 3430 -230 {lab=sw4}
C {lab_pin.sym} 3430 -230 0 0 {name=l93 sig_type=std_logic lab=sw4}
N 3500 -200 3500 -175 {lab=bankn4}
N 3500 -175 3500 -150 {lab=bankn4}
N 3500 -175 3560 -175 {lab=bankn4}
N 3560 -175 3620 -175 {lab=bankn4}
C {lab_wire.sym} 3560 -175 0 0 {name=l147 sig_type=std_logic lab=bankn4}
N 3500 -90 3500 -20 {lab=tankn}
N 3380 -290 3380 -285 {lab=bankp4}
N 3380 -285 3380 -280 {lab=bankp4}
N 3340 -320 3320 -320 {lab=sw4}
N 3320 -320 3320 -285 {lab=sw4}
N 3320 -285 3320 -250 {lab=sw4}
N 3320 -250 3340 -250 {lab=sw4}
N 3320 -285 3290 -285 {lab=sw4}
C {lab_pin.sym} 3290 -285 0 0 {name=l94 sig_type=std_logic lab=sw4}
N 3380 -350 3380 -370 {lab=ct}
C {lab_pin.sym} 3380 -370 0 0 {name=l95 sig_type=std_logic lab=ct}
N 3380 -220 3380 -200 {lab=vss}
C {lab_pin.sym} 3380 -200 0 0 {name=l96 sig_type=std_logic lab=vss}
N 3380 -320 3410 -320 {lab=vdd}
C {lab_pin.sym} 3410 -320 0 1 {name=l97 sig_type=std_logic lab=vdd}
N 3380 -250 3410 -250 {lab=vss}
C {lab_pin.sym} 3410 -250 0 1 {name=l98 sig_type=std_logic lab=vss}
N 3620 -180 3620 -175 {lab=bankn4}
N 3620 -175 3620 -170 {lab=bankn4}
N 3660 -210 3680 -210 {lab=sw4}
N 3680 -210 3680 -175 {lab=sw4}
N 3680 -175 3680 -140 {lab=sw4}
N 3680 -140 3660 -140 {lab=sw4}
N 3680 -175 3710 -175 {lab=sw4}
C {lab_pin.sym} 3710 -175 0 1 {name=l99 sig_type=std_logic lab=sw4}
N 3620 -240 3620 -260 {lab=ct}
C {lab_pin.sym} 3620 -260 0 0 {name=l100 sig_type=std_logic lab=ct}
N 3620 -110 3620 -90 {lab=vss}
C {lab_pin.sym} 3620 -90 0 0 {name=l101 sig_type=std_logic lab=vss}
N 3620 -210 3590 -210 {lab=vdd}
C {lab_pin.sym} 3590 -210 0 0 {name=l102 sig_type=std_logic lab=vdd}
N 3620 -140 3590 -140 {lab=vss}
C {lab_pin.sym} 3590 -140 0 0 {name=l103 sig_type=std_logic lab=vss}
N -600 530 -600 550 {lab=nref}
N -600 550 -600 570 {lab=nref}
N -400 530 -400 550 {lab=pref}
N -400 550 -400 570 {lab=pref}
N -560 500 -460 500 {lab=pref}
N -460 500 -440 500 {lab=pref}
N -460 500 -460 550 {lab=pref}
N -460 550 -400 550 {lab=pref}
C {lab_pin.sym} -460 550 0 0 {name=l104 sig_type=std_logic lab=pref}
N -560 600 -540 600 {lab=nref}
N -540 600 -440 600 {lab=nref}
N -540 600 -540 550 {lab=nref}
N -540 550 -600 550 {lab=nref}
C {lab_pin.sym} -540 550 0 1 {name=l105 sig_type=std_logic lab=nref}
N -400 630 -400 645 {lab=rsrc}
N -400 645 -400 660 {lab=rsrc}
C {lab_wire.sym} -400 645 0 0 {name=l106 sig_type=std_logic lab=rsrc}
N -600 470 -600 450 {lab=vdd}
C {lab_pin.sym} -600 450 0 0 {name=l107 sig_type=std_logic lab=vdd}
N -400 470 -400 450 {lab=vdd}
C {lab_pin.sym} -400 450 0 0 {name=l108 sig_type=std_logic lab=vdd}
N -600 630 -600 650 {lab=vss}
C {lab_pin.sym} -600 650 0 0 {name=l109 sig_type=std_logic lab=vss}
N -400 720 -400 740 {lab=vss}
C {lab_pin.sym} -400 740 0 0 {name=l110 sig_type=std_logic lab=vss}
N -600 500 -630 500 {lab=vdd}
C {lab_pin.sym} -630 500 0 0 {name=l111 sig_type=std_logic lab=vdd}
N -600 600 -630 600 {lab=vss}
C {lab_pin.sym} -630 600 0 0 {name=l112 sig_type=std_logic lab=vss}
N -400 500 -370 500 {lab=vdd}
C {lab_pin.sym} -370 500 0 1 {name=l113 sig_type=std_logic lab=vdd}
N -400 600 -370 600 {lab=vss}
C {lab_pin.sym} -370 600 0 1 {name=l114 sig_type=std_logic lab=vss}
N -800 530 -800 550 {lab=start}
N -800 550 -800 570 {lab=start}
N -840 500 -860 500 {lab=start}
N -860 500 -860 550 {lab=start}
N -860 550 -830 550 {lab=start}
N -830 550 -800 550 {lab=start}
C {lab_wire.sym} -830 550 0 0 {name=l115 sig_type=std_logic lab=start}
N -860 550 -860 720 {lab=start}
N -860 720 -780 720 {lab=start}
N -800 470 -800 450 {lab=vdd}
C {lab_pin.sym} -800 450 0 0 {name=l116 sig_type=std_logic lab=vdd}
N -800 500 -770 500 {lab=vdd}
C {lab_pin.sym} -770 500 0 1 {name=l117 sig_type=std_logic lab=vdd}
N -760 600 -730 600 {lab=nref}
C {lab_pin.sym} -730 600 0 1 {name=l118 sig_type=std_logic lab=nref}
N -800 630 -800 650 {lab=vss}
C {lab_pin.sym} -800 650 0 0 {name=l119 sig_type=std_logic lab=vss}
N -800 600 -830 600 {lab=vss}
C {lab_pin.sym} -830 600 0 0 {name=l120 sig_type=std_logic lab=vss}
N -740 690 -740 670 {lab=pref}
C {lab_pin.sym} -740 670 0 1 {name=l121 sig_type=std_logic lab=pref}
N -740 750 -740 770 {lab=vss}
C {lab_pin.sym} -740 770 0 0 {name=l122 sig_type=std_logic lab=vss}
N -740 720 -710 720 {lab=vss}
C {lab_pin.sym} -710 720 0 1 {name=l123 sig_type=std_logic lab=vss}
N -240 500 -270 500 {lab=pref}
C {lab_pin.sym} -270 500 0 0 {name=l124 sig_type=std_logic lab=pref}
N -200 470 -200 450 {lab=vdd}
C {lab_pin.sym} -200 450 0 0 {name=l125 sig_type=std_logic lab=vdd}
N -200 500 -170 500 {lab=vdd}
C {lab_pin.sym} -170 500 0 1 {name=l126 sig_type=std_logic lab=vdd}
N -200 530 -200 545 {lab=vgate}
N -200 545 -200 560 {lab=vgate}
N -240 590 -260 590 {lab=vgate}
N -260 590 -260 545 {lab=vgate}
N -260 545 -200 545 {lab=vgate}
N -200 545 -100 545 {lab=vgate}
N -100 545 -20 545 {lab=vgate}
N -20 545 30 545 {lab=vgate}
C {lab_pin.sym} 30 545 0 1 {name=l127 sig_type=std_logic lab=vgate}
N -100 605 -70 605 {lab=vss}
C {lab_pin.sym} -70 605 0 1 {name=l128 sig_type=std_logic lab=vss}
N -20 605 10 605 {lab=vss}
C {lab_pin.sym} 10 605 0 1 {name=l129 sig_type=std_logic lab=vss}
N -200 590 -170 590 {lab=vss}
C {lab_pin.sym} -170 590 0 1 {name=l130 sig_type=std_logic lab=vss}
N -200 620 -200 635 {lab=vgatelow}
N -200 635 -200 650 {lab=vgatelow}
N -240 680 -260 680 {lab=vgatelow}
N -260 680 -260 635 {lab=vgatelow}
N -260 635 -200 635 {lab=vgatelow}
N -200 635 -100 635 {lab=vgatelow}
N -100 635 -20 635 {lab=vgatelow}
N -20 635 30 635 {lab=vgatelow}
C {lab_pin.sym} 30 635 0 1 {name=l131 sig_type=std_logic lab=vgatelow}
N -100 695 -100 715 {lab=vss}
C {lab_pin.sym} -100 715 0 0 {name=l132 sig_type=std_logic lab=vss}
N -20 695 -20 715 {lab=vss}
C {lab_pin.sym} -20 715 0 0 {name=l133 sig_type=std_logic lab=vss}
N -200 680 -170 680 {lab=vss}
C {lab_pin.sym} -170 680 0 1 {name=l134 sig_type=std_logic lab=vss}
N -200 710 -200 725 {lab=vstack}
N -200 725 -200 740 {lab=vstack}
N -240 770 -260 770 {lab=vstack}
N -260 770 -260 725 {lab=vstack}
N -260 725 -200 725 {lab=vstack}
C {lab_pin.sym} -260 725 0 0 {name=l135 sig_type=std_logic lab=vstack}
N -200 770 -170 770 {lab=vss}
C {lab_pin.sym} -170 770 0 1 {name=l136 sig_type=std_logic lab=vss}
N -200 800 -200 820 {lab=vss}
C {lab_pin.sym} -200 820 0 0 {name=l137 sig_type=std_logic lab=vss}
