v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Input select} -300 -450 0 0 0.5 0.5 {}
T {True rail d: cmp while b is high, b_up while b is low} -300 -290 0 0 0.3 0.3 {}
T {False rail d_n: pulled down through cmp while b is high, b_up_n while b is low} -300 20 0 0 0.3 0.3 {}
C {devices/ipin.sym} -300 -350 0 0 {name=p1 lab=cmp}
C {devices/ipin.sym} -300 -100 0 0 {name=p2 lab=b_up}
C {devices/ipin.sym} -300 200 0 0 {name=p3 lab=b_up_n}
C {devices/ipin.sym} -300 460 0 0 {name=p4 lab=b}
C {devices/ipin.sym} -300 500 0 0 {name=p5 lab=b_n}
C {devices/opin.sym} 580 -325 0 0 {name=p6 lab=d}
C {devices/opin.sym} 580 100 0 0 {name=p7 lab=d_n}
C {devices/iopin.sym} -300 560 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -300 600 0 0 {name=p9 lab=vss}
C {sky130_fd_pr/nfet3_01v8.sym} 0 -400 0 0 {name=xsct
W=w_select_n
L=l_select_n
body=vss
nf=1
mult=1
model=nfet_01v8
spiceprefix=""
}
C {sky130_fd_pr/pfet3_01v8.sym} 280 -400 2 0 {name=xscpt
W=w_select_p
L=l_select_p
body=vdd
nf=1
mult=1
model=pfet_01v8
spiceprefix=""
}
C {sky130_fd_pr/nfet3_01v8.sym} 0 -150 0 0 {name=xsst
W=w_select_n
L=l_select_n
body=vss
nf=1
mult=1
model=nfet_01v8
spiceprefix=""
}
C {sky130_fd_pr/pfet3_01v8.sym} 280 -150 2 0 {name=xsspt
W=w_select_p
L=l_select_p
body=vdd
nf=1
mult=1
model=pfet_01v8
spiceprefix=""
}
C {sky130_fd_pr/nfet3_01v8.sym} 0 150 0 0 {name=xssf
W=w_select_n
L=l_select_n
body=vss
nf=1
mult=1
model=nfet_01v8
spiceprefix=""
}
C {sky130_fd_pr/pfet3_01v8.sym} 280 150 2 0 {name=xsspf
W=w_select_p
L=l_select_p
body=vdd
nf=1
mult=1
model=pfet_01v8
spiceprefix=""
}
C {sky130_fd_pr/nfet3_01v8.sym} 380 250 0 0 {name=xcmp
W=w_cmp_pull
L=l_cmp_pull
body=vss
nf=1
mult=1
model=nfet_01v8
spiceprefix=""
}
C {sky130_fd_pr/nfet3_01v8.sym} 380 350 0 0 {name=xscf
W=w_select_n
L=l_select_n
body=vss
nf=1
mult=1
model=nfet_01v8
spiceprefix=""
}
N -300 -350 20 -350 {lab=cmp}
N 20 -370 20 -350 {lab=cmp}
N 20 -350 260 -350 {lab=cmp}
N 260 -370 260 -350 {lab=cmp}
N 20 -430 20 -450 {lab=d}
N 20 -450 260 -450 {lab=d}
N 260 -430 260 -450 {lab=d}
N 260 -450 440 -450 {lab=d}
N 440 -450 440 -325 {lab=d}
N 440 -325 440 -200 {lab=d}
N 440 -325 580 -325 {lab=d}
N -300 -100 20 -100 {lab=b_up}
N 20 -120 20 -100 {lab=b_up}
N 20 -100 260 -100 {lab=b_up}
N 260 -120 260 -100 {lab=b_up}
N 20 -180 20 -200 {lab=d}
N 20 -200 260 -200 {lab=d}
N 260 -180 260 -200 {lab=d}
N 260 -200 440 -200 {lab=d}
N -300 200 20 200 {lab=b_up_n}
N 20 180 20 200 {lab=b_up_n}
N 20 200 260 200 {lab=b_up_n}
N 260 180 260 200 {lab=b_up_n}
N 20 120 20 100 {lab=d_n}
N 20 100 260 100 {lab=d_n}
N 260 120 260 100 {lab=d_n}
N 260 100 400 100 {lab=d_n}
N 400 100 580 100 {lab=d_n}
N 400 100 400 220 {lab=d_n}
N 400 280 400 320 {lab=cx}
N 400 380 400 410 {lab=vss}
N -20 -400 -40 -400 {lab=b}
N 300 -400 320 -400 {lab=b_n}
N -20 -150 -40 -150 {lab=b_n}
N 300 -150 320 -150 {lab=b}
N -20 150 -40 150 {lab=b_n}
N 300 150 320 150 {lab=b}
N 360 250 340 250 {lab=cmp}
N 360 350 340 350 {lab=b}
C {devices/lab_pin.sym} -40 -400 0 0 {name=l1 lab=b}
C {devices/lab_pin.sym} 320 -400 0 1 {name=l2 lab=b_n}
C {devices/lab_pin.sym} -40 -150 0 0 {name=l3 lab=b_n}
C {devices/lab_pin.sym} 320 -150 0 1 {name=l4 lab=b}
C {devices/lab_pin.sym} -40 150 0 0 {name=l5 lab=b_n}
C {devices/lab_pin.sym} 320 150 0 1 {name=l6 lab=b}
C {devices/lab_pin.sym} 340 250 0 0 {name=l7 lab=cmp}
C {devices/lab_pin.sym} 340 350 0 0 {name=l8 lab=b}
C {devices/lab_wire.sym} 400 300 0 0 {name=l9 lab=cx}
C {devices/lab_pin.sym} 400 410 3 0 {name=l10 lab=vss}
