* sar_bit_tiles: four abutting slices, written by python3 -m safnir.layout.tiles
.subckt sar_bit_tiles clk_0 preset_n_0 clk_1 preset_n_1 nz_0 cmp_0 b_up_0 b_up_n_0 b_0 b_n_0 nz_1 cmp_1 b_up_1 b_up_n_1 b_1 b_n_1 nz_2 cmp_2 b_up_2 b_up_n_2 b_2 b_n_2 nz_3 cmp_3 b_up_3 b_up_n_3 b_3 b_n_3 vdd vss
x0 clk_0 preset_n_0 nz_0 cmp_0 b_up_0 b_up_n_0 b_0 b_n_0 vdd vss sar_bit
x1 clk_0 preset_n_0 nz_1 cmp_1 b_up_1 b_up_n_1 b_1 b_n_1 vdd vss sar_bit_set
x2 clk_1 preset_n_1 nz_2 cmp_2 b_up_2 b_up_n_2 b_2 b_n_2 vdd vss sar_bit
x3 clk_1 preset_n_1 nz_3 cmp_3 b_up_3 b_up_n_3 b_3 b_n_3 vdd vss sar_bit_set
.ends
