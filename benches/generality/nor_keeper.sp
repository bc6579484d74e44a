* NOR node with its keeper, footer and narrow preset fingers, as a node of the z chain

.option gmin=1e-15

* SUPPLY AND CONTROLS
* Preset low until 2 us and again from 32 us. Input a0 rises at 22 us and pulls nz down
* through the footer; the others stay low.
vdd vdd 0 {vdd}
vpre preset_n 0 PWL(0 0 1.995u 0 2.005u {vdd} 31.995u {vdd} 32.005u 0)
va0 a0 0 PWL(0 0 21.995u 0 22.005u {vdd})

* NODE
xnode a0 0 0 0 preset_n nz z vdd 0 nor_keeper_node
cnz nz 0 8f
cz z 0 3f

.control
set num_threads=1
tran 5n 42u 0 5n
echo edge a0 nz > windows.txt
echo edge a0 z >> windows.txt
echo edge preset_n nz >> windows.txt
echo energy 1.5e-6 41.5e-6 1 >> windows.txt
echo held kept_high 18e-6 21.9e-6 >> windows.txt
echo held pulled_low 30e-6 31.9e-6 >> windows.txt
echo held preset 40e-6 42e-6 >> windows.txt
.endc
.end
