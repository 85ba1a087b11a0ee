# tokdrive: simulation and sign-off
SIGNOFF ?= signoff
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: sim test pytest signoff pending clean

# Main job: the whole driver at the typical corner (transfer 0.19 ms, idle 0.15 ms, power 0.64 or
# 1.17 ms simulated). The power bench takes its 1.1 V from the efficiency row.
sim:
	$(SIGNOFF) sim signoff/tokdrive.toml transfer --corner typical
	$(SIGNOFF) sim signoff/tokdrive.toml idle --corner typical
	$(SIGNOFF) sim signoff/tokdrive.toml power --corner typical

test: pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

# Every configuration, whole; the last line of each run is its verdict
signoff:
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	@for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build spec
