# Dulmera build and checks

PYTHON ?= python3
CELLS := ptat_core curvature gain_stage startup gate_rail slope_ladder value_ladder
BENCHES := startup startup_static psrr loop noise trim
NETLISTS := $(CELLS:%=build/netlist/%.spice)
XSCHEM := xschem --rcfile xschemrc -n -s -q -x --tcl 'set top_is_subckt 1; set undo_type memory'
CONFIG := signoff/dulmera.toml

export PDK := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk

.PHONY: all python sch netlists benches check test plots clean

all: python netlists benches

# Python packages of the trim procedure, benches and tests
python:
	@$(PYTHON) -c "import numpy, scipy, pytest" 2>/dev/null || \
	  $(PYTHON) -m pip install --no-cache-dir -q -r requirements.txt

# regenerate the two trim ladder schematics, the other cells are drawn
sch:
	cd xschem && $(PYTHON) ladders.py

netlists: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch xschem/hv_pmos.sym xschem/hv_nmos.sym xschem/hbt_npn.sym xschem/xschemrc
	@mkdir -p build/netlist $(HOME)/.xschem
	cd xschem && DULMERA_XSCHEM=$(CURDIR)/xschem $(XSCHEM) -o $(CURDIR)/build/netlist -N $*.spice $*.sch >/dev/null
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; rm -f $@; exit 1; }
	@! grep -q 'IS MISSING' $@ || { echo "netlist of $* misses a symbol"; rm -f $@; exit 1; }

# every bench at the typical corner, then the table of results
benches: python netlists
	@for bench in $(BENCHES); do \
	  echo "== $$bench at tt"; \
	  signoff sim $(CONFIG) $$bench --corner tt || exit 1; \
	  cat build/signoff/dulmera.sim.$$bench/spec/table.md; \
	done

# production trim design file from the tt schematic, and its committed copy on request
DESIGN := dulmera/design.json
DESIGN_BUILT := build/design/design.json
DESIGN_INPUTS := benches/design.py benches/trim.py benches/ngrun.py benches/post.py benches/ladders.cir \
  spice/dulmera.spice dulmera/trim.py dulmera/measure.py $(CONFIG) $(NETLISTS)

.PHONY: design design-update

design: python $(DESIGN_BUILT)

$(DESIGN_BUILT): $(DESIGN_INPUTS)
	$(PYTHON) benches/design.py $@

design-update: design
	cp $(DESIGN_BUILT) $(DESIGN)

# what CI runs
check: python netlists design
	signoff run $(CONFIG)
	$(PYTHON) -m pytest -q tests
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# datasheet plots from the last signoff run
plots: python
	$(PYTHON) doc/plots.py

test: python
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
