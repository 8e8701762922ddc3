# Achtic build and test
SHELL := /bin/bash
PYTHON ?= python3
CORNER ?= tt_1v20_27
CONFIG := signoff/achtic.toml
JOBS ?= 8

cells := $(basename $(notdir $(wildcard cells/*.sch)))
netlists := $(patsubst %,build/cells/%.spice,$(cells))
symbols := $(wildcard cells/*.sym)

.PHONY: all netlists logic macro test pytest signoff clean

all: netlists logic

netlists: $(netlists)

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

# the project's tests: netlists and logic build, unit tests, then the whole sign-off; only SIGNOFF PASS is signed off
test: all pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run $(CONFIG) -j $(JOBS)

# the macro bench (trim search, then conversions) at one corner, while designing
macro: all
	signoff sim $(CONFIG) macro --corner $(CORNER)

clean:
	rm -rf build
