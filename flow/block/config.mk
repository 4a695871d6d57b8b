# ORFS design config for the yokecells proof blocks (sky130hd). Used as
#   make -C $FLOW_HOME DESIGN_CONFIG=<abs path to this file> WORK_HOME=<run folder> YOKE_BUILD=<abs build>
#        YOKE_GDS="<abs cell GDS...>" YOKE_TOP=<module> YOKE_NETLIST=<abs .v> YOKE_SDC=<abs .sdc>
# (mk/block.mk does this, once per block). The netlist is hand-mapped or written from the cell
# definitions: ORFS copies it and skips synthesis.
BLOCK_SRC := $(patsubst %/,%,$(dir $(lastword $(MAKEFILE_LIST))))
ifeq ($(YOKE_BUILD),)
  $(error YOKE_BUILD (absolute path of the yokecells build/ folder) is not set)
endif
ifeq ($(YOKE_GDS),)
  $(error YOKE_GDS (absolute paths of the library cells' GDS) is not set)
endif
ifeq ($(and $(YOKE_TOP),$(YOKE_NETLIST),$(YOKE_SDC)),)
  $(error YOKE_TOP, YOKE_NETLIST and YOKE_SDC (the block's module, netlist and constraints) must all be set)
endif

export DESIGN_NAME = $(YOKE_TOP)
export PLATFORM    = sky130hd

export SYNTH_NETLIST_FILES = $(YOKE_NETLIST)
export SDC_FILE            = $(YOKE_SDC)

# Our views, as written by `make cells views char`.
export ADDITIONAL_LEFS = $(YOKE_BUILD)/lib/yokecells.lef
export ADDITIONAL_LIBS = $(YOKE_BUILD)/lib/yokecells__tt_025C_1v80.lib
# Every library cell's GDS (mk/block.mk passes them as YOKE_GDS).
export ADDITIONAL_GDS  = $(YOKE_GDS)

# Core 46 x 46 um: the platform's met4/met5 grid needs about 41 um (PDN-0185 below that).
export DIE_AREA  = 0 0 56 56
export CORE_AREA = 5 5 51 51
export PLACE_DENSITY = 0.30

# Keep every instance and master: dont_touch (lifted around the PDN step), no port buffers,
# no tie fanout repair.
export POST_SYNTH_TCL = $(BLOCK_SRC)/hooks/keep.tcl
export PRE_PDN_TCL    = $(BLOCK_SRC)/hooks/pdn_pre.tcl
export POST_PDN_TCL   = $(BLOCK_SRC)/hooks/pdn_post.tcl
export DONT_BUFFER_PORTS = 1
export SKIP_REPAIR_TIE_FANOUT = 1
