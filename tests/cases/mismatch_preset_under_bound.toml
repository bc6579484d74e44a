# preset_ns mean 434.5 ns, sigma 10 ns, mean plus 4.5 sigma 479.5 ns, under 480 ns
log = "slice_late tt_27c_0v55 vdd=0.55 mismatch: capture_ok=1, capture_ns=210..210(sigma 0), clock_to_q_ns=40..40(sigma 0), preset_ns=424.5..444.5(sigma 10)"

[[sample]]
seed = 1
post = "capture_ok = 1\ncapture_ns = 210\nclock_to_q_ns = 40\npreset_ns = 444.5\n"

[[sample]]
seed = 2
post = "capture_ok = 1\ncapture_ns = 210\nclock_to_q_ns = 40\npreset_ns = 424.5\n"

[[sample]]
seed = 3
post = "capture_ok = 1\ncapture_ns = 210\nclock_to_q_ns = 40\npreset_ns = 434.5\n"
