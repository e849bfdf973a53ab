v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {l 80u: 41.6k, half of the 10 uA tail feed} 40 -40 0 0 0 0.2 {}
T {l 80u: second half, 83k in all} 500 -40 0 0 0 0.2 {}
T {W 1u: en switch, carries 10 uA at a few mV} 980 -40 0 0 0 0.2 {}
T {W 4u L 1u: tail diode, 10 uA near 0.35 V} 1440 -40 0 0 0 0.2 {}
T {19 units of 2.5k: 0.475 V tap} 1880 -40 0 0 0 0.2 {}
T {4 units: 0.575 V tap} 2340 -40 0 0 0 0.2 {}
T {1 unit: vdd/2 reference} 40 220 0 0 0 0.2 {}
T {3 units: 0.675 V tap} 500 220 0 0 0 0.2 {}
T {21 units: 120k in all, 10 uA} 960 220 0 0 0 0.2 {}
T {W 4u: en switch, 60 ohm against 120k} 1440 220 0 0 0 0.2 {}
T {W 8u L 1u: pair, weak inversion for a low tail node} 1900 220 0 0 0 0.2 {}
T {W 8u L 1u: matches MN1A} 2360 220 0 0 0 0.2 {}
T {W 4u L 1u: load, sits near the vg level} 60 480 0 0 0 0.2 {}
T {W 4u L 1u: matches MP1A} 520 480 0 0 0 0.2 {}
T {W 4u L 1u: 10 uA tail, mirrors MNT0} 980 480 0 0 0 0.2 {}
T {W 40u L 2u: 50 uA reference, long L for low lambda} 1440 480 0 0 0 0.2 {}
T {l 92u w 2u: 12k, sets 50 uA at vdd/2} 1880 480 0 0 0 0.2 {}
T {3 pF: dominant pole of the reference loop, vdd referred} 2340 480 0 0 0 0.2 {}
T {W 1u: pulls vg to vdd while en is low} 60 740 0 0 0 0.2 {}
T {W 40u L 2u: 50 uA copy of MP0} 520 740 0 0 0 0.2 {}
T {W 40u L 2u: 50 uA copy of MP0} 980 740 0 0 0 0.2 {}
T {W 40u L 2u: 50 uA copy of MP0} 1440 740 0 0 0 0.2 {}
T {W 40u L 2u: 50 uA copy of MP0} 1900 740 0 0 0 0.2 {}
T {W 40u L 2u: 50 uA copy of MP0} 2360 740 0 0 0 0.2 {}
T {vstep[0] inverted} -60 1090 0 0 0 0.2 {}
T {vstep[1] inverted} 400 1090 0 0 0 0.2 {}
T {01 selects 0.675 V} 860 1090 0 0 0 0.2 {}
T {10 selects 0.475 V} 1320 1090 0 0 0 0.2 {}
T {00 and 11 select 0.575 V} 1780 1090 0 0 0 0.2 {}
T {true select, high tap} 2240 1090 0 0 0 0.2 {}
T {true select, low tap} -60 1350 0 0 0 0.2 {}
T {true select, mid tap} 400 1350 0 0 0 0.2 {}
T {W 1u: tap switch, drives a gate only} 980 1260 0 0 0 0.2 {}
T {W 1u: PMOS half, covers 0.675 V at 1.14 V} 1440 1260 0 0 0 0.2 {}
T {W 1u: tap switch, drives a gate only} 1900 1260 0 0 0 0.2 {}
T {W 1u: PMOS half, covers 0.675 V at 1.14 V} 2360 1260 0 0 0 0.2 {}
T {W 1u: tap switch, drives a gate only} 60 1520 0 0 0 0.2 {}
T {W 1u: PMOS half, covers 0.675 V at 1.14 V} 520 1520 0 0 0 0.2 {}
T {W 8u L 1u: pair, same as the reference amplifier} 980 1520 0 0 0 0.2 {}
T {W 8u L 1u: matches MN2A} 1440 1520 0 0 0 0.2 {}
T {W 4u L 1u: load} 1900 1520 0 0 0 0.2 {}
T {W 4u L 1u: matches MP2A} 2360 1520 0 0 0 0.2 {}
T {W 4u L 1u: 10 uA tail} 60 1780 0 0 0 0.2 {}
T {W 20u L 0.25u: 60 uA idle, mA peaks into the filter} 520 1780 0 0 0 0.2 {}
T {l 38.5u: 10k load, 60 uA idle and the only sink} 960 1780 0 0 0 0.2 {}
T {4 pF Miller: crossover near 6 MHz with 6 pF at vmid} 1420 1780 0 0 0 0.2 {}
T {W 1u: turns the buffer off while en is low} 1900 1780 0 0 0 0.2 {}
T {wire load estimate, 100 um} 2340 1780 0 0 0 0.2 {}
T {wire load estimate, 200 um} 40 2040 0 0 0 0.2 {}
T {wire load estimate, 50 um} 500 2040 0 0 0 0.2 {}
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
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RT1 w=0.5e-6 l=80e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=rt_mid}
C {sg13g2_pr/rppd.sym} 460 0 0 0 {name=RT2 w=0.5e-6 l=80e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 460 -30 0 0 {name=l3 sig_type=std_logic lab=rt_mid}
C {lab_pin.sym} 460 30 0 0 {name=l4 sig_type=std_logic lab=rt_bot}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 0 0 0 {name=MNE1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 0 0 0 {name=l5 sig_type=std_logic lab=en}
C {lab_pin.sym} 940 0 0 0 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 -30 0 0 {name=l7 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 940 30 0 0 {name=l8 sig_type=std_logic lab=rt_bot}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 0 0 0 {name=MNT0 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1360 0 0 0 {name=l9 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1400 0 0 0 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1400 -30 0 0 {name=l11 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1400 30 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1840 0 0 0 {name=RD1 w=1e-6 l=182.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1840 -30 0 0 {name=l13 sig_type=std_logic lab=tap_lo}
C {lab_pin.sym} 1840 30 0 0 {name=l14 sig_type=std_logic lab=div_bot}
C {sg13g2_pr/rppd.sym} 2300 0 0 0 {name=RD2 w=1e-6 l=38.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2300 -30 0 0 {name=l15 sig_type=std_logic lab=tap_mid}
C {lab_pin.sym} 2300 30 0 0 {name=l16 sig_type=std_logic lab=tap_lo}
C {sg13g2_pr/rppd.sym} 0 260 0 0 {name=RD3 w=1e-6 l=9.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 230 0 0 {name=l17 sig_type=std_logic lab=vx}
C {lab_pin.sym} 0 290 0 0 {name=l18 sig_type=std_logic lab=tap_mid}
C {sg13g2_pr/rppd.sym} 460 260 0 0 {name=RD4 w=1e-6 l=28.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 460 230 0 0 {name=l19 sig_type=std_logic lab=tap_hi}
C {lab_pin.sym} 460 290 0 0 {name=l20 sig_type=std_logic lab=vx}
C {sg13g2_pr/rppd.sym} 920 260 0 0 {name=RD5 w=1e-6 l=201.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 920 230 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 290 0 0 {name=l22 sig_type=std_logic lab=tap_hi}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 260 0 0 {name=MNE2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1360 260 0 0 {name=l23 sig_type=std_logic lab=en}
C {lab_pin.sym} 1400 260 0 0 {name=l24 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1400 230 0 0 {name=l25 sig_type=std_logic lab=div_bot}
C {lab_pin.sym} 1400 290 0 0 {name=l26 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1840 260 0 0 {name=MN1A l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 260 0 0 {name=l27 sig_type=std_logic lab=vr}
C {lab_pin.sym} 1860 260 0 0 {name=l28 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1860 230 0 0 {name=l29 sig_type=std_logic lab=ota1_d}
C {lab_pin.sym} 1860 290 0 0 {name=l30 sig_type=std_logic lab=ota1_s}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 260 0 0 {name=MN1B l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2280 260 0 0 {name=l31 sig_type=std_logic lab=vx}
C {lab_pin.sym} 2320 260 0 0 {name=l32 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2320 230 0 0 {name=l33 sig_type=std_logic lab=vg}
C {lab_pin.sym} 2320 290 0 0 {name=l34 sig_type=std_logic lab=ota1_s}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=MP1A l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 520 0 0 {name=l35 sig_type=std_logic lab=ota1_d}
C {lab_pin.sym} 20 520 0 0 {name=l36 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 490 0 0 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 550 0 0 {name=l38 sig_type=std_logic lab=ota1_d}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 520 0 0 {name=MP1B l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 520 0 0 {name=l39 sig_type=std_logic lab=ota1_d}
C {lab_pin.sym} 480 520 0 0 {name=l40 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 490 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 550 0 0 {name=l42 sig_type=std_logic lab=vg}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 520 0 0 {name=MNT1 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 520 0 0 {name=l43 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 940 520 0 0 {name=l44 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 490 0 0 {name=l45 sig_type=std_logic lab=ota1_s}
C {lab_pin.sym} 940 550 0 0 {name=l46 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 520 0 0 {name=MP0 l=2u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1360 520 0 0 {name=l47 sig_type=std_logic lab=vg}
C {lab_pin.sym} 1400 520 0 0 {name=l48 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1400 490 0 0 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1400 550 0 0 {name=l50 sig_type=std_logic lab=vr}
C {sg13g2_pr/rppd.sym} 1840 520 0 0 {name=RREF w=2e-6 l=92e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1840 490 0 0 {name=l51 sig_type=std_logic lab=vr}
C {lab_pin.sym} 1840 550 0 0 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2300 520 0 0 {name=CG model=cap_cmim w=45e-6 l=45e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2300 490 0 0 {name=l53 sig_type=std_logic lab=vg}
C {lab_pin.sym} 2300 550 0 0 {name=l54 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 780 0 0 {name=MPE1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 780 0 0 {name=l55 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 780 0 0 {name=l56 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 750 0 0 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 810 0 0 {name=l58 sig_type=std_logic lab=vg}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 780 0 0 {name=MPO1 l=2u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 780 0 0 {name=l59 sig_type=std_logic lab=vg}
C {lab_pin.sym} 480 780 0 0 {name=l60 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 750 0 0 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 810 0 0 {name=l62 sig_type=std_logic lab=ibias_cp}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 780 0 0 {name=MPO2 l=2u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 780 0 0 {name=l63 sig_type=std_logic lab=vg}
C {lab_pin.sym} 940 780 0 0 {name=l64 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 750 0 0 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 810 0 0 {name=l66 sig_type=std_logic lab=ibias_vco}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 780 0 0 {name=MPO3 l=2u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1360 780 0 0 {name=l67 sig_type=std_logic lab=vg}
C {lab_pin.sym} 1400 780 0 0 {name=l68 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1400 750 0 0 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1400 810 0 0 {name=l70 sig_type=std_logic lab=ibias_cml}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 780 0 0 {name=MPO4 l=2u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 780 0 0 {name=l71 sig_type=std_logic lab=vg}
C {lab_pin.sym} 1860 780 0 0 {name=l72 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1860 750 0 0 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1860 810 0 0 {name=l74 sig_type=std_logic lab=ibias_dtc}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 780 0 0 {name=MPO5 l=2u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2280 780 0 0 {name=l75 sig_type=std_logic lab=vg}
C {lab_pin.sym} 2320 780 0 0 {name=l76 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2320 750 0 0 {name=l77 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2320 810 0 0 {name=l78 sig_type=std_logic lab=ibias_buf}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 1040 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -40 1040 0 0 {name=l79 sig_type=std_logic lab=vstep[0]}
C {lab_pin.sym} 40 1040 0 0 {name=l80 sig_type=std_logic lab=v0b}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 460 1040 0 0 {name=x2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 420 1040 0 0 {name=l81 sig_type=std_logic lab=vstep[1]}
C {lab_pin.sym} 500 1040 0 0 {name=l82 sig_type=std_logic lab=v1b}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 920 1040 0 0 {name=x3 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 860 1020 0 0 {name=l83 sig_type=std_logic lab=vstep[0]}
C {lab_pin.sym} 860 1060 0 0 {name=l84 sig_type=std_logic lab=v1b}
C {lab_pin.sym} 980 1040 0 0 {name=l85 sig_type=std_logic lab=sel_hib}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1380 1040 0 0 {name=x4 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1320 1020 0 0 {name=l86 sig_type=std_logic lab=vstep[1]}
C {lab_pin.sym} 1320 1060 0 0 {name=l87 sig_type=std_logic lab=v0b}
C {lab_pin.sym} 1440 1040 0 0 {name=l88 sig_type=std_logic lab=sel_lob}
C {sg13g2_stdcells/sg13g2_xor2_1.sym} 1840 1040 0 0 {name=x5 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1780 1020 0 0 {name=l89 sig_type=std_logic lab=vstep[0]}
C {lab_pin.sym} 1780 1060 0 0 {name=l90 sig_type=std_logic lab=vstep[1]}
C {lab_pin.sym} 1900 1040 0 0 {name=l91 sig_type=std_logic lab=sel_midb}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2300 1040 0 0 {name=x6 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2260 1040 0 0 {name=l92 sig_type=std_logic lab=sel_hib}
C {lab_pin.sym} 2340 1040 0 0 {name=l93 sig_type=std_logic lab=sel_hi}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 1300 0 0 {name=x7 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -40 1300 0 0 {name=l94 sig_type=std_logic lab=sel_lob}
C {lab_pin.sym} 40 1300 0 0 {name=l95 sig_type=std_logic lab=sel_lo}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 460 1300 0 0 {name=x8 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 420 1300 0 0 {name=l96 sig_type=std_logic lab=sel_midb}
C {lab_pin.sym} 500 1300 0 0 {name=l97 sig_type=std_logic lab=sel_mid}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 1300 0 0 {name=MNS_hi l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 1300 0 0 {name=l98 sig_type=std_logic lab=sel_hi}
C {lab_pin.sym} 940 1300 0 0 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 1270 0 0 {name=l100 sig_type=std_logic lab=vset}
C {lab_pin.sym} 940 1330 0 0 {name=l101 sig_type=std_logic lab=tap_hi}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 1300 0 0 {name=MPS_hi l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1360 1300 0 0 {name=l102 sig_type=std_logic lab=sel_hib}
C {lab_pin.sym} 1400 1300 0 0 {name=l103 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1400 1270 0 0 {name=l104 sig_type=std_logic lab=tap_hi}
C {lab_pin.sym} 1400 1330 0 0 {name=l105 sig_type=std_logic lab=vset}
C {sg13g2_pr/sg13_lv_nmos.sym} 1840 1300 0 0 {name=MNS_mid l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1300 0 0 {name=l106 sig_type=std_logic lab=sel_mid}
C {lab_pin.sym} 1860 1300 0 0 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1860 1270 0 0 {name=l108 sig_type=std_logic lab=vset}
C {lab_pin.sym} 1860 1330 0 0 {name=l109 sig_type=std_logic lab=tap_mid}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 1300 0 0 {name=MPS_mid l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2280 1300 0 0 {name=l110 sig_type=std_logic lab=sel_midb}
C {lab_pin.sym} 2320 1300 0 0 {name=l111 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2320 1270 0 0 {name=l112 sig_type=std_logic lab=tap_mid}
C {lab_pin.sym} 2320 1330 0 0 {name=l113 sig_type=std_logic lab=vset}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1560 0 0 {name=MNS_lo l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1560 0 0 {name=l114 sig_type=std_logic lab=sel_lo}
C {lab_pin.sym} 20 1560 0 0 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1530 0 0 {name=l116 sig_type=std_logic lab=vset}
C {lab_pin.sym} 20 1590 0 0 {name=l117 sig_type=std_logic lab=tap_lo}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 1560 0 0 {name=MPS_lo l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1560 0 0 {name=l118 sig_type=std_logic lab=sel_lob}
C {lab_pin.sym} 480 1560 0 0 {name=l119 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 1530 0 0 {name=l120 sig_type=std_logic lab=tap_lo}
C {lab_pin.sym} 480 1590 0 0 {name=l121 sig_type=std_logic lab=vset}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 1560 0 0 {name=MN2A l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 1560 0 0 {name=l122 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 940 1560 0 0 {name=l123 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 1530 0 0 {name=l124 sig_type=std_logic lab=ota2_d}
C {lab_pin.sym} 940 1590 0 0 {name=l125 sig_type=std_logic lab=ota2_s}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 1560 0 0 {name=MN2B l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1360 1560 0 0 {name=l126 sig_type=std_logic lab=vset}
C {lab_pin.sym} 1400 1560 0 0 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1400 1530 0 0 {name=l128 sig_type=std_logic lab=vgo}
C {lab_pin.sym} 1400 1590 0 0 {name=l129 sig_type=std_logic lab=ota2_s}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 1560 0 0 {name=MP2A l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1560 0 0 {name=l130 sig_type=std_logic lab=ota2_d}
C {lab_pin.sym} 1860 1560 0 0 {name=l131 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1860 1530 0 0 {name=l132 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1860 1590 0 0 {name=l133 sig_type=std_logic lab=ota2_d}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 1560 0 0 {name=MP2B l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2280 1560 0 0 {name=l134 sig_type=std_logic lab=ota2_d}
C {lab_pin.sym} 2320 1560 0 0 {name=l135 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2320 1530 0 0 {name=l136 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2320 1590 0 0 {name=l137 sig_type=std_logic lab=vgo}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1820 0 0 {name=MNT2 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1820 0 0 {name=l138 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 20 1820 0 0 {name=l139 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1790 0 0 {name=l140 sig_type=std_logic lab=ota2_s}
C {lab_pin.sym} 20 1850 0 0 {name=l141 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 1820 0 0 {name=MPV l=0.25u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1820 0 0 {name=l142 sig_type=std_logic lab=vgo}
C {lab_pin.sym} 480 1820 0 0 {name=l143 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 1790 0 0 {name=l144 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 1850 0 0 {name=l145 sig_type=std_logic lab=vmid}
C {sg13g2_pr/rppd.sym} 920 1820 0 0 {name=RV w=1e-6 l=38.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 920 1790 0 0 {name=l146 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 920 1850 0 0 {name=l147 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1380 1820 0 0 {name=CC model=cap_cmim w=52e-6 l=52e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1380 1790 0 0 {name=l148 sig_type=std_logic lab=vgo}
C {lab_pin.sym} 1380 1850 0 0 {name=l149 sig_type=std_logic lab=vmid}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 1820 0 0 {name=MPE2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1820 0 0 {name=l150 sig_type=std_logic lab=en}
C {lab_pin.sym} 1860 1820 0 0 {name=l151 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1860 1790 0 0 {name=l152 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1860 1850 0 0 {name=l153 sig_type=std_logic lab=vgo}
C {capa.sym} 2300 1820 0 0 {name=CW1 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2300 1790 0 0 {name=l154 sig_type=std_logic lab=vg}
C {lab_pin.sym} 2300 1850 0 0 {name=l155 sig_type=std_logic lab=vss}
C {capa.sym} 0 2080 0 0 {name=CW2 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 2050 0 0 {name=l156 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 0 2110 0 0 {name=l157 sig_type=std_logic lab=vss}
C {capa.sym} 460 2080 0 0 {name=CW3 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 460 2050 0 0 {name=l158 sig_type=std_logic lab=vset}
C {lab_pin.sym} 460 2110 0 0 {name=l159 sig_type=std_logic lab=vss}
