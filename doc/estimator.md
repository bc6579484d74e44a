# Delay, energy and leakage estimator

`safnir.estimate` predicts what ngspice will give for a sized netlist from the device fits alone (`data/fits.csv`). It reads the cell's netlist and a bench deck, so it follows any change of the slice or its stimulus without edits. For the bit slice it gives the clock-to-b delay and the capture delay with the stages of each path, the supply energy per clock cycle, and the supply current in each held state:

    python3 -m safnir.estimate sar_bit --corner tt --wiring EXTRACTED.spice

The register's sign-off holds these figures against ngspice on the extracted slice at tt, ss and ff and at tt and 0.55 V (`python3 -m safnir.crosscheck sar_bit`, the bench `slice_crosscheck`), and `signoff/estimator.toml` holds the estimator against ngspice on a set of small circuits that it was not built on, at eight points. Every figure in this note comes from `signoff run signoff/sar_register.toml` and `signoff run signoff/estimator.toml` at the commit that adds the generality set (`report.json`, and `paths.txt` or `generality_detail.txt` in each point's run folder) unless its paragraph names another run.

## Method

**Devices.** The cell netlist is flattened with inner nets named as the extraction names them (`xff_mt`). Each instance is one finger and takes the fit of its own finger width, so a device drawn as fingers is evaluated as that many fits in parallel. A device longer than 1.0 um is a stack of 1.0 um devices, so the 4.0 um delay PMOS is four in series. The fit of the nearest swept temperature is used, and VT is computed from the temperature of the corner being estimated.

The fit is continued as a forward less a reverse current, each taken from its terminal's voltage against the body:

    I = I0 [ ln^2(1 + exp((VG - Vth0 + eta VDS - n VS) / (2 n VT))) - ln^2(1 + exp((VG - Vth0 + eta VDS - n VD) / (2 n VT))) ]

with VG, VS and VD measured from the body and I0 = uCox (W/L)(n - 1) VT^2. It adds no parameter. With the source on the body it is the fitted model in weak inversion, and over VGS from 0 to 0.6 V it lies within 0.03% of it at VDS = 0.6 V and within 12.3% at VDS = 0.3 V (the short low-threshold PMOS at fs and 70 °C, in its linear region there). It gives the linear region, which the drain term (1 - exp(-VDS/VT)) of the fit does not, and the body effect of a stacked device from the fitted n. For the restore stack of the master (two low-threshold PMOS of 1.0/0.5 and 0.84/0.5 um in series, tt, the lower drain at 0.3 V) it gives 1.07 uA, against 1.02 uA from one DC run of the two devices in ngspice outside the repository. The fit's own form gave 1.64 uA. Each diffusion terminal adds its fitted floor current (junction leakage and gmin) into the body.

The estimator's on-current at VGS = 0.6 V misses the sweeps by at most these amounts over every corner, temperature, length and width (`python3 -m safnir.estimate sar_bit --on-errors build/sweeps`, on the sweeps of a `make fits` run whose table equals `data/fits.csv` at commit 677f42c). The worse of the figures at VDS = 0.3 and 0.6 V equals the fitted form's own in `doc/device_fits.md` for every device, while the fitted form misses the current at VDS = 0.05 V by up to 3.9 times.

| Device | VDS 0.05 V | VDS 0.3 V | VDS 0.6 V |
|---|---|---|---|
| nfet_01v8 | 27.1% | 11.3% | 12.6% |
| nfet_01v8_lvt | 32.5% | 14.4% | 15.8% |
| pfet_01v8 | 53.0% | 22.2% | 26.8% |
| pfet_01v8_lvt | 43.2% | 23.1% | 23.3% |

**States.** The deck's sources are read as a stimulus and grouped from one clock edge to the next, or at every input change in a deck without a clock (the generality set). Each group's state is the circuit marched by backward Euler, in steps growing by 1.4 times from 0.1 ns, over the time until the next edge. A weakly driven node therefore keeps the level it has at the end of a phase. The data rail of the master, charged through the select's NMOS and its narrow standard PMOS, is at 0.30 V at tt when the master opens at 4.005 us, as in ngspice, where a hold of 1 ms puts it at 0.60 V. Backward Euler at long steps can settle a latch on its balanced point, so a latch found there is tipped along its unstable mode and followed at short steps.

**Stages.** In each group, every node whose logic level changes is a stage. Its time is k times the charge that it moves divided by the net current into it, integrated over its swing: the integral of dV / I(V) from the node's level to mid-supply, with the rest of its channel-connected group solved around the node held at each level V. Between solved levels ln I is interpolated, so a current that falls exponentially along the swing is integrated exactly. The levels start at three and are doubled until the integral moves by less than 1%, and an integral that has not settled at 129 levels fails the estimate. The fight of a keeper is part of the net current, and a pass device carries its current with its source at the moving node, never at the rail. A net current at or below zero anywhere on the swing is a lost write: the stage fails with no arrival, the level where the current stopped is recorded, and every path through it has negative slack.

C is the gate capacitance (the mean of the fitted gate capacitance at VGS = 0 and 0.6 V) of every gate on the node, the junction capacitance of every diffusion on it, the wiring of the extracted netlist with its pieces summed, and the deck's loads. Three terms add charge:

- Nodes of the group that lie between the node and its driver move with it. They are joined to it by devices already on, stand ahead of it (by more than 1 mV) when it is held at mid-supply, and end ahead of mid-supply. Their solved levels are followed along the swing, and the charge that they move beyond both their present level and their level at the node's start is counted in each interval of the integral. A transmission-gate chain rising through its weak pass devices is the case that needs it.
- Inner nodes that the same path must empty first add twice their step from their present level to the state solved around the node's start, because they move through it before the node reaches half its swing. Only devices that carry at least a tenth of the stage's current join them to the node. A node whose own devices empty it, towards nets off the node's side, faster than the stage's current adds only the share of its charge that the stage's current over its own current gives. The data rail behind the master's write device, emptied by the input select, is the case that needs it.
- The drive follows the ramp of the node that caused it, in the shape that the gated device's current takes along that ramp, and time is counted from the cause's mid-supply crossing. A node's ramp runs linearly over its full swing in k C vdd / I_eff, I_eff being the swing to mid-supply over the integral. An input's ramp is its source's edge.

Each node takes the earliest arrival that any moment of the group gives it. Its settled arrival is the same integral taken to within a tenth of the supply of its final level.

**Paths.** For the slice, `clock to b` runs from a rising clock edge to b at mid-supply, and `data to master` from the later of the falling edge and the last data change (cmp, b_up, b_up_n or nz) to the later master rail at mid-supply. `data to master settled` runs to the later of the two rails' settled arrivals, both rails within a tenth of the supply of their final levels, as the slice rows read a capture. ngspice's side of the cross-check measures the same crossings and settling.

**Energy.** Each node that rises and is joined to the supply through devices that are on draws C vdd dV. A node charged from the bench's inputs draws nothing from vdd, and neither does a falling node. The supply current of each state is added over its time. The energy per cycle is taken over the slice bench from the first rising edge after the preset is released to the last before it is asserted again (10 cycles from 2.505 us).

**Leakage.** The supply current of the state reached in each held window of `benches/crosscheck_standby.sp`, which stores 1 and then 0 and stops the clock low and high for 20 us each.

## Delay constants

One constant of proportionality k is used for each threshold flavour, the flavour of the device that carries most of the stage's current. Each is calibrated on its own inverter chain at tt and 27 °C (`make calibrate`, whose result the register's sign-off compares with the committed `data/delay_constants.toml`), and is used unchanged at every corner and on every block. Neither the slice nor the generality set calibrates it. Each chain has seven inverters, each loaded by the next and by 10 fF, and the constant minimises the squared log error of stages 3 to 6 on both edges. `make calibrate-points` prints each chain's worst stage error at the generality set's eight points with the constant of tt (16 more ngspice runs, outside CI).

| Flavour | Chain | k | Worst stage against ngspice at tt |
|---|---|---|---|
| standard | nfet_01v8 0.42/0.35 um, pfet_01v8 four fingers of 0.42/0.35 um, 50 us period | 0.9220 | 0.8% |
| low-threshold | nfet_01v8_lvt 1.0/0.35 um, pfet_01v8_lvt 1.5/0.5 um, 1 us period | 1.1607 | 6.3% |

| Flavour | tt | ss | ff | sf | fs | tt, 0.55 V | ss, 0 °C | ff, 70 °C |
|---|---|---|---|---|---|---|---|---|
| standard | 0.8% | 1.5% | 1.2% | 11.0% | 1.6% | 13.1% | 3.7% | 4.0% |
| low-threshold | 6.3% | 12.2% | 13.9% | 12.8% | 23.1% | 5.6% | 16.7% | 22.4% |

The constants were 0.450 and 0.645 when each stage took the mean of two currents, and 0.8659 and 1.0222 with the drive following the cause along its integrated trajectory (see the generality set below). The four standard PMOS fingers pass about 14 nA at 0.6 V, so the standard chain's rising stages take about 350 ns in ngspice and its falling stages about 280 ns, almost all of it the slow input ramp. The standard chain's period is 50 us, so that each edge can finish within a half period at ss and 0 °C. Its step limit is 10 ns, checked once against a run at `tran 1n` at tt (every stage delay within 0.50 ns). The low-threshold chain keeps 0.2 ns, because 2 ns moved its stages by 0.27 ns.

## Cross-check on the extracted slice

The slice is extracted with wire resistance and capacitance, and the estimate takes the same netlist's wiring capacitance. The rows hold the absolute error in percent of the ngspice figure. For delay, each side's worst clock-to-b and worst capture are compared, and the row takes the worse of the two errors. The settled rows compare each side's worst settled capture, at ss and at tt and 0.55 V, where the sizing search will hold capture slack.

| Point | Clock to b, ns (estimated, ngspice, error) | Capture, ns | Settled capture, ns | Energy per cycle, fJ | Leakage, worst state, nA |
|---|---|---|---|---|---|
| tt | 23.16, 21.78, 6.3% | 70.94, 62.18, 14.1% | 81.40, 74.60, 9.1% | 92.44, 95.74, 3.4% | 1.499, 1.432, 4.6% |
| ss | 43.75, 39.37, 11.1% | 128.13, 117.90, 8.7% | 151.44, 143.38, 5.6% | 90.69, 91.75, 1.1% | 0.1451, 0.1396, 4.0% |
| ff | 14.46, 14.30, 1.1% | 37.26, 41.93, 11.1% | 43.93, 51.27, 14.3% | 104.39, 109.61, 4.8% | 18.32, 16.50, 11.0% |
| tt, 0.55 V | 40.64, 38.93, 4.4% | 189.62, 147.39, 28.7% | 212.90, 166.03, 28.2% | 77.51, 79.31, 2.3% | 1.376, 1.369, 0.6% |

Every row holds 25% at tt, ss and ff. At tt and 0.55 V the capture misses (28.65%, and 28.23% settled), and both rows stand in `signoff/pending`. Probed once outside CI at a 1 ns step, ngspice takes 79 ns there from the master gate at mid-supply to mf at mid-supply and 46 ns from mf to mt, where the estimate takes 96 and 71 ns. mt rises through the low-threshold restore PMOS gated by mf, and the estimate times it along mf's ramp with no term for the two cross-coupled rails speeding each other. The same two stages read 38 and 33 ns at tt and 0.6 V before the inner-charge share was added, against about 28 and 21 ns in ngspice.

Before this change (commit 3ed9a2a, the mean of two currents) the delay rows read 18.5%, 9.9% and 19.6% at tt, ss and ff, and 27.35% at tt and 0.55 V. The late bench's rail, disturbed and returned by its keeper without crossing mid-supply, is not yet a stage of the estimate, so its captures are not compared; that item stands in `signoff/pending` as `unbuilt:estimator_disturbed_rail`.

The clock-to-b estimate is 1% to 11% slow at every point. The leakage reads all four held states 3% to 5% high at tt and ss and 11% high at ff. We have not traced which devices carry the excess at ff.

The current form, the rules for side and inner nodes and the step growth of the states were chosen while comparing with these ngspice runs and the generality set's, so the rows are not an independent test of those choices. The constants come from the chains alone and were never fitted to the slice.

## Generality set

`benches/generality` holds small circuits of our own that the estimator was not built on, chosen for what the register and the 8T cell will ask of it. No constant is fitted on them. Each deck is in the estimator's form, with `echo` lines naming its timed edges, its held states and its energy window, and every deck of a point runs in one ngspice transient, so that the kit's models load once a point (`python3 -m safnir.generality`, the bench `generality` of `signoff/estimator.toml`). The figures are the delay of every edge from an input at mid-supply to the output's first crossing before the next change of any input, the energy per cycle over a window that holds one rising and one falling input, and the supply current of every held state. Each row takes the worst edge or held state.

| Circuit | Contents | Figures |
|---|---|---|
| nand2_standard, nand2_low_threshold | four NAND2 of one flavour, the input alternating between the top and bottom device, 5 fF a node and 10 fF at the end | delay, energy, leakage |
| nor2_standard, nor2_low_threshold | four NOR2 of one flavour, the input alternating between the outer and inner PMOS | delay, energy, leakage |
| tgate_chain | a low-threshold inverter, three standard transmission gates with 2 fF a node, and a low-threshold inverter | delay, energy, leakage |
| bitline8 | a bitline of 12 fF with eight two-high 8T read ports, four storing ones, precharged by two standard PMOS and discharged through row 0, with a sense inverter | delay, energy, leakage |
| write_8t | a cross-coupled pair of standard inverters written through standard NMOS access devices from two standard inverter drivers | delay, energy, leakage |
| nor_keeper | a node of the z chain: four parallel standard NMOS on a footer gated by preset_n, eight 0.42 um preset fingers, a keeper gated by z and the z inverter | delay, energy, leakage |
| stack2 to stack4, of each NMOS flavour | an off stack across the supply, read at its operating point | leakage |

The decks change their inputs 20 us apart and stop at 42 us, so that every edge at ss and 0 °C has settled before its held window. The step limit is 5 ns. Checked once against `tran 1n` at tt, every delay lies within 0.91 ns (the transmission-gate chain's falling edge, 57.7 against 58.6 ns), every energy within 0.34% and every held current within 0.74%.

The configuration's one cell, `generality_cells`, is a subcircuit that holds every cell of the set once, and signoff hands its schematic to the bench as the netlist that the decks instantiate. The set is never laid out, so signoff judges each row only on the schematic (`ROW/schematic`) and each row itself stays open in `signoff/pending` with a reason that starts with `tool:`.

Counts over the eight points, from `doc/generality.md`, which gives every circuit, kind and point with the estimate, ngspice and the error, before this change and after it:

| Kind | Figures | Within 10%, before | Within 25%, before | Within 10%, after | Within 25%, after | Worst row after |
|---|---|---|---|---|---|---|
| delay | 64 | 17 | 41 | 15 | 50 | write_8t, 385% at sf |
| energy | 64 | 44 | 56 | 44 | 56 | write_8t, 69% at ss and 0 °C |
| leakage | 112 | 17 | 50 | 17 | 50 | nor2_standard, 18823% at ss and 0 °C |

Energy and leakage did not move, because this change touched only the timing. Of the 30 rows, nand2_standard and nand2_low_threshold delay, nand2_standard and nor2_standard energy, nor2_low_threshold delay, bitline8 energy and nor_keeper delay hold 25% at all eight points. Every other row stands in `signoff/pending` with its figure and the stage or device that carries it. The largest misses:

- The 8T write misses delay at every point. After the access device pulls the low side down, the estimate raises the high side from its group solved at DC, so the bitline behind the other access device stands at the level that its weak driver holds and its charge is not counted.
- At ss and 0 °C the held states charged through standard PMOS are not settled in the estimate. Its backward Euler march leaves such a node short of the rail, and the on PMOS still carries pA of charging current where ngspice reads fA (nor2_standard, bitline8, nor_keeper, tgate_chain). In a run with the first, 8 us phases, bitline8's sense output stood 0.7 mV below the supply with 6.2 pA in its PMOS.
- The off stacks read 25% to 82% low, the next issue's work.
- The transmission-gate chain's rising edge reads 1.5 times ngspice's at sf, its three pass stages timed one after another.

**Model choices made on this set.** The set is where the estimator is developed, so these choices were made while looking at its figures and the slice's, and the set is not an independent test of them. Each was compared with estimator-only runs against the saved ngspice waves of the sign-off runs, by a script outside the repository.

- The drive follows the cause's linear ramp. Following the cause's integrated trajectory to within 1% of its final level was tried first: it put the slice's capture at 37.9%, 34.3%, 9.0% and 56.5% at tt, ss, ff and tt 0.55 V, and 46 of the 64 delays within 25%, against 23.6%, 13.1%, 19.9%, 39.2% and 50 of 64 with the ramp (both before the inner-charge share and with the constants recalibrated for the trajectory).
- Side nodes between the node and its driver were added for the transmission-gate chain, which missed by 53% at tt without them and by 25% with them (with the trajectory, and with the deck's first, standard driver). Counting every joined node, including those beyond the node, put nor2_standard from 22% to 45% and write_8t from 72% to 516% at tt, so only nodes ahead of the node, and ending ahead, are counted.
- The inner-charge share was added for the slice's master. It put the slice's capture from 23.6% to 3.9% at tt and from 39.2% to 18.3% at tt and 0.55 V before the constants were calibrated again, and moved none of the set's delays by more than 2.6 percentage points.
- A march of the states whose steps move no node by more than 50 mV was tried for the cold held states. It put four more energies within 10%, but nand2_standard's delay at tt and 0.55 V from 19% to 37%, and was dropped.
- The decks themselves changed while the set was built: the transmission-gate chain's driver is low-threshold, because a standard driver took 18 us for the rising edge at ss and 0 °C and outran the deck; the write has a driver on each bitline, because one bitline driven through the other's inverter lost the write in ngspice; and the held phases are 20 us long.

## Planted fault

The fault `fit_temperature` (`tests/faults/fit_temperature.patch`) makes the estimator take the corner's temperature in Celsius as kelvin, so VT is 2.3 mV at 27 °C. The off-currents collapse by more than four decades, and the leakage row fails at every corner. In the run of this change it was caught by `slice_crosscheck_leakage` at 99.97% to 100% at tt, ss and ff. The table below is from the run of commit 677f42c, where the energy error also rose to 31% to 39%. The estimate no longer switches the slave or the master at all, so no delay figure could be compared and the delay row has no value.

| Corner | Leakage estimated under the fault (nA) | ngspice (nA) | Leakage error | Energy error |
|---|---|---|---|---|
| tt | 4.97e-5 | 1.432 | 100% | 32.0% |
| ss | 4.41e-5 | 0.1396 | 99.97% | 31.2% |
| ff | 4.51e-5 | 16.50 | 100% | 39.3% |

At first the faulted estimator stopped with an unconverged steady state at ss, and a crash is no catch. Its Newton steps were limited to 0.1 V, which is 43 thermal voltages under the fault. Steps are now limited to four thermal voltages (0.1 V at 27 °C), and states are marched in time, a long hold keeping the marched state where the steady-state solve fails. Limiting the steps alone did not end the crash.

## Speed

One estimate of the slice (all 31 clock phases of the slice bench timed, and the standby deck) took 8.37 s of processor time, mean of 5. One ngspice transient of the slice bench on the slice extracted with wire resistance took 13.29 s with KLU, mean of 3, at tt. The ratio is 1/1.6, against the thousandth that the plan asks. Both come from `make estimate-speed` on the extracted netlist of the sign-off run of this change. Before it (commit f3a427d) the estimate took 2.61 s and the ratio was 1/5.5: the integral over the swing solves the group at up to 129 levels a stage where the mean took two. The estimate was not profiled at this change. At commit f3a427d most of its time went to Newton solves in Python. The row stands in `signoff/pending` as `speed:estimate`.
