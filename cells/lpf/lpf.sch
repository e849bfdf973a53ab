v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {l 46.2u w 2u: 6.0k, sets the zero with C1} 40 -40 0 0 0 0.2 {}
T {89 x 30u x 30u: 120.6 pF, 1.35 pF units} 500 -40 0 0 0 0.2 {}
T {10 x 20u x 20u: 6.0 pF, C1/C2 = 20} 960 -40 0 0 0 0.2 {}
T {wire load estimate, 200 um} 1420 -40 0 0 0 0.2 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vctrl}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=2e-6 l=46.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=zero}
C {sg13g2_pr/cap_cmim.sym} 460 0 0 0 {name=C1 model=cap_cmim w=30e-6 l=30e-6 m=89 spiceprefix=X}
C {lab_pin.sym} 460 -30 0 0 {name=l3 sig_type=std_logic lab=zero}
C {lab_pin.sym} 460 30 0 0 {name=l4 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 920 0 0 0 {name=C2 model=cap_cmim w=20e-6 l=20e-6 m=10 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l5 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 920 30 0 0 {name=l6 sig_type=std_logic lab=vss}
C {capa.sym} 1380 0 0 0 {name=CW1 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1380 -30 0 0 {name=l7 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1380 30 0 0 {name=l8 sig_type=std_logic lab=vss}
