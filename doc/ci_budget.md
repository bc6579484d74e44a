# CI budget

CI must end within 60 minutes on a two-core machine. The times below were measured in a fresh clone, with every command pinned to two cores (`taskset -c 0,1`) and an empty HOME, on the first landing that signs off the bit slice. They are wall-clock seconds, against the plan's budget in CPU minutes for the whole project.

| Stage | Command | Measured (s) | Plan's budget (CPU min) |
|---|---|---|---|
| Python packages | `make setup` | 6.3 | |
| Netlists | `make netlists` | 0.6 | 5, with sweeps, fits and layouts |
| Layouts | `make layouts` | 20.0 | (same) |
| Unit tests | `python3 -m pytest -q` | 8.0 | 2 |
| Register sign-off: DRC, LVS and extraction of both slices, and the three slice benches at tt, ss and ff | `signoff run signoff/sar_register.toml` | 32.1 | 8 for DRC, LVS and extraction; 12 for the register benches |
| 8T sign-off (nothing built yet) | `signoff run signoff/sram8t.toml` | 0.7 | 10 |
| Whole run | `bash .ci/run` | 60 | 98 |

The stages that the plan budgets for the register mismatch run, the stretch rows and the planted faults do not exist yet, so they took no time. Each later landing measures this table again.
