* master write and preset against keeper and restore: DC currents of one master rail's paths

* MODELS
* make write-ratio fills in the library path, the corner section, the supply, the temperature
* and the device sizes from sizes/sar_register.toml.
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
* Select, master gate and hold device of one rail, gates at vdd, the master rail held at half
* the supply.
vdd vdd 0 {vdd}
vrail rail 0 {vdd/2}
xwrite1 rail vdd w1 0 sky130_fd_pr__nfet_01v8 @HOLD@
xwrite2 w1 vdd w2 0 sky130_fd_pr__nfet_01v8 @MASTER_GATE_N@
xwrite3 w2 vdd 0 0 sky130_fd_pr__nfet_01v8 @SELECT_N@

* KEEPER
* The four master_weak devices of one rail, gates at vss, feeding a node held at half the
* supply.
vkeep feed 0 {vdd/2}
xkeep1 vdd 0 k1 vdd sky130_fd_pr__pfet_01v8_lvt @MASTER_WEAK@
xkeep2 k1 0 k2 vdd sky130_fd_pr__pfet_01v8_lvt @MASTER_WEAK@
xkeep3 k2 0 k3 vdd sky130_fd_pr__pfet_01v8_lvt @MASTER_WEAK@
xkeep4 k3 0 feed vdd sky130_fd_pr__pfet_01v8_lvt @MASTER_WEAK@

* PRESET STACK
* The three preset_pull devices, gates at vdd, from a rail held at half the supply.
vpreset prail 0 {vdd/2}
xpreset1 prail vdd p1 0 sky130_fd_pr__nfet_01v8 @PRESET_PULL@
xpreset2 p1 vdd p2 0 sky130_fd_pr__nfet_01v8 @PRESET_PULL@
xpreset3 p2 vdd 0 0 sky130_fd_pr__nfet_01v8 @PRESET_PULL@

* RESTORE
* One master_restore device, gate at vss, feeding a node held at half the supply.
vrestore rfeed 0 {vdd/2}
xrestore vdd 0 rfeed vdd sky130_fd_pr__pfet_01v8_lvt @MASTER_RESTORE@

.control
set num_threads=1
op
let write_na = -i(vrail) * 1e9
let keeper_na = i(vkeep) * 1e9
let ratio = write_na / keeper_na
let preset_na = -i(vpreset) * 1e9
let restore_na = i(vrestore) * 1e9
let preset_keeper_ratio = preset_na / keeper_na
let preset_restore_ratio = preset_na / (keeper_na + restore_na)
print write_na keeper_na ratio preset_na restore_na preset_keeper_ratio preset_restore_ratio
.endc
.end
