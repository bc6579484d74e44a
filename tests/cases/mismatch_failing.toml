# seed 3 captures wrong and its master never settles; seed 4 was voided by ngspice
log = "slice_late tt_27c_0v55 vdd=0.55 mismatch: 1 of 4 runs failed: ngspice: ERROR: fatal error in ngspice, exit(1); see build/mismatch/sim/spec/slice_late/tt_27c_0v55_vdd_0.55_sample_4/run.log"

[[sample]]
seed = 1
post = "capture_ok = 1\ncapture_ns = 215.5\nclock_to_q_ns = 37.8\npreset_ns = 301.5\n"

[[sample]]
seed = 2
post = "capture_ok = 1\ncapture_ns = 230.5\nclock_to_q_ns = 43.9\npreset_ns = 296\n"

[[sample]]
seed = 3
post = "capture_ok = 0\ncapture_ns = 500\npreset_ns = 310\n"

[[sample]]
seed = 4
