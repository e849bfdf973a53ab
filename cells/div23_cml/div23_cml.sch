v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {W 4u L 0.5u: 50 uA diode near 0.55 V} 240 90 0 0 0.2 0.2 {}
T {wire load estimate, 40 um} 600 90 0 0 0.2 0.2 {}
T {L 9.6u: clock bias 0.8 vdd, tail above 0.18 V at slow} 960 90 0 0 0.2 0.2 {}
T {L 38.5u: 20 kOhm, clock gates at 0.8 V} 1320 90 0 0 0.2 0.2 {}
T {600 fF: holds the clock bias against kickback} 1680 90 0 0 0.2 0.2 {}
T {73 fF: lower tank load, 0.3 V at the clock gates} 2040 90 0 0 0.2 0.2 {}
T {73 fF: lower tank load, 0.3 V at the clock gates} 2400 90 0 0 0.2 0.2 {}
T {20 kOhm: input corner near 80 MHz} 2760 90 0 0 0.2 0.2 {}
T {20 kOhm: as RIP} 240 290 0 0 0.2 0.2 {}
T {wire load estimate, 50 um} 600 290 0 0 0.2 0.2 {}
T {wire load estimate, 50 um} 960 290 0 0 0.2 0.2 {}
T {m 12: 0.5 mA per latch, full swing at 5.5 GHz slow} 1320 290 0 0 0.2 0.2 {}
T {W 5u: keeps the tail node above 0.25 V} 1680 290 0 0 0.2 0.2 {}
T {W 5u: as the track device} 2040 290 0 0 0.2 0.2 {}
T {W 8u: regenerates at slow from a 0.5 V tank} 2400 290 0 0 0.2 0.2 {}
T {W 8u: as MXam1} 2760 290 0 0 0.2 0.2 {}
T {L 4u: about 1 kOhm, 0.4 V swing at 0.4 mA} 240 490 0 0 0.2 0.2 {}
T {L 4u: about 1 kOhm, 0.4 V swing at 0.4 mA} 600 490 0 0 0.2 0.2 {}
T {W 4u: data pair} 960 490 0 0 0.2 0.2 {}
T {W 4u: data pair} 1320 490 0 0 0.2 0.2 {}
T {W 16u: B wins against outn at fast, 20u slows B at slow} 1680 490 0 0 0.2 0.2 {}
T {m 12: 0.5 mA per latch, full swing at 5.5 GHz slow} 2040 490 0 0 0.2 0.2 {}
T {W 5u: keeps the tail node above 0.25 V} 2400 490 0 0 0.2 0.2 {}
T {W 5u: as the track device} 2760 490 0 0 0.2 0.2 {}
T {W 8u: regenerates at slow from a 0.5 V tank} 240 690 0 0 0.2 0.2 {}
T {W 8u: as MXas1} 600 690 0 0 0.2 0.2 {}
T {L 4u: about 1 kOhm, 0.4 V swing at 0.4 mA} 960 690 0 0 0.2 0.2 {}
T {L 4u: about 1 kOhm, 0.4 V swing at 0.4 mA} 1320 690 0 0 0.2 0.2 {}
T {W 4u: data pair} 1680 690 0 0 0.2 0.2 {}
T {W 4u: data pair} 2040 690 0 0 0.2 0.2 {}
T {m 12: 0.5 mA per latch, full swing at 5.5 GHz slow} 2400 690 0 0 0.2 0.2 {}
T {W 5u: keeps the tail node above 0.25 V} 2760 690 0 0 0.2 0.2 {}
T {W 5u: as the track device} 240 890 0 0 0.2 0.2 {}
T {W 8u: regenerates at slow from a 0.5 V tank} 600 890 0 0 0.2 0.2 {}
T {W 8u: as MXbm1} 960 890 0 0 0.2 0.2 {}
T {L 4u: about 1 kOhm, 0.4 V swing at 0.4 mA} 1320 890 0 0 0.2 0.2 {}
T {L 4u: about 1 kOhm, 0.4 V swing at 0.4 mA} 1680 890 0 0 0.2 0.2 {}
T {W 4u: CMOS-driven switch, 20 mV drop} 2040 890 0 0 0.2 0.2 {}
T {W 4u: data pair} 2400 890 0 0 0.2 0.2 {}
T {W 4u: data pair} 2760 890 0 0 0.2 0.2 {}
T {W 4u: forces B low when disabled} 240 1090 0 0 0.2 0.2 {}
T {m 12: 0.5 mA per latch, full swing at 5.5 GHz slow} 600 1090 0 0 0.2 0.2 {}
T {W 5u: keeps the tail node above 0.25 V} 960 1090 0 0 0.2 0.2 {}
T {W 5u: as the track device} 1320 1090 0 0 0.2 0.2 {}
T {W 8u: regenerates at slow from a 0.5 V tank} 1680 1090 0 0 0.2 0.2 {}
T {W 8u: as MXbs1} 2040 1090 0 0 0.2 0.2 {}
T {L 4u: about 1 kOhm, 0.4 V swing at 0.4 mA} 2400 1090 0 0 0.2 0.2 {}
T {L 4u: about 1 kOhm, 0.4 V swing at 0.4 mA} 2760 1090 0 0 0.2 0.2 {}
T {W 4u: data pair} 240 1290 0 0 0.2 0.2 {}
T {W 4u: data pair} 600 1290 0 0 0.2 0.2 {}
T {m 6: 0.25 mA per mod latch} 960 1290 0 0 0.2 0.2 {}
T {W 3u: keeps the tail node above 0.25 V} 1320 1290 0 0 0.2 0.2 {}
T {W 3u: as the track device} 1680 1290 0 0 0.2 0.2 {}
T {W 8u: regenerates at slow from a 0.5 V tank} 2040 1290 0 0 0.2 0.2 {}
T {W 8u: as MXmm1} 2400 1290 0 0 0.2 0.2 {}
T {L 4u: about 1 kOhm, 0.2 V swing at 0.2 mA} 2760 1290 0 0 0.2 0.2 {}
T {L 4u: about 1 kOhm, 0.2 V swing at 0.2 mA} 240 1490 0 0 0.2 0.2 {}
T {W 4u: CMOS-driven switch} 600 1490 0 0 0.2 0.2 {}
T {W 4u: data pair} 960 1490 0 0 0.2 0.2 {}
T {W 4u: data pair} 1320 1490 0 0 0.2 0.2 {}
T {W 4u: forces M low without modin} 1680 1490 0 0 0.2 0.2 {}
T {m 6: 0.25 mA per mod latch} 2040 1490 0 0 0.2 0.2 {}
T {W 3u: keeps the tail node above 0.25 V} 2400 1490 0 0 0.2 0.2 {}
T {W 3u: as the track device} 2760 1490 0 0 0.2 0.2 {}
T {W 8u: regenerates at slow from a 0.5 V tank} 240 1690 0 0 0.2 0.2 {}
T {W 8u: as MXms1} 600 1690 0 0 0.2 0.2 {}
T {L 4u: about 1 kOhm, 0.2 V swing at 0.2 mA} 960 1690 0 0 0.2 0.2 {}
T {L 4u: about 1 kOhm, 0.2 V swing at 0.2 mA} 1320 1690 0 0 0.2 0.2 {}
T {W 4u: data pair} 1680 1690 0 0 0.2 0.2 {}
T {W 4u: data pair} 2040 1690 0 0 0.2 0.2 {}
T {W 1u: NAND pull-up} 2400 1690 0 0 0.2 0.2 {}
T {W 1u: NAND pull-up} 2760 1690 0 0 0.2 0.2 {}
T {W 1u: series pair, twice a unit NMOS} 240 1890 0 0 0.2 0.2 {}
T {W 1u: as MNE1} 600 1890 0 0 0.2 0.2 {}
T {W 1u: drives one switch gate} 960 1890 0 0 0.2 0.2 {}
T {W 2u: twice the NMOS for equal edges} 1320 1890 0 0 0.2 0.2 {}
T {W 1u: drives one switch gate} 1680 1890 0 0 0.2 0.2 {}
T {W 2u: twice the NMOS for equal edges} 2040 1890 0 0 0.2 0.2 {}
T {m 2: 100 uA for the mod converter} 2400 1890 0 0 0.2 0.2 {}
T {W 1u: input pair} 2760 1890 0 0 0.2 0.2 {}
T {W 1u: input pair} 240 2090 0 0 0.2 0.2 {}
T {W 1u: diode load} 600 2090 0 0 0.2 0.2 {}
T {W 1u: diode load} 960 2090 0 0 0.2 0.2 {}
T {W 1u: copies the M side} 1320 2090 0 0 0.2 0.2 {}
T {W 1u: pulls level high for M low} 1680 2090 0 0 0.2 0.2 {}
T {W 0.5u: diode of the pull-down mirror} 2040 2090 0 0 0.2 0.2 {}
T {W 0.5u: pulls level low for M high} 2400 2090 0 0 0.2 0.2 {}
T {W 0.5u: small load only} 2760 2090 0 0 0.2 0.2 {}
T {W 1u: twice the NMOS for equal edges} 240 2290 0 0 0.2 0.2 {}
T {wire load estimate, 60 um} 600 2290 0 0 0.2 0.2 {}
T {wire load estimate, 60 um} 960 2290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=MNB l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {capa.sym} 560 100 0 0 {name=CW1 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {sg13g2_pr/rppd.sym} 920 100 0 0 {name=RBT w=0.5u l=9.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1280 100 0 0 {name=RBB w=0.5u l=38.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 1640 100 0 0 {name=CBC model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2000 100 0 0 {name=CIP model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2360 100 0 0 {name=CIN model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2720 100 0 0 {name=RIP w=0.5u l=38.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 200 300 0 0 {name=RIN w=0.5u l=38.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {capa.sym} 560 300 0 0 {name=CW2 m=1 value=4f footprint=1206 device="ceramic capacitor"}
C {capa.sym} 920 300 0 0 {name=CW3 m=1 value=4f footprint=1206 device="ceramic capacitor"}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 300 0 0 {name=MTam l=0.5u w=4u ng=1 m=12 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 300 0 0 {name=MCam1 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 300 0 0 {name=MCam2 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2360 300 0 0 {name=MXam1 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2720 300 0 0 {name=MXam2 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 200 500 0 0 {name=RLamp w=1u l=4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 560 500 0 0 {name=RLamn w=1u l=4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 500 0 0 {name=MDam1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 500 0 0 {name=MDam2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 500 0 0 {name=MDam3 l=0.13u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 500 0 0 {name=MTas l=0.5u w=4u ng=1 m=12 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2360 500 0 0 {name=MCas1 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2720 500 0 0 {name=MCas2 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 700 0 0 {name=MXas1 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 700 0 0 {name=MXas2 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 920 700 0 0 {name=RLasp w=1u l=4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1280 700 0 0 {name=RLasn w=1u l=4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 700 0 0 {name=MDas1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 700 0 0 {name=MDas2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2360 700 0 0 {name=MTbm l=0.5u w=4u ng=1 m=12 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2720 700 0 0 {name=MCbm1 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 900 0 0 {name=MCbm2 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 900 0 0 {name=MXbm1 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 900 0 0 {name=MXbm2 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1280 900 0 0 {name=RLbmp w=1u l=4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1640 900 0 0 {name=RLbmn w=1u l=4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 900 0 0 {name=MDbm1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2360 900 0 0 {name=MDbm2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2720 900 0 0 {name=MDbm3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1100 0 0 {name=MDbm4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 1100 0 0 {name=MTbs l=0.5u w=4u ng=1 m=12 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 1100 0 0 {name=MCbs1 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1100 0 0 {name=MCbs2 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 1100 0 0 {name=MXbs1 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1100 0 0 {name=MXbs2 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2360 1100 0 0 {name=RLbsp w=1u l=4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2720 1100 0 0 {name=RLbsn w=1u l=4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1300 0 0 {name=MDbs1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 1300 0 0 {name=MDbs2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 1300 0 0 {name=MTmm l=0.5u w=4u ng=1 m=6 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1300 0 0 {name=MCmm1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 1300 0 0 {name=MCmm2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1300 0 0 {name=MXmm1 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2360 1300 0 0 {name=MXmm2 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2720 1300 0 0 {name=RLmmp w=1u l=4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 200 1500 0 0 {name=RLmmn w=1u l=4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 1500 0 0 {name=MDmm1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 1500 0 0 {name=MDmm2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1500 0 0 {name=MDmm3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 1500 0 0 {name=MDmm4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1500 0 0 {name=MTms l=0.5u w=4u ng=1 m=6 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2360 1500 0 0 {name=MCms1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2720 1500 0 0 {name=MCms2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1700 0 0 {name=MXms1 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 1700 0 0 {name=MXms2 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 920 1700 0 0 {name=RLmsp w=1u l=4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1280 1700 0 0 {name=RLmsn w=1u l=4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 1700 0 0 {name=MDms1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1700 0 0 {name=MDms2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2360 1700 0 0 {name=MPE1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2720 1700 0 0 {name=MPE2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1900 0 0 {name=MNE1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 1900 0 0 {name=MNE2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 1900 0 0 {name=MNE3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 1900 0 0 {name=MPE3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 1900 0 0 {name=MNM3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1900 0 0 {name=MPM3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2360 1900 0 0 {name=MTO l=0.5u w=4u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2720 1900 0 0 {name=MO1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2100 0 0 {name=MO2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 2100 0 0 {name=MO3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 2100 0 0 {name=MO4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 2100 0 0 {name=MO5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 2100 0 0 {name=MO6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2100 0 0 {name=MO7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2360 2100 0 0 {name=MO8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2720 2100 0 0 {name=MNO9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2300 0 0 {name=MPO9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {capa.sym} 560 2300 0 0 {name=CW4 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {capa.sym} 920 2300 0 0 {name=CW5 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 180 100 0 0 {name=l1 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 220 100 0 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 70 0 0 {name=l3 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 220 130 0 0 {name=l4 sig_type=std_logic lab=vss}
C {lab_pin.sym} 560 70 0 0 {name=l5 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 560 130 0 0 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 70 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 130 0 0 {name=l8 sig_type=std_logic lab=vclock}
C {lab_pin.sym} 1280 70 0 0 {name=l9 sig_type=std_logic lab=vclock}
C {lab_pin.sym} 1280 130 0 0 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1640 70 0 0 {name=l11 sig_type=std_logic lab=vclock}
C {lab_pin.sym} 1640 130 0 0 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2000 70 0 0 {name=l13 sig_type=std_logic lab=inp}
C {lab_pin.sym} 2000 130 0 0 {name=l14 sig_type=std_logic lab=clockp}
C {lab_pin.sym} 2360 70 0 0 {name=l15 sig_type=std_logic lab=inn}
C {lab_pin.sym} 2360 130 0 0 {name=l16 sig_type=std_logic lab=clockn}
C {lab_pin.sym} 2720 70 0 0 {name=l17 sig_type=std_logic lab=vclock}
C {lab_pin.sym} 2720 130 0 0 {name=l18 sig_type=std_logic lab=clockp}
C {lab_pin.sym} 200 270 0 0 {name=l19 sig_type=std_logic lab=vclock}
C {lab_pin.sym} 200 330 0 0 {name=l20 sig_type=std_logic lab=clockn}
C {lab_pin.sym} 560 270 0 0 {name=l21 sig_type=std_logic lab=clockp}
C {lab_pin.sym} 560 330 0 0 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 270 0 0 {name=l23 sig_type=std_logic lab=clockn}
C {lab_pin.sym} 920 330 0 0 {name=l24 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 300 0 0 {name=l25 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1300 300 0 0 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 270 0 0 {name=l27 sig_type=std_logic lab=tail_am}
C {lab_pin.sym} 1300 330 0 0 {name=l28 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 300 0 0 {name=l29 sig_type=std_logic lab=clockn}
C {lab_pin.sym} 1660 300 0 0 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 270 0 0 {name=l31 sig_type=std_logic lab=track_am}
C {lab_pin.sym} 1660 330 0 0 {name=l32 sig_type=std_logic lab=tail_am}
C {lab_pin.sym} 1980 300 0 0 {name=l33 sig_type=std_logic lab=clockp}
C {lab_pin.sym} 2020 300 0 0 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 270 0 0 {name=l35 sig_type=std_logic lab=hold_am}
C {lab_pin.sym} 2020 330 0 0 {name=l36 sig_type=std_logic lab=tail_am}
C {lab_pin.sym} 2340 300 0 0 {name=l37 sig_type=std_logic lab=am_p}
C {lab_pin.sym} 2380 300 0 0 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2380 270 0 0 {name=l39 sig_type=std_logic lab=am_n}
C {lab_pin.sym} 2380 330 0 0 {name=l40 sig_type=std_logic lab=hold_am}
C {lab_pin.sym} 2700 300 0 0 {name=l41 sig_type=std_logic lab=am_n}
C {lab_pin.sym} 2740 300 0 0 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2740 270 0 0 {name=l43 sig_type=std_logic lab=am_p}
C {lab_pin.sym} 2740 330 0 0 {name=l44 sig_type=std_logic lab=hold_am}
C {lab_pin.sym} 200 470 0 0 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 200 530 0 0 {name=l46 sig_type=std_logic lab=am_p}
C {lab_pin.sym} 560 470 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 560 530 0 0 {name=l48 sig_type=std_logic lab=am_n}
C {lab_pin.sym} 900 500 0 0 {name=l49 sig_type=std_logic lab=outn}
C {lab_pin.sym} 940 500 0 0 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 470 0 0 {name=l51 sig_type=std_logic lab=am_n}
C {lab_pin.sym} 940 530 0 0 {name=l52 sig_type=std_logic lab=track_am}
C {lab_pin.sym} 1260 500 0 0 {name=l53 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1300 500 0 0 {name=l54 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 470 0 0 {name=l55 sig_type=std_logic lab=am_p}
C {lab_pin.sym} 1300 530 0 0 {name=l56 sig_type=std_logic lab=track_am}
C {lab_pin.sym} 1620 500 0 0 {name=l57 sig_type=std_logic lab=b_p}
C {lab_pin.sym} 1660 500 0 0 {name=l58 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 470 0 0 {name=l59 sig_type=std_logic lab=am_p}
C {lab_pin.sym} 1660 530 0 0 {name=l60 sig_type=std_logic lab=track_am}
C {lab_pin.sym} 1980 500 0 0 {name=l61 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 2020 500 0 0 {name=l62 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 470 0 0 {name=l63 sig_type=std_logic lab=tail_as}
C {lab_pin.sym} 2020 530 0 0 {name=l64 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2340 500 0 0 {name=l65 sig_type=std_logic lab=clockp}
C {lab_pin.sym} 2380 500 0 0 {name=l66 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2380 470 0 0 {name=l67 sig_type=std_logic lab=track_as}
C {lab_pin.sym} 2380 530 0 0 {name=l68 sig_type=std_logic lab=tail_as}
C {lab_pin.sym} 2700 500 0 0 {name=l69 sig_type=std_logic lab=clockn}
C {lab_pin.sym} 2740 500 0 0 {name=l70 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2740 470 0 0 {name=l71 sig_type=std_logic lab=hold_as}
C {lab_pin.sym} 2740 530 0 0 {name=l72 sig_type=std_logic lab=tail_as}
C {lab_pin.sym} 180 700 0 0 {name=l73 sig_type=std_logic lab=outp}
C {lab_pin.sym} 220 700 0 0 {name=l74 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 670 0 0 {name=l75 sig_type=std_logic lab=outn}
C {lab_pin.sym} 220 730 0 0 {name=l76 sig_type=std_logic lab=hold_as}
C {lab_pin.sym} 540 700 0 0 {name=l77 sig_type=std_logic lab=outn}
C {lab_pin.sym} 580 700 0 0 {name=l78 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 670 0 0 {name=l79 sig_type=std_logic lab=outp}
C {lab_pin.sym} 580 730 0 0 {name=l80 sig_type=std_logic lab=hold_as}
C {lab_pin.sym} 920 670 0 0 {name=l81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 730 0 0 {name=l82 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1280 670 0 0 {name=l83 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 730 0 0 {name=l84 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1620 700 0 0 {name=l85 sig_type=std_logic lab=am_p}
C {lab_pin.sym} 1660 700 0 0 {name=l86 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 670 0 0 {name=l87 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1660 730 0 0 {name=l88 sig_type=std_logic lab=track_as}
C {lab_pin.sym} 1980 700 0 0 {name=l89 sig_type=std_logic lab=am_n}
C {lab_pin.sym} 2020 700 0 0 {name=l90 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 670 0 0 {name=l91 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2020 730 0 0 {name=l92 sig_type=std_logic lab=track_as}
C {lab_pin.sym} 2340 700 0 0 {name=l93 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 2380 700 0 0 {name=l94 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2380 670 0 0 {name=l95 sig_type=std_logic lab=tail_bm}
C {lab_pin.sym} 2380 730 0 0 {name=l96 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2700 700 0 0 {name=l97 sig_type=std_logic lab=clockn}
C {lab_pin.sym} 2740 700 0 0 {name=l98 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2740 670 0 0 {name=l99 sig_type=std_logic lab=track_bm}
C {lab_pin.sym} 2740 730 0 0 {name=l100 sig_type=std_logic lab=tail_bm}
C {lab_pin.sym} 180 900 0 0 {name=l101 sig_type=std_logic lab=clockp}
C {lab_pin.sym} 220 900 0 0 {name=l102 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 870 0 0 {name=l103 sig_type=std_logic lab=hold_bm}
C {lab_pin.sym} 220 930 0 0 {name=l104 sig_type=std_logic lab=tail_bm}
C {lab_pin.sym} 540 900 0 0 {name=l105 sig_type=std_logic lab=bm_p}
C {lab_pin.sym} 580 900 0 0 {name=l106 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 870 0 0 {name=l107 sig_type=std_logic lab=bm_n}
C {lab_pin.sym} 580 930 0 0 {name=l108 sig_type=std_logic lab=hold_bm}
C {lab_pin.sym} 900 900 0 0 {name=l109 sig_type=std_logic lab=bm_n}
C {lab_pin.sym} 940 900 0 0 {name=l110 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 870 0 0 {name=l111 sig_type=std_logic lab=bm_p}
C {lab_pin.sym} 940 930 0 0 {name=l112 sig_type=std_logic lab=hold_bm}
C {lab_pin.sym} 1280 870 0 0 {name=l113 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 930 0 0 {name=l114 sig_type=std_logic lab=bm_p}
C {lab_pin.sym} 1640 870 0 0 {name=l115 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1640 930 0 0 {name=l116 sig_type=std_logic lab=bm_n}
C {lab_pin.sym} 1980 900 0 0 {name=l117 sig_type=std_logic lab=enable}
C {lab_pin.sym} 2020 900 0 0 {name=l118 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 870 0 0 {name=l119 sig_type=std_logic lab=switch_b}
C {lab_pin.sym} 2020 930 0 0 {name=l120 sig_type=std_logic lab=track_bm}
C {lab_pin.sym} 2340 900 0 0 {name=l121 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2380 900 0 0 {name=l122 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2380 870 0 0 {name=l123 sig_type=std_logic lab=bm_n}
C {lab_pin.sym} 2380 930 0 0 {name=l124 sig_type=std_logic lab=switch_b}
C {lab_pin.sym} 2700 900 0 0 {name=l125 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2740 900 0 0 {name=l126 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2740 870 0 0 {name=l127 sig_type=std_logic lab=bm_p}
C {lab_pin.sym} 2740 930 0 0 {name=l128 sig_type=std_logic lab=switch_b}
C {lab_pin.sym} 180 1100 0 0 {name=l129 sig_type=std_logic lab=enable_n}
C {lab_pin.sym} 220 1100 0 0 {name=l130 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 1070 0 0 {name=l131 sig_type=std_logic lab=bm_p}
C {lab_pin.sym} 220 1130 0 0 {name=l132 sig_type=std_logic lab=track_bm}
C {lab_pin.sym} 540 1100 0 0 {name=l133 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 580 1100 0 0 {name=l134 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 1070 0 0 {name=l135 sig_type=std_logic lab=tail_bs}
C {lab_pin.sym} 580 1130 0 0 {name=l136 sig_type=std_logic lab=vss}
C {lab_pin.sym} 900 1100 0 0 {name=l137 sig_type=std_logic lab=clockp}
C {lab_pin.sym} 940 1100 0 0 {name=l138 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 1070 0 0 {name=l139 sig_type=std_logic lab=track_bs}
C {lab_pin.sym} 940 1130 0 0 {name=l140 sig_type=std_logic lab=tail_bs}
C {lab_pin.sym} 1260 1100 0 0 {name=l141 sig_type=std_logic lab=clockn}
C {lab_pin.sym} 1300 1100 0 0 {name=l142 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 1070 0 0 {name=l143 sig_type=std_logic lab=hold_bs}
C {lab_pin.sym} 1300 1130 0 0 {name=l144 sig_type=std_logic lab=tail_bs}
C {lab_pin.sym} 1620 1100 0 0 {name=l145 sig_type=std_logic lab=b_p}
C {lab_pin.sym} 1660 1100 0 0 {name=l146 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 1070 0 0 {name=l147 sig_type=std_logic lab=b_n}
C {lab_pin.sym} 1660 1130 0 0 {name=l148 sig_type=std_logic lab=hold_bs}
C {lab_pin.sym} 1980 1100 0 0 {name=l149 sig_type=std_logic lab=b_n}
C {lab_pin.sym} 2020 1100 0 0 {name=l150 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 1070 0 0 {name=l151 sig_type=std_logic lab=b_p}
C {lab_pin.sym} 2020 1130 0 0 {name=l152 sig_type=std_logic lab=hold_bs}
C {lab_pin.sym} 2360 1070 0 0 {name=l153 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2360 1130 0 0 {name=l154 sig_type=std_logic lab=b_p}
C {lab_pin.sym} 2720 1070 0 0 {name=l155 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2720 1130 0 0 {name=l156 sig_type=std_logic lab=b_n}
C {lab_pin.sym} 180 1300 0 0 {name=l157 sig_type=std_logic lab=bm_p}
C {lab_pin.sym} 220 1300 0 0 {name=l158 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 1270 0 0 {name=l159 sig_type=std_logic lab=b_n}
C {lab_pin.sym} 220 1330 0 0 {name=l160 sig_type=std_logic lab=track_bs}
C {lab_pin.sym} 540 1300 0 0 {name=l161 sig_type=std_logic lab=bm_n}
C {lab_pin.sym} 580 1300 0 0 {name=l162 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 1270 0 0 {name=l163 sig_type=std_logic lab=b_p}
C {lab_pin.sym} 580 1330 0 0 {name=l164 sig_type=std_logic lab=track_bs}
C {lab_pin.sym} 900 1300 0 0 {name=l165 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 940 1300 0 0 {name=l166 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 1270 0 0 {name=l167 sig_type=std_logic lab=tail_mm}
C {lab_pin.sym} 940 1330 0 0 {name=l168 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 1300 0 0 {name=l169 sig_type=std_logic lab=clockp}
C {lab_pin.sym} 1300 1300 0 0 {name=l170 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 1270 0 0 {name=l171 sig_type=std_logic lab=track_mm}
C {lab_pin.sym} 1300 1330 0 0 {name=l172 sig_type=std_logic lab=tail_mm}
C {lab_pin.sym} 1620 1300 0 0 {name=l173 sig_type=std_logic lab=clockn}
C {lab_pin.sym} 1660 1300 0 0 {name=l174 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 1270 0 0 {name=l175 sig_type=std_logic lab=hold_mm}
C {lab_pin.sym} 1660 1330 0 0 {name=l176 sig_type=std_logic lab=tail_mm}
C {lab_pin.sym} 1980 1300 0 0 {name=l177 sig_type=std_logic lab=mm_p}
C {lab_pin.sym} 2020 1300 0 0 {name=l178 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 1270 0 0 {name=l179 sig_type=std_logic lab=mm_n}
C {lab_pin.sym} 2020 1330 0 0 {name=l180 sig_type=std_logic lab=hold_mm}
C {lab_pin.sym} 2340 1300 0 0 {name=l181 sig_type=std_logic lab=mm_n}
C {lab_pin.sym} 2380 1300 0 0 {name=l182 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2380 1270 0 0 {name=l183 sig_type=std_logic lab=mm_p}
C {lab_pin.sym} 2380 1330 0 0 {name=l184 sig_type=std_logic lab=hold_mm}
C {lab_pin.sym} 2720 1270 0 0 {name=l185 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2720 1330 0 0 {name=l186 sig_type=std_logic lab=mm_p}
C {lab_pin.sym} 200 1470 0 0 {name=l187 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 200 1530 0 0 {name=l188 sig_type=std_logic lab=mm_n}
C {lab_pin.sym} 540 1500 0 0 {name=l189 sig_type=std_logic lab=modin}
C {lab_pin.sym} 580 1500 0 0 {name=l190 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 1470 0 0 {name=l191 sig_type=std_logic lab=switch_m}
C {lab_pin.sym} 580 1530 0 0 {name=l192 sig_type=std_logic lab=track_mm}
C {lab_pin.sym} 900 1500 0 0 {name=l193 sig_type=std_logic lab=outp}
C {lab_pin.sym} 940 1500 0 0 {name=l194 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 1470 0 0 {name=l195 sig_type=std_logic lab=mm_n}
C {lab_pin.sym} 940 1530 0 0 {name=l196 sig_type=std_logic lab=switch_m}
C {lab_pin.sym} 1260 1500 0 0 {name=l197 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1300 1500 0 0 {name=l198 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 1470 0 0 {name=l199 sig_type=std_logic lab=mm_p}
C {lab_pin.sym} 1300 1530 0 0 {name=l200 sig_type=std_logic lab=switch_m}
C {lab_pin.sym} 1620 1500 0 0 {name=l201 sig_type=std_logic lab=modin_n}
C {lab_pin.sym} 1660 1500 0 0 {name=l202 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 1470 0 0 {name=l203 sig_type=std_logic lab=mm_p}
C {lab_pin.sym} 1660 1530 0 0 {name=l204 sig_type=std_logic lab=track_mm}
C {lab_pin.sym} 1980 1500 0 0 {name=l205 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 2020 1500 0 0 {name=l206 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 1470 0 0 {name=l207 sig_type=std_logic lab=tail_ms}
C {lab_pin.sym} 2020 1530 0 0 {name=l208 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2340 1500 0 0 {name=l209 sig_type=std_logic lab=clockn}
C {lab_pin.sym} 2380 1500 0 0 {name=l210 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2380 1470 0 0 {name=l211 sig_type=std_logic lab=track_ms}
C {lab_pin.sym} 2380 1530 0 0 {name=l212 sig_type=std_logic lab=tail_ms}
C {lab_pin.sym} 2700 1500 0 0 {name=l213 sig_type=std_logic lab=clockp}
C {lab_pin.sym} 2740 1500 0 0 {name=l214 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2740 1470 0 0 {name=l215 sig_type=std_logic lab=hold_ms}
C {lab_pin.sym} 2740 1530 0 0 {name=l216 sig_type=std_logic lab=tail_ms}
C {lab_pin.sym} 180 1700 0 0 {name=l217 sig_type=std_logic lab=m_p}
C {lab_pin.sym} 220 1700 0 0 {name=l218 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 1670 0 0 {name=l219 sig_type=std_logic lab=m_n}
C {lab_pin.sym} 220 1730 0 0 {name=l220 sig_type=std_logic lab=hold_ms}
C {lab_pin.sym} 540 1700 0 0 {name=l221 sig_type=std_logic lab=m_n}
C {lab_pin.sym} 580 1700 0 0 {name=l222 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 1670 0 0 {name=l223 sig_type=std_logic lab=m_p}
C {lab_pin.sym} 580 1730 0 0 {name=l224 sig_type=std_logic lab=hold_ms}
C {lab_pin.sym} 920 1670 0 0 {name=l225 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 1730 0 0 {name=l226 sig_type=std_logic lab=m_p}
C {lab_pin.sym} 1280 1670 0 0 {name=l227 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 1730 0 0 {name=l228 sig_type=std_logic lab=m_n}
C {lab_pin.sym} 1620 1700 0 0 {name=l229 sig_type=std_logic lab=mm_p}
C {lab_pin.sym} 1660 1700 0 0 {name=l230 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 1670 0 0 {name=l231 sig_type=std_logic lab=m_n}
C {lab_pin.sym} 1660 1730 0 0 {name=l232 sig_type=std_logic lab=track_ms}
C {lab_pin.sym} 1980 1700 0 0 {name=l233 sig_type=std_logic lab=mm_n}
C {lab_pin.sym} 2020 1700 0 0 {name=l234 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 1670 0 0 {name=l235 sig_type=std_logic lab=m_p}
C {lab_pin.sym} 2020 1730 0 0 {name=l236 sig_type=std_logic lab=track_ms}
C {lab_pin.sym} 2340 1700 0 0 {name=l237 sig_type=std_logic lab=p}
C {lab_pin.sym} 2380 1700 0 0 {name=l238 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2380 1670 0 0 {name=l239 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2380 1730 0 0 {name=l240 sig_type=std_logic lab=enable_n}
C {lab_pin.sym} 2700 1700 0 0 {name=l241 sig_type=std_logic lab=modin}
C {lab_pin.sym} 2740 1700 0 0 {name=l242 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2740 1670 0 0 {name=l243 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2740 1730 0 0 {name=l244 sig_type=std_logic lab=enable_n}
C {lab_pin.sym} 180 1900 0 0 {name=l245 sig_type=std_logic lab=p}
C {lab_pin.sym} 220 1900 0 0 {name=l246 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 1870 0 0 {name=l247 sig_type=std_logic lab=enable_n}
C {lab_pin.sym} 220 1930 0 0 {name=l248 sig_type=std_logic lab=nand_e}
C {lab_pin.sym} 540 1900 0 0 {name=l249 sig_type=std_logic lab=modin}
C {lab_pin.sym} 580 1900 0 0 {name=l250 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 1870 0 0 {name=l251 sig_type=std_logic lab=nand_e}
C {lab_pin.sym} 580 1930 0 0 {name=l252 sig_type=std_logic lab=vss}
C {lab_pin.sym} 900 1900 0 0 {name=l253 sig_type=std_logic lab=enable_n}
C {lab_pin.sym} 940 1900 0 0 {name=l254 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 1870 0 0 {name=l255 sig_type=std_logic lab=enable}
C {lab_pin.sym} 940 1930 0 0 {name=l256 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 1900 0 0 {name=l257 sig_type=std_logic lab=enable_n}
C {lab_pin.sym} 1300 1900 0 0 {name=l258 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 1870 0 0 {name=l259 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 1930 0 0 {name=l260 sig_type=std_logic lab=enable}
C {lab_pin.sym} 1620 1900 0 0 {name=l261 sig_type=std_logic lab=modin}
C {lab_pin.sym} 1660 1900 0 0 {name=l262 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 1870 0 0 {name=l263 sig_type=std_logic lab=modin_n}
C {lab_pin.sym} 1660 1930 0 0 {name=l264 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1980 1900 0 0 {name=l265 sig_type=std_logic lab=modin}
C {lab_pin.sym} 2020 1900 0 0 {name=l266 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 1870 0 0 {name=l267 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 1930 0 0 {name=l268 sig_type=std_logic lab=modin_n}
C {lab_pin.sym} 2340 1900 0 0 {name=l269 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 2380 1900 0 0 {name=l270 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2380 1870 0 0 {name=l271 sig_type=std_logic lab=tail_o}
C {lab_pin.sym} 2380 1930 0 0 {name=l272 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2700 1900 0 0 {name=l273 sig_type=std_logic lab=m_p}
C {lab_pin.sym} 2740 1900 0 0 {name=l274 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2740 1870 0 0 {name=l275 sig_type=std_logic lab=mirror_p}
C {lab_pin.sym} 2740 1930 0 0 {name=l276 sig_type=std_logic lab=tail_o}
C {lab_pin.sym} 180 2100 0 0 {name=l277 sig_type=std_logic lab=m_n}
C {lab_pin.sym} 220 2100 0 0 {name=l278 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 2070 0 0 {name=l279 sig_type=std_logic lab=mirror_n}
C {lab_pin.sym} 220 2130 0 0 {name=l280 sig_type=std_logic lab=tail_o}
C {lab_pin.sym} 540 2100 0 0 {name=l281 sig_type=std_logic lab=mirror_p}
C {lab_pin.sym} 580 2100 0 0 {name=l282 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 2070 0 0 {name=l283 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 2130 0 0 {name=l284 sig_type=std_logic lab=mirror_p}
C {lab_pin.sym} 900 2100 0 0 {name=l285 sig_type=std_logic lab=mirror_n}
C {lab_pin.sym} 940 2100 0 0 {name=l286 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 2070 0 0 {name=l287 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 2130 0 0 {name=l288 sig_type=std_logic lab=mirror_n}
C {lab_pin.sym} 1260 2100 0 0 {name=l289 sig_type=std_logic lab=mirror_p}
C {lab_pin.sym} 1300 2100 0 0 {name=l290 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 2070 0 0 {name=l291 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 2130 0 0 {name=l292 sig_type=std_logic lab=mirror_down}
C {lab_pin.sym} 1620 2100 0 0 {name=l293 sig_type=std_logic lab=mirror_n}
C {lab_pin.sym} 1660 2100 0 0 {name=l294 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1660 2070 0 0 {name=l295 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1660 2130 0 0 {name=l296 sig_type=std_logic lab=level}
C {lab_pin.sym} 1980 2100 0 0 {name=l297 sig_type=std_logic lab=mirror_down}
C {lab_pin.sym} 2020 2100 0 0 {name=l298 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 2070 0 0 {name=l299 sig_type=std_logic lab=mirror_down}
C {lab_pin.sym} 2020 2130 0 0 {name=l300 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2340 2100 0 0 {name=l301 sig_type=std_logic lab=mirror_down}
C {lab_pin.sym} 2380 2100 0 0 {name=l302 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2380 2070 0 0 {name=l303 sig_type=std_logic lab=level}
C {lab_pin.sym} 2380 2130 0 0 {name=l304 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2700 2100 0 0 {name=l305 sig_type=std_logic lab=level}
C {lab_pin.sym} 2740 2100 0 0 {name=l306 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2740 2070 0 0 {name=l307 sig_type=std_logic lab=modout}
C {lab_pin.sym} 2740 2130 0 0 {name=l308 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 2300 0 0 {name=l309 sig_type=std_logic lab=level}
C {lab_pin.sym} 220 2300 0 0 {name=l310 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 2270 0 0 {name=l311 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 2330 0 0 {name=l312 sig_type=std_logic lab=modout}
C {lab_pin.sym} 560 2270 0 0 {name=l313 sig_type=std_logic lab=outp}
C {lab_pin.sym} 560 2330 0 0 {name=l314 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 2270 0 0 {name=l315 sig_type=std_logic lab=outn}
C {lab_pin.sym} 920 2330 0 0 {name=l316 sig_type=std_logic lab=vss}
C {iopin.sym} -200 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 -360 0 0 {name=p3 lab=inp}
C {ipin.sym} -200 -340 0 0 {name=p4 lab=inn}
C {ipin.sym} -200 -320 0 0 {name=p5 lab=p}
C {ipin.sym} -200 -300 0 0 {name=p6 lab=modin}
C {opin.sym} -200 -280 0 0 {name=p7 lab=modout}
C {opin.sym} -200 -260 0 0 {name=p8 lab=outp}
C {opin.sym} -200 -240 0 0 {name=p9 lab=outn}
C {ipin.sym} -200 -220 0 0 {name=p10 lab=ibias}
