# CI budget

CI must end within 60 minutes on a two-core machine. The times below come from one run of `bash .ci/run` in a fresh clone of commit 7d6ec1e, pinned to two cores (`taskset -c 0,1`) with an empty HOME and the lock folder beside it, while the other six cores were idle. Each stage's time is read from the time stamps of the lines that the run printed. They are wall-clock seconds, against the plan's budget in CPU minutes. On two cores a wall-clock second costs at most two CPU seconds. The CPU column comes from `/usr/bin/time` on the same two cores in the same clone, after the CI run.

| Stage | Command | Measured (s) | CPU (s) | Plan's budget (CPU min) |
|---|---|---|---|---|
| Python packages | `make setup` | 6 | | |
| Unit tests | `python3 -m pytest -q` | 17 | | 2 |
| Device sweeps, 15 ngspice runs, two at a time | `python3 -m safnir.sweep` | 88 | 211 to 250 | 5, with fits, netlists and layouts |
| Fits of 3600 fingers | `python3 -m safnir.fit` | 10 | 18 | (same) |
| Netlists | `make netlists` | 1 | 116, with the layouts | (same) |
| Layouts, both slices searched at once, and the tiling layout | `make layouts` | 55 | (with the netlists) | (same) |
| Schematic pictures | `make pictures` | 1 | | |
| Register sign-off: DRC, LVS and extraction of both slices (resistance and capacitance) and of the tiling layout (capacitance), the fit table and the pictures against their copies, the slice benches at tt, ss and ff, and the standby bench at tt and ff | `signoff run signoff/sar_register.toml` | 128 | | 8 for DRC, LVS and extraction of both blocks; 6 for the slice benches with the crossings |
| Bit-slice crossings: DRC, LVS and extraction with capacitance only, and three slice benches at seven crossings | `signoff run signoff/sar_bit_crossings.toml` | 60 | | (same) |
| 8T sign-off (nothing built yet) | `signoff run signoff/sram8t.toml` | 1 | | 8 |
| Whole run | `bash .ci/run` | 367 | | 100 |

The sweeps, fits, netlists and layouts took 154 s of wall clock in the CI run, at most 5.1 CPU minutes, against the plan's 5. The machine's speed moved by about 1.5 times within the hour: the tt, 27 °C sweep deck took 9.8 CPU s in one run and 14.9 s in a later one. The CPU column's sweep figures come from two runs after CI (211 and 250 CPU s), and with them the stage comes to 5.8 to 6.4 CPU minutes. The stage therefore stands in `signoff/pending` as `budget:sweeps_fits_cpu`. Each sweep deck spends about half its time reading the kit's model library, which every corner and temperature loads again because each runs as its own process. The signoff runs were not timed alone for their CPU time in this landing. Their wall-clock times are within 8 s of the last landing's, whose slice benches took 5.9 CPU minutes against the plan's 6 (commit 599a65d), and the benches have not changed since. The stages that the plan budgets for the register, its mismatch run and the planted faults do not exist yet, so they took no time. The slice mismatch run (`make slice-mismatch`), the static-master study and the finger and write-ratio studies stay outside CI. Each later landing measures this table again.

## Step limits

Every bench sets the largest step that ngspice may take as the fourth argument of `tran`, and the readers interpolate between time points. Each limit was checked once against a run of the same deck with `tran 1n`. The 1 ns runs were `signoff run` of both configurations and `signoff sim signoff/sar_bit_crossings.toml slice slice_set slice_late --corner tt_27c_0v55 --at vdd=0.55 --samples 0`, in a copy of the tree at commit 37d6bbf with the four benches' `tran` lines set back to `tran 1n` (the standby bench's to `tran 1n 220u`), against the same runs at that commit. Every figure that a bench prints at every corner was compared, and each must lie within 1% or 1 ns of its 1 ns value, whichever is larger (1% for the standby currents). The standby bench was checked again at 50 ns at tt and ff, from the decks of that run.

| Bench | Step limit | Figures compared | Worst against the 1 ns run | ngspice CPU s at tt, limit and 1 ns |
|---|---|---|---|---|
| slice | 5 ns | 52 | preset at ff, 70 °C, 0.55 V: 66.3 against 65.5 ns | 11.2 and 39.5 |
| slice_set | 3 ns | 52 | clock-to-q at fs, 0 °C, 0.6 V: 37.0 against 37.6 ns | 17.7 and 42.8 |
| slice_late | 1 ns | not needed | at 5, 3 and 2 ns the slack at ss read 81.5, 82.0 and 85.0 ns against 86.9 ns | as slice at 1 ns |
| slice_vlate | 5 ns | 15 | slack at ff: 45.4 against 45.9 ns | 11.3 and 43.6 |
| slice_standby | 50 ns | 18 | preset with the clock high at tt: 1.3257 against 1.3258 nA | 10.3 and 439.2 |

`slice_set` first had 5 ns, which put its capture at ff 1.13 ns from the 1 ns run (56.0 against 54.9 ns), and 3 ns brought it to 0.19 ns. `slice_late` keeps 1 ns because its late capture at ss is finished by the keeper alone on a shallow slope, so its settling time moves with any larger step. The CPU times come from single runs of the tt decks of the register's configuration (wire resistance), with other simulations running on the machine, and only their ratio is read. The slice mismatch runs outside CI use the same decks.
