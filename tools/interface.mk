# ADC interface and per-corner figures of the datasheet, outside CI

INTERFACE_CONFIG := tools/datasheet_interface.toml
INTERFACE_OUT := build/datasheet/interface
INTERFACE_CORNERS := tt ss ff
INTERFACE_TEMPS := -40,27,125
INTERFACE_BENCHES := adc_output_resistance adc_settling startup transfer supply

.PHONY: interface

# signoff sim exits non-zero on a missed row too (the disabled current at ff, 125 C), so its
# status counts as a failure only when no row missed. The collector then fails on any run
# folder or figure that is missing.
interface: layout build/requirements.stamp
	@rm -rf $(INTERFACE_OUT)
	@mkdir -p $(INTERFACE_OUT)
	@touch $(INTERFACE_OUT)/failed
	@for corner in $(INTERFACE_CORNERS); do \
	  for bench in $(INTERFACE_BENCHES); do \
	    at="--at temp=$(INTERFACE_TEMPS)"; \
	    if [ $$bench = transfer ]; then at=""; fi; \
	    echo "interface: $$bench at $$corner"; \
	    log=$(INTERFACE_OUT)/$${bench}_$$corner.log; \
	    signoff sim $(INTERFACE_CONFIG) $$bench --corner $$corner --samples 0 -j 2 $$at \
	      --out $(INTERFACE_OUT)/$${bench}_$$corner > $$log 2>&1; status=$$?; \
	    grep "^row .*missed" $$log | sed "s/^/interface: $$bench at $$corner: /"; \
	    if [ $$status -ne 0 ] && ! grep -q "^row .*missed" $$log; then \
	      echo "$$bench at $$corner: signoff sim failed, see $$log" | tee -a $(INTERFACE_OUT)/failed; \
	    fi; \
	  done; \
	done
	$(PYTHON) tools/datasheet_interface.py $(INTERFACE_OUT) > $(INTERFACE_OUT)/figures.md
	@cat $(INTERFACE_OUT)/figures.md
	@test ! -s $(INTERFACE_OUT)/failed
