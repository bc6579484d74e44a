* Three standard transmission gates between two low-threshold inverters

.option gmin=1e-15

* SUPPLY AND INPUT
vdd vdd 0 {vdd}
vin in 0 PWL(0 0 1.995u 0 2.005u {vdd} 21.995u {vdd} 22.005u 0)

* CHAIN
* The driver is low-threshold so that the pass devices, not the driver, set the rising edge.
xdriver in t0 vdd 0 inverter_low_threshold
xpass1 t0 t1 vdd 0 transmission_gate
xpass2 t1 t2 vdd 0 transmission_gate
xpass3 t2 t3 vdd 0 transmission_gate
xreceiver t3 out vdd 0 inverter_low_threshold
c0 t0 0 2f
c1 t1 0 2f
c2 t2 0 2f
c3 t3 0 2f
c4 out 0 5f

.control
set num_threads=1
tran 5n 42u 0 5n
echo edge in out > windows.txt
echo energy 1.5e-6 41.5e-6 1 >> windows.txt
echo held in_high 18e-6 21.9e-6 >> windows.txt
echo held in_low 38e-6 42e-6 >> windows.txt
.endc
.end
