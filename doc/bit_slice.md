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

The figures below are from the extracted netlists (Magic, wiring capacitance only). The rows at 0.6 V come from `signoff run signoff/sar_register.toml`; the row at 0.55 V comes from `signoff sim signoff/sar_register.toml slice --corner tt --at vdd=0.55` and the same for `slice_set`.

| Corner | sar_bit capture_ok | capture (ns) | clock-to-q (ns) | sar_bit_set capture_ok | capture (ns) | clock-to-q (ns) |
|---|---|---|---|---|---|---|
| tt, 0.6 V, 27 °C | 1 | 83.5 | 22.1 | 1 | 80.5 | 21.2 |
| ss, 0.6 V, 27 °C | 1 | 141.5 | 39.7 | 1 | 143.5 | 38.0 |
| ff, 0.6 V, 27 °C | 1 | 58.5 | 14.8 | 1 | 57.5 | 14.2 |
| tt, 0.55 V, 27 °C | 1 | 212.5 | 39.4 | 1 | 198.5 | 36.7 |

The crossings were run once, outside CI, with ngspice on the same extracted netlists. The deck was the one that `signoff sim` wrote for tt at 0.55 V, with the corner section, supply and temperature changed.

| Crossing | sar_bit capture_ok | capture (ns) | clock-to-q (ns) | sar_bit_set capture_ok | capture (ns) | clock-to-q (ns) |
|---|---|---|---|---|---|---|
| ss, 0.55 V, 0 °C | 0 | not settled | | 0 | not settled | |
| ff, 0.55 V, 70 °C | 1 | 75.5 | 17.3 | 1 | 76.5 | 16.5 |
| sf, 0.6 V, 27 °C | 1 | 148.5 | 35.8 | 1 | 147.5 | 34.2 |
| fs, 0.6 V, 27 °C | 1 | 296.5 | 29.3 | 1 | 322.5 | 27.5 |
| fs, 0.55 V, 27 °C | 0 | not settled | | 0 | not settled | |

A mismatch run of `sar_bit` was also made once outside CI: 40 samples with seeds 1 to 40, in the kit's tt_mm section at 0.55 V and 27 °C, on the same extracted netlist. Every sample captured correctly. The capture time reached 243.5 ns at worst (mean 210.3 ns, standard deviation 14.2 ns), and the clock-to-q delay 45.3 ns (mean 39.9 ns). The capture margin at 0.55 V is therefore thin against the 245 ns row, although that row binds only at 0.6 V.

Neither cell contains a kit resistor or capacitor, so the passive corners do not apply. The layout of each cell is 39.7 by 15.05 um, 597.5 um2, with 61 devices.

## Open points

- The master write is ratioed against the weak stack. In the kit's fs section (slow NMOS, fast PMOS) the capture takes longer than the 245 ns row at 0.6 V, and at 0.55 V no capture that changes the stored bit completes.
- At ss, 0 °C and 0.55 V the master has not settled at the capturing edge. The edge completes the write, but b takes its new value more than 100 ns after the edge, so the slice rows are not met there.
- Ten slices at 597.5 um2 leave no room for the rings and routing within the register's 6000 um2. Two trials did not pay: narrowing the 4 um standard NMOS of the data path to 3 um saved 7% of the area but raised the capture time at tt and 0.55 V from 212.5 ns to 315.5 ns, and folding them into 2 um fingers saved 11% but raised the capture time at ss from 141.5 ns to 159.5 ns. The channel of the current layout is already at its density of 14 tracks, so the next saving has to come from routing single-row nets over their own row.

- The master takes only the first value it sees in a low phase. If cmp still holds the previous decision when the master opens and the new decision arrives later than about 25 ns after the falling edge at ff and 0.65 V (60 ns at tt, 0.6 V), the new decision is lost, and the master stays half-written with a steady current of about 350 nA. The same state follows power-up without preset. This was found by an independent review of the slice; `benches/slice_late.sp` shows it at tt and ff. Until it is fixed, the capture figure above holds only for data that changes within that time.

All of these stand in `signoff/pending`.
