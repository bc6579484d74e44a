* Bench whose title line, control section and end are dropped

.option gmin=1e-15
vdd vdd 0 {vdd}
.subckt inverter a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35
.ends

.control
set num_threads=1
tran 5n 15.2u 0 5n
wrdata slice.txt v(clk) v(b)
.endc
.end
