# CI budget

CI must end within 60 minutes on a two-core machine. The times below come from one run of `bash .ci/run` in a fresh clone of commit c40ed37, pinned to two cores (`taskset -c 0,1`) with an empty HOME and the lock folder beside it, while a mismatch run used the other six cores. Each stage's time is read from the times at which it wrote its last file. They are wall-clock seconds, against the plan's budget in CPU minutes for the whole project. On two cores a wall-clock second costs at most two CPU seconds.

| Stage | Command | Measured (s) | Plan's budget (CPU min) |
|---|---|---|---|
| Python packages | `make setup` | 4.6 | |
| Unit tests | `python3 -m pytest -q` | 13.1 | 2 |
| Netlists | `make netlists` | 0.5 | 5, with sweeps, fits and layouts |
| Layouts, both slices searched at once, and the tiling layout | `make layouts` | 45.2 | (same) |
| Schematic pictures | `make pictures` | 0.4 | |
| Register sign-off: DRC, LVS and extraction of both slices and the tiling layout, the slice benches at tt, ss and ff, the standby bench at tt and ff, and the schematic pictures against their committed copies | `signoff run signoff/sar_register.toml` | 339.5 | 8 for DRC, LVS and extraction; 12 for the register benches |
| Bit-slice crossings: DRC, LVS and extraction again, and three slice benches at seven crossings | `signoff run signoff/sar_bit_crossings.toml` | 471.3 | 8 for the crossings |
| 8T sign-off (nothing built yet) | `signoff run signoff/sram8t.toml` | 0.6 | 10 |
| Whole run | `bash .ci/run` | 875 | 106 |

Both slices are now extracted with wire resistance as well as capacitance, which makes each netlist about 1,700 resistors and each slice simulation several times longer. The simulations use ngspice's KLU solver, which took a third of the time of the default solver on the same deck. The register benches take at most 11.3 CPU minutes, within the 12 of the plan. The crossings take about 15.7 CPU minutes (471.3 s on two cores) against their 8, and 3.9 before resistance was extracted, so this budget is not met and stands in `signoff/pending`. CI as a whole ends in under 15 minutes. The crossing configuration repeats DRC, LVS and extraction (about 14 s), because signoff runs each configuration whole. The stages that the plan budgets for the register mismatch run and the planted faults do not exist yet, so they took no time. The slice mismatch run of 200 samples and the static-master study (`make study-static`) stay outside CI. Each later landing measures this table again.
