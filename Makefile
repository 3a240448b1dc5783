# firmax build

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := ptat sitesel wta_cell pmirror trimdac calcmp refdist corebias
NETLISTS := $(CELLS:%=build/netlist/%.spice)

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlists main test
all: netlists

netlists: $(NETLISTS) build/netlist/wta_core.spice

# schematic view of the drawn core, compared by LVS
build/netlist/wta_core.spice: build/netlist/wta_cell.spice build/netlist/pmirror.spice spice/wta_core.spice
	cat $^ > $@

# netlist one leaf cell as a plain subcircuit
build/netlist/%.spice: cells/%.sch cells/%.sym
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --preinit 'set top_is_subckt 1' \
	  --tcl 'set undo_type memory' -o build/netlist $< > build/netlist/$*.log 2>&1 || true
	@grep -q '^\.subckt $* ' $@ || { cat build/netlist/$*.log; echo "no subcircuit in $@"; rm -f $@; exit 1; }

# calibration logic for d_cosim
RTL_SOURCES := $(wildcard rtl/*.sv)

.PHONY: rtl
all: rtl
rtl: build/rtl/firmax_cal.vvp

build/rtl/firmax_cal.vvp: $(RTL_SOURCES)
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -s firmax_cal_cosim -o $@ $(RTL_SOURCES)

# Verilog-A model of firmax_core, compiled to OSDI for ngspice
.PHONY: model
all: model
model: build/model/firmax.osdi

build/model/firmax.osdi: model/firmax.va
	@mkdir -p build/model
	openvaf $< -o $@

# drawn core
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout
all: layout
layout: build/layout/wta_core.gds

build/layout/wta_core.gds: layout/wta_core.tcl
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/wta_core.tcl < /dev/null > build/layout/wta_core.log 2>&1
	@grep '^wta_core:' build/layout/wta_core.log
	@test -s $@

# picture of the drawn core for the documents
PYTHON_EXE ?= /opt/eda/bin/python3

.PHONY: layout-plot
layout-plot: doc/wta_core_layout.png

doc/wta_core_layout.png: build/layout/wta_core.gds scripts/layout_plot.py
	$(PYTHON_EXE) scripts/layout_plot.py $< $@

# main job: the whole circuit at the typical corner
all: main
main: netlists rtl
	signoff sim signoff/firmax.toml func --corner tt

# unit tests, then sign-off of every configuration
test: netlists rtl layout model
	python3 -m pytest -q tests
	@echo "signoff/pending:"; cat signoff/pending
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config | tee build/signoff-$$(basename $$config .toml).log; \
	  tail -n 1 build/signoff-$$(basename $$config .toml).log | grep -qE '^SIGNOFF (PASS|OPEN)' || exit 1; \
	done

# design benches that no row uses, and the all-four step on the schematic core, at every corner
.PHONY: design plots
design: netlists rtl
	signoff sim signoff/firmax.toml ptat refdist corebias sitesel calcmp trimdac --samples 0 --out build/sim_design
	signoff sim signoff/firmax.toml allstep --schematic --samples 0 --out build/sim_design_schematic

# each block's shortest bench at the crossings outside the sign-off corners
.PHONY: crossings
crossings: netlists rtl
	python3 scripts/crossings.py

# datasheet curves from a fresh run at every corner
# records on the Verilog-A model, too long for CI; writes doc/records.md
.PHONY: records
records: netlists rtl layout model
	python3 benches/records.py

# the datasheet's curves from fresh runs, the calibration histogram from the
# model's calibration record, which the records remake first
PLOTS_RUN := signoff sim signoff/firmax.toml step allstep cal xcurve ptat_temp --samples 0 -j 2 --out build/sim_plots
CALIBRATION_RECORD := build/records/calibration.csv

.PHONY: calibration-plot
plots: netlists rtl layout records
	$(PLOTS_RUN)
	python3 scripts/plots.py curves build/sim_plots --command "$(PLOTS_RUN)"
	python3 scripts/plots.py calibration $(CALIBRATION_RECORD)

# calibration histogram alone, from the record of `make records`
calibration-plot:
	python3 scripts/plots.py calibration $(CALIBRATION_RECORD)
