# PA driver: benches, tests and sign-off
CONFIGS := $(wildcard signoff/*.toml)
TT_BENCHES := sparams compression quiescent model package sparams_diff

# Python packages live in a venv of our own, first on PATH, so that signoff's post scripts and
# command benches find them too
VENV := build/venv
VENV_READY := $(VENV)/.installed
PYTHON := $(CURDIR)/$(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all results check test signoff tools plots layout layout-plots venv

all: results

# typical corner, drawn core extracted, every bench in one signoff sim
JOBS ?= 5
RESULTS_OUT := build/signoff/results.tt
EXTRACTED := build/extracted/power_stage.merged.spice build/extracted/supply_bypass.tied.spice

results: tools venv layout $(EXTRACTED)
	@mkdir -p build
	@signoff sim signoff/pa_driver.toml $(TT_BENCHES) --corner tt --samples 0 -j $(JOBS) --out $(RESULTS_OUT) \
		> build/results.tt.log 2>&1 || { cat build/results.tt.log; exit 1; }
	@for bench in $(TT_BENCHES); do \
		grep -E "^$$bench tt:" build/results.tt.log || { cat build/results.tt.log; exit 1; }; \
	done
	@cat $(RESULTS_OUT)/spec/table.md

check: tools venv test layout signoff

venv: $(VENV_READY)

$(VENV_READY): requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt
	@touch $@

# committed PNGs in doc/ come from here
plots: results
	$(PYTHON) doc/plots.py

# KLayout's Python module is in the EDA tools' own Python
PYTHON_EXE ?= python3
layout-plots: layout
	$(PYTHON_EXE) doc/layout_plots.py

test: venv
	$(PYTHON) -m pytest -q tests

signoff: tools venv layout $(EXTRACTED)
	@for config in $(CONFIGS); do \
		case $$config in *.limits.toml) continue ;; esac; \
		signoff run $$config || exit 1; \
	done

# drawn core: one Magic Tcl script a cell, GDS in build/layout
LAYOUT_CELLS := $(basename $(notdir $(wildcard layout/*.tcl)))
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

FLOORPLANS := floorplan floorplan_diff
CELL_GDS := $(filter-out $(FLOORPLANS:%=build/layout/%.gds),$(LAYOUT_CELLS:%=build/layout/%.gds))

layout: $(LAYOUT_CELLS:%=build/layout/%.gds) build/floorplan/floorplan_runs.spice \
	build/floorplan_diff/floorplan_diff_runs.spice

# Magic exits with 0 after a script error, so we also check for the GDS
build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	@rm -f $@
	@magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout/$*.log 2>&1 || { cat build/layout/$*.log; exit 1; }
	@test -s $@ || { cat build/layout/$*.log; echo "layout: $< wrote no $@" >&2; exit 1; }
	@echo "layout: $@"

# The floorplan reads every other cell's GDS. Its script also extracts the runs between the
# cells, and the chain's netlist takes them from spice/floorplan_runs.spice, which signoff holds
# equal to the one written here.
build/layout/floorplan.gds: $(CELL_GDS)

build/floorplan/floorplan_runs.spice: build/layout/floorplan.gds layout/floorplan_runs.py | $(VENV_READY)
	@$(PYTHON) layout/floorplan_runs.py

# The differential floorplan does the same for its two halves, into spice/floorplan_diff_runs.spice.
build/layout/floorplan_diff.gds: $(CELL_GDS)

build/floorplan_diff/floorplan_diff_runs.spice: build/layout/floorplan_diff.gds layout/floorplan_runs.py | $(VENV_READY)
	@$(PYTHON) layout/floorplan_runs.py --differential

# The chain simulates the power stage's extraction with its 220 fingers merged into two devices,
# because as separate devices its compression transient runs 19 times slower.
build/extracted/power_stage.merged.spice: build/layout/power_stage.gds layout/merge_fingers.py spice/power_stage.spice | $(VENV_READY)
	@signoff extract signoff/power_stage.toml power_stage
	@$(PYTHON) layout/merge_fingers.py build/extracted/power_stage.spice $@

# The supply bypass has no substrate tap, and its extraction leaves the resistor bodies and the
# plates' capacitance on a floating substrate, which signoff would tie to node 0: in the package
# bench that is the board ground behind the bonds. The chain ties it to the cell's own ground.
build/extracted/supply_bypass.tied.spice: build/layout/supply_bypass.gds layout/tie_substrate.py spice/supply_bypass.spice | $(VENV_READY)
	@signoff extract signoff/supply_bypass.toml supply_bypass
	@$(PYTHON) layout/tie_substrate.py build/extracted/supply_bypass.spice $@

# nothing is compiled; the tools and the kit must be on this machine
tools:
	@for tool in ngspice signoff magic; do \
		command -v $$tool >/dev/null || { echo "missing tool: $$tool" >&2; exit 1; }; \
	done
	@test -d "$(PDK_ROOT)/sky130A/libs.tech/combined" || { echo "missing kit: PDK_ROOT=$(PDK_ROOT) has no sky130A" >&2; exit 1; }

-include records/records.mk
