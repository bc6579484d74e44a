v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {D flip-flop: the master is transparent while clk is low and en and preset_n are high} -900 -1000 0 0 0.4 0.4 {}
T {Master, true rail (preset pulls it low; its keeper and restore are off during preset)} -900 -700 0 0 0.3 0.3 {}
T {Master, false rail} -900 200 0 0 0.3 0.3 {}
T {Clock and master-gate control} -900 880 0 0 0.3 0.3 {}
C {devices/ipin.sym} -1000 -150 0 0 {name=p1 lab=d}
C {sky130_fd_pr/nfet3_01v8.sym} -800 -200 0 0 {name=xmgt
W=w_master_gate_n
L=l_master_gate_n
body=vss
nf=1
mult=1
model=nfet_01v8
spiceprefix=""
}
C {sky130_fd_pr/pfet3_01v8.sym} -420 -200 2 0 {name=xmgpt
W=w_master_gate_p
L=l_master_gate_p
body=vdd
nf=1
mult=1
model=pfet_01v8
spiceprefix=""
}
N -780 -170 -780 -150 {}
N -440 -170 -440 -150 {}
N -780 -150 -440 -150 {}
N -780 -230 -780 -250 {}
N -440 -230 -440 -250 {}
N -780 -250 -440 -250 {}
N -820 -200 -840 -200 {}
C {devices/lab_pin.sym} -840 -200 0 0 {name=l1 lab=mg}
N -400 -200 -380 -200 {}
C {devices/lab_pin.sym} -380 -200 0 1 {name=l2 lab=ck}
N -1000 -150 -780 -150 {}
N -440 -250 400 -250 {}
C {devices/lab_wire.sym} -200 -250 0 0 {name=l3 lab=yt}
C {sky130_fd_pr/nfet3_01v8.sym} 380 -300 0 0 {name=xht
W=w_hold
L=l_hold
body=vss
nf=1
mult=1
model=nfet_01v8
spiceprefix=""
}
N 360 -300 340 -300 {}
C {devices/lab_pin.sym} 340 -300 0 0 {name=l4 lab=en}
N 400 -250 400 -270 {}
N 400 -330 400 -450 {}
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
C {devices/lab_pin.sym} 220 -350 1 0 {name=l5 lab=vss}
N 160 -450 140 -450 {}
C {devices/lab_pin.sym} 140 -450 0 0 {name=l6 lab=mf}
N 220 -450 400 -450 {}
C {devices/lab_wire.sym} 300 -450 0 0 {name=l7 lab=mt}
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
C {devices/lab_pin.sym} 660 -380 0 0 {name=l8 lab=hg}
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
C {devices/lab_pin.sym} 660 -290 0 0 {name=l9 lab=mgb}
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
C {devices/lab_pin.sym} 660 -200 0 0 {name=l10 lab=ckn}
N 720 -410 720 -450 {}
N 720 -350 720 -320 {}
C {devices/lab_wire.sym} 720 -335 0 1 {name=l11 lab=p1}
N 720 -260 720 -230 {}
C {devices/lab_wire.sym} 720 -245 0 1 {name=l12 lab=p2}
N 720 -170 720 -150 {}
C {devices/lab_pin.sym} 720 -150 1 0 {name=l13 lab=vss}
N 220 -530 220 -600 {}
N -80 -600 220 -600 {}
N 220 -600 520 -600 {}
C {devices/lab_wire.sym} 420 -600 0 0 {name=l14 lab=mvt}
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
C {devices/lab_pin.sym} -140 -680 0 0 {name=l15 lab=ckn}
N -80 -650 -80 -600 {}
N -80 -710 -80 -730 {}
C {devices/lab_pin.sym} -80 -730 3 0 {name=l16 lab=vdd}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 200 -680 0 0 {name=xmct
W=w_master_restore
L=l_master_restore
body=vdd
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=""
}
N 180 -680 160 -680 {}
C {devices/lab_pin.sym} 160 -680 0 0 {name=l17 lab=mtd}
N 220 -650 220 -600 {}
N 220 -710 220 -730 {}
C {devices/lab_pin.sym} 220 -730 3 0 {name=l18 lab=vdd}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 500 -680 0 0 {name=xmwt1
W=w_master_weak
L=l_master_weak
body=vdd
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=""
}
N 480 -680 460 -680 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 500 -780 0 0 {name=xmwt2
W=w_master_weak
L=l_master_weak
body=vdd
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=""
}
N 480 -780 460 -780 {}
N 460 -680 460 -780 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 500 -880 0 0 {name=xmwt3
W=w_master_weak
L=l_master_weak
body=vdd
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=""
}
N 480 -880 460 -880 {}
N 460 -780 460 -880 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 500 -980 0 0 {name=xmwt4
W=w_master_weak
L=l_master_weak
body=vdd
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=""
}
N 480 -980 460 -980 {}
N 460 -880 460 -980 {}
N 460 -680 460 -660 {}
C {devices/lab_pin.sym} 460 -660 1 0 {name=l19 lab=vss}
N 520 -650 520 -600 {}
N 520 -710 520 -750 {}
C {devices/lab_wire.sym} 520 -730 0 1 {name=l20 lab=wt1}
N 520 -810 520 -850 {}
C {devices/lab_wire.sym} 520 -830 0 1 {name=l21 lab=wt2}
N 520 -910 520 -950 {}
C {devices/lab_wire.sym} 520 -930 0 1 {name=l22 lab=wt3}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 500 -1080 0 0 {name=xmkt
W=w_master_cut
L=l_master_cut
body=vdd
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=""
}
N 480 -1080 460 -1080 {}
C {devices/lab_pin.sym} 460 -1080 0 0 {name=l23 lab=mgb}
N 520 -1010 520 -1050 {}
C {devices/lab_wire.sym} 520 -1030 0 1 {name=l24 lab=wt4}
N 520 -1110 520 -1130 {}
C {devices/lab_pin.sym} 520 -1130 3 0 {name=l25 lab=vdd}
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
C {devices/lab_pin.sym} 1020 -550 3 0 {name=l26 lab=vdd}
N 1020 -370 1020 -350 {}
C {devices/lab_pin.sym} 1020 -350 1 0 {name=l27 lab=vss}
N 1020 -450 1160 -450 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1260 -800 0 0 {name=xdtp
W=w_master_delay_p
L=l_master_delay_p
body=vdd
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=""
}
C {sky130_fd_pr/nfet3_01v8.sym} 1260 -700 0 0 {name=xdtn
W=w_restore_trigger
L=l_restore_trigger
body=vss
nf=1
mult=1
model=nfet_01v8
spiceprefix=""
}
N 1280 -770 1280 -750 {}
N 1280 -750 1280 -730 {}
N 1240 -800 1220 -800 {}
N 1220 -800 1220 -750 {}
N 1220 -750 1220 -700 {}
N 1220 -700 1240 -700 {}
N 1280 -830 1280 -850 {}
C {devices/lab_pin.sym} 1280 -850 3 0 {name=l28 lab=vdd}
N 1280 -670 1280 -640 {}
C {devices/lab_wire.sym} 1280 -655 0 1 {name=l29 lab=te}
C {sky130_fd_pr/nfet3_01v8.sym} 1260 -610 0 0 {name=xdte
W=w_restore_enable
L=l_restore_enable
body=vss
nf=1
mult=1
model=nfet_01v8
spiceprefix=""
}
N 1240 -610 1220 -610 {}
C {devices/lab_pin.sym} 1220 -610 0 0 {name=l30 lab=preset_n}
N 1280 -580 1280 -560 {}
C {devices/lab_pin.sym} 1280 -560 1 0 {name=l31 lab=vss}
N 1160 -450 1160 -750 {}
N 1160 -750 1220 -750 {}
N 1280 -750 1320 -750 {}
C {devices/lab_pin.sym} 1320 -750 0 1 {name=l32 lab=mtd}
C {devices/lab_wire.sym} 1400 -450 0 0 {name=l33 lab=mfb}
C {devices/ipin.sym} -1000 750 0 0 {name=p2 lab=d_n}
C {sky130_fd_pr/nfet3_01v8.sym} -800 700 0 0 {name=xmgf
W=w_master_gate_n
L=l_master_gate_n
body=vss
nf=1
mult=1
model=nfet_01v8
spiceprefix=""
}
C {sky130_fd_pr/pfet3_01v8.sym} -420 700 2 0 {name=xmgpf
W=w_master_gate_p
L=l_master_gate_p
body=vdd
nf=1
mult=1
model=pfet_01v8
spiceprefix=""
}
N -780 730 -780 750 {}
N -440 730 -440 750 {}
N -780 750 -440 750 {}
N -780 670 -780 650 {}
N -440 670 -440 650 {}
N -780 650 -440 650 {}
N -820 700 -840 700 {}
C {devices/lab_pin.sym} -840 700 0 0 {name=l34 lab=mg}
N -400 700 -380 700 {}
C {devices/lab_pin.sym} -380 700 0 1 {name=l35 lab=ck}
N -1000 750 -780 750 {}
N -440 650 400 650 {}
C {devices/lab_wire.sym} -200 650 0 0 {name=l36 lab=yf}
C {sky130_fd_pr/nfet3_01v8.sym} 380 600 0 0 {name=xhf
W=w_hold
L=l_hold
body=vss
nf=1
mult=1
model=nfet_01v8
spiceprefix=""
}
N 360 600 340 600 {}
C {devices/lab_pin.sym} 340 600 0 0 {name=l37 lab=en}
N 400 650 400 630 {}
N 400 570 400 450 {}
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
C {devices/lab_pin.sym} 220 550 1 0 {name=l38 lab=vss}
N 160 450 140 450 {}
C {devices/lab_pin.sym} 140 450 0 0 {name=l39 lab=mt}
N 220 450 400 450 {}
C {devices/lab_wire.sym} 300 450 0 0 {name=l40 lab=mf}
N 400 450 960 450 {}
N 220 370 220 300 {}
N -80 300 220 300 {}
N 220 300 520 300 {}
C {devices/lab_wire.sym} 420 300 0 0 {name=l41 lab=mvf}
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
C {devices/lab_pin.sym} -140 220 0 0 {name=l42 lab=ckn}
N -80 250 -80 300 {}
N -80 190 -80 170 {}
C {devices/lab_pin.sym} -80 170 3 0 {name=l43 lab=vdd}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 200 220 0 0 {name=xmcf
W=w_master_restore
L=l_master_restore
body=vdd
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=""
}
N 180 220 160 220 {}
C {devices/lab_pin.sym} 160 220 0 0 {name=l44 lab=mfd}
N 220 250 220 300 {}
N 220 190 220 170 {}
C {devices/lab_pin.sym} 220 170 3 0 {name=l45 lab=vdd}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 500 220 0 0 {name=xmwf1
W=w_master_weak
L=l_master_weak
body=vdd
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=""
}
N 480 220 460 220 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 500 120 0 0 {name=xmwf2
W=w_master_weak
L=l_master_weak
body=vdd
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=""
}
N 480 120 460 120 {}
N 460 220 460 120 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 500 20 0 0 {name=xmwf3
W=w_master_weak
L=l_master_weak
body=vdd
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=""
}
N 480 20 460 20 {}
N 460 120 460 20 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 500 -80 0 0 {name=xmwf4
W=w_master_weak
L=l_master_weak
body=vdd
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=""
}
N 480 -80 460 -80 {}
N 460 20 460 -80 {}
N 460 220 460 240 {}
C {devices/lab_pin.sym} 460 240 1 0 {name=l46 lab=vss}
N 520 250 520 300 {}
N 520 190 520 150 {}
C {devices/lab_wire.sym} 520 170 0 1 {name=l47 lab=wf1}
N 520 90 520 50 {}
C {devices/lab_wire.sym} 520 70 0 1 {name=l48 lab=wf2}
N 520 -10 520 -50 {}
C {devices/lab_wire.sym} 520 -30 0 1 {name=l49 lab=wf3}
N 520 -110 520 -130 {}
C {devices/lab_pin.sym} 520 -130 3 0 {name=l50 lab=vdd}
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
C {devices/lab_pin.sym} 1020 350 3 0 {name=l51 lab=vdd}
N 1020 530 1020 550 {}
C {devices/lab_pin.sym} 1020 550 1 0 {name=l52 lab=vss}
N 1020 450 1160 450 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1260 100 0 0 {name=xdfp
W=w_master_delay_p
L=l_master_delay_p
body=vdd
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=""
}
C {sky130_fd_pr/nfet3_01v8.sym} 1260 200 0 0 {name=xdfn
W=w_restore_trigger
L=l_restore_trigger
body=vss
nf=1
mult=1
model=nfet_01v8
spiceprefix=""
}
N 1280 130 1280 150 {}
N 1280 150 1280 170 {}
N 1240 100 1220 100 {}
N 1220 100 1220 150 {}
N 1220 150 1220 200 {}
N 1220 200 1240 200 {}
N 1280 70 1280 50 {}
C {devices/lab_pin.sym} 1280 50 3 0 {name=l53 lab=vdd}
N 1280 230 1280 250 {}
C {devices/lab_pin.sym} 1280 250 1 0 {name=l54 lab=vss}
N 1160 450 1160 150 {}
N 1160 150 1220 150 {}
N 1280 150 1320 150 {}
C {devices/lab_pin.sym} 1320 150 0 1 {name=l55 lab=mfd}
C {devices/lab_wire.sym} 1400 450 0 0 {name=l56 lab=mtb}
N 1160 -450 1600 -450 {}
N 1600 -450 1600 -60 {}
N 1600 -60 1710 -60 {}
N 1160 450 1640 450 {}
N 1640 450 1640 60 {}
N 1640 60 1710 60 {}
C {sar_slave.sym} 1800 0 0 0 {name=xslave}
N 1710 -20 1690 -20 {}
C {devices/lab_pin.sym} 1690 -20 0 0 {name=l57 lab=ck}
N 1710 20 1690 20 {}
C {devices/lab_pin.sym} 1690 20 0 0 {name=l58 lab=ckn}
N 1800 -130 1800 -150 {}
C {devices/lab_pin.sym} 1800 -150 3 0 {name=l59 lab=vdd}
N 1800 130 1800 150 {}
C {devices/lab_pin.sym} 1800 150 1 0 {name=l60 lab=vss}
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
C {devices/lab_pin.sym} -680 950 3 0 {name=l61 lab=vdd}
N -680 1130 -680 1150 {}
C {devices/lab_pin.sym} -680 1150 1 0 {name=l62 lab=vss}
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
C {devices/lab_pin.sym} -440 950 3 0 {name=l63 lab=vdd}
N -440 1130 -440 1150 {}
C {devices/lab_pin.sym} -440 1150 1 0 {name=l64 lab=vss}
N -680 1050 -500 1050 {}
C {devices/lab_wire.sym} -600 1050 0 0 {name=l65 lab=ckn}
N -440 1050 -380 1050 {}
C {devices/lab_pin.sym} -380 1050 0 1 {name=l66 lab=ck}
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
C {devices/lab_pin.sym} -140 1000 0 0 {name=l67 lab=ckn}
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
C {devices/lab_pin.sym} 60 1000 0 0 {name=l68 lab=preset_n}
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
C {devices/lab_pin.sym} -140 1120 0 0 {name=l69 lab=ckn}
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
C {devices/lab_pin.sym} -140 1210 0 0 {name=l70 lab=preset_n}
N -80 970 -80 950 {}
C {devices/lab_pin.sym} -80 950 3 0 {name=l71 lab=vdd}
N 120 970 120 950 {}
C {devices/lab_pin.sym} 120 950 3 0 {name=l72 lab=vdd}
N -80 1030 -80 1060 {}
N 120 1030 120 1060 {}
N -80 1060 120 1060 {}
N -80 1060 -80 1090 {}
N -80 1150 -80 1180 {}
C {devices/lab_wire.sym} -80 1165 0 1 {name=l73 lab=g1}
N -80 1240 -80 1260 {}
C {devices/lab_pin.sym} -80 1260 1 0 {name=l74 lab=vss}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 600 1000 0 0 {name=xhp1
W=w_gate_p
L=l_gate_p
body=vdd
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=""
}
N 580 1000 560 1000 {}
C {devices/lab_pin.sym} 560 1000 0 0 {name=l75 lab=ck}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 800 1000 0 0 {name=xhp2
W=w_gate_p
L=l_gate_p
body=vdd
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=""
}
N 780 1000 760 1000 {}
C {devices/lab_pin.sym} 760 1000 0 0 {name=l76 lab=preset_n}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 600 1120 0 0 {name=xhn1
W=w_gate_n
L=l_gate_n
body=vss
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=""
}
N 580 1120 560 1120 {}
C {devices/lab_pin.sym} 560 1120 0 0 {name=l77 lab=ck}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 600 1210 0 0 {name=xhn2
W=w_gate_n
L=l_gate_n
body=vss
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=""
}
N 580 1210 560 1210 {}
C {devices/lab_pin.sym} 560 1210 0 0 {name=l78 lab=preset_n}
N 620 970 620 950 {}
C {devices/lab_pin.sym} 620 950 3 0 {name=l79 lab=vdd}
N 820 970 820 950 {}
C {devices/lab_pin.sym} 820 950 3 0 {name=l80 lab=vdd}
N 620 1030 620 1060 {}
N 820 1030 820 1060 {}
N 620 1060 820 1060 {}
N 620 1060 620 1090 {}
N 620 1150 620 1180 {}
C {devices/lab_wire.sym} 620 1165 0 1 {name=l81 lab=h1}
N 620 1240 620 1260 {}
C {devices/lab_pin.sym} 620 1260 1 0 {name=l82 lab=vss}
N 120 1060 300 1060 {}
C {devices/lab_wire.sym} 200 1060 0 0 {name=l83 lab=mgb}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 340 1010 0 0 {name=xgp3
W=w_gate_drive_p
L=l_gate_drive_p
body=vdd
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=""
}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 340 1110 0 0 {name=xgn3
W=w_gate_drive_n
L=l_gate_drive_n
body=vss
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=""
}
N 360 1040 360 1060 {}
N 360 1060 360 1080 {}
N 320 1010 300 1010 {}
N 300 1010 300 1060 {}
N 300 1060 300 1110 {}
N 300 1110 320 1110 {}
N 360 980 360 960 {}
C {devices/lab_pin.sym} 360 960 3 0 {name=l84 lab=vdd}
N 360 1140 360 1160 {}
C {devices/lab_pin.sym} 360 1160 1 0 {name=l85 lab=vss}
N 360 1060 420 1060 {}
C {devices/lab_pin.sym} 420 1060 0 1 {name=l86 lab=mg}
N 820 1060 900 1060 {}
C {devices/lab_pin.sym} 900 1060 0 1 {name=l87 lab=hg}
C {devices/ipin.sym} -900 1300 0 0 {name=p6 lab=preset_n}
C {devices/ipin.sym} -900 1340 0 0 {name=p7 lab=en}
C {devices/iopin.sym} -900 1400 0 1 {name=p8 lab=vdd}
C {devices/iopin.sym} -900 1440 0 1 {name=p9 lab=vss}
T {Laid out by xschem/compose.py; change the script and run it again rather than editing this file.} -900 -960 0 0 0.25 0.25 {}
