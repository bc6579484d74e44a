* One register bit held in a fixed state, for the estimator tests

vdd vdd 0 {vdd}
vclk clk 0 0
vpre preset_n 0 0
vnz nz 0 {vdd}
vcmp cmp 0 0
vbup b_up 0 0
vbupn b_up_n 0 {vdd}

xdut clk preset_n nz cmp b_up b_up_n b b_n vdd 0 sar_bit
cb b 0 20f
cbn b_n 0 20f

.control
tran 5n 1u 0 5n
.endc
.end
