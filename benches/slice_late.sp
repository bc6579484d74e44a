* sar_bit late-comparator bench: the slice bench with cmp changing 70 ns after each falling edge

.option gmin=1e-15

* SUPPLY AND CLOCK
* Rising edges at 0.505 us + k us, falling edges at 1.005 us + k us (mid-swing).
vdd vdd 0 {vdd}
vclk clk 0 PULSE(0 {vdd} 0.5u 10n 10n 490n 1u)

* PRESET
* Low for the first two periods, released at a falling edge, and again for the
* last two periods so that the clear is also seen from a stored one.
vpre preset_n 0 PWL(0 0 2.000u 0 2.010u {vdd} 13.000u {vdd} 13.010u 0)

* CAPTURE SCHEDULE
* nz and b_up change 10 ns and cmp 70 ns after each falling edge, so the master first sees
* the old comparator value. Period k captures at 2.505 us + (k-1) us.
*   k   nz  cmp  b_up   capture
*   1   1   0    1      shift 1
*   2   1   1    0      cmp 1
*   3   1   0    0      cmp 0
*   4   1   0    0      shift 0
*   5   1   0    1      shift 1
*   6   0   0    0      hold 1
*   7   1   0    0      cmp 0
*   8   0   0    1      hold 0
*   9   1   1    0      shift 0
*  10   1   1    1      shift 1
*  11   1   1    0      cmp 1
vnz nz 0 PWL(0 {vdd} 7.010u {vdd} 7.020u 0 8.010u 0 8.020u {vdd} 9.010u {vdd} 9.020u 0 10.010u 0 10.020u {vdd})
vcmp cmp 0 PWL(0 0 3.070u 0 3.080u {vdd} 4.070u {vdd} 4.080u 0 10.070u 0 10.080u {vdd})
vbup b_up 0 PWL(0 0 2.010u 0 2.020u {vdd} 3.010u {vdd} 3.020u 0 6.010u 0 6.020u {vdd} 7.010u {vdd} 7.020u 0 9.010u 0 9.020u {vdd} 10.010u {vdd} 10.020u 0 11.010u 0 11.020u {vdd} 12.010u {vdd} 12.020u 0)
vbupn b_up_n 0 PWL(0 {vdd} 2.010u {vdd} 2.020u 0 3.010u 0 3.020u {vdd} 6.010u {vdd} 6.020u 0 7.010u 0 7.020u {vdd} 9.010u {vdd} 9.020u 0 10.010u 0 10.020u {vdd} 11.010u {vdd} 11.020u 0 12.010u 0 12.020u {vdd})

* DEVICE UNDER TEST
xdut clk preset_n nz cmp b_up b_up_n b b_n vdd 0 sar_bit
cb b 0 20f
cbn b_n 0 20f

.control
set num_threads=1
* The step stays at 1 ns. With 2 to 5 ns the late capture at ss, which the keeper alone
* finishes on a shallow slope, moved its slack by 1.9 to 5.4 ns against the 1 ns run.
tran 1n 15.2u 0 1n
wrdata slice.txt v(vdd) v(clk) v(preset_n) v(nz) v(cmp) v(b_up) v(b) v(b_n) v(xdut.xff.mt) v(xdut.xff.mf)
.endc
.end
