v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias and cascode bias} -60 -480 0 0 0.3 0.3 {}
T {cascode gates, off in hold} 540 -480 0 0 0.3 0.3 {}
T {trim bits} 800 -480 0 0 0.3 0.3 {}
T {sources, cascodes and switches} 1480 -480 0 0 0.3 0.3 {}
T {switch drivers} -60 520 0 0 0.3 0.3 {}
T {hold switch} 900 520 0 0 0.3 0.3 {}
T {replica branch} 1580 520 0 0 0.3 0.3 {}
T {vbp amplifier: replica against vctrl} 2180 520 0 0 0.3 0.3 {}
T {dummy buffer: dummy follows vctrl} 3080 520 0 0 0.3 0.3 {}
T {MNB 25 units 1u/2u: 50 uA in, pin near 0.42 V} -80 440 0 0 0.15 0.15 {}
T {MNBP 5 units: 10 uA for the PMOS tail bias} -80 460 0 0 0.15 0.15 {}
T {MPBP 5 units 2u/1u: PMOS tail bias diode} -80 480 0 0 0.15 0.15 {}
T {MNCP, MPCN 5 units: 10 uA into each cascode diode} 240 440 0 0 0.15 0.15 {}
T {MPCB L 0.75u: weak diode, leaves MPU 0.18 V} 240 460 0 0 0.15 0.15 {}
T {MNCB L 2u: weak diode, leaves MND 0.2 V} 240 480 0 0 0.15 0.15 {}
T {W 1u: hold turns MPC off} 650 -330 0 0 0.15 0.15 {}
T {W 1u: passes vcp while hold is low} 650 -180 0 0 0.15 0.15 {}
T {W 1u: passes vcn while hold is low} 650 160 0 0 0.15 0.15 {}
T {W 1u: hold turns MNC off} 650 320 0 0 0.15 0.15 {}
T {switches W 1u: pass the gate bias or hold the unit off} 800 440 0 0 0.15 0.15 {}
T {66 units: 132 uA base current} 1480 -460 0 0 0.15 0.15 {}
T {11, 22, 44 units: 22, 44, 88 uA trim steps} 1480 440 0 0 0.15 0.15 {}
T {MPC, MNC 11 units: cascodes, up_s and dn_s stay put} 1480 460 0 0 0.15 0.15 {}
T {MPSV W 8u: 0.22 V at 206 uA, light load on its driver} 1480 480 0 0 0.15 0.15 {}
T {MNSV W 8u: 0.1 V at 206 uA, keeps MNC saturated at slow} 1480 500 0 0 0.15 0.15 {}
T {wire load, 30 um} 1990 -150 0 0 0.15 0.15 {}
T {wire load, 30 um} 1990 150 0 0 0.15 0.15 {}
T {MNDUV W 2u: fast fall, MPSV turns on first} -80 1440 0 0 0.15 0.15 {}
T {MPDUV W 0.8u: slower than MPDUD, up pulse balances dn} -80 1460 0 0 0.15 0.15 {}
T {MPDUD W 1u: slow rise, crossing near 0.2 V} -80 1480 0 0 0.15 0.15 {}
T {MPDNV W 4u: fast rise, MNSV turns on first} -80 1500 0 0 0.15 0.15 {}
T {MNDNV W 0.7u: slow fall, crossing near 0.95 V} -80 1520 0 0 0.15 0.15 {}
T {W 20u and 40u: a few hundred ohm to vmid} 1100 1440 0 0 0.15 0.15 {}
T {wire load, 100 um} 1440 780 0 0 0.15 0.15 {}
T {1/11 of the output branch} 1580 1440 0 0 0.15 0.15 {}
T {MPRS, MNRS W 0.72u: 1/11 of MPSV and MNSV, always on} 1580 1460 0 0 0.15 0.15 {}
T {L 0.5u pairs: NMOS works above 0.45 V, PMOS below 0.6 V} 2180 1440 0 0 0.15 0.15 {}
T {8 uA tails, loads at half the tail} 2180 1460 0 0 0.15 0.15 {}
T {1 pF Miller across the replica source} 2880 1090 0 0 0.15 0.15 {}
T {5k, pushes the zero out} 2880 1170 0 0 0.15 0.15 {}
T {2 pF: filters switching kicks} 2940 960 0 0 0.15 0.15 {}
T {wire load, 100 um} 3020 1100 0 0 0.15 0.15 {}
T {200 uA tails, 16u and 32u pairs} 3080 1440 0 0 0.15 0.15 {}
T {2 pF: holds dummy through an edge} 3720 1090 0 0 0.15 0.15 {}
N -100 -400 2040 -400 {lab=vdd}
N -100 400 2040 400 {lab=vss}
N -20 300 -40 300 {lab=ibias}
N -40 300 -40 240 {lab=ibias}
N -40 240 20 240 {lab=ibias}
N 20 200 20 270 {lab=ibias}
N 20 330 20 400 {lab=vss}
N 20 300 50 300 {lab=vss}
N 120 300 100 300 {lab=ibias}
N 160 330 160 400 {lab=vss}
N 160 300 190 300 {lab=vss}
N 160 110 160 -400 {lab=vdd}
N 160 170 160 270 {lab=pbias}
N 120 140 100 140 {lab=pbias}
N 100 140 100 190 {lab=pbias}
N 100 190 160 190 {lab=pbias}
N 160 140 190 140 {lab=vdd}
N 300 110 300 -400 {lab=vdd}
N 300 170 300 270 {lab=vcp}
N 260 140 240 140 {lab=vcp}
N 240 140 240 190 {lab=vcp}
N 240 190 300 190 {lab=vcp}
N 300 140 330 140 {lab=vdd}
N 260 300 240 300 {lab=ibias}
N 300 330 300 400 {lab=vss}
N 300 300 330 300 {lab=vss}
N 440 110 440 -400 {lab=vdd}
N 400 140 380 140 {lab=pbias}
N 440 140 470 140 {lab=vdd}
N 440 170 440 270 {lab=vcn}
N 400 300 380 300 {lab=vcn}
N 380 300 380 250 {lab=vcn}
N 380 250 440 250 {lab=vcn}
N 440 330 440 400 {lab=vss}
N 440 300 470 300 {lab=vss}
N 600 -330 600 -400 {lab=vdd}
N 600 -270 600 -200 {lab=cg_p}
N 600 -140 600 -120 {lab=vcp}
N 600 -300 630 -300 {lab=vdd}
N 600 -170 630 -170 {lab=vss}
N 600 -235 680 -235 {lab=cg_p}
N 680 -235 680 -270 {lab=cg_p}
N 680 -330 680 -400 {lab=vdd}
N 600 140 600 120 {lab=vcn}
N 600 200 600 270 {lab=cg_n}
N 600 330 600 400 {lab=vss}
N 600 170 630 170 {lab=vdd}
N 600 300 630 300 {lab=vss}
N 600 235 680 235 {lab=cg_n}
N 680 235 680 270 {lab=cg_n}
N 680 330 680 400 {lab=vss}
N 840 -210 840 -400 {lab=vdd}
N 840 -150 840 -120 {lab=pg0}
N 840 -60 840 -30 {lab=vbp}
N 840 -180 870 -180 {lab=vdd}
N 840 -90 870 -90 {lab=vdd}
N 860 45 890 45 {lab=trimb0}
N 840 150 840 120 {lab=ibias}
N 840 210 840 240 {lab=ng0}
N 840 300 840 400 {lab=vss}
N 840 180 870 180 {lab=vss}
N 840 270 870 270 {lab=vss}
N 1060 -210 1060 -400 {lab=vdd}
N 1060 -150 1060 -120 {lab=pg1}
N 1060 -60 1060 -30 {lab=vbp}
N 1060 -180 1090 -180 {lab=vdd}
N 1060 -90 1090 -90 {lab=vdd}
N 1080 45 1110 45 {lab=trimb1}
N 1060 150 1060 120 {lab=ibias}
N 1060 210 1060 240 {lab=ng1}
N 1060 300 1060 400 {lab=vss}
N 1060 180 1090 180 {lab=vss}
N 1060 270 1090 270 {lab=vss}
N 1280 -210 1280 -400 {lab=vdd}
N 1280 -150 1280 -120 {lab=pg2}
N 1280 -60 1280 -30 {lab=vbp}
N 1280 -180 1310 -180 {lab=vdd}
N 1280 -90 1310 -90 {lab=vdd}
N 1300 45 1330 45 {lab=trimb2}
N 1280 150 1280 120 {lab=ibias}
N 1280 210 1280 240 {lab=ng2}
N 1280 300 1280 400 {lab=vss}
N 1280 180 1310 180 {lab=vss}
N 1280 270 1310 270 {lab=vss}
N 1520 -360 1520 -400 {lab=vdd}
N 1660 -360 1660 -400 {lab=vdd}
N 1800 -360 1800 -400 {lab=vdd}
N 1940 -360 1940 -400 {lab=vdd}
N 1520 -300 1520 -270 {lab=up_s}
N 1660 -300 1660 -270 {lab=up_s}
N 1800 -300 1800 -270 {lab=up_s}
N 1940 -300 1940 -270 {lab=up_s}
N 1520 -270 2000 -270 {lab=up_s}
N 1520 -330 1550 -330 {lab=vdd}
N 1660 -330 1690 -330 {lab=vdd}
N 1800 -330 1830 -330 {lab=vdd}
N 1940 -330 1970 -330 {lab=vdd}
N 2000 -210 2000 -190 {lab=vss}
N 1740 -270 1740 -230 {lab=up_s}
N 1740 -200 1770 -200 {lab=vdd}
N 1740 -170 1740 -130 {lab=up_x}
N 1660 -130 1960 -130 {lab=up_x}
N 1660 -130 1660 -100 {lab=up_x}
N 1820 -130 1820 -100 {lab=up_x}
N 1960 -70 1960 -50 {lab=vss}
N 1660 -70 1690 -70 {lab=vdd}
N 1820 -70 1790 -70 {lab=vdd}
N 1660 -40 1660 40 {lab=vctrl}
N 1660 0 1580 0 {lab=vctrl}
N 1820 -40 1820 40 {lab=dummy}
N 1820 0 1900 0 {lab=dummy}
N 1660 70 1690 70 {lab=vss}
N 1820 70 1790 70 {lab=vss}
N 1660 100 1660 130 {lab=dn_x}
N 1820 100 1820 130 {lab=dn_x}
N 1660 130 1960 130 {lab=dn_x}
N 1960 190 1960 210 {lab=vss}
N 1740 130 1740 170 {lab=dn_x}
N 1740 200 1770 200 {lab=vss}
N 1740 230 1740 270 {lab=dn_s}
N 1520 270 2000 270 {lab=dn_s}
N 1520 300 1520 270 {lab=dn_s}
N 1660 300 1660 270 {lab=dn_s}
N 1800 300 1800 270 {lab=dn_s}
N 1940 300 1940 270 {lab=dn_s}
N 1520 360 1520 400 {lab=vss}
N 1660 360 1660 400 {lab=vss}
N 1800 360 1800 400 {lab=vss}
N 1940 360 1940 400 {lab=vss}
N 1520 330 1550 330 {lab=vss}
N 1660 330 1690 330 {lab=vss}
N 1800 330 1830 330 {lab=vss}
N 1940 330 1970 330 {lab=vss}
N 2000 330 2000 400 {lab=vss}
N -100 600 3740 600 {lab=vdd}
N -100 1400 3740 1400 {lab=vss}
N 0 670 0 600 {lab=vdd}
N 0 730 0 870 {lab=g_pv}
N 0 930 0 1400 {lab=vss}
N 0 700 30 700 {lab=vdd}
N 0 900 30 900 {lab=vss}
N 0 800 60 800 {lab=g_pv}
N -40 700 -60 700 {lab=up}
N -60 700 -60 900 {lab=up}
N -60 900 -40 900 {lab=up}
N -60 800 -100 800 {lab=up}
N 240 670 240 600 {lab=vdd}
N 240 730 240 870 {lab=g_pd}
N 240 930 240 1400 {lab=vss}
N 240 700 270 700 {lab=vdd}
N 240 900 270 900 {lab=vss}
N 240 800 300 800 {lab=g_pd}
N 200 700 180 700 {lab=upb}
N 180 700 180 900 {lab=upb}
N 180 900 200 900 {lab=upb}
N 180 800 140 800 {lab=upb}
N 480 670 480 600 {lab=vdd}
N 480 730 480 870 {lab=g_nv}
N 480 930 480 1400 {lab=vss}
N 480 700 510 700 {lab=vdd}
N 480 900 510 900 {lab=vss}
N 480 800 540 800 {lab=g_nv}
N 440 700 420 700 {lab=dnb}
N 420 700 420 900 {lab=dnb}
N 420 900 440 900 {lab=dnb}
N 420 800 380 800 {lab=dnb}
N 720 670 720 600 {lab=vdd}
N 720 730 720 870 {lab=g_nd}
N 720 930 720 1400 {lab=vss}
N 720 700 750 700 {lab=vdd}
N 720 900 750 900 {lab=vss}
N 720 800 780 800 {lab=g_nd}
N 680 700 660 700 {lab=dn}
N 660 700 660 900 {lab=dn}
N 660 900 680 900 {lab=dn}
N 660 800 620 800 {lab=dn}
N 940 800 920 800 {lab=hold}
N 1020 800 1050 800 {lab=holdb}
N 1160 770 1160 740 {lab=vctrl}
N 1320 770 1320 740 {lab=vctrl}
N 1160 740 1420 740 {lab=vctrl}
N 1240 740 1240 700 {lab=vctrl}
N 1160 830 1160 860 {lab=vmid}
N 1320 830 1320 860 {lab=vmid}
N 1160 860 1320 860 {lab=vmid}
N 1240 860 1240 900 {lab=vmid}
N 1160 800 1190 800 {lab=vss}
N 1320 800 1290 800 {lab=vdd}
N 1420 800 1420 1400 {lab=vss}
N 1620 640 1620 600 {lab=vdd}
N 1760 640 1760 600 {lab=vdd}
N 1900 640 1900 600 {lab=vdd}
N 2040 640 2040 600 {lab=vdd}
N 1620 700 1620 730 {lab=rep_us}
N 1760 700 1760 730 {lab=rep_us}
N 1900 700 1900 730 {lab=rep_us}
N 2040 700 2040 730 {lab=rep_us}
N 1620 730 2040 730 {lab=rep_us}
N 1620 670 1650 670 {lab=vdd}
N 1760 670 1790 670 {lab=vdd}
N 1900 670 1930 670 {lab=vdd}
N 2040 670 2070 670 {lab=vdd}
N 1820 730 1820 770 {lab=rep_us}
N 1820 800 1850 800 {lab=vdd}
N 1820 830 1820 870 {lab=rep_u}
N 1820 900 1850 900 {lab=vdd}
N 1820 930 1820 1070 {lab=rep}
N 1820 1100 1850 1100 {lab=vss}
N 1820 1130 1820 1170 {lab=rep_d}
N 1820 1200 1850 1200 {lab=vss}
N 1820 1230 1820 1270 {lab=rep_ds}
N 1620 1270 2040 1270 {lab=rep_ds}
N 1620 1300 1620 1270 {lab=rep_ds}
N 1760 1300 1760 1270 {lab=rep_ds}
N 1900 1300 1900 1270 {lab=rep_ds}
N 2040 1300 2040 1270 {lab=rep_ds}
N 1620 1360 1620 1400 {lab=vss}
N 1760 1360 1760 1400 {lab=vss}
N 1900 1360 1900 1400 {lab=vss}
N 2040 1360 2040 1400 {lab=vss}
N 1620 1330 1650 1330 {lab=vss}
N 1760 1330 1790 1330 {lab=vss}
N 1900 1330 1930 1330 {lab=vss}
N 2040 1330 2070 1330 {lab=vss}
N 2220 670 2220 600 {lab=vdd}
N 2380 670 2380 600 {lab=vdd}
N 2260 700 2340 700 {lab=an_d1}
N 2220 730 2220 800 {lab=an_d1}
N 2220 760 2300 760 {lab=an_d1}
N 2300 760 2300 700 {lab=an_d1}
N 2380 730 2380 800 {lab=vbp}
N 2220 700 2190 700 {lab=vdd}
N 2380 700 2410 700 {lab=vdd}
N 2220 830 2190 830 {lab=vss}
N 2380 830 2410 830 {lab=vss}
N 2220 860 2220 890 {lab=an_s1}
N 2380 860 2380 890 {lab=an_s1}
N 2220 890 2380 890 {lab=an_s1}
N 2300 950 2300 1400 {lab=vss}
N 2300 920 2330 920 {lab=vss}
N 2380 765 2440 765 {lab=vbp}
N 2440 765 2440 1050 {lab=vbp}
N 2440 1050 3000 1050 {lab=vbp}
N 2600 670 2600 600 {lab=vdd}
N 2600 700 2630 700 {lab=vdd}
N 2600 730 2600 760 {lab=ap_s1}
N 2520 760 2680 760 {lab=ap_s1}
N 2520 760 2520 790 {lab=ap_s1}
N 2680 760 2680 790 {lab=ap_s1}
N 2520 820 2490 820 {lab=vdd}
N 2680 820 2710 820 {lab=vdd}
N 2560 950 2640 950 {lab=ap_d1}
N 2520 850 2520 920 {lab=ap_d1}
N 2520 885 2600 885 {lab=ap_d1}
N 2600 885 2600 950 {lab=ap_d1}
N 2680 850 2680 920 {lab=vbp}
N 2680 885 2760 885 {lab=vbp}
N 2760 885 2760 1050 {lab=vbp}
N 2520 950 2490 950 {lab=vss}
N 2680 950 2710 950 {lab=vss}
N 2520 980 2520 1000 {lab=vss}
N 2680 980 2680 1000 {lab=vss}
N 2840 1110 2840 1140 {lab=cz}
N 2840 1200 2840 1230 {lab=rep}
N 2920 990 2920 970 {lab=vdd}
N 3000 1110 3000 1130 {lab=vss}
N 3120 670 3120 600 {lab=vdd}
N 3280 670 3280 600 {lab=vdd}
N 3160 700 3240 700 {lab=an_d2}
N 3120 730 3120 800 {lab=an_d2}
N 3120 760 3200 760 {lab=an_d2}
N 3200 760 3200 700 {lab=an_d2}
N 3280 730 3280 800 {lab=dummy}
N 3120 700 3090 700 {lab=vdd}
N 3280 700 3310 700 {lab=vdd}
N 3120 830 3090 830 {lab=vss}
N 3280 830 3310 830 {lab=vss}
N 3120 860 3120 890 {lab=an_s2}
N 3280 860 3280 890 {lab=an_s2}
N 3120 890 3280 890 {lab=an_s2}
N 3200 950 3200 1400 {lab=vss}
N 3200 920 3230 920 {lab=vss}
N 3280 765 3340 765 {lab=dummy}
N 3340 765 3340 1050 {lab=dummy}
N 3340 1050 3700 1050 {lab=dummy}
N 3500 670 3500 600 {lab=vdd}
N 3500 700 3530 700 {lab=vdd}
N 3500 730 3500 760 {lab=ap_s2}
N 3420 760 3580 760 {lab=ap_s2}
N 3420 760 3420 790 {lab=ap_s2}
N 3580 760 3580 790 {lab=ap_s2}
N 3420 820 3390 820 {lab=vdd}
N 3580 820 3610 820 {lab=vdd}
N 3460 950 3540 950 {lab=ap_d2}
N 3420 850 3420 920 {lab=ap_d2}
N 3420 885 3500 885 {lab=ap_d2}
N 3500 885 3500 950 {lab=ap_d2}
N 3580 850 3580 920 {lab=dummy}
N 3580 885 3660 885 {lab=dummy}
N 3660 885 3660 1050 {lab=dummy}
N 3420 950 3390 950 {lab=vss}
N 3580 950 3610 950 {lab=vss}
N 3420 980 3420 1000 {lab=vss}
N 3580 980 3580 1000 {lab=vss}
N 3700 1110 3700 1130 {lab=vss}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -580 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -560 0 0 {name=p3 lab=ibias}
C {ipin.sym} -400 -540 0 0 {name=p4 lab=trim[2:0]}
C {ipin.sym} -400 -520 0 0 {name=p5 lab=hold}
C {ipin.sym} -400 -500 0 0 {name=p6 lab=vmid}
C {ipin.sym} -400 -480 0 0 {name=p7 lab=up}
C {ipin.sym} -400 -460 0 0 {name=p8 lab=upb}
C {ipin.sym} -400 -440 0 0 {name=p9 lab=dn}
C {ipin.sym} -400 -420 0 0 {name=p10 lab=dnb}
C {iopin.sym} -400 -400 0 0 {name=p11 lab=vctrl}
C {lab_pin.sym} -100 -400 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -100 400 0 0 {name=l2 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MNB l=2u w=1u ng=1 m=25 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 200 0 1 {name=l3 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 50 300 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 300 0 0 {name=MNBP l=2u w=1u ng=1 m=5 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 100 300 0 0 {name=l5 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 190 300 0 1 {name=l6 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 140 0 0 {name=MPBP l=1u w=2u ng=1 m=5 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 190 140 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 160 230 0 0 {name=l8 sig_type=std_logic lab=pbias}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 140 0 0 {name=MPCB l=0.75u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 330 140 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 300 230 0 0 {name=l10 sig_type=std_logic lab=vcp}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 300 0 0 {name=MNCP l=2u w=1u ng=1 m=5 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 300 0 0 {name=l11 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 330 300 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 140 0 0 {name=MPCN l=1u w=2u ng=1 m=5 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 140 0 0 {name=l13 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 470 140 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 440 210 0 0 {name=l15 sig_type=std_logic lab=vcn}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 300 0 0 {name=MNCB l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 300 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 -300 0 0 {name=MPZH l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 560 -300 0 0 {name=l17 sig_type=std_logic lab=holdb}
C {lab_pin.sym} 630 -300 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 -170 2 1 {name=MNGH l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 560 -170 0 0 {name=l19 sig_type=std_logic lab=holdb}
C {lab_pin.sym} 630 -170 0 1 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 600 -120 0 1 {name=l21 sig_type=std_logic lab=vcp}
C {sg13g2_pr/cap_cmim.sym} 680 -300 2 0 {name=CCP model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_wire.sym} 640 -235 0 0 {name=l22 sig_type=std_logic lab=cg_p}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 170 0 0 {name=MPGN l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 560 170 0 0 {name=l23 sig_type=std_logic lab=hold}
C {lab_pin.sym} 630 170 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 120 0 1 {name=l25 sig_type=std_logic lab=vcn}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 300 0 0 {name=MNZN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 560 300 0 0 {name=l26 sig_type=std_logic lab=hold}
C {lab_pin.sym} 630 300 0 1 {name=l27 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 680 300 0 0 {name=CCN model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_wire.sym} 640 235 0 0 {name=l28 sig_type=std_logic lab=cg_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 -180 0 0 {name=MPZ0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 -180 0 0 {name=l29 sig_type=std_logic lab=trim[0]}
C {lab_pin.sym} 870 -180 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 -90 2 1 {name=MPG0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 -90 0 0 {name=l31 sig_type=std_logic lab=trimb0}
C {lab_pin.sym} 870 -90 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 840 -135 0 0 {name=l33 sig_type=std_logic lab=pg0}
C {lab_pin.sym} 840 -30 0 1 {name=l34 sig_type=std_logic lab=vbp}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 820 45 0 0 {name=xt0 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 780 45 0 0 {name=l35 sig_type=std_logic lab=trim[0]}
C {lab_pin.sym} 890 45 0 1 {name=l36 sig_type=std_logic lab=trimb0}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 180 2 1 {name=MNG0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 180 0 0 {name=l37 sig_type=std_logic lab=trim[0]}
C {lab_pin.sym} 870 180 0 1 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 840 120 0 1 {name=l39 sig_type=std_logic lab=ibias}
C {lab_wire.sym} 840 225 0 0 {name=l40 sig_type=std_logic lab=ng0}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 270 0 0 {name=MNZ0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 270 0 0 {name=l41 sig_type=std_logic lab=trimb0}
C {lab_pin.sym} 870 270 0 1 {name=l42 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -180 0 0 {name=MPZ1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -180 0 0 {name=l43 sig_type=std_logic lab=trim[1]}
C {lab_pin.sym} 1090 -180 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -90 2 1 {name=MPG1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -90 0 0 {name=l45 sig_type=std_logic lab=trimb1}
C {lab_pin.sym} 1090 -90 0 1 {name=l46 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 1060 -135 0 0 {name=l47 sig_type=std_logic lab=pg1}
C {lab_pin.sym} 1060 -30 0 1 {name=l48 sig_type=std_logic lab=vbp}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1040 45 0 0 {name=xt1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1000 45 0 0 {name=l49 sig_type=std_logic lab=trim[1]}
C {lab_pin.sym} 1110 45 0 1 {name=l50 sig_type=std_logic lab=trimb1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 180 2 1 {name=MNG1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 180 0 0 {name=l51 sig_type=std_logic lab=trim[1]}
C {lab_pin.sym} 1090 180 0 1 {name=l52 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 120 0 1 {name=l53 sig_type=std_logic lab=ibias}
C {lab_wire.sym} 1060 225 0 0 {name=l54 sig_type=std_logic lab=ng1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 270 0 0 {name=MNZ1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 270 0 0 {name=l55 sig_type=std_logic lab=trimb1}
C {lab_pin.sym} 1090 270 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 -180 0 0 {name=MPZ2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1240 -180 0 0 {name=l57 sig_type=std_logic lab=trim[2]}
C {lab_pin.sym} 1310 -180 0 1 {name=l58 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 -90 2 1 {name=MPG2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1240 -90 0 0 {name=l59 sig_type=std_logic lab=trimb2}
C {lab_pin.sym} 1310 -90 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 1280 -135 0 0 {name=l61 sig_type=std_logic lab=pg2}
C {lab_pin.sym} 1280 -30 0 1 {name=l62 sig_type=std_logic lab=vbp}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1260 45 0 0 {name=xt2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1220 45 0 0 {name=l63 sig_type=std_logic lab=trim[2]}
C {lab_pin.sym} 1330 45 0 1 {name=l64 sig_type=std_logic lab=trimb2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 180 2 1 {name=MNG2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 180 0 0 {name=l65 sig_type=std_logic lab=trim[2]}
C {lab_pin.sym} 1310 180 0 1 {name=l66 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 120 0 1 {name=l67 sig_type=std_logic lab=ibias}
C {lab_wire.sym} 1280 225 0 0 {name=l68 sig_type=std_logic lab=ng2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 270 0 0 {name=MNZ2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 270 0 0 {name=l69 sig_type=std_logic lab=trimb2}
C {lab_pin.sym} 1310 270 0 1 {name=l70 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -330 0 0 {name=MPU l=1u w=2u ng=1 m=66 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 -330 0 0 {name=l71 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1550 -330 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 -330 0 0 {name=MPU0 l=1u w=2u ng=1 m=11 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -330 0 0 {name=l73 sig_type=std_logic lab=pg0}
C {lab_pin.sym} 1690 -330 0 1 {name=l74 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 -330 0 0 {name=MPU1 l=1u w=2u ng=1 m=22 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1760 -330 0 0 {name=l75 sig_type=std_logic lab=pg1}
C {lab_pin.sym} 1830 -330 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 -330 0 0 {name=MPU2 l=1u w=2u ng=1 m=44 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 -330 0 0 {name=l77 sig_type=std_logic lab=pg2}
C {lab_pin.sym} 1970 -330 0 1 {name=l78 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 1600 -270 0 0 {name=l79 sig_type=std_logic lab=up_s}
C {capa.sym} 2000 -240 0 0 {name=CW5 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2000 -190 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1720 -200 0 0 {name=MPC l=0.2u w=3.64u ng=1 m=11 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 -200 0 0 {name=l81 sig_type=std_logic lab=cg_p}
C {lab_pin.sym} 1770 -200 0 1 {name=l82 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 1700 -130 0 0 {name=l83 sig_type=std_logic lab=up_x}
C {capa.sym} 1960 -100 0 0 {name=CW3 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1960 -50 0 1 {name=l84 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 -70 0 0 {name=MPSV l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -70 0 0 {name=l85 sig_type=std_logic lab=g_pv}
C {lab_pin.sym} 1690 -70 0 1 {name=l86 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 -70 0 1 {name=MPSD l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1860 -70 0 1 {name=l87 sig_type=std_logic lab=g_pd}
C {lab_pin.sym} 1790 -70 0 0 {name=l88 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 0 0 0 {name=l89 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1900 0 0 1 {name=l90 sig_type=std_logic lab=dummy}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 70 0 0 {name=MNSV l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 70 0 0 {name=l91 sig_type=std_logic lab=g_nv}
C {lab_pin.sym} 1690 70 0 1 {name=l92 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1840 70 0 1 {name=MNSD l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1860 70 0 1 {name=l93 sig_type=std_logic lab=g_nd}
C {lab_pin.sym} 1790 70 0 0 {name=l94 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1700 130 0 0 {name=l95 sig_type=std_logic lab=dn_x}
C {capa.sym} 1960 160 0 0 {name=CW4 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1960 210 0 1 {name=l96 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1720 200 0 0 {name=MNC l=0.2u w=1.45u ng=1 m=11 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 200 0 0 {name=l97 sig_type=std_logic lab=cg_n}
C {lab_pin.sym} 1770 200 0 1 {name=l98 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1600 270 0 0 {name=l99 sig_type=std_logic lab=dn_s}
C {capa.sym} 2000 300 0 0 {name=CW6 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 330 0 0 {name=MND l=2u w=1u ng=1 m=66 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 330 0 0 {name=l100 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1550 330 0 1 {name=l101 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 330 0 0 {name=MND0 l=2u w=1u ng=1 m=11 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 330 0 0 {name=l102 sig_type=std_logic lab=ng0}
C {lab_pin.sym} 1690 330 0 1 {name=l103 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 330 0 0 {name=MND1 l=2u w=1u ng=1 m=22 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1760 330 0 0 {name=l104 sig_type=std_logic lab=ng1}
C {lab_pin.sym} 1830 330 0 1 {name=l105 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 330 0 0 {name=MND2 l=2u w=1u ng=1 m=44 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 330 0 0 {name=l106 sig_type=std_logic lab=ng2}
C {lab_pin.sym} 1970 330 0 1 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} -100 600 0 0 {name=l108 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -100 1400 0 0 {name=l109 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 700 0 0 {name=MPDUV l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 30 700 0 1 {name=l110 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 900 0 0 {name=MNDUV l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 30 900 0 1 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} -100 800 0 0 {name=l112 sig_type=std_logic lab=up}
C {lab_pin.sym} 60 800 0 1 {name=l113 sig_type=std_logic lab=g_pv}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 700 0 0 {name=MPDUD l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 700 0 1 {name=l114 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 900 0 0 {name=MNDUD l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 900 0 1 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 140 800 0 0 {name=l116 sig_type=std_logic lab=upb}
C {lab_pin.sym} 300 800 0 1 {name=l117 sig_type=std_logic lab=g_pd}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 700 0 0 {name=MPDNV l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 510 700 0 1 {name=l118 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 900 0 0 {name=MNDNV l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 510 900 0 1 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 800 0 0 {name=l120 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 540 800 0 1 {name=l121 sig_type=std_logic lab=g_nv}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 700 0 0 {name=MPDND l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 750 700 0 1 {name=l122 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 900 0 0 {name=MNDND l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 750 900 0 1 {name=l123 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 800 0 0 {name=l124 sig_type=std_logic lab=dn}
C {lab_pin.sym} 780 800 0 1 {name=l125 sig_type=std_logic lab=g_nd}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 980 800 0 0 {name=xh VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 920 800 0 0 {name=l126 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1050 800 0 1 {name=l127 sig_type=std_logic lab=holdb}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 800 0 0 {name=MNH l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 800 0 0 {name=l128 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1190 800 0 1 {name=l129 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 800 2 0 {name=MPH l=0.13u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1360 800 0 1 {name=l130 sig_type=std_logic lab=holdb}
C {lab_pin.sym} 1290 800 0 0 {name=l131 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1240 700 0 1 {name=l132 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1240 900 0 1 {name=l133 sig_type=std_logic lab=vmid}
C {capa.sym} 1420 770 0 0 {name=CW1 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 670 0 0 {name=MPR l=1u w=2u ng=1 m=6 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 670 0 0 {name=l134 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1650 670 0 1 {name=l135 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1740 670 0 0 {name=MPR0 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 670 0 0 {name=l136 sig_type=std_logic lab=pg0}
C {lab_pin.sym} 1790 670 0 1 {name=l137 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 670 0 0 {name=MPR1 l=1u w=2u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1860 670 0 0 {name=l138 sig_type=std_logic lab=pg1}
C {lab_pin.sym} 1930 670 0 1 {name=l139 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2020 670 0 0 {name=MPR2 l=1u w=2u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2000 670 0 0 {name=l140 sig_type=std_logic lab=pg2}
C {lab_pin.sym} 2070 670 0 1 {name=l141 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 1700 730 0 0 {name=l142 sig_type=std_logic lab=rep_us}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 800 0 0 {name=MPRC l=0.2u w=3.64u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 800 0 0 {name=l143 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 1850 800 0 1 {name=l144 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 1820 850 0 0 {name=l145 sig_type=std_logic lab=rep_u}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 900 0 0 {name=MPRS l=0.13u w=0.72u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 900 0 0 {name=l146 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1850 900 0 1 {name=l147 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 1820 1000 0 0 {name=l148 sig_type=std_logic lab=rep}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1100 0 0 {name=MNRS l=0.13u w=0.72u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 1100 0 0 {name=l149 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1850 1100 0 1 {name=l150 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1820 1150 0 0 {name=l151 sig_type=std_logic lab=rep_d}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1200 0 0 {name=MNRC l=0.2u w=1.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 1200 0 0 {name=l152 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1850 1200 0 1 {name=l153 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1700 1270 0 0 {name=l154 sig_type=std_logic lab=rep_ds}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1330 0 0 {name=MNR l=2u w=1u ng=1 m=6 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1330 0 0 {name=l155 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1650 1330 0 1 {name=l156 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 1330 0 0 {name=MNR0 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 1330 0 0 {name=l157 sig_type=std_logic lab=ng0}
C {lab_pin.sym} 1790 1330 0 1 {name=l158 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 1330 0 0 {name=MNR1 l=2u w=1u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1860 1330 0 0 {name=l159 sig_type=std_logic lab=ng1}
C {lab_pin.sym} 1930 1330 0 1 {name=l160 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 1330 0 0 {name=MNR2 l=2u w=1u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2000 1330 0 0 {name=l161 sig_type=std_logic lab=ng2}
C {lab_pin.sym} 2070 1330 0 1 {name=l162 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 700 0 1 {name=MPL1 l=1u w=2u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2360 700 0 0 {name=MPM1 l=1u w=2u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2190 700 0 0 {name=l163 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2410 700 0 1 {name=l164 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 2260 760 0 0 {name=l165 sig_type=std_logic lab=an_d1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 830 0 1 {name=MNA1 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2360 830 0 0 {name=MNB1 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 830 0 1 {name=l166 sig_type=std_logic lab=rep}
C {lab_pin.sym} 2340 830 0 0 {name=l167 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 2190 830 0 0 {name=l168 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2410 830 0 1 {name=l169 sig_type=std_logic lab=vss}
C {lab_wire.sym} 2340 890 0 0 {name=l170 sig_type=std_logic lab=an_s1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 920 0 0 {name=MNT1 l=2u w=1u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 920 0 0 {name=l171 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 2330 920 0 1 {name=l172 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2580 700 0 0 {name=MPT1 l=1u w=2u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2560 700 0 0 {name=l173 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 2630 700 0 1 {name=l174 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 2640 760 0 0 {name=l175 sig_type=std_logic lab=ap_s1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2540 820 0 1 {name=MPA1 l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2660 820 0 0 {name=MPB1 l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2560 820 0 1 {name=l176 sig_type=std_logic lab=rep}
C {lab_pin.sym} 2640 820 0 0 {name=l177 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 2490 820 0 0 {name=l178 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2710 820 0 1 {name=l179 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 2560 885 0 0 {name=l180 sig_type=std_logic lab=ap_d1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2540 950 0 1 {name=MNL1 l=2u w=1u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2660 950 0 0 {name=MNM1 l=2u w=1u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2490 950 0 0 {name=l181 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2710 950 0 1 {name=l182 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2520 1000 0 1 {name=l183 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2680 1000 0 1 {name=l184 sig_type=std_logic lab=vss}
C {lab_wire.sym} 2600 1050 0 0 {name=l185 sig_type=std_logic lab=vbp}
C {sg13g2_pr/cap_cmim.sym} 2840 1080 0 0 {name=CC model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_wire.sym} 2840 1125 0 0 {name=l186 sig_type=std_logic lab=cz}
C {sg13g2_pr/rppd.sym} 2840 1170 0 0 {name=RZ w=1e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2840 1230 0 1 {name=l187 sig_type=std_logic lab=rep}
C {sg13g2_pr/cap_cmim.sym} 2920 1020 2 0 {name=CB model=cap_cmim w=37e-6 l=37e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2920 970 0 1 {name=l188 sig_type=std_logic lab=vdd}
C {capa.sym} 3000 1080 0 0 {name=CW2 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3000 1130 0 1 {name=l189 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3140 700 0 1 {name=MPL2 l=1u w=2u ng=1 m=50 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3260 700 0 0 {name=MPM2 l=1u w=2u ng=1 m=50 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3090 700 0 0 {name=l190 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3310 700 0 1 {name=l191 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 3160 760 0 0 {name=l192 sig_type=std_logic lab=an_d2}
C {sg13g2_pr/sg13_lv_nmos.sym} 3140 830 0 1 {name=MNA2 l=0.5u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3260 830 0 0 {name=MNB2 l=0.5u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3160 830 0 1 {name=l193 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 3240 830 0 0 {name=l194 sig_type=std_logic lab=dummy}
C {lab_pin.sym} 3090 830 0 0 {name=l195 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3310 830 0 1 {name=l196 sig_type=std_logic lab=vss}
C {lab_wire.sym} 3240 890 0 0 {name=l197 sig_type=std_logic lab=an_s2}
C {sg13g2_pr/sg13_lv_nmos.sym} 3180 920 0 0 {name=MNT2 l=2u w=1u ng=1 m=100 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3160 920 0 0 {name=l198 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 3230 920 0 1 {name=l199 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3480 700 0 0 {name=MPT2 l=1u w=2u ng=1 m=100 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3460 700 0 0 {name=l200 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 3530 700 0 1 {name=l201 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 3540 760 0 0 {name=l202 sig_type=std_logic lab=ap_s2}
C {sg13g2_pr/sg13_lv_pmos.sym} 3440 820 0 1 {name=MPA2 l=0.5u w=32u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3560 820 0 0 {name=MPB2 l=0.5u w=32u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3460 820 0 1 {name=l203 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 3540 820 0 0 {name=l204 sig_type=std_logic lab=dummy}
C {lab_pin.sym} 3390 820 0 0 {name=l205 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3610 820 0 1 {name=l206 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 3460 885 0 0 {name=l207 sig_type=std_logic lab=ap_d2}
C {sg13g2_pr/sg13_lv_nmos.sym} 3440 950 0 1 {name=MNL2 l=2u w=1u ng=1 m=50 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3560 950 0 0 {name=MNM2 l=2u w=1u ng=1 m=50 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3390 950 0 0 {name=l208 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3610 950 0 1 {name=l209 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3420 1000 0 1 {name=l210 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3580 1000 0 1 {name=l211 sig_type=std_logic lab=vss}
C {lab_wire.sym} 3500 1050 0 0 {name=l212 sig_type=std_logic lab=dummy}
C {sg13g2_pr/cap_cmim.sym} 3700 1080 0 0 {name=CD model=cap_cmim w=37e-6 l=37e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3700 1130 0 1 {name=l213 sig_type=std_logic lab=vss}
