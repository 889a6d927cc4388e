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

BENCHES := pm inner ugb offset loadreg step iq noise scan frame stress startup

# run every bench of the whole buffer at the typical corner and print the table
sim: netlist
	signoff sim signoff/arkdamp.toml $(BENCHES) --corner tt -j 8 --out build/signoff/sim
	@cat build/signoff/sim/spec/table.md

test: venv
	$(PYTHON) -m pytest -v tests

check: netlist layout test
	@for config in $(CONFIGS); do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "signoff run $$config"; \
	  signoff run $$config -j 8 || exit 1; \
	done
	@echo "Pending items (signoff/pending):"
	@cat signoff/pending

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
