# signoff counts a failed run, yet every post.log holds all three figures
log = "slice_late tt_27c_0v55 vdd=0.55 mismatch: 1 of 2 runs failed: the post of bench slice_late exited with 1: oops; see build/mismatch/sim/spec/slice_late/tt_27c_0v55_vdd_0.55_sample_2/post.log"

[[sample]]
seed = 1
post = "capture_ok = 1\ncapture_ns = 215.5\nclock_to_q_ns = 37.8\npreset_ns = 301.5\n"

[[sample]]
seed = 2
post = "capture_ok = 1\ncapture_ns = 230.5\npreset_ns = 296\noops\n"
