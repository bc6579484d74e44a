* Inverter chain of standard devices, the delay constant of the estimator

.option gmin=1e-15

* SUPPLY AND INPUT
vdd vdd 0 {vdd}
vin in 0 PULSE(0 {vdd} 50n 10n 10n 24990n 50u)

* CHAIN
* Seven inverters, each loaded by the next and by 10 fF of wiring. The standard PMOS is
* drawn as four fingers of 0.42 um, the width at which it carries most current per um.
.subckt inverter a y vdd vss
xp1 y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35
xp2 y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35
xp3 y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35
xp4 y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35
.ends

x1 in n1 vdd 0 inverter
x2 n1 n2 vdd 0 inverter
x3 n2 n3 vdd 0 inverter
x4 n3 n4 vdd 0 inverter
x5 n4 n5 vdd 0 inverter
x6 n5 n6 vdd 0 inverter
x7 n6 n7 vdd 0 inverter
c1 n1 0 10f
c2 n2 0 10f
c3 n3 0 10f
c4 n4 0 10f
c5 n5 0 10f
c6 n6 0 10f
c7 n7 0 10f

.control
set num_threads=1
* The largest internal step is 10 ns, checked against a 1 ns run.
tran 10n 50.05u 0 10n
wrdata chain.txt v(in) v(n1) v(n2) v(n3) v(n4) v(n5) v(n6) v(n7)
.endc
.end
