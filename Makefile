SHELL := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c
.DEFAULT_GOAL := typ

CONFIG := signoff/fatfet_clamp.toml
LIMITS := signoff/fatfet_clamp.limits.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CELLS := fc_rc_detector fc_trigger fc_gate_driver fc_release fc_bigfet_array
BENCHES := hbm vftlp tlp powerup dist_pos dist_neg standby detector function hbm_powered hbm_floating hbm_powering vftlp_powered \
	zap_then_ramp zap_in_ramp supply_step
EXTRA_BENCHES := unit_dc sleep_wake
NETLISTS := $(CELLS:%=build/xschem/%.spice)
XSCHEMRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
MAGICRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUTS := $(patsubst layout/%.tcl,%,$(wildcard layout/fc_*.tcl))
PYTHON_EXE ?= python3
CORNER ?= tt
TEMP ?=
JOBS ?= $(shell nproc)
RAMPS_OUT ?= build/ramps
CROSSINGS_OUT ?= build/crossings

.PHONY: model model-corners typ post check netlists layout layout-png tools test clean blocks ramps crossings \
	sweeps schematic datasheet plots kit-clamp $(BENCHES) $(EXTRA_BENCHES)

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

# magic layouts, one script a block
layout: $(LAYOUTS:%=build/gds/%.gds)

build/gds/%.gds: layout/%.tcl $(filter-out layout/fc_%,$(wildcard layout/*.tcl)) scripts/rppd_extblock.py | tools
	@command -v magic >/dev/null || { echo "error: magic is not on PATH" >&2; exit 1; }
	@mkdir -p build/gds build/magic
	@rm -f $@
	@magic -dnull -noconsole -rcfile "$(MAGICRC)" $< < /dev/null > build/magic/$*.log 2>&1 || true
	@! grep -n "^Error\|invalid command\|can't read\|wrong # args" build/magic/$*.log >&2 || { echo "error: magic stopped in $< (see build/magic/$*.log)" >&2; rm -f $@; exit 1; }
	@[ -s $@ ] || { echo "error: $< wrote no $@ (see build/magic/$*.log)" >&2; exit 1; }
	@$(PYTHON_EXE) scripts/rppd_extblock.py $@ || { rm -f $@; exit 1; }
	@echo "layout $@"

layout-png: layout
	$(PYTHON_EXE) scripts/layout_png.py doc/layout.png $(foreach cell,$(LAYOUTS),build/gds/$(cell).gds:$(cell))

# one bench at one corner: make hbm CORNER=ss TEMP=125
$(BENCHES) $(EXTRA_BENCHES): netlists layout
	@args=$$(python3 scripts/corner_args.py $(LIMITS) "$(CORNER)" "$(TEMP)") || exit 1; \
	signoff sim $(CONFIG) $@ $$args -j 1 --out build/sim/$@

typ: netlists layout
	@status=0; \
	signoff sim $(CONFIG) $(BENCHES) --corner tt -j $(JOBS) --out build/sim/typ || status=$$?; \
	cat build/sim/typ/spec/table.md; \
	exit $$status

# every bench of the whole clamp on the extracted core; powerup and standby run at their rows' own corners
# a missed row still prints both tables, and the target fails afterwards
post: netlists layout
	@status=0; \
	signoff sim $(CONFIG) $(filter-out powerup standby,$(BENCHES)) --corner tt,ss_hot,ss_cold,ff_hot -j $(JOBS) --out build/sim/post || status=$$?; \
	signoff sim $(CONFIG) powerup standby -j $(JOBS) --out build/sim/post-own || status=$$?; \
	cat build/sim/post/spec/table.md build/sim/post-own/spec/table.md; \
	exit $$status

# real-number model: fitted from block runs at one corner, checked against the extracted transistors,
# and run in the power-gating testbench; model-corners does every corner and refreshes model/params/
model: netlists layout
	@command -v iverilog >/dev/null || { echo "error: iverilog is not on PATH" >&2; exit 1; }
	@args=$$(python3 scripts/corner_args.py $(LIMITS) "$(CORNER)" "$(TEMP)") || exit 1; \
	signoff sim $(CONFIG) model model_testbench $$args -j 2 --out build/sim/model-$(CORNER)$(TEMP)

model-corners: netlists layout
	@command -v iverilog >/dev/null || { echo "error: iverilog is not on PATH" >&2; exit 1; }
	@status=0; \
	signoff sim $(CONFIG) model model_testbench --corner tt,ss_hot,ss_cold,ff_hot -j $(JOBS) --out build/sim/model || status=$$?; \
	cat build/sim/model/spec/table.md; \
	for corner in tt ss_hot ss_cold ff_hot; do \
	  cp build/sim/model/spec/model/$$corner/params.txt model/params/$$corner.txt || status=1; \
	done; \
	exit $$status

test:
	python3 -m unittest discover -s tests -p 'test_*.py'

check: netlists layout test
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit $$?; \
	done

# outside CI: block decks, power-up ramp map and corner crossings, each into doc/
blocks: netlists layout
	python3 scripts/blocks.py --jobs $(JOBS)

ramps: netlists layout
	python3 scripts/ramps.py --jobs 2 --out $(RAMPS_OUT)

crossings: netlists layout
	python3 scripts/crossings.py --jobs 2 --out $(CROSSINGS_OUT)

# outside CI: datasheet plots into doc/plots/; the TLP and ramp plots read doc/sweeps/ from make sweeps
plots: netlists layout
	python3 scripts/plots.py --out build/plots

# outside CI: the clamp against the kit's core-supply clamp at tt, into doc/kit_clamp.md
kit-clamp: netlists layout
	python3 scripts/kit_clamp.py --out build/kitclamp

# outside CI: level and rise sweeps of the ESD benches, the supply steps and the ramp map, as tables in doc/sweeps/
# the ramp page is written under build/, so doc/ramps.md stays that of make ramps
sweeps: netlists layout
	python3 scripts/sweeps.py --jobs 3 --out build/sweeps
	python3 scripts/ramps.py --jobs 3 --out $(RAMPS_OUT) --page $(RAMPS_OUT)/ramps.md --csv doc/sweeps/ramp_map.csv

# every bench of the whole clamp with every cell as its schematic, the same split as post
schematic: netlists layout
	@status=0; \
	signoff sim $(CONFIG) $(filter-out powerup standby,$(BENCHES)) --corner tt,ss_hot,ss_cold,ff_hot --schematic -j $(JOBS) --out build/sim/sch || status=$$?; \
	signoff sim $(CONFIG) powerup standby --schematic -j $(JOBS) --out build/sim/sch-own || status=$$?; \
	cat build/sim/sch/spec/table.md build/sim/sch-own/spec/table.md; \
	exit $$status

# doc/datasheet.md from the runs of post, schematic and model-corners, which it does not rerun
datasheet:
	$(PYTHON_EXE) scripts/datasheet.py --out doc/datasheet.md

clean:
	rm -rf build

.DEFAULT:
	@echo "error: no bench, target or file '$@' (benches: $(BENCHES) $(EXTRA_BENCHES))" >&2; exit 1
