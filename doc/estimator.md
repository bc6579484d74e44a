# Delay, energy and leakage estimator

`safnir.estimate` predicts what ngspice will give for a sized netlist from the device fits alone (`data/fits.csv`). It reads the cell's netlist and a bench deck, so it follows any change of the slice or its stimulus without edits. For the bit slice it gives the clock-to-b delay and the capture delay with the stages of each path, the supply energy per clock cycle, and the supply current in each held state:

    python3 -m safnir.estimate sar_bit --corner tt --wiring EXTRACTED.spice

The register's sign-off holds these figures against ngspice on the extracted slice at tt, ss and ff (`python3 -m safnir.crosscheck sar_bit`, the bench `slice_crosscheck`). Every figure in this note comes from `signoff run signoff/sar_register.toml` at commit 677f42c (`report.json`, and `paths.txt` in each corner's run folder) unless its paragraph names another run.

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

**States.** The deck's sources are read as a stimulus and grouped from one clock edge to the next. Each group's state is the circuit marched by backward Euler, in steps growing by 1.4 times from 0.1 ns, over the time until the next edge. A weakly driven node therefore keeps the level it has at the end of a phase. The data rail of the master, charged through the select's NMOS and its narrow standard PMOS, is at 0.30 V at tt when the master opens at 4.005 us, as in ngspice, where a hold of 1 ms puts it at 0.60 V. Backward Euler at long steps can settle a latch on its balanced point, so a latch found there is tipped along its unstable mode and followed at short steps.

**Stages.** In each group, every node whose logic level changes is a stage. Its effective current is the mean of the net current into the node at its starting rail and at vdd/2, with the rest of its channel-connected group solved around it. The fight of a keeper is part of that net current, and a pass device carries its current with its source at the moving node, never at the rail. The stage ends when the charge delivered reaches k C vdd. The drive follows the ramp of the node that caused it, in the shape that the gated device's current takes along that ramp, and time is counted from the cause's mid-supply crossing. Inner nodes of the group that the same path must empty first add twice their charge, because they swing fully before the node reaches half its swing. Only devices that carry at least a tenth of the stage's current join them to the node. Each node takes the earliest arrival that any moment of the group gives it. C is the gate capacitance (the mean of the fitted gate capacitance at VGS = 0 and 0.6 V) of every gate on the node, the junction capacitance of every diffusion on it, the wiring of the extracted netlist with its pieces summed, and the deck's loads.

**Paths.** For the slice, `clock to b` runs from a rising clock edge to b at mid-supply, and `data to master settled` from the later of the falling edge and the last data change (cmp, b_up, b_up_n or nz) to the later master rail at mid-supply. ngspice's side of the cross-check measures the same crossings. Its capture is therefore not the slice row's capture, which waits for both rails to settle within 10%.

**Energy.** Each node that rises and is joined to the supply through devices that are on draws C vdd dV. A node charged from the bench's inputs draws nothing from vdd, and neither does a falling node. The supply current of each state is added over its time. The energy per cycle is taken over the slice bench from the first rising edge after the preset is released to the last before it is asserted again (10 cycles from 2.505 us).

**Leakage.** The supply current of the state reached in each held window of `benches/crosscheck_standby.sp`, which stores 1 and then 0 and stops the clock low and high for 20 us each.

## Delay constants

One constant of proportionality k is used for each threshold flavour, the flavour of the device that carries most of the stage's current. Each is calibrated on its own inverter chain at tt and 27 °C (`make calibrate` at commit 677f42c, whose result the register's sign-off compares with the committed `data/delay_constants.toml`), and is used unchanged at every corner and on every block. The slice never calibrates it. Each chain has seven inverters, each loaded by the next and by 10 fF, and the constant minimises the squared log error of stages 3 to 6 on both edges.

| Flavour | Chain | k | Worst stage against ngspice |
|---|---|---|---|
| standard | nfet_01v8 0.42/0.35 um, pfet_01v8 four fingers of 0.42/0.35 um, 10 us period | 0.450 | 5.1% |
| low-threshold | nfet_01v8_lvt 1.0/0.35 um, pfet_01v8_lvt 1.5/0.5 um, 1 us period | 0.645 | 4.1% |

The four standard PMOS fingers pass about 14 nA at 0.6 V, so the standard chain's rising stages take about 350 ns in ngspice and its falling stages about 280 ns, almost all of it the slow input ramp. With a step input and k = 1, the estimate read those falling stages at 39 ns and the rising ones at 730 ns, which is why the drive follows the cause's ramp. Each chain's step limit (2 ns and 0.2 ns) was checked once against a run at `tran 1n`: every stage delay lies within 0.07 ns.

## Cross-check on the extracted slice

The slice is extracted with wire resistance and capacitance, and the estimate takes the same netlist's wiring capacitance. The rows hold the absolute error in percent of the ngspice figure. For delay, each side's worst clock-to-b and worst capture are compared, and the row takes the worse of the two errors.

| Corner | Clock to b, ns (estimated, ngspice, error) | Capture, ns | Energy per cycle, fJ | Leakage, worst state, nA |
|---|---|---|---|---|
| tt | 22.92, 21.78, 5.2% | 73.66, 62.18, 18.5% | 92.44, 95.74, 3.4% | 1.499, 1.432, 4.6% |
| ss | 42.49, 39.37, 7.9% | 129.56, 117.90, 9.9% | 90.69, 91.75, 1.1% | 0.1451, 0.1396, 4.0% |
| ff | 14.89, 14.30, 4.1% | 33.74, 41.93, 19.6% | 104.39, 109.61, 4.8% | 18.32, 16.50, 11.0% |

Every row holds 25% at every corner: delay at most 19.6%, energy 4.8% and leakage 11.0%. Our goal of 10% is missed by the capture at tt and ff and by the leakage at ff.

Each capture of the energy window, in ns (estimated against ngspice):

| Falling edge | tt | ss | ff |
|---|---|---|---|
| 4.005 us, cmp 0 | 70.9 / 62.2 | 128.7 / 117.9 | 29.7 / 41.9 |
| 6.005 us, shift 1 | 53.5 / 56.9 | 126.2 / 102.9 | 29.4 / 40.7 |
| 8.005 us, cmp 0 | 46.8 / 57.2 | 95.3 / 111.5 | 24.5 / 33.4 |
| 11.005 us, shift 1 | 73.7 / 57.7 | 129.6 / 101.7 | 33.7 / 40.5 |

Single captures miss by up to 29%, more than the worst-against-worst comparison of the row shows. The error sits in the master's two stages, the write and the rising rail that follows it:

- At ff every capture reads 17% to 29% fast. ngspice takes 27 ns from the master gate at mid-supply to mt at mid-supply in the capture at 4.005 us, and the estimate 15 ns. In ngspice mt barely moves until the data rail and the node between the hold and master gates have fallen, and the master gate's rise first lifts mt by about 45 mV through its overlap capacitance. The estimate counts the inner nodes' charge but not that delay nor the coupling.
- At tt and ss the captures scatter from 18% fast to 28% slow. The two shifts of 1 read alike in ngspice (56.9 and 57.7 ns at tt) but 53.5 and 73.7 ns in the estimate, whose write of mf takes 22.5 ns in the first and 37.1 ns in the second after the master gate. In the second, mf falls 8.6 ns later and mt rises 27.7 ns after it against 20.4 ns in ngspice.

The clock-to-b estimate is 2% to 9% slow at every edge. The leakage reads all four held states 3% to 5% high at tt and ss and 11% high at ff. We have not traced which devices carry the excess at ff.

The current form, the rule for inner nodes and the step growth of the states were chosen during this work while comparing with these ngspice runs, so the rows are not an independent test of those choices. The constants come from the chains alone and were never fitted to the slice.

## Planted fault

The fault `fit_temperature` (`tests/faults/fit_temperature.patch`) makes the estimator take the corner's temperature in Celsius as kelvin, so VT is 2.3 mV at 27 °C. The off-currents collapse by more than four decades, and the leakage row fails at every corner. In the same run the energy error rose to 31% to 39%. The estimate no longer switches the slave or the master at all, so no delay figure could be compared and the delay row has no value.

| Corner | Leakage estimated under the fault (nA) | ngspice (nA) | Leakage error | Energy error |
|---|---|---|---|---|
| tt | 4.97e-5 | 1.432 | 100% | 32.0% |
| ss | 4.41e-5 | 0.1396 | 99.97% | 31.2% |
| ff | 4.51e-5 | 16.50 | 100% | 39.3% |

At first the faulted estimator stopped with an unconverged steady state at ss, and a crash is no catch. Its Newton steps were limited to 0.1 V, which is 43 thermal voltages under the fault. Steps are now limited to four thermal voltages (0.1 V at 27 °C), and states are marched in time, a long hold keeping the marched state where the steady-state solve fails. Limiting the steps alone did not end the crash.

## Speed

One estimate of the slice (all 31 clock phases of the slice bench timed, and the standby deck) took 2.61 s of processor time, mean of 5. One ngspice transient of the slice bench on the slice extracted with wire resistance took 14.28 s with KLU, mean of 3, at tt. The ratio is 1/5.5, against the thousandth that the plan asks. Both come from `make estimate-speed` at commit f3a427d, on the extracted netlist of the sign-off run of commit 677f42c. Most of the time goes to the Newton solves of the marched states and of each stage's drive, in Python. The row stands in `signoff/pending` as `speed:estimate`.
