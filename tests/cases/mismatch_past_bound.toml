# capture_ns mean 375.5 ns, sigma 10 ns, mean plus 4.5 sigma 420.5 ns, past the 420 ns of slice_late
log = "slice_late tt_27c_0v55 vdd=0.55 mismatch: capture_ok=1, capture_ns=365.5..385.5(sigma 10), clock_to_q_ns=40..40(sigma 0), preset_ns=300..300(sigma 0)"

[[sample]]
seed = 1
post = "capture_ok = 1\ncapture_ns = 365.5\nclock_to_q_ns = 40\npreset_ns = 300\n"

[[sample]]
seed = 2
post = "capture_ok = 1\ncapture_ns = 375.5\nclock_to_q_ns = 40\npreset_ns = 300\n"

[[sample]]
seed = 3
post = "capture_ok = 1\ncapture_ns = 385.5\nclock_to_q_ns = 40\npreset_ns = 300\n"
