v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bit slice: input select and D flip-flop, preset to zero} -300 -330 0 0 0.35 0.35 {}
C {devices/ipin.sym} -300 -80 0 0 {name=p1 lab=cmp}
N -300 -80 -90 -80 {}
C {devices/ipin.sym} -300 -40 0 0 {name=p2 lab=b_up}
N -300 -40 -90 -40 {}
C {devices/ipin.sym} -300 0 0 0 {name=p3 lab=b_up_n}
N -300 0 -90 0 {}
C {devices/ipin.sym} -300 -240 0 0 {name=p4 lab=clk}
C {devices/ipin.sym} -300 -200 0 0 {name=p5 lab=preset_n}
C {devices/ipin.sym} -300 -160 0 0 {name=p6 lab=nz}
C {devices/iopin.sym} -300 360 0 1 {name=p7 lab=vdd}
C {devices/iopin.sym} -300 400 0 1 {name=p8 lab=vss}
C {sar_select.sym} 0 0 0 0 {name=xsel}
C {sar_dff.sym} 400 0 0 0 {name=xff}
N 90 -40 310 -40 {}
C {devices/lab_wire.sym} 200 -40 0 0 {name=l1 lab=xt}
N 90 40 310 40 {}
C {devices/lab_wire.sym} 200 40 0 0 {name=l2 lab=xf}
N 490 -40 600 -40 {}
N 600 -40 700 -40 {}
C {devices/opin.sym} 700 -40 0 0 {name=p9 lab=b}
N 490 40 560 40 {}
N 560 40 700 40 {}
C {devices/opin.sym} 700 40 0 0 {name=p10 lab=b_n}
N 600 -40 600 250 {}
N 600 250 -150 250 {}
N -150 250 -150 40 {}
N -150 40 -90 40 {}
N 560 40 560 210 {}
N 560 210 -120 210 {}
N -120 210 -120 80 {}
N -120 80 -90 80 {}
N 310 -80 290 -80 {}
C {devices/lab_pin.sym} 290 -80 0 0 {name=l3 lab=nz}
N 310 80 290 80 {}
C {devices/lab_pin.sym} 290 80 0 0 {name=l4 lab=clk}
N 310 120 290 120 {}
C {devices/lab_pin.sym} 290 120 0 0 {name=l5 lab=preset_n}
N 0 -130 0 -150 {}
C {devices/lab_pin.sym} 0 -150 3 0 {name=l6 lab=vdd}
N 400 -130 400 -150 {}
C {devices/lab_pin.sym} 400 -150 3 0 {name=l7 lab=vdd}
N 0 130 0 150 {}
C {devices/lab_pin.sym} 0 150 1 0 {name=l8 lab=vss}
N 400 170 400 190 {}
C {devices/lab_pin.sym} 400 190 1 0 {name=l9 lab=vss}
T {Laid out by xschem/compose.py; change the script and run it again rather than editing this file.} -300 -370 0 0 0.25 0.25 {}
