v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {6.0k, sets the zero with C1} -230 -70 0 0 0.2 0.2 {}
T {120.6 pF, 1.35 pF units} 20 95 0 0 0.2 0.2 {}
T {6.0 pF, C1/C2 = 20} 260 60 0 0 0.2 0.2 {}
T {wire load, 200 um} 440 60 0 0 0.2 0.2 {}
N -200 -120 0 -120 {lab=vctrl}
N 0 -120 240 -120 {lab=vctrl}
N 240 -120 420 -120 {lab=vctrl}
N 0 -120 0 -90 {lab=vctrl}
N 0 -30 0 0 {lab=zero}
N 0 60 0 140 {lab=vss}
N 240 -120 240 -30 {lab=vctrl}
N 240 30 240 140 {lab=vss}
N 420 -120 420 -30 {lab=vctrl}
N 420 30 420 140 {lab=vss}
N -200 140 0 140 {lab=vss}
N 0 140 240 140 {lab=vss}
N 240 140 420 140 {lab=vss}
C {iopin.sym} -200 -120 0 1 {name=p1 lab=vctrl}
C {iopin.sym} -200 140 0 1 {name=p2 lab=vss}
C {sg13g2_pr/rppd.sym} 0 -60 0 0 {name=R1 w=2e-6 l=46.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} 0 -10 0 0 {name=l1 sig_type=std_logic lab=zero}
C {sg13g2_pr/cap_cmim.sym} 0 30 0 0 {name=C1 model=cap_cmim w=30e-6 l=30e-6 m=89 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 240 0 0 0 {name=C2 model=cap_cmim w=20e-6 l=20e-6 m=10 spiceprefix=X}
C {capa.sym} 420 0 0 0 {name=CW1 m=1 value=20f footprint=1206 device="ceramic capacitor"}
