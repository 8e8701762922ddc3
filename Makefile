# Achtic build and test
SHELL := /bin/bash
PYTHON ?= python3
CORNER ?= tt_1v20_27
CONFIG := signoff/achtic.toml
JOBS ?= 8
# the kit: the machine image keeps it under /opt/pdk
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

cells := $(basename $(notdir $(wildcard cells/*.sch)))
netlists := $(patsubst %,build/cells/%.spice,$(cells))
symbols := $(wildcard cells/*.sym)

.PHONY: all netlists logic layout flow density crossings macro typ trim trim_corner steps test pytest signoff plots clean

all: netlists logic

netlists: $(netlists) build/cells/delay_line_lvs.spice

# the line with its pair cell, for LVS of the drawn line in signoff/line.toml
build/cells/delay_line_lvs.spice: build/cells/delay_cell.spice spice/delay_line.spice
	cat $^ > $@

# xschem leaves the top .subckt commented; restore it so plain decks can include the file
build/cells/%.spice: cells/%.sch $(symbols) xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	cd $(@D) && xschem -n -s -q -x --rcfile $(CURDIR)/xschemrc --tcl 'set undo_type memory' \
	  -o $(CURDIR)/$(@D) -N $(@F) $(CURDIR)/$< </dev/null
	@grep -q 'IS MISSING' $@ && { echo "$@: missing symbol"; rm -f $@; exit 1; } || true
	sed -i 's/^\*\*\.\(subckt\|ends\)/.\1/' $@
	@# keep the cell alone: each child has its own netlist, and a second copy would define it twice
	awk '{ print } /^\.ends/ { exit }' $@ > $@.top && mv $@.top $@

logic: build/trim_search_cosim.vvp

# ngspice lowercases the d_cosim path that the benches give, so the project must sit on a lowercase path
build/trim_search_cosim.vvp: rtl/trim_search.sv rtl/trim_search_cosim.sv
	@mkdir -p $(@D)
	@case "$(CURDIR)" in *[A-Z]*) echo "the project path $(CURDIR) has capitals, which d_cosim cannot open"; exit 1;; esac
	iverilog -g2012 -s trim_search_cosim -o $@ $^

# the project's tests: netlists, logic and the drawn line build, unit tests, then the whole sign-off of every
# configuration; only SIGNOFF PASS is signed off
test: all layout pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# Every configuration runs at once: the line's few runs fill the cores that the macro's long tail leaves idle.
# Each log is printed whole when its run ends.
SIGNOFF ?= signoff
configs := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
signoff: all layout
	@mkdir -p build
	@runs=""; for config in $(configs); do \
	  name=$$(basename $$config .toml); \
	  $(SIGNOFF) run $$config -j $(JOBS) > build/signoff-$$name.log 2>&1 & runs="$$runs $$!:$$name"; \
	done; \
	status=0; for run in $$runs; do \
	  wait $${run%%:*} || status=1; \
	  echo "signoff run signoff/$${run#*:}.toml"; cat build/signoff-$${run#*:}.log; \
	done; exit $$status

# the drawn line: Magic draws it, the kit's KLayout DRC on one thread, the project's own LU.b and wide-line
# spacing check, then LVS and Magic's extraction (capacitance only) through signoff, its parallel fingers merged into
# the netlist that the benches simulate (layout/merge_fingers.py), and signoff's match of that netlist
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KIT_DRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py
PYTHON_EXE ?= /opt/eda/bin/python3

# The checks and the extraction run again only when the drawing, the netlists, the rule script or the line's
# configuration changed, so that targets run at once in one checkout do not redo them into the same folders.
layout: build/layout/checked

build/layout/checked: build/layout/delay_line.gds $(netlists) build/cells/delay_line_lvs.spice layout/kit_rules.py \
  layout/merge_fingers.py signoff/line.toml
	rm -f $@
	rm -rf build/layout/drc
	$(PYTHON_EXE) $(KIT_DRC) --path=$< --topcell=delay_line --run_dir=build/layout/drc --mp=1 --no_density \
	  > build/layout/drc.log 2>&1 || { tail -20 build/layout/drc.log; exit 1; }
	@grep -q 'KLayout DRC Check Passed' build/layout/drc.log || { grep 'error(s)' build/layout/drc.log | grep -v ' 0 error'; \
	  echo "kit DRC did not pass: build/layout/drc.log"; exit 1; }
	@echo "kit DRC: no violations (build/layout/drc.log)"
	$(PYTHON_EXE) layout/kit_rules.py $< --top delay_line
	signoff extract -D merged= --to build/layout/magic signoff/line.toml delay_line
	$(PYTHON) layout/merge_fingers.py build/layout/magic/delay_line.spice > build/layout/delay_line_merged.spice.new
	mv build/layout/delay_line_merged.spice.new build/layout/delay_line_merged.spice
	signoff extract signoff/line.toml delay_line
	touch $@

build/layout/delay_line.gds: layout/delay_line.tcl
	@mkdir -p $(@D)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/delay_line.tcl </dev/null > build/layout/magic.log 2>&1 \
	  || { tail -20 build/layout/magic.log; exit 1; }
	@test -s $@ || { echo "Magic wrote no $@"; exit 1; }

# the trim logic through the stock OpenROAD flow: routed, then timed at the slow and fast corners
flow:
	$(PYTHON) benches/flow.py build/flow

# the model's code-density histogram at typical: its parameters from block runs, then 100,000 random start events
density: all layout
	signoff sim $(CONFIG) density --corner tt_1v20_27

# each block's shortest bench at the crossings of the specification's ranges, two runs at a time; outside CI
crossings: all layout
	$(PYTHON) benches/crossings.py build/crossings --jobs 2

# the macro bench (trim search, then conversions) at one corner, while designing
macro: all layout
	signoff sim $(CONFIG) macro --corner $(CORNER)

# the whole macro at typical: a short search for the code, then one conversion of 1.3 ns with both words decoded
typ: all layout
	@status=0; signoff sim benches/targets.toml typ --corner tt_1v20_27 -j 1 --out build/typ || status=$$?; \
	cat build/typ/spec/typ/tt_1v20_27/command.log; exit $$status

# the logic's trim search on CORNER's process at CORNER's supply and temperature (PROCESS_<v>V<mv>_<temp>, m for
# minus), stopped once done rises, for instance CORNER=ss_1v20_27: the searched code and the period in taps
trim_process = $(word 1,$(subst _, ,$(CORNER)))
trim_vdd = $(subst v,.,$(word 2,$(subst _, ,$(CORNER))))
trim_temp = $(subst m,-,$(word 3,$(subst _, ,$(CORNER))))
trim_corner = $(firstword $(filter $(trim_process)_%,tt_1v20_27 ss_1v08_m40 ff_1v32_125))
trim: trim_corner all layout
	@[ -n "$(trim_corner)" ] || { echo "CORNER=$(CORNER): no sign-off corner has the process $(trim_process)"; exit 1; }
	@status=0; signoff sim benches/targets.toml trim --corner $(trim_corner) --at vdd=$(trim_vdd) --at temp=$(trim_temp) \
	  -j 1 --out build/trim || status=$$?; cat build/trim/spec/trim/*/post.log; exit $$status

trim_corner:
	@echo "$(CORNER)" | grep -Eq '^[a-z]{2}_[0-9]v[0-9]+_m?[0-9]+$$' || { echo "CORNER=$(CORNER): give \
	PROCESS_<volts>v<decimals>_<temperature> with m for minus, for instance ss_1v20_27 or tt_1v08_m40"; exit 1; }

# CPU against error of the step cap and reltol on the whole macro at typical, against a 1 ps run
steps: all layout
	$(PYTHON) benches/step_table.py build/steps

# the datasheet's curves from the logs of the last sign-off run: trim curve, DNL and INL, the model's density
plots:
	$(PYTHON) doc/plot_lsb_code.py build/signoff/achtic
	$(PYTHON) doc/plot_linearity.py build/signoff/achtic
	$(PYTHON) doc/plot_density.py build/signoff/achtic/spec/density/tt_1v20_27

clean:
	rm -rf build
