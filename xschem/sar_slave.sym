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
L 4 -90 -20 -70 -20 {}
B 5 -92.5 -22.5 -87.5 -17.5 {name=ck dir=in}
T {ck} -65 -26 0 0 0.2 0.2 {}
L 4 -90 20 -70 20 {}
B 5 -92.5 17.5 -87.5 22.5 {name=ckn dir=in}
T {ckn} -65 14 0 0 0.2 0.2 {}
L 4 -90 60 -70 60 {}
B 5 -92.5 57.5 -87.5 62.5 {name=d dir=in}
T {d} -65 54 0 0 0.2 0.2 {}
L 4 -90 -60 -70 -60 {}
B 5 -92.5 -62.5 -87.5 -57.5 {name=d_n dir=in}
T {d_n} -65 -66 0 0 0.2 0.2 {}
L 4 70 -60 90 -60 {}
B 5 87.5 -62.5 92.5 -57.5 {name=q dir=out}
T {q} 65 -66 0 1 0.2 0.2 {}
L 4 70 60 90 60 {}
B 5 87.5 57.5 92.5 62.5 {name=q_n dir=out}
T {q_n} 65 54 0 1 0.2 0.2 {}
L 4 0 -110 0 -130 {}
B 5 -2.5 -132.5 2.5 -127.5 {name=vdd dir=inout}
T {vdd} 4 -106 0 0 0.2 0.2 {}
L 4 0 110 0 130 {}
B 5 -2.5 127.5 2.5 132.5 {name=vss dir=inout}
T {vss} 4 92 0 0 0.2 0.2 {}
T {@symname} -70 114 0 0 0.25 0.25 {}
T {@name} -70 -134 0 0 0.25 0.25 {}
T {laid out by xschem/compose.py} -70 150 0 0 0.15 0.15 {hide=true}
