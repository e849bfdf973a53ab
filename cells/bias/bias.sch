v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tail feed} -60 -360 0 0 0.3 0.3 {}
T {reference ladder} 240 -360 0 0 0.3 0.3 {}
T {reference amplifier and 50 uA reference} 560 -360 0 0 0.3 0.3 {}
T {50 uA copies} 1280 -360 0 0 0.3 0.3 {}
T {tap decoder} 40 540 0 0 0.3 0.3 {}
T {tap switches} 760 540 0 0 0.3 0.3 {}
T {vmid buffer} 1760 540 0 0 0.3 0.3 {}
T {41.6k, half of the 10 uA tail feed} -260 -235 0 0 0.15 0.15 {}
T {second half, 83k in all} -260 -135 0 0 0.15 0.15 {}
T {en switch, 10 uA at a few mV} -260 -45 0 0 0.15 0.15 {}
T {tail diode, 10 uA near 0.35 V} -260 75 0 0 0.15 0.15 {}
T {201.6u: 21 units, 120k in all} 340 -250 0 0 0.15 0.15 {}
T {3 units: 0.675 V tap} 340 -150 0 0 0.15 0.15 {}
T {1 unit: vdd/2 reference} 340 -50 0 0 0.15 0.15 {}
T {4 units: 0.575 V tap} 340 50 0 0 0.15 0.15 {}
T {19 units of 2.5k: 0.475 V tap} 340 150 0 0 0.15 0.15 {}
T {en switch, 60 ohm against 120k} 340 300 0 0 0.15 0.15 {}
T {loads sit near the vg level} 460 -260 0 0 0.15 0.15 {}
T {pair in weak inversion} 460 -120 0 0 0.15 0.15 {}
T {for a low tail node} 460 -105 0 0 0.15 0.15 {}
T {10 uA tail, mirrors MNT0} 560 20 0 0 0.15 0.15 {}
T {long L for low lambda} 980 -250 0 0 0.15 0.15 {}
T {12k, sets 50 uA at vdd/2} 980 -110 0 0 0.15 0.15 {}
T {3 pF: dominant pole,} 760 -290 0 0 0.15 0.15 {}
T {vdd referred} 760 -275 0 0 0.15 0.15 {}
T {wire load, 100 um} 840 -70 0 0 0.15 0.15 {}
T {pulls vg to vdd while en is low} 1120 -130 0 0 0.15 0.15 {}
T {each a 50 uA copy of MP0} 1280 -80 0 0 0.15 0.15 {}
T {01 selects 0.675 V} 220 640 0 0 0.15 0.15 {}
T {10 selects 0.475 V} 220 760 0 0 0.15 0.15 {}
T {00 and 11 select 0.575 V} 220 880 0 0 0.15 0.15 {}
T {switches drive a gate only} 760 1060 0 0 0.15 0.15 {}
T {PMOS halves cover 0.675 V at 1.14 V} 760 1080 0 0 0.15 0.15 {}
T {wire load, 50 um} 1620 1060 0 0 0.15 0.15 {}
T {same pair as the reference amplifier} 1700 640 0 0 0.15 0.15 {}
T {10 uA tail} 1920 920 0 0 0.15 0.15 {}
T {60 uA idle, mA peaks into the filter} 2170 630 0 0 0.15 0.15 {}
T {4 pF Miller: crossover near 6 MHz with 6 pF at vmid} 1960 900 0 0 0.15 0.15 {}
T {10k load, 60 uA idle and the only sink} 2170 860 0 0 0.15 0.15 {}
T {wire load, 200 um} 2270 860 0 0 0.15 0.15 {}
T {turns the buffer off while en is low} 2400 740 0 0 0.15 0.15 {}
N -100 -300 2200 -300 {lab=vdd}
N -100 400 1000 400 {lab=vss}
N 0 -300 0 -250 {lab=vdd}
N 0 -190 0 -150 {lab=rt_mid}
N 0 -90 0 -60 {lab=rt_bot}
N -40 -30 -80 -30 {lab=en}
N 0 -30 40 -30 {lab=vss}
N 0 0 0 60 {lab=nbias}
N -40 90 -40 40 {lab=nbias}
N -40 40 0 40 {lab=nbias}
N 0 90 40 90 {lab=vss}
N 0 120 0 400 {lab=vss}
N 300 -300 300 -250 {lab=vdd}
N 300 -190 300 -150 {lab=tap_hi}
N 300 -90 300 -50 {lab=vx}
N 300 10 300 50 {lab=tap_mid}
N 300 110 300 150 {lab=tap_lo}
N 300 210 300 250 {lab=div_bot}
N 260 280 220 280 {lab=en}
N 300 280 340 280 {lab=vss}
N 300 310 300 400 {lab=vss}
N 620 -230 620 -300 {lab=vdd}
N 780 -230 780 -300 {lab=vdd}
N 620 -200 590 -200 {lab=vdd}
N 780 -200 810 -200 {lab=vdd}
N 660 -200 740 -200 {lab=ota1_d}
N 620 -170 620 -130 {lab=ota1_d}
N 620 -150 700 -150 {lab=ota1_d}
N 700 -150 700 -200 {lab=ota1_d}
N 780 -170 780 -130 {lab=vg}
N 620 -100 590 -100 {lab=vss}
N 780 -100 810 -100 {lab=vss}
N 620 -70 620 -40 {lab=ota1_s}
N 780 -70 780 -40 {lab=ota1_s}
N 620 -40 780 -40 {lab=ota1_s}
N 660 -10 630 -10 {lab=nbias}
N 700 -10 730 -10 {lab=vss}
N 700 20 700 400 {lab=vss}
N 780 -150 880 -150 {lab=vg}
N 880 -150 880 -200 {lab=vg}
N 880 -200 920 -200 {lab=vg}
N 880 -200 880 -220 {lab=vg}
N 880 -280 880 -300 {lab=vdd}
N 830 -90 830 400 {lab=vss}
N 960 -230 960 -300 {lab=vdd}
N 960 -200 990 -200 {lab=vdd}
N 960 -170 960 -130 {lab=vr}
N 960 -70 960 400 {lab=vss}
N 1120 -230 1120 -300 {lab=vdd}
N 1080 -200 1050 -200 {lab=en}
N 1120 -200 1150 -200 {lab=vdd}
N 1120 -170 1120 -140 {lab=vg}
N 1320 -230 1320 -300 {lab=vdd}
N 1280 -200 1250 -200 {lab=vg}
N 1320 -200 1350 -200 {lab=vdd}
N 1320 -170 1320 -120 {lab=ibias_cp}
N 1520 -230 1520 -300 {lab=vdd}
N 1480 -200 1450 -200 {lab=vg}
N 1520 -200 1550 -200 {lab=vdd}
N 1520 -170 1520 -120 {lab=ibias_vco}
N 1720 -230 1720 -300 {lab=vdd}
N 1680 -200 1650 -200 {lab=vg}
N 1720 -200 1750 -200 {lab=vdd}
N 1720 -170 1720 -120 {lab=ibias_cml}
N 1920 -230 1920 -300 {lab=vdd}
N 1880 -200 1850 -200 {lab=vg}
N 1920 -200 1950 -200 {lab=vdd}
N 1920 -170 1920 -120 {lab=ibias_dtc}
N 2120 -230 2120 -300 {lab=vdd}
N 2080 -200 2050 -200 {lab=vg}
N 2120 -200 2150 -200 {lab=vdd}
N 2120 -170 2120 -120 {lab=ibias_buf}
N 60 700 20 700 {lab=vstep[0]}
N 140 700 180 700 {lab=v0b}
N 60 800 20 800 {lab=vstep[1]}
N 140 800 180 800 {lab=v1b}
N 380 700 480 700 {lab=sel_hib}
N 380 820 480 820 {lab=sel_lob}
N 380 940 480 940 {lab=sel_midb}
N 560 700 600 700 {lab=sel_hi}
N 560 820 600 820 {lab=sel_lo}
N 560 940 600 940 {lab=sel_mid}
N 820 770 820 740 {lab=tap_hi}
N 920 770 920 740 {lab=tap_hi}
N 820 740 920 740 {lab=tap_hi}
N 870 740 870 700 {lab=tap_hi}
N 820 830 820 860 {lab=vset}
N 920 830 920 860 {lab=vset}
N 820 860 920 860 {lab=vset}
N 870 860 870 1000 {lab=vset}
N 780 800 750 800 {lab=sel_hi}
N 960 800 990 800 {lab=sel_hib}
N 820 800 850 800 {lab=vss}
N 920 800 890 800 {lab=vdd}
N 1120 770 1120 740 {lab=tap_mid}
N 1220 770 1220 740 {lab=tap_mid}
N 1120 740 1220 740 {lab=tap_mid}
N 1170 740 1170 700 {lab=tap_mid}
N 1120 830 1120 860 {lab=vset}
N 1220 830 1220 860 {lab=vset}
N 1120 860 1220 860 {lab=vset}
N 1170 860 1170 1000 {lab=vset}
N 1080 800 1050 800 {lab=sel_mid}
N 1260 800 1290 800 {lab=sel_midb}
N 1120 800 1150 800 {lab=vss}
N 1220 800 1190 800 {lab=vdd}
N 1420 770 1420 740 {lab=tap_lo}
N 1520 770 1520 740 {lab=tap_lo}
N 1420 740 1520 740 {lab=tap_lo}
N 1470 740 1470 700 {lab=tap_lo}
N 1420 830 1420 860 {lab=vset}
N 1520 830 1520 860 {lab=vset}
N 1420 860 1520 860 {lab=vset}
N 1470 860 1470 1000 {lab=vset}
N 1380 800 1350 800 {lab=sel_lo}
N 1560 800 1590 800 {lab=sel_lob}
N 1420 800 1450 800 {lab=vss}
N 1520 800 1490 800 {lab=vdd}
N 870 1000 1600 1000 {lab=vset}
N 1600 1060 1600 1400 {lab=vss}
N 1550 1400 2300 1400 {lab=vss}
N 1700 600 2420 600 {lab=vdd}
N 1820 670 1820 600 {lab=vdd}
N 1980 670 1980 600 {lab=vdd}
N 1820 700 1790 700 {lab=vdd}
N 1980 700 2010 700 {lab=vdd}
N 1860 700 1940 700 {lab=ota2_d}
N 1820 730 1820 770 {lab=ota2_d}
N 1820 750 1900 750 {lab=ota2_d}
N 1900 750 1900 700 {lab=ota2_d}
N 1980 730 1980 770 {lab=vgo}
N 1820 800 1790 800 {lab=vss}
N 1980 800 2010 800 {lab=vss}
N 1820 830 1820 860 {lab=ota2_s}
N 1980 830 1980 860 {lab=ota2_s}
N 1820 860 1980 860 {lab=ota2_s}
N 1860 890 1830 890 {lab=nbias}
N 1900 890 1930 890 {lab=vss}
N 1900 920 1900 1400 {lab=vss}
N 1980 750 2080 750 {lab=vgo}
N 2080 750 2080 700 {lab=vgo}
N 2080 700 2120 700 {lab=vgo}
N 2080 750 2080 780 {lab=vgo}
N 2160 670 2160 600 {lab=vdd}
N 2160 700 2190 700 {lab=vdd}
N 2160 730 2160 780 {lab=vmid}
N 2120 780 2250 780 {lab=vmid}
N 2080 840 2120 840 {lab=vmid}
N 2120 840 2120 780 {lab=vmid}
N 2160 840 2160 1400 {lab=vss}
N 2250 840 2250 1400 {lab=vss}
N 2250 780 2290 780 {lab=vmid}
N 2380 670 2380 600 {lab=vdd}
N 2340 700 2310 700 {lab=en}
N 2380 700 2410 700 {lab=vdd}
N 2380 730 2380 760 {lab=vgo}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=en}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=vstep[1:0]}
C {opin.sym} -400 -320 0 0 {name=p5 lab=ibias_cp}
C {opin.sym} -400 -300 0 0 {name=p6 lab=ibias_vco}
C {opin.sym} -400 -280 0 0 {name=p7 lab=ibias_cml}
C {opin.sym} -400 -260 0 0 {name=p8 lab=ibias_dtc}
C {opin.sym} -400 -240 0 0 {name=p9 lab=ibias_buf}
C {opin.sym} -400 -220 0 0 {name=p10 lab=vmid}
C {lab_pin.sym} -100 -300 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -100 400 0 0 {name=l2 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 0 -220 0 0 {name=RT1 w=0.5e-6 l=80e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} 0 -170 0 0 {name=l3 sig_type=std_logic lab=rt_mid}
C {sg13g2_pr/rppd.sym} 0 -120 0 0 {name=RT2 w=0.5e-6 l=80e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} 0 -75 0 0 {name=l4 sig_type=std_logic lab=rt_bot}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 -30 2 1 {name=MNE1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 -30 0 0 {name=l5 sig_type=std_logic lab=en}
C {lab_pin.sym} 40 -30 0 1 {name=l6 sig_type=std_logic lab=vss}
C {lab_wire.sym} 0 20 0 0 {name=l7 sig_type=std_logic lab=nbias}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 90 0 0 {name=MNT0 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 40 90 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 300 -220 0 0 {name=RD5 w=1e-6 l=201.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} 300 -170 0 0 {name=l9 sig_type=std_logic lab=tap_hi}
C {sg13g2_pr/rppd.sym} 300 -120 0 0 {name=RD4 w=1e-6 l=28.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} 300 -70 0 0 {name=l10 sig_type=std_logic lab=vx}
C {sg13g2_pr/rppd.sym} 300 -20 0 0 {name=RD3 w=1e-6 l=9.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} 300 30 0 0 {name=l11 sig_type=std_logic lab=tap_mid}
C {sg13g2_pr/rppd.sym} 300 80 0 0 {name=RD2 w=1e-6 l=38.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} 300 130 0 0 {name=l12 sig_type=std_logic lab=tap_lo}
C {sg13g2_pr/rppd.sym} 300 180 0 0 {name=RD1 w=1e-6 l=182.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} 300 230 0 0 {name=l13 sig_type=std_logic lab=div_bot}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 280 0 0 {name=MNE2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 280 0 0 {name=l14 sig_type=std_logic lab=en}
C {lab_pin.sym} 340 280 0 1 {name=l15 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -200 0 1 {name=MP1A l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 -200 0 0 {name=MP1B l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 590 -200 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 810 -200 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 660 -150 0 0 {name=l18 sig_type=std_logic lab=ota1_d}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -100 0 1 {name=MN1A l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 -100 0 0 {name=MN1B l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -100 0 1 {name=l19 sig_type=std_logic lab=vr}
C {lab_pin.sym} 740 -100 0 0 {name=l20 sig_type=std_logic lab=vx}
C {lab_pin.sym} 590 -100 0 0 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 810 -100 0 1 {name=l22 sig_type=std_logic lab=vss}
C {lab_wire.sym} 740 -40 0 0 {name=l23 sig_type=std_logic lab=ota1_s}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 -10 0 0 {name=MNT1 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 630 -10 0 0 {name=l24 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 730 -10 0 1 {name=l25 sig_type=std_logic lab=vss}
C {lab_wire.sym} 810 -150 0 0 {name=l26 sig_type=std_logic lab=vg}
C {capa.sym} 830 -120 0 0 {name=CW1 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {sg13g2_pr/cap_cmim.sym} 880 -250 2 0 {name=CG model=cap_cmim w=45e-6 l=45e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 -200 0 0 {name=MP0 l=2u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 990 -200 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 960 -150 0 0 {name=l28 sig_type=std_logic lab=vr}
C {sg13g2_pr/rppd.sym} 960 -100 0 0 {name=RREF w=2e-6 l=92e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -200 0 0 {name=MPE1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1050 -200 0 0 {name=l29 sig_type=std_logic lab=en}
C {lab_pin.sym} 1150 -200 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 -140 0 1 {name=l31 sig_type=std_logic lab=vg}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -200 0 0 {name=MPO1 l=2u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1250 -200 0 0 {name=l32 sig_type=std_logic lab=vg}
C {lab_pin.sym} 1350 -200 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 -120 0 1 {name=l34 sig_type=std_logic lab=ibias_cp}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -200 0 0 {name=MPO2 l=2u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1450 -200 0 0 {name=l35 sig_type=std_logic lab=vg}
C {lab_pin.sym} 1550 -200 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 -120 0 1 {name=l37 sig_type=std_logic lab=ibias_vco}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -200 0 0 {name=MPO3 l=2u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1650 -200 0 0 {name=l38 sig_type=std_logic lab=vg}
C {lab_pin.sym} 1750 -200 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1720 -120 0 1 {name=l40 sig_type=std_logic lab=ibias_cml}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -200 0 0 {name=MPO4 l=2u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1850 -200 0 0 {name=l41 sig_type=std_logic lab=vg}
C {lab_pin.sym} 1950 -200 0 1 {name=l42 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1920 -120 0 1 {name=l43 sig_type=std_logic lab=ibias_dtc}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -200 0 0 {name=MPO5 l=2u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2050 -200 0 0 {name=l44 sig_type=std_logic lab=vg}
C {lab_pin.sym} 2150 -200 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 -120 0 1 {name=l46 sig_type=std_logic lab=ibias_buf}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 100 700 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 20 700 0 0 {name=l47 sig_type=std_logic lab=vstep[0]}
C {lab_pin.sym} 180 700 0 1 {name=l48 sig_type=std_logic lab=v0b}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 100 800 0 0 {name=x2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 20 800 0 0 {name=l49 sig_type=std_logic lab=vstep[1]}
C {lab_pin.sym} 180 800 0 1 {name=l50 sig_type=std_logic lab=v1b}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 320 700 0 0 {name=x3 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 260 680 0 0 {name=l51 sig_type=std_logic lab=vstep[0]}
C {lab_pin.sym} 260 720 0 0 {name=l52 sig_type=std_logic lab=v1b}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 520 700 0 0 {name=x6 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_wire.sym} 430 700 0 0 {name=l53 sig_type=std_logic lab=sel_hib}
C {lab_pin.sym} 600 700 0 1 {name=l54 sig_type=std_logic lab=sel_hi}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 320 820 0 0 {name=x4 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 260 800 0 0 {name=l55 sig_type=std_logic lab=vstep[1]}
C {lab_pin.sym} 260 840 0 0 {name=l56 sig_type=std_logic lab=v0b}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 520 820 0 0 {name=x7 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_wire.sym} 430 820 0 0 {name=l57 sig_type=std_logic lab=sel_lob}
C {lab_pin.sym} 600 820 0 1 {name=l58 sig_type=std_logic lab=sel_lo}
C {sg13g2_stdcells/sg13g2_xor2_1.sym} 320 940 0 0 {name=x5 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 260 920 0 0 {name=l59 sig_type=std_logic lab=vstep[0]}
C {lab_pin.sym} 260 960 0 0 {name=l60 sig_type=std_logic lab=vstep[1]}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 520 940 0 0 {name=x8 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_wire.sym} 430 940 0 0 {name=l61 sig_type=std_logic lab=sel_midb}
C {lab_pin.sym} 600 940 0 1 {name=l62 sig_type=std_logic lab=sel_mid}
C {lab_pin.sym} 870 700 0 1 {name=l63 sig_type=std_logic lab=tap_hi}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 800 2 1 {name=MNS_hi l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 800 0 1 {name=MPS_hi l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 750 800 0 0 {name=l64 sig_type=std_logic lab=sel_hi}
C {lab_pin.sym} 990 800 0 1 {name=l65 sig_type=std_logic lab=sel_hib}
C {lab_pin.sym} 850 800 0 1 {name=l66 sig_type=std_logic lab=vss}
C {lab_pin.sym} 890 800 0 0 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1170 700 0 1 {name=l68 sig_type=std_logic lab=tap_mid}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 800 2 1 {name=MNS_mid l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 800 0 1 {name=MPS_mid l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1050 800 0 0 {name=l69 sig_type=std_logic lab=sel_mid}
C {lab_pin.sym} 1290 800 0 1 {name=l70 sig_type=std_logic lab=sel_midb}
C {lab_pin.sym} 1150 800 0 1 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1190 800 0 0 {name=l72 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1470 700 0 1 {name=l73 sig_type=std_logic lab=tap_lo}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 800 2 1 {name=MNS_lo l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 800 0 1 {name=MPS_lo l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1350 800 0 0 {name=l74 sig_type=std_logic lab=sel_lo}
C {lab_pin.sym} 1590 800 0 1 {name=l75 sig_type=std_logic lab=sel_lob}
C {lab_pin.sym} 1450 800 0 1 {name=l76 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1490 800 0 0 {name=l77 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 1000 1000 0 0 {name=l78 sig_type=std_logic lab=vset}
C {capa.sym} 1600 1030 0 0 {name=CW3 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1550 1400 0 0 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 600 0 0 {name=l80 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 700 0 1 {name=MP2A l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1960 700 0 0 {name=MP2B l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1790 700 0 0 {name=l81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2010 700 0 1 {name=l82 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 1860 750 0 0 {name=l83 sig_type=std_logic lab=ota2_d}
C {sg13g2_pr/sg13_lv_nmos.sym} 1840 800 0 1 {name=MN2A l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1960 800 0 0 {name=MN2B l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1860 800 0 1 {name=l84 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 1940 800 0 0 {name=l85 sig_type=std_logic lab=vset}
C {lab_pin.sym} 1790 800 0 0 {name=l86 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2010 800 0 1 {name=l87 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1940 860 0 0 {name=l88 sig_type=std_logic lab=ota2_s}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 890 0 0 {name=MNT2 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1830 890 0 0 {name=l89 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1930 890 0 1 {name=l90 sig_type=std_logic lab=vss}
C {lab_wire.sym} 2030 750 0 0 {name=l91 sig_type=std_logic lab=vgo}
C {sg13g2_pr/sg13_lv_pmos.sym} 2140 700 0 0 {name=MPV l=0.25u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2190 700 0 1 {name=l92 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 2080 810 0 0 {name=CC model=cap_cmim w=52e-6 l=52e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2160 810 0 0 {name=RV w=1e-6 l=38.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {capa.sym} 2250 810 0 0 {name=CW2 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2290 780 0 1 {name=l93 sig_type=std_logic lab=vmid}
C {sg13g2_pr/sg13_lv_pmos.sym} 2360 700 0 0 {name=MPE2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2310 700 0 0 {name=l94 sig_type=std_logic lab=en}
C {lab_pin.sym} 2410 700 0 1 {name=l95 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2380 760 0 1 {name=l96 sig_type=std_logic lab=vgo}
