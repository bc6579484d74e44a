# select_p at w = 0.415 um, under the 0.42 um minimum width

[sar_bit.clock_n]
w = 2.0
l = 0.35

[sar_bit.clock_p]
w = 4.0
l = 0.5

[sar_bit.gate_n]
w = 2.0
l = 0.35

[sar_bit.gate_p]
w = 2.0
l = 0.75

[sar_bit.gate_drive_n]
w = 2.0
l = 0.35

[sar_bit.gate_drive_p]
w = 4.0
l = 0.75

[sar_bit.preset_pull]
w = 4.0
l = 0.35

[sar_bit.select_n]
w = 6.0
l = 0.35

[sar_bit.select_p]
w = 0.415
l = 0.35

[sar_bit.cmp_pull]
w = 6.0
l = 0.35

[sar_bit.master_gate_n]
w = 6.0
l = 0.35

[sar_bit.master_gate_p]
w = 0.42
l = 0.35

[sar_bit.hold]
w = 6.0
l = 0.35

[sar_bit.master_latch_n]
w = 0.42
l = 0.35

[sar_bit.master_latch_p]
w = 0.84
l = 0.5

[sar_bit.master_header]
w = 1.0
l = 0.5

[sar_bit.master_restore]
w = 1.0
l = 0.5

[sar_bit.master_weak]
w = 0.5
l = 1.0

[sar_bit.master_cut]
w = 1.0
l = 0.5

# Standard threshold, so that the restore turns on only once the written rail is near ground.
[sar_bit.restore_trigger]
w = 0.42
l = 0.35

[sar_bit.restore_enable]
w = 0.42
l = 0.35

# Slow rise of the restore gate, so that the restore runs on until the rail is full.
# Outside the swept lengths; the estimator reads it as four 1.0 um devices in series.
[sar_bit.master_delay_p]
w = 0.42
l = 4.0

[sar_bit.master_buffer_n]
w = 1.5
l = 0.35

[sar_bit.master_buffer_p]
w = 2.0
l = 0.5

[sar_bit.slave_gate_n]
w = 1.5
l = 0.35

[sar_bit.slave_gate_p]
w = 1.5
l = 0.5

[sar_bit.slave_latch_n]
w = 0.42
l = 0.35

[sar_bit.slave_latch_p]
w = 0.84
l = 0.5

[sar_bit.slave_footer]
w = 0.42
l = 0.35

[sar_bit.driver_n]
w = 1.5
l = 0.35

[sar_bit.driver_p]
w = 1.5
l = 0.5
