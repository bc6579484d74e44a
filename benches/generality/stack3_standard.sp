* Off stack of 3 standard NMOS across the supply, read at its operating point

.option gmin=1e-15

vdd vdd 0 {vdd}
xstack vdd 0 0 off_stack3_standard

.control
set num_threads=1
tran 5n 42u 0 5n
.endc
.end
