# Bit slice of the SAR register

`sar_bit` is one bit of the non-redundant SAR register: a master-slave flip-flop with a dual-rail data path and a shift, comparator and hold input select. `sar_bit_set` is the same select and flip-flop with the flip-flop's rails crossed, so that its preset sets the bit, for bit 9. Both run from 0.6 V and capture on the rising clock edge.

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
| Keeper | four 0.5/1.0 um low-threshold PMOS in series, gates at vss, and on the preset rail a 1/0.5 um low-threshold PMOS gated by mgb | always, except on the preset rail while preset_n is low |
| Restore | 1/0.5 um low-threshold PMOS, gate mtd or mfd | the other rail has been high for a while, and on the preset rail only while preset_n is high |

While the master is transparent, the rail that holds a one is fed only through its keeper, so a standard NMOS write pulls it down against a weak stack. The restore of the rail that holds a zero is on, so when a later write flips the latch that rail rises at full strength. Each restore is driven by a slow inverter from the master buffer of the other rail (mtd from mfb, mfd from mtb). Its pull-down is a standard 0.42/0.35 um NMOS, so the restore turns on only once the written rail is near ground, and its pull-up is a 0.42/4.0 um low-threshold PMOS, so the restore stays on while the rail rises. No source of a master rail depends on the slave, so the last comparator value before the edge wins, and no held state leaves a write fighting a restore.

Two low-threshold inverters buffer the master rails, and the slave gates are fed from them. The slave therefore never disturbs the master, and both of its rails are driven at full strength when it opens. The slave latch has its PMOS tied to vdd and a clocked footer, which is off while the slave is transparent. Two low-threshold inverters drive b and b_n from the slave.

## Clocks and preset

Two inverters make ckn and ck from clk. The master header is gated by ckn, so it turns on one gate delay after the rising edge, together with the PMOS of the slave gates and before the master gate closes. The master gate is enabled by mg, which an inverter makes from mgb = NAND(ckn, preset_n).

The preset uses preset_n directly, because a standard-threshold inverter of it took more than 1 us to rise at ss. While preset_n is low, mgb holds the master gate closed, and hg = NAND(ck, preset_n) and mgb are both high. A stack of three standard 4/0.35 um NMOS gated by hg, mgb and ckn then pulls the flip-flop's true rail down while the clock is low (the slice's true rail in `sar_bit`, its false rail in `sar_bit_set`).

The rail that the preset pulls down has nothing feeding it while preset_n is low. The header is off in the low phase, the keeper is opened by the PMOS gated by mgb, and the restore trigger of that rail has a standard 0.42/0.35 um NMOS gated by preset_n in series with its pull-down, so the restore cannot turn on. The preset is therefore not a ratioed write, and the first low phase of a preset clears the master from any state, including a power-up state in which the latch sits half-written. The other rail keeps its restore and rises at full strength. Both devices act only on the preset rail, and outside preset they are on and change nothing but the keeper's strength by about 6%. Why the preset needs this is in the section Preset.

## Device flavours

Low-threshold devices are used only on the clock-to-Q path: the clock inverters and gates, the master latch with its supply (the keeper cut included) and buffers, the slave gates and latch, and the output drivers. The input select, the comparator pull-down, the master gate, the hold devices, the preset stack, the two NMOS that turn the restores on and the NMOS that enables one of them are standard. Every L is at least 0.35 um and every low-threshold PMOS has L of at least 0.5 um. `safnir.flavour` refuses a netlist that breaks these rules. The sizes are in `sizes/sar_register.toml`. They were chosen by simulation of these benches and will be replaced by the sizing search.

## Schematics

The slice is drawn in xschem as a hierarchy. The input select (`sar_select`) and the D flip-flop (`sar_dff`) each have a schematic and a symbol. The flip-flop holds its slave latch as a cell of its own (`sar_slave`), so the master and the slave are drawn apart. `sar_bit` is the select wired to the flip-flop, with b and b_n fed back to the select. `sar_bit_set` wires the same two cells with the data rails and the outputs crossed (the select's d to the flip-flop's d_n, and the flip-flop's q to b_n). The flip-flop's preset pulls its own true master rail low, which then is the slice's false rail, so the preset sets b. Signals flow from left to right in every sheet.

| Cell | Devices | Ports | Source |
|---|---|---|---|
| sar_select | 8 | cmp, b_up, b_up_n, b, b_n in, d and d_n out | written directly as xschem text; no script in the tree writes it |
| sar_slave | 13 | ck, ckn, d, d_n in, q and q_n out | laid out by `python3 xschem/compose.py` |
| sar_dff | 49 and the slave | clk, preset_n, en (low holds), d, d_n in, q and q_n out | laid out by `python3 xschem/compose.py` |
| sar_bit, sar_bit_set | the select and the flip-flop | as in the port table above | laid out by `python3 xschem/compose.py` |

`xschem/compose.py` places every device, wire and label by coordinate and writes the schematics and symbols of all cells but the select. Each file it writes says so, and a unit test checks that the committed files are what it writes, so a change is made in the script. The sizes stay symbolic in the schematics (W=w_GROUP, L=l_GROUP). `python3 -m safnir.netlist` writes the LVS netlists in `cells/` from the schematics and `sizes/sar_register.toml`. These keep the hierarchy: the select, the slave and the flip-flop are subcircuits, each checked against the pins of its symbol, and the slice instantiates them. signoff's LVS takes the subcircuits from the same file and matches the flat Magic extraction of the layout, with no cell left as a black box. Extracted nets keep the hierarchy's names (`xff_mt` for the flip-flop's true master rail), and the benches probe them as `xdut.xff.mt`.

The pictures are exported by xschem in batch with `make pictures`, which runs this command in `xschem/` for each sheet, with a HOME of its own:

    xschem -q -x --rcfile $PDK_ROOT/sky130A/libs.tech/xschem/xschemrc --tcl "set dark_colorscheme 0" --svg --plotfile ../build/figures/NAME.svg NAME.sch

The copies in `doc/figures` are compared with a fresh export on every `signoff run signoff/sar_register.toml` (its rebuilt check), and are renewed with `cp build/figures/*.svg doc/figures/` after a change.

![Input select, sar_select](figures/sar_select.svg)

![D flip-flop, sar_dff](figures/sar_dff.svg)

![Slave latch, sar_slave](figures/sar_slave.svg)

![Bit slice, sar_bit](figures/sar_bit.svg)

![Bit slice preset to one, sar_bit_set](figures/sar_bit_set.svg)

## Results

The slice bench (`benches/slice.sp`, and `benches/slice_set.sp` for the set variant) runs at 1 MHz with 50% duty and 10 ns edges, changes the inputs 10 ns after each falling edge and loads b and b_n with 20 fF. It captures 0 and 1 from each of cmp, shift and hold, and presets twice: first from the operating point at power-up, then from a stored one (from a stored zero for `sar_bit_set`). `python3 -m safnir.measure slice` reads the waveforms and prints these figures.

| Figure | Meaning | Limit |
|---|---|---|
| slice.capture_ok | 1 when every capture and both presets give the expected bit, with b_n its complement, and every capture and preset settles in its own low phase | at least 1 |
| slice.capture_ns | Worst time from the later of the data change and the master opening (taken at the falling clock edge) to both master rails within 10% of their final levels | at most 245 ns |
| slice.clock_to_q_ns | Worst rising clock edge to b crossing mid-supply, over captures that change b | at most 50 ns |
| slice.preset_ns | Worst time from the start of the first low clock phase under preset to both master rails within 10% of the preset's levels, held to that phase's rising edge. A preset that settles later, or is undone, counts as lost and reads the whole phase | at most 245 ns |

The settling times are interpolated between time points. The late-comparator bench (`benches/slice_late.sp`) is the slice bench with cmp changing 70 ns after each falling edge, so the master first sees the old decision and must take the new one. The very-late bench (`benches/slice_vlate.sp`) moves the change to 400 ns, 90 ns before the rising edge, and adds the setup margin (`slice_vlate.slack_ns`, the capturing edge less the time the master settles on the expected bit). The standby bench (`benches/slice_standby.sp`, read by `python3 -m safnir.standby`) ramps vdd over 8 us and holds eight states with the clock stopped: power-up without preset, each stored bit with the clock low and high, cmp moved twice with the clock low, and preset with the clock high. It prints the mean supply current of each state over a 2 us window late in the state, and the worst of them.

Each bench sets the largest step that ngspice may take: 5 ns for `slice` and `slice_vlate`, 3 ns for `slice_set`, 50 ns for `slice_standby`, and 1 ns for `slice_late`. Every figure of every bench at every corner of both configurations lies within 1% or 1 ns of a run of the same deck at 1 ns (`doc/ci_budget.md`).

The figures at 0.6 V below come from `signoff run signoff/sar_register.toml` on the slices extracted with wire resistance and capacitance, 70 devices a cell in the schematic, and the row at 0.55 V from `signoff sim signoff/sar_bit_crossings.toml slice slice_set slice_late --corner tt_27c_0v55 --at vdd=0.55 --samples 0` on the same slices extracted with wiring capacitance only, both at commit 37d6bbf. The simulations use ngspice's KLU solver in place of its default sparse one, because it runs the extracted slices with wire resistance three times faster (one comparison at tt, given in the notes of the track layout).

| Corner | sar_bit capture_ok | capture (ns) | clock-to-q (ns) | preset (ns) | sar_bit_set capture_ok | capture (ns) | clock-to-q (ns) | preset (ns) |
|---|---|---|---|---|---|---|---|---|
| tt, 0.6 V, 27 °C | 1 | 79.5 | 21.8 | 87.6 | 1 | 77.4 | 23.3 | 83.3 |
| ss, 0.6 V, 27 °C | 1 | 147.0 | 39.4 | 157.0 | 1 | 143.8 | 41.8 | 151.4 |
| ff, 0.6 V, 27 °C | 1 | 53.2 | 14.3 | 55.7 | 1 | 55.1 | 15.5 | 52.9 |
| tt, 0.55 V, 27 °C (capacitance only) | 1 | 180.5 | 38.6 | 182.5 | 1 | 185.1 | 41.6 | 173.4 |

| Corner | slice_late capture_ok | capture (ns) | slice_vlate capture_ok | slack (ns) | slice_standby (nA) |
|---|---|---|---|---|---|
| tt, 0.6 V, 27 °C | 1 | 152.9 | 1 | 21.8 | 1.41 |
| ss, 0.6 V, 27 °C | 1 | 343.1 | 0 | -28.3 | |
| ff, 0.6 V, 27 °C | 1 | 58.7 | 1 | 45.4 | 16.5 (printed only) |

The late capture at ss takes 343.1 ns because the 70 ns of the old value pull the true rail part of the way down without flipping the latch or turning its restore on, and the rail then returns through its keeper alone. With the change at 400 ns, the old value has already flipped the master at ss, and the write back cannot settle in the 90 ns left, so the comparator captures of `slice_vlate` fail at ss. It is a stretch row. The master is sized for a comparator change up to 70 ns after the falling edge. The worst of the eight states at tt is the stored one with the clock high (1.41 nA). The other seven lie between 1.31 and 1.41 nA, and preset with the clock high draws 1.33 nA, so none of the eight shows a write fighting a restore. The bench holds no state in which the clock stops low while the master holds the other value (after a low phase whose select chose it, or under preset), and such a state draws more, at tt and at ff.

The crossings run in CI as rows of `signoff/sar_bit_crossings.toml`, on the slices extracted with wiring capacitance only. The figures come from `signoff run signoff/sar_bit_crossings.toml` at commit 37d6bbf. A capture or preset that does not settle within its low phase is printed as the 500 ns window (490 ns where the data change 10 ns after the edge).

| Crossing | sar_bit capture_ok | capture (ns) | clock-to-q (ns) | preset (ns) | sar_bit_set capture_ok | capture (ns) | clock-to-q (ns) | preset (ns) | slice_late capture_ok |
|---|---|---|---|---|---|---|---|---|---|
| ss, 0.55 V, 0 °C | 0 | 500 | | 500 | 0 | 500 | | 500 | 0 |
| ff, 0.55 V, 70 °C | 1 | 66.0 | 17.0 | 66.3 | 1 | 64.0 | 18.1 | 62.6 | 1 |
| sf, 0.55 V, 0 °C | 0 | 500 | | 500 | 0 | 500 | | 500 | 0 |
| fs, 0.55 V, 27 °C | 0 | 500 | | 0 | 0 | 500 | | 0 | 0 |
| fs, 0.6 V, 0 °C | 1 | 477.7 | 39.9 | 233.9 | 0 | 500 | 37.0 | 218.9 | 0 |
| sf, 0.6 V, 27 °C | 1 | 178.4 | 36.5 | 149.7 | 1 | 179.5 | 38.0 | 143.3 | 1 |
| fs, 0.6 V, 27 °C | 1 | 181.9 | 30.1 | 145.2 | 1 | 179.9 | 31.0 | 136.7 | 1 |

The crossings that held before the preset repair still hold (ff at 70 °C and 0.55 V, and sf and fs at 27 °C and 0.6 V), with their presets within 245 ns. At fs, 0 °C, 0.6 V both presets of `sar_bit` were lost before and both now settle, and every capture of `sar_bit` there is correct, but the slowest takes 477.7 ns against the row's 245 ns. At fs and 0.55 V the preset reads 0 ns because no capture changes the stored bit, so the second preset starts from the preset level. At ss and sf at 0 °C and 0.55 V the second preset of each variant does not settle in its first low phase either, while the power-up preset starts settled. The failing rows stand in `signoff/pending`, and the design review gives the analysis and the attempts behind each.

Wire resistance was compared at two crossings by simulating the same benches on the slices extracted with resistance (`signoff sim` with the crossing corners on a configuration outside the tree that differs from the crossings configuration only in `parasitics = "rc"`):

| Crossing | Cell | Capture, C (ns) | Capture, R and C (ns) | Clock-to-q, C (ns) | Clock-to-q, R and C (ns) | Preset, C (ns) | Preset, R and C (ns) |
|---|---|---|---|---|---|---|---|
| sf, 0.6 V, 27 °C | sar_bit | 178.4 | 179.2 | 36.5 | 36.8 | 149.7 | 150.3 |
| sf, 0.6 V, 27 °C | sar_bit_set | 179.5 | 183.6 | 38.0 | 38.3 | 143.3 | 143.7 |
| fs, 0.6 V, 27 °C | sar_bit | 181.9 | 182.0 | 30.1 | 30.4 | 145.2 | 145.5 |
| fs, 0.6 V, 27 °C | sar_bit_set | 179.9 | 168.1 | 31.0 | 31.3 | 136.7 | 137.0 |

Resistance moved clock-to-q and the preset by less than 1 ns, and the worst capture by up to 12 ns, which was shorter with resistance in the set variant at fs. `slice_late` captured correctly at both crossings with either extraction, and every row holds with either.

## Preset

The preset lost in mismatch sample 26120090 at review was traced on the extracted `sar_bit` of commit 47c8df7 (the sample's deck with more probes, 1 ns step). In the first low phase of the preset mt fell from 0.55 to 0.19 V in 200 ns, while mf rose only to 0.13 V. The master buffer of mt then switched, mtd fell to 0 V within 25 ns, the restore lifted mvt from 0.38 to 0.52 V, and mt returned to 0.52 V with preset_n still low. The second low phase repeated it. The restore is meant to turn on once its rail is near ground, ready for the next rising write, but under preset it turned on before the latch had flipped. `make write-ratio` (run at commit 2e883dd, whose sizes for these paths are those of commit 47c8df7, with the 6 um and 4 um devices as the layout's fingers) gives the DC currents of one rail's paths, each with its far end at half the supply. The preset stack carries 0.67 times the write path's current at tt and 0.6 V, near the 4 to 6 ratio of their widths:

| Corner | Preset stack (nA) | Keeper (nA) | Restore (nA) | Preset over keeper | Preset over keeper and restore |
|---|---|---|---|---|---|
| tt, 0.6 V, 27 °C | 410 | 97.8 | 2581 | 4.19 | 0.15 |
| ss, 0.6 V, 27 °C | 272 | 30.4 | 1157 | 8.94 | 0.23 |
| ff, 0.6 V, 27 °C | 609 | 213 | 4460 | 2.86 | 0.13 |
| tt, 0.55 V, 27 °C | 135 | 60.2 | 1744 | 2.24 | 0.07 |
| ss, 0.55 V, 0 °C | 44.6 | 6.66 | 347 | 6.70 | 0.13 |
| ff, 0.55 V, 70 °C | 424 | 218 | 4288 | 1.94 | 0.09 |
| sf, 0.55 V, 0 °C | 168 | 2.35 | 137 | 71.4 | 1.20 |
| fs, 0.55 V, 27 °C | 61.4 | 205 | 4016 | 0.30 | 0.01 |
| fs, 0.6 V, 0 °C | 111 | 227 | 4584 | 0.49 | 0.02 |
| sf, 0.6 V, 27 °C | 814 | 14.4 | 642 | 56.5 | 1.24 |
| fs, 0.6 V, 27 °C | 197 | 275 | 5206 | 0.72 | 0.04 |

Once the restore is on, the preset cannot win anywhere but at sf, and against the keeper alone it loses at every fs point. A stronger stack would need some thirteen times the current at tt and 0.55 V, so the repair takes the fight away instead. On the rail that the preset pulls down, the restore trigger has a standard NMOS gated by preset_n in series (`restore_enable`, 0.42/0.35 um), and the keeper stack has a low-threshold PMOS gated by mgb at its top (`master_cut`, 1.0/0.5 um). mgb is high whenever the clock is high, when the header feeds the rail, and in the low phase only under preset. The two devices were first tried on the extracted netlists of commit 47c8df7, with the devices written into the netlist text by a script outside the tree, on the same 200 seeds of each bench at tt and 0.55 V (capacitance only, 5 ns step), before the layout was drawn:

| Design | slice_late failing | Preset mean, sigma (ns) | Preset mean plus 4.5 sigma (ns) | slice_set failing | Preset mean plus 4.5 sigma (ns) |
|---|---|---|---|---|---|
| As at commit 47c8df7 | 14 (power-up preset) | 294.4, 60.5 | 566.5 | 5 | 450.6 |
| Restore trigger off under preset | none | 279.2, 17.7 | 358.9 | none | 324.0 |
| Trigger and keeper off under preset | none | 224.2, 10.0 | 269.1 | none | 259.1 |

The 19 samples that failed before the repair lost their power-up preset. They start from an operating point in which the latch is half-written and held by its restore against the preset stack (mt at 0.35 V and mf at 0.18 V in seed 1), which the second low phase clears. The bench's old figures read b after the preset and passed them. Both devices are kept. With the keeper cut as well, the preset does not depend on the ratio at all, and at fs, 0 °C, 0.6 V both presets of `sar_bit` now settle (233.9 ns) where both were lost. Sample 26120090 presets in 185.2 ns on the repaired cell.

## Mismatch

`make slice-mismatch SEEDS=200 JOBS=6` runs, outside CI, `slice_late` on `sar_bit` and `slice_set` on `sar_bit_set` at tt, 0.55 V and 27 °C with 200 mismatch samples each (sample k has seed k), and the first 90 samples of draw 2612, whose sample 26120090 lost its preset at review. It uses the slices of the crossings configuration, extracted with wiring capacitance only. `python3 -m safnir.mismatch` writes a report for each into `build/mismatch/`. The figures below come from that run at commit 37d6bbf.

| Item | slice_late, seeds 1 to 200 | slice_set, seeds 1 to 200 | slice_late, seeds 26120001 to 26120090 |
|---|---|---|---|
| Failing samples | none | none | none |
| Capture time, mean and sigma | 194.1 ns, 19.1 ns | 178.4 ns, 11.5 ns | 194.6 ns, 19.5 ns |
| Capture time, mean plus 4.5 sigma | 280.0 ns, bound 420 ns | 230.3 ns, bound 480 ns | 282.5 ns, bound 420 ns |
| Worst capture | seed 104, 282.5 ns | seed 170, 223.0 ns | seed 26120047, 271.8 ns |
| Preset time, mean and sigma | 183.5 ns, 8.0 ns | 175.2 ns, 8.5 ns | 185.0 ns, 8.8 ns |
| Preset time, mean plus 4.5 sigma | 219.6 ns, bound 480 ns | 213.3 ns, bound 480 ns | 224.5 ns, bound 480 ns |
| Worst preset | seed 192, 211.7 ns | seed 119, 201.2 ns | seed 26120073, 201.1 ns |
| Clock-to-q, as printed by `signoff sim` | 34.1 to 50.5 ns | 36.1 to 50.3 ns | 34.8 to 47.4 ns |

Every mean plus 4.5 sigma lies within its bound, and sample 26120090 captures in 194.6 ns and presets in 185.2 ns. The bounds are the time left before the capturing edge: 420 ns for the captures of `slice_late`, which are timed from the comparator change 70 ns after the falling edge, and 480 ns for the presets and for the captures of `slice_set`. The capture times of `slice_late` spread more than on the track layout (sigma 7.9 ns there). Their tail is the first capture after the preset that raises the preset rail (shift 1 at 2.505 us). The restore trigger of that rail only starts when preset_n is released, and a probe of seed 104, the worst sample, showed mtd still at 0.17 V 300 ns later, so the rail rose through its keeper and took 282.5 ns against 162 to 164 ns for the later shift captures of the same sample. The same capture is the worst of the nominal benches at tt and 0.55 V (180.5 ns against 160.5 ns) and at fs, 0 °C, 0.6 V (477.7 against 407.3 ns). The design review lists it with a proposed fix. Clock-to-q is not a row at 0.55 V.

## Static-master study

`sar_bit_static` and `sar_bit_static_set` measure what the flavour rule costs. They break the flavour rule of the statement of work, because the pull-up of each master rail is a network of low-threshold PMOS in the select. They are study cells only. The register does not use them, `safnir.flavour` refuses them (shown by a test in `tests/test_flavour.py`), `python3 -m safnir.netlist` writes them only with `--study` and only into `build/`, and they are simulated on their schematics outside CI. They are never signed off and add no row to `signoff/pending`.

The study keeps the slice's select NMOS, slave, master latch, buffers, clock inverters and preset stack, with the same sizes. It changes the master write:

- Each master rail is a complementary gate (`sar_select_static`). The pull-down is the slice's standard NMOS select path in series with one standard 6/0.35 um NMOS gated by the write enable we, which takes the place of both the master gate and the hold device. The pull-up is the exact complement of the select path, 4.0/0.5 um low-threshold PMOS gated by the same data, in series with one more gated by we_n (group static_pull_up in `sizes/studies/sar_bit_static.toml`).
- we is high while the clock is low and preset_n and nz are high (a NAND3 and an inverter).
- The master latch keeps its two headers and loses the keeper stacks and the restore devices. Both headers are off while we is high, so no write is ratioed. The header of the true rail is also off during preset, so the preset stack pulls that rail down against nothing. The middle device of the preset stack is gated by NAND(ckn, preset_n), because we_n is also high during a hold.
- The schematic holds 16 fF on each master rail for the wiring. The extracted `sar_bit` has 15.8 fF of wiring on its true master rail and 14.2 fF on its false one (`build/signoff/sar_register/netlists/sar_bit.spice`, from `signoff run signoff/sar_register.toml` at commit 2b9cb08, summed once in Python and once with awk). The schematic netlist carries no junction areas, so the study sees less device capacitance than an extracted cell would.

The cell has 64 devices and the two capacitors. `make study-static JOBS=5` writes the netlists, puts the study cells into copies of the slice benches and runs `signoff sim --schematic` with `signoff/studies/sar_bit_static.toml`. All study figures below are from that run at commit 5da43dd. The slice's figures beside them are those of the master-rework layout, extracted with wiring capacitance only, from before the track layout; the Results section now gives the track layout's. A failed capture (capture_ok 0) is written as fail.

| Corner | sar_bit capture (ns) | sar_bit_static capture (ns) | sar_bit_set capture (ns) | sar_bit_static_set capture (ns) | slice_late, sar_bit | slice_late, sar_bit_static (ns) |
|---|---|---|---|---|---|---|
| tt, 0.6 V, 27 °C | 79.5 | 38.5 | 83.5 | 38.5 | 148.5 ns | 38.5 |
| ss, 0.6 V, 27 °C | 144.5 | 59.5 | 156.5 | 59.5 | 317.5 ns | 59.5 |
| ff, 0.6 V, 27 °C | 51.5 | 28.5 | 55.5 | 28.5 | 51.5 ns | 28.5 |
| tt, 0.55 V, 27 °C | 181.5 | 64.5 | 186.5 | 64.5 | not run | 64.5 |
| ss, 0.55 V, 0 °C | fail | 207.5 | fail | 208.5 | fail | 207.5 |
| ff, 0.55 V, 70 °C | 63.5 | 32.5 | 71.5 | 32.5 | captured | 32.5 |
| sf, 0.55 V, 0 °C | fail | 399.5 | fail | 429.5 | fail | 399.5 |
| fs, 0.55 V, 27 °C | fail | 103.5 | fail | 101.5 | fail | 103.5 |
| fs, 0.6 V, 0 °C | fail | 69.5 | fail | 68.5 | fail | 69.5 |
| sf, 0.6 V, 27 °C | 175.5 | 80.5 | 209.5 | 85.5 | captured | 80.5 |
| fs, 0.6 V, 27 °C | 166.5 | 52.5 | 187.5 | 51.5 | captured | 52.5 |

| Corner | sar_bit clock-to-q (ns) | sar_bit_static clock-to-q (ns) | sar_bit_set clock-to-q (ns) | sar_bit_static_set clock-to-q (ns) |
|---|---|---|---|---|
| tt, 0.6 V, 27 °C | 23.5 | 15.4 | 22.0 | 15.4 |
| ss, 0.6 V, 27 °C | 41.7 | 25.4 | 39.7 | 25.1 |
| ff, 0.6 V, 27 °C | 15.5 | 11.1 | 14.7 | 11.1 |
| tt, 0.55 V, 27 °C | 42.9 | 27.2 | 39.9 | 27.3 |
| ss, 0.55 V, 0 °C | | 79.9 | | 79.3 |
| ff, 0.55 V, 70 °C | 18.7 | 13.4 | 17.7 | 13.5 |
| sf, 0.55 V, 0 °C | | 98.1 | | 97.6 |
| fs, 0.55 V, 27 °C | | 48.1 | | 48.4 |
| fs, 0.6 V, 0 °C | 44.4 | 30.0 | 41.4 | 30.1 |
| sf, 0.6 V, 27 °C | 40.4 | 26.9 | 39.7 | 26.8 |
| fs, 0.6 V, 27 °C | 33.1 | 23.2 | 31.1 | 23.3 |

| Figure | sar_bit (extracted) | sar_bit_static (schematic) |
|---|---|---|
| slice_standby at tt, worst state | 1.76 nA (power-up, clock low) | 1.27 nA (stored one, clock low) |
| slice_standby at ff, worst state | 16.5 nA | 14.85 nA (stored one, clock high) |
| Mismatch samples of slice_late at tt, 0.55 V | 200, none failing | 40, none failing |
| Capture time, mean and standard deviation | 180.7 ns, 6.7 ns | 64.2 ns, 2.3 ns |
| Worst sample | seed 155, 201.5 ns | seed 38, 69.5 ns |
| Mean plus 4.5 sigma | 210.7 ns | 74.5 ns |

Every capture of the static master is correct at every corner and crossing, and it meets every slice row (capture at most 245 ns, clock-to-q at most 50 ns) at the three locked corners, at tt and 0.55 V, and at five of the seven crossings (ff at 70 °C and 0.55 V, fs at 0.55 V, fs at 0 °C and 0.6 V, and sf and fs at 27 °C and 0.6 V). The ratioed slice fails two of these five (fs at 0.55 V, and fs at 0 °C and 0.6 V). The static master misses two crossings:

- At ss, 0 °C, 0.55 V the captures take at most 208.5 ns, but clock-to-q is 79.9 ns. The clock-to-q path (clock inverters, slave and drivers) is the slice's, which never gets to change b at this point.
- At sf, 0 °C, 0.55 V the captures take up to 429.5 ns and clock-to-q is 98.1 ns. After the written rail falls, the other rail rises through two or three low-threshold PMOS in series, which are slow at 0 °C and 0.55 V.

Two other sizes were tried on the same benches. The first sizing, with 2.0/0.5 um pull-up devices (`make study-static` at commit 2b9cb08), lost the two captures of cmp 0 from a stored one in `sar_bit_static_set` at sf, 0 °C, 0.55 V (at 8.505 and 13.505 us) and took 489.5 ns in `sar_bit_static` there. Doubling the standard NMOS of the pull-down to 12 um on that first sizing (an edited copy of the study netlists, slice and slice_set at sf and ss at 0 °C and 0.55 V and at tt, outside the tree) lost every change at sf, 0 °C, 0.55 V and raised clock-to-q at ss, 0 °C, 0.55 V to 87 ns, because the wider gates load b and b_n.

The plan's table of master designs quotes, for an earlier schematic study with 10 fF on each rail, every capture correct with 222 ns at ss, 0 °C, 0.55 V and 334 ns at sf, 0 °C, 0.55 V, and 40 of 40 mismatch samples with a worst capture of 84.5 ns. This cell, with 16 fF, gives 207.5 ns and 429.5 ns at those points, and 40 of 40 samples with a worst of 69.5 ns. The earlier study's sizes are not in the tree, so the difference at sf was not traced.

## Layout

`python3 -m safnir.layout` draws each slice from its device list (`safnir/layout/sar_bit.py`) and `sizes/sar_register.toml` with the project's own primitives. Neither cell contains a kit resistor or capacitor, so the passive corners do not apply. The layout is not derived from the schematic, so LVS compares two descriptions.

### How the slice is drawn

- **Rows.** The NMOS row lies over the p-tap strip and the vss rail, the PMOS row under the n-tap strip and the vdd rail, and the gates of both rows are contacted in a band 1.28 um high between them. The standard NMOS wider than 3 um (the 6 um data path and the 4 um preset pull-down) and the PMOS wider than 2 um are drawn as equal fingers, as after the master rework, so the NMOS row is 3 um high and the PMOS row 2 um. The schematic netlists write the same fingers as repeated instances, so that schematic and layout use the same model bins (device fit note, section Fingers and model bins). Columns are not on a grid: each contact or gate column keeps the met1 pitch (0.40 um) from the next, a diffusion break costs 0.60 um from contact to contact, and a step in width adds only what poly.4 and poly.7 ask. A node that joins two devices and nothing else carries no contact where the search puts the two side by side, and their gates keep 0.21 um of poly spacing. Gates on one net across such nodes are joined in poly along the contact band and share one contact. In `sar_bit` these are the three inner nodes of each keeper stack, whose four gates on vss share a contact, and the inner node of the master gate enable. `sar_bit_set` has one such node fewer in its false keeper stack. On the track layout before the preset repair the NMOS row had 21 breaks in `sar_bit` and the PMOS row 6.
- **Tracks over the rows.** Every met2 track lies over a device row, at a pitch of 0.35 um. An NMOS column reaches only tracks at or below the NMOS poly contacts and a PMOS column only tracks at or above the PMOS ones, so the two rows never meet in met1 and the tracks of one zone need no order. Vias on neighbouring tracks keep 0.51 um apart along the row. The columns of a net in one zone form a piece, split where two columns lie more than 9 um apart, and each piece has a track.
- **Straps and lines.** A net with one piece in each zone has a met3 strap from one track to the other. A net with more pieces has a met4 line along the cell and a strap from each piece to it. The gates of the keeper stacks, on vss in the PMOS row, have a strap from their track to the vss rail. Clock and preset have met4 lines across the whole width. Straps keep 0.32 um from the cell's sides and met4 lines 0.75 um from its top and bottom, so that a neighbour or a mirrored copy keeps its own apart.
- **Search.** As before, annealing over the order and orientation of the devices in each row, from the greedy chains, with seeds 1, 2 and 3 and 80 moves per device, so the layout is the same on every run. The cost is the area, plus each net's wire (weighted five times more on the latch, clock and output nets and on mgb), plus 50 um2 for each met4 line that finds no room and for each track level between the contact rows. Both variants allow none there, so both are 8.3 um high and abut in the register's row.
- **Rules.** Every rule value is read once from `safnir/layout/tech.py`, and `tech.rule_margins()` checks the drawn sizes against them (a unit test asserts that none is negative). A MOS one grid step narrower or shorter than its rule minimum is refused with the rule's value, and at the minimum its gate is the size asked for. A tap strip too short for one contact is refused too (tests in `tests/test_layout_primitives.py`).

### Tiling

Each tap strip lies in a band symmetric about its centre line, with its rail, implant and well. The met4 lines keep 0.75 um from the cell's top and bottom and the met3 straps 0.56 um, except the straps that land on the vss rail, whose via stacks sit on the strip's centre line. A copy mirrored about a tap strip's centre line therefore shares the strip with the slice, and its straps and lines keep clear of the slice's. `python3 -m safnir.layout.tiles` puts `sar_bit` and, against its right side, `sar_bit_set` mirrored, into a row, and that row mirrored about the vdd tap strip above it. The clock and preset lines of each row run through both slices. The four slices are copied flat into one cell, `sar_bit_tiles`, whose ports are those of each slice numbered 0 to 3 (clock and preset numbered by row), and its netlist, `cells/sar_bit_tiles.spice`, is written by the same module from the two slices' names alone, in `make netlists`, so that LVS compares it with a layout it was not taken from. `signoff run signoff/sar_register.toml` runs DRC and LVS on it as a cell of its own. It is 98.36 by 15.79 um (1553.1 um2), or 388.3 um2 a slice.

### Area and delays before and after

Each change below is one run of `make layouts` (area) and one of `signoff run` on both configurations (delays), on the extracted slices. Capture and clock-to-q are the worst at ss, 0.6 V, 27 °C, for `sar_bit` and `sar_bit_set`.

| Step | Extraction | sar_bit (um2) | sar_bit_set (um2) | capture, sar_bit (ns) | clock-to-q (ns) | capture, sar_bit_set (ns) | clock-to-q (ns) | Run |
|---|---|---|---|---|---|---|---|---|
| Master rework, row-and-channel generator | C | 802.4 | 796.6 | 144.5 | 41.7 | 156.5 | 39.7 | commit 6e4e4cf, as in the Results of the master rework |
| The same layout | R and C | 802.4 | 796.6 | 145.5 | 41.9 | 157.5 | 40.0 | commit 6e4e4cf with `parasitics = "rc"`, outside the tree |
| Tracks over the rows, straps and met4 lines, columns off the grid | R and C | 397.2 | 409.5 | 170.5 | 36.0 | 148.5 | 41.1 | commit 3c82c6d |
| Preset repair, keeper cut and restore enable (70 devices) | R and C | 405.95 | 410.93 | 161.5 | 43.5 | 147.7 | 43.2 | working tree before commit a3ca73e, 5 ns step on both benches |
| The same, with mgb weighted in the placement cost | R and C | 405.7 | 410.7 | 147.0 | 39.4 | 143.8 | 41.8 | commit 37d6bbf |

Wire resistance slowed the old slice by 1 ns in capture and 0.2 ns in clock-to-q at ss. The new layout is half the size. At ss its `sar_bit` captures 25 ns later and its `sar_bit_set` 9 ns earlier than the old layout with the same extraction, and both stay far within the 245 ns of the row. Clock-to-q moves by 6 ns down and 1 ns up, within 50 ns.

The two devices of the preset repair cost 8.5 um2 in `sar_bit` and 1.2 um2 in `sar_bit_set`. Their first placement gave mgb 19.8 fF and mg 18.0 fF of wiring (8.9 and 10.7 fF on the track layout, both extracted with capacitance only), which opened the master gate about 10 ns later and lost `slice_late` at sf, 27 °C, 0.6 V (design review, section Preset under mismatch). With mgb weighted like the clock nets, mgb and mg came to 9.0 and 9.8 fF and every row that held before holds again. Clock-to-q at ss is 3.4 ns longer in `sar_bit` and 0.7 ns longer in `sar_bit_set` than on the track layout, and ckn now has 25.1 fF of wiring against 11.6 fF. Five other weightings were tried on layout and extraction alone, outside the tree, each as a multiple of the critical nets' weight. ckn at 3, and ck and ckn at 2, made `sar_bit_set` need a track level between the contact rows, so it no longer abuts. In `sar_bit`, ck and ckn at 1.5 gave ckn 21.6 fF and mgb 15.1 fF, ckn at 2 gave 17.3 and 16.5 fF, and ckn at 2 and ck at 1.5 with xt and xf at 0.5 gave 18.8 and 18.1 fF. Each lowered ckn only by loading mgb again, so none was kept and no bench ran on them.

The generator was changed in steps on the way. Each step's area below was read from one annealing run of `sar_bit` (seed 1, unless said) outside the tree, and no bench ran on these layouts:

| Step | sar_bit (um2) |
|---|---|
| Tracks over the rows at 0.46 um pitch, columns off the grid, bare nodes, and clock and preset on two NMOS tracks across the cell | 575.3, with five levels between the rows for NMOS tracks and three for PMOS tracks |
| Tracks at 0.35 um, vias on neighbouring tracks staggered | 500.3 |
| Clock and preset on met4 lines in place of their two tracks | 488.9 (471.9 with seeds 1 to 3) |
| Pieces split at 6 um, joined by met4 lines | 404.3, but it failed DRC and LVS. A column's met1 stopped short of a contact narrower than the row, and two via pads on one track lay closer than the met2 space. Both were mended before the next step |
| No level between the rows allowed, met4 lines kept clear of a mirrored copy, pieces split at 9 um, seeds 1 to 3 | 397.2 (the table above) |

Two other choices were tried and left. With the 6 um split, the fixed height left no room for two met4 lines of `sar_bit` in one run, so the split went to 9 um. NMOS fingers of 2.0 um in place of 3.0 um (one run of each cell, seeds 1 to 3, layout only, outside the tree) made the NMOS row 1 um lower but 51 um long. With no level between the rows a met4 line found no room, and with the levels left free the cells took two and three levels there and came to 427.7 and 424.7 um2. The 3.0 um fold stays.

### Where the area goes

Measured on the GDS of `make layouts` at commit 3c82c6d (`sar_bit`, 47.86 by 8.30 um):

| Part | um2 | Share |
|---|---|---|
| Gate poly over diffusion | 62.0 | 15.6% |
| Source and drain diffusion | 70.5 | 17.7% |
| Band between the rows, with the poly contacts of both | 61.3 | 15.4% |
| Tap strips, rails and the gaps to the rows (2.02 um of height) | 96.7 | 24.3% |
| The rest of the rows' height beside narrow devices, and breaks | 106.7 | 26.9% |

No area is set aside for routing. All 17 levels of met2 tracks (10 over the NMOS row, 7 over the PMOS row), the met3 straps and the met4 lines lie over the rows. The old slice had 7.5 um of its 14.51 um height between the rows, a channel of 15 met2 tracks (51.6% of its area). The gate area is the same 62.0 um2 in both layouts. The master rework's wider data path raised it from the 45.8 um2 of the first slice.

## Open points

- Four crossings fail: ss, 0 °C, 0.55 V and sf, 0 °C, 0.55 V, where no capture that changes the bit and no second preset settles in its low phase, and fs at 0.55 V and at 0 °C and 0.6 V, where the standard NMOS write is weaker than the keeper. At fs, 0 °C, 0.6 V the presets now hold and every capture of `sar_bit` is correct, but late. They are out of reach for a ratioed master within the flavour rule, as the design review shows.
- At ss with 30 ns clock edges and a second slice on b, clock-to-bit is 53.6 ns on the repaired slices, against 50.3 ns on the track layout before the repair and 54.3 ns on the earlier one (one run outside CI each, the slice deck of `signoff run` at ss with the clock edges changed and a second `sar_bit` loading b and b_n through its shift inputs, at 1 ns step).
- The first capture after a preset that raises the preset rail waits for its restore trigger, which only starts at the release. It sets the tail of the capture times of `slice_late` under mismatch.
- On the master rework's layout `slack_ns` read a coupling dip of about 60 mV on a master rail of `sar_bit_set` at sf and 0.6 V as a master not yet settled (-23.5 ns). On the repaired slices it reads 314.6 ns there, and the reading of such a dip is not changed.

All of these stand in `signoff/pending` or in the design review.
