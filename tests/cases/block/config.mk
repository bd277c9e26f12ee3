# OpenROAD-flow-scripts design config of the block afpg_pipe, for the flow as
# installed (never edited):
#   make -C $FLOW_HOME DESIGN_CONFIG=<this file> WORK_HOME=<run folder> \
#        AFPG_LIB=<release tree> finish
# AFPG_LIB is a release tree of this library (libs.ref/afpg_stdcell layout:
# lef/ lib/ gds/ cdl/); python3 -m afpg.block passes the fresh build/release.
# Every timing value here is also in spec.toml (tests/test_03_block_spec.py).
HERE := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
AFPG_LIB ?= $(abspath $(HERE)/../../../build/release)

export DESIGN_NAME     = afpg_pipe
export DESIGN_NICKNAME = afpg_pipe
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(HERE)/afpg_pipe.v
export SDC_FILE      = $(HERE)/afpg_pipe.sdc

# The library goes in as the platform's additional inputs: the ihp-sg13g2
# platform builds its Liberty lists from ADDITIONAL_TYP_LIBS and
# ADDITIONAL_SLOW_LIBS (ADDITIONAL_LIBS alone leaves the cells unknown).
export ADDITIONAL_LEFS      = $(AFPG_LIB)/lef/afpg_stdcell.lef
export ADDITIONAL_TYP_LIBS  = $(AFPG_LIB)/lib/afpg_stdcell_typ_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS = $(AFPG_LIB)/lib/afpg_stdcell_slow_1p08V_125C.lib
export ADDITIONAL_GDS       = $(AFPG_LIB)/gds/afpg_stdcell.gds
# Double-height rows on every second CoreSite row from the core bottom.
export ADDITIONAL_SITES     = afpg_DoubleSite
# OpenROAD's write_cdl takes the masters of both libraries.
export CDL_FILE = $(PLATFORM_DIR)/cdl/sg13g2_stdcell.cdl $(AFPG_LIB)/cdl/afpg_stdcell.cdl

# Floorplan: room for the platform's TopMetal ring (16.5 um round the core)
# and straps (centres 13.6 and 51.4 um into it; README, "Use in
# OpenROAD-flow-scripts"). Core x and width are whole 0.48 um
# sites, its height 8 double rows (16 x 3.78 um), so every double row is
# VSS / VDD / VSS.
export CORE_AREA = 20.16 18.9 80.64 79.38
export DIE_AREA  = 0 0 100.8 98.28
export PLACE_DENSITY = 0.5

# Fill cells only: the platform's decap cells break rule M1.b next to the library's cells.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
