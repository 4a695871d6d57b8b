# `make block`: the proof block. The Muller pipeline of flow/block/ (hand-mapped netlist, no
# synthesis; its cells are named in flow/block/block.yaml) through ORFS sky130hd to a routed GDS,
# then its sign-off:
# Magic drc(full), KLayout sky130A_mr (feol/beol/offgrid), netgen LVS, and per corner OpenRCX
# (kit rules) + OpenSTA. Reports land in build/block/signoff/; tests/test_block.py reads them.
FLOW_HOME   ?= /opt/orfs/flow
BLOCK_SRC   := flow/block
BLOCK_TOP   := muller_pipe
BLOCK_DIR   ?= $(BUILD)/block
BLOCK_RUN   := $(BLOCK_DIR)/run
BLOCK_OUT   := $(BLOCK_DIR)/signoff
BLOCK_RES   := $(BLOCK_RUN)/results/sky130hd/$(BLOCK_TOP)/base
# Two cores is as fast as eight on a block this small (and all a 2-core machine has); the seed
# fixes detailed routing.
BLOCK_CORES := $(if $(filter 1,$(NPROC)),1,2)
BLOCK_SEED  := 42
BLOCK_MAGIC  = magic -dnull -noconsole -rcfile $(KIT)/libs.tech/magic/sky130A.magicrc
BLOCK_GDS   ?= $(foreach c,$(CELLS),$(BUILD)/cells/$(c)/$(c).gds)
BLOCK_VIEWS ?= $(BUILD)/lib/yokecells.lef \
               $(foreach c,$(CORNERS),$(BUILD)/lib/yokecells__$(c).lib) $(BLOCK_GDS)
# Overridable so the same rules can run a debug variant (e.g. a kit-cell stand-in) elsewhere.
BLOCK_CONFIG ?= $(BLOCK_SRC)/config.mk
BLOCK_SDC    ?= $(BLOCK_SRC)/$(BLOCK_TOP).sdc
BLOCK_INPUTS := $(BLOCK_CONFIG) $(BLOCK_SRC)/$(BLOCK_TOP).v $(BLOCK_SDC) $(wildcard $(BLOCK_SRC)/hooks/*.tcl)
BLOCK_SCHEMS = $(KIT)/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice $(wildcard $(abspath cells)/*/*.spice)
BLOCK_REPORTS := $(BLOCK_OUT)/magic_drc.rpt $(BLOCK_OUT)/klayout.lyrdb $(BLOCK_OUT)/lvs.rpt \
                 $(foreach c,$(CORNERS),$(BLOCK_OUT)/sta.$(c).rpt)

.PHONY: block block-clean
block: $(BLOCK_REPORTS)

# The ORFS run: a fresh run folder each time (ORFS reruns everything anyway when the netlist
# comes in via SYNTH_NETLIST_FILES). MAKEFLAGS is cleared so our variables stay out of ORFS.
$(BLOCK_DIR)/routed.stamp: $(BLOCK_INPUTS) $(BLOCK_VIEWS) | kit
	@test -f $(FLOW_HOME)/Makefile || { echo "block: no ORFS flow at FLOW_HOME=$(FLOW_HOME)" >&2; exit 2; }
	rm -rf $(BLOCK_RUN) $(BLOCK_OUT) $@
	mkdir -p $(BLOCK_RUN)
	@echo "block: ORFS sky130hd run in $(BLOCK_RUN) (log: $(BLOCK_RUN)/flow.log)"
	@env MAKEFLAGS= MAKELEVEL= make -C $(FLOW_HOME) DESIGN_CONFIG=$(abspath $(BLOCK_CONFIG)) \
	  WORK_HOME=$(abspath $(BLOCK_RUN)) YOKE_BUILD=$(abspath $(BUILD)) YOKE_GDS="$(abspath $(BLOCK_GDS))" \
	  NUM_CORES=$(BLOCK_CORES) OR_SEED=$(BLOCK_SEED) > $(BLOCK_RUN)/flow.log 2>&1 \
	  || { tail -40 $(BLOCK_RUN)/flow.log >&2; echo "block: ORFS flow failed, see $(BLOCK_RUN)/flow.log" >&2; exit 1; }
	test -f $(BLOCK_RES)/6_final.gds -a -f $(BLOCK_RES)/6_final.odb
	touch $@

$(BLOCK_OUT)/magic_drc.rpt: $(BLOCK_DIR)/routed.stamp $(BLOCK_SRC)/checks/magic_drc.tcl
	mkdir -p $(BLOCK_OUT)/magic_drc
	cd $(BLOCK_OUT)/magic_drc && GDS=$(abspath $(BLOCK_RES))/6_final.gds TOP=$(BLOCK_TOP) \
	  REPORT=$(abspath $@) $(BLOCK_MAGIC) $(abspath $(BLOCK_SRC))/checks/magic_drc.tcl > ../magic_drc.log 2>&1
	test -f $@

$(BLOCK_OUT)/klayout.lyrdb: $(BLOCK_DIR)/routed.stamp $(BLOCK_SRC)/checks/pins_to_drawing.py
	mkdir -p $(BLOCK_OUT)
	klayout -b -r $(BLOCK_SRC)/checks/pins_to_drawing.py -rd input=$(BLOCK_RES)/6_final.gds \
	  -rd output=$(abspath $(BLOCK_OUT))/6_final_pins.gds > $(BLOCK_OUT)/klayout.log 2>&1
	rm -f $@
	klayout -b -r $(KIT)/libs.tech/klayout/drc/sky130A_mr.drc -rd input=$(abspath $(BLOCK_OUT))/6_final_pins.gds \
	  -rd report=$(abspath $@).tmp -rd feol=1 -rd beol=1 -rd offgrid=1 -rd top_cell=$(BLOCK_TOP) \
	  >> $(BLOCK_OUT)/klayout.log 2>&1
	mv $@.tmp $@

$(BLOCK_OUT)/lvs.rpt: $(BLOCK_DIR)/routed.stamp $(BLOCK_SRC)/checks/magic_extract.tcl \
                      $(BLOCK_SRC)/checks/pg_verilog.tcl $(BLOCK_SRC)/checks/lvs.tcl $(wildcard cells/*/*.spice)
	rm -rf $(BLOCK_OUT)/ext && mkdir -p $(BLOCK_OUT)/ext
	cd $(BLOCK_OUT)/ext && GDS=$(abspath $(BLOCK_RES))/6_final.gds TOP=$(BLOCK_TOP) \
	  OUT=$(abspath $(BLOCK_OUT))/$(BLOCK_TOP).ext.spice \
	  $(BLOCK_MAGIC) $(abspath $(BLOCK_SRC))/checks/magic_extract.tcl > ../extract.log 2>&1
	ODB=$(BLOCK_RES)/6_final.odb OUT=$(BLOCK_OUT)/$(BLOCK_TOP).pg.v \
	  openroad -exit -no_init -threads 1 $(BLOCK_SRC)/checks/pg_verilog.tcl > $(BLOCK_OUT)/pg_verilog.log 2>&1
	LAYOUT=$(BLOCK_OUT)/$(BLOCK_TOP).ext.spice REF=$(BLOCK_OUT)/$(BLOCK_TOP).pg.v TOP=$(BLOCK_TOP) \
	  SCHEMS="$(BLOCK_SCHEMS)" SETUP=$(KIT)/libs.tech/netgen/sky130A_setup.tcl REPORT=$(abspath $@).tmp \
	  netgen -batch source $(BLOCK_SRC)/checks/lvs.tcl > $(BLOCK_OUT)/lvs.log 2>&1
	mv $@.tmp $@

$(BLOCK_OUT)/sta.%.rpt: $(BLOCK_DIR)/routed.stamp $(BLOCK_SRC)/checks/rcx_sta.tcl $(BLOCK_SRC)/corners.tcl \
                        $(BLOCK_SDC) $(filter %__%.lib,$(BLOCK_VIEWS))
	mkdir -p $(BLOCK_OUT)
	CORNER=$* ODB=$(BLOCK_RES)/6_final.odb SDC=$(BLOCK_SDC) OUT=$(BLOCK_OUT) \
	  EXTRA_LIBS="$(filter %__$*.lib,$(BLOCK_VIEWS))" \
	  openroad -exit -no_init -threads $(BLOCK_CORES) $(BLOCK_SRC)/checks/rcx_sta.tcl > $(BLOCK_OUT)/sta.$*.log 2>&1 \
	  || { tail -20 $(BLOCK_OUT)/sta.$*.log >&2; exit 1; }
	test -f $@

block-clean:
	rm -rf $(BLOCK_DIR)
