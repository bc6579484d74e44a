v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Study flip-flop: the master rails are written by the static select; the latch supply is off while we is high} -900 -800 0 0 0.35 0.35 {}
T {Master, true rail (preset pulls it low; its supply is also off during preset)} -900 -700 0 0 0.3 0.3 {}
T {Master, false rail} -900 200 0 0 0.3 0.3 {}
T {Clock, write enable, header and preset control} -900 880 0 0 0.3 0.3 {}
C {devices/ipin.sym} -100 -250 0 0 {name=p1 lab=mt}
N -100 -250 400 -250 {}
N 400 -250 400 -450 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 200 -500 0 0 {name=xmlp2
W=w_master_latch_p
L=l_master_latch_p
body=vdd
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=""
}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 200 -400 0 0 {name=xmln2
W=w_master_latch_n
L=l_master_latch_n
body=vss
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=""
}
N 220 -470 220 -450 {}
N 220 -450 220 -430 {}
N 180 -500 160 -500 {}
N 160 -500 160 -450 {}
N 160 -450 160 -400 {}
N 160 -400 180 -400 {}
N 220 -370 220 -350 {}
C {devices/lab_pin.sym} 220 -350 1 0 {name=l1 lab=vss}
N 160 -450 140 -450 {}
C {devices/lab_pin.sym} 140 -450 0 0 {name=l2 lab=mf}
N 220 -450 400 -450 {}
C {devices/lab_wire.sym} 300 -450 0 0 {name=l3 lab=mt}
N 400 -450 720 -450 {}
N 720 -450 960 -450 {}
C {sky130_fd_pr/nfet3_01v8.sym} 700 -380 0 0 {name=xpd1
W=w_preset_pull
L=l_preset_pull
body=vss
nf=1
mult=1
model=nfet_01v8
spiceprefix=""
}
N 680 -380 660 -380 {}
C {devices/lab_pin.sym} 660 -380 0 0 {name=l4 lab=hg}
C {sky130_fd_pr/nfet3_01v8.sym} 700 -290 0 0 {name=xpd2
W=w_preset_pull
L=l_preset_pull
body=vss
nf=1
mult=1
model=nfet_01v8
spiceprefix=""
}
N 680 -290 660 -290 {}
C {devices/lab_pin.sym} 660 -290 0 0 {name=l5 lab=pg}
C {sky130_fd_pr/nfet3_01v8.sym} 700 -200 0 0 {name=xpd3
W=w_preset_pull
L=l_preset_pull
body=vss
nf=1
mult=1
model=nfet_01v8
spiceprefix=""
}
N 680 -200 660 -200 {}
C {devices/lab_pin.sym} 660 -200 0 0 {name=l6 lab=ckn}
N 720 -410 720 -450 {}
N 720 -350 720 -320 {}
C {devices/lab_wire.sym} 720 -335 0 1 {name=l7 lab=p1}
N 720 -260 720 -230 {}
C {devices/lab_wire.sym} 720 -245 0 1 {name=l8 lab=p2}
N 720 -170 720 -150 {}
C {devices/lab_pin.sym} 720 -150 1 0 {name=l9 lab=vss}
N 220 -530 220 -600 {}
C {devices/lab_wire.sym} 220 -570 0 1 {name=l10 lab=mvt}
N -80 -600 220 -600 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} -100 -680 0 0 {name=xmht
W=w_master_header
L=l_master_header
body=vdd
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=""
}
N -120 -680 -140 -680 {}
C {devices/lab_pin.sym} -140 -680 0 0 {name=l11 lab=htb}
N -80 -650 -80 -600 {}
N -80 -710 -80 -730 {}
C {devices/lab_pin.sym} -80 -730 3 0 {name=l12 lab=vdd}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1000 -500 0 0 {name=xbfp
W=w_master_buffer_p
L=l_master_buffer_p
body=vdd
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=""
}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1000 -400 0 0 {name=xbfn
W=w_master_buffer_n
L=l_master_buffer_n
body=vss
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=""
}
N 1020 -470 1020 -450 {}
N 1020 -450 1020 -430 {}
N 980 -500 960 -500 {}
N 960 -500 960 -450 {}
N 960 -450 960 -400 {}
N 960 -400 980 -400 {}
N 1020 -530 1020 -550 {}
C {devices/lab_pin.sym} 1020 -550 3 0 {name=l13 lab=vdd}
N 1020 -370 1020 -350 {}
C {devices/lab_pin.sym} 1020 -350 1 0 {name=l14 lab=vss}
N 1020 -450 1160 -450 {}
C {devices/lab_wire.sym} 1400 -450 0 0 {name=l15 lab=mfb}
C {devices/ipin.sym} -100 650 0 0 {name=p2 lab=mf}
N -100 650 400 650 {}
N 400 650 400 450 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 200 400 0 0 {name=xmlp1
W=w_master_latch_p
L=l_master_latch_p
body=vdd
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=""
}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 200 500 0 0 {name=xmln1
W=w_master_latch_n
L=l_master_latch_n
body=vss
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=""
}
N 220 430 220 450 {}
N 220 450 220 470 {}
N 180 400 160 400 {}
N 160 400 160 450 {}
N 160 450 160 500 {}
N 160 500 180 500 {}
N 220 530 220 550 {}
C {devices/lab_pin.sym} 220 550 1 0 {name=l16 lab=vss}
N 160 450 140 450 {}
C {devices/lab_pin.sym} 140 450 0 0 {name=l17 lab=mt}
N 220 450 400 450 {}
C {devices/lab_wire.sym} 300 450 0 0 {name=l18 lab=mf}
N 400 450 960 450 {}
N 220 370 220 300 {}
C {devices/lab_wire.sym} 220 330 0 1 {name=l19 lab=mvf}
N -80 300 220 300 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} -100 220 0 0 {name=xmhf
W=w_master_header
L=l_master_header
body=vdd
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=""
}
N -120 220 -140 220 {}
C {devices/lab_pin.sym} -140 220 0 0 {name=l20 lab=we}
N -80 250 -80 300 {}
N -80 190 -80 170 {}
C {devices/lab_pin.sym} -80 170 3 0 {name=l21 lab=vdd}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1000 400 0 0 {name=xbtp
W=w_master_buffer_p
L=l_master_buffer_p
body=vdd
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=""
}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1000 500 0 0 {name=xbtn
W=w_master_buffer_n
L=l_master_buffer_n
body=vss
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=""
}
N 1020 430 1020 450 {}
N 1020 450 1020 470 {}
N 980 400 960 400 {}
N 960 400 960 450 {}
N 960 450 960 500 {}
N 960 500 980 500 {}
N 1020 370 1020 350 {}
C {devices/lab_pin.sym} 1020 350 3 0 {name=l22 lab=vdd}
N 1020 530 1020 550 {}
C {devices/lab_pin.sym} 1020 550 1 0 {name=l23 lab=vss}
N 1020 450 1160 450 {}
C {devices/lab_wire.sym} 1400 450 0 0 {name=l24 lab=mtb}
N 1160 -450 1600 -450 {}
N 1600 -450 1600 -60 {}
N 1600 -60 1710 -60 {}
N 1160 450 1640 450 {}
N 1640 450 1640 60 {}
N 1640 60 1710 60 {}
C {sar_slave.sym} 1800 0 0 0 {name=xslave}
N 1710 -20 1690 -20 {}
C {devices/lab_pin.sym} 1690 -20 0 0 {name=l25 lab=ck}
N 1710 20 1690 20 {}
C {devices/lab_pin.sym} 1690 20 0 0 {name=l26 lab=ckn}
N 1800 -130 1800 -150 {}
C {devices/lab_pin.sym} 1800 -150 3 0 {name=l27 lab=vdd}
N 1800 130 1800 150 {}
C {devices/lab_pin.sym} 1800 150 1 0 {name=l28 lab=vss}
N 1890 -60 2000 -60 {}
C {devices/opin.sym} 2000 -60 0 0 {name=p3 lab=q}
N 1890 60 2000 60 {}
C {devices/opin.sym} 2000 60 0 0 {name=p4 lab=q_n}
C {devices/ipin.sym} -900 1050 0 0 {name=p5 lab=clk}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} -700 1000 0 0 {name=xc1p
W=w_clock_p
L=l_clock_p
body=vdd
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=""
}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} -700 1100 0 0 {name=xc1n
W=w_clock_n
L=l_clock_n
body=vss
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=""
}
N -680 1030 -680 1050 {}
N -680 1050 -680 1070 {}
N -720 1000 -740 1000 {}
N -740 1000 -740 1050 {}
N -740 1050 -740 1100 {}
N -740 1100 -720 1100 {}
N -680 970 -680 950 {}
C {devices/lab_pin.sym} -680 950 3 0 {name=l29 lab=vdd}
N -680 1130 -680 1150 {}
C {devices/lab_pin.sym} -680 1150 1 0 {name=l30 lab=vss}
N -900 1050 -740 1050 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} -460 1000 0 0 {name=xc2p
W=w_clock_p
L=l_clock_p
body=vdd
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=""
}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} -460 1100 0 0 {name=xc2n
W=w_clock_n
L=l_clock_n
body=vss
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=""
}
N -440 1030 -440 1050 {}
N -440 1050 -440 1070 {}
N -480 1000 -500 1000 {}
N -500 1000 -500 1050 {}
N -500 1050 -500 1100 {}
N -500 1100 -480 1100 {}
N -440 970 -440 950 {}
C {devices/lab_pin.sym} -440 950 3 0 {name=l31 lab=vdd}
N -440 1130 -440 1150 {}
C {devices/lab_pin.sym} -440 1150 1 0 {name=l32 lab=vss}
N -680 1050 -500 1050 {}
C {devices/lab_wire.sym} -600 1050 0 0 {name=l33 lab=ckn}
N -440 1050 -380 1050 {}
C {devices/lab_pin.sym} -380 1050 0 1 {name=l34 lab=ck}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} -100 1000 0 0 {name=xgp1
W=w_gate_p
L=l_gate_p
body=vdd
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=""
}
N -120 1000 -140 1000 {}
C {devices/lab_pin.sym} -140 1000 0 0 {name=l35 lab=ckn}
N -80 970 -80 950 {}
C {devices/lab_pin.sym} -80 950 3 0 {name=l36 lab=vdd}
N -80 1030 -80 1060 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 100 1000 0 0 {name=xgp2
W=w_gate_p
L=l_gate_p
body=vdd
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=""
}
N 80 1000 60 1000 {}
C {devices/lab_pin.sym} 60 1000 0 0 {name=l37 lab=preset_n}
N 120 970 120 950 {}
C {devices/lab_pin.sym} 120 950 3 0 {name=l38 lab=vdd}
N 120 1030 120 1060 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 300 1000 0 0 {name=xgp4
W=w_gate_p
L=l_gate_p
body=vdd
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=""
}
N 280 1000 260 1000 {}
C {devices/lab_pin.sym} 260 1000 0 0 {name=l39 lab=en}
N 320 970 320 950 {}
C {devices/lab_pin.sym} 320 950 3 0 {name=l40 lab=vdd}
N 320 1030 320 1060 {}
N -80 1060 120 1060 {}
N 120 1060 320 1060 {}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} -100 1120 0 0 {name=xgn1
W=w_gate_n
L=l_gate_n
body=vss
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=""
}
N -120 1120 -140 1120 {}
C {devices/lab_pin.sym} -140 1120 0 0 {name=l41 lab=ckn}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} -100 1210 0 0 {name=xgn2
W=w_gate_n
L=l_gate_n
body=vss
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=""
}
N -120 1210 -140 1210 {}
C {devices/lab_pin.sym} -140 1210 0 0 {name=l42 lab=preset_n}
N -80 1150 -80 1180 {}
C {devices/lab_wire.sym} -80 1165 0 1 {name=l43 lab=g1}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} -100 1300 0 0 {name=xgn4
W=w_gate_n
L=l_gate_n
body=vss
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=""
}
N -120 1300 -140 1300 {}
C {devices/lab_pin.sym} -140 1300 0 0 {name=l44 lab=en}
N -80 1240 -80 1270 {}
C {devices/lab_wire.sym} -80 1255 0 1 {name=l45 lab=g2}
N -80 1060 -80 1090 {}
N -80 1330 -80 1350 {}
C {devices/lab_pin.sym} -80 1350 1 0 {name=l46 lab=vss}
N 320 1060 500 1060 {}
C {devices/lab_wire.sym} 460 1060 0 0 {name=l47 lab=we_n}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 540 1010 0 0 {name=xgp3
W=w_gate_drive_p
L=l_gate_drive_p
body=vdd
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=""
}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 540 1110 0 0 {name=xgn3
W=w_gate_drive_n
L=l_gate_drive_n
body=vss
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=""
}
N 560 1040 560 1060 {}
N 560 1060 560 1080 {}
N 520 1010 500 1010 {}
N 500 1010 500 1060 {}
N 500 1060 500 1110 {}
N 500 1110 520 1110 {}
N 560 980 560 960 {}
C {devices/lab_pin.sym} 560 960 3 0 {name=l48 lab=vdd}
N 560 1140 560 1160 {}
C {devices/lab_pin.sym} 560 1160 1 0 {name=l49 lab=vss}
N 560 1060 620 1060 {}
C {devices/lab_pin.sym} 620 1060 0 1 {name=l50 lab=we}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 800 1000 0 0 {name=xhp1
W=w_gate_p
L=l_gate_p
body=vdd
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=""
}
N 780 1000 760 1000 {}
C {devices/lab_pin.sym} 760 1000 0 0 {name=l51 lab=ck}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1000 1000 0 0 {name=xhp2
W=w_gate_p
L=l_gate_p
body=vdd
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=""
}
N 980 1000 960 1000 {}
C {devices/lab_pin.sym} 960 1000 0 0 {name=l52 lab=preset_n}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 800 1120 0 0 {name=xhn1
W=w_gate_n
L=l_gate_n
body=vss
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=""
}
N 780 1120 760 1120 {}
C {devices/lab_pin.sym} 760 1120 0 0 {name=l53 lab=ck}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 800 1210 0 0 {name=xhn2
W=w_gate_n
L=l_gate_n
body=vss
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=""
}
N 780 1210 760 1210 {}
C {devices/lab_pin.sym} 760 1210 0 0 {name=l54 lab=preset_n}
N 820 970 820 950 {}
C {devices/lab_pin.sym} 820 950 3 0 {name=l55 lab=vdd}
N 1020 970 1020 950 {}
C {devices/lab_pin.sym} 1020 950 3 0 {name=l56 lab=vdd}
N 820 1030 820 1060 {}
N 1020 1030 1020 1060 {}
N 820 1060 1020 1060 {}
N 820 1060 820 1090 {}
N 820 1150 820 1180 {}
C {devices/lab_wire.sym} 820 1165 0 1 {name=l57 lab=h1}
N 820 1240 820 1260 {}
C {devices/lab_pin.sym} 820 1260 1 0 {name=l58 lab=vss}
N 1020 1060 1100 1060 {}
C {devices/lab_pin.sym} 1100 1060 0 1 {name=l59 lab=hg}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1300 1000 0 0 {name=xkp1
W=w_gate_p
L=l_gate_p
body=vdd
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=""
}
N 1280 1000 1260 1000 {}
C {devices/lab_pin.sym} 1260 1000 0 0 {name=l60 lab=we_n}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1500 1000 0 0 {name=xkp2
W=w_gate_p
L=l_gate_p
body=vdd
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=""
}
N 1480 1000 1460 1000 {}
C {devices/lab_pin.sym} 1460 1000 0 0 {name=l61 lab=preset_n}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1300 1120 0 0 {name=xkn1
W=w_gate_n
L=l_gate_n
body=vss
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=""
}
N 1280 1120 1260 1120 {}
C {devices/lab_pin.sym} 1260 1120 0 0 {name=l62 lab=we_n}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1300 1210 0 0 {name=xkn2
W=w_gate_n
L=l_gate_n
body=vss
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=""
}
N 1280 1210 1260 1210 {}
C {devices/lab_pin.sym} 1260 1210 0 0 {name=l63 lab=preset_n}
N 1320 970 1320 950 {}
C {devices/lab_pin.sym} 1320 950 3 0 {name=l64 lab=vdd}
N 1520 970 1520 950 {}
C {devices/lab_pin.sym} 1520 950 3 0 {name=l65 lab=vdd}
N 1320 1030 1320 1060 {}
N 1520 1030 1520 1060 {}
N 1320 1060 1520 1060 {}
N 1320 1060 1320 1090 {}
N 1320 1150 1320 1180 {}
C {devices/lab_wire.sym} 1320 1165 0 1 {name=l66 lab=k1}
N 1320 1240 1320 1260 {}
C {devices/lab_pin.sym} 1320 1260 1 0 {name=l67 lab=vss}
N 1520 1060 1600 1060 {}
C {devices/lab_pin.sym} 1600 1060 0 1 {name=l68 lab=htb}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1800 1000 0 0 {name=xqp1
W=w_gate_p
L=l_gate_p
body=vdd
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=""
}
N 1780 1000 1760 1000 {}
C {devices/lab_pin.sym} 1760 1000 0 0 {name=l69 lab=ckn}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 2000 1000 0 0 {name=xqp2
W=w_gate_p
L=l_gate_p
body=vdd
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=""
}
N 1980 1000 1960 1000 {}
C {devices/lab_pin.sym} 1960 1000 0 0 {name=l70 lab=preset_n}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1800 1120 0 0 {name=xqn1
W=w_gate_n
L=l_gate_n
body=vss
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=""
}
N 1780 1120 1760 1120 {}
C {devices/lab_pin.sym} 1760 1120 0 0 {name=l71 lab=ckn}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1800 1210 0 0 {name=xqn2
W=w_gate_n
L=l_gate_n
body=vss
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=""
}
N 1780 1210 1760 1210 {}
C {devices/lab_pin.sym} 1760 1210 0 0 {name=l72 lab=preset_n}
N 1820 970 1820 950 {}
C {devices/lab_pin.sym} 1820 950 3 0 {name=l73 lab=vdd}
N 2020 970 2020 950 {}
C {devices/lab_pin.sym} 2020 950 3 0 {name=l74 lab=vdd}
N 1820 1030 1820 1060 {}
N 2020 1030 2020 1060 {}
N 1820 1060 2020 1060 {}
N 1820 1060 1820 1090 {}
N 1820 1150 1820 1180 {}
C {devices/lab_wire.sym} 1820 1165 0 1 {name=l75 lab=q1}
N 1820 1240 1820 1260 {}
C {devices/lab_pin.sym} 1820 1260 1 0 {name=l76 lab=vss}
N 2020 1060 2100 1060 {}
C {devices/lab_pin.sym} 2100 1060 0 1 {name=l77 lab=pg}
C {devices/ipin.sym} -900 1300 0 0 {name=p6 lab=preset_n}
C {devices/ipin.sym} -900 1340 0 0 {name=p7 lab=en}
C {devices/opin.sym} -800 1400 0 0 {name=p8 lab=we}
C {devices/opin.sym} -800 1440 0 0 {name=p9 lab=we_n}
C {devices/iopin.sym} -900 1500 0 1 {name=p10 lab=vdd}
C {devices/iopin.sym} -900 1540 0 1 {name=p11 lab=vss}
T {Laid out by xschem/compose.py; change the script and run it again rather than editing this file.} -900 -760 0 0 0.25 0.25 {}
