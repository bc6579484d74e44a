# seed 26120090 lost the clear from a stored one, so b read 1 after the preset and its preset
# time is held to the whole 500 ns phase; the other two samples pass
log = "slice_late tt_27c_0v55 vdd=0.55 mismatch: capture_ok=0..1, capture_ns=205.5..215(sigma 4.8), clock_to_q_ns=38.1..41.6(sigma 1.8), preset_ns=298..500(sigma 116)"

[[sample]]
seed = 26120089
post = "capture_ok = 1\ncapture_ns = 205.5\nclock_to_q_ns = 38.1\npreset_ns = 298\n"

[[sample]]
seed = 26120090
post = "capture_ok = 0\ncapture_ns = 214.5\nclock_to_q_ns = 41.6\npreset_ns = 500\n"

[[sample]]
seed = 26120091
post = "capture_ok = 1\ncapture_ns = 215\nclock_to_q_ns = 40.3\npreset_ns = 300\n"
