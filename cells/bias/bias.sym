v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -36 -6 0 0 0.3 0.3 {}
T {@name} 135 -92 0 0 0.2 0.2 {}
P 4 5 130 -80 -130 -80 -130 80 130 80 130 -80 {}
B 5 147.5 -72.5 152.5 -67.5 {name=vdd dir=inout}
L 7 130 -70 150 -70 {}
T {vdd} 125 -74 0 1 0.2 0.2 {}
B 5 147.5 -52.5 152.5 -47.5 {name=vss dir=inout}
L 7 130 -50 150 -50 {}
T {vss} 125 -54 0 1 0.2 0.2 {}
B 5 -152.5 -72.5 -147.5 -67.5 {name=en dir=in}
L 4 -150 -70 -130 -70 {}
T {en} -125 -74 0 0 0.2 0.2 {}
B 5 -152.5 -52.5 -147.5 -47.5 {name=vstep[1:0] dir=in}
L 4 -150 -50 -130 -50 {}
T {vstep[1:0]} -125 -54 0 0 0.2 0.2 {}
B 5 147.5 -32.5 152.5 -27.5 {name=ibias_cp dir=out}
L 4 130 -30 150 -30 {}
T {ibias_cp} 125 -34 0 1 0.2 0.2 {}
B 5 147.5 -12.5 152.5 -7.5 {name=ibias_vco dir=out}
L 4 130 -10 150 -10 {}
T {ibias_vco} 125 -14 0 1 0.2 0.2 {}
B 5 147.5 7.5 152.5 12.5 {name=ibias_cml dir=out}
L 4 130 10 150 10 {}
T {ibias_cml} 125 6 0 1 0.2 0.2 {}
B 5 147.5 27.5 152.5 32.5 {name=ibias_dtc dir=out}
L 4 130 30 150 30 {}
T {ibias_dtc} 125 26 0 1 0.2 0.2 {}
B 5 147.5 47.5 152.5 52.5 {name=ibias_buf dir=out}
L 4 130 50 150 50 {}
T {ibias_buf} 125 46 0 1 0.2 0.2 {}
B 5 147.5 67.5 152.5 72.5 {name=vmid dir=out}
L 4 130 70 150 70 {}
T {vmid} 125 66 0 1 0.2 0.2 {}
T {generated from bias.sch by make symbols} -130 -60 0 0 0.15 0.15 {}
