* sar_bit standby bench: supply current with the clock stopped, after power-up, with each stored bit and under preset

.option gmin=1e-15

* Gear integration, because the trapezoidal rule rings by about 50 nA from step to step
* on the supply current of a held state, and the mean of a short window then depends on
* where it starts.
.option method=gear

* SUPPLY
* The deck starts from the operating point at t = 0, with vdd and every input at 0 V.
* vdd and the inputs that start high ramp to full level over 8 us. The power-up state
* depends on the ramp. With nz high and b_up low, the first sar_bit came up with its master
* half-written at tt for ramps of 6 us and longer and at ff for ramps up to 10 us, and
* 8 us lies in both ranges.
vdd vdd 0 PWL(0 0 8u {vdd})

* CLOCK
* Stopped low to 35 us and high to 60 us after power-up. A two-period preset and the
* captures of 1 and 0 follow, and the clock stops low at 64 us and high at 88 us. After
* the capture of 1 it stops low at 114 us and high at 138 us. It stops low again at
* 163 us for the comparator moves, then runs two periods from 192 us to capture 1 again
* and stops high at 194 us for the preset.
vclk clk 0 PWL(0 0 35.000u 0 35.010u {vdd}
+ 60.000u {vdd} 60.010u 0 60.500u 0 60.510u {vdd} 61.000u {vdd} 61.010u 0 61.500u 0 61.510u {vdd}
+ 62.000u {vdd} 62.010u 0 62.500u 0 62.510u {vdd} 63.000u {vdd} 63.010u 0 63.500u 0 63.510u {vdd}
+ 64.000u {vdd} 64.010u 0 88.000u 0 88.010u {vdd}
+ 113.000u {vdd} 113.010u 0 113.500u 0 113.510u {vdd} 114.000u {vdd} 114.010u 0 138.000u 0 138.010u {vdd}
+ 163.000u {vdd} 163.010u 0
+ 192.000u 0 192.010u {vdd} 192.500u {vdd} 192.510u 0 193.000u 0 193.010u {vdd} 193.500u {vdd} 193.510u 0
+ 194.000u 0 194.010u {vdd})

* PRESET
* High from power-up. Low for the two periods from 60 us, released at a falling edge,
* and low again from 195 us with the clock stopped high.
vpre preset_n 0 PWL(0 0 8u {vdd} 60.010u {vdd} 60.020u 0 62.000u 0 62.010u {vdd} 195.000u {vdd} 195.010u 0)

* INPUTS
* nz stays high, so every capture takes cmp or b_up. Inputs change 10 ns after a falling edge.
*   rising edge (us)   cmp  b_up   capture
*   62.5               0    1      shift 1
*   63.5               0    0      cmp 0
*   88.0               0    0      shift 0
*   113.5              1    1      shift 1
*   138.0              1    1      cmp 1
*   192.0 to 194.0     1    1      cmp 1 or shift 1
* cmp rises together with b_up at 113 us, while b is clear and the comparator path is off,
* so that the master never sees the old cmp when it opens with b set. With b set and the
* clock stopped low, cmp falls at 165 us and rises again at 167 us.
vnz nz 0 PWL(0 0 8u {vdd})
vcmp cmp 0 PWL(0 0 113.010u 0 113.020u {vdd} 165.000u {vdd} 165.010u 0 167.000u 0 167.010u {vdd})
vbup b_up 0 PWL(0 0 62.010u 0 62.020u {vdd} 63.010u {vdd} 63.020u 0 113.010u 0 113.020u {vdd})
vbupn b_up_n 0 PWL(0 0 8u {vdd} 62.010u {vdd} 62.020u 0 63.010u 0 63.020u {vdd} 113.010u {vdd} 113.020u 0)

* DEVICE UNDER TEST
xdut clk preset_n nz cmp b_up b_up_n b b_n vdd 0 sar_bit
cb b 0 20f
cbn b_n 0 20f

.control
set num_threads=1
* The largest internal step is 50 ns, checked against a 1 ns run.
tran 50n 220u 0 50n

* READ WINDOWS
* The last 2 us of each held state (name, start and stop in seconds)
echo powerup_clock_low 33e-6 35e-6 > standby_windows.txt
echo powerup_clock_high 58e-6 60e-6 >> standby_windows.txt
echo zero_clock_low 86e-6 88e-6 >> standby_windows.txt
echo zero_clock_high 111e-6 113e-6 >> standby_windows.txt
echo one_clock_low 136e-6 138e-6 >> standby_windows.txt
echo one_clock_high 161e-6 163e-6 >> standby_windows.txt
echo cmp_moved_clock_low 190e-6 192e-6 >> standby_windows.txt
echo preset_clock_high 218e-6 220e-6 >> standby_windows.txt

wrdata slice_standby.txt v(vdd) i(vdd) v(clk) v(preset_n) v(nz) v(cmp) v(b_up) v(b) v(b_n) v(xdut.xff.mt) v(xdut.xff.mf)
.endc
.end
