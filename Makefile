PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)
DRAWN := $(basename $(notdir $(wildcard layout/*.tcl)))
LAYOUTS := $(DRAWN:%=build/layout/%.gds)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RUNS := $(CONFIGS:signoff/%.toml=signoff-%)

.PHONY: all netlist layout figures coupling conv test signoff pytest coefficients stretch crossings datasheet clean $(RUNS)

all: conv

netlist: $(NETLISTS)

# xschem needs its own folder under HOME, and memory undo when several run at once
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o $(@D) -N $(@F) $<
	@grep -q '^\.subckt $*' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

# each script draws its cell in build/layout and writes CELL.gds there
layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl
	@mkdir -p $(@D)
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< < /dev/null > $*.log 2>&1 || { tail -20 $*.log; exit 1; }
	@test -s $@ || { echo "magic wrote no $@"; tail -20 $(@D)/$*.log; exit 1; }

# the committed layout pictures, drawn again from the GDS
figures: layout
	for cell in $(DRAWN); do $(PYTHON_EXE) layout/render.py --width 700 build/layout/$$cell.gds doc/figures/$${cell}_layout.png || exit 1; done

# each drawn differential pair's wiring capacitance to the clocks and to the static nets, P side
# against N side, from the extraction that the models configuration simulates
coupling: layout
	signoff extract signoff/et_int1_sc.toml et_int1_sc
	signoff extract signoff/et_int1_ota.toml et_int1_ota
	$(PYTHON) -m ellipse_tally.coupling build/extracted/et_int1_sc.spice build/extracted/et_int1_ota.spice

# the three conversions at tt, with et_seq in the loop and the model beside each
conv: netlist layout
	signoff sim signoff/ellipse_tally.toml conv --corner tt --out build/conv

coefficients:
	$(PYTHON) -m ellipse_tally.coefficients

# the stretch row's attempts in the model, outside CI (about 15 minutes on one core); ERRORS names
# the errors.json of an inl run to try them on that corner's circuit terms too
stretch: netlist
	$(PYTHON) -m ellipse_tally.stretch $(if $(ERRORS),--errors $(ERRORS))

test: netlist layout signoff pytest

# the configurations run side by side, so that the drawn cells' own runs fill the cores that the
# last runs of the main configuration leave; make prints each run's output whole as it ends, and
# fails if any run fails
signoff: netlist layout
	@$(MAKE) --no-print-directory -O -j $(words $(RUNS)) $(RUNS)

$(RUNS): signoff-%:
	@echo "== signoff run signoff/$*.toml"; signoff run signoff/$*.toml

pytest:
	$(PYTHON) -m pytest -q tests

# the datasheet's plots, outside CI: int1_ac and inl at tt and trim at every corner with 30 samples,
# run into build/datasheet (about 9 minutes on four cores) and drawn into doc/figures
datasheet: netlist layout
	$(PYTHON) -c 'import matplotlib' 2>/dev/null || $(PYTHON) -m pip install matplotlib
	$(PYTHON) doc/plots.py

# the crossings of the ranges, outside CI; every result goes to doc/crossings.rst
crossings: netlist layout
	signoff run crossings/crossings.toml

clean:
	rm -rf build
