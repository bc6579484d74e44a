* sar_bit wiring as the extraction writes it, net pieces split at __
.subckt sar_bit clk preset_n nz cmp b_up b_up_n b b_n vdd vss
C0 xff_mt__1 vss 1f
C1 xff_mt__2 vss 2f
C2 xff_mt xff_mf 0.5f
C3 b vss 4f
.ends
