* GATES
.subckt inverter_standard a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35
.ends

.subckt inverter_low_threshold a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5
xn y a vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
.ends

.subckt nand_standard a b y vdd vss
xpa1 y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35
xpa2 y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35
xpb1 y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35
xpb2 y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35
xna y a middle vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35
xnb middle b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35
.ends

.subckt nand_low_threshold a b y vdd vss
xpa y a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5
xpb y b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5
xna y a middle vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
xnb middle b vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
.ends

.subckt nor_standard a b y vdd vss
xpa1 y a middle vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35
xpa2 y a middle vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35
xpa3 y a middle vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35
xpa4 y a middle vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35
xpb1 middle b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35
xpb2 middle b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35
xpb3 middle b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35
xpb4 middle b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35
xna y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35
.ends

.subckt nor_low_threshold a b y vdd vss
xpa y a middle vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
xpb middle b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
xna y a vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
xnb y b vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
.ends

.subckt transmission_gate a y vdd vss
xn a vdd y vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35
xp a vss y vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35
.ends

* READ BITLINE
.subckt read_stack bitline word stored vss
xnw bitline word middle vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35
xns middle stored vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35
.ends

.subckt bitline_precharge pre_n bitline vdd
xp1 bitline pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35
xp2 bitline pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35
.ends

* 8T STORAGE AND WRITE PORT
.subckt write_8t_storage wwl wbl wblb q qb vdd vss
xinverter q qb vdd vss inverter_standard
xinverter_back qb q vdd vss inverter_standard
xnq wbl wwl q vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35
xnqb wblb wwl qb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35
.ends

* NOR NODE WITH KEEPER
.subckt nor_keeper_node a0 a1 a2 a3 preset_n nz z vdd vss
xn0 nz a0 foot vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35
xn1 nz a1 foot vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35
xn2 nz a2 foot vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35
xn3 nz a3 foot vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35
xfooter foot preset_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35
xpreset1 nz preset_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35
xpreset2 nz preset_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35
xpreset3 nz preset_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35
xpreset4 nz preset_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35
xpreset5 nz preset_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35
xpreset6 nz preset_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35
xpreset7 nz preset_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35
xpreset8 nz preset_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35
xkeeper nz z vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35
xinverter nz z vdd vss inverter_standard
.ends

* OFF STACKS
.subckt off_stack2_standard top gate vss
xn1 top gate middle1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35
xn2 middle1 gate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35
.ends

.subckt off_stack3_standard top gate vss
xn1 top gate middle1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35
xn2 middle1 gate middle2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35
xn3 middle2 gate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35
.ends

.subckt off_stack4_standard top gate vss
xn1 top gate middle1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35
xn2 middle1 gate middle2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35
xn3 middle2 gate middle3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35
xn4 middle3 gate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35
.ends

.subckt off_stack2_low_threshold top gate vss
xn1 top gate middle1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
xn2 middle1 gate vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
.ends

.subckt off_stack3_low_threshold top gate vss
xn1 top gate middle1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
xn2 middle1 gate middle2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
xn3 middle2 gate vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
.ends

.subckt off_stack4_low_threshold top gate vss
xn1 top gate middle1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
xn2 middle1 gate middle2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
xn3 middle2 gate middle3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
xn4 middle3 gate vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
.ends

* THE SET AS ONE CELL
* signoff/estimator.toml names this cell, so that signoff hands every cell above to the
* bench as one netlist. No deck instantiates it, and each instance has nets of its own.
.subckt generality_cells vdd vss
xinverter_standard inverter_standard_a inverter_standard_y vdd vss inverter_standard
xinverter_low_threshold inverter_low_threshold_a inverter_low_threshold_y vdd vss inverter_low_threshold
xnand_standard nand_standard_a nand_standard_b nand_standard_y vdd vss nand_standard
xnand_low_threshold nand_low_threshold_a nand_low_threshold_b nand_low_threshold_y vdd vss nand_low_threshold
xnor_standard nor_standard_a nor_standard_b nor_standard_y vdd vss nor_standard
xnor_low_threshold nor_low_threshold_a nor_low_threshold_b nor_low_threshold_y vdd vss nor_low_threshold
xtransmission_gate transmission_gate_a transmission_gate_y vdd vss transmission_gate
xread_stack read_stack_bitline read_stack_word read_stack_stored vss read_stack
xbitline_precharge bitline_precharge_pre_n bitline_precharge_bitline vdd bitline_precharge
xwrite_8t_storage write_8t_storage_wwl write_8t_storage_wbl write_8t_storage_wblb write_8t_storage_q write_8t_storage_qb vdd vss write_8t_storage
xnor_keeper_node nor_keeper_node_a0 nor_keeper_node_a1 nor_keeper_node_a2 nor_keeper_node_a3 nor_keeper_node_preset_n nor_keeper_node_nz nor_keeper_node_z vdd vss nor_keeper_node
xoff_stack2_standard off_stack2_standard_top off_stack2_standard_gate vss off_stack2_standard
xoff_stack2_low_threshold off_stack2_low_threshold_top off_stack2_low_threshold_gate vss off_stack2_low_threshold
xoff_stack3_standard off_stack3_standard_top off_stack3_standard_gate vss off_stack3_standard
xoff_stack3_low_threshold off_stack3_low_threshold_top off_stack3_low_threshold_gate vss off_stack3_low_threshold
xoff_stack4_standard off_stack4_standard_top off_stack4_standard_gate vss off_stack4_standard
xoff_stack4_low_threshold off_stack4_low_threshold_top off_stack4_low_threshold_gate vss off_stack4_low_threshold
.ends
