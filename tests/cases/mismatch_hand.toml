# capture_ns 200, 210 and 220 ns: mean 210 ns, sigma sqrt((100 + 0 + 100) / 2) = 10 ns,
# mean plus 4.5 sigma 210 + 45 = 255 ns, within the 420 ns of slice_late
# preset_ns 308, 297 and 295 ns: mean 300 ns, sigma sqrt((64 + 9 + 25) / 2) = 7 ns,
# mean plus 4.5 sigma 300 + 31.5 = 331.5 ns, within 480 ns
log = "slice_late tt_27c_0v55 vdd=0.55 mismatch: capture_ok=1, capture_ns=200..220(sigma 10), clock_to_q_ns=38..42(sigma 2), preset_ns=295..308(sigma 7)"

[[sample]]
seed = 1
post = "capture_ok = 1\ncapture_ns = 200\nclock_to_q_ns = 40\npreset_ns = 308\n"

[[sample]]
seed = 2
post = "capture_ok = 1\ncapture_ns = 210\nclock_to_q_ns = 38\npreset_ns = 297\n"

[[sample]]
seed = 3
post = "capture_ok = 1\ncapture_ns = 220\nclock_to_q_ns = 42\npreset_ns = 295\n"
