SIGNOFF ?= signoff
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIGNOFF_RUNS := $(CONFIGS:signoff/%.toml=signoff-%)
FAST_TT := --corner tt --samples 0 --at fast=1 --at vcm=0.0,0.3

MAGIC ?= magic
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := $(patsubst layout/%.tcl,build/layout/%.gds,$(wildcard layout/narzcd_*.tcl))

OPENVAF ?= openvaf

.PHONY: sim test pytest signoff cell-effect layout macro pictures model logic flow $(SIGNOFF_RUNS)

# fast-range delay at the typical corner, both common modes; the low-power
# row's line is left out, since only the fast range runs here
sim: macro
	@mkdir -p build
	@$(SIGNOFF) sim signoff/narzcd.toml delay $(FAST_TT) > build/sim.log; status=$$?; \
	grep -v '^row delay_low' build/sim.log; exit $$status

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# the configurations run side by side, so that the small ones fill the cores that the long
# model runs leave; every one runs even after another fails, and prints its verdict when done
signoff: macro model
	@$(MAKE) --no-print-directory --keep-going --jobs --output-sync=target $(SIGNOFF_RUNS)

$(SIGNOFF_RUNS): signoff-%:
	@$(SIGNOFF) run signoff/$*.toml

# delay and supply current at tt with the negative-capacitance cell working, and
# held off with the reference raised step by step
cell-effect: macro
	$(SIGNOFF) sim signoff/narzcd.toml delay $(FAST_TT)
	$(SIGNOFF) sim signoff/narzcd.toml delay_cell_off $(FAST_TT) --at iref_ua=10,12,14,16
	$(PYTHON) tools/cell_effect.py build/signoff/narzcd.sim.delay/spec/delay build/signoff/narzcd.sim.delay_cell_off/spec/delay_cell_off

# control block: self-checking bench and reset test in Icarus, into build/logic
logic:
	bash logic/tb/run.sh

# control block through the kit's stock OpenROAD flow into build/flow, with its slack, routing violations and idle current
flow:
	bash flow/run.sh

# behavioural model, compiled for ngspice
model: build/model/narzcd.osdi

build/model/narzcd.osdi: model/narzcd.va
	@mkdir -p build/model
	$(OPENVAF) $< -o $@

# drawn blocks, one Magic script each, written to build/layout
layout: $(LAYOUTS)

# the macro from the drawn blocks, its LEF, and its top-level wiring against the budget
macro: layout
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/narzcd.tcl </dev/null
	@test -f build/layout/narzcd.gds && test -f build/layout/narzcd.lef || { echo "error: the macro script wrote no GDS or LEF"; exit 1; }
	$(SIGNOFF) extract signoff/macro.toml
	$(SIGNOFF) extract signoff/macro.toml sky130_fd_sc_hd__inv_2
	$(PYTHON) tools/macro_wiring.py

# pictures of the drawn blocks and the macro for the documents
pictures: macro
	$(PYTHON) tools/layout_png.py $(LAYOUTS) build/layout/narzcd.gds --out doc/img

# always redrawn: a planted fault patches a script in a copy of the project
build/layout/%.gds: layout/%.tcl FORCE
	@mkdir -p build/layout
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null

FORCE:

.PHONY: curves plots

CURVES := build/curves

# datasheet curves at tt, recorded in doc/data: offset of every mismatch sample,
# then the preamplifier's gain (fast and low-power), output impedance and the trip points of each hysteresis code with nominal devices
curves: macro
	$(SIGNOFF) sim signoff/narzcd.toml offset --corner tt --samples 40 --at fast=0,1 --at dcm=0 --at vcm=0.0,0.3 --out $(CURVES)/offset
	$(PYTHON) tools/curves.py offset $(CURVES)/offset --config signoff/narzcd.toml --fast 0,1 --vcm 0.0,0.3 \
		--csv doc/data/offset_tt.csv --summary doc/data/offset_tt_summary.csv
	$(SIGNOFF) sim signoff/preamp.toml preamp_ac --corner tt --at fast=0,1 --at dcm=0 --at vcm=0.0 --out $(CURVES)/preamp_ac
	$(PYTHON) tools/curves.py preamp_gain $(CURVES)/preamp_ac --config signoff/preamp.toml --fast 0,1 --vcm 0.0 \
		--csv doc/data/preamp_gain_tt.csv
	$(SIGNOFF) sim signoff/narzcd.toml zout --corner tt --samples 0 --at fast=0,1 --at vcm=0.0 --out $(CURVES)/zout
	$(PYTHON) tools/curves.py zout_real $(CURVES)/zout --config signoff/narzcd.toml --fast 0,1 --vcm 0.0 \
		--csv doc/data/zout_real_tt.csv
	$(SIGNOFF) sim signoff/narzcd.toml hysteresis --corner tt --at dcm=1 --at fast=0 --at vcm=0.0,0.3 --out $(CURVES)/hysteresis
	$(PYTHON) tools/curves.py hysteresis $(CURVES)/hysteresis --config signoff/narzcd.toml --fast 0 --vcm 0.0,0.3 \
		--csv doc/data/hysteresis_tt.csv

plots:
	$(PYTHON) tools/plots.py doc/data/*.csv --out doc/img

.PHONY: sweeps

SWEEPS := build/sweeps
SWEEP_RUNS := --corner tt,ss_hot --at vcm=0.0
# the fast and low-power ranges, then the discontinuous range at hysteresis code 0
SWEEP_RANGES := --at fast=0,1 --at dcm=0
SWEEP_DCM := --at fast=0 --at dcm=1

# the fitted model swept over overdrive, input slope and ripple frequency at tt and ss_hot in the
# three ranges, with the extracted transistors' ripple shift at 10 and 50 MHz beside it
sweeps: macro model
	$(SIGNOFF) sim signoff/narzcd.toml sweeps $(SWEEP_RUNS) $(SWEEP_RANGES) --out $(SWEEPS)/model
	$(SIGNOFF) sim signoff/narzcd.toml sweeps $(SWEEP_RUNS) $(SWEEP_DCM) --out $(SWEEPS)/model_dcm
	$(SIGNOFF) sim signoff/narzcd.toml ripple $(SWEEP_RUNS) $(SWEEP_RANGES) --at fripple=10e6,50e6 --out $(SWEEPS)/ripple
	$(SIGNOFF) sim signoff/narzcd.toml ripple $(SWEEP_RUNS) $(SWEEP_DCM) --at fripple=10e6,50e6 --out $(SWEEPS)/ripple_dcm
	$(PYTHON) tools/model_sweeps.py collect --model $(SWEEPS)/model $(SWEEPS)/model_dcm \
		--ripple $(SWEEPS)/ripple $(SWEEPS)/ripple_dcm --config signoff/narzcd.toml \
		--corners tt,ss_hot --ranges fast,low,dcm --vcm 0.0 --fripple 10e6,50e6 --out doc/data
	$(PYTHON) tools/plots.py doc/data/sweep_*.csv --out doc/img
