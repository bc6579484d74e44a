Design review
=============

The first review of the plan found ten faults, and the plan now carries their fixes. A second review of the plan raised three more cases, and the bit-slice work found seven of its own in simulation. Two reviewers who had no part in the slice then worked cases against its extracted netlist and found six more. The master rework closed three of them, and its own section below adds the nine findings of the review of the plan's section Master write and the cases that the rework found in simulation. The section Preset under mismatch holds the preset lost in a mismatch sample at review and what its repair found, the section Device sweeps and fits the cases that the sweeps and fits found, and the last section those that the estimator and its cross-check found. Each row gives the failing case, its severity, the fix or the reason for none, and the test or run that covers it. Where that test comes with a later part of the work, the row names the part, and the part stands in ``signoff/pending``.

The kit's corner sections are named as they load: the section ``fs`` of the combined model library gives slow NMOS and fast PMOS (nfet_01v8 at 1.3e-7 A/um against 3.3e-7 A/um at tt, pfet_01v8_lvt at L = 1 um at 2.5e-6 A/um against 1.0e-6 A/um), and ``sf`` the reverse.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 30 14 32 24

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - A rising bit through two standard-threshold transmission gates into a low-threshold inverter took 0.73 us at tt and 1.18 us at ss, against a 490 ns window.
     - Blocks every conversion row
     - Dual-rail data path into a low-threshold master latch, so every capture is a pull-down by a standard NMOS.
     - Slice bench rows ``slice_capture_ok`` and ``slice_capture`` at tt, ss and ff; the conversion rows with the register.
   * - The estimator treated a pass device as a pull-down from the rail (13 ns predicted, 611 ns simulated).
     - Breaks the 25% estimate requirement
     - Pass devices are evaluated with the source at the moving node, and the delay cross-check covers capture as well as clock-to-bit delay.
     - ``slice_crosscheck_delay`` at tt, ss and ff, which compares the estimated capture as well as clock-to-b with ngspice; ``crosscheck_delay`` with the register (not built).
   * - With preset_n low for one period, nz reached mid-supply after the first capture edge at tt and 0.55 V.
     - Blocks the mismatch yield
     - preset_n is held low for two periods, and the search holds the preset path at tt and 0.55 V.
     - ``code0`` and ``mismatch_yield``, with the register (not built).
   * - Paths 1.5 to 1.6 times slower at tt and 0.55 V than at ss and 0.6 V left about 32 of 40 mismatch samples passing.
     - Blocks the mismatch yield
     - The search holds capture slack at tt and 0.55 V with every path device at its 3-sigma weak mismatch.
     - ``mismatch_yield``, with the sizing search (not built).
   * - With uCox free in each fit, a VT computed from Celsius taken as kelvin is absorbed by n.
     - Breaks the planted-fault acceptance
     - The fit stores n, Vth0, eta and uCox, and the estimator computes VT from the corner's temperature. A fit with n outside 1 to 2 is refused.
     - The fault entry ``fit_temperature``, which fails ``slice_crosscheck_leakage`` (``crosscheck_leakage`` with the register, not built). The n bound is held by ``test_n_past_bound_refused`` and ``test_n_under_bound_taken`` in ``tests/test_fit.py``.
   * - ngspice's default gmin of 1e-12 S adds 0.6 pA per junction at 0.6 V, more than the off-current of the standard devices.
     - Blocks ``crosscheck_leakage``
     - gmin is 1e-15 S in every deck and sweep.
     - ``[spice]`` of both signoff configurations and the ``.option`` line of every bench deck, held by the tests of ``tests/test_configuration.py``. Every sweep deck is held by ``test_deck_of_each_corner`` in ``tests/test_sweep.py``.
   * - The low-threshold PMOS is past weak inversion at VGS = 0 at ff, so a sweep from 0 V leaves the fit window empty.
     - Blocks the cross-check at ff
     - Sweeps start at VGS = -0.4 V, and a window of fewer than 20 points is refused. The ff pfet_01v8_lvt curve at L = 0.35 um and W = 0.42 um has a window of 50 points from -0.4 V and only 16 from 0 V.
     - ``test_ff_lvt_pmos_fitted_from_the_negative_sweep``, ``test_ff_lvt_pmos_swept_from_zero_refused``, ``test_window_of_19_points_refused`` and ``test_window_of_20_points_taken`` in ``tests/test_fit.py``.
   * - C vdd^2 charged on every transition counts the falling edge too.
     - Blocks ``crosscheck_energy``
     - C vdd^2 per rising transition only, checked against 72 fJ for ten rising transitions into 20 fF at 0.6 V.
     - ``test_ten_rising_edges_into_20_ff_are_72_fj`` and ``test_falling_output_draws_no_switching_energy`` in ``tests/test_estimate.py``; ``slice_crosscheck_energy``.
   * - One calibration constant for all flavours put predicted over simulated drive current at 0.32, 1.03 and 0.60.
     - Blocks ``crosscheck_delay``
     - One constant per flavour, each calibrated on its own inverter chain at tt.
     - ``slice_crosscheck_delay`` at tt, ss and ff; ``crosscheck_delay`` with the register (not built).
   * - On the plan's figures CI took about 66 minutes on two cores.
     - Breaks the 60-minute CI limit
     - Capture slack replaces the highest-clock search, the supply search takes at most four steps, and the stage budget is measured.
     - The CI budget note, measured on the first landing.

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 14 32 24

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - The nz nodes have no pull-up after preset. If the clock stops for a sample pause of 20 ms, nz(9) leaks low and the result reads 1000000000 for any input. Every bench clocks straight after preset, so no row sees it.
     - Blocks correct conversion in the wearable's duty cycle
     - Not built yet. The z chain must hold a standard-PMOS keeper on each nz, gated by z, and a register bench must preset, stop the clock until nz reaches its DC level, then convert.
     - The register's z chain and its conversion bench (not built).
   * - The ratioed master write is hardest with slow NMOS and fast PMOS, which no row covers. Simulation of the bit slice confirms it: every capture that writes against the stored value fails in the ``fs`` section at 0.6 V and at 0.55 V, while tt, ss and ff at 0.6 V pass.
     - Yield loss on slow-NMOS, fast-PMOS dice inside the stated range
     - Still open. While the master is transparent, the rail that held a one is fed only by a weak stack (three 0.42/1.0 um devices), and a strong restore device feeds the rail that held a zero. On the extracted slices at ``fs`` both variants now capture correctly at 0.6 V but take 297 and 323 ns, over the 245 ns row, and at 0.55 V no capture that changes the bit completes. A DC deck of the fight showed that three standard pass devices of 4 um need a stack of six such PMOS to win at ``fs`` and 0.6 V, and that eight do not win at 0.55 V. A keeper fed by leakage alone would remove the fight, but a wrong comparator value during the first 10 ns of the transparent phase would then leave the rail unrestored until the edge, so the master opening must first be moved past the comparator change. The sizing search must hold write-ability at ``fs`` and 0.55 V.
     - The crossings run of the slice bench in the bit-slice note; the sizing search (not built).
   * - A two-period preset cannot raise nz through the standard PMOS pull-up at ss, 0 °C and 0.55 V.
     - Blocks conversion at the cold, slow, low-supply crossing
     - Not built yet. The search must hold the preset path at ss, 0 °C and 0.55 V, and the port table must state the minimum preset_n width that results.
     - The register's z chain and the sizing search (not built).

Bit-slice work
--------------

.. list-table::
   :header-rows: 1
   :widths: 30 14 32 24

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - A master latch written against a static low-threshold PMOS (0.42/1.0 um) stayed at 0.44 V at tt and 0.6 V behind three standard pass devices of 3 um.
     - Blocks every capture
     - While the master is transparent, the PMOS of each master rail is fed only by a weak stack (three 0.42/1.0 um devices) and by a restore device gated by the slave's copy of that rail. The rail that held a one fights the write through the weak stack alone, and the rail that held a zero is restored at full strength once the write trips the latch. A clocked header feeds both while the master holds.
     - ``slice_capture_ok`` and ``slice_capture`` at tt, ss and ff.
   * - With the restore fed only through the weak stack, extraction of the first layout put about 40 fF on each master rail and its pass path, and no capture settled within the half period at ss.
     - Blocks every capture at ss
     - The restore devices above, gated by the slave state, took the capture time at ss on the schematic from 190 ns to 51 ns.
     - ``slice_capture`` at ss after extraction.
   * - The comparator complement from a standard inverter rises in microseconds, and the restoring rail of the master had to charge it through the pass path.
     - Capture time near 450 ns at ss
     - The false rail of the comparator path is a gated pull-down by cmp itself, so the slow rail never loads the master.
     - ``slice_capture`` at ss.
   * - A static slave latch pulled the weak side of the master through the slave gate when it opened, and the capture was lost at ``sf``.
     - Blocks captures at a crossing
     - The slave gates are fed from two low-threshold inverters that buffer the master rails, so the slave cannot reach the master latch. The slave latch keeps a clocked footer.
     - ``slice_capture_ok`` at every corner.
   * - With the slave gates on the master latch nodes, the slave's old charge pulled both master rails toward mid-supply when the slave opened. On the extracted slice the clock-to-q delay at ss was 63 ns against 50 ns.
     - Blocks ``slice_clock_to_q`` at ss
     - The buffer inverters above drive the slave at full strength in both directions. The extracted clock-to-q delay at ss fell to 40 ns.
     - ``slice_clock_to_q`` at ss after extraction.
   * - A preset made by a standard inverter rose to 0.35 V only after 1.5 us at ss, so the clear from a stored one was lost within the two-period preset.
     - Blocks the preset at ss
     - preset_n enters two low-threshold clock gates, NAND(ckn, preset_n) and NAND(ck, preset_n), whose outputs are both high only during preset. A stack of two standard NMOS driven by them pulls the master down.
     - ``slice_capture_ok`` (the second preset clears a stored one).
   * - With the master gate open during preset, the data path pulled the other master rail down and the latch resolved to one.
     - Blocks the preset
     - The master gate is held closed while preset_n is low.
     - ``slice_capture_ok``.

Independent review of the bit slice
-----------------------------------

The reviewers were given the statement of work, the plan, the bit-slice note, the schematic and extracted netlists and the slice bench. One hunted ordinary operation, timing and races, the other limits, corners and budgets.

.. list-table::
   :header-rows: 1
   :widths: 30 14 32 24

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - A comparator decision that arrives late is lost. With b set and the old cmp at 0, the master is written to 0 as soon as it opens; the restore device gated by the slave's copy then holds the new high rail, and cmp rising 70 ns after the falling edge cannot write it back. The latest arrival that still works is 25 ns at ff, 0.65 V and 60 ns at tt, 0.6 V. A cmp glitch of 30 ns at ff does the same.
     - High for the ADC: the comparator must settle within about 25 ns of the falling edge, and the bench's 10 ns convention hides it
     - Fixed by the master rework. No restore device depends on the slave. Each restore turns on only after the written rail has fallen near ground and stays on while the other rail rises.
     - ``slice_late_capture_ok`` at tt, ss and ff after extraction, and ``slice_vlate`` (stretch, 400 ns) at every corner.
   * - The same mechanism leaves the master half-written with a steady current: 471 nA per slice after power-up without preset (the slice bench starts in this state), 354 nA with the clock stopped low when cmp moves twice, and 476 nA with the clock stopped high and preset asserted.
     - Breaks the 30 nA standby budget in those states
     - Fixed by the master rework. The worst held state at tt is now 1.76 nA (power-up without preset, clock low).
     - ``slice_standby`` at tt (eight held states), and the register's standby bench (not built).
   * - From the power-up state the first preset period does not clear the master, and b is high for one period during preset.
     - Low: a two-period preset still ends cleared
     - Fixed by the master rework. The preset stack acts while the clock is low, so the first low phase of a preset clears the master and the first edge clears b.
     - ``slice_capture_ok`` and ``slice_set_capture_ok``, whose benches start from power-up.
   * - At fs and 0.6 V below about 18 °C no capture that sets the bit completes, because the standard NMOS lose to the weak stack.
     - The register returns all zeros on such a die inside the stated range
     - Still open after the master rework. The write current at fs, 0 °C and 0.6 V is 0.75 times that of the keeper stack (``make write-ratio`` at commit 2e883dd).
     - The crossing rows ``fs_0c_0v6_*`` of ``sar_bit_crossings``, listed in ``signoff/pending``.
   * - At ss with 30 ns clock edges and the next slice's inputs on b, clock-to-bit reaches 51.7 ns.
     - Low: the row is stated at 10 ns edges, but the register's clock spine will be slower
     - Not fixed. After the master rework the same case gives 54.3 ns on the extracted slice, and output drivers of 3.0 um (NMOS) and 2.5 um (PMOS) in place of 1.5 um brought it only to 51.7 ns. On the track layout, extracted with wire resistance, it gives 50.3 ns. The register's delay bench must use the spine's own edges.
     - The register's delay bench (not built); listed in ``signoff/pending``.
   * - At sf, 0.55 V and 0 °C five of eleven captures read wrong 100 ns after the edge; b settles about 130 ns after the edge.
     - The slice rows fail at a point inside the stated range
     - Not fixed by the master rework (see the section below).
     - The crossing rows ``sf_0c_0v55_*`` of ``sar_bit_crossings``, listed in ``signoff/pending``.

Master rework
-------------

The plan's section Master write was rewritten before this work, and the plan's design review records findings 11 to 19 against it. The first nine rows give those findings as they stand in the project. The rest are cases that the rework found in its own simulations of the extracted slice, including the crossings that stay unmet.

.. list-table::
   :header-rows: 1
   :widths: 30 14 32 24

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - A slice standby row of 3 nA at every corner fails at ff, where the low-threshold PMOS leak about 14 times more than at tt.
     - An own row that cannot pass and cannot protect the register's row
     - ``slice_standby`` binds at tt only, at 2 nA. ``slice_standby_ff`` is printed and gates nothing (16.5 nA).
     - ``slice_standby`` and ``slice_standby_ff`` in ``signoff run signoff/sar_register.toml``.
   * - A two-period preset at ss, 0 °C and 0.55 V needs some hundreds of um of standard PMOS on each nz node.
     - Costs the register's area for a point where the master fails anyway
     - The preset path is held where the master is held. The least preset_n width at each crossing is a register measurement.
     - The register's conversion bench and the crossings of the register (not built).
   * - With the register at 1023 under preset, each nz pull-up fights its NOR, 234 nA with the clock stopped high.
     - Breaks the standby and supply rows
     - Each NOR gets a footer gated by preset_n (register, not built). The slice itself holds preset with the clock stopped high at 1.33 nA.
     - ``slice_standby`` (state preset with the clock high), and the register's standby bench (not built).
   * - Crossings of every bench would take CI past 60 minutes.
     - Blocks every landing
     - Crossings run on the slice benches only, as rows of ``signoff/sar_bit_crossings.toml``.
     - The CI time table in ``doc/ci_budget.md``.
   * - A fit moved from 27 °C to 0 °C by VT alone is 2 to 3 times optimistic for the standard PMOS at ss.
     - Every constraint away from 27 °C is sized optimistically
     - Every corner is swept and fitted at 0, 27 and 70 °C, and the estimator takes the fit of the nearest swept temperature. The 27 °C fit moved to 0 °C by VT alone puts the standard PMOS's on-current at ss 4.5 times too high at the worst length and width.
     - The temperature table in ``doc/device_fits.md``; ``test_nearest_temperature_the_colder_on_a_tie`` and ``test_fit_moved_in_temperature_by_vt_alone`` in ``tests/test_fit.py``; the slice's cross-check rows at tt, ss and ff, all at 27 °C (the corners away from 27 °C wait for the sizing search and the crossings of the register).
   * - A rule that would let the register take the static master broke the statement of work's route for an out-of-reach row.
     - The register could end with no deliverable version
     - The rule was dropped. Each unmet crossing stands in ``signoff/pending`` with its best figure, and the analysis and attempts are below.
     - ``signoff/pending``. The static-master study (``make study-static``, outside CI) gives the static master's figure for each of these rows, in the bit-slice note's section Static-master study.
   * - Capture slack measured to the rails' final levels reads a lost write as about 490 ns of slack.
     - A failing master could pass a slack row
     - ``slack_ns`` is measured to the expected levels, which must hold until the bit is read 100 ns after the edge, and a lost write gets negative slack.
     - ``test_failed_capture_gets_the_read_time_as_slack`` (a lost write, and a master that ends on the wrong value) and the other slack tests in ``tests/test_measure.py``.
   * - One failing sample in 40 on a slice gives a register that passes about 31 of 40.
     - The mismatch yield would be found only on the laid-out register
     - The slice is judged on 200 fixed seeds by the mean plus 4.5 sigma of its capture time against 480 ns.
     - ``make slice-mismatch``, reported in ``doc/bit_slice.md``.
   * - A 0.84/3 um keeper lies outside the swept lengths.
     - A size that the estimator cannot model
     - The keeper is a stack of four 0.5/1.0 um devices, and the 0.42/4.0 um delay PMOS is read as four 1.0 um devices in series.
     - The sizes file; the estimator reads the 4.0 um delay PMOS as four 1.0 um devices (``test_long_device_stacked_short_device_kept`` in ``tests/test_estimate.py``).
   * - The first extracted run of the reworked master lost ``slice_late`` at ss. The 70 ns of the old comparator value pulled the true rail to 0.41 V without flipping the latch, and the rail then recovered through the keeper alone, reaching 0.539 V at the edge (0.540 V needed).
     - Fails a binding row at a locked corner
     - Each keeper device was widened from 0.42 to 0.5 um. On the extracted netlist 0.42, 0.5 and 0.6 um gave ``slice_late`` at ss as failed, 293.5 ns and 209.5 ns, while 0.6 um lost ``slice_late`` at sf and 0.6 V (430 ns).
     - ``slice_late_capture_ok`` at ss (317.5 ns after extraction).
   * - The restore of the rising rail turned on when the written rail had fallen only to about 0.37 V, before the latch flipped. At fs and 0.6 V the set variant's capture then oscillated between write and restore and took 356 ns with the wider keeper.
     - Fails a crossing row, and a premature restore fights every write
     - The NMOS that turns each restore on is now standard threshold (0.42/0.35 um), so the restore waits until the written rail is near ground. The set variant's capture at fs and 0.6 V fell to 187.5 ns.
     - ``fs_27c_0v6_slice_set_capture`` in ``sar_bit_crossings``.
   * - At ss, 0 °C and 0.55 V, hg rises before mgb falls at the falling clock edge, so the preset stack conducts for a moment and pulls the true rail of ``sar_bit`` from 0.55 to about 0.49 V.
     - Low: the write of the same low phase or the keeper recovers it
     - Not fixed. No bench isolates it, and it is named here so that the register's preset logic is checked for it.
     - ``slice_capture_ok`` at tt, ss and ff (indirectly).
   * - After the rising edge, hg falling couples about 60 mV into the master rail of ``sar_bit_set`` at sf and 0.6 V, and ``slack_ns`` reads the dip as a master not yet settled (-23.5 ns) although b is correct.
     - Low: a false low slack figure for the set variant
     - Not fixed. Only ``slice_vlate_slack`` of ``sar_bit`` is a row, and it is a stretch row.
     - Named in the closing note of the master rework.
   * - At fs and 0.55 V no capture that changes the bit completes, and at fs, 0 °C and 0.6 V captures take 490 to 500 ns and some read wrong. A DC deck of three series 6/0.35 um standard NMOS against the four 0.5/1.0 um keeper devices, each at half the supply (``make write-ratio``, outside CI, at commit 2e883dd with the 6 um devices as the layout's 3 um fingers), gives a write-to-keeper ratio of 13.6 at ss and 0.6 V, 3.4 at tt and 0.55 V, 0.75 at fs, 0 °C and 0.6 V and 0.46 at fs and 0.55 V. With single 6 um instances the deck gave 16.7, 4.1, 0.9 and 0.6. A hand estimate from the plan's device survey (3.3e-7 A/um for the NMOS and 1.0e-6 A/um for the low-threshold PMOS at L = 1 um, tt, full supply across each path) gives about 660 and 125 nA at tt and 0.6 V, against 616 and 98 nA from the deck.
     - Out of reach for a ratioed master within the flavour rule
     - The ratio must exceed 1 with margin at fs and stay low enough at ss for an abandoned write to recover, and the two points are 30 times apart. Three recorded attempts on the extracted slice failed at both fs crossings: the keeper at 0.42, 0.5 and 0.6 um, the standard-threshold restore trigger, and a faster master gate (its PMOS at L = 0.5 um, then with 3 um clock and NAND devices). Earlier schematic attempts (keeper stacks of six and eight, a 4 um data path) failed at fs and 0.55 V too.
     - ``fs_27c_0v55_*`` and ``fs_0c_0v6_slice*capture*`` in ``signoff/pending``.
   * - At ss, 0 °C and 0.55 V and at sf, 0 °C and 0.55 V no capture that changes the bit settles within the half period. The master gate opens 150 to 200 ns after the falling edge, because the low-threshold PMOS of the clock inverter and of the mg driver are slow there. At ss the write then takes about 250 ns (82 nA against 507 nA at ss and 0.6 V), and at sf the rising rail takes about 400 ns.
     - Out of reach for a ratioed master within the flavour rule
     - The same three attempts failed at both points. The faster master gate brought the capture at ss and 0.6 V from 144.5 to 127.5 ns but left both cold points unsettled, because the write at ss and the low-threshold rise at sf each use most of the half period on their own.
     - ``ss_0c_0v55_*`` and ``sf_0c_0v55_*`` in ``signoff/pending``.

Preset under mismatch
---------------------

A new draw of 100 mismatch samples of ``slice_late`` at tt and 0.55 V lost the preset of ``sar_bit`` in sample 26120090, and the repair found four more cases. The figures of the first two rows come from the design before the repair (commit 47c8df7), the others from the repaired cell.

.. list-table::
   :header-rows: 1
   :widths: 30 14 32 24

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - Sample 26120090 lost the clear from a stored one with every capture correct. In the first low phase of the preset mt fell to 0.19 V while mf rose only to 0.13 V. The master buffer then turned the restore trigger on, mtd fell to 0 V within 25 ns, the restore lifted mvt from 0.38 to 0.52 V, and mt returned to 0.52 V with the preset still asserted. The preset stack carries 0.07 to 0.23 times the current of the keeper and restore together at tt, ss and ff and at tt and 0.55 V (``make write-ratio`` at commit 2e883dd, with the layout's fingers), so once the restore is on the preset cannot win.
     - Blocks the mismatch yield (about one conversion in ten at 0.55 V)
     - Fixed. On the rail that the preset pulls down, a standard NMOS gated by preset_n is in series with the restore trigger, and a low-threshold PMOS gated by mgb opens the keeper, so nothing feeds the rail while preset_n is low. Of the two, the trigger alone fixed the sample, and with the keeper cut as well the preset's mean plus 4.5 sigma fell from 359 to 269 ns on the same 200 seeds (bit-slice note, section Preset).
     - ``slice_preset`` and ``slice_set_preset`` at tt, ss and ff, and ``make slice-mismatch`` with 26120090 as a fixed case.
   * - The slice benches start from the operating point with preset asserted. In 14 of 200 ``slice_late`` samples and 5 of 200 ``slice_set`` samples that point was a half-written master held by its restore against the preset stack (mt at 0.35 V and mf at 0.18 V in seed 1), which cleared only in the second low phase. The old figures read b after the preset and passed these samples.
     - A steady fight under preset with the clock stopped low, and a first preset period that leaves b wrong
     - Fixed by the same change. The preset time is measured from the start of the first low phase under preset, and a preset that settles only later counts as lost.
     - ``slice_preset`` rows (the power-up preset of each slice bench) and ``make slice-mismatch``.
   * - The first placement of the repaired 70-device cell lost ``slice_late`` at sf, 27 °C and 0.6 V, a row met before. With the keeper cut on mgb, the placement search gave mgb 19.8 fF and mg 18.0 fF of wiring against 8.9 and 10.7 fF before, and the master gate opened about 10 ns later. The 70 ns of the old comparator value then pulled mt only to 0.38 V, which neither flips the latch nor turns the restore on, and the keeper alone (14 nA at sf and 0.6 V) had not lifted it into its band by the edge (430 ns).
     - Fails a crossing row that held before the repair
     - mgb is weighted as a critical net in the placement cost, which brought it back to 9.0 fF and mg to 9.8 fF. The capture at that crossing is 178.4 ns. The weakness stays in the design: a partial write between the restore threshold and the latch trip point is recovered by the keeper alone, which is weakest at sf.
     - ``sf_27c_0v6_slice_late_capture_ok`` in ``sar_bit_crossings``.
   * - At fs and 0 °C and 0.6 V the preset lost both presets of ``sar_bit`` before the repair, because the preset stack carries only 0.49 times the keeper's current there (0.30 at fs and 0.55 V, both with the layout's fingers).
     - The register does not clear on such a die
     - Fixed by the keeper cut, because the preset no longer fights the keeper. Both presets now settle (233.9 ns for ``sar_bit`` and 218.8 ns for ``sar_bit_set``), and every capture of ``sar_bit`` there is now correct, although the worst takes 477.7 ns.
     - ``fs_0c_0v6_slice_preset`` and ``fs_0c_0v6_slice_set_preset``. The capture rows of that crossing stay listed.
   * - Every slice bench ran with ``tran 1n``, whose print step is also the largest internal step, so most of each run went into idle half periods.
     - Costs CI time, and the mismatch runs of 400 samples
     - Each bench sets its largest step (5 ns for ``slice`` and ``slice_vlate``, 3 ns for ``slice_set``, 50 ns for ``slice_standby``), and the readers interpolate the settling time between time points. Every figure of every bench at every corner of both configurations lies within 1% or 1 ns of its 1 ns run. ``slice_late`` keeps 1 ns, because its late capture at ss moved by up to 5.4 ns with a larger step.
     - The step table in ``doc/ci_budget.md``; ``test_settle_time_does_not_move_with_the_step``.
   * - The restore trigger of the preset rail starts only when preset_n is released, and it is slow by design (a standard 0.42/0.35 um pull-down), so the first capture after a preset that raises that rail rises through the keeper. In mismatch seed 104 at tt and 0.55 V mtd was still at 0.17 V 300 ns after the release, and that capture took 282.5 ns against 162 to 164 ns for the later ones. It is the worst capture of the nominal benches at tt and 0.55 V (180.5 against 160.5 ns) and at fs, 0 °C, 0.6 V (477.7 against 407.3 ns).
     - Low: within every bound (the mean plus 4.5 sigma of ``slice_late`` is 280.0 ns against 420 ns), but it widens the capture spread
     - Not fixed. A second standard NMOS gated by ck in parallel with the restore enable would let the trigger run in the high phases of the preset, after the first low phase has flipped the latch, so that the restore is ready at the release. It is left to the sizing search, which must hold this capture with the rest.
     - ``make slice-mismatch`` (capture spread of ``slice_late``); the capture rows at tt and 0.55 V in the sizing search (not built).

Device sweeps and fits
----------------------

The device sweeps and fits found these cases. Their figures come from ``make fits`` and ``make fingers`` at commit 7d6ec1e and ``make write-ratio`` at commit 2e883dd, and are given in ``doc/device_fits.md``.

.. list-table::
   :header-rows: 1
   :widths: 30 14 32 24

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - The schematic netlists wrote the 6 um data path, the 4 um preset pull-down and the 4 um clock and gate drivers as single wide instances, while the layout draws them as 3 um and 2 um fingers. The kit's models are binned in width, and two 3 um NMOS fingers carry 0.80 times the current of one 6 um instance at tt, and two 2 um PMOS fingers 1.81 times that of one 4 um instance.
     - Schematic runs and the estimator would use other bins than the signed-off extraction
     - The netlists write the layout's fingers as repeated instances, and netlist and layout take the fold rule from one place. The layouts are unchanged, and LVS matches. Signed-off figures do not move, because every bench runs on the extracted netlists.
     - ``tests/test_netlist.py`` (the fingers of each width, and the committed netlist's fingers against the layout's); LVS in both configurations.
   * - The off-current of the standard PMOS at VGS = 0 is nearly all drain-junction leakage and gmin, which the subthreshold model does not carry, so the channel model alone reads up to 100% low. The same floor is up to 48% of the standard NMOS off-current at fs.
     - The leakage estimate and ``crosscheck_leakage`` would miss the standard devices
     - The table keeps a floor current per finger at VDS = 0.6 V, what the channel model leaves of the sweep at VGS = -0.4 V. With it, every standard device lies within 9.3% of its sweep at VGS = 0.
     - The error table in ``doc/device_fits.md``; ``slice_crosscheck_leakage`` at tt, ss and ff.
   * - The low-threshold devices at VGS = 0.6 V are in moderate to strong inversion, and at VDS = 0.05 V in the linear region, which the model does not describe. The on-current misses 10% by up to 23.3% for the low-threshold PMOS, and the current at VDS = 0.05 V by up to 3.9 times. Near VGS = 0 the short low-threshold PMOS at ff and fs misses by up to 75%.
     - ``crosscheck_delay`` and ``crosscheck_leakage`` may miss 25% on the low-threshold paths
     - The continuation is fitted on the curves at VDS = 0.3 and 0.6 V with the on-current points weighted five times. A trial fit during this work that used all three curves with equal weights missed the low-threshold PMOS's on-current by up to 45% at tt and 27 °C alone. The estimator continues the fit as a forward less a reverse current against the body, which adds no parameter, and misses the current at VDS = 0.05 V by at most 53% (see the section Estimator below).
     - The error table in ``doc/device_fits.md``; the on-current table in ``doc/estimator.md``; ``slice_crosscheck_delay`` and ``slice_crosscheck_leakage`` at tt, ss and ff.
   * - The steepest-decade search took a running maximum from the first point of the sweep, so a curve that starts more than a decade above its minimum found a false decade and was refused. No sweep of the kit has such a foot (at most 0.03 decades), so no fit was affected.
     - A good curve refused
     - The search now looks only after each start point.
     - ``test_leakage_at_the_foot_does_not_hide_the_slope`` in ``tests/test_fit.py``.
   * - The table reader took a device point given twice, the later row winning, and the writer wrote a fit without floor or capacitances as ``nan``, which the reader then refused.
     - A table whose lookup depends on row order, or one that cannot be read back
     - The reader refuses a repeated point, and the writer refuses a missing value.
     - ``test_point_given_twice_refused`` and ``test_table_text_writes_only_what_load_reads`` in ``tests/test_fit.py``.

Estimator
---------

The estimator and its cross-check found these cases while they were built, and the generality set the later ones. Their figures come from ``signoff run signoff/sar_register.toml`` and ``make calibrate`` at commit 677f42c, and for the rows from the integrated drive on from the runs of that change (``signoff/estimator.toml`` included), and are given in ``doc/estimator.md``, except where a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 30 14 32 24

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - With a step input, the standard inverter chain's falling stages read 39 ns against 280 ns in ngspice, because the NMOS turns on only at the top of the slow ramp that the standard PMOS drives. No single constant could fit both edges.
     - ``slice_crosscheck_delay``; a chain constant biased by its own input ramps
     - Each stage's drive follows the ramp of the node that caused it, from the gated device's current along that ramp. Both chains then fit within 5.1% on every stage edge with one constant each.
     - ``make calibrate`` (``worst_stage_error_pct`` in ``data/delay_constants.toml``); ``tests/test_calibrate.py``.
   * - The fit's drain term (1 - exp(-VDS/VT)) put the master's restore stack, two low-threshold PMOS in series, at 1.64 uA against 1.02 uA in ngspice, so every write and rising rail of the master read fast.
     - ``slice_crosscheck_delay``
     - The estimator takes a forward less a reverse current, each against the body, which adds no parameter and gives the linear region and the body effect of a stacked device from the fitted n. The stack then reads 1.07 uA.
     - ``test_jacobian_matches_finite_differences`` and ``test_current_antisymmetric_in_drain_and_source`` in ``tests/test_estimate.py``; ``slice_crosscheck_delay``.
   * - A steady state put the master's data rail at 0.6 V where ngspice has it at 0.30 V when the master opens, and backward Euler at long steps settled a latch on its balanced point (the slave at 0.39 V on both sides).
     - Wrong states, and so wrong inner charges, energies and leakage
     - Each group's state is marched over the time until the next clock edge. A latch found balanced is tipped along its unstable mode. The step growth was lowered from 4 to 1.4 times, after which events moved by at most 1.2% against a growth of 2.
     - ``slice_crosscheck_delay``, ``slice_crosscheck_energy`` and ``slice_crosscheck_leakage``.
   * - The inner charge of the master's write crossed the master gate's narrow standard PMOS, which carries a few nA, and counted the data rail's charge in the write.
     - Inner charge counted through a device that cannot carry it, so captures read slow
     - A device that carries less than a tenth of the stage's current joins no inner node.
     - ``slice_crosscheck_delay``.
   * - The planted fault made the estimator stop at ss with an unconverged state, because a Newton step of 0.1 V is 43 thermal voltages under the fault, and a crash is no catch.
     - The fault ``fit_temperature`` would not be caught
     - Newton steps are limited to four thermal voltages (0.1 V at 27 °C), and states are marched in time, a long hold keeping the marched state where the steady-state solve fails. The fault now reads the leakage 99.97% to 100% low at every corner.
     - The fault entry ``fit_temperature`` on ``slice_crosscheck_leakage``.
   * - The cross-check's comparison kept the row of a kind whose error could not be computed (a held-state current returned into vdd), and its report then stopped on a missing key. Its capture reader judged the master by mt alone.
     - A crash in place of a named problem; a master flip on mf alone unread
     - A kind that cannot be compared prints no figure and names the problem, and a phase counts when either rail flips.
     - ``test_leakage_returned_into_vdd_is_reported_as_a_problem`` and ``test_rail_that_never_crosses_fails`` in ``tests/test_crosscheck.py``.
   * - Single captures miss ngspice by up to 29% (ff, fast) and 28% (tt, slow), more than the worst-against-worst row shows. At ff the write path does not pull mt until the data rail and the node between the hold and master gates have fallen, and the master gate's rise lifts mt by 45 mV through its overlap.
     - Our 10% goal is missed by the capture at tt and ff
     - Not fixed. The rows hold 25% at every corner (19.6% at worst). The stages that carry the error are named in ``doc/estimator.md``.
     - ``slice_crosscheck_delay``; the per-capture table in ``doc/estimator.md``.
   * - One estimate of the slice takes 1/5.5 of an ngspice transient of its bench, where the plan asks for a thousandth, and 1/1.6 since each swing is integrated.
     - The sizing search evaluates fewer candidates than planned
     - Not fixed. Listed as ``speed:estimate`` in ``signoff/pending``.
     - ``make estimate-speed``, outside CI.
   * - Along a pass chain the mean of the net current at the start rail and at mid-supply overstated the drive about 50 times, so a falling edge through three standard transmission gates read 20 to 100 times fast.
     - The estimator held only on the slice it was built on
     - Each stage integrates dV / I over its swing with its group solved at each level, and nodes between it and its driver move with it. The chain's worst edge now misses by 49.9% at sf and holds 25% at five of eight points.
     - ``test_swing_integral_by_hand`` and ``test_swing_integral_with_a_node_that_follows`` in ``tests/test_estimate.py``; ``estimator:spec:tgate_chain_delay``.
   * - A stage whose net current stops before mid-supply would have been timed as a short sum.
     - A lost write read as a slow one
     - A net current at or below zero on the swing fails the stage with no arrival and records where it stopped.
     - ``test_swing_integral_current_at_or_below_zero_is_lost`` and ``test_write_that_stalls_is_a_failed_stage`` in ``tests/test_estimate.py``.
   * - The settled integral of a NOR's inner node, whose final level is 0.13 V, did not settle within 129 points and stopped the whole circuit's estimate.
     - A crash in place of a figure
     - The integral to the settled level is tried only beyond mid-supply, and one that does not settle leaves the settled arrival open while the crossing stands.
     - ``nor2_low_threshold`` rows of ``signoff/estimator.toml``.
   * - Following the cause's integrated trajectory to within 1% of its final level put the slice's capture at 37.9% at tt and 56.5% at tt and 0.55 V, because a stage gated by a slow rail waited for that rail's tail.
     - ``slice_crosscheck_delay``
     - The drive follows the cause's linear ramp over its full swing at its effective drive.
     - ``slice_crosscheck_delay`` and ``slice_crosscheck_delay_0v55``.
   * - Counting every node joined to a stage's node as moving with it put nor2_standard from 22% to 45% and write_8t from 72% to 516% at tt, the nodes beyond the node and the bitline pulled along by the held cell node counted as load.
     - Stages read slow
     - Only nodes ahead of the node at mid-supply and ending ahead are counted, and only beyond their present level and their level at the node's start.
     - ``estimator:spec:nor2_standard_delay`` and ``write_8t_delay``.
   * - The master's write counted twice the charge of the data rail behind it, which the input select empties far faster than the write current.
     - Captures read slow, 39% at tt and 0.55 V
     - An inner node that its own devices empty faster than the stage's current gives up only the share of its charge that the ratio of the two currents gives.
     - ``test_inner_charge_shared_when_its_own_device_empties_it_faster`` in ``tests/test_estimate.py``; ``slice_crosscheck_delay_0v55``, still missed at 28.65%.
   * - The 8T write misses delay at every point (385% at sf): the cell's high side is raised from its group solved at DC, so the charge on the driven bitline behind the access device is not counted.
     - ``estimator:spec:write_8t_delay``; the 8T cell's timing would read slow
     - Not fixed. Listed in ``signoff/pending`` with its figure.
     - ``estimator:spec:write_8t_delay``.
   * - At ss and 0 °C the backward Euler march leaves nodes charged through standard PMOS short of the rail, so held states read pA where ngspice reads fA (up to 190 times).
     - Leakage rows of the generality set
     - Not fixed. A march whose steps move no node more than 50 mV was tried and dropped (see ``doc/estimator.md``). Listed in ``signoff/pending``.
     - ``estimator:spec:nor2_standard_leakage`` and the other leakage rows.
   * - signoff judges a row only on a cell with a layout, and the generality set is never laid out.
     - The set's rows stay open however they read
     - The set is one cell without a layout, each row is judged on its schematic as ``ROW/schematic``, and each row itself stands in ``signoff/pending`` with a reason that starts with ``tool:``.
     - ``signoff run signoff/estimator.toml``.

