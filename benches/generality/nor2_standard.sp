* NOR2 chain of standard devices, the switching input alternating between the outer and inner PMOS

.option gmin=1e-15

* SUPPLY AND INPUT
vdd vdd 0 {vdd}
vin in 0 PWL(0 0 1.995u 0 2.005u {vdd} 21.995u {vdd} 22.005u 0)

* CHAIN
x1 in 0 n1 vdd 0 nor_standard
x2 0 n1 n2 vdd 0 nor_standard
x3 n2 0 n3 vdd 0 nor_standard
x4 0 n3 out vdd 0 nor_standard
c1 n1 0 5f
c2 n2 0 5f
c3 n3 0 5f
c4 out 0 10f

.control
set num_threads=1
tran 5n 42u 0 5n
echo edge in out > windows.txt
echo energy 1.5e-6 41.5e-6 1 >> windows.txt
echo held in_high 18e-6 21.9e-6 >> windows.txt
echo held in_low 38e-6 42e-6 >> windows.txt
.endc
.end
