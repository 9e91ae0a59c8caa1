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

# regenerate schematics from their descriptions
sch:
	cd xschem && $(PYTHON) schgen.py $(CELLS)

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

# what CI runs
check: python netlists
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
