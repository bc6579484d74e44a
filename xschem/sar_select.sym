v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -110 70 -110 {}
L 4 70 -110 70 110 {}
L 4 70 110 -70 110 {}
L 4 -70 110 -70 -110 {}
L 4 -90 -80 -70 -80 {}
B 5 -92.5 -82.5 -87.5 -77.5 {name=cmp dir=in}
T {cmp} -65 -86 0 0 0.2 0.2 {}
L 4 -90 -40 -70 -40 {}
B 5 -92.5 -42.5 -87.5 -37.5 {name=b_up dir=in}
T {b_up} -65 -46 0 0 0.2 0.2 {}
L 4 -90 0 -70 0 {}
B 5 -92.5 -2.5 -87.5 2.5 {name=b_up_n dir=in}
T {b_up_n} -65 -6 0 0 0.2 0.2 {}
L 4 -90 40 -70 40 {}
B 5 -92.5 37.5 -87.5 42.5 {name=b dir=in}
T {b} -65 34 0 0 0.2 0.2 {}
L 4 -90 80 -70 80 {}
B 5 -92.5 77.5 -87.5 82.5 {name=b_n dir=in}
T {b_n} -65 74 0 0 0.2 0.2 {}
L 4 70 -40 90 -40 {}
B 5 87.5 -42.5 92.5 -37.5 {name=d dir=out}
T {d} 65 -46 0 1 0.2 0.2 {}
L 4 70 40 90 40 {}
B 5 87.5 37.5 92.5 42.5 {name=d_n dir=out}
T {d_n} 65 34 0 1 0.2 0.2 {}
L 4 0 -110 0 -130 {}
B 5 -2.5 -132.5 2.5 -127.5 {name=vdd dir=inout}
T {vdd} 4 -106 0 0 0.2 0.2 {}
L 4 0 110 0 130 {}
B 5 -2.5 127.5 2.5 132.5 {name=vss dir=inout}
T {vss} 4 92 0 0 0.2 0.2 {}
T {@symname} -70 114 0 0 0.25 0.25 {}
T {@name} -70 -134 0 0 0.25 0.25 {}
