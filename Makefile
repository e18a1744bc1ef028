CORNER ?= tt
N ?= 32
VENV := build/venv
PYTHON := $(VENV)/bin/python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# the benches' commands (python3 -m benches....) run with the project's own environment
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: loop logic test pytest signoff plots crossings tables noise loop-full prescaler-gds prescaler-plot datasheet flow band-tables

$(PYTHON):
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q numpy scipy matplotlib pytest cocotb

loop: $(PYTHON) prescaler-gds
	AALIS_N=$(N) signoff sim signoff/aalis.toml loop --corner $(CORNER)

logic: $(PYTHON) prescaler-gds
	signoff sim signoff/aalis.toml logic --corner tt

# the datasheet is written from the runs that make test has just made
test: pytest tables signoff
	$(MAKE) --no-print-directory datasheet

pytest: $(PYTHON)
	$(PYTHON) -m pytest -q tests

# The configurations run side by side, each into its own log, printed in turn once all end.
# signoff counts a command bench as one core and every bench runs one simulation at a time, so
# the cores are split: one for each drawn block's configuration, the rest for aalis.
CORES := $(shell nproc)
DRAWN := $(filter-out signoff/aalis.toml,$(CONFIGS))
AALIS_CORES := $(shell n=$$(( $(CORES) - $(words $(DRAWN)) )); echo $$(( n > 1 ? n : 1 )))
signoff: $(PYTHON) prescaler-gds
	@jobs=""; for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		cores=1; [ $$name = aalis ] && cores=$(AALIS_CORES); \
		signoff run -j $$cores $$config > build/signoff-$$name.log 2>&1 & jobs="$$jobs $$!:$$name"; \
	done; \
	status=0; for job in $$jobs; do \
		wait $${job%%:*} || status=1; cat build/signoff-$${job#*:}.log; \
	done; \
	exit $$status

# the prescaler's layout, drawn by its own KLayout script with the kit's PCells; the python that
# holds the klayout module is the machine's $(PYTHON_EXE)
KIT_KLAYOUT = $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
prescaler-gds:
	@test -n "$(PYTHON_EXE)" || { echo "make prescaler-gds: PYTHON_EXE, a python with the klayout module, is not set" >&2; exit 1; }
	KLAYOUT_PATH=$(KIT_KLAYOUT) $(PYTHON_EXE) layout/prescaler.py build/prescaler.gds

prescaler-plot: prescaler-gds
	$(PYTHON_EXE) layout/plot.py build/prescaler.gds doc/plots/prescaler_layout.png

plots: $(PYTHON)
	$(PYTHON) -m aalis.plots

# the logic bench's band tables, copied from vco bench runs at tt, ss and ff
VCO_RUNS = build/signoff/aalis.sim.vco/spec/vco
band-tables: $(PYTHON) prescaler-gds
	signoff sim -j 3 signoff/aalis.toml vco --corner tt,ss,ff
	$(PYTHON) -m benches.vco --tables $(VCO_RUNS)/tt $(VCO_RUNS)/ss $(VCO_RUNS)/ff

# every block's shortest bench beyond the three corners, outside CI
crossings: $(PYTHON) prescaler-gds
	signoff run crossings/crossings.toml

# the model bench at one corner, its jitter budget by source (an estimate from simulated sensitivities
# and device noise) and the phase noise plot redrawn from the same run; the bench's own exit status is
# kept, so a missed row still fails the target after the figures are printed
MODEL_RUN = build/signoff/aalis.sim.model/spec/model/$(CORNER)
noise: $(PYTHON) prescaler-gds
	@status=0; signoff sim signoff/aalis.toml model --corner $(CORNER) || status=$$?; \
	grep -E '^(N = 3[12] \(|note: every jitter|jitter_)' $(MODEL_RUN)/command.log || \
		{ echo "make noise: the model bench at $(CORNER) printed no jitter budget" >&2; exit 1; }; \
	$(PYTHON) -m aalis.noise --plot $(MODEL_RUN)/phase_noise.csv --output doc/plots/phase_noise_$(CORNER).png || exit 1; \
	exit $$status

# the controller through the kit's stock OpenROAD flow
flow:
	flow/run.sh

# gm/ID and delay tables of sg13_lv and npn13G2 at tt, ss and ff into build/tables
tables: $(PYTHON)
	printf '%s\n' tt ss ff | xargs -P 2 -I{} signoff sim -j 1 tables/tables.toml tables --schematic --corner {} \
		--out build/signoff/tables-{}
	$(PYTHON) -m aalis.tables plot

# the reference manual, from the last signoff run of each configuration
datasheet: $(PYTHON)
	$(PYTHON) -m aalis.datasheet $(if $(RUNS),--runs $(RUNS))

# the closed loop wholly on transistors at one corner for CYCLES reference cycles, timed; outside CI.
# Its record goes to doc/loop_full/CORNER.json with the date and commit, and doc/loop_full.rst is redrawn.
CYCLES ?= 40
LOOP_FULL_RUN = build/signoff/loop-full-$(CORNER)
loop-full: $(PYTHON) prescaler-gds
	AALIS_N=$(N) AALIS_CYCLES=$(CYCLES) signoff sim loop_full/loop_full.toml loop_full --corner $(CORNER) \
		--out $(LOOP_FULL_RUN)
	$(PYTHON) -m benches.loop_full --keep $(LOOP_FULL_RUN)/spec/loop_full/$(CORNER)/loop_full.json
