# Arkdamp build, simulation and sign-off

CELLS := bias_tree input_stage second_stage output_stage current_buffer req_bank miller_cap
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
VENV := .venv
PYTHON := $(VENV)/bin/python
NETLISTS := $(CELLS:%=build/%.spice)
CONFIGS := $(wildcard signoff/*.toml)

.PHONY: all netlist sim check test venv model-sweep crossings clean layout layout-png plots

all: netlist

netlist: $(NETLISTS)

# xschem needs a .xschem folder in HOME, or some runs exit 1 with no netlist
build/%.spice: xschem/%.sch
	@mkdir -p build $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' \
	  --rcfile $(XSCHEMRC) -o build -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; exit 1; }

venv: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

BENCHES := pm inner ugb offset loadreg step iq noise scan frame stress startup model model_grid

# run every bench of the whole buffer at the typical corner and print the table
sim: netlist
	signoff sim signoff/arkdamp.toml $(BENCHES) --corner tt -j 8 --out build/signoff/sim
	@cat build/signoff/sim/spec/table.md

test: venv
	$(PYTHON) -m pytest -v tests

# The configurations run side by side: the first prints as it goes, and the
# others write a log each that is printed once the first has finished.
check: netlist layout test
	@set -- $(filter-out %.limits.toml,$(CONFIGS)); first=$$1; shift; \
	status=0; waiting=""; \
	for config in "$$@"; do \
	  log=build/signoff-$$(basename $$config .toml).log; \
	  echo "signoff run $$config, logged in $$log"; \
	  signoff run $$config -j 8 > $$log 2>&1 & waiting="$$waiting $$!:$$config"; \
	done; \
	echo "signoff run $$first"; \
	signoff run $$first -j 8 || status=1; \
	for entry in $$waiting; do \
	  config=$${entry#*:}; log=build/signoff-$$(basename $$config .toml).log; \
	  wait $${entry%%:*} || status=1; \
	  echo "signoff run $$config"; cat $$log; \
	done; \
	echo "Pending items (signoff/pending):"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build

# draw the core (input stage, Req bank, Cc) into build/gds and picture it in doc/
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

layout:
	@mkdir -p build/gds
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r layout/core.py

layout-png: layout
	klayout -zz -r layout/png.py

# run the model grid bench of signoff/arkdamp.toml at each corner and sweep the
# fitted model over every code and LED count
model-sweep: netlist layout venv
	$(PYTHON) -m model.sweep

# run the shortest bench of each block once at the corner crossings and record it
crossings: netlist layout
	signoff/crossings/record.sh

# run pm, step and scan at typical and draw the datasheet's plots into doc/
# signoff sim exits 1 on a missed row (turn_on_error is one), so its status is
# printed and doc/plots.py judges the run from its table and waveforms
plots: netlist layout venv
	signoff sim signoff/arkdamp.toml pm step scan --corner tt -j 2 --out build/plots || \
	  echo "plots: signoff sim exited $$?, see build/plots/spec/table.md"
	$(PYTHON) doc/plots.py build/plots
