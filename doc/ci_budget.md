# CI budget

CI must end within 60 minutes on a two-core machine. The times below were measured in a fresh clone, with every command pinned to two cores (`taskset -c 0,1`) and an empty HOME, on the landing of the drawn slice hierarchy and the static-master study (commit a4316e6). A second clone ran `bash .ci/run` on two other cores at the same time. They are wall-clock seconds, against the plan's budget in CPU minutes for the whole project. On two cores a wall-clock second costs at most two CPU seconds.

| Stage | Command | Measured (s) | Plan's budget (CPU min) |
|---|---|---|---|
| Python packages | `make setup` | 5.0 | |
| Netlists | `make netlists` | 0.4 | 5, with sweeps, fits and layouts |
| Layouts | `make layouts` | 32.2 | (same) |
| Schematic pictures | `make pictures` | 0.3 | |
| Unit tests | `python3 -m pytest -q` | 14.2 | 2 |
| Register sign-off: DRC, LVS and extraction of both slices, the slice benches at tt, ss and ff, the standby bench at tt and ff, and the schematic pictures against their committed copies | `signoff run signoff/sar_register.toml` | 74.5 | 8 for DRC, LVS and extraction; 12 for the register benches |
| Bit-slice crossings: DRC, LVS and extraction again, and three slice benches at seven crossings | `signoff run signoff/sar_bit_crossings.toml` | 117.8 | 8 for the crossings |
| 8T sign-off (nothing built yet) | `signoff run signoff/sram8t.toml` | 0.9 | 10 |
| Whole run | `bash .ci/run` | 248 | 106 |

The crossings take at most 3.9 CPU minutes of their 8 (117.8 s on two cores). The crossing configuration repeats DRC, LVS and extraction (about 9 s), because signoff runs each configuration whole. The stages that the plan budgets for the register mismatch run and the planted faults do not exist yet, so they took no time. The slice mismatch run of 200 samples and the static-master study (`make study-static`) stay outside CI. Each later landing measures this table again.
