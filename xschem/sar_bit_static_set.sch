v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Static-master study slice, preset to one (flip-flop rails crossed)} -300 -330 0 0 0.35 0.35 {}
T {Breaks the flavour rule; not used by the register and never signed off} -300 -290 0 0 0.3 0.3 {}
C {devices/ipin.sym} -300 -100 0 0 {name=p1 lab=cmp}
N -300 -100 -90 -100 {}
C {devices/ipin.sym} -300 -60 0 0 {name=p2 lab=b_up}
N -300 -60 -90 -60 {}
C {devices/ipin.sym} -300 -20 0 0 {name=p3 lab=b_up_n}
N -300 -20 -90 -20 {}
N -90 20 -110 20 {}
C {devices/lab_pin.sym} -110 20 0 0 {name=l1 lab=b}
N -90 60 -110 60 {}
C {devices/lab_pin.sym} -110 60 0 0 {name=l2 lab=b_n}
N -90 100 -110 100 {}
C {devices/lab_pin.sym} -110 100 0 0 {name=l3 lab=we}
N -90 140 -110 140 {}
C {devices/lab_pin.sym} -110 140 0 0 {name=l4 lab=we_n}
C {devices/ipin.sym} -300 -240 0 0 {name=p4 lab=clk}
C {devices/ipin.sym} -300 -200 0 0 {name=p5 lab=preset_n}
C {devices/ipin.sym} -300 -160 0 0 {name=p6 lab=nz}
C {devices/iopin.sym} -300 360 0 1 {name=p7 lab=vdd}
C {devices/iopin.sym} -300 400 0 1 {name=p8 lab=vss}
C {sar_select_static.sym} 0 0 0 0 {name=xsel}
C {sar_dff_static.sym} 500 0 0 0 {name=xff}
C {devices/capa.sym} 200 -100 0 0 {name=cwt
m=1
value=16f
footprint=1206
device="ceramic capacitor"}
C {devices/capa.sym} 200 100 0 0 {name=cwf
m=1
value=16f
footprint=1206
device="ceramic capacitor"}
N 200 -130 200 -150 {}
C {devices/lab_pin.sym} 200 -150 3 0 {name=l5 lab=vss}
N 200 130 200 150 {}
C {devices/lab_pin.sym} 200 150 1 0 {name=l6 lab=vss}
N 90 -40 200 -40 {}
N 200 -40 280 -40 {}
N 280 -40 280 40 {}
N 280 40 410 40 {}
N 200 -70 200 -40 {}
N 90 40 200 40 {}
N 200 40 240 40 {}
N 240 40 240 0 {}
N 240 0 330 0 {}
N 330 0 330 -40 {}
N 330 -40 410 -40 {}
N 200 70 200 40 {}
C {devices/lab_wire.sym} 140 -40 0 0 {name=l7 lab=mt}
C {devices/lab_wire.sym} 140 40 0 0 {name=l8 lab=mf}
N 590 40 700 40 {}
C {devices/opin.sym} 700 40 0 0 {name=p9 lab=b}
N 590 -40 700 -40 {}
C {devices/opin.sym} 700 -40 0 0 {name=p10 lab=b_n}
N 590 80 610 80 {}
C {devices/lab_pin.sym} 610 80 0 1 {name=l9 lab=we}
N 590 120 610 120 {}
C {devices/lab_pin.sym} 610 120 0 1 {name=l10 lab=we_n}
N 410 -80 390 -80 {}
C {devices/lab_pin.sym} 390 -80 0 0 {name=l11 lab=nz}
N 410 80 390 80 {}
C {devices/lab_pin.sym} 390 80 0 0 {name=l12 lab=clk}
N 410 120 390 120 {}
C {devices/lab_pin.sym} 390 120 0 0 {name=l13 lab=preset_n}
N 0 -130 0 -150 {}
C {devices/lab_pin.sym} 0 -150 3 0 {name=l14 lab=vdd}
N 500 -110 500 -130 {}
C {devices/lab_pin.sym} 500 -130 3 0 {name=l15 lab=vdd}
N 0 170 0 190 {}
C {devices/lab_pin.sym} 0 190 1 0 {name=l16 lab=vss}
N 500 150 500 170 {}
C {devices/lab_pin.sym} 500 170 1 0 {name=l17 lab=vss}
T {Laid out by xschem/compose.py; change the script and run it again rather than editing this file.} -300 -370 0 0 0.25 0.25 {}
