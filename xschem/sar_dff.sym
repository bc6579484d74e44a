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
L 4 70 -110 70 150 {}
L 4 70 150 -70 150 {}
L 4 -70 150 -70 -110 {}
L 4 -90 80 -70 80 {}
B 5 -92.5 77.5 -87.5 82.5 {name=clk dir=in}
T {clk} -65 74 0 0 0.2 0.2 {}
L 4 -90 120 -70 120 {}
B 5 -92.5 117.5 -87.5 122.5 {name=preset_n dir=in}
T {preset_n} -65 114 0 0 0.2 0.2 {}
L 4 -90 -80 -70 -80 {}
B 5 -92.5 -82.5 -87.5 -77.5 {name=en dir=in}
T {en} -65 -86 0 0 0.2 0.2 {}
L 4 -90 -40 -70 -40 {}
B 5 -92.5 -42.5 -87.5 -37.5 {name=d dir=in}
T {d} -65 -46 0 0 0.2 0.2 {}
L 4 -90 40 -70 40 {}
B 5 -92.5 37.5 -87.5 42.5 {name=d_n dir=in}
T {d_n} -65 34 0 0 0.2 0.2 {}
L 4 70 -40 90 -40 {}
B 5 87.5 -42.5 92.5 -37.5 {name=q dir=out}
T {q} 65 -46 0 1 0.2 0.2 {}
L 4 70 40 90 40 {}
B 5 87.5 37.5 92.5 42.5 {name=q_n dir=out}
T {q_n} 65 34 0 1 0.2 0.2 {}
L 4 0 -110 0 -130 {}
B 5 -2.5 -132.5 2.5 -127.5 {name=vdd dir=inout}
T {vdd} 4 -106 0 0 0.2 0.2 {}
L 4 0 150 0 170 {}
B 5 -2.5 167.5 2.5 172.5 {name=vss dir=inout}
T {vss} 4 132 0 0 0.2 0.2 {}
T {@symname} -70 154 0 0 0.25 0.25 {}
T {@name} -70 -134 0 0 0.25 0.25 {}
T {laid out by xschem/compose.py} -70 190 0 0 0.15 0.15 {hide=true}
