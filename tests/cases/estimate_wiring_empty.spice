* sar_bit extracted without parasitics
.subckt sar_bit clk preset_n nz cmp b_up b_up_n b b_n vdd vss
xsel cmp b_up b_up_n b b_n xt xf vdd vss sar_select
xff clk preset_n nz xt xf b b_n vdd vss sar_dff
.ends
