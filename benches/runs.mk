# Recorded runs outside CI
# Each runs benches of the sign-off configuration on more samples or at more
# corners than CI can afford, and leaves its figures under build/runs.

RUNS := build/runs

.PHONY: mismatch trim-curve-samples trim-drift trim-clocking crossings error-budget plots converter-tolerance

# Trim search with the untrimmed threshold on 50 mismatch samples a corner, and
# the trimmed converter on 4 samples at ss_cold (CI runs it on two)
mismatch: all layout
	-signoff sim $(CONFIG) trim_record --corner tt,ss_cold,ff_hot --samples 50 --out $(RUNS)/mismatch_trim
	signoff sim $(CONFIG) converter_trimmed --corner ss_cold --samples 4 --out $(RUNS)/mismatch_converter

# Trim curve at every level on 5 mismatch samples a corner
trim-curve-samples: layout
	signoff sim $(CONFIG) trim_curve_all --corner tt,ss_cold,ff_hot --samples 5 --out $(RUNS)/trim_curve_samples

# Trim at 27 C, residual at -40 and 125 C with the same code
trim-drift: layout
	signoff sim $(CONFIG) trim_drift --corner tt --samples 10 --out $(RUNS)/trim_drift

# First decisions as a conversion clocks them, against the trim bench's, on 3
# mismatch samples at ss_cold and ff_hot
trim-clocking: layout
	signoff sim $(CONFIG) trim_clocking --corner ss_cold,ff_hot --samples 3 --out $(RUNS)/trim_clocking

# Shortest bench of each block at the crossings of the ranges
CROSSINGS := ss_cold_bcs,ff_hot_low,ff_hot_wcs,sf_cold,fs_hot
# A missed row is recorded, and the converter still runs after it (leading -)
crossings: all layout
	-signoff sim benches/crossings.toml sampler preamp decision noise startup top_hold recovery trim_curve \
		--corner $(CROSSINGS) --out $(RUNS)/crossings
	signoff sim benches/crossings.toml converter --corner ff_hot_low --out $(RUNS)/crossings_converter

# Model with one error term at a time at each corner, and the capacitor
# mismatch term on 8 draws a corner
error-budget: layout
	signoff sim $(CONFIG) error_budget --corner tt,ss_cold,ff_hot --out $(RUNS)/error_budget
	signoff sim $(CONFIG) error_budget_mismatch --corner tt,ss_cold,ff_hot --samples 8 --out $(RUNS)/error_budget_mismatch

# Datasheet plots: DNL on 64 draws and the spectrum at tt, offsets from make mismatch
plots: layout
	$(PYTHON) -m pip install -q --disable-pip-version-check matplotlib
	signoff sim $(CONFIG) dnl --corner tt --samples 64 --out $(RUNS)/plots_dnl
	signoff sim $(CONFIG) sndr --corner tt --out $(RUNS)/plots_sndr
	$(PYTHON) scripts/plot_datasheet.py --dnl $(RUNS)/plots_dnl --sndr $(RUNS)/plots_sndr/spec/sndr/tt \
		--trim $(RUNS)/mismatch_trim
	$(PYTHON_EXE) scripts/plot_layout.py build/layout/comparator.gds doc/plots/comparator_layout.png

# The converter's decks at their own reltol and at the configuration's, every
# corner, the trimmed converter on 2 mismatch samples at ss_cold, and the
# power deck at tt
converter-tolerance: all layout
	signoff sim $(CONFIG) converter_tolerance --corner tt,ss_cold,ff_hot --out $(RUNS)/converter_tolerance
	signoff sim $(CONFIG) converter_trimmed_tolerance --corner ss_cold --samples 2 --out $(RUNS)/converter_trimmed_tolerance
	signoff sim $(CONFIG) power_tolerance --corner tt --out $(RUNS)/power_tolerance
