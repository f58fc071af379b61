# PA driver: benches, tests and sign-off
CONFIGS := $(wildcard signoff/*.toml)
TT_BENCHES := sparams compression quiescent
PYTHON ?= python3

.PHONY: all results check test signoff tools

all: results

# typical corner, schematic, one bench at a time
results: tools
	@for bench in $(TT_BENCHES); do \
		signoff sim signoff/pa_driver.toml $$bench --corner tt | grep -E "^$$bench tt:|^row " || exit 1; \
	done

check: tools test signoff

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
