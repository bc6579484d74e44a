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
L 4 70 -130 70 130 {}
L 4 70 130 -70 130 {}
L 4 -70 130 -70 -130 {}
L 4 -90 -100 -70 -100 {}
B 5 -92.5 -102.5 -87.5 -97.5 {name=clk dir=in}
T {clk} -65 -106 0 0 0.2 0.2 {}
L 4 -90 -60 -70 -60 {}
B 5 -92.5 -62.5 -87.5 -57.5 {name=preset_n dir=in}
T {preset_n} -65 -66 0 0 0.2 0.2 {}
L 4 -90 -20 -70 -20 {}
B 5 -92.5 -22.5 -87.5 -17.5 {name=nz dir=in}
T {nz} -65 -26 0 0 0.2 0.2 {}
L 4 -90 20 -70 20 {}
B 5 -92.5 17.5 -87.5 22.5 {name=cmp dir=in}
T {cmp} -65 14 0 0 0.2 0.2 {}
L 4 -90 60 -70 60 {}
B 5 -92.5 57.5 -87.5 62.5 {name=b_up dir=in}
T {b_up} -65 54 0 0 0.2 0.2 {}
L 4 -90 100 -70 100 {}
B 5 -92.5 97.5 -87.5 102.5 {name=b_up_n dir=in}
T {b_up_n} -65 94 0 0 0.2 0.2 {}
L 4 70 -20 90 -20 {}
B 5 87.5 -22.5 92.5 -17.5 {name=b dir=out}
T {b} 65 -26 0 1 0.2 0.2 {}
L 4 70 20 90 20 {}
B 5 87.5 17.5 92.5 22.5 {name=b_n dir=out}
T {b_n} 65 14 0 1 0.2 0.2 {}
L 4 0 -130 0 -150 {}
B 5 -2.5 -152.5 2.5 -147.5 {name=vdd dir=inout}
T {vdd} 4 -126 0 0 0.2 0.2 {}
L 4 0 130 0 150 {}
B 5 -2.5 147.5 2.5 152.5 {name=vss dir=inout}
T {vss} 4 112 0 0 0.2 0.2 {}
T {@symname} -70 134 0 0 0.25 0.25 {}
T {@name} -70 -154 0 0 0.25 0.25 {}
T {laid out by xschem/compose.py} -70 170 0 0 0.15 0.15 {hide=true}
