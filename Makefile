# gotempsense

PYTHON ?= python3
CONFIG := signoff/gotempsense.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNERS := tt ss ff
KIT_LIB := $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice

.PHONY: sim test layout gmid mismatch crossings model-records datasheet clean

# Python packages the benches and tests import
build/requirements.stamp: requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install --quiet -r requirements.txt
	@touch $@

# simulate the IP at typical and print VOUT against temperature
sim: build/requirements.stamp layout
	signoff sim $(CONFIG) transfer --corner tt --samples 0
	$(PYTHON) tools/print_transfer.py build/signoff/gotempsense.sim.transfer/spec/transfer/tt

# drawn blocks, written from their scripts
LAYOUTS := ptat_core ptat_amp
layout: build/requirements.stamp $(LAYOUTS:%=build/gds/%.gds)

build/gds/%.gds: layout/%.py layout/devices.py tools/write_core_blocks.py
	@mkdir -p build/gds
	$(PYTHON) layout/$*.py $@

# unit tests, then the whole sign-off run of each configuration
test: build/requirements.stamp layout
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

# mismatch of the corrected errors and the offset at tt, outside CI
# signoff sim exits non-zero when a row misses, so the summary, which fails on any sample
# missing, short or garbled, decides the target.
SAMPLES := 300
JOBS := 4
mismatch: build/requirements.stamp layout
	@rm -rf build/mismatch
	signoff sim $(CONFIG) transfer --corner tt --samples $(SAMPLES) -j $(JOBS) --out build/mismatch \
	  || echo "mismatch: signoff sim exited non-zero, reading the samples anyway"
	$(PYTHON) tools/mismatch_summary.py build/mismatch/spec/transfer --samples $(SAMPLES)

# each block's shortest benches at the crossings of the ranges, outside CI
# The supply benches run at the skewed crossings, sf and fs, where the two polarities part.
# signoff sim exits non-zero on a missed row too, so its status counts as a failure only when no
# row missed. Missed rows are listed in build/crossings.txt, and a bench that fails fails the target.
CROSSINGS := ff_low_supply tt_passives_high tt_passives_low ff_passives_high ss_passives_low \
  sf_low_supply_passives_high sf_low_supply_passives_low sf_high_supply_passives_high sf_high_supply_passives_low \
  fs_low_supply_passives_high fs_low_supply_passives_low fs_high_supply_passives_high fs_high_supply_passives_low
CROSSING_BENCHES := transfer loop startup
SKEWED_BENCHES := ripple psrr linestep enable enable_ramp
crossings: build/requirements.stamp layout
	@rm -rf build/crossings build/crossings.txt
	@mkdir -p build/crossings
	@touch build/crossings/missed build/crossings/failed
	@{ sed -e '1,/^\[/{/^name = /d;s/^include = .*/&\nname = "gotempsense-crossings"/}' $(CONFIG); \
	  cat tools/crossings_corners.toml; } > build/crossings.toml
	@for corner in $(CROSSINGS); do \
	  mkdir -p build/crossings/$$corner; \
	  benches="$(CROSSING_BENCHES)"; \
	  case $$corner in sf_*|fs_*) benches="$$benches $(SKEWED_BENCHES)";; esac; \
	  for bench in $$benches; do \
	    echo "crossings: $$bench at $$corner"; \
	    log=build/crossings/$$corner/$$bench.log; \
	    signoff sim build/crossings.toml $$bench --corner $$corner --samples 0 -j $(JOBS) \
	      --out build/crossings/$$corner/$$bench > $$log 2>&1; status=$$?; \
	    if grep -q "^row .*missed" $$log; then \
	      grep "^row .*missed" $$log | sed "s/^/$$corner $$bench: /" >> build/crossings/missed; \
	    elif [ $$status -ne 0 ]; then \
	      echo "$$corner $$bench: signoff sim failed, see $$log" >> build/crossings/failed; \
	    fi; \
	  done; \
	done
	@$(PYTHON) -c 'import sys; from gotempsense import measure; sys.exit(measure.crossings_table(sys.argv[1], sys.argv[2:]))' \
	  build/crossings $(CROSSINGS) > build/crossings/table.txt || echo "table: a run gave no figures" >> build/crossings/failed
	@{ echo "crossings of $(CONFIG)"; cat build/crossings/table.txt; \
	  echo; echo "rows missed"; cat build/crossings/missed; \
	  echo; echo "benches failed"; cat build/crossings/failed; } > build/crossings.txt
	@cat build/crossings.txt
	@test ! -s build/crossings/failed

# the model's long records: 300 mismatch samples of the blocks at tt, outside CI
# The resolution table also reads the whole circuit's noise spectrum that make curves leaves.
# signoff sim exits non-zero on a missed row too, so the records script, which fails on a missing
# or short record, decides the target.
model-records: build/requirements.stamp layout
	@rm -rf build/datasheet/model
	signoff sim tools/model_records.toml model_records --corner tt --samples 0 -j 1 --out build/datasheet/model \
	  || echo "model-records: signoff sim exited non-zero, reading the record anyway"
	$(PYTHON) tools/model_records.py build/datasheet/model/spec/model_records/tt/model.json --samples 300 \
	  --spectrum build/datasheet/curves/noise_density_tt/spec/noise_density/tt/noise_density.dat

# the datasheet's curves and figures from named runs
include tools/curves.mk tools/interface.mk

# the datasheet's characteristics table from the sign-off runs that make test leaves
datasheet: build/requirements.stamp
	$(PYTHON) tools/datasheet_table.py

benches/gmid.sp: tools/gmid_deck.py
	$(PYTHON) tools/gmid_deck.py

clean:
	rm -rf build
