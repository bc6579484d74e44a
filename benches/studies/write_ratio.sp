* master write against keeper: DC currents of the write path and of one keeper stack

* MODELS
* make write-ratio fills in the library path, the corner section, the supply and the temperature.
.param mc_mm_switch=0 mc_pr_switch=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
.include @LIB@/continuous/parameters_fet_@CORNER@.spice
.include @LIB@/continuous/parameters_res_nom.spice
.include @LIB@/continuous/parameters_cap_nom.spice
.include @LIB@/continuous/models_global.spice
.include @LIB@/continuous/models_fet.spice
.include @LIB@/continuous/models_bjt.spice
.include @LIB@/continuous/models_diodes.spice
.include @LIB@/continuous/models_resistors.spice
.include @LIB@/continuous/models_capacitors.spice
.include @LIB@/corners/@CORNER@.spice
.include @LIB@/corners/@CORNER@/specialized_cells.spice
.include @LIB@/rescap/res_typical__cap_typical.spice
.include @LIB@/rescap/res_typical__cap_typical__lin.spice
.option gmin=1e-15
.temp @TEMP@
.param vdd=@VDD@

* WRITE PATH
* Select, master gate and hold device of one rail (groups select_n, master_gate_n and hold,
* 6/0.35 um each), gates at vdd, the master rail held at half the supply.
vdd vdd 0 {vdd}
vrail rail 0 {vdd/2}
xwrite1 rail vdd w1 0 sky130_fd_pr__nfet_01v8 w=6 l=0.35
xwrite2 w1 vdd w2 0 sky130_fd_pr__nfet_01v8 w=6 l=0.35
xwrite3 w2 vdd 0 0 sky130_fd_pr__nfet_01v8 w=6 l=0.35

* KEEPER
* The four master_weak devices of one rail (0.5/1.0 um), gates at vss, feeding a node held
* at half the supply.
vkeep feed 0 {vdd/2}
xkeep1 vdd 0 k1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1
xkeep2 k1 0 k2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1
xkeep3 k2 0 k3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1
xkeep4 k3 0 feed vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1

.control
set num_threads=1
op
let write_na = -i(vrail) * 1e9
let keeper_na = i(vkeep) * 1e9
let ratio = write_na / keeper_na
print write_na keeper_na ratio
.endc
.end
