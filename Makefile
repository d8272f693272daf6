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

.PHONY: all check test signoff views clean

all: $(INSTALLED) $(CDL) $(GDS) $(LEF) $(EXTRACTED) $(LIBS) $(VERILOG)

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

# Committed views, refreshed from build/
views: all
	cp $(CDL) cdl/
	cp $(LEF) lef/
	cp $(LIBS) lib/
	cp $(VERILOG) verilog/

test: $(INSTALLED)
	$(TIMED) $(PYTHON) -m pytest -q

signoff: all
	$(TIMED) $(SIGNOFF) run $(CONFIG)

check: all
	$(MAKE) test
	$(MAKE) signoff

clean:
	rm -rf build
