* Read bitline of eight 8T read ports, precharged and discharged through the two-high stack of row 0

.option gmin=1e-15

* SUPPLY AND CONTROLS
* Row 0 stores a one and is read at 2 us. Rows 1 to 7 are unselected, four storing ones and
* three zeros, so that the bitline also sees both kinds of off stack.
vdd vdd 0 {vdd}
vpre pre_n 0 PWL(0 0 1.495u 0 1.505u {vdd} 21.995u {vdd} 22.005u 0)
vword word0 0 PWL(0 0 1.995u 0 2.005u {vdd} 19.995u {vdd} 20.005u 0)

* BITLINE
xprecharge pre_n bitline vdd bitline_precharge
xrow0 bitline word0 vdd 0 read_stack
xrow1 bitline 0 vdd 0 read_stack
xrow2 bitline 0 0 0 read_stack
xrow3 bitline 0 vdd 0 read_stack
xrow4 bitline 0 0 0 read_stack
xrow5 bitline 0 vdd 0 read_stack
xrow6 bitline 0 0 0 read_stack
xrow7 bitline 0 vdd 0 read_stack
xsense bitline out vdd 0 inverter_standard
cbitline bitline 0 12f
cout out 0 3f

.control
set num_threads=1
tran 5n 42u 0 5n
echo edge word0 bitline > windows.txt
echo edge pre_n bitline >> windows.txt
echo energy 1e-6 41e-6 1 >> windows.txt
echo held read_one 18e-6 19.9e-6 >> windows.txt
echo held precharged 38e-6 42e-6 >> windows.txt
.endc
.end
