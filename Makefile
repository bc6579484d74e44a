PYTHON ?= python3
PDK ?= sky130A
CONFIGS := signoff/sar_register.toml signoff/sar_bit_crossings.toml signoff/sram8t.toml signoff/estimator.toml
CELLS := sar_bit sar_bit_set

.PHONY: all setup fits fit-plots netlists layouts FORCE signoff slice-mismatch write-ratio study-static pictures test check lock clean calibrate calibrate-points estimate-speed

all: fits calibrate netlists layouts signoff

# PYTHON PACKAGES
setup: build/.setup

build/.setup: pyproject.toml
	$(PYTHON) -m pip install --quiet --disable-pip-version-check ".[test]"
	mkdir -p build && touch $@

# DEVICE SWEEPS AND FITS
# Every corner and temperature is swept again on every run, one ngspice process each on all cores,
# and the register's sign-off compares the fit table with data/fits.csv. After a change that
# moves it, renew the copy with cp build/fits/fits.csv data/fits.csv.
SWEEPS := build/sweeps
FITS := build/fits

fits: build/.setup
	$(PYTHON) -m safnir.sweep --out $(SWEEPS)
	$(PYTHON) -m safnir.fit --sweeps $(SWEEPS) --out $(FITS)/fits.csv --report $(FITS)/report.md

# Outside CI, with pip install ".[plots]": the fit plots of doc/device_fits.md
fit-plots: fits
	$(PYTHON) -m safnir.fit --sweeps $(SWEEPS) --out $(FITS)/fits.csv --plots doc/figures

# NETLISTS AND LAYOUTS
# Both are written again on every run, so CI always checks what the sources give.
netlists: build/.setup
	for cell in $(CELLS); do $(PYTHON) -m safnir.netlist $$cell --sizes sizes/sar_register.toml --out cells/$$cell.spice || exit 1; done
	$(PYTHON) -m safnir.layout.tiles --spice cells/sar_bit_tiles.spice

# The two slices are searched at once, one on each core. The tiling test then puts them into
# two abutting rows.
LAYOUTS := $(CELLS:%=build/gds/%.gds)

layouts: build/.setup
	$(MAKE) --no-print-directory -j2 $(LAYOUTS)
	$(PYTHON) -m safnir.layout.tiles --out build/gds/sar_bit_tiles.gds $(LAYOUTS)

build/gds/%.gds: FORCE
	$(PYTHON) -m safnir.layout $* --sizes sizes/sar_register.toml --out $@

FORCE:

# DELAY CONSTANTS
# One constant per threshold flavour, from its inverter chain in ngspice and in the estimator at
# tt and 27 C. The register's sign-off compares the result with data/delay_constants.toml. After
# a change that moves it, renew the copy with cp build/calibration/delay_constants.toml data/.
calibrate: build/.setup
	$(PYTHON) -m safnir.calibrate --out build/calibration/delay_constants.toml --work build/calibration

# Outside CI. The same, and each chain's worst stage error at the generality set's eight points
# with the constant of tt, 16 more ngspice runs.
calibrate-points: build/.setup
	$(PYTHON) -m safnir.calibrate --points --out build/calibration/delay_constants.toml --work build/calibration

# ESTIMATE SPEED
# Outside CI. Processor time of one estimate of the slice against one ngspice transient of its
# bench at tt, on the slice extracted with wire resistance by the register's last sign-off run.
estimate-speed: build/.setup
	test -s build/signoff/sar_register/netlists/sar_bit.spice || { echo "run signoff on signoff/sar_register.toml first" >&2; exit 1; }
	$(PYTHON) -m safnir.speed sar_bit --netlist build/signoff/sar_register/netlists/sar_bit.spice

# SCHEMATIC PICTURES
# xschem exports each schematic in batch into build/figures; CI compares them with the copies in
# doc/figures, which are renewed with cp build/figures/*.svg doc/figures/ after a change.
SCHEMATICS := sar_select sar_slave sar_dff sar_bit sar_bit_set sar_select_static sar_dff_static sar_bit_static
XSCHEMRC = $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc

pictures:
	rm -rf build/figures && mkdir -p build/figures/home/.xschem
	for name in $(SCHEMATICS); do \
	  (cd xschem && HOME=$(CURDIR)/build/figures/home xschem -q -x --rcfile $(XSCHEMRC) --tcl "set dark_colorscheme 0" \
	    --svg --plotfile $(CURDIR)/build/figures/$$name.svg $$name.sch < /dev/null) || exit 1; \
	  test -s build/figures/$$name.svg || { echo "xschem wrote no picture of $$name" >&2; exit 1; }; \
	  sed -i "1i <!-- exported from xschem/$$name.sch by make pictures -->" build/figures/$$name.svg; \
	done
	rm -rf build/figures/home

# SIGN-OFF
signoff: fits calibrate netlists layouts pictures
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# SLICE MISMATCH
# Outside CI, on the slices of the crossings configuration (wiring capacitance only) at tt and
# 0.55 V: slice_late on sar_bit and slice_set on sar_bit_set, sample k with seed k, and the
# first 90 samples of draw 2612, whose sample 26120090 lost its preset at review and is held as
# a fixed case. signoff sim draws a seed's samples in order, so the case costs the whole 90.
# The sims' own exit status is ignored because a failed sample must still reach the report.
SEEDS ?= 200
JOBS ?= 2
MISMATCH := build/mismatch
CASE_DRAW := 2612
CASE_SAMPLES := 90
CASE_SEED := 26120090

slice-mismatch: netlists layouts
	rm -rf $(MISMATCH) && mkdir -p $(MISMATCH)
	signoff sim signoff/sar_bit_crossings.toml slice_late slice_set --corner tt_27c_0v55 --at vdd=0.55 --samples $(SEEDS) -j $(JOBS) --out $(MISMATCH)/sim > $(MISMATCH)/sim.log 2>&1; cat $(MISMATCH)/sim.log
	signoff sim signoff/sar_bit_crossings.toml slice_late --corner tt_27c_0v55 --at vdd=0.55 --samples $(CASE_SAMPLES) --seed $(CASE_DRAW) -j $(JOBS) --out $(MISMATCH)/case > $(MISMATCH)/case.log 2>&1; cat $(MISMATCH)/case.log
	status=0; \
	for bench in slice_late slice_set; do \
	  $(PYTHON) -m safnir.mismatch $(MISMATCH)/sim --bench $$bench --samples $(SEEDS) --log $(MISMATCH)/sim.log --report $(MISMATCH)/$$bench.md || status=1; \
	done; \
	$(PYTHON) -m safnir.mismatch $(MISMATCH)/case --bench slice_late --samples $(CASE_SAMPLES) --case $(CASE_SEED) --log $(MISMATCH)/case.log --report $(MISMATCH)/case.md || status=1; \
	exit $$status

# FINGERS
# Outside CI. Drain currents at tt, 27 C and L = 0.35 um of parallel fingers against single
# instances, at VGS = VDS = 0.6 V and at VGS = 0, VDS = 0.6 V. Without ngbehavior=hsa ngspice
# reads w=4 nf=2 otherwise, so the run folder gets a .spiceinit of its own and the run fails
# if ngspice did not take it.
FINGERS := build/fingers

.PHONY: fingers
fingers:
	rm -rf $(FINGERS) && mkdir -p $(FINGERS)
	printf 'set ngbehavior=hsa\nset num_threads=1\n' > $(FINGERS)/.spiceinit
	sed -e "s|@LIB@|$(PDK_ROOT)/$(PDK)/libs.tech/combined|g" benches/studies/fingers.sp > $(FINGERS)/fingers.sp
	cd $(FINGERS) && ngspice -b fingers.sp > fingers.out 2>&1 || { cat fingers.out; exit 1; }
	grep -q 'Compatibility modes selected: hs a' $(FINGERS)/fingers.out || { echo "$(FINGERS)/.spiceinit was not read" >&2; exit 1; }
	test $$(grep -c '^[a-d]_' $(FINGERS)/fingers.out) -eq 8 || { echo "$(FINGERS)/fingers.out: rows missing" >&2; exit 1; }
	grep -E '^(case|[a-d]_)' $(FINGERS)/fingers.out | awk '{ printf "%-16s %5s %12s %12s %14s\n", $$1, $$2, $$3, $$4, $$5 }' > $(FINGERS)/table.txt
	cat $(FINGERS)/table.txt

# WRITE AND PRESET AGAINST KEEPER AND RESTORE
# Outside CI. DC currents of the master write path, the preset stack, one keeper stack and one
# restore device at each locked corner and crossing, from the kit's combined corner sections.
# A device wider than the fold rule is written with nf as the layout's fingers. Under
# ngbehavior=hsa, which the run folder's .spiceinit sets, w is then the total width, and make
# fingers shows nf equal to repeated fingers in on-current.
RATIO := build/write_ratio
size = $(shell $(PYTHON) -c 'import sys, tomllib; from safnir.sizes import fingers; group = tomllib.load(open("sizes/sar_register.toml", "rb"))["sar_bit"][sys.argv[1]]; print("w=%g l=%g nf=%d" % (group["w"], group["l"], fingers(round(group["w"] * 1000), sys.argv[2])[0]))' $(1) $(2))
RATIO_POINTS := tt:0.6:27 ss:0.6:27 ff:0.6:27 tt:0.55:27 ss:0.55:0 ff:0.55:70 sf:0.55:0 fs:0.55:27 fs:0.6:0 sf:0.6:27 fs:0.6:27

write-ratio:
	rm -rf $(RATIO) && mkdir -p $(RATIO)
	printf 'set ngbehavior=hsa\nset num_threads=1\n' > $(RATIO)/.spiceinit
	for point in $(RATIO_POINTS); do \
	  corner=$${point%%:*}; rest=$${point#*:}; vdd=$${rest%%:*}; temp=$${rest#*:}; \
	  deck=$(RATIO)/$${corner}_$${vdd}_$${temp}.sp; \
	  sed -e "s|@LIB@|$(PDK_ROOT)/$(PDK)/libs.tech/combined|g" -e "s|@CORNER@|$$corner|g" \
	      -e "s|@VDD@|$$vdd|" -e "s|@TEMP@|$$temp|" -e "s|@SELECT_N@|$(call size,select_n,n)|" \
	      -e "s|@MASTER_GATE_N@|$(call size,master_gate_n,n)|" -e "s|@HOLD@|$(call size,hold,n)|" \
	      -e "s|@MASTER_WEAK@|$(call size,master_weak,p)|" -e "s|@PRESET_PULL@|$(call size,preset_pull,n)|" \
	      -e "s|@MASTER_RESTORE@|$(call size,master_restore,p)|" benches/studies/write_ratio.sp > $$deck; \
	  test $$(grep -c ' w=[0-9.]* l=[0-9.]* nf=[0-9]*$$' $$deck) -eq 11 || { echo "$$deck: device sizes missing" >&2; exit 1; }; \
	  (cd $(RATIO) && ngspice -b $$(basename $$deck)) > $${deck%.sp}.out 2>&1 || exit 1; \
	  grep -q 'Compatibility modes selected: hs a' $${deck%.sp}.out || { echo "$(RATIO)/.spiceinit was not read" >&2; exit 1; }; \
	  printf '%s %s V %s C: ' $$corner $$vdd $$temp; grep -E '^(write_na|keeper_na|ratio|preset_na|restore_na|preset_keeper_ratio|preset_restore_ratio) =' $${deck%.sp}.out | tr '\n' ' '; echo; \
	done > $(RATIO)/table.txt; status=$$?; cat $(RATIO)/table.txt; exit $$status

# STATIC-MASTER STUDY
# Outside CI and never signed off, because the study cells break the flavour rule. The slice
# benches run on the schematics at every corner of the study's configuration, the standby bench
# at tt and ff, and slice_late with mismatch at tt and 0.55 V (sample k with seed k). As in
# slice-mismatch, the mismatch sim's exit status is ignored so that a failed sample reaches the report.
STUDY := build/study
STUDY_CONFIG := signoff/studies/sar_bit_static.toml
STUDY_SIZES := --sizes sizes/sar_register.toml --sizes sizes/studies/sar_bit_static.toml
STUDY_CORNERS := tt,ss,ff,tt_27c_0v55,ss_0c_0v55,ff_70c_0v55,sf_0c_0v55,fs_27c_0v55,fs_0c_0v6,sf_27c_0v6,fs_27c_0v6
STUDY_SAMPLES ?= 40

study-static: build/.setup
	rm -rf $(STUDY) && mkdir -p $(STUDY)/benches
	for cell in sar_bit_static sar_bit_static_set; do $(PYTHON) -m safnir.netlist $$cell --study $(STUDY_SIZES) --out $(STUDY)/$$cell.spice || exit 1; done
	for bench in slice slice_late slice_standby; do \
	  sed -e 's/ sar_bit$$/ sar_bit_static/' -e 's/v(xdut\.xff\.mt) v(xdut\.xff\.mf)/v(xdut.mt) v(xdut.mf)/' benches/$$bench.sp > $(STUDY)/benches/$$bench.sp; \
	done
	sed -e 's/ sar_bit_set$$/ sar_bit_static_set/' -e 's/v(xdut\.xff\.mf) v(xdut\.xff\.mt)/v(xdut.mt) v(xdut.mf)/' benches/slice_set.sp > $(STUDY)/benches/slice_set.sp
	for deck in $(STUDY)/benches/*.sp; do \
	  grep -q ' sar_bit_static' $$deck && grep -q 'v(xdut.mt) v(xdut.mf)' $$deck || { echo "$$deck: cell or probes not replaced" >&2; exit 1; }; \
	done
	signoff sim $(STUDY_CONFIG) slice slice_set slice_late --schematic --corner $(STUDY_CORNERS) -j $(JOBS) --out $(STUDY)/slices > $(STUDY)/slices.log 2>&1; \
	  status=$$?; cat $(STUDY)/slices.log; exit $$status
	signoff sim $(STUDY_CONFIG) slice_standby --schematic --corner tt,ff -j $(JOBS) --out $(STUDY)/standby > $(STUDY)/standby.log 2>&1; \
	  status=$$?; cat $(STUDY)/standby.log; exit $$status
	signoff sim $(STUDY_CONFIG) slice_late --schematic --corner tt_27c_0v55 --at vdd=0.55 --samples $(STUDY_SAMPLES) -j $(JOBS) --out $(STUDY)/mismatch > $(STUDY)/mismatch.log 2>&1; cat $(STUDY)/mismatch.log
	$(PYTHON) -m safnir.mismatch $(STUDY)/mismatch --samples $(STUDY_SAMPLES) --log $(STUDY)/mismatch.log --report $(STUDY)/mismatch.md

# TESTS
test: build/.setup
	$(PYTHON) -m pytest -q

check: test signoff

# LOCKED LIMITS
# Copies the locked limits into the project; CI never runs this, because signoff run compares the lock itself.
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build spec
