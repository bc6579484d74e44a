# seed 2 printed no preset_ns and seed 3 a preset that never settled
log = "slice_late tt_27c_0v55 vdd=0.55 mismatch: capture_ok=1, capture_ns=215.5..230.5(sigma 7.5), clock_to_q_ns=37.8..43.9(sigma 3.1), preset_ns=301.5..301.5(sigma 0)"

[[sample]]
seed = 1
post = "capture_ok = 1\ncapture_ns = 215.5\nclock_to_q_ns = 37.8\npreset_ns = 301.5\n"

[[sample]]
seed = 2
post = "capture_ok = 1\ncapture_ns = 230.5\nclock_to_q_ns = 43.9\n"

[[sample]]
seed = 3
post = "capture_ok = 1\ncapture_ns = 222\nclock_to_q_ns = 40.2\npreset_ns = inf\n"
