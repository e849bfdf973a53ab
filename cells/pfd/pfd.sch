v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=ref}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=fb}
C {opin.sym} -400 -320 0 0 {name=p5 lab=up}
C {opin.sym} -400 -300 0 0 {name=p6 lab=upb}
C {opin.sym} -400 -280 0 0 {name=p7 lab=dn}
C {opin.sym} -400 -260 0 0 {name=p8 lab=dnb}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 0 0 0 {name=xfu VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -90 -20 0 0 {name=l1 sig_type=std_logic lab=ref}
C {lab_pin.sym} -90 0 0 0 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -90 20 0 0 {name=l3 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 90 -20 0 0 {name=l4 sig_type=std_logic lab=qu}
C {lab_pin.sym} 90 0 0 0 {name=l5 sig_type=std_logic lab=qub}
T {up flop} -60 50 0 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 520 0 0 0 {name=xfd VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 430 -20 0 0 {name=l6 sig_type=std_logic lab=fb}
C {lab_pin.sym} 430 0 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 430 20 0 0 {name=l8 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 610 -20 0 0 {name=l9 sig_type=std_logic lab=qd}
C {lab_pin.sym} 610 0 0 0 {name=l10 sig_type=std_logic lab=qdb}
T {down flop} 460 50 0 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1040 0 0 0 {name=xrst VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 980 -20 0 0 {name=l11 sig_type=std_logic lab=qu}
C {lab_pin.sym} 980 20 0 0 {name=l12 sig_type=std_logic lab=qd}
C {lab_pin.sym} 1100 0 0 0 {name=l13 sig_type=std_logic lab=rstb}
T {both set, clears both flops} 980 50 0 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 1560 0 0 0 {name=xou VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1520 0 0 0 {name=l14 sig_type=std_logic lab=qub}
C {lab_pin.sym} 1600 0 0 0 {name=l15 sig_type=std_logic lab=up}
T {up driver} 1500 50 0 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 0 240 0 0 {name=xoub VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -40 240 0 0 {name=l16 sig_type=std_logic lab=qu}
C {lab_pin.sym} 40 240 0 0 {name=l17 sig_type=std_logic lab=upb}
T {upb driver} -60 290 0 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 520 240 0 0 {name=xlu1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 480 240 0 0 {name=l18 sig_type=std_logic lab=up}
C {lab_pin.sym} 560 240 0 0 {name=l19 sig_type=std_logic lab=upb}
T {weak pair aligns up and upb} 460 290 0 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1040 240 0 0 {name=xlu2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1000 240 0 0 {name=l20 sig_type=std_logic lab=upb}
C {lab_pin.sym} 1080 240 0 0 {name=l21 sig_type=std_logic lab=up}
T {weak pair aligns up and upb} 980 290 0 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 1560 240 0 0 {name=xod VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1520 240 0 0 {name=l22 sig_type=std_logic lab=qdb}
C {lab_pin.sym} 1600 240 0 0 {name=l23 sig_type=std_logic lab=dn}
T {dn driver} 1500 290 0 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 0 480 0 0 {name=xodb VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -40 480 0 0 {name=l24 sig_type=std_logic lab=qd}
C {lab_pin.sym} 40 480 0 0 {name=l25 sig_type=std_logic lab=dnb}
T {dnb driver} -60 530 0 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 520 480 0 0 {name=xld1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 480 480 0 0 {name=l26 sig_type=std_logic lab=dn}
C {lab_pin.sym} 560 480 0 0 {name=l27 sig_type=std_logic lab=dnb}
T {weak pair aligns dn and dnb} 460 530 0 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1040 480 0 0 {name=xld2 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1000 480 0 0 {name=l28 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 1080 480 0 0 {name=l29 sig_type=std_logic lab=dn}
T {weak pair aligns dn and dnb} 980 530 0 0 0 0.2 0.2 {}
C {capa.sym} 1560 480 0 0 {name=CW1 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1560 450 0 0 {name=l30 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 1560 510 0 0 {name=l31 sig_type=std_logic lab=vss}
T {wire load estimate, 50 um} 1600 440 0 0 0 0.2 0.2 {}
