# tokdrive: simulation and sign-off
SIGNOFF ?= signoff
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: sim test pytest layout layout-plot logic flow signoff pending accuracy robustness crossings mismatch100 pairings model-records model-plots datasheet-plots clean

# Main job: the whole driver at the typical corner, its three benches side by side, so it takes as
# long as the power bench. The power bench takes its 1.1 V from the efficiency row.
sim: layout
	$(SIGNOFF) sim signoff/tokdrive.toml transfer idle power --corner typical -j 3

test: pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

# The triangle generator's layout, written by its klayout.db script through KLayout's own Python
KLAYOUT ?= klayout
layout:
	mkdir -p build/gds
	$(KLAYOUT) -b -rd out=build/gds/trigen.gds -r layout/trigen.py

# The layout's picture in doc/ (needs a KLayout Python module with klayout.lay)
layout-plot: layout
	$(KLAYOUT) -b -rd gds=build/gds/trigen.gds -rd png=doc/trigen_layout.png -r layout/render.py

# The trim register's testbench and reset test in Icarus, in build/logic
logic:
	$(PYTHON) -m tokdrive.logic

# The trim register through the stock OpenROAD flow and the kit's DRC, in build/flow (about 3 minutes
# on 2 cores). FLOW_HOME defaults to /opt/orfs/flow and PYTHON_EXE, which must import klayout.db,
# to /opt/eda/bin/python3.
flow:
	bash flow/run.sh build/flow

# Every configuration, whole; the last line of each run is its verdict
signoff: layout
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	@for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# Carrier and idle duty at the configuration's settings against reltol 1e-4 and a 0.5 ns step
# (about 2 CPU hours, most of it the idle reference)
accuracy:
	$(SIGNOFF) sim signoff/tokdrive.toml trigen --corner typical
	$(SIGNOFF) sim signoff/tokdrive.toml idle --corner typical
	$(PYTHON) -m tokdrive.accuracy build/signoff typical

# Transfer and startup at three corners, nominal and two samples, carrier codes 8 and 24:
# 36 runs, about 5 CPU hours. The count of finished runs is the record.
robustness:
	-$(SIGNOFF) sim signoff/tokdrive.toml transfer startup --corner typical,slow_cold,fast_hot \
		--samples 2 --at fcode=8,24 -j 8 --out build/robustness
	$(PYTHON) -m tokdrive.robustness build/robustness

# Every block bench at the twelve crossings: about 2.5 CPU hours, most of it the transfer deck.
# Its log is the record; a missed row is printed, not a failure of the target.
CROSSINGS := sf_low_cold,sf_low_hot,sf_high_cold,sf_high_hot,fs_low_cold,fs_low_hot,fs_high_cold,fs_high_hot,ff_wcs_cold,ff_wcs_hot,ss_bcs_cold,ss_bcs_hot
crossings:
	$(SIGNOFF) sim crossings/crossings.toml transfer loop icomp trigen references -j 8 \
		--corner $(CROSSINGS) | tee build/crossings.log

# The trim on 100 mismatch samples at fast_hot: about 20 CPU hours. The row lines of the log give
# the worst offset and carrier and how many samples fall outside.
mismatch100:
	$(SIGNOFF) sim signoff/tokdrive.toml trim --corner fast_hot --samples 100 -j 8 \
		--out build/mismatch100 | tee build/mismatch100.log

# The nominal part trimmed at typical and held at tt at six pairings of supply and temperature, each
# from a dead cell: the trim, then three sessions of two held runs side by side. The generated
# record, with the run's log after it, is written to doc/pairings.md.
pairings: layout
	$(SIGNOFF) sim pairings/pairings.toml pairings --corner typical --samples 0 -j 1 \
		--out build/pairings | tee build/pairings.log
	{ cat build/pairings/spec/pairings/typical/pairings.md; printf '\n## Log\n\n'; \
		sed 's/^/    /' build/pairings.log; } > doc/pairings.md

# Long model records (THD against power and level, duty against DC input, a 32 ms spectrum) at
# one corner. The model bench runs once for its parameters (its block runs and the transfer run,
# about 10 CPU minutes) unless its run folder is there; the sweeps then take about 2 CPU minutes.
MODEL_CORNER ?= typical
MODEL_RUN := build/model_$(MODEL_CORNER)/spec/model/$(MODEL_CORNER)/driver.json
$(MODEL_RUN):
	$(SIGNOFF) sim signoff/tokdrive.toml model --corner $(MODEL_CORNER) -j 1 --out build/model_$(MODEL_CORNER)

model-records: $(MODEL_RUN)
	$(PYTHON) -m tokdrive.records $(MODEL_RUN) | tee build/model_records_$(MODEL_CORNER).md

# The same with a PNG in doc/; needs matplotlib, which CI does not install
model-plots: $(MODEL_RUN)
	$(PYTHON) -m tokdrive.records $(MODEL_RUN) --plots doc > /dev/null

# Datasheet plots (trim over the samples, the triangle at each corner, duty against DC input) from
# the run folder of a whole signoff run; needs a Python with matplotlib, which CI does not install
PLOT_PYTHON ?= $(PYTHON)
SPEC_RUN ?= build/signoff/tokdrive/spec
datasheet-plots:
	$(PLOT_PYTHON) -m tokdrive.plots $(SPEC_RUN) doc

clean:
	rm -rf build spec
