PYTHON ?= python3
CONFIGS := signoff/sar_register.toml signoff/sram8t.toml
CELLS := sar_bit

.PHONY: all setup netlists layouts signoff test check lock clean

all: netlists layouts signoff

# PYTHON PACKAGES
setup: build/.setup

build/.setup: pyproject.toml
	$(PYTHON) -m pip install --quiet --disable-pip-version-check ".[test]"
	mkdir -p build && touch $@

# NETLISTS AND LAYOUTS
netlists: build/.setup $(CELLS:%=cells/%.spice)

cells/%.spice: xschem/%.sch sizes/sar_register.toml safnir/netlist.py safnir/sizes.py safnir/flavour.py
	$(PYTHON) -m safnir.netlist $* --sizes sizes/sar_register.toml --out $@

layouts: build/.setup $(CELLS:%=build/gds/%.gds)

build/gds/%.gds: sizes/sar_register.toml safnir/layout/*.py
	$(PYTHON) -m safnir.layout $* --sizes sizes/sar_register.toml --out $@

# SIGN-OFF
signoff: netlists layouts
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# TESTS
test: build/.setup
	$(PYTHON) -m pytest -q

check: test signoff

# LOCKED LIMITS
# Copies the lead's locked limits into the project; CI never runs this.
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build spec
