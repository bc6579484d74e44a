# mean 210 ns, sigma 10 ns, mean plus 4.5 sigma 255 ns
log = "slice_late tt_27c_0v55 vdd=0.55 mismatch: capture_ok=1, capture_ns=200..220(sigma 10), clock_to_q_ns=38..42(sigma 2)"

[[sample]]
seed = 1
post = "capture_ok = 1\ncapture_ns = 200\nclock_to_q_ns = 40\n"

[[sample]]
seed = 2
post = "capture_ok = 1\ncapture_ns = 210\nclock_to_q_ns = 38\n"

[[sample]]
seed = 3
post = "capture_ok = 1\ncapture_ns = 220\nclock_to_q_ns = 42\n"
