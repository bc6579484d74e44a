# CI budget

CI must end within 60 minutes on a two-core machine. The times below come from one run of `bash .ci/run` in a fresh clone of commit 05141d0, pinned to two cores (`taskset -c 0,1`) with an empty HOME and the lock folder beside it. Each stage's time is read from time stamps put on every line that the run printed. They are wall-clock seconds, against the plan's budget in CPU minutes. On two cores a wall-clock second costs at most two CPU seconds. The CPU column comes from `/usr/bin/time` on two cores, where a stage was timed alone.

| Stage | Command | Measured (s) | CPU (s) | Plan's budget (CPU min) |
|---|---|---|---|---|
| Python packages | `make setup` | 4 | | |
| Unit tests | `python3 -m pytest -q` | 16 | | 2 |
| Device sweeps, 15 ngspice runs, two at a time | `python3 -m safnir.sweep` | 80 | not timed alone | 5, with fits, netlists and layouts |
| Fits of 3600 fingers | `python3 -m safnir.fit` | 13 | not timed alone | (same) |
| Delay constants, two inverter chains | `make calibrate` | 15 | 12 | (same) |
| Netlists | `make netlists` | 1 | not timed alone | (same) |
| Layouts, both slices searched at once, and the tiling layout | `make layouts` | 42 | not timed alone | (same) |
| Schematic pictures | `make pictures` | 0 | | |
| Register sign-off: DRC, LVS and extraction of both slices (resistance and capacitance) and of the tiling layout (capacitance), the fit table, the delay constants and the pictures against their copies, the slice benches at tt, ss and ff, the standby bench at tt and ff, the estimator's cross-check at tt, ss, ff and at tt and 0.55 V, and the fault `fit_temperature` | `signoff run signoff/sar_register.toml` | 185, of which the fault 34 | cross-check at tt and 0.55 V alone 25 | 8 for DRC, LVS and extraction of both blocks; 6 for the slice benches with the crossings; 8 for the planted faults |
| Bit-slice crossings: DRC, LVS and extraction with capacitance only, and three slice benches at seven crossings | `signoff run signoff/sar_bit_crossings.toml` | 52 | | (same) |
| 8T sign-off (nothing built yet) | `signoff run signoff/sram8t.toml` | 1 | | 8 |
| Estimator on the generality set: one ngspice run and the estimates of 14 decks at each of eight points | `signoff run signoff/estimator.toml` | 50 | 103 | 4 |
| Whole run | `bash .ci/run` | 460 | | 100 |

The estimator's configuration took 103 CPU s on two cores (1.7 CPU minutes, `/usr/bin/time taskset -c 0,1 signoff run signoff/estimator.toml` at the same change), against its line of 4 CPU minutes. Most of it is the eight ngspice runs of the set at a 5 ns step. The register's sign-off took 185 s against 200 s at the last landing, with the cross-check's fourth point added. The estimator's cross-check is a slice bench and took 58 CPU s at three corners at commit 0e36edf (`signoff sim signoff/sar_register.toml slice_crosscheck`), and its point at tt and 0.55 V adds 25 CPU s. The slice benches took 5.9 CPU minutes at commit 599a65d against the plan's 6, and with the cross-check the line comes to about 7.3 CPU minutes. The line is listed in `signoff/pending` as `budget:slice_benches_cpu`. The fault reruns the cross-check at three corners on a patched copy, 34 s on two cores, against the plan's 8 CPU minutes for the planted faults. The delay constants add 12 CPU s (`make calibrate` timed alone, not pinned to two cores) to the line of sweeps, fits, netlists and layouts, which already stands in `signoff/pending` as `budget:sweeps_fits_cpu`. The sweeps, fits, netlists and layouts were not timed alone for their CPU time in this landing. The stages that the plan budgets for the register and its mismatch run do not exist yet, so they took no time. The slice mismatch run (`make slice-mismatch`), the static-master study, the finger and write-ratio studies, the chains at eight points (`make calibrate-points`) and the estimator's speed run stay outside CI. Each later landing measures this table again.

## Step limits

Every bench sets the largest step that ngspice may take as the fourth argument of `tran`, and the readers interpolate between time points. Each limit was checked once against a run of the same deck with `tran 1n`. The 1 ns runs were `signoff run` of both configurations and `signoff sim signoff/sar_bit_crossings.toml slice slice_set slice_late --corner tt_27c_0v55 --at vdd=0.55 --samples 0`, in a copy of the tree at commit 37d6bbf with the four benches' `tran` lines set back to `tran 1n` (the standby bench's to `tran 1n 220u`), against the same runs at that commit. Every figure that a bench prints at every corner was compared, and each must lie within 1% or 1 ns of its 1 ns value, whichever is larger (1% for the standby currents). The standby bench was checked again at 50 ns at tt and ff, from the decks of that run.

| Bench | Step limit | Figures compared | Worst against the 1 ns run | ngspice CPU s at tt, limit and 1 ns |
|---|---|---|---|---|
| slice | 5 ns | 52 | preset at ff, 70 °C, 0.55 V: 66.3 against 65.5 ns | 11.2 and 39.5 |
| slice_set | 3 ns | 52 | clock-to-q at fs, 0 °C, 0.6 V: 37.0 against 37.6 ns | 17.7 and 42.8 |
| slice_late | 1 ns | not needed | at 5, 3 and 2 ns the slack at ss read 81.5, 82.0 and 85.0 ns against 86.9 ns | as slice at 1 ns |
| slice_vlate | 5 ns | 15 | slack at ff: 45.4 against 45.9 ns | 11.3 and 43.6 |
| slice_standby | 50 ns | 18 | preset with the clock high at tt: 1.3257 against 1.3258 nA | 10.3 and 439.2 |

The estimator's cross-check reads the slice bench again with crossings at mid-supply, and runs its own standby deck. Both were checked once at tt against runs of the same decks at `tran 1n`, on the slice extracted with resistance by the sign-off run of commit 677f42c. The calibration chains were checked the same way against `tran 1n`.

| Deck | Step limit | Figures compared | Worst against the 1 ns run |
|---|---|---|---|
| slice (cross-check's clock-to-b, captures and energy per cycle) | 5 ns | 10 | capture at 6.005 us: 56.87 against 57.86 ns; energy 95.74 against 95.97 fJ |
| crosscheck_standby | 50 ns | 4 | every held state within 0.01% |
| chain_standard | 10 ns, with a 50 us period since the generality set | 8 | 0.50 ns (0.07 ns at the former 2 ns) |
| chain_low_threshold | 0.2 ns | 8 | 0.06 ns |

The generality set runs every deck of a point in one transient at 5 ns. It was checked once at tt against the same run at `tran 1n` (34.2 s of ngspice against 7.4 s): every delay lies within 0.91 ns (the transmission-gate chain's falling edge, 57.7 against 58.6 ns), every energy within 0.34% and every held current within 0.74%. At 10 ns the write's delay moved by 1.86 ns, which is outside the bound.

`slice_set` first had 5 ns, which put its capture at ff 1.13 ns from the 1 ns run (56.0 against 54.9 ns), and 3 ns brought it to 0.19 ns. `slice_late` keeps 1 ns because its late capture at ss is finished by the keeper alone on a shallow slope, so its settling time moves with any larger step. The CPU times come from single runs of the tt decks of the register's configuration (wire resistance), with other simulations running on the machine, and only their ratio is read. The slice mismatch runs outside CI use the same decks.
