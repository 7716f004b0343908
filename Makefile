# mekspikefront build

BUILD := build
RTL_BUILD := $(BUILD)/rtl
CAL_SAR_SOURCES := rtl/cal_sar_cosim.sv rtl/cal_sar.sv

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAIN_CONFIG := signoff/mekspikefront.toml
CROSSINGS_CONFIG := sweeps/crossings.toml

.PHONY: rtl sizing sizing-check layout main signoff crossings release-seeds noise-convergence early-enable en-toggle mismatch window-compare mismatch-cmrr model-params spike-record plots logic flow pending unit test clean

rtl: $(RTL_BUILD)/cal_sar_cosim.so

# d_cosim model of cal_sar
# --x-initial-edge lets en, low from time zero, clear the logic at once, as the
# asynchronous clear does on silicon. vlnggen names its output after the first
# *.v argument, so with .sv sources it writes a hidden ".so" that we rename. It
# also exits 0 when Verilator fails, hence the explicit check for the library.
$(RTL_BUILD)/cal_sar_cosim.so: $(CAL_SAR_SOURCES) Makefile
	rm -rf $(RTL_BUILD)/_obj_dir $(RTL_BUILD)/.so $@
	mkdir -p $(RTL_BUILD)
	cd $(RTL_BUILD) && ngspice vlnggen -- -Wall --x-initial-edge --build-jobs 2 --top-module cal_sar_cosim \
		$(addprefix $(CURDIR)/,$(CAL_SAR_SOURCES)) < /dev/null > vlnggen.log 2>&1 \
		|| { cat vlnggen.log; exit 1; }
	test -f $(RTL_BUILD)/.so || { cat $(RTL_BUILD)/vlnggen.log; echo "vlnggen built no library"; exit 1; }
	mv $(RTL_BUILD)/.so $@

# gm/ID tables
# The committed tables are regenerated into build/ and compared line by line.
sizing:
	python3 sizing/gmid.py

sizing-check:
	mkdir -p $(BUILD)/sizing
	python3 sizing/gmid.py --out $(BUILD)/sizing
	for table in sizing/gmid_*.csv; do \
		cmp $$table $(BUILD)/sizing/$$(basename $$table) || { echo "$$table is stale: run make sizing"; exit 1; }; \
	done

# drawn preamp core
# PYTHON_EXE, where set, is the kits' Python, which may lack gdstk.
PYTHON ?= $(or $(PYTHON_EXE),python3)

layout: $(BUILD)/gds/preamp.gds

$(BUILD)/gds/preamp.gds: layout/preamp.py
	$(PYTHON) -c 'import gdstk' 2>/dev/null || $(PYTHON) -m pip install --quiet gdstk
	$(PYTHON) layout/preamp.py $@

# one calibration and one recording at the typical corner, side by side
main: rtl layout
	@echo "main: the d_cosim logic and the preamp layout are built"
	@echo "main: calibrate at tt: supply ramp, enable, six-decision trim search, release with the sources' noise until 3 us after done, then the mean of out over 10 us from 80 us after done (one run, no mismatch)"
	@echo "main: record at tt: the channel calibrates, then amplifies a 100 uV, 1 kHz sine until 2.25 ms and fits the two periods from 0.25 ms (one run)"
	@echo "main: both run at once on two cores, about 3 minutes, most of it the recording; signoff prints each figure when its run ends"
	signoff sim $(MAIN_CONFIG) calibrate record --corner tt --samples 0 -j 2 --out build/main

# whole sign-off of every configuration
signoff: rtl layout
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

# each block's shortest bench at the crossings of process, supply and temperature
# Run by hand before the corners are closed. Its configuration lies outside signoff/,
# so CI leaves it out.
crossings: rtl layout
	signoff run $(CROSSINGS_CONFIG) -j $(JOBS)

# recorded runs outside CI
# VIEW = --schematic runs them on the preamp's schematic, several times faster.
VIEW ?=
JOBS ?= 4

# 16 seeds of the sources' noise at tt, slow against abrupt release
release-seeds: rtl layout
	python3 sweeps/calibrate_runs.py $(VIEW) --seeds 1-16 --jobs $(JOBS) --out build/sweeps/slow
	python3 sweeps/calibrate_runs.py $(VIEW) --seeds 1-16 --jobs $(JOBS) --abrupt --out build/sweeps/abrupt

# noise step and solver tolerances of the calibrate deck
# The halved step keeps the same realization below the old step's band, so the two arms
# compare seed by seed. The tight tolerances stop the extracted deck with a time step too
# small before the search, so they are compared on the schematic.
noise-convergence: rtl layout
	python3 sweeps/calibrate_runs.py --seeds 1-4 --jobs $(JOBS) --halve 0 --out build/sweeps/halve_0
	python3 sweeps/calibrate_runs.py --seeds 1-4 --jobs $(JOBS) --halve 1 --out build/sweeps/halve_1
	python3 sweeps/calibrate_runs.py --schematic --seeds 3-3 --jobs 1 --out build/sweeps/default_schematic
	python3 sweeps/calibrate_runs.py --schematic --seeds 3-3 --jobs 1 --tight --out build/sweeps/tight_schematic

# en at the start of the supply ramp, slow_cold
early-enable: rtl layout
	python3 sweeps/calibrate_runs.py $(VIEW) --corner slow_cold --en-at 1u --seeds 1-1 --jobs 1 --out build/sweeps/early

# en lowered in the middle of the release and raised 10 us later, tt: the gate must close
# at once and the second search must trim as the first would
en-toggle: rtl layout
	python3 sweeps/calibrate_runs.py $(VIEW) --en-toggle 75u,85u --seeds 1-1 --jobs 1 --out build/sweeps/en_toggle

# population of the trimmed error on fresh draws
# MISMATCH_SEED is a draw that CI never uses (CI takes signoff's default). The summary
# adds the calculated device noise in squares and prints mean + 3 sigma per corner.
# The leakage runs take the same seed, corners and samples, so sample k has the same
# draw in both, and the summary adds each sample's settled drift to its trimmed error.
MISMATCH_SEED ?= 13
mismatch: rtl layout
	signoff sim $(MAIN_CONFIG) calibrate --corner fast_hot --samples 48 --seed $(MISMATCH_SEED) -j $(JOBS) $(VIEW) --out build/sweeps/mismatch_fast_hot
	signoff sim $(MAIN_CONFIG) calibrate --corner tt,slow_cold --samples 16 --seed $(MISMATCH_SEED) -j $(JOBS) $(VIEW) --out build/sweeps/mismatch_tt_slow_cold
	signoff sim $(MAIN_CONFIG) leakage --corner fast_hot --samples 48 --seed $(MISMATCH_SEED) -j $(JOBS) $(VIEW) --out build/sweeps/leakage_fast_hot
	signoff sim $(MAIN_CONFIG) leakage --corner tt,slow_cold --samples 16 --seed $(MISMATCH_SEED) -j $(JOBS) $(VIEW) --out build/sweeps/leakage_tt_slow_cold
	python3 sweeps/mismatch_summary.py build/sweeps/mismatch_fast_hot build/sweeps/mismatch_tt_slow_cold \
		--leakage build/sweeps/leakage_fast_hot build/sweeps/leakage_tt_slow_cold

# calibrate's window against the earlier one, on CI's own 8 samples at every corner
# The second arm runs the noise to the end and takes the mean over the 190 us after done.
window-compare: rtl layout
	signoff sim $(MAIN_CONFIG) calibrate --corner tt,slow_cold,fast_hot --samples 8 -j $(JOBS) $(VIEW) --out build/sweeps/window_deck
	signoff sim $(MAIN_CONFIG) calibrate --corner tt,slow_cold,fast_hot --samples 8 -j $(JOBS) $(VIEW) \
		--at noise_end=1 --at window_delay=0 --at window_length=190u --out build/sweeps/window_190us
	python3 sweeps/window_compare.py build/sweeps/window_deck build/sweeps/window_190us

# CMRR at 50 Hz over 32 samples at tt
mismatch-cmrr: rtl layout
	signoff sim $(MAIN_CONFIG) cmrr --corner tt --samples 32 -j $(JOBS) $(VIEW) --out build/sweeps/mismatch_cmrr

# behavioural model
# model-params fits the model at the three corners through signoff and writes the
# committed model/params/*.json, which the logic bench and the spike record read.
model-params: rtl layout
	python3 -m model.params

# 60 s seeded spike record through the model at tt
spike-record:
	python3 -m model.record

# datasheet plots, from the runs that model-params leaves and one calibrate run with waveforms
plots: rtl layout
	python3 sweeps/calibrate_runs.py --waves --seeds 1-1 --jobs 1 --out build/sweeps/waves
	python3 sweeps/datasheet_plots.py

# calibration logic: cocotb and reset benches, and the stock OpenROAD flow
logic:
	python3 tb/run.py

flow:
	python3 flow/run.py

pending:
	@echo "open items (signoff/pending):"
	@cat signoff/pending

unit: rtl
	python3 -m pytest -q tests

test: sizing-check unit signoff pending

clean:
	rm -rf $(BUILD)
