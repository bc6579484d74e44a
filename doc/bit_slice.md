# Bit slice of the SAR register

`sar_bit` is one bit of the non-redundant SAR register: a master-slave flip-flop with a dual-rail data path and a shift, comparator and hold input select. `sar_bit_set` is the same cell with the preset acting on the other master rail, for bit 9. Both run from 0.6 V and capture on the rising clock edge.

| Port | Direction | Function |
|---|---|---|
| clk | input | Conversion clock, rising edge captures |
| preset_n | input | Asserted low: `sar_bit` clears and `sar_bit_set` sets, with the clock running |
| nz | input | Low when any lower bit is set (z active low); low holds the bit |
| cmp | input | Comparator decision for the bit under test, settled at least 420 ns before the rising edge (70 ns after the falling edge at 1 MHz) |
| b_up, b_up_n | input | Both rails of the next more significant bit |
| b, b_n | output | The bit and its complement |
| vdd, vss | supply | 0.6 V and ground |

The next state is b when nz is low, cmp when nz is high and b is set, and b_up when nz is high and b is clear.

## Data path

The standard-threshold PMOS passes almost nothing at 0.6 V, so every capture is a pull-down by standard NMOS on one rail. The true rail reaches the master through a transmission gate from cmp (selected by b) or from b_up (selected by b_n). The false rail is pulled down by cmp itself through two series NMOS (cmp and b), or passed from b_up_n (selected by b_n). The comparator complement is therefore never built as a driven signal, and no slow rising rail loads the master. Each rail then passes the master gate and the hold device (gate nz) into the master.

## Master and slave

The master is a pair of cross-coupled low-threshold inverters. Each of its PMOS draws from its own supply node (mvt for the true rail, mvf for the false rail), and three sources feed each node:

| Source | Device | On while |
|---|---|---|
| Header | 1/0.5 um low-threshold PMOS, gate ckn | the master holds (clock high) |
| Keeper | four 0.5/1.0 um low-threshold PMOS in series, gates at vss | always |
| Restore | 1/0.5 um low-threshold PMOS, gate mtd or mfd | the other rail has been high for a while |

While the master is transparent, the rail that holds a one is fed only through its keeper, so a standard NMOS write pulls it down against a weak stack. The restore of the rail that holds a zero is on, so when a later write flips the latch that rail rises at full strength. Each restore is driven by a slow inverter from the master buffer of the other rail (mtd from mfb, mfd from mtb). Its pull-down is a standard 0.42/0.35 um NMOS, so the restore turns on only once the written rail is near ground, and its pull-up is a 0.42/4.0 um low-threshold PMOS, so the restore stays on while the rail rises. No source of a master rail depends on the slave, so the last comparator value before the edge wins, and no held state leaves a write fighting a restore.

Two low-threshold inverters buffer the master rails, and the slave gates are fed from them. The slave therefore never disturbs the master, and both of its rails are driven at full strength when it opens. The slave latch has its PMOS tied to vdd and a clocked footer, which is off while the slave is transparent. Two low-threshold inverters drive b and b_n from the slave.

## Clocks and preset

Two inverters make ckn and ck from clk. The master header is gated by ckn, so it turns on one gate delay after the rising edge, together with the PMOS of the slave gates and before the master gate closes. The master gate is enabled by mg, which an inverter makes from mgb = NAND(ckn, preset_n).

The preset uses preset_n directly, because a standard-threshold inverter of it took more than 1 us to rise at ss. While preset_n is low, mgb holds the master gate closed, and hg = NAND(ck, preset_n) and mgb are both high. A stack of three standard 4/0.35 um NMOS gated by hg, mgb and ckn then pulls the master down (true rail in `sar_bit`, false rail in `sar_bit_set`) while the clock is low. The header is off then, so the preset fights only the keeper, and the first low phase of a preset clears the master from any state, including power-up.

## Device flavours

Low-threshold devices are used only on the clock-to-Q path: the clock inverters and gates, the master latch with its supply and buffers, the slave gates and latch, and the output drivers. The input select, the comparator pull-down, the master gate, the hold devices, the preset stack and the two NMOS that turn the restores on are standard. Every L is at least 0.35 um and every low-threshold PMOS has L of at least 0.5 um. `safnir.flavour` refuses a netlist that breaks these rules. The sizes are in `sizes/sar_register.toml`. They were chosen by simulation of these benches and will be replaced by the sizing search.

## Results

The slice bench (`benches/slice.sp`, and `benches/slice_set.sp` for the set variant) runs at 1 MHz with 50% duty and 10 ns edges, changes the inputs 10 ns after each falling edge and loads b and b_n with 20 fF. It captures 0 and 1 from each of cmp, shift and hold, and presets twice, the second time from a stored one (from a stored zero for `sar_bit_set`). `python3 -m safnir.measure slice` reads the waveforms and prints three figures.

| Figure | Meaning | Limit |
|---|---|---|
| slice.capture_ok | 1 when every capture and both presets give the expected bit, with b_n its complement | at least 1 |
| slice.capture_ns | Worst time from the later of the data change and the master opening (taken at the falling clock edge) to both master rails within 10% of their final levels | at most 245 ns |
| slice.clock_to_q_ns | Worst rising clock edge to b crossing mid-supply, over captures that change b | at most 50 ns |

The late-comparator bench (`benches/slice_late.sp`) is the slice bench with cmp changing 70 ns after each falling edge, so the master first sees the old decision and must take the new one. The very-late bench (`benches/slice_vlate.sp`) moves the change to 400 ns, 90 ns before the rising edge, and adds the setup margin (`slice_vlate.slack_ns`, the capturing edge less the time the master settles on the expected bit). The standby bench (`benches/slice_standby.sp`, read by `python3 -m safnir.standby`) ramps vdd over 8 us and holds eight states with the clock stopped: power-up without preset, each stored bit with the clock low and high, cmp moved twice with the clock low, and preset with the clock high. It prints the mean supply current of each state over a 2 us window late in the state, and the worst of them.

All figures below are from the extracted netlists (Magic, wiring capacitance only) of the reworked master, 68 devices a cell. The rows at 0.6 V come from `signoff run signoff/sar_register.toml`, and the row at 0.55 V from `signoff sim signoff/sar_bit_crossings.toml slice slice_set --corner tt_27c_0v55 --at vdd=0.55`.

| Corner | sar_bit capture_ok | capture (ns) | clock-to-q (ns) | sar_bit_set capture_ok | capture (ns) | clock-to-q (ns) |
|---|---|---|---|---|---|---|
| tt, 0.6 V, 27 °C | 1 | 79.5 | 23.5 | 1 | 83.5 | 22.0 |
| ss, 0.6 V, 27 °C | 1 | 144.5 | 41.7 | 1 | 156.5 | 39.7 |
| ff, 0.6 V, 27 °C | 1 | 51.5 | 15.5 | 1 | 55.5 | 14.7 |
| tt, 0.55 V, 27 °C | 1 | 181.5 | 42.9 | 1 | 186.5 | 39.9 |

| Corner | slice_late capture_ok | capture (ns) | slice_vlate capture_ok | slack (ns) | slice_standby (nA) |
|---|---|---|---|---|---|
| tt, 0.6 V, 27 °C | 1 | 148.5 | 1 | 23.5 | 1.76 |
| ss, 0.6 V, 27 °C | 1 | 317.5 | 0 | -29.5 | |
| ff, 0.6 V, 27 °C | 1 | 51.5 | 1 | 47.5 | 16.5 (printed only) |

The late capture at ss takes 317.5 ns because the 70 ns of the old value pull the true rail part of the way down without flipping the latch, and the rail then returns through its keeper alone. With the change at 400 ns, the old value has already flipped the master at ss, and the write back (about 140 ns there) cannot settle in the 90 ns left, so both comparator captures of `slice_vlate` fail at ss. It is a stretch row. The master is sized for a comparator change up to 70 ns after the falling edge. The worst standby state at tt is power-up without preset with the clock low (1.76 nA). The other seven lie between 1.31 and 1.42 nA, and none shows a write fighting a restore. As a second simulation, an operating point of the same extracted cell at tt with the inputs of the stored-zero, clock-low state and the master and slave set to zero gives 1.309 nA against the bench's 1.308 nA, and with the slave left at one (the power-up state) 1.728 nA against 1.764 nA (one run outside CI).

The crossings run in CI as rows of `signoff/sar_bit_crossings.toml`, on the same extracted netlists. The figures come from `signoff run signoff/sar_bit_crossings.toml`. A capture that does not settle within the half period is printed as the 500 ns window (490 ns where the data change 10 ns after the edge).

| Crossing | sar_bit capture_ok | capture (ns) | clock-to-q (ns) | sar_bit_set capture_ok | capture (ns) | clock-to-q (ns) | slice_late capture_ok |
|---|---|---|---|---|---|---|---|
| ss, 0.55 V, 0 °C | 0 | 500 | | 0 | 500 | | 0 |
| ff, 0.55 V, 70 °C | 1 | 63.5 | 18.7 | 1 | 71.5 | 17.7 | 1 |
| sf, 0.55 V, 0 °C | 0 | 500 | | 0 | 500 | | 0 |
| fs, 0.55 V, 27 °C | 0 | 500 | | 0 | 500 | | 0 |
| fs, 0.6 V, 0 °C | 0 | 490 | 44.4 | 0 | 500 | 41.4 | 0 |
| sf, 0.6 V, 27 °C | 1 | 175.5 | 40.4 | 1 | 209.5 | 39.7 | 1 |
| fs, 0.6 V, 27 °C | 1 | 166.5 | 33.1 | 1 | 187.5 | 31.1 | 1 |

Against the first slice, the rework meets the crossings at fs and sf at 0.6 V (the first slice took 297 and 323 ns at fs) and the late comparator at every locked corner. The four crossings that fail stand in `signoff/pending`, and the design review gives the analysis and the attempts behind each.

## Mismatch

`make slice-mismatch SEEDS=200 JOBS=6` runs `slice_late` on the extracted `sar_bit` at tt, 0.55 V and 27 °C with 200 mismatch samples (sample k has seed k), outside CI, and `python3 -m safnir.mismatch` writes `build/mismatch/report.md`. The run on the reworked master gave:

| Item | Value |
|---|---|
| Samples | 200, seeds 1 to 200 |
| Failing samples | none |
| Capture time, mean | 180.7 ns |
| Capture time, standard deviation | 6.7 ns |
| Mean plus 4.5 sigma | 210.7 ns, within the 480 ns before the edge |
| Worst sample | seed 155, 201.5 ns |
| Clock-to-q | 37.7 to 53.6 ns |

The clock-to-q range is printed by `signoff sim` for the same run. It is not a row at 0.55 V.

## Layout

Neither cell contains a kit resistor or capacitor, so the passive corners do not apply. `sar_bit` is 55.3 by 14.51 um (802.4 um2) and `sar_bit_set` 54.9 by 14.51 um (796.6 um2), both with 68 devices, from `make layouts`. The first slice was 597.5 um2 with 61 devices. The rework added the restore triggers, a fourth keeper device on each rail, the third preset device and the 6 um data path.

## Open points

- Four crossings fail: ss, 0 °C, 0.55 V and sf, 0 °C, 0.55 V, where no capture that changes the bit settles in the half period, and fs at 0.55 V and at 0 °C and 0.6 V, where the standard NMOS write is weaker than the keeper. They are out of reach for a ratioed master within the flavour rule, as the design review shows.
- At ss with 30 ns clock edges and a second slice on b, clock-to-bit is 54.3 ns (one run outside CI, the slice deck of `signoff run` at ss with the clock edges changed and a second `sar_bit` loading b and b_n).
- Ten slices at about 800 um2 leave no room for the register's rings and routing within 6000 um2. The area work that follows lays the slice out again.
- `slack_ns` reads a coupling dip of about 60 mV on a master rail of `sar_bit_set` after the edge (sf, 0.6 V) as a master not yet settled, and prints -23.5 ns although the capture is correct.

All of these stand in `signoff/pending` or in the design review.
