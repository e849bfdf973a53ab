v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -27 -6 0 0 0.3 0.3 {}
T {@name} 135 -92 0 0 0.2 0.2 {}
P 4 5 130 -80 -130 -80 -130 80 130 80 130 -80 {}
B 5 147.5 -72.5 152.5 -67.5 {name=vdd dir=inout}
L 7 130 -70 150 -70 {}
T {vdd} 125 -74 0 1 0.2 0.2 {}
B 5 147.5 -52.5 152.5 -47.5 {name=vss dir=inout}
L 7 130 -50 150 -50 {}
T {vss} 125 -54 0 1 0.2 0.2 {}
B 5 -152.5 -72.5 -147.5 -67.5 {name=ibias dir=in}
L 4 -150 -70 -130 -70 {}
T {ibias} -125 -74 0 0 0.2 0.2 {}
B 5 -152.5 -52.5 -147.5 -47.5 {name=trim[2:0] dir=in}
L 4 -150 -50 -130 -50 {}
T {trim[2:0]} -125 -54 0 0 0.2 0.2 {}
B 5 -152.5 -32.5 -147.5 -27.5 {name=hold dir=in}
L 4 -150 -30 -130 -30 {}
T {hold} -125 -34 0 0 0.2 0.2 {}
B 5 -152.5 -12.5 -147.5 -7.5 {name=vmid dir=in}
L 4 -150 -10 -130 -10 {}
T {vmid} -125 -14 0 0 0.2 0.2 {}
B 5 -152.5 7.5 -147.5 12.5 {name=up dir=in}
L 4 -150 10 -130 10 {}
T {up} -125 6 0 0 0.2 0.2 {}
B 5 -152.5 27.5 -147.5 32.5 {name=upb dir=in}
L 4 -150 30 -130 30 {}
T {upb} -125 26 0 0 0.2 0.2 {}
B 5 -152.5 47.5 -147.5 52.5 {name=dn dir=in}
L 4 -150 50 -130 50 {}
T {dn} -125 46 0 0 0.2 0.2 {}
B 5 -152.5 67.5 -147.5 72.5 {name=dnb dir=in}
L 4 -150 70 -130 70 {}
T {dnb} -125 66 0 0 0.2 0.2 {}
B 5 147.5 -32.5 152.5 -27.5 {name=vctrl dir=inout}
L 7 130 -30 150 -30 {}
T {vctrl} 125 -34 0 1 0.2 0.2 {}
T {generated from cp.sch by make symbols} -130 -60 0 0 0.15 0.15 {}
