# Dulmera build and checks

PYTHON ?= python3
CELLS := ptat_core curvature gain_stage startup gate_rail slope_ladder value_ladder
BENCHES := startup startup_static psrr loop noise trim model
NETLISTS := $(CELLS:%=build/netlist/%.spice)
XSCHEM := xschem --rcfile xschemrc -n -s -q -x --tcl 'set top_is_subckt 1; set undo_type memory'
CONFIG := signoff/dulmera.toml

export PDK := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk

export PYTHON_EXE ?= /opt/eda/bin/python3
DRAWN := ptat_core curvature gain_stage startup
LAYOUTS := $(DRAWN:%=build/layout/%.gds)
EXTRACTED := $(DRAWN:%=build/extracted/%.own.spice)
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.DELETE_ON_ERROR:

.PHONY: all python sch netlists layout extracted own-rules model model-cards model-records benches check test plots \
  clean noise-table records

all: python netlists extracted model benches

# Python packages of the trim procedure, benches and tests
python:
	@$(PYTHON) -c "import numpy, scipy, pytest" 2>/dev/null || \
	  $(PYTHON) -m pip install --no-cache-dir -q -r requirements.txt

# regenerate the schematics that scripts type out: the two trim ladders and the start-up
sch:
	cd xschem && $(PYTHON) ladders.py && $(PYTHON) startup_sch.py

netlists: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch xschem/hv_pmos.sym xschem/hv_nmos.sym xschem/hbt_npn.sym xschem/xschemrc
	@mkdir -p build/netlist $(HOME)/.xschem
	cd xschem && DULMERA_XSCHEM=$(CURDIR)/xschem $(XSCHEM) -o $(CURDIR)/build/netlist -N $*.spice $*.sch >/dev/null
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; rm -f $@; exit 1; }
	@! grep -q 'IS MISSING' $@ || { echo "netlist of $* misses a symbol"; rm -f $@; exit 1; }

# drawn blocks, from one Magic script each
layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl layout/common.tcl layout/finish_gds.py
	@mkdir -p build/layout
	@rm -f $@ build/layout/$*.mag
	cd build/layout && $(MAGIC) $(CURDIR)/layout/$*.tcl </dev/null >$*.log 2>&1
	@test -s $@ || { echo "Magic wrote no $@, see build/layout/$*.log"; exit 1; }
	$(PYTHON_EXE) layout/finish_gds.py $@

# own extraction: the command's Magic netlist, selft=0 on every npn13G2, shorted dummies dropped
extracted: $(EXTRACTED)

build/extracted/%.own.spice: build/layout/%.gds build/netlist/%.spice layout/own_extraction.py
	signoff extract signoff/extraction.toml $*
	$(PYTHON) layout/own_extraction.py build/extracted/$*.spice $@

# the project's own measure of LU.b and the wide-metal spacing rules
own-rules: layout
	$(PYTHON_EXE) layout/own_rules.py $(LAYOUTS)

# Verilog-A model, compiled for ngspice
model: build/model/dulmera.osdi

build/model/dulmera.osdi: model/dulmera.va
	@mkdir -p build/model
	openvaf $< -o $@

# fitted model cards of the three corners, for simulating the model on its own
MODEL_CORNERS := tt slow_cold fast_hot

model-cards: python netlists extracted design model
	@for corner in $(MODEL_CORNERS); do \
	  signoff sim $(CONFIG) model --corner $$corner --samples 0 | grep -v '^Not a' || exit 1; \
	  cp build/signoff/dulmera.sim.model/spec/model/$$corner/dulmera_fit.mod build/model/dulmera_$$corner.mod || exit 1; \
	done
	@ls build/model/*.mod

# code map and trim yield through the model; the yield's spread comes from the last make check
model-records: python netlists extracted design model
	@test -f build/signoff/dulmera/spec/values.csv || { echo "no sign-off run to take the mismatch spread from, run make check"; exit 1; }
	signoff sim $(CONFIG) model --corner tt --samples 0 | grep -v '^Not a'
	$(PYTHON) benches/model_records.py build/signoff/dulmera.sim.model/spec/model/tt/dulmera_fit.mod \
	  build/signoff/dulmera/spec/values.csv build/records/model | tee build/model_records.log

# every bench at the typical corner, then the table of results
benches: python netlists extracted model
	@for bench in $(BENCHES); do \
	  echo "== $$bench at tt"; \
	  signoff sim $(CONFIG) $$bench --corner tt || exit 1; \
	  cat build/signoff/dulmera.sim.$$bench/spec/table.md; \
	done

# production trim design file from the tt schematic, and its committed copy on request
DESIGN := dulmera/design.json
DESIGN_BUILT := build/design/design.json
DESIGN_INPUTS := benches/design.py benches/trim.py benches/ngrun.py benches/settle.py benches/post.py benches/ladders.cir \
  spice/dulmera.spice dulmera/trim.py dulmera/measure.py $(CONFIG) $(NETLISTS)

.PHONY: design design-update

design: python $(DESIGN_BUILT)

$(DESIGN_BUILT): $(DESIGN_INPUTS)
	$(PYTHON) benches/design.py $@

design-update: design
	cp $(DESIGN_BUILT) $(DESIGN)

# what CI runs
check: python netlists extracted design model
	@status=0; \
	for config in $(CONFIG) $(DRAWN:%=signoff/%.toml); do signoff run $$config || status=1; done; \
	$(PYTHON_EXE) layout/own_rules.py $(LAYOUTS) || status=1; \
	$(PYTHON) -m pytest -q tests || status=1; \
	echo "Open items (signoff/pending):"; cat signoff/pending; \
	exit $$status

# noise contributions at tt, largest devices and blocks
noise-table: python netlists
	signoff sim $(CONFIG) noise --corner tt >/dev/null
	@cat build/signoff/dulmera.sim.noise/spec/noise/tt/command.log

# runs recorded outside CI: crossings, slope scans and skewed start-ups
RECORDS := benches/records.toml
CROSSINGS := ss_bcs ff_wcs slow_cold fast_hot_2v3
CROSSING_BENCHES := startup startup_static startup_current psrr loop trim

records: python netlists extracted design
	@mkdir -p build
	@{ for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
	    echo "== $$bench at $$corner"; signoff sim $(RECORDS) $$bench --corner $$corner --samples 0 | grep -v '^Not a'; \
	  done; done; \
	  for corner in slow_cold fast_hot; do \
	    echo "== slope_scan at $$corner"; signoff sim $(RECORDS) slope_scan --corner $$corner --samples 0 | grep -v '^Not a'; \
	    cat build/signoff/records.sim.slope_scan/spec/slope_scan/$$corner/command.log; \
	  done; \
	  for corner in slow_cold fast_hot; do \
	    echo "== startup_skew at $$corner"; \
	    signoff sim $(RECORDS) startup_skew --corner $$corner --samples 0 --at skew=-0.006,-0.0032,0.0032,0.006 | grep -v '^Not a'; \
	  done; } 2>&1 | tee build/records.log

# datasheet plots from the last signoff run
plots: python layout
	$(PYTHON) doc/plots.py
	$(PYTHON) doc/layout_plot.py

test: python
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
