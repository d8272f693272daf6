# Routed block of every kodal row cell on sky130hd

export DESIGN_NAME = kodal_block
export DESIGN_NICKNAME = kodal_block
export PLATFORM = sky130hd

# Paths of the project and of its built views
export KODAL_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/../..)
export KODAL_BUILD ?= $(KODAL_ROOT)/build
export KODAL_TAP_PITCH ?= 60
export KODAL_TAP_INSET ?= 2
export KODAL_TAP_FILL ?= sky130_fd_sc_hd__fill_2

# Netlist from kodal.block, read without synthesis
export SYNTH_NETLIST_FILES = $(KODAL_BUILD)/block/kodal_block.v
export SDC_FILE = $(KODAL_ROOT)/flow/block/constraint.sdc

# kodal views: the site first, then the cells
export ADDITIONAL_LEFS = $(KODAL_ROOT)/lef/kodal_dbl.lef $(filter-out %/kodal_dbl.lef,$(wildcard $(KODAL_ROOT)/lef/kodal_*.lef))
export ADDITIONAL_GDS = $(wildcard $(KODAL_BUILD)/gds/kodal_*.gds)
export ADDITIONAL_LIBS = $(KODAL_BUILD)/block/kodal_tt_edges.lib
export ADDITIONAL_SITES = kodal_dbl

# Floorplan: two tap gaps of 60 sites and an inset of 2 sites at either end across, twelve double rows up
export DIE_AREA = 0 0 68.54 76.16
export CORE_AREA = 5.52 5.44 63.02 70.72
export PLACE_DENSITY = 0.55

# Hooks for the kodal rows
export PRE_FLOORPLAN_TCL = $(KODAL_ROOT)/flow/block/keep.tcl
export TAPCELL_TCL = $(KODAL_ROOT)/flow/block/tapcell.tcl
export PDN_TCL = $(KODAL_ROOT)/flow/block/pdn.tcl
export PRE_PDN_TCL = $(KODAL_ROOT)/flow/block/rows_off.tcl
export POST_PDN_TCL = $(KODAL_ROOT)/flow/block/rows_on.tcl

# Keep the kit's buffers off kodal data nets
export DONT_BUFFER_PORTS = 1

# Antennas: the platform's repair cannot touch kodal nets, so a hook after global routing gives both rails of a
# pair the same diodes (antennas.tcl)
export SKIP_ANTENNA_REPAIR = 1
export KODAL_DIODE ?= sky130_fd_sc_hd__diode_2
export KODAL_DIODE_PIN ?= DIODE
export POST_GLOBAL_ROUTE_TCL = $(KODAL_ROOT)/flow/block/antennas.tcl

export OR_SEED = 1
