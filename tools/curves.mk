# Datasheet curves

CURVES_CONFIG := tools/datasheet_curves.toml
CURVES_RUNS := transfer:tt transfer:ss transfer:ff noise_density:tt loop:ff startup:tt startup:ss \
  psrr:tt psrr:ss psrr:ff

# named runs of the curves configuration, then the plots, outside CI
# signoff sim exits non-zero when a row misses, so the plotter decides the target. It fails on any
# run, file, column or sample missing, and reads build/mismatch as make mismatch left it.
.PHONY: curves
curves: build/requirements.stamp layout
	@rm -rf build/datasheet/curves
	@mkdir -p build/datasheet/curves
	@for run in $(CURVES_RUNS); do \
	  bench=$${run%:*}; corner=$${run#*:}; \
	  echo "curves: $$bench at $$corner"; \
	  signoff sim $(CURVES_CONFIG) $$bench --corner $$corner --samples 0 -j 2 \
	    --out build/datasheet/curves/$${bench}_$$corner \
	    || echo "curves: signoff sim exited non-zero for $$bench at $$corner, the plotter checks its runs"; \
	done
	$(PYTHON) tools/plot_datasheet.py --runs build/datasheet/curves --mismatch build/mismatch --gds build/gds --out doc/img
