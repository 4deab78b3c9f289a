PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlist conv test signoff pytest coefficients clean

all: conv

netlist: $(NETLISTS)

# xschem needs its own folder under HOME, and memory undo when several run at once
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o $(@D) -N $(@F) $<
	@grep -q '^\.subckt $*' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

conv: netlist
	signoff sim signoff/ellipse_tally.toml conv --corner tt --out build/conv

coefficients:
	$(PYTHON) -m ellipse_tally.coefficients

test: netlist signoff pytest

signoff: netlist
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done

pytest:
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
