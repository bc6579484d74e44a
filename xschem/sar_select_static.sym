v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -130 70 -130 {}
L 4 70 -130 70 170 {}
L 4 70 170 -70 170 {}
L 4 -70 170 -70 -130 {}
L 4 -90 -100 -70 -100 {}
B 5 -92.5 -102.5 -87.5 -97.5 {name=cmp dir=in}
T {cmp} -65 -106 0 0 0.2 0.2 {}
L 4 -90 -60 -70 -60 {}
B 5 -92.5 -62.5 -87.5 -57.5 {name=b_up dir=in}
T {b_up} -65 -66 0 0 0.2 0.2 {}
L 4 -90 -20 -70 -20 {}
B 5 -92.5 -22.5 -87.5 -17.5 {name=b_up_n dir=in}
T {b_up_n} -65 -26 0 0 0.2 0.2 {}
L 4 -90 20 -70 20 {}
B 5 -92.5 17.5 -87.5 22.5 {name=b dir=in}
T {b} -65 14 0 0 0.2 0.2 {}
L 4 -90 60 -70 60 {}
B 5 -92.5 57.5 -87.5 62.5 {name=b_n dir=in}
T {b_n} -65 54 0 0 0.2 0.2 {}
L 4 -90 100 -70 100 {}
B 5 -92.5 97.5 -87.5 102.5 {name=we dir=in}
T {we} -65 94 0 0 0.2 0.2 {}
L 4 -90 140 -70 140 {}
B 5 -92.5 137.5 -87.5 142.5 {name=we_n dir=in}
T {we_n} -65 134 0 0 0.2 0.2 {}
L 4 70 -40 90 -40 {}
B 5 87.5 -42.5 92.5 -37.5 {name=d dir=out}
T {d} 65 -46 0 1 0.2 0.2 {}
L 4 70 40 90 40 {}
B 5 87.5 37.5 92.5 42.5 {name=d_n dir=out}
T {d_n} 65 34 0 1 0.2 0.2 {}
L 4 0 -130 0 -150 {}
B 5 -2.5 -152.5 2.5 -147.5 {name=vdd dir=inout}
T {vdd} 4 -126 0 0 0.2 0.2 {}
L 4 0 170 0 190 {}
B 5 -2.5 187.5 2.5 192.5 {name=vss dir=inout}
T {vss} 4 152 0 0 0.2 0.2 {}
T {@symname} -70 174 0 0 0.25 0.25 {}
T {@name} -70 -154 0 0 0.25 0.25 {}
T {laid out by xschem/compose.py} -70 210 0 0 0.15 0.15 {hide=true}
