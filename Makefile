# gotempsense

PYTHON ?= python3
CONFIG := signoff/gotempsense.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNERS := tt ss ff
KIT_LIB := $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice

.PHONY: sim test gmid crossings clean

# Python packages the benches and tests import
build/requirements.stamp: requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install --quiet -r requirements.txt
	@touch $@

# simulate the IP at typical and print VOUT against temperature
sim: build/requirements.stamp
	signoff sim $(CONFIG) transfer --corner tt --samples 0
	$(PYTHON) tools/print_transfer.py build/signoff/gotempsense.sim.transfer/spec/transfer/tt

# unit tests, then the whole sign-off run of each configuration
test: build/requirements.stamp
	$(PYTHON) -m pytest -q tests
	@for config in $(CONFIGS); do \
	  echo "test: signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done
	@echo "test: signoff/pending"; cat signoff/pending

# gm/ID, current density and gds/ID tables at each corner
gmid: benches/gmid.sp
	@for corner in $(CORNERS); do \
	  mkdir -p build/gmid/$$corner; \
	  echo ".lib $(KIT_LIB) $$corner" > build/gmid/$$corner/gmid_corner.spice; \
	  cp benches/gmid.sp build/gmid/$$corner/; \
	  echo "gmid: sweeping $$corner"; \
	  (cd build/gmid/$$corner && ngspice -b gmid.sp > gmid.log 2>&1) || { echo "gmid: ngspice failed at $$corner"; exit 1; }; \
	  $(PYTHON) tools/gmid_table.py build/gmid/$$corner || exit 1; \
	done

# each block's shortest benches at the crossings of the ranges, outside CI
CROSSINGS := ff_low_supply tt_passives_high tt_passives_low ff_passives_high ss_passives_low
crossings:
	@mkdir -p build
	@rm -f build/crossings.txt
	@{ sed 's/^include = .*/&\nname = "gotempsense-crossings"/' $(CONFIG); cat tools/crossings_corners.toml; } > build/crossings.toml
	@for corner in $(CROSSINGS); do \
	  for bench in transfer loop startup; do \
	    echo "crossings: $$bench at $$corner"; \
	    signoff sim build/crossings.toml $$bench --corner $$corner --samples 0 2>&1 \
	      | grep -v "^Not a sign-off" | tee -a build/crossings.txt || exit 1; \
	  done; \
	done

benches/gmid.sp: tools/gmid_deck.py
	$(PYTHON) tools/gmid_deck.py

clean:
	rm -rf build
