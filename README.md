# Safnir

Safnir sizes near-threshold logic and memory on the SkyWater SKY130 process (sky130A) from fitted device data, and proves the method on two blocks that run from 0.6 V: a 10-bit non-redundant SAR register and an 8T SRAM buffer. Schematics are drawn in xschem, netlists and layouts are generated from one sizes file, and every block is signed off after extraction.

## Setting up and running

Two commands set up a fresh machine and run everything:

    make          # device sweeps and fits, netlists, layouts and sign-off of every block
    make check    # the unit tests, then the same build and signoff run on every configuration

Both install the Python packages first (`pip install ".[test]"`), so they need no other preparation.

Before the netlists, both sweep the four devices of the flavour rule at every corner and temperature (`python3 -m safnir.sweep`, into `build/sweeps`) and fit the subthreshold model to each device, length and finger width (`python3 -m safnir.fit`, into `build/fits`). The register's sign-off compares the new fit table with the committed `data/fits.csv`. After a change that moves it, renew the copy with `cp build/fits/fits.csv data/fits.csv`. `doc/device_fits.md` gives the fits and their errors.

The configurations are `signoff/sar_register.toml` (the register's locked rows, the bit-slice rows at tt, ss and ff on the slices extracted with wire resistance and capacitance, the estimator's cross-check on the slice, the slice area rows and the four-slice tiling layout `sar_bit_tiles`), `signoff/sar_bit_crossings.toml` (the bit-slice benches at the corner crossings, on the same slices extracted with wiring capacitance only), `signoff/sram8t.toml` and `signoff/estimator.toml` (the estimator against ngspice on the generality set of `benches/generality` at eight points, `python3 -m safnir.generality`, on the set's schematic, since the set is never laid out). The first two include `signoff/sar_bit.common.toml`, which holds the slice benches that both run, and the crossings also include `signoff/crossings.common.toml`, their corners. `make pictures` exports the schematics to `build/figures`, and the register's run compares them with the copies in `doc/figures`. The estimator (`python3 -m safnir.estimate sar_bit`) predicts the slice's clock-to-b and capture delays, its energy per clock cycle and its leakage in each held state from the fits alone, and names the stages of each path. Its delay constant for each threshold flavour comes from an inverter chain of that flavour (`python3 -m safnir.calibrate`, into `build/calibration`), which both commands above run again before the netlists, and the register's sign-off compares the result with the committed `data/delay_constants.toml`. After a change that moves it, renew the copy with `cp build/calibration/delay_constants.toml data/`. The register's configuration runs `python3 -m safnir.crosscheck sar_bit` as a bench at each corner and at tt and 0.55 V, which holds the estimate against ngspice on the extracted slice. `doc/estimator.md` gives the method and the errors, and `doc/generality.md` every figure of the generality set before and after the integrated timing. Seven targets run outside CI:

    make slice-mismatch SEEDS=200 JOBS=2    # slice_late on sar_bit and slice_set on sar_bit_set at tt and 0.55 V, one seed a sample, and the fixed case 26120090
    make write-ratio                        # DC currents of the master write, the preset stack, the keeper and the restore at each corner and crossing
    make study-static JOBS=2                # the static-master study cells on their schematics (signoff/studies)
    make fingers                            # parallel fingers against single instances at one point of the kit's model bins
    make fit-plots                          # the fit plots in doc/figures, with pip install ".[plots]"
    make estimate-speed                     # processor time of one estimate of the slice against one ngspice transient of its bench
    make calibrate-points                   # each delay constant's chain at the generality set's eight points, worst stage error

The first writes a report for each bench and one for the fixed case in `build/mismatch/`, with the failing samples and their seeds, and the mean and sigma of the capture and preset times. Each mean plus 4.5 sigma must stay within the time left before the capturing edge: 420 ns for the captures of slice_late, whose comparator changes 70 ns after the falling edge, and 480 ns for the presets and for the captures of slice_set. The study cells break the flavour rule, so they are never signed off. `doc/bit_slice.md` gives their figures beside the slice's.

## Tools

| Tool | Used for |
|---|---|
| ngspice | device sweeps and every testbench |
| xschem | schematics and symbols, netlisted in batch |
| KLayout (klayout.db) | own layout primitives and cell generators |
| Magic | extraction of parasitics |
| netgen | LVS |
| signoff | the project's sign-off |

`signoff` runs the kit's DRC and LVS, extracts parasitics and holds every figure of the specification against its limit over the corners. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending` with its reason.

Python packages: numpy, scipy, pandas, jinja2, klayout and pytest, and matplotlib for `make fit-plots` only. All are served by the package registry under these names.

## Layout of the repository

| Path | Contents |
|---|---|
| `xschem/` | schematics and symbols, and `compose.py`, which lays out all of them but the input select |
| `safnir/` | the sizing package: device sweeps (`sweep.py`), fits and their lookup (`fit.py`), the estimator (`estimate.py`) with its calibration (`calibrate.py`), cross-check (`crosscheck.py`), generality set (`generality.py`) and timing (`speed.py`), netlists, layouts and the measurements that benches print |
| `data/` | `fits.csv`, the fit table written by `python3 -m safnir.fit`, and `delay_constants.toml`, written by `python3 -m safnir.calibrate` |
| `sizes/` | device sizes of every cell, and in `sizes/studies/` the groups that study cells add |
| `cells/` | SPICE netlists written by `python3 -m safnir.netlist`, the LVS references, with devices wider than the fold rule as the layout's fingers, and `sar_bit_tiles.spice`, written by `python3 -m safnir.layout.tiles` |
| `safnir/layout/` | own primitives (MOS, contacts, taps, vias, guard ring), the row generator with its track router (`tracks.py`), and the four-slice tiling test (`tiles.py`) |
| `benches/` | ngspice testbenches run by signoff, the inverter chains of the delay constants in `benches/calibration/`, the estimator's generality set in `benches/generality/`, and in `benches/studies/` decks that make targets run outside CI |
| `signoff/` | signoff configurations, the locked limits and the open list, and in `signoff/studies/` configurations that only make targets use |
| `doc/` | design notes, the design review table, the CI budget, and schematic pictures in `doc/figures/` |
| `tests/` | unit tests, with inputs in `tests/cases/`, tool-written inputs in `tests/fixtures/` and the patches of the planted faults in `tests/faults/` |

Built files (sweeps, GDS, extracted netlists, waveforms, logs) go to `build/` and are never committed.

## Locked limits

The limits in `signoff/*.limits.toml` are copies of the locked specification. `make lock` refreshes them, and `signoff run` compares them with the lock on every run.
