* Inverter chain of low-threshold devices, the delay constant of the estimator

.option gmin=1e-15

* SUPPLY AND INPUT
vdd vdd 0 {vdd}
vin in 0 PULSE(0 {vdd} 50n 10n 10n 490n 1u)

* CHAIN
* Seven inverters, each loaded by the next and by 10 fF of wiring.
.subckt inverter a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.5
xn y a vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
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
* The largest internal step is 0.2 ns, checked against a 1 ns run.
tran 0.2n 1.05u 0 0.2n
wrdata chain.txt v(in) v(n1) v(n2) v(n3) v(n4) v(n5) v(n6) v(n7)
.endc
.end
