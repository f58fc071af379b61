# PA driver: benches, tests and sign-off
CONFIGS := $(wildcard signoff/*.toml)
TT_BENCHES := sparams compression quiescent
PYTHON ?= python3

.PHONY: all results check test signoff tools plots layout

all: results

# typical corner, schematic, one bench at a time
results: tools
	@mkdir -p build
	@for bench in $(TT_BENCHES); do \
		signoff sim signoff/pa_driver.toml $$bench --corner tt --samples 0 > build/$$bench.tt.log 2>&1 || { cat build/$$bench.tt.log; exit 1; }; \
		grep -E "^$$bench tt:" build/$$bench.tt.log || { cat build/$$bench.tt.log; exit 1; }; \
	done
	@head -n 2 build/signoff/pa_driver.sim.sparams/spec/table.md
	@for bench in $(TT_BENCHES); do tail -n +3 build/signoff/pa_driver.sim.$$bench/spec/table.md; done

check: tools test layout signoff

# committed PNGs in doc/ come from here
plots: results
	$(PYTHON) doc/plots.py

test:
	$(PYTHON) -m pytest -q tests

signoff: tools
	@for config in $(CONFIGS); do \
		case $$config in *.limits.toml) continue ;; esac; \
		signoff run $$config || exit 1; \
	done

# drawn core: one Magic Tcl script a cell, GDS in build/layout
LAYOUT_CELLS := $(basename $(notdir $(wildcard layout/*.tcl)))
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: $(LAYOUT_CELLS:%=build/layout/%.gds)

# Magic exits with 0 after a script error, so we also check for the GDS
build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	@rm -f $@
	@magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout/$*.log 2>&1 || { cat build/layout/$*.log; exit 1; }
	@test -s $@ || { cat build/layout/$*.log; echo "layout: $< wrote no $@" >&2; exit 1; }
	@echo "layout: $@"

# nothing is compiled; the tools and the kit must be on this machine
tools:
	@for tool in ngspice signoff magic; do \
		command -v $$tool >/dev/null || { echo "missing tool: $$tool" >&2; exit 1; }; \
	done
	@test -d "$(PDK_ROOT)/sky130A/libs.tech/combined" || { echo "missing kit: PDK_ROOT=$(PDK_ROOT) has no sky130A" >&2; exit 1; }

-include records/records.mk
