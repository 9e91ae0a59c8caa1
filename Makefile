# Dulmera build and checks

PYTHON ?= python3
CELLS := ptat_core curvature gain_stage startup gate_rail slope_ladder value_ladder
NETLISTS := $(CELLS:%=build/netlist/%.spice)
XSCHEM := xschem --rcfile xschemrc -n -s -q -x --tcl 'set top_is_subckt 1; set undo_type memory'

export PDK ?= ihp-sg13g2
export PDK_ROOT ?= /opt/pdk

.PHONY: all sch netlists

all: netlists

# regenerate schematics from their descriptions
sch:
	cd xschem && $(PYTHON) schgen.py $(CELLS)

netlists: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch xschem/hv_pmos.sym xschem/hv_nmos.sym xschem/hbt_npn.sym xschem/xschemrc
	@mkdir -p build/netlist $(HOME)/.xschem
	cd xschem && DULMERA_XSCHEM=$(CURDIR)/xschem $(XSCHEM) -o $(CURDIR)/build/netlist -N $*.spice $*.sch >/dev/null
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; rm -f $@; exit 1; }
	@! grep -q 'IS MISSING' $@ || { echo "netlist of $* misses a symbol"; rm -f $@; exit 1; }
