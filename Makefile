SIGNOFF ?= signoff
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
FAST_TT := --corner tt --samples 0 --at fast=1 --at vcm=0.0,0.3

.PHONY: sim test pytest signoff cell-effect

# fast-range delay at the typical corner, both common modes
sim:
	$(SIGNOFF) sim signoff/narzcd.toml delay $(FAST_TT)

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# every configuration runs even after one fails, so that all verdicts are printed
signoff:
	@status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; exit $$status

# delay and supply current at tt with the negative-capacitance cell working and held off
cell-effect:
	$(SIGNOFF) sim signoff/narzcd.toml delay $(FAST_TT)
	$(SIGNOFF) sim signoff/narzcd.toml delay_cell_off $(FAST_TT)
	$(PYTHON) tools/cell_effect.py build/signoff/narzcd.sim.delay/spec/delay build/signoff/narzcd.sim.delay_cell_off/spec/delay_cell_off
