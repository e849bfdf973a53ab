v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clock input and bias} -1480 -480 0 0 0.3 0.3 {}
T {AC-coupled tank, gates biased at 0.8 vdd} -1480 -440 0 0 0.15 0.15 {}
T {CIP, CIN 7 x 7 um: 73 fF, lower tank load, 0.3 V at the clock gates} -1480 660 0 0 0.15 0.15 {}
T {RIP, RIN L 38.5u: 20 kOhm, input corner near 80 MHz} -1480 680 0 0 0.15 0.15 {}
T {RBT L 9.6u, RBB L 38.5u: clock bias 0.8 vdd, tail above 0.18 V at slow} -1480 700 0 0 0.15 0.15 {}
T {CBC 20 x 20 um: 600 fF, holds the clock bias against kickback} -1480 720 0 0 0.15 0.15 {}
T {MNB W 4u L 0.5u: 50 uA diode near 0.55 V} -1480 740 0 0 0.15 0.15 {}
T {CW1 to CW3: wire load estimates, 40 and 50 um} -1480 760 0 0 0.15 0.15 {}
T {A master} -760 -480 0 0 0.3 0.3 {}
T {B high forces A high (divide by 3)} -760 -440 0 0 0.15 0.15 {}
T {A slave: outp, outn} -110 -480 0 0 0.3 0.3 {}
T {B master} 390 -480 0 0 0.3 0.3 {}
T {enabled by p and modin} 390 -440 0 0 0.15 0.15 {}
T {B slave} 990 -480 0 0 0.3 0.3 {}
T {mod master} 1490 -480 0 0 0.3 0.3 {}
T {loads outp, outn only with modin} 1490 -440 0 0 0.15 0.15 {}
T {mod slave} 2090 -480 0 0 0.3 0.3 {}
T {mod to CMOS} 2630 -480 0 0 0.3 0.3 {}
T {latch A and B sizes} -760 180 0 0 0.2 0.2 {}
T {tails m 12: 0.5 mA per latch, full swing at 5.5 GHz slow} -760 210 0 0 0.15 0.15 {}
T {clock pairs W 5u: keep the tail node above 0.25 V} -760 230 0 0 0.15 0.15 {}
T {cross pairs W 8u: regenerate at slow from a 0.5 V tank} -760 250 0 0 0.15 0.15 {}
T {loads L 4u: about 1 kOhm, 0.4 V swing at 0.4 mA} -760 270 0 0 0.15 0.15 {}
T {data pairs W 4u} -760 290 0 0 0.15 0.15 {}
T {MDam3 W 16u: B wins against outn at fast, 20u slows B at slow} -760 310 0 0 0.15 0.15 {}
T {MDbm1 W 4u: CMOS-driven switch, 20 mV drop} 390 290 0 0 0.15 0.15 {}
T {MDbm4 W 4u: forces B low when disabled} 390 310 0 0 0.15 0.15 {}
T {mod latch sizes} 1490 290 0 0 0.2 0.2 {}
T {tails m 6: 0.25 mA per mod latch} 1490 320 0 0 0.15 0.15 {}
T {clock pairs W 3u: keep the tail node above 0.25 V} 1490 340 0 0 0.15 0.15 {}
T {cross pairs W 8u, data pairs W 4u, as latch A} 1490 360 0 0 0.15 0.15 {}
T {loads L 4u: about 1 kOhm, 0.2 V swing at 0.2 mA} 1490 380 0 0 0.15 0.15 {}
T {MDmm1 W 4u: CMOS-driven switch} 1490 400 0 0 0.15 0.15 {}
T {MDmm4 W 4u: forces M low without modin} 1490 420 0 0 0.15 0.15 {}
T {MTO m 2: 100 uA for the mod converter} 2630 40 0 0 0.15 0.15 {}
T {MO1, MO2 W 1u: input pair} 2630 60 0 0 0.15 0.15 {}
T {MO3, MO4 W 1u: diode loads} 2630 80 0 0 0.15 0.15 {}
T {MO5 W 1u: copies the M side} 2630 100 0 0 0.15 0.15 {}
T {MO6 W 1u: pulls level high for M low} 2630 120 0 0 0.15 0.15 {}
T {MO7 W 0.5u: diode of the pull-down mirror} 2630 140 0 0 0.15 0.15 {}
T {MO8 W 0.5u: pulls level low for M high} 2630 160 0 0 0.15 0.15 {}
T {MNO9 W 0.5u: small load only; MPO9 W 1u: twice the NMOS for equal edges} 2630 180 0 0 0.15 0.15 {}
T {enable: p with modin or its late copy, and modin inverted} -760 400 0 0 0.3 0.3 {}
T {XDLYM dlygate4sd1: enable 0.55 to 0.69 ns, one swallow slot at any phase} -760 760 0 0 0.15 0.15 {}
T {XOAIE o21ai: p with modin or its late copy} -760 780 0 0 0.15 0.15 {}
T {MNE3, MNM3 W 1u: each drives one switch gate} -760 840 0 0 0.15 0.15 {}
T {MPE3, MPM3 W 2u: twice the NMOS for equal edges} -760 860 0 0 0.15 0.15 {}
T {outputs} 180 300 0 0 0.3 0.3 {}
T {CW4, CW5: wire load estimates, 60 um} 180 600 0 0 0.15 0.15 {}
C {iopin.sym} -1480 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -1480 -370 0 0 {name=p2 lab=vss}
C {ipin.sym} -1480 -90 0 0 {name=p3 lab=inp}
C {ipin.sym} -1480 210 0 0 {name=p4 lab=inn}
C {ipin.sym} -1480 -340 0 0 {name=p5 lab=p}
C {ipin.sym} -1480 -310 0 0 {name=p6 lab=modin}
C {opin.sym} 3380 -200 0 0 {name=p7 lab=modout}
C {opin.sym} 320 350 0 0 {name=p8 lab=outp}
C {opin.sym} 320 470 0 0 {name=p9 lab=outn}
C {ipin.sym} -1480 520 0 0 {name=p10 lab=ibias}
N -1480 -90 -1400 -90 {lab=inp}
N -1400 -90 -1400 -70 {lab=inp}
C {sg13g2_pr/cap_cmim.sym} -1400 -40 0 0 {name=CIP model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
N -1400 -10 -1400 20 {lab=clockp}
N -1400 20 -1300 20 {lab=clockp}
N -1400 20 -1400 50 {lab=clockp}
C {capa.sym} -1400 80 0 0 {name=CW2 m=1 value=4f footprint=1206 device="ceramic capacitor"}
N -1400 110 -1400 130 {lab=vss}
C {lab_pin.sym} -1400 130 0 0 {name=l1 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} -1300 -10 0 0 {name=RIP w=0.5u l=38.5u model=rppd body=vss spiceprefix=X b=0 m=1}
N -1300 20 -1220 20 {lab=clockp}
C {lab_pin.sym} -1220 20 0 1 {name=l2 sig_type=std_logic lab=clockp}
N -1300 -40 -1300 -80 {lab=vclock}
N -1300 -80 -1160 -80 {lab=vclock}
N -1160 -80 -1160 -155 {lab=vclock}
N -1160 -155 -1100 -155 {lab=vclock}
C {lab_pin.sym} -1160 -155 0 0 {name=l3 sig_type=std_logic lab=vclock}
N -1480 210 -1400 210 {lab=inn}
N -1400 210 -1400 230 {lab=inn}
C {sg13g2_pr/cap_cmim.sym} -1400 260 0 0 {name=CIN model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
N -1400 290 -1400 320 {lab=clockn}
N -1400 320 -1300 320 {lab=clockn}
N -1400 320 -1400 350 {lab=clockn}
C {capa.sym} -1400 380 0 0 {name=CW3 m=1 value=4f footprint=1206 device="ceramic capacitor"}
N -1400 410 -1400 430 {lab=vss}
C {lab_pin.sym} -1400 430 0 0 {name=l4 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} -1300 290 0 0 {name=RIN w=0.5u l=38.5u model=rppd body=vss spiceprefix=X b=0 m=1}
N -1300 320 -1220 320 {lab=clockn}
C {lab_pin.sym} -1220 320 0 1 {name=l5 sig_type=std_logic lab=clockn}
N -1300 260 -1300 220 {lab=vclock}
N -1300 220 -1160 220 {lab=vclock}
N -1160 220 -1160 -80 {lab=vclock}
C {sg13g2_pr/rppd.sym} -1100 -200 0 0 {name=RBT w=0.5u l=9.6u model=rppd body=vss spiceprefix=X b=0 m=1}
N -1100 -230 -1100 -250 {lab=vdd}
C {lab_pin.sym} -1100 -250 0 0 {name=l6 sig_type=std_logic lab=vdd}
N -1100 -170 -1100 -155 {lab=vclock}
N -1100 -155 -1100 -140 {lab=vclock}
C {sg13g2_pr/rppd.sym} -1100 -110 0 0 {name=RBB w=0.5u l=38.5u model=rppd body=vss spiceprefix=X b=0 m=1}
N -1100 -80 -1100 -60 {lab=vss}
C {lab_pin.sym} -1100 -60 0 0 {name=l7 sig_type=std_logic lab=vss}
N -1100 -155 -1020 -155 {lab=vclock}
C {sg13g2_pr/cap_cmim.sym} -1020 -125 0 0 {name=CBC model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
N -1020 -95 -1020 -75 {lab=vss}
C {lab_pin.sym} -1020 -75 0 0 {name=l8 sig_type=std_logic lab=vss}
N -1480 520 -1160 520 {lab=ibias}
N -1160 520 -1160 560 {lab=ibias}
N -1160 560 -1140 560 {lab=ibias}
N -1160 520 -1100 520 {lab=ibias}
N -1100 520 -1100 530 {lab=ibias}
N -1100 520 -1020 520 {lab=ibias}
C {sg13g2_pr/sg13_lv_nmos.sym} -1120 560 0 0 {name=MNB l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -1100 590 -1100 610 {lab=vss}
C {lab_pin.sym} -1100 610 0 0 {name=l9 sig_type=std_logic lab=vss}
N -1100 560 -1070 560 {lab=vss}
C {lab_pin.sym} -1070 560 0 1 {name=l10 sig_type=std_logic lab=vss}
C {capa.sym} -1020 550 0 0 {name=CW1 m=1 value=3f footprint=1206 device="ceramic capacitor"}
N -1020 580 -1020 600 {lab=vss}
C {lab_pin.sym} -1020 600 0 0 {name=l11 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} -700 -300 0 0 {name=RLamn w=1u l=4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -460 -300 0 0 {name=RLamp w=1u l=4u model=rppd body=vss spiceprefix=X b=0 m=1}
N -700 -330 -700 -350 {lab=vdd}
C {lab_pin.sym} -700 -350 0 0 {name=l12 sig_type=std_logic lab=vdd}
N -460 -330 -460 -350 {lab=vdd}
C {lab_pin.sym} -460 -350 0 0 {name=l13 sig_type=std_logic lab=vdd}
N -700 -270 -700 -250 {lab=am_n}
N -700 -250 -700 -200 {lab=am_n}
N -700 -200 -600 -200 {lab=am_n}
N -700 -200 -760 -200 {lab=am_n}
C {lab_pin.sym} -760 -200 0 0 {name=l14 sig_type=std_logic lab=am_n}
N -460 -270 -460 -240 {lab=am_p}
N -460 -240 -460 -200 {lab=am_p}
N -560 -200 -460 -200 {lab=am_p}
N -460 -200 -300 -200 {lab=am_p}
N -300 -200 -240 -200 {lab=am_p}
C {lab_pin.sym} -240 -200 0 1 {name=l15 sig_type=std_logic lab=am_p}
N -640 -170 -640 -240 {lab=am_p}
N -640 -240 -460 -240 {lab=am_p}
N -520 -170 -520 -250 {lab=am_n}
N -520 -250 -700 -250 {lab=am_n}
C {sg13g2_pr/sg13_lv_nmos.sym} -720 -170 0 0 {name=MDam1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -620 -170 0 0 {name=MXam1 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -540 -170 0 1 {name=MXam2 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -440 -170 0 1 {name=MDam2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -280 -170 0 1 {name=MDam3 l=0.13u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -700 -170 -670 -170 {lab=vss}
C {lab_pin.sym} -670 -170 0 1 {name=l16 sig_type=std_logic lab=vss}
N -600 -170 -580 -170 {lab=vss}
N -560 -170 -580 -170 {lab=vss}
C {lab_pin.sym} -580 -170 0 1 {name=l17 sig_type=std_logic lab=vss}
N -460 -170 -490 -170 {lab=vss}
C {lab_pin.sym} -490 -170 0 0 {name=l18 sig_type=std_logic lab=vss}
N -300 -170 -330 -170 {lab=vss}
C {lab_pin.sym} -330 -170 0 0 {name=l19 sig_type=std_logic lab=vss}
N -740 -170 -770 -170 {lab=outn}
C {lab_pin.sym} -770 -170 0 0 {name=l20 sig_type=std_logic lab=outn}
N -420 -170 -400 -170 {lab=outp}
C {lab_pin.sym} -400 -170 0 1 {name=l21 sig_type=std_logic lab=outp}
N -260 -170 -230 -170 {lab=b_p}
C {lab_pin.sym} -230 -170 0 1 {name=l22 sig_type=std_logic lab=b_p}
N -700 -140 -700 -100 {lab=track_am}
N -700 -100 -640 -100 {lab=track_am}
N -640 -100 -460 -100 {lab=track_am}
N -460 -100 -460 -140 {lab=track_am}
N -460 -100 -300 -100 {lab=track_am}
N -300 -100 -300 -140 {lab=track_am}
C {lab_pin.sym} -300 -100 0 1 {name=l23 sig_type=std_logic lab=track_am}
N -640 -100 -640 -50 {lab=track_am}
N -600 -140 -600 -120 {lab=hold_am}
N -600 -120 -580 -120 {lab=hold_am}
N -560 -140 -560 -120 {lab=hold_am}
N -560 -120 -580 -120 {lab=hold_am}
N -580 -120 -580 -75 {lab=hold_am}
N -580 -75 -520 -75 {lab=hold_am}
N -520 -75 -520 -50 {lab=hold_am}
C {lab_pin.sym} -520 -75 0 1 {name=l24 sig_type=std_logic lab=hold_am}
C {sg13g2_pr/sg13_lv_nmos.sym} -660 -20 0 0 {name=MCam1 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 -20 0 1 {name=MCam2 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -640 -20 -610 -20 {lab=vss}
C {lab_pin.sym} -610 -20 0 1 {name=l25 sig_type=std_logic lab=vss}
N -520 -20 -550 -20 {lab=vss}
C {lab_pin.sym} -550 -20 0 0 {name=l26 sig_type=std_logic lab=vss}
N -680 -20 -710 -20 {lab=clockn}
C {lab_pin.sym} -710 -20 0 0 {name=l27 sig_type=std_logic lab=clockn}
N -480 -20 -450 -20 {lab=clockp}
C {lab_pin.sym} -450 -20 0 1 {name=l28 sig_type=std_logic lab=clockp}
N -640 10 -640 30 {lab=tail_am}
N -640 30 -580 30 {lab=tail_am}
N -520 10 -520 30 {lab=tail_am}
N -520 30 -580 30 {lab=tail_am}
N -580 30 -580 50 {lab=tail_am}
C {lab_pin.sym} -580 30 0 1 {name=l29 sig_type=std_logic lab=tail_am}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 80 0 0 {name=MTam l=0.5u w=4u ng=1 m=12 model=sg13_lv_nmos spiceprefix=X}
N -620 80 -650 80 {lab=ibias}
C {lab_pin.sym} -650 80 0 0 {name=l30 sig_type=std_logic lab=ibias}
N -580 80 -550 80 {lab=vss}
C {lab_pin.sym} -550 80 0 1 {name=l31 sig_type=std_logic lab=vss}
N -580 110 -580 130 {lab=vss}
C {lab_pin.sym} -580 130 0 0 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} -50 -300 0 0 {name=RLasn w=1u l=4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 190 -300 0 0 {name=RLasp w=1u l=4u model=rppd body=vss spiceprefix=X b=0 m=1}
N -50 -330 -50 -350 {lab=vdd}
C {lab_pin.sym} -50 -350 0 0 {name=l33 sig_type=std_logic lab=vdd}
N 190 -330 190 -350 {lab=vdd}
C {lab_pin.sym} 190 -350 0 0 {name=l34 sig_type=std_logic lab=vdd}
N -50 -270 -50 -250 {lab=outn}
N -50 -250 -50 -200 {lab=outn}
N -50 -200 50 -200 {lab=outn}
N -50 -200 -110 -200 {lab=outn}
C {lab_pin.sym} -110 -200 0 0 {name=l35 sig_type=std_logic lab=outn}
N 190 -270 190 -240 {lab=outp}
N 190 -240 190 -200 {lab=outp}
N 90 -200 190 -200 {lab=outp}
N 190 -200 250 -200 {lab=outp}
C {lab_pin.sym} 250 -200 0 1 {name=l36 sig_type=std_logic lab=outp}
N 10 -170 10 -240 {lab=outp}
N 10 -240 190 -240 {lab=outp}
N 130 -170 130 -250 {lab=outn}
N 130 -250 -50 -250 {lab=outn}
C {sg13g2_pr/sg13_lv_nmos.sym} -70 -170 0 0 {name=MDas1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 30 -170 0 0 {name=MXas1 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 110 -170 0 1 {name=MXas2 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 210 -170 0 1 {name=MDas2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -50 -170 -20 -170 {lab=vss}
C {lab_pin.sym} -20 -170 0 1 {name=l37 sig_type=std_logic lab=vss}
N 50 -170 70 -170 {lab=vss}
N 90 -170 70 -170 {lab=vss}
C {lab_pin.sym} 70 -170 0 1 {name=l38 sig_type=std_logic lab=vss}
N 190 -170 160 -170 {lab=vss}
C {lab_pin.sym} 160 -170 0 0 {name=l39 sig_type=std_logic lab=vss}
N -90 -170 -120 -170 {lab=am_p}
C {lab_pin.sym} -120 -170 0 0 {name=l40 sig_type=std_logic lab=am_p}
N 230 -170 250 -170 {lab=am_n}
C {lab_pin.sym} 250 -170 0 1 {name=l41 sig_type=std_logic lab=am_n}
N -50 -140 -50 -100 {lab=track_as}
N -50 -100 10 -100 {lab=track_as}
N 10 -100 190 -100 {lab=track_as}
N 190 -100 190 -140 {lab=track_as}
C {lab_pin.sym} 190 -100 0 1 {name=l42 sig_type=std_logic lab=track_as}
N 10 -100 10 -50 {lab=track_as}
N 50 -140 50 -120 {lab=hold_as}
N 50 -120 70 -120 {lab=hold_as}
N 90 -140 90 -120 {lab=hold_as}
N 90 -120 70 -120 {lab=hold_as}
N 70 -120 70 -75 {lab=hold_as}
N 70 -75 130 -75 {lab=hold_as}
N 130 -75 130 -50 {lab=hold_as}
C {lab_pin.sym} 130 -75 0 1 {name=l43 sig_type=std_logic lab=hold_as}
C {sg13g2_pr/sg13_lv_nmos.sym} -10 -20 0 0 {name=MCas1 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 -20 0 1 {name=MCas2 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 10 -20 40 -20 {lab=vss}
C {lab_pin.sym} 40 -20 0 1 {name=l44 sig_type=std_logic lab=vss}
N 130 -20 100 -20 {lab=vss}
C {lab_pin.sym} 100 -20 0 0 {name=l45 sig_type=std_logic lab=vss}
N -30 -20 -60 -20 {lab=clockp}
C {lab_pin.sym} -60 -20 0 0 {name=l46 sig_type=std_logic lab=clockp}
N 170 -20 200 -20 {lab=clockn}
C {lab_pin.sym} 200 -20 0 1 {name=l47 sig_type=std_logic lab=clockn}
N 10 10 10 30 {lab=tail_as}
N 10 30 70 30 {lab=tail_as}
N 130 10 130 30 {lab=tail_as}
N 130 30 70 30 {lab=tail_as}
N 70 30 70 50 {lab=tail_as}
C {lab_pin.sym} 70 30 0 1 {name=l48 sig_type=std_logic lab=tail_as}
C {sg13g2_pr/sg13_lv_nmos.sym} 50 80 0 0 {name=MTas l=0.5u w=4u ng=1 m=12 model=sg13_lv_nmos spiceprefix=X}
N 30 80 0 80 {lab=ibias}
C {lab_pin.sym} 0 80 0 0 {name=l49 sig_type=std_logic lab=ibias}
N 70 80 100 80 {lab=vss}
C {lab_pin.sym} 100 80 0 1 {name=l50 sig_type=std_logic lab=vss}
N 70 110 70 130 {lab=vss}
C {lab_pin.sym} 70 130 0 0 {name=l51 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 450 -300 0 0 {name=RLbmn w=1u l=4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 690 -300 0 0 {name=RLbmp w=1u l=4u model=rppd body=vss spiceprefix=X b=0 m=1}
N 450 -330 450 -350 {lab=vdd}
C {lab_pin.sym} 450 -350 0 0 {name=l52 sig_type=std_logic lab=vdd}
N 690 -330 690 -350 {lab=vdd}
C {lab_pin.sym} 690 -350 0 0 {name=l53 sig_type=std_logic lab=vdd}
N 450 -270 450 -250 {lab=bm_n}
N 450 -250 450 -200 {lab=bm_n}
N 450 -200 550 -200 {lab=bm_n}
N 450 -200 390 -200 {lab=bm_n}
C {lab_pin.sym} 390 -200 0 0 {name=l54 sig_type=std_logic lab=bm_n}
N 690 -270 690 -240 {lab=bm_p}
N 690 -240 690 -200 {lab=bm_p}
N 590 -200 690 -200 {lab=bm_p}
N 690 -200 830 -200 {lab=bm_p}
N 830 -200 830 -50 {lab=bm_p}
C {lab_pin.sym} 830 -200 0 1 {name=l55 sig_type=std_logic lab=bm_p}
N 510 -170 510 -240 {lab=bm_p}
N 510 -240 690 -240 {lab=bm_p}
N 630 -170 630 -250 {lab=bm_n}
N 630 -250 450 -250 {lab=bm_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 430 -170 0 0 {name=MDbm2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 530 -170 0 0 {name=MXbm1 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 610 -170 0 1 {name=MXbm2 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 710 -170 0 1 {name=MDbm3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 450 -170 480 -170 {lab=vss}
C {lab_pin.sym} 480 -170 0 1 {name=l56 sig_type=std_logic lab=vss}
N 550 -170 570 -170 {lab=vss}
N 590 -170 570 -170 {lab=vss}
C {lab_pin.sym} 570 -170 0 1 {name=l57 sig_type=std_logic lab=vss}
N 690 -170 660 -170 {lab=vss}
C {lab_pin.sym} 660 -170 0 0 {name=l58 sig_type=std_logic lab=vss}
N 410 -170 380 -170 {lab=outp}
C {lab_pin.sym} 380 -170 0 0 {name=l59 sig_type=std_logic lab=outp}
N 730 -170 750 -170 {lab=outn}
C {lab_pin.sym} 750 -170 0 1 {name=l60 sig_type=std_logic lab=outn}
N 450 -140 450 -100 {lab=switch_b}
N 450 -100 510 -100 {lab=switch_b}
N 510 -100 690 -100 {lab=switch_b}
N 690 -100 690 -140 {lab=switch_b}
C {lab_pin.sym} 690 -100 0 1 {name=l61 sig_type=std_logic lab=switch_b}
N 510 -100 510 -50 {lab=switch_b}
N 550 -140 550 -120 {lab=hold_bm}
N 550 -120 570 -120 {lab=hold_bm}
N 590 -140 590 -120 {lab=hold_bm}
N 590 -120 570 -120 {lab=hold_bm}
N 570 -120 570 -75 {lab=hold_bm}
N 570 -75 630 -75 {lab=hold_bm}
N 630 -75 630 50 {lab=hold_bm}
C {lab_pin.sym} 630 -75 0 1 {name=l62 sig_type=std_logic lab=hold_bm}
C {sg13g2_pr/sg13_lv_nmos.sym} 490 -20 0 0 {name=MDbm1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 510 -20 540 -20 {lab=vss}
C {lab_pin.sym} 540 -20 0 1 {name=l63 sig_type=std_logic lab=vss}
N 470 -20 440 -20 {lab=enable}
C {lab_pin.sym} 440 -20 0 0 {name=l64 sig_type=std_logic lab=enable}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 -20 0 1 {name=MDbm4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 830 -20 800 -20 {lab=vss}
C {lab_pin.sym} 800 -20 0 0 {name=l65 sig_type=std_logic lab=vss}
N 870 -20 900 -20 {lab=enable_n}
C {lab_pin.sym} 900 -20 0 1 {name=l66 sig_type=std_logic lab=enable_n}
N 510 10 510 30 {lab=track_bm}
N 510 30 510 50 {lab=track_bm}
N 510 30 830 30 {lab=track_bm}
N 830 30 830 10 {lab=track_bm}
C {lab_pin.sym} 830 30 0 1 {name=l67 sig_type=std_logic lab=track_bm}
C {sg13g2_pr/sg13_lv_nmos.sym} 490 80 0 0 {name=MCbm1 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 650 80 0 1 {name=MCbm2 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 510 80 540 80 {lab=vss}
C {lab_pin.sym} 540 80 0 1 {name=l68 sig_type=std_logic lab=vss}
N 630 80 600 80 {lab=vss}
C {lab_pin.sym} 600 80 0 0 {name=l69 sig_type=std_logic lab=vss}
N 470 80 440 80 {lab=clockn}
C {lab_pin.sym} 440 80 0 0 {name=l70 sig_type=std_logic lab=clockn}
N 670 80 700 80 {lab=clockp}
C {lab_pin.sym} 700 80 0 1 {name=l71 sig_type=std_logic lab=clockp}
N 510 110 510 130 {lab=tail_bm}
N 510 130 570 130 {lab=tail_bm}
N 630 110 630 130 {lab=tail_bm}
N 630 130 570 130 {lab=tail_bm}
N 570 130 570 150 {lab=tail_bm}
C {lab_pin.sym} 570 130 0 1 {name=l72 sig_type=std_logic lab=tail_bm}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 180 0 0 {name=MTbm l=0.5u w=4u ng=1 m=12 model=sg13_lv_nmos spiceprefix=X}
N 530 180 500 180 {lab=ibias}
C {lab_pin.sym} 500 180 0 0 {name=l73 sig_type=std_logic lab=ibias}
N 570 180 600 180 {lab=vss}
C {lab_pin.sym} 600 180 0 1 {name=l74 sig_type=std_logic lab=vss}
N 570 210 570 230 {lab=vss}
C {lab_pin.sym} 570 230 0 0 {name=l75 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1050 -300 0 0 {name=RLbsn w=1u l=4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1290 -300 0 0 {name=RLbsp w=1u l=4u model=rppd body=vss spiceprefix=X b=0 m=1}
N 1050 -330 1050 -350 {lab=vdd}
C {lab_pin.sym} 1050 -350 0 0 {name=l76 sig_type=std_logic lab=vdd}
N 1290 -330 1290 -350 {lab=vdd}
C {lab_pin.sym} 1290 -350 0 0 {name=l77 sig_type=std_logic lab=vdd}
N 1050 -270 1050 -250 {lab=b_n}
N 1050 -250 1050 -200 {lab=b_n}
N 1050 -200 1150 -200 {lab=b_n}
N 1050 -200 990 -200 {lab=b_n}
C {lab_pin.sym} 990 -200 0 0 {name=l78 sig_type=std_logic lab=b_n}
N 1290 -270 1290 -240 {lab=b_p}
N 1290 -240 1290 -200 {lab=b_p}
N 1190 -200 1290 -200 {lab=b_p}
N 1290 -200 1350 -200 {lab=b_p}
C {lab_pin.sym} 1350 -200 0 1 {name=l79 sig_type=std_logic lab=b_p}
N 1110 -170 1110 -240 {lab=b_p}
N 1110 -240 1290 -240 {lab=b_p}
N 1230 -170 1230 -250 {lab=b_n}
N 1230 -250 1050 -250 {lab=b_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 1030 -170 0 0 {name=MDbs1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1130 -170 0 0 {name=MXbs1 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1210 -170 0 1 {name=MXbs2 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1310 -170 0 1 {name=MDbs2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1050 -170 1080 -170 {lab=vss}
C {lab_pin.sym} 1080 -170 0 1 {name=l80 sig_type=std_logic lab=vss}
N 1150 -170 1170 -170 {lab=vss}
N 1190 -170 1170 -170 {lab=vss}
C {lab_pin.sym} 1170 -170 0 1 {name=l81 sig_type=std_logic lab=vss}
N 1290 -170 1260 -170 {lab=vss}
C {lab_pin.sym} 1260 -170 0 0 {name=l82 sig_type=std_logic lab=vss}
N 1010 -170 980 -170 {lab=bm_p}
C {lab_pin.sym} 980 -170 0 0 {name=l83 sig_type=std_logic lab=bm_p}
N 1330 -170 1350 -170 {lab=bm_n}
C {lab_pin.sym} 1350 -170 0 1 {name=l84 sig_type=std_logic lab=bm_n}
N 1050 -140 1050 -100 {lab=track_bs}
N 1050 -100 1110 -100 {lab=track_bs}
N 1110 -100 1290 -100 {lab=track_bs}
N 1290 -100 1290 -140 {lab=track_bs}
C {lab_pin.sym} 1290 -100 0 1 {name=l85 sig_type=std_logic lab=track_bs}
N 1110 -100 1110 -50 {lab=track_bs}
N 1150 -140 1150 -120 {lab=hold_bs}
N 1150 -120 1170 -120 {lab=hold_bs}
N 1190 -140 1190 -120 {lab=hold_bs}
N 1190 -120 1170 -120 {lab=hold_bs}
N 1170 -120 1170 -75 {lab=hold_bs}
N 1170 -75 1230 -75 {lab=hold_bs}
N 1230 -75 1230 -50 {lab=hold_bs}
C {lab_pin.sym} 1230 -75 0 1 {name=l86 sig_type=std_logic lab=hold_bs}
C {sg13g2_pr/sg13_lv_nmos.sym} 1090 -20 0 0 {name=MCbs1 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 -20 0 1 {name=MCbs2 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1110 -20 1140 -20 {lab=vss}
C {lab_pin.sym} 1140 -20 0 1 {name=l87 sig_type=std_logic lab=vss}
N 1230 -20 1200 -20 {lab=vss}
C {lab_pin.sym} 1200 -20 0 0 {name=l88 sig_type=std_logic lab=vss}
N 1070 -20 1040 -20 {lab=clockp}
C {lab_pin.sym} 1040 -20 0 0 {name=l89 sig_type=std_logic lab=clockp}
N 1270 -20 1300 -20 {lab=clockn}
C {lab_pin.sym} 1300 -20 0 1 {name=l90 sig_type=std_logic lab=clockn}
N 1110 10 1110 30 {lab=tail_bs}
N 1110 30 1170 30 {lab=tail_bs}
N 1230 10 1230 30 {lab=tail_bs}
N 1230 30 1170 30 {lab=tail_bs}
N 1170 30 1170 50 {lab=tail_bs}
C {lab_pin.sym} 1170 30 0 1 {name=l91 sig_type=std_logic lab=tail_bs}
C {sg13g2_pr/sg13_lv_nmos.sym} 1150 80 0 0 {name=MTbs l=0.5u w=4u ng=1 m=12 model=sg13_lv_nmos spiceprefix=X}
N 1130 80 1100 80 {lab=ibias}
C {lab_pin.sym} 1100 80 0 0 {name=l92 sig_type=std_logic lab=ibias}
N 1170 80 1200 80 {lab=vss}
C {lab_pin.sym} 1200 80 0 1 {name=l93 sig_type=std_logic lab=vss}
N 1170 110 1170 130 {lab=vss}
C {lab_pin.sym} 1170 130 0 0 {name=l94 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1550 -300 0 0 {name=RLmmn w=1u l=4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1790 -300 0 0 {name=RLmmp w=1u l=4u model=rppd body=vss spiceprefix=X b=0 m=1}
N 1550 -330 1550 -350 {lab=vdd}
C {lab_pin.sym} 1550 -350 0 0 {name=l95 sig_type=std_logic lab=vdd}
N 1790 -330 1790 -350 {lab=vdd}
C {lab_pin.sym} 1790 -350 0 0 {name=l96 sig_type=std_logic lab=vdd}
N 1550 -270 1550 -250 {lab=mm_n}
N 1550 -250 1550 -200 {lab=mm_n}
N 1550 -200 1650 -200 {lab=mm_n}
N 1550 -200 1490 -200 {lab=mm_n}
C {lab_pin.sym} 1490 -200 0 0 {name=l97 sig_type=std_logic lab=mm_n}
N 1790 -270 1790 -240 {lab=mm_p}
N 1790 -240 1790 -200 {lab=mm_p}
N 1690 -200 1790 -200 {lab=mm_p}
N 1790 -200 1930 -200 {lab=mm_p}
N 1930 -200 1930 -50 {lab=mm_p}
C {lab_pin.sym} 1930 -200 0 1 {name=l98 sig_type=std_logic lab=mm_p}
N 1610 -170 1610 -240 {lab=mm_p}
N 1610 -240 1790 -240 {lab=mm_p}
N 1730 -170 1730 -250 {lab=mm_n}
N 1730 -250 1550 -250 {lab=mm_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 1530 -170 0 0 {name=MDmm2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1630 -170 0 0 {name=MXmm1 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1710 -170 0 1 {name=MXmm2 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1810 -170 0 1 {name=MDmm3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1550 -170 1580 -170 {lab=vss}
C {lab_pin.sym} 1580 -170 0 1 {name=l99 sig_type=std_logic lab=vss}
N 1650 -170 1670 -170 {lab=vss}
N 1690 -170 1670 -170 {lab=vss}
C {lab_pin.sym} 1670 -170 0 1 {name=l100 sig_type=std_logic lab=vss}
N 1790 -170 1760 -170 {lab=vss}
C {lab_pin.sym} 1760 -170 0 0 {name=l101 sig_type=std_logic lab=vss}
N 1510 -170 1480 -170 {lab=outp}
C {lab_pin.sym} 1480 -170 0 0 {name=l102 sig_type=std_logic lab=outp}
N 1830 -170 1850 -170 {lab=outn}
C {lab_pin.sym} 1850 -170 0 1 {name=l103 sig_type=std_logic lab=outn}
N 1550 -140 1550 -100 {lab=switch_m}
N 1550 -100 1610 -100 {lab=switch_m}
N 1610 -100 1790 -100 {lab=switch_m}
N 1790 -100 1790 -140 {lab=switch_m}
C {lab_pin.sym} 1790 -100 0 1 {name=l104 sig_type=std_logic lab=switch_m}
N 1610 -100 1610 -50 {lab=switch_m}
N 1650 -140 1650 -120 {lab=hold_mm}
N 1650 -120 1670 -120 {lab=hold_mm}
N 1690 -140 1690 -120 {lab=hold_mm}
N 1690 -120 1670 -120 {lab=hold_mm}
N 1670 -120 1670 -75 {lab=hold_mm}
N 1670 -75 1730 -75 {lab=hold_mm}
N 1730 -75 1730 50 {lab=hold_mm}
C {lab_pin.sym} 1730 -75 0 1 {name=l105 sig_type=std_logic lab=hold_mm}
C {sg13g2_pr/sg13_lv_nmos.sym} 1590 -20 0 0 {name=MDmm1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1610 -20 1640 -20 {lab=vss}
C {lab_pin.sym} 1640 -20 0 1 {name=l106 sig_type=std_logic lab=vss}
N 1570 -20 1540 -20 {lab=modin}
C {lab_pin.sym} 1540 -20 0 0 {name=l107 sig_type=std_logic lab=modin}
C {sg13g2_pr/sg13_lv_nmos.sym} 1950 -20 0 1 {name=MDmm4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1930 -20 1900 -20 {lab=vss}
C {lab_pin.sym} 1900 -20 0 0 {name=l108 sig_type=std_logic lab=vss}
N 1970 -20 2000 -20 {lab=modin_n}
C {lab_pin.sym} 2000 -20 0 1 {name=l109 sig_type=std_logic lab=modin_n}
N 1610 10 1610 30 {lab=track_mm}
N 1610 30 1610 50 {lab=track_mm}
N 1610 30 1930 30 {lab=track_mm}
N 1930 30 1930 10 {lab=track_mm}
C {lab_pin.sym} 1930 30 0 1 {name=l110 sig_type=std_logic lab=track_mm}
C {sg13g2_pr/sg13_lv_nmos.sym} 1590 80 0 0 {name=MCmm1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 80 0 1 {name=MCmm2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1610 80 1640 80 {lab=vss}
C {lab_pin.sym} 1640 80 0 1 {name=l111 sig_type=std_logic lab=vss}
N 1730 80 1700 80 {lab=vss}
C {lab_pin.sym} 1700 80 0 0 {name=l112 sig_type=std_logic lab=vss}
N 1570 80 1540 80 {lab=clockp}
C {lab_pin.sym} 1540 80 0 0 {name=l113 sig_type=std_logic lab=clockp}
N 1770 80 1800 80 {lab=clockn}
C {lab_pin.sym} 1800 80 0 1 {name=l114 sig_type=std_logic lab=clockn}
N 1610 110 1610 130 {lab=tail_mm}
N 1610 130 1670 130 {lab=tail_mm}
N 1730 110 1730 130 {lab=tail_mm}
N 1730 130 1670 130 {lab=tail_mm}
N 1670 130 1670 150 {lab=tail_mm}
C {lab_pin.sym} 1670 130 0 1 {name=l115 sig_type=std_logic lab=tail_mm}
C {sg13g2_pr/sg13_lv_nmos.sym} 1650 180 0 0 {name=MTmm l=0.5u w=4u ng=1 m=6 model=sg13_lv_nmos spiceprefix=X}
N 1630 180 1600 180 {lab=ibias}
C {lab_pin.sym} 1600 180 0 0 {name=l116 sig_type=std_logic lab=ibias}
N 1670 180 1700 180 {lab=vss}
C {lab_pin.sym} 1700 180 0 1 {name=l117 sig_type=std_logic lab=vss}
N 1670 210 1670 230 {lab=vss}
C {lab_pin.sym} 1670 230 0 0 {name=l118 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 2150 -300 0 0 {name=RLmsn w=1u l=4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2390 -300 0 0 {name=RLmsp w=1u l=4u model=rppd body=vss spiceprefix=X b=0 m=1}
N 2150 -330 2150 -350 {lab=vdd}
C {lab_pin.sym} 2150 -350 0 0 {name=l119 sig_type=std_logic lab=vdd}
N 2390 -330 2390 -350 {lab=vdd}
C {lab_pin.sym} 2390 -350 0 0 {name=l120 sig_type=std_logic lab=vdd}
N 2150 -270 2150 -250 {lab=m_n}
N 2150 -250 2150 -200 {lab=m_n}
N 2150 -200 2250 -200 {lab=m_n}
N 2150 -200 2090 -200 {lab=m_n}
C {lab_pin.sym} 2090 -200 0 0 {name=l121 sig_type=std_logic lab=m_n}
N 2390 -270 2390 -240 {lab=m_p}
N 2390 -240 2390 -200 {lab=m_p}
N 2290 -200 2390 -200 {lab=m_p}
N 2390 -200 2450 -200 {lab=m_p}
C {lab_pin.sym} 2450 -200 0 1 {name=l122 sig_type=std_logic lab=m_p}
N 2210 -170 2210 -240 {lab=m_p}
N 2210 -240 2390 -240 {lab=m_p}
N 2330 -170 2330 -250 {lab=m_n}
N 2330 -250 2150 -250 {lab=m_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 2130 -170 0 0 {name=MDms1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2230 -170 0 0 {name=MXms1 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2310 -170 0 1 {name=MXms2 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2410 -170 0 1 {name=MDms2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2150 -170 2180 -170 {lab=vss}
C {lab_pin.sym} 2180 -170 0 1 {name=l123 sig_type=std_logic lab=vss}
N 2250 -170 2270 -170 {lab=vss}
N 2290 -170 2270 -170 {lab=vss}
C {lab_pin.sym} 2270 -170 0 1 {name=l124 sig_type=std_logic lab=vss}
N 2390 -170 2360 -170 {lab=vss}
C {lab_pin.sym} 2360 -170 0 0 {name=l125 sig_type=std_logic lab=vss}
N 2110 -170 2080 -170 {lab=mm_p}
C {lab_pin.sym} 2080 -170 0 0 {name=l126 sig_type=std_logic lab=mm_p}
N 2430 -170 2450 -170 {lab=mm_n}
C {lab_pin.sym} 2450 -170 0 1 {name=l127 sig_type=std_logic lab=mm_n}
N 2150 -140 2150 -100 {lab=track_ms}
N 2150 -100 2210 -100 {lab=track_ms}
N 2210 -100 2390 -100 {lab=track_ms}
N 2390 -100 2390 -140 {lab=track_ms}
C {lab_pin.sym} 2390 -100 0 1 {name=l128 sig_type=std_logic lab=track_ms}
N 2210 -100 2210 -50 {lab=track_ms}
N 2250 -140 2250 -120 {lab=hold_ms}
N 2250 -120 2270 -120 {lab=hold_ms}
N 2290 -140 2290 -120 {lab=hold_ms}
N 2290 -120 2270 -120 {lab=hold_ms}
N 2270 -120 2270 -75 {lab=hold_ms}
N 2270 -75 2330 -75 {lab=hold_ms}
N 2330 -75 2330 -50 {lab=hold_ms}
C {lab_pin.sym} 2330 -75 0 1 {name=l129 sig_type=std_logic lab=hold_ms}
C {sg13g2_pr/sg13_lv_nmos.sym} 2190 -20 0 0 {name=MCms1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2350 -20 0 1 {name=MCms2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2210 -20 2240 -20 {lab=vss}
C {lab_pin.sym} 2240 -20 0 1 {name=l130 sig_type=std_logic lab=vss}
N 2330 -20 2300 -20 {lab=vss}
C {lab_pin.sym} 2300 -20 0 0 {name=l131 sig_type=std_logic lab=vss}
N 2170 -20 2140 -20 {lab=clockn}
C {lab_pin.sym} 2140 -20 0 0 {name=l132 sig_type=std_logic lab=clockn}
N 2370 -20 2400 -20 {lab=clockp}
C {lab_pin.sym} 2400 -20 0 1 {name=l133 sig_type=std_logic lab=clockp}
N 2210 10 2210 30 {lab=tail_ms}
N 2210 30 2270 30 {lab=tail_ms}
N 2330 10 2330 30 {lab=tail_ms}
N 2330 30 2270 30 {lab=tail_ms}
N 2270 30 2270 50 {lab=tail_ms}
C {lab_pin.sym} 2270 30 0 1 {name=l134 sig_type=std_logic lab=tail_ms}
C {sg13g2_pr/sg13_lv_nmos.sym} 2250 80 0 0 {name=MTms l=0.5u w=4u ng=1 m=6 model=sg13_lv_nmos spiceprefix=X}
N 2230 80 2200 80 {lab=ibias}
C {lab_pin.sym} 2200 80 0 0 {name=l135 sig_type=std_logic lab=ibias}
N 2270 80 2300 80 {lab=vss}
C {lab_pin.sym} 2300 80 0 1 {name=l136 sig_type=std_logic lab=vss}
N 2270 110 2270 130 {lab=vss}
C {lab_pin.sym} 2270 130 0 0 {name=l137 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2720 -300 0 1 {name=MO3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2700 -330 2700 -350 {lab=vdd}
C {lab_pin.sym} 2700 -350 0 0 {name=l138 sig_type=std_logic lab=vdd}
N 2700 -300 2670 -300 {lab=vdd}
C {lab_pin.sym} 2670 -300 0 0 {name=l139 sig_type=std_logic lab=vdd}
N 2740 -300 2760 -300 {lab=mirror_p}
N 2760 -300 2760 -250 {lab=mirror_p}
N 2760 -250 2700 -250 {lab=mirror_p}
N 2700 -270 2700 -250 {lab=mirror_p}
N 2700 -250 2700 -220 {lab=mirror_p}
N 2760 -250 2800 -250 {lab=mirror_p}
C {lab_pin.sym} 2800 -250 0 1 {name=l140 sig_type=std_logic lab=mirror_p}
C {sg13g2_pr/sg13_lv_nmos.sym} 2680 -190 0 0 {name=MO1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2660 -190 2630 -190 {lab=m_p}
C {lab_pin.sym} 2630 -190 0 0 {name=l141 sig_type=std_logic lab=m_p}
N 2700 -190 2730 -190 {lab=vss}
C {lab_pin.sym} 2730 -190 0 1 {name=l142 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2880 -300 0 1 {name=MO4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2860 -330 2860 -350 {lab=vdd}
C {lab_pin.sym} 2860 -350 0 0 {name=l143 sig_type=std_logic lab=vdd}
N 2860 -300 2830 -300 {lab=vdd}
C {lab_pin.sym} 2830 -300 0 0 {name=l144 sig_type=std_logic lab=vdd}
N 2900 -300 2920 -300 {lab=mirror_n}
N 2920 -300 2920 -250 {lab=mirror_n}
N 2920 -250 2860 -250 {lab=mirror_n}
N 2860 -270 2860 -250 {lab=mirror_n}
N 2860 -250 2860 -220 {lab=mirror_n}
N 2920 -250 2960 -250 {lab=mirror_n}
C {lab_pin.sym} 2960 -250 0 1 {name=l145 sig_type=std_logic lab=mirror_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 2880 -190 0 1 {name=MO2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2900 -190 2930 -190 {lab=m_n}
C {lab_pin.sym} 2930 -190 0 1 {name=l146 sig_type=std_logic lab=m_n}
N 2860 -190 2830 -190 {lab=vss}
C {lab_pin.sym} 2830 -190 0 0 {name=l147 sig_type=std_logic lab=vss}
N 2700 -160 2700 -140 {lab=tail_o}
N 2700 -140 2780 -140 {lab=tail_o}
N 2860 -160 2860 -140 {lab=tail_o}
N 2860 -140 2780 -140 {lab=tail_o}
N 2780 -140 2780 -120 {lab=tail_o}
C {lab_pin.sym} 2780 -140 0 1 {name=l148 sig_type=std_logic lab=tail_o}
C {sg13g2_pr/sg13_lv_nmos.sym} 2760 -90 0 0 {name=MTO l=0.5u w=4u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
N 2740 -90 2710 -90 {lab=ibias}
C {lab_pin.sym} 2710 -90 0 0 {name=l149 sig_type=std_logic lab=ibias}
N 2780 -90 2810 -90 {lab=vss}
C {lab_pin.sym} 2810 -90 0 1 {name=l150 sig_type=std_logic lab=vss}
N 2780 -60 2780 -40 {lab=vss}
C {lab_pin.sym} 2780 -40 0 0 {name=l151 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -300 0 0 {name=MO5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 3020 -330 3020 -350 {lab=vdd}
C {lab_pin.sym} 3020 -350 0 0 {name=l152 sig_type=std_logic lab=vdd}
N 3020 -300 3050 -300 {lab=vdd}
C {lab_pin.sym} 3050 -300 0 1 {name=l153 sig_type=std_logic lab=vdd}
N 2980 -300 2970 -300 {lab=mirror_p}
C {lab_pin.sym} 2970 -300 0 0 {name=l154 sig_type=std_logic lab=mirror_p}
N 3020 -270 3020 -150 {lab=mirror_down}
N 3020 -150 3020 -130 {lab=mirror_down}
N 3080 -150 3020 -150 {lab=mirror_down}
N 3080 -100 3080 -150 {lab=mirror_down}
N 3060 -100 3080 -100 {lab=mirror_down}
N 3080 -100 3100 -100 {lab=mirror_down}
C {lab_pin.sym} 3080 -150 0 1 {name=l155 sig_type=std_logic lab=mirror_down}
C {sg13g2_pr/sg13_lv_nmos.sym} 3040 -100 0 1 {name=MO7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3020 -100 2990 -100 {lab=vss}
C {lab_pin.sym} 2990 -100 0 0 {name=l156 sig_type=std_logic lab=vss}
N 3020 -70 3020 -50 {lab=vss}
C {lab_pin.sym} 3020 -50 0 0 {name=l157 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3120 -100 0 0 {name=MO8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3140 -100 3170 -100 {lab=vss}
C {lab_pin.sym} 3170 -100 0 1 {name=l158 sig_type=std_logic lab=vss}
N 3140 -70 3140 -50 {lab=vss}
C {lab_pin.sym} 3140 -50 0 0 {name=l159 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3160 -300 0 1 {name=MO6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 3140 -330 3140 -350 {lab=vdd}
C {lab_pin.sym} 3140 -350 0 0 {name=l160 sig_type=std_logic lab=vdd}
N 3140 -300 3110 -300 {lab=vdd}
C {lab_pin.sym} 3110 -300 0 0 {name=l161 sig_type=std_logic lab=vdd}
N 3180 -300 3190 -300 {lab=mirror_n}
C {lab_pin.sym} 3190 -300 0 1 {name=l162 sig_type=std_logic lab=mirror_n}
N 3140 -270 3140 -200 {lab=level}
N 3140 -200 3140 -130 {lab=level}
N 3140 -200 3190 -200 {lab=level}
N 3190 -200 3240 -200 {lab=level}
C {lab_wire.sym} 3190 -200 0 0 {name=l163 sig_type=std_logic lab=level}
N 3260 -260 3240 -260 {lab=level}
N 3240 -260 3240 -200 {lab=level}
N 3240 -200 3240 -140 {lab=level}
N 3240 -140 3260 -140 {lab=level}
C {sg13g2_pr/sg13_lv_pmos.sym} 3280 -260 0 0 {name=MPO9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 3300 -290 3300 -310 {lab=vdd}
C {lab_pin.sym} 3300 -310 0 0 {name=l164 sig_type=std_logic lab=vdd}
N 3300 -260 3330 -260 {lab=vdd}
C {lab_pin.sym} 3330 -260 0 1 {name=l165 sig_type=std_logic lab=vdd}
N 3300 -230 3300 -200 {lab=modout}
N 3300 -200 3300 -170 {lab=modout}
N 3300 -200 3380 -200 {lab=modout}
C {sg13g2_pr/sg13_lv_nmos.sym} 3280 -140 0 0 {name=MNO9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3300 -140 3330 -140 {lab=vss}
C {lab_pin.sym} 3330 -140 0 1 {name=l166 sig_type=std_logic lab=vss}
N 3300 -110 3300 -90 {lab=vss}
C {lab_pin.sym} 3300 -90 0 0 {name=l167 sig_type=std_logic lab=vss}
C {sg13g2_stdcells/sg13g2_dlygate4sd1_1.sym} -640 560 0 0 {name=XDLYM VDD=vdd VSS=vss prefix=sg13g2_ }
C {sg13g2_stdcells/sg13g2_o21ai_1.sym} -480 560 0 0 {name=XOAIE VDD=vdd VSS=vss prefix=sg13g2_ }
N -680 560 -700 560 {lab=modin}
N -700 560 -700 520 {lab=modin}
N -700 520 -560 520 {lab=modin}
N -700 560 -740 560 {lab=modin}
C {lab_pin.sym} -740 560 0 0 {name=l168 sig_type=std_logic lab=modin}
N -600 560 -580 560 {lab=modin_late}
N -580 560 -560 560 {lab=modin_late}
C {lab_wire.sym} -580 560 0 0 {name=l169 sig_type=std_logic lab=modin_late}
N -560 600 -740 600 {lab=p}
C {lab_pin.sym} -740 600 0 0 {name=l170 sig_type=std_logic lab=p}
N -400 560 -380 560 {lab=enable_n}
N -380 560 -360 560 {lab=enable_n}
C {lab_wire.sym} -380 560 0 0 {name=l171 sig_type=std_logic lab=enable_n}
C {sg13g2_pr/sg13_lv_pmos.sym} -320 530 0 0 {name=MPE3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -320 620 0 0 {name=MNE3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -340 530 -360 530 {lab=enable_n}
N -360 530 -360 560 {lab=enable_n}
N -360 560 -360 620 {lab=enable_n}
N -360 620 -340 620 {lab=enable_n}
N -300 500 -300 480 {lab=vdd}
C {lab_pin.sym} -300 480 0 0 {name=l179 sig_type=std_logic lab=vdd}
N -300 530 -270 530 {lab=vdd}
C {lab_pin.sym} -270 530 0 1 {name=l180 sig_type=std_logic lab=vdd}
N -300 560 -300 575 {lab=enable}
N -300 575 -300 590 {lab=enable}
N -300 575 -240 575 {lab=enable}
C {lab_pin.sym} -240 575 0 1 {name=l181 sig_type=std_logic lab=enable}
N -300 620 -270 620 {lab=vss}
C {lab_pin.sym} -270 620 0 1 {name=l182 sig_type=std_logic lab=vss}
N -300 650 -300 670 {lab=vss}
C {lab_pin.sym} -300 670 0 0 {name=l183 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 530 0 0 {name=MPM3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 620 0 0 {name=MNM3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -40 530 -60 530 {lab=modin}
N -60 530 -60 575 {lab=modin}
N -60 575 -60 620 {lab=modin}
N -60 620 -40 620 {lab=modin}
N -60 575 -100 575 {lab=modin}
C {lab_pin.sym} -100 575 0 0 {name=l184 sig_type=std_logic lab=modin}
N 0 500 0 480 {lab=vdd}
C {lab_pin.sym} 0 480 0 0 {name=l185 sig_type=std_logic lab=vdd}
N 0 530 30 530 {lab=vdd}
C {lab_pin.sym} 30 530 0 1 {name=l186 sig_type=std_logic lab=vdd}
N 0 560 0 575 {lab=modin_n}
N 0 575 0 590 {lab=modin_n}
N 0 575 60 575 {lab=modin_n}
C {lab_pin.sym} 60 575 0 1 {name=l187 sig_type=std_logic lab=modin_n}
N 0 620 30 620 {lab=vss}
C {lab_pin.sym} 30 620 0 1 {name=l188 sig_type=std_logic lab=vss}
N 0 650 0 670 {lab=vss}
C {lab_pin.sym} 0 670 0 0 {name=l189 sig_type=std_logic lab=vss}
C {lab_pin.sym} 200 350 0 0 {name=l190 sig_type=std_logic lab=outp}
N 200 350 260 350 {lab=outp}
N 260 350 320 350 {lab=outp}
C {capa.sym} 260 380 0 0 {name=CW4 m=1 value=5f footprint=1206 device="ceramic capacitor"}
N 260 410 260 430 {lab=vss}
C {lab_pin.sym} 260 430 0 0 {name=l191 sig_type=std_logic lab=vss}
C {lab_pin.sym} 200 470 0 0 {name=l192 sig_type=std_logic lab=outn}
N 200 470 260 470 {lab=outn}
N 260 470 320 470 {lab=outn}
C {capa.sym} 260 500 0 0 {name=CW5 m=1 value=5f footprint=1206 device="ceramic capacitor"}
N 260 530 260 550 {lab=vss}
C {lab_pin.sym} 260 550 0 0 {name=l193 sig_type=std_logic lab=vss}
