# capture_ns of seed 2 is written with a digit separator, which float() alone would read as 301
log = "slice_late tt_27c_0v55 vdd=0.55 mismatch: capture_ok=1, capture_ns=215.5..230.5(sigma 10.6), clock_to_q_ns=37.8..43.9(sigma 4.3), preset_ns=296..301.5(sigma 3.9)"

[[sample]]
seed = 1
post = "capture_ok = 1\ncapture_ns = 215.5\nclock_to_q_ns = 37.8\npreset_ns = 301.5\n"

[[sample]]
seed = 2
post = "capture_ok = 1\ncapture_ns = 3_01\nclock_to_q_ns = 43.9\npreset_ns = 296\n"
