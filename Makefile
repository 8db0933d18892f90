SHELL := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c
.DEFAULT_GOAL := typ

CONFIG := signoff/fatfet_clamp.toml
LIMITS := signoff/fatfet_clamp.limits.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CELLS := fc_rc_detector fc_trigger fc_gate_driver fc_release fc_bigfet_array
BENCHES := hbm vftlp tlp powerup dist_pos dist_neg standby detector function
EXTRA_BENCHES := unit_dc
NETLISTS := $(CELLS:%=build/xschem/%.spice)
XSCHEMRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CORNER ?= tt
TEMP ?=
JOBS ?= $(shell nproc)

.PHONY: typ check corners netlists tools test clean $(BENCHES) $(EXTRA_BENCHES)

tools:
	@[ -n "$${PDK_ROOT:-}" ] || { echo "error: PDK_ROOT is not set" >&2; exit 1; }
	@[ -d "$(PDK_ROOT)/ihp-sg13g2" ] || { echo "error: no ihp-sg13g2 kit under PDK_ROOT=$(PDK_ROOT)" >&2; exit 1; }
	@for tool in xschem ngspice signoff python3; do \
	  command -v $$tool >/dev/null || { echo "error: $$tool is not on PATH" >&2; exit 1; }; \
	done

netlists: $(NETLISTS)

build/xschem/%.spice: cells/%.sch | tools
	@mkdir -p build/xschem "$(HOME)/.xschem"
	@rm -f $@
	@xschem -n -s -q -x --rcfile "$(XSCHEMRC)" --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/xschem $< > build/xschem/$*.log 2>&1 || true
	@grep -q '^\.subckt $* ' $@ 2>/dev/null || { echo "error: xschem wrote no subcircuit $* (see build/xschem/$*.log)" >&2; exit 1; }
	@echo "netlist $@"

# one bench at one corner: make hbm CORNER=ss TEMP=125
$(BENCHES) $(EXTRA_BENCHES): netlists
	@args=$$(python3 scripts/corner_args.py $(LIMITS) "$(CORNER)" "$(TEMP)") || exit 1; \
	signoff sim $(CONFIG) $@ $$args -j 1 --out build/sim/$@

typ: netlists
	signoff sim $(CONFIG) $(BENCHES) --corner tt -j $(JOBS) --out build/sim/typ
	@cat build/sim/typ/spec/table.md

test:
	python3 -m unittest discover -s tests -p 'test_*.py'

# stand-in for the rows whose decks leave {vdd} unused, which signoff run will not judge
# each corner alone; sim applies every row of a bench there, the stretch hbm_peak_typ too
UNPOWERED_BENCHES := hbm vftlp tlp powerup
CORNERS := tt ss_hot ss_cold ff_hot

corners: netlists
	@mkdir -p build/corners
	@printf '%s\n' $(foreach bench,$(UNPOWERED_BENCHES),$(foreach corner,$(CORNERS),$(bench):$(corner))) | \
	  xargs -P $(JOBS) -I{} bash -c 'bench=$${1%%:*}; corner=$${1##*:}; \
	    signoff sim $(CONFIG) $$bench --corner $$corner --samples 0 -j 1 --out build/corners/$$bench.$$corner \
	      > build/corners/$$bench.$$corner.log 2>&1; status=$$?; \
	    grep "^row " build/corners/$$bench.$$corner.log || echo "$$bench $$corner: no row judged"; exit $$status' _ {}

check: netlists test
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit $$?; \
	done
	@$(MAKE) --no-print-directory corners

clean:
	rm -rf build

.DEFAULT:
	@echo "error: no bench, target or file '$@' (benches: $(BENCHES) $(EXTRA_BENCHES))" >&2; exit 1
