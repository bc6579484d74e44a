* sar_bit held states for the leakage cross-check: each stored bit with the clock stopped low and high

.option gmin=1e-15

* Gear integration, because the trapezoidal rule rings on the supply current of a held state.
.option method=gear

* SUPPLY AND CLOCK
* A two-period preset with the clock running, released at the falling edge at 2.005 us. The
* capture of 1 at 2.505 us is followed by the clock stopped low to 23 us, high to 43 us, a
* capture of 0 at 43.5 us, the clock stopped high to 63.5 us and low to the end.
vdd vdd 0 {vdd}
vclk clk 0 PWL(0 0 0.500u 0 0.510u {vdd} 1.000u {vdd} 1.010u 0 1.500u 0 1.510u {vdd}
+ 2.000u {vdd} 2.010u 0 2.500u 0 2.510u {vdd} 3.000u {vdd} 3.010u 0
+ 23.000u 0 23.010u {vdd} 43.000u {vdd} 43.010u 0 43.500u 0 43.510u {vdd}
+ 63.500u {vdd} 63.510u 0)
vpre preset_n 0 PWL(0 0 2.000u 0 2.010u {vdd})

* INPUTS
*   rising edge (us)   cmp  b_up   capture
*   2.505              1    1      shift 1
*   23.005             1    0      cmp 1
*   43.505             0    0      cmp 0
vnz nz 0 {vdd}
vcmp cmp 0 PWL(0 {vdd} 43.010u {vdd} 43.020u 0)
vbup b_up 0 PWL(0 0 2.010u 0 2.020u {vdd} 3.010u {vdd} 3.020u 0)
vbupn b_up_n 0 PWL(0 {vdd} 2.010u {vdd} 2.020u 0 3.010u 0 3.020u {vdd})

* DEVICE UNDER TEST
xdut clk preset_n nz cmp b_up b_up_n b b_n vdd 0 sar_bit
cb b 0 20f
cbn b_n 0 20f

.control
set num_threads=1
* The largest internal step is 50 ns, checked against a 1 ns run.
tran 50n 83.6u 0 50n

* READ WINDOWS
* The last 2 us of each held state (name, start and stop in seconds)
echo one_clock_low 21e-6 23e-6 > standby_windows.txt
echo one_clock_high 41e-6 43e-6 >> standby_windows.txt
echo zero_clock_high 61.5e-6 63.5e-6 >> standby_windows.txt
echo zero_clock_low 81.5e-6 83.5e-6 >> standby_windows.txt

wrdata crosscheck_standby.txt v(vdd) i(vdd) v(clk) v(preset_n) v(nz) v(cmp) v(b_up) v(b) v(b_n)
.endc
.end
