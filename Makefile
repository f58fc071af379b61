# PA driver: benches, tests and sign-off
CONFIGS := $(wildcard signoff/*.toml)
TT_BENCHES := sparams compression quiescent
PYTHON ?= python3

.PHONY: all results check test signoff tools plots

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

check: tools test signoff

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

# nothing is compiled; the tools and the kit must be on this machine
tools:
	@for tool in ngspice signoff; do \
		command -v $$tool >/dev/null || { echo "missing tool: $$tool" >&2; exit 1; }; \
	done
	@test -d "$(PDK_ROOT)/sky130A/libs.tech/combined" || { echo "missing kit: PDK_ROOT=$(PDK_ROOT) has no sky130A" >&2; exit 1; }

-include records/records.mk
