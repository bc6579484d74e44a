v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Static write: each master rail is a complementary gate, enabled by we} -300 -330 0 0 0.35 0.35 {}
T {Study only: the pull-up network is low-threshold PMOS in the select} -300 -290 0 0 0.3 0.3 {}
C {devices/ipin.sym} -300 -240 0 0 {name=p1 lab=cmp}
C {devices/ipin.sym} -300 900 0 0 {name=p2 lab=b_up}
C {devices/ipin.sym} -300 940 0 0 {name=p3 lab=b_up_n}
C {devices/ipin.sym} -300 980 0 0 {name=p4 lab=b}
C {devices/ipin.sym} -300 1020 0 0 {name=p5 lab=b_n}
C {devices/ipin.sym} -300 1080 0 0 {name=p6 lab=we}
C {devices/ipin.sym} -300 1120 0 0 {name=p7 lab=we_n}
C {devices/iopin.sym} -300 1180 0 1 {name=p8 lab=vdd}
C {devices/iopin.sym} -300 1220 0 1 {name=p9 lab=vss}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 180 -60 0 0 {name=xset
W=w_static_pull_up
L=l_static_pull_up
body=vdd
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=""
}
N 160 -60 140 -60 {}
C {devices/lab_pin.sym} 140 -60 0 0 {name=l1 lab=we_n}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 80 -180 0 0 {name=xpct
W=w_static_pull_up
L=l_static_pull_up
body=vdd
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=""
}
N 60 -180 40 -180 {}
C {devices/lab_pin.sym} 40 -180 0 0 {name=l2 lab=b_n}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 300 -180 0 0 {name=xpst
W=w_static_pull_up
L=l_static_pull_up
body=vdd
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=""
}
N 280 -180 260 -180 {}
C {devices/lab_pin.sym} 260 -180 0 0 {name=l3 lab=b}
N 100 -150 100 -120 {}
N 320 -150 320 -120 {}
N 100 -120 200 -120 {}
N 200 -120 320 -120 {}
N 200 -90 200 -120 {}
C {devices/lab_wire.sym} 260 -120 0 0 {name=l4 lab=ut}
N 320 -210 320 -230 {}
C {devices/lab_pin.sym} 320 -230 3 0 {name=l5 lab=b_up}
C {sky130_fd_pr/nfet3_01v8.sym} 180 60 0 0 {name=xwet
W=w_master_gate_n
L=l_master_gate_n
body=vss
nf=1
mult=1
model=nfet_01v8
spiceprefix=""
}
N 160 60 140 60 {}
C {devices/lab_pin.sym} 140 60 0 0 {name=l6 lab=we}
C {sky130_fd_pr/nfet3_01v8.sym} 80 180 0 0 {name=xsct
W=w_select_n
L=l_select_n
body=vss
nf=1
mult=1
model=nfet_01v8
spiceprefix=""
}
N 60 180 40 180 {}
C {devices/lab_pin.sym} 40 180 0 0 {name=l7 lab=b}
C {sky130_fd_pr/nfet3_01v8.sym} 300 180 0 0 {name=xsst
W=w_select_n
L=l_select_n
body=vss
nf=1
mult=1
model=nfet_01v8
spiceprefix=""
}
N 280 180 260 180 {}
C {devices/lab_pin.sym} 260 180 0 0 {name=l8 lab=b_n}
N 100 150 100 120 {}
N 320 150 320 120 {}
N 100 120 200 120 {}
N 200 120 320 120 {}
N 200 90 200 120 {}
C {devices/lab_wire.sym} 260 120 0 0 {name=l9 lab=xt}
N 320 210 320 230 {}
C {devices/lab_pin.sym} 320 230 1 0 {name=l10 lab=b_up}
N 200 -30 200 0 {}
N 200 0 200 30 {}
N 200 0 600 0 {}
C {devices/opin.sym} 600 0 0 0 {name=p10 lab=d}
N -300 -240 -100 -240 {}
N -100 -240 100 -240 {}
N 100 -240 100 -210 {}
N -100 -240 -100 240 {}
N -100 240 100 240 {}
N 100 240 100 210 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 180 540 0 0 {name=xsef
W=w_static_pull_up
L=l_static_pull_up
body=vdd
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=""
}
N 160 540 140 540 {}
C {devices/lab_pin.sym} 140 540 0 0 {name=l11 lab=we_n}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 80 420 0 0 {name=xpcf
W=w_static_pull_up
L=l_static_pull_up
body=vdd
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=""
}
N 60 420 40 420 {}
C {devices/lab_pin.sym} 40 420 0 0 {name=l12 lab=cmp}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 80 330 0 0 {name=xpbf
W=w_static_pull_up
L=l_static_pull_up
body=vdd
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=""
}
N 60 330 40 330 {}
C {devices/lab_pin.sym} 40 330 0 0 {name=l13 lab=b_n}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 300 420 0 0 {name=xpsf
W=w_static_pull_up
L=l_static_pull_up
body=vdd
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=""
}
N 280 420 260 420 {}
C {devices/lab_pin.sym} 260 420 0 0 {name=l14 lab=b}
N 100 450 100 480 {}
N 320 450 320 480 {}
N 100 480 200 480 {}
N 200 480 320 480 {}
N 200 510 200 480 {}
C {devices/lab_wire.sym} 260 480 0 0 {name=l15 lab=uf}
N 100 390 100 360 {}
C {devices/lab_wire.sym} 100 375 0 1 {name=l16 lab=cu}
N 100 300 100 280 {}
C {devices/lab_pin.sym} 100 280 3 0 {name=l17 lab=vdd}
N 320 390 320 370 {}
C {devices/lab_pin.sym} 320 370 3 0 {name=l18 lab=b_up_n}
C {sky130_fd_pr/nfet3_01v8.sym} 180 660 0 0 {name=xwef
W=w_master_gate_n
L=l_master_gate_n
body=vss
nf=1
mult=1
model=nfet_01v8
spiceprefix=""
}
N 160 660 140 660 {}
C {devices/lab_pin.sym} 140 660 0 0 {name=l19 lab=we}
C {sky130_fd_pr/nfet3_01v8.sym} 80 780 0 0 {name=xcmp
W=w_cmp_pull
L=l_cmp_pull
body=vss
nf=1
mult=1
model=nfet_01v8
spiceprefix=""
}
N 60 780 40 780 {}
C {devices/lab_pin.sym} 40 780 0 0 {name=l20 lab=cmp}
C {sky130_fd_pr/nfet3_01v8.sym} 80 870 0 0 {name=xscf
W=w_select_n
L=l_select_n
body=vss
nf=1
mult=1
model=nfet_01v8
spiceprefix=""
}
N 60 870 40 870 {}
C {devices/lab_pin.sym} 40 870 0 0 {name=l21 lab=b}
C {sky130_fd_pr/nfet3_01v8.sym} 300 780 0 0 {name=xssf
W=w_select_n
L=l_select_n
body=vss
nf=1
mult=1
model=nfet_01v8
spiceprefix=""
}
N 280 780 260 780 {}
C {devices/lab_pin.sym} 260 780 0 0 {name=l22 lab=b_n}
N 100 750 100 720 {}
N 320 750 320 720 {}
N 100 720 200 720 {}
N 200 720 320 720 {}
N 200 690 200 720 {}
C {devices/lab_wire.sym} 260 720 0 0 {name=l23 lab=xf}
N 100 810 100 840 {}
C {devices/lab_wire.sym} 100 825 0 1 {name=l24 lab=cx}
N 100 900 100 920 {}
C {devices/lab_pin.sym} 100 920 1 0 {name=l25 lab=vss}
N 320 810 320 830 {}
C {devices/lab_pin.sym} 320 830 1 0 {name=l26 lab=b_up_n}
N 200 570 200 600 {}
N 200 600 200 630 {}
N 200 600 600 600 {}
C {devices/opin.sym} 600 600 0 0 {name=p11 lab=d_n}
T {Laid out by xschem/compose.py; change the script and run it again rather than editing this file.} -300 -370 0 0 0.25 0.25 {}
