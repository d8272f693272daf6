# kodal library build

PYTHON ?= python3
CELLS := kodal_nand2_1 kodal_nor2_1 kodal_aoi21_1 kodal_oai21_1 kodal_dff_1 kodal_dffs_1
CORNERS := tt ss ff
JOBS ?= $(shell nproc)
SIGNOFF ?= signoff
CONFIG := signoff/kodal.toml

# Report wall and processor time of each heavy step, children included, where GNU time is installed
comma := ,
TIMED = $(if $(wildcard /usr/bin/time),/usr/bin/time -f "time: $@ took %e s wall$(comma) %U s user$(comma) %S s system")

# Python package with its test extra, installed again whenever its description changes
INSTALLED := build/.installed

GDS := $(CELLS:%=build/gds/%.gds)
CDL := $(CELLS:%=build/cdl/%.cdl)
LEF := $(CELLS:%=build/lef/%.lef) build/lef/kodal_dbl.lef
EXTRACTED := $(CELLS:%=build/extracted/%.spice)
LIBS := $(CORNERS:%=build/lib/kodal_%.lib)
VERILOG := $(CELLS:%=build/verilog/%.v)
SOURCES := $(wildcard kodal/*.py kodal/cells/*.py)
TABLES := $(addprefix build/doc/,cells.rst flip_flops.rst input_pairs.rst pairs.rst block.rst balance.rst handoff.rst path.rst ci_stages.rst \
	signoff_checks.rst cell_costs.rst group_costs.rst)

# Routed block: OpenROAD-flow-scripts on sky130hd (doc/block.rst)
FLOW_HOME ?= /opt/orfs/flow
BLOCK_WORK := build/flow
BLOCK_RESULTS := $(BLOCK_WORK)/results/sky130hd/kodal_block/base
BLOCK_SOURCES := $(wildcard flow/block/*)
KIT_LIB := $(FLOW_HOME)/platforms/sky130hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

.PHONY: all block check test implants signoff views clean

all: $(INSTALLED) $(CDL) $(GDS) $(LEF) $(EXTRACTED) $(LIBS) $(VERILOG) block $(TABLES)

$(INSTALLED): pyproject.toml
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e ".[test]"
	mkdir -p $(@D) && touch $@

# Schematic and layout
build/cdl/%.cdl: $(SOURCES) | $(INSTALLED)
	$(PYTHON) -m kodal.netlist --out build/cdl $*

build/gds/%.gds: $(SOURCES) | $(INSTALLED)
	$(TIMED) $(PYTHON) -m kodal.layout --out build/gds $*

build/lef/%.lef: $(GDS) $(SOURCES) | $(INSTALLED)
	$(PYTHON) -m kodal.lef --gds build/gds --out build/lef $(CELLS)

# Extraction, after LVS against the committed schematic
build/extracted/%.spice: build/gds/%.gds cdl/%.cdl $(LEF)
	$(TIMED) $(SIGNOFF) extract $(CONFIG) $*

# Characterisation, one corner at a time with the whole pool
build/lib/kodal_%.lib: $(EXTRACTED) $(LEF) $(SOURCES) | $(INSTALLED)
	$(TIMED) $(PYTHON) -m kodal.characterise --corner $* --jobs $(JOBS) --out build/lib $(CELLS)

build/verilog/%.v: build/lib/kodal_tt.lib $(SOURCES) | $(INSTALLED)
	$(PYTHON) -m kodal.verilog --lib build/lib/kodal_tt.lib --out build/verilog $*

# Routed block from the committed LEF and Liberty, so that it can run beside characterisation
build/block/kodal_block.v: $(GDS) $(SOURCES) lib/kodal_tt.lib $(wildcard lef/*.lef) | $(INSTALLED)
	$(PYTHON) -m kodal.block --lef lef --gds build/gds --lib lib/kodal_tt.lib --out $@

build/block/kodal_tt_edges.lib: lib/kodal_tt.lib $(SOURCES) | $(INSTALLED)
	$(PYTHON) -m kodal.flow --out $@ lib/kodal_tt.lib

build/block/flow.done: build/block/kodal_block.v build/block/kodal_tt_edges.lib $(BLOCK_SOURCES)
	rm -rf $(BLOCK_WORK)
	$(TIMED) sh -c '$(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(abspath flow/block/config.mk) \
		WORK_HOME=$(abspath $(BLOCK_WORK)) NUM_CORES=$(JOBS) finish > build/block/flow.log 2>&1' \
		|| { tail -40 build/block/flow.log; exit 1; }
	touch $@

build/block/report.txt: build/block/flow.done flow/block/report.tcl
	KODAL_ODB=$(BLOCK_RESULTS)/6_final.odb KODAL_SDC=$(BLOCK_RESULTS)/6_final.sdc \
	KODAL_LIBS="$(KIT_LIB) $(abspath build/block/kodal_tt_edges.lib)" \
	KODAL_REPORT=$@.partial KODAL_TIMING=build/block/timing.json \
		openroad -no_init -no_splash -exit flow/block/report.tcl > build/block/report.log 2>&1 \
		|| { tail -20 build/block/report.log; exit 1; }
	mv $@.partial $@

block: build/block/report.txt

# Document tables from the built views, the routed block and the recorded runs in reports/
build/doc/flip_flops.rst build/doc/input_pairs.rst: $(LIBS)
build/doc/cells.rst: $(LEF) $(CDL)
build/doc/pairs.rst: $(EXTRACTED)
build/doc/block.rst: build/block/report.txt
build/doc/balance.rst build/doc/handoff.rst build/doc/path.rst: reports/spec_figures.txt
build/doc/ci_stages.rst build/doc/signoff_checks.rst build/doc/cell_costs.rst build/doc/group_costs.rst: reports/ci_two_cores.txt

build/doc/%.rst: kodal/tables.py | $(INSTALLED)
	$(PYTHON) -m kodal.tables write --kit-lef $(FLOW_HOME)/platforms/sky130hd/lef/sky130_fd_sc_hd_merged.lef $*

# Committed views, refreshed from build/
views: all
	cp $(CDL) cdl/
	cp $(LEF) lef/
	cp $(LIBS) lib/
	cp $(VERILOG) verilog/
	cp $(TABLES) doc/generated/

test: $(INSTALLED)
	$(TIMED) $(PYTHON) -m pytest -q

# Implant enclosure (n/psd.5a, 5b and 9), which the kit's KLayout deck leaves out, on the cells and the routed block
implants: all
	$(PYTHON) -m kodal.implants $(GDS) $(BLOCK_RESULTS)/6_final.gds

signoff: all
	$(TIMED) $(SIGNOFF) run $(CONFIG)

check: all
	$(MAKE) test
	$(MAKE) implants
	$(MAKE) signoff

clean:
	rm -rf build
