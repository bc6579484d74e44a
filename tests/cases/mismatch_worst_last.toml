# the worst capture is in seed 2 and the worst preset in seed 1
log = "slice_late tt_27c_0v55 vdd=0.55 mismatch: capture_ok=1, capture_ns=220.5..230.5(sigma 7.07), clock_to_q_ns=40..40(sigma 0), preset_ns=300.5..310.5(sigma 7.07)"

[[sample]]
seed = 1
post = "capture_ok = 1\ncapture_ns = 220.5\nclock_to_q_ns = 40\npreset_ns = 310.5\n"

[[sample]]
seed = 2
post = "capture_ok = 1\ncapture_ns = 230.5\nclock_to_q_ns = 40\npreset_ns = 300.5\n"
