v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Slave latch: transparent while clk is high} -400 -440 0 0 0.4 0.4 {}
C {devices/ipin.sym} -400 -250 0 0 {name=p1 lab=d_n}
C {devices/ipin.sym} -400 500 0 0 {name=p2 lab=d}
C {devices/ipin.sym} -400 620 0 0 {name=p3 lab=ck}
C {devices/ipin.sym} -400 660 0 0 {name=p4 lab=ckn}
C {devices/opin.sym} 1000 -350 0 0 {name=p5 lab=q}
C {devices/opin.sym} 1000 400 0 0 {name=p6 lab=q_n}
C {devices/iopin.sym} -400 720 0 1 {name=p7 lab=vdd}
C {devices/iopin.sym} -400 760 0 1 {name=p8 lab=vss}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} -200 -300 0 0 {name=xsgnf
W=w_slave_gate_n
L=l_slave_gate_n
body=vss
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=""
}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 180 -300 2 0 {name=xsgpf
W=w_slave_gate_p
L=l_slave_gate_p
body=vdd
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=""
}
N -180 -270 -180 -250 {}
N 160 -270 160 -250 {}
N -180 -250 160 -250 {}
N -180 -330 -180 -350 {}
N 160 -330 160 -350 {}
N -180 -350 160 -350 {}
N -220 -300 -240 -300 {}
C {devices/lab_pin.sym} -240 -300 0 0 {name=l1 lab=ck}
N 200 -300 220 -300 {}
C {devices/lab_pin.sym} 220 -300 0 1 {name=l2 lab=ckn}
N -400 -250 -180 -250 {}
N 160 -350 520 -350 {}
C {devices/lab_wire.sym} 300 -350 0 0 {name=l3 lab=sf}
N 520 -350 760 -350 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 400 -200 0 0 {name=xslp1
W=w_slave_latch_p
L=l_slave_latch_p
body=vdd
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=""
}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 400 -100 0 0 {name=xsln1
W=w_slave_latch_n
L=l_slave_latch_n
body=vss
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=""
}
N 420 -170 420 -150 {}
N 420 -150 420 -130 {}
N 380 -200 360 -200 {}
N 360 -200 360 -150 {}
N 360 -150 360 -100 {}
N 360 -100 380 -100 {}
N 420 -230 420 -250 {}
C {devices/lab_pin.sym} 420 -250 3 0 {name=l4 lab=vdd}
N 360 -150 340 -150 {}
C {devices/lab_pin.sym} 340 -150 0 0 {name=l5 lab=st}
N 420 -150 520 -150 {}
N 520 -150 520 -350 {}
N 420 -70 420 -40 {}
C {devices/lab_pin.sym} 420 -40 1 0 {name=l6 lab=sv}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} -200 450 0 0 {name=xsgnt
W=w_slave_gate_n
L=l_slave_gate_n
body=vss
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=""
}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 180 450 2 0 {name=xsgpt
W=w_slave_gate_p
L=l_slave_gate_p
body=vdd
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=""
}
N -180 480 -180 500 {}
N 160 480 160 500 {}
N -180 500 160 500 {}
N -180 420 -180 400 {}
N 160 420 160 400 {}
N -180 400 160 400 {}
N -220 450 -240 450 {}
C {devices/lab_pin.sym} -240 450 0 0 {name=l7 lab=ck}
N 200 450 220 450 {}
C {devices/lab_pin.sym} 220 450 0 1 {name=l8 lab=ckn}
N -400 500 -180 500 {}
N 160 400 520 400 {}
C {devices/lab_wire.sym} 300 400 0 0 {name=l9 lab=st}
N 520 400 760 400 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 400 150 0 0 {name=xslp2
W=w_slave_latch_p
L=l_slave_latch_p
body=vdd
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=""
}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 400 250 0 0 {name=xsln2
W=w_slave_latch_n
L=l_slave_latch_n
body=vss
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=""
}
N 420 180 420 200 {}
N 420 200 420 220 {}
N 380 150 360 150 {}
N 360 150 360 200 {}
N 360 200 360 250 {}
N 360 250 380 250 {}
N 420 120 420 100 {}
C {devices/lab_pin.sym} 420 100 3 0 {name=l10 lab=vdd}
N 360 200 340 200 {}
C {devices/lab_pin.sym} 340 200 0 0 {name=l11 lab=sf}
N 420 200 520 200 {}
N 520 200 520 400 {}
N 420 280 420 310 {}
C {devices/lab_pin.sym} 420 310 1 0 {name=l12 lab=sv}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 600 60 0 0 {name=xsft
W=w_slave_footer
L=l_slave_footer
body=vss
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=""
}
N 580 60 560 60 {}
C {devices/lab_pin.sym} 560 60 0 0 {name=l13 lab=ckn}
N 620 30 620 10 {}
C {devices/lab_pin.sym} 620 10 3 0 {name=l14 lab=sv}
N 620 90 620 110 {}
C {devices/lab_pin.sym} 620 110 1 0 {name=l15 lab=vss}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 800 -400 0 0 {name=xdbp
W=w_driver_p
L=l_driver_p
body=vdd
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=""
}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 800 -300 0 0 {name=xdbn
W=w_driver_n
L=l_driver_n
body=vss
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=""
}
N 820 -370 820 -350 {}
N 820 -350 820 -330 {}
N 780 -400 760 -400 {}
N 760 -400 760 -350 {}
N 760 -350 760 -300 {}
N 760 -300 780 -300 {}
N 820 -430 820 -450 {}
C {devices/lab_pin.sym} 820 -450 3 0 {name=l16 lab=vdd}
N 820 -270 820 -250 {}
C {devices/lab_pin.sym} 820 -250 1 0 {name=l17 lab=vss}
N 820 -350 1000 -350 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 800 350 0 0 {name=xdnp
W=w_driver_p
L=l_driver_p
body=vdd
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=""
}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 800 450 0 0 {name=xdnn
W=w_driver_n
L=l_driver_n
body=vss
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=""
}
N 820 380 820 400 {}
N 820 400 820 420 {}
N 780 350 760 350 {}
N 760 350 760 400 {}
N 760 400 760 450 {}
N 760 450 780 450 {}
N 820 320 820 300 {}
C {devices/lab_pin.sym} 820 300 3 0 {name=l18 lab=vdd}
N 820 480 820 500 {}
C {devices/lab_pin.sym} 820 500 1 0 {name=l19 lab=vss}
N 820 400 1000 400 {}
T {Laid out by xschem/compose.py; change the script and run it again rather than editing this file.} -400 -400 0 0 0.25 0.25 {}
