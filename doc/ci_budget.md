# CI budget

CI must end within 60 minutes on a two-core machine. The times below come from one run of `bash .ci/run` in a fresh clone of commit 599a65d, pinned to two cores (`taskset -c 0,1`) with an empty HOME and the lock folder beside it, while the other six cores were idle. Each stage's time is read from the time stamps of the lines that the run printed. They are wall-clock seconds, against the plan's budget in CPU minutes. On two cores a wall-clock second costs at most two CPU seconds, and the two signoff runs were also timed alone with `/usr/bin/time` on the same two cores for their CPU time.

| Stage | Command | Measured (s) | CPU (s) | Plan's budget (CPU min) |
|---|---|---|---|---|
| Python packages | `make setup` | 5.6 | | |
| Unit tests | `python3 -m pytest -q` | 13.0 | | 2 |
| Netlists | `make netlists` | 0.8 | | 5, with sweeps, fits and layouts |
| Layouts, both slices searched at once, and the tiling layout | `make layouts` | 50.6 | | (same) |
| Schematic pictures | `make pictures` | 1.3 | | |
| Register sign-off: DRC, LVS and extraction of both slices (resistance and capacitance) and of the tiling layout (capacitance), the slice benches at tt, ss and ff, the standby bench at tt and ff, and the pictures against their copies | `signoff run signoff/sar_register.toml` | 135.9 | 256.6 | 8 for DRC, LVS and extraction of both blocks; 6 for the slice benches with the crossings |
| Bit-slice crossings: DRC, LVS and extraction with capacitance only, and three slice benches at seven crossings | `signoff run signoff/sar_bit_crossings.toml` | 61.2 | 120.0 | (same) |
| 8T sign-off (nothing built yet) | `signoff run signoff/sram8t.toml` | 0.1 | | 8 |
| Whole run | `bash .ci/run` | 268.5 | | 100 |

The slice benches now take 5.9 CPU minutes, within the 6 of the plan, against about 15.7 before. That is the two signoff runs' CPU time less that of `--only drc,lvs,pex` on the same commit (13.9 and 7.5 CPU s). The crossings alone took 110 and 120 CPU s in two runs of the same configuration, so the margin is small. Three changes made the difference. Each bench caps ngspice's internal step at the largest value that passes the check below, where before the 1 ns print step capped it. The crossings run on the slices extracted with wiring capacitance only, and the slices at tt, ss and ff keep resistance. The crossing configuration still repeats DRC, LVS and extraction, because signoff runs each configuration whole. The stages that the plan budgets for the register, its mismatch run and the planted faults do not exist yet, so they took no time. The slice mismatch run (`make slice-mismatch`) and the static-master study stay outside CI. Each later landing measures this table again.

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
