# Device sweeps and fits

The sizing package models the four devices of the flavour rule (nfet_01v8, nfet_01v8_lvt, pfet_01v8 and pfet_01v8_lvt) with the subthreshold model of the register paper, Section II.B. We sweep each device in batch ngspice and fit the model to every device, length, finger width, corner and temperature. The fits go into `data/fits.csv`, which the estimator and the sizing search will read. CI sweeps and fits again from source on every run (`make fits`), and the register's sign-off compares the new table with the committed one.

Every figure in this note comes from `make fits` (`build/fits/report.md`) and `make fingers` at commit 7d6ec1e, unless its paragraph names another run. Commit e5e8276 converged the continuation fit further, which moved 20 of the 3600 rows of the table in their sixth digit and no figure of this note.

## Sweeps

`python3 -m safnir.sweep` writes one batch deck for each corner and temperature and runs it as one ngspice process with one thread. A pool of workers shares the cores, one deck each. Each deck holds every device, length, width and drain voltage of its corner, 720 curves in all.

| Swept | Values |
|---|---|
| Corners | tt, ss, ff, sf and fs of the combined model library, each at 0, 27 and 70 °C |
| Lengths | 0.35, 0.5, 0.75 and 1.0 um |
| Finger widths | 0.42, 0.5, 0.55, 0.64, 0.84, 1.0, 1.26, 1.5, 1.68, 2.0, 3.0, 4.0, 5.0, 6.0 and 7.0 um |
| VGS | -0.4 to 0.8 V in 5 mV steps |
| VDS | 0.05, 0.3 and 0.6 V |

- PMOS curves are mirrored, with source and body at 0.6 V, so VGS and VDS are magnitudes for both polarities.
- gmin is 1e-15 S in every deck, and the run folder's `.spiceinit` sets `ngbehavior=hsa` as signoff does. A run whose log does not show hsa is refused.
- Drain and source areas and perimeters follow the extracted slices for an unshared finger (ad = 0.375 W, pd = 2 (W + 0.375) um), so the junction figures match the layout.
- Capacitances come from two operating points of the same deck, at VDS = 0.3 V and VGS of 0 and 0.6 V. The gate capacitance is the model's Cgg plus its overlap capacitances (cgso, cgdo and cgbo), per um2 of drawn gate. The drain junction capacitance is the model's capbd per um of width.
- The curves go to `build/sweeps/CORNER_TEMPc/DEVICE.csv` and the capacitances to `DEVICE_caps.csv` beside them. Nothing there is committed.

## Fingers and model bins

The kit's models are binned in width, so a fit is made for each finger width and never moved to another. `make fingers` checks at one point, tt and 27 °C with L = 0.35 um, that parallel fingers simulate as the swept finger does. The table gives drain currents in nA at VDS = 0.6 V.

| Case | VGS (V) | One instance | Fingers | Fingers over one |
|---|---|---|---|---|
| nfet_01v8, four 0.42 um fingers against four times one | 0.6 | 961.5 | 961.5 | 1.000 |
| nfet_01v8, two 3 um fingers against one 6 um | 0.6 | 2432 | 1951 | 0.802 |
| pfet_01v8, two 2 um fingers against one 4 um | 0.6 | 2.860 | 5.174 | 1.809 |
| pfet_01v8, w=4 nf=2 against two 2 um fingers | 0.6 | 5.174 | 5.174 | 1.000 |
| nfet_01v8, four 0.42 um fingers against four times one | 0 | 0.000498 | 0.000498 | 1.000 |
| nfet_01v8, two 3 um fingers against one 6 um | 0 | 0.000484 | 0.000447 | 0.923 |
| pfet_01v8, two 2 um fingers against one 4 um | 0 | 1.07e-5 | 2.14e-5 | 2.002 |

Repeated instances add exactly, so a device is modelled as its finger's fit times the finger count. The on-currents also equal the sweep's own curves at tt and 27 °C: four times the swept 0.42 um finger is 961.5 nA, two swept 3 um fingers 1951 nA, the swept 6 um finger 2432 nA, two swept 2 um PMOS fingers 5.174 nA and the swept 4 um PMOS finger 2.860 nA. The off-currents of the finger deck are lower than the sweep's, because it gives no drain area and the sweep does. A 6 um NMOS and two 3 um fingers lie in different bins and differ by 20% when on, and a 4 um PMOS carries 0.55 times the current of two 2 um fingers. With `ngbehavior=hsa`, `w=4 nf=2` simulates as two 2 um fingers. In a side run without it, ngspice gave 6.76 nA for the same line, which matches neither, so every deck of the package sets it.

The layout has always drawn NMOS wider than 3 um and PMOS wider than 2 um as equal fingers, and the extracted netlists simulate those fingers. Until this change the schematic netlists in `cells/` wrote one wide instance instead (the 6 um data path, the 4 um preset pull-down, and the 4 um clock and gate drivers), so schematic and layout used different bins. `safnir.netlist` now writes the same fingers as repeated instances (`xsct_1`, `xsct_2`), and the layout takes its rule from the same place (`safnir.sizes.FOLD_UM`). The layouts are unchanged, and LVS matches both slices and the tiling cell. Signed-off figures do not move, because every bench runs on the extracted netlists. Schematic runs such as `make study-static` will now read the fingers' bins. Those runs were not repeated.

## Fit

The model is I = I0 exp((VGS - Vth)/(n VT)) with I0 = uCox (W/L)(n - 1) VT^2, continued into moderate inversion as I = I0 ln^2(1 + exp((VGS - Vth)/(2 n VT))), with Vth = Vth0 - eta VDS and the drain term (1 - exp(-VDS/VT)). VT is kT/q at the sweep's own temperature. `python3 -m safnir.fit` fits each finger in three steps.

1. n comes from the steepest decade of the curve at VDS = 0.6 V, and the window is the run of points around it whose local slope stays within 10% of that decade's. A window of fewer than 20 points, or n outside 1 to 2, refuses the whole table with a named error, and nothing is written.
2. The weak-inversion level and eta come from the window of all three VDS curves, by linear least squares in ln I with n held.
3. The level ties uCox to Vth0, and Vth0 is fitted with the continuation over the sweep above the window up to VGS = 0.6 V. Only the curves at VDS = 0.3 and 0.6 V are used, because the model has no linear-region term. Points from 0.5 to 0.6 V count five times, because the estimator reads the on-current there. Where the window ends within 0.1 V of the supply (the standard PMOS at 0 °C), the sweep up to 0.1 V past the window is used.

The table also keeps a floor current per finger at VDS = 0.6 V: what the channel model leaves of the current at VGS = -0.4 V. It is mostly drain-junction leakage and the simulator's gmin (0.6 fA at 0.6 V).

The standard devices never leave weak inversion far below 0.6 V, so their Vth0 and uCox are poorly separated and are fitting parameters rather than physical values (the standard PMOS gets a uCox of 6 to 16 uA/V2). Their product sets the current, and that is what the errors below judge.

| Device | L (um) | n | Vth0 (V) | eta | uCox (uA/V2) |
|---|---|---|---|---|---|
| nfet_01v8 | 0.35 | 1.444 | 0.617 | 0.0167 | 887 |
| nfet_01v8 | 0.5 | 1.497 | 0.621 | 0.0097 | 1110 |
| nfet_01v8 | 0.75 | 1.373 | 0.566 | 0.0085 | 934 |
| nfet_01v8 | 1.0 | 1.314 | 0.541 | 0.0090 | 864 |
| nfet_01v8_lvt | 0.35 | 1.387 | 0.547 | 0.0168 | 1970 |
| nfet_01v8_lvt | 0.5 | 1.370 | 0.519 | 0.0113 | 1950 |
| nfet_01v8_lvt | 0.75 | 1.329 | 0.496 | 0.0138 | 2080 |
| nfet_01v8_lvt | 1.0 | 1.309 | 0.484 | 0.0149 | 2160 |
| pfet_01v8 | 0.35 | 1.321 | 0.590 | 0.0104 | 6.15 |
| pfet_01v8 | 0.5 | 1.321 | 0.653 | 0.0038 | 11.7 |
| pfet_01v8 | 0.75 | 1.315 | 0.683 | 0.0009 | 14.4 |
| pfet_01v8 | 1.0 | 1.312 | 0.696 | 0.0006 | 15.9 |
| pfet_01v8_lvt | 0.35 | 1.413 | 0.220 | 0.0853 | 216 |
| pfet_01v8_lvt | 0.5 | 1.414 | 0.273 | 0.0679 | 194 |
| pfet_01v8_lvt | 0.75 | 1.416 | 0.307 | 0.0485 | 184 |
| pfet_01v8_lvt | 1.0 | 1.417 | 0.316 | 0.0368 | 179 |

The table gives the fits at tt and 27 °C for a 1 um finger.

## Current against finger width

Current per um of finger width from the sweep at tt and 27 °C, L = 0.35 um and VDS = 0.6 V. On is at VGS = 0.6 V and off at VGS = 0.

| W (um) | nfet_01v8 on (nA/um) | nfet_01v8_lvt on (nA/um) | pfet_01v8 on (nA/um) | pfet_01v8_lvt on (nA/um) | nfet_01v8 off (pA/um) | nfet_01v8_lvt off (pA/um) | pfet_01v8 off (pA/um) | pfet_01v8_lvt off (pA/um) |
|---|---|---|---|---|---|---|---|---|
| 0.42 | 572 | 3340 | 8.33 | 7110 | 0.275 | 0.506 | 0.00807 | 3330 |
| 0.5 | 549 | 3040 | 6.82 | 7080 | 0.187 | 0.489 | 0.00597 | 2220 |
| 0.55 | 534 | 2900 | 6.14 | 7030 | 0.155 | 0.485 | 0.00517 | 1790 |
| 0.64 | 456 | 2720 | 4.82 | 6980 | 0.120 | 0.480 | 0.00323 | 1680 |
| 0.84 | 367 | 2460 | 3.24 | 6810 | 0.0835 | 0.473 | 0.00204 | 1500 |
| 1.0 | 330 | 2330 | 2.56 | 6690 | 0.0699 | 0.470 | 0.00171 | 1390 |
| 1.26 | 330 | 2500 | 1.93 | 6650 | 0.0710 | 0.525 | 0.00145 | 1510 |
| 1.5 | 330 | 2610 | 1.63 | 6630 | 0.0715 | 0.561 | 0.00130 | 1590 |
| 1.68 | 329 | 2670 | 1.47 | 6620 | 0.0717 | 0.583 | 0.00121 | 1630 |
| 2.0 | 328 | 2750 | 1.29 | 6610 | 0.0720 | 0.612 | 0.00111 | 1690 |
| 3.0 | 325 | 2890 | 1.03 | 6600 | 0.0724 | 0.665 | 0.000925 | 1800 |
| 4.0 | 368 | 3110 | 0.715 | 6430 | 0.0764 | 0.657 | 0.000830 | 837 |
| 5.0 | 395 | 3250 | 0.556 | 6280 | 0.0789 | 0.652 | 0.000776 | 481 |
| 6.0 | 405 | 3400 | 0.510 | 6250 | 0.0802 | 0.668 | 0.000740 | 431 |
| 7.0 | 414 | 3500 | 0.480 | 6230 | 0.0816 | 0.680 | 0.000715 | 397 |

The standard PMOS carries 17 times more current per um at 0.42 um than at 7 um, and the low-threshold PMOS leaks 8 times more per um. The design review's own survey decks (finding 20) gave 8.3 and 2.6 nA/um for the standard PMOS and 0.57 and 0.33 uA/um for the standard NMOS at 0.42 and 1 um. The sweep agrees with each of them to the digits given.

## Capacitances

Gate capacitance at VGS of 0 and 0.6 V and drain-junction capacitance at tt and 27 °C, 1 um finger, with the floor current of the same fit.

| Device | L (um) | Cg at 0 V (fF/um2) | Cg at 0.6 V (fF/um2) | Cj (fF/um) | Floor (fA) |
|---|---|---|---|---|---|
| nfet_01v8 | 0.35 | 3.80 | 5.77 | 0.690 | 2.04 |
| nfet_01v8 | 1.0 | 2.48 | 4.93 | 0.690 | 2.04 |
| nfet_01v8_lvt | 0.35 | 3.33 | 5.89 | 0.583 | 2.06 |
| nfet_01v8_lvt | 1.0 | 2.37 | 5.35 | 0.583 | 2.06 |
| pfet_01v8 | 0.35 | 3.09 | 2.87 | 0.601 | 1.58 |
| pfet_01v8 | 1.0 | 2.90 | 2.13 | 0.601 | 1.58 |
| pfet_01v8_lvt | 0.35 | 2.25 | 5.74 | 0.602 | 0 |
| pfet_01v8_lvt | 1.0 | 2.14 | 4.70 | 0.602 | 0.763 |

Both kinds were compared once with other sources. An AC run at 1 MHz of the same models, outside the package, read 39.74 fF into the gate of a 7/1 um nfet_01v8_lvt at VGS = 0.6 V and VDS = 0.3 V, against 39.81 fF from the table. It read 1.330 fF into a 1/0.35 um nfet_01v8 at VGS = 0, against 1.330 fF. The drain of that device read 0.936 fF, which is the table's 0.690 fF of junction plus the model's drain overlap of 0.245 fF. Worked from the model card's junction parameters at 0.3 V of reverse bias (cj, cjsws and cjswgs with their grading and built-in voltages), the area term gives 0.435 fF, the gate-edge sidewall 0.188 fF and the outer sidewall 0.065 fF, 0.688 fF in all.

## Fit error

The table gives the worst error of the fitted model against its own sweep, over every length, finger width and temperature of each corner, in percent. The window error covers the subthreshold window at all three VDS. Off is at VGS = 0 V and VDS = 0.6 V, for the channel model alone and with the floor added. On is at VGS = 0.6 V and VDS of 0.3 and 0.6 V, and apart at VDS = 0.05 V, where the model has no linear-region term. The last column counts the fits, of 180 for each row, that miss 10% in the window, off with the floor and on.

| Device | Corner | Window | Off | Off with floor | On | On at 0.05 V | Past 10% |
|---|---|---|---|---|---|---|---|
| nfet_01v8 | tt | 11.9 | 26.4 | 2.6 | 8.8 | 22.1 | 172 / 0 / 0 |
| nfet_01v8 | ss | 12.0 | 39.5 | 2.6 | 6.9 | 17.9 | 172 / 0 / 0 |
| nfet_01v8 | ff | 12.2 | 16.7 | 2.5 | 10.9 | 30.0 | 170 / 0 / 2 |
| nfet_01v8 | sf | 12.2 | 12.3 | 2.9 | 12.6 | 46.7 | 172 / 0 / 5 |
| nfet_01v8 | fs | 12.1 | 48.3 | 2.2 | 5.4 | 10.6 | 170 / 0 / 0 |
| nfet_01v8_lvt | tt | 13.1 | 5.3 | 2.6 | 13.6 | 68.9 | 174 / 0 / 9 |
| nfet_01v8_lvt | ss | 12.7 | 10.5 | 2.5 | 15.8 | 55.0 | 164 / 0 / 13 |
| nfet_01v8_lvt | ff | 12.8 | 3.9 | 2.8 | 11.2 | 87.3 | 171 / 0 / 3 |
| nfet_01v8_lvt | sf | 12.3 | 3.8 | 2.8 | 11.5 | 95.3 | 171 / 0 / 3 |
| nfet_01v8_lvt | fs | 13.0 | 14.2 | 2.5 | 14.2 | 49.3 | 164 / 0 / 10 |
| pfet_01v8 | tt | 12.1 | 100.0 | 9.3 | 14.9 | 8.8 | 22 / 0 / 6 |
| pfet_01v8 | ss | 12.5 | 100.0 | 9.2 | 13.1 | 8.1 | 16 / 0 / 3 |
| pfet_01v8 | ff | 11.7 | 100.0 | 7.7 | 17.3 | 10.3 | 14 / 0 / 8 |
| pfet_01v8 | sf | 10.7 | 100.0 | 6.4 | 7.6 | 8.4 | 13 / 0 / 0 |
| pfet_01v8 | fs | 11.4 | 100.0 | 7.8 | 26.8 | 19.0 | 19 / 0 / 20 |
| pfet_01v8_lvt | tt | 27.4 | 16.9 | 16.9 | 23.3 | 210.3 | 180 / 7 / 99 |
| pfet_01v8_lvt | ss | 28.1 | 8.6 | 8.6 | 20.2 | 157.3 | 180 / 0 / 114 |
| pfet_01v8_lvt | ff | 26.3 | 41.0 | 41.0 | 19.4 | 260.3 | 180 / 77 / 110 |
| pfet_01v8_lvt | sf | 28.9 | 23.0 | 8.9 | 17.4 | 119.2 | 180 / 0 / 112 |
| pfet_01v8_lvt | fs | 25.7 | 75.1 | 75.1 | 16.6 | 289.9 | 174 / 141 / 137 |

Our goal is 10%, and these rows miss it:

- **Window, every device.** n is held at the steepest decade, while the window admits local slopes down to 10% below it over 0.25 to 0.55 V of VGS, so the fitted line leaves the curve at the window's ends by 11 to 13% for the NMOS and the standard PMOS. The low-threshold PMOS misses by 26 to 29%, worst at VDS = 0.05 V and L = 0.35 um, where its threshold does not move linearly with VDS (eta 0.085).
- **Off, channel model alone.** The off-current of the standard PMOS is a few fA per finger at tt, ss, ff and sf, nearly all of it floor, so the channel model alone reads up to 100% low. The floor is up to 48% of the standard NMOS off-current at fs and 39% at ss. With the floor added, every standard device and the low-threshold NMOS lie within 9.3%.
- **Off, low-threshold PMOS at ff and fs.** At the fast PMOS corners and L = 0.35 um the window ends between -0.27 and -0.1 V, and VGS = 0 lies above it, where the device enters moderate inversion and the continuation, held to n and weighted toward the on-current, overestimates the current (41% at ff, 75% at fs, both at W = 0.42 um and 0 °C). 77 and 141 of 180 fits miss there.
- **On, low-threshold devices and the short standard PMOS at fs.** At VGS = 0.6 V the low-threshold devices are in moderate to strong inversion, and at VDS = 0.3 V they are near the linear region, which the model does not describe. The worst are 15.8% for the low-threshold NMOS (L = 1 um, W = 0.42 um, ss, 0 °C) and 16.6 to 23.3% for the low-threshold PMOS. The standard PMOS at fs misses by up to 26.8% at L = 0.35 um and W = 0.42 um.
- **On at VDS = 0.05 V.** The low-threshold devices are in the linear region there, and the model's subthreshold drain term overestimates their current by up to 95% for the NMOS and 3.9 times for the PMOS. The standard NMOS misses by up to 47%. This point is not fitted and not counted above, but stacks and pass devices that conduct with a small VDS will read too fast in the estimator.

The estimator's cross-check against ngspice is held to the specification's 25%. The low-threshold PMOS, whose leakage and drive the errors above affect most, is where that cross-check is most at risk.

## Temperature

Every corner is swept and fitted at 0, 27 and 70 °C, and the estimator takes the fit of the swept temperature nearest to the point it evaluates. Every locked corner and every crossing lies at one of the three, so each is evaluated with its own fit, whose errors are the table above. We did not fit a threshold temperature coefficient.

The table shows why the 27 °C fit cannot be moved in temperature by VT alone. It gives the model over the sweep, less one, in percent, for the 27 °C fit evaluated at 0 and 70 °C with VT moved, at the length and finger width farthest from the sweep. A positive figure is a fit that predicts too much current.

| Device | Corner | Off at 0 °C | On at 0 °C | Off at 70 °C | On at 70 °C |
|---|---|---|---|---|---|
| nfet_01v8 | tt | +30.3 | +32.9 | -56.6 | -39.2 |
| nfet_01v8 | ss | +29.9 | +38.2 | -65.2 | -40.2 |
| nfet_01v8 | ff | +32.4 | +27.6 | -49.4 | -37.8 |
| nfet_01v8 | sf | +36.4 | +24.5 | -46.7 | -37.2 |
| nfet_01v8 | fs | +28.9 | +40.7 | -70.3 | -39.6 |
| nfet_01v8_lvt | tt | +40.6 | +16.3 | -41.6 | -25.9 |
| nfet_01v8_lvt | ss | +36.8 | +22.1 | -47.1 | -31.0 |
| nfet_01v8_lvt | ff | +39.9 | +12.9 | -38.7 | -21.0 |
| nfet_01v8_lvt | sf | +41.2 | +11.9 | -39.0 | -19.9 |
| nfet_01v8_lvt | fs | +36.2 | +26.3 | -48.0 | -32.2 |
| pfet_01v8 | tt | -100.0 | +349.2 | -100.0 | -83.7 |
| pfet_01v8 | ss | -100.0 | +352.5 | -100.0 | -84.0 |
| pfet_01v8 | ff | -100.0 | +344.3 | -100.0 | -83.2 |
| pfet_01v8 | sf | -100.0 | +367.9 | -100.0 | -85.3 |
| pfet_01v8 | fs | +291.9 | +319.1 | -100.0 | -84.0 |
| pfet_01v8_lvt | tt | +295.6 | +51.2 | -78.7 | -55.2 |
| pfet_01v8_lvt | ss | +311.2 | +84.2 | -80.4 | -66.4 |
| pfet_01v8_lvt | ff | +281.7 | +30.3 | -75.9 | -43.9 |
| pfet_01v8_lvt | sf | +322.6 | +115.3 | -81.2 | -70.7 |
| pfet_01v8_lvt | fs | +305.1 | +23.4 | -71.3 | -37.7 |

Design review finding 15 expected the standard PMOS at ss and 0 °C to be 2 to 3 times weaker than the moved fit predicts. At the worst length and width its on-current is 4.5 times weaker (+352.5%). Every row misses 10% by far at both temperatures. The standard PMOS off columns read -100% because its off-current is the floor, which the channel model does not carry.

## Plots

One plot per device, drawn by `make fit-plots` (`python3 -m safnir.fit --plots doc/figures`, which needs `pip install ".[plots]"`), shows the sweep and the fit at tt, ss and ff and 27 °C, for L = 0.35 um, a 1 um finger and VDS = 0.6 V.

![nfet_01v8](figures/fit_nfet_01v8.png)
![nfet_01v8_lvt](figures/fit_nfet_01v8_lvt.png)
![pfet_01v8](figures/fit_pfet_01v8.png)
![pfet_01v8_lvt](figures/fit_pfet_01v8_lvt.png)

## Tests

`tests/test_fit.py` and `tests/test_sweep.py` hold the package's tests of this step.

- The hand check fits synthetic curves with n = 1.35 and 1.6 and Vth0 = 0.45 V back within 1%, and the two results differ.
- A window of 19 points is refused and one of 20 taken. n = 2.01 is refused and 1.99 taken.
- A missing, empty or garbled sweep file, a non-increasing VGS, the kit name nokit and a width or length with no fit are refused with clear messages, and nothing is written.
- The ff low-threshold PMOS curve of the sweep, committed in `tests/fixtures/`, is fitted from -0.4 V with a window of at least 20 points, and the same curve cut to start at 0 V is refused.
- Every sweep deck sets gmin to 1e-15 S and one thread, and its `.spiceinit` sets `ngbehavior=hsa`.
- Every finger of both slices' netlists lies on a swept width, and its length is swept or a whole number of micrometres (the 4 um restore delay, a stack of four 1 um devices in the estimator).
- The capacitance figures and the current per um were compared with other runs once, as given in their sections. The fit figures are judged against the sweep by the error tables above, which `python3 -m safnir.fit --report` writes on every CI run into `build/fits/report.md`. CI does not compare that report with this note.

## Open points

- The window and the moderate-inversion misses above are the model's. A fitted threshold temperature coefficient, a linear-region term or a slope that varies in the window would each add a parameter to the table, and none is planned before the estimator's cross-check shows which one it needs.
- The write-ratio study (`make write-ratio`) wrote the data path and the preset pull-down as single 6 um and 4 um instances, without `ngbehavior=hsa`. It now writes them with nf as the layout's fingers and sets hsa, and its figures in the bit-slice note and the design review were renewed at commit 2e883dd. The write current fell by 17% (744 to 616 nA at tt and 0.6 V), and the write-to-keeper ratio at fs, 0 °C and 0.6 V from 0.90 to 0.75. hsa on its own moved the low-threshold PMOS restore device at ss by 1.3% (1142 to 1157 nA) and left the NMOS paths unchanged. signoff and the sweeps both run with hsa.
