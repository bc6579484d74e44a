* inverter, transmission gate and cross-coupled latch with set and reset
.subckt layout_mix a en enb q qb s r vdd vss
XMNI y a vss vss sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.35
XMPI y a vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1.68 L=0.35
XMNT q en y vss sky130_fd_pr__nfet_01v8 W=1 L=0.5
XMPT q enb y vdd sky130_fd_pr__pfet_01v8 W=2 L=0.5
XMN1 q qb vss vss sky130_fd_pr__nfet_01v8_lvt W=0.64 L=0.35
XMN2 qb q vss vss sky130_fd_pr__nfet_01v8_lvt W=0.64 L=0.35
XMP1 q qb vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1
XMP2 qb q vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1
XMS qb s vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.35
XMR q r vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.35
.ends
