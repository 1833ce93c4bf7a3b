PDK_ROOT ?= /opt/pdk
XSCHEM ?= xschem

XSCHEM_KIT := $(PDK_ROOT)/sky130A/libs.tech/xschem
XSCHEM_FLAGS := -n -s -q -x --rcfile $(XSCHEM_KIT)/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory'

# xschem crashes when HOME is unset and needs HOME/.xschem to exist, so an
# empty or unset HOME is replaced by a folder under build/
XSCHEM_HOME := $(if $(strip $(HOME)),$(HOME),$(CURDIR)/build/home)

NETLIST_DIR := build/netlist
LEAF_CELLS := railamp_bias railamp_stage1 railamp_stage2 railamp_stage3 railamp_comp
SCHEMATIC_CELLS := $(sort $(LEAF_CELLS) $(basename $(notdir $(wildcard schematics/*.sch))))
NETLISTS := $(SCHEMATIC_CELLS:%=$(NETLIST_DIR)/%.spice)

.PHONY: netlists
netlists: $(NETLISTS)

# xschem writes a netlist even when it fails, and it exits with 0 when a
# symbol is not found, so the netlist goes to a temporary file that is kept
# only after the exit code, the missing symbol marker and the .subckt line
# have been checked
$(NETLISTS): $(NETLIST_DIR)/%.spice: schematics/%.sch $(XSCHEM_KIT)/xschemrc $(wildcard $(XSCHEM_KIT)/sky130_fd_pr/*.sym) Makefile | $(XSCHEM_HOME)/.xschem
	@echo "xschem $< -> $@"
	@rm -f $@ $@.tmp
	@HOME='$(XSCHEM_HOME)' PDK_ROOT='$(PDK_ROOT)' PDK=sky130A $(XSCHEM) $(XSCHEM_FLAGS) \
	  -o $(abspath $(NETLIST_DIR)) -N $(abspath $@.tmp) $< </dev/null \
	  || { rm -f $@.tmp; echo "error: $<: xschem failed" >&2; exit 1; }
	@! grep 'IS MISSING' $@.tmp \
	  || { rm -f $@.tmp; echo "error: $<: symbol not found" >&2; exit 1; }
	@grep -q '^\.subckt $* [^ ]' $@.tmp && grep -q '^\.ends' $@.tmp \
	  || { rm -f $@.tmp; echo "error: $<: netlist has no .subckt $* with ports" >&2; exit 1; }
	@mv $@.tmp $@

$(XSCHEM_HOME)/.xschem:
	mkdir -p '$@'

# python environment for the measurements, tests and plots
VENV := .venv
PYTHON := $(VENV)/bin/python
export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: venv
venv: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt
	touch $@

# tests of the measurement code and of the netlists
.PHONY: test
test: venv netlists
	$(PYTHON) -m pytest -q tests

# typical-corner benches of the whole amplifier
BENCHES := ac loop step linearity quiescent offset psrr noise headroom

.PHONY: typical
typical: venv netlists
	@for bench in $(BENCHES); do signoff sim signoff/railamp.toml $$bench --corner tt || exit 1; done

# drawn core; magic exits with 0 after an error in its script, so the GDS,
# which the script writes last, is the sign that every check in it passed
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_GDS := build/layout/railamp.gds

.PHONY: layout
layout: $(LAYOUT_GDS)

$(LAYOUT_GDS): layout/railamp.tcl
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/railamp.tcl </dev/null
	@test -s $@ || { echo "error: layout/railamp.tcl did not write $@" >&2; exit 1; }

# records outside the sign-off, each written whole to runs/
RECORDS := build/records
COMMIT = $(shell git rev-parse --short HEAD)$(shell git diff-index --quiet HEAD -- || echo ", with uncommitted changes")
LARGE_STEP_SIM := signoff sim sim/large_step.toml large_step -j 2 --at vstep=0.1,0.2,0.4,0.8 --at cload=20p,50p,200p --out $(RECORDS)/large_step
CROSSINGS_SIM := signoff sim sim/crossings.toml ac loop step quiescent headroom -j 2 --out $(RECORDS)/crossings

# a record with failed runs is still written, and the target then fails
.PHONY: large-step
large-step: venv netlists
	@mkdir -p $(RECORDS)
	@start=$$(date +%s); status=0; \
	$(LARGE_STEP_SIM) > $(RECORDS)/large_step.log || status=1; \
	$(PYTHON) -m railamp.records large-step --config sim/large_step.toml --runs $(RECORDS)/large_step \
	  --log $(RECORDS)/large_step.log --seconds $$(( $$(date +%s) - start )) \
	  --command '$(LARGE_STEP_SIM)' --commit '$(COMMIT)' > $(RECORDS)/large_step.txt || status=1; \
	if [ -s $(RECORDS)/large_step.txt ]; then cp $(RECORDS)/large_step.txt runs/large_step.txt; fi; \
	exit $$status

.PHONY: crossings
crossings: venv netlists
	@mkdir -p $(RECORDS)
	@start=$$(date +%s); status=0; \
	$(CROSSINGS_SIM) > $(RECORDS)/crossings.log || status=1; \
	$(PYTHON) -m railamp.records crossings --config sim/crossings.toml --runs $(RECORDS)/crossings \
	  --log $(RECORDS)/crossings.log --seconds $$(( $$(date +%s) - start )) \
	  --limits signoff/railamp.limits.toml --project signoff/railamp.toml \
	  --command '$(CROSSINGS_SIM)' --commit '$(COMMIT)' > $(RECORDS)/crossings.txt || status=1; \
	if [ -s $(RECORDS)/crossings.txt ]; then cp $(RECORDS)/crossings.txt runs/crossings.txt; fi; \
	exit $$status

# sign-off of every configuration, then the open items
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: signoff
signoff: venv netlists
	@status=0; for config in $(SIGNOFF_CONFIGS); do signoff run $$config || status=1; done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

.PHONY: check
check: test signoff
