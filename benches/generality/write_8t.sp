* Write of an 8T storage pair through its standard NMOS access devices, from inverter drivers

.option gmin=1e-15

* SUPPLY AND CONTROLS
* The word line is high at the start, so that the operating point stores the zero on the
* bitlines. The data change at 2 us and 22 us, and the word line opens 3 us later, once the
* bitlines have settled. Each bitline has its own driver, so that the low side is always
* pulled down by an NMOS.
vdd vdd 0 {vdd}
vdata data 0 PWL(0 0 1.995u 0 2.005u {vdd} 21.995u {vdd} 22.005u 0)
vdata_n data_n 0 PWL(0 {vdd} 1.995u {vdd} 2.005u 0 21.995u 0 22.005u {vdd})
vword wwl 0 PWL(0 {vdd} 0.995u {vdd} 1.005u 0 4.995u 0 5.005u {vdd} 8.995u {vdd} 9.005u 0 24.995u 0
+ 25.005u {vdd} 28.995u {vdd} 29.005u 0)

* DRIVERS AND CELL
xdriver data_n wbl vdd 0 inverter_standard
xdriver_n data wblb vdd 0 inverter_standard
xcell wwl wbl wblb q qb vdd 0 write_8t_storage
cwbl wbl 0 5f
cwblb wblb 0 5f
cq q 0 1f
cqb qb 0 1f

.control
set num_threads=1
tran 5n 42u 0 5n
echo edge wwl q > windows.txt
echo edge wwl qb >> windows.txt
echo energy 1.5e-6 41.5e-6 1 >> windows.txt
echo held stored_one 18e-6 21.9e-6 >> windows.txt
echo held stored_zero 38e-6 42e-6 >> windows.txt
.endc
.end
