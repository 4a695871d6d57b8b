# `make block`: the proof blocks, each a hand-mapped (or written) netlist with no synthesis,
# through ORFS sky130hd to a routed GDS, then its sign-off: Magic drc(full), KLayout sky130A_mr
# (feol/beol/offgrid), netgen LVS, the instances and pin access read back from the routed ODB,
# and per corner OpenRCX (kit rules) + OpenSTA. Per block <b>: build/block/<b>/{run,signoff};
# `make block-<b>` makes one. tests/test_block.py reads the reports.
#   muller_pipe    the four-stage Muller pipeline of flow/block/ (its cells in flow/block/block.yaml)
#   every_cell     one instance of every library cell, written from cells/*/cell.yaml
#                  (scripts/block/every_cell.py): a new cell lands in it with no change here
#   yk_every_cell  tests/fixtures/c-block-every-cell: the hand-mapped every-cell block of issue
#                  17 (its route stopped at DRT-0073: a pin with no access point); its DRC, LVS
#                  and instances are checked like the proof blocks', its timing is not (its SDC
#                  breaks none of its loops)
FLOW_HOME   ?= /opt/orfs/flow
BLOCK_SRC   := flow/block
BLOCK_DIR   ?= $(BUILD)/block
BLOCKS      := muller_pipe every_cell yk_every_cell
BLOCKS_STA  := muller_pipe every_cell
muller_pipe_NETLIST   := $(BLOCK_SRC)/muller_pipe.v
muller_pipe_SDC       := $(BLOCK_SRC)/muller_pipe.sdc
every_cell_NETLIST    := $(BLOCK_DIR)/every_cell/src/every_cell.v
every_cell_SDC        := $(BLOCK_DIR)/every_cell/src/every_cell.sdc
yk_every_cell_NETLIST := tests/fixtures/c-block-every-cell/yk_every_cell.v
yk_every_cell_SDC     := $(BLOCK_DIR)/yk_every_cell/src/yk_every_cell.sdc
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
BLOCK_HOOKS  := $(wildcard $(BLOCK_SRC)/hooks/*.tcl)
BLOCK_SCHEMS = $(KIT)/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice $(wildcard $(abspath cells)/*/*.spice)
BLOCK_WRITER := scripts/block/every_cell.py
# per block: run folder, sign-off folder, ORFS results
BLOCK_RUN  = $(BLOCK_DIR)/$(1)/run
BLOCK_OUT  = $(BLOCK_DIR)/$(1)/signoff
BLOCK_RES  = $(BLOCK_DIR)/$(1)/run/results/sky130hd/$(1)/base
BLOCK_REPORTS = $(addprefix $(call BLOCK_OUT,$(1))/,magic_drc.rpt klayout.lyrdb lvs.rpt insts.json \
                $(if $(filter $(1),$(BLOCKS_STA)),$(foreach c,$(CORNERS),sta.$(c).rpt)))

.PHONY: block block-clean $(addprefix block-,$(BLOCKS))
block: $(addprefix block-,$(BLOCKS))

# Written inputs: the every-cell netlist from the definitions, and the spec's constraints for a
# block with no loop to break.
$(every_cell_NETLIST): $(CELL_DEFS) $(BLOCK_WRITER) scripts/cell/celldef.py
	$(PYTHON) $(BLOCK_WRITER) netlist --top every_cell -o $@
$(every_cell_SDC) $(yk_every_cell_SDC): spec/yokecells.yaml $(BLOCK_WRITER)
	$(PYTHON) $(BLOCK_WRITER) sdc -o $@

define BLOCK_RULES
block-$(1): $(call BLOCK_REPORTS,$(1))

# The ORFS run: a fresh run folder each time (ORFS reruns everything anyway when the netlist
# comes in via SYNTH_NETLIST_FILES). MAKEFLAGS is cleared so our variables stay out of ORFS.
# ORFS' Makefile is an entry of spec/kit.yaml: the kit check stopped make before this if missing.
$(BLOCK_DIR)/$(1)/routed.stamp: $(BLOCK_CONFIG) $($(1)_NETLIST) $($(1)_SDC) $(BLOCK_HOOKS) $(BLOCK_VIEWS)
	rm -rf $(call BLOCK_RUN,$(1)) $(call BLOCK_OUT,$(1)) $$@
	mkdir -p $(call BLOCK_RUN,$(1))
	@echo "block $(1): ORFS sky130hd run in $(call BLOCK_RUN,$(1)) (log: $(call BLOCK_RUN,$(1))/flow.log)"
	@env MAKEFLAGS= MAKELEVEL= make -C $(FLOW_HOME) DESIGN_CONFIG=$(abspath $(BLOCK_CONFIG)) \
	  WORK_HOME=$(abspath $(call BLOCK_RUN,$(1))) YOKE_BUILD=$(abspath $(BUILD)) YOKE_GDS="$(abspath $(BLOCK_GDS))" \
	  YOKE_TOP=$(1) YOKE_NETLIST=$(abspath $($(1)_NETLIST)) YOKE_SDC=$(abspath $($(1)_SDC)) \
	  NUM_CORES=$(BLOCK_CORES) OR_SEED=$(BLOCK_SEED) > $(call BLOCK_RUN,$(1))/flow.log 2>&1 \
	  || { tail -40 $(call BLOCK_RUN,$(1))/flow.log >&2; echo "block $(1): ORFS flow failed, see $(call BLOCK_RUN,$(1))/flow.log" >&2; exit 1; }
	test -f $(call BLOCK_RES,$(1))/6_final.gds -a -f $(call BLOCK_RES,$(1))/6_final.odb
	touch $$@

$(call BLOCK_OUT,$(1))/magic_drc.rpt: $(BLOCK_DIR)/$(1)/routed.stamp $(BLOCK_SRC)/checks/magic_drc.tcl
	mkdir -p $(call BLOCK_OUT,$(1))/magic_drc
	cd $(call BLOCK_OUT,$(1))/magic_drc && GDS=$(abspath $(call BLOCK_RES,$(1)))/6_final.gds TOP=$(1) \
	  REPORT=$$(abspath $$@) $(BLOCK_MAGIC) $(abspath $(BLOCK_SRC))/checks/magic_drc.tcl > ../magic_drc.log 2>&1
	test -f $$@

$(call BLOCK_OUT,$(1))/klayout.lyrdb: $(BLOCK_DIR)/$(1)/routed.stamp $(BLOCK_SRC)/checks/pins_to_drawing.py
	mkdir -p $(call BLOCK_OUT,$(1))
	klayout -b -r $(BLOCK_SRC)/checks/pins_to_drawing.py -rd input=$(call BLOCK_RES,$(1))/6_final.gds \
	  -rd output=$(abspath $(call BLOCK_OUT,$(1)))/6_final_pins.gds > $(call BLOCK_OUT,$(1))/klayout.log 2>&1
	rm -f $$@
	klayout -b -r $(KIT)/libs.tech/klayout/drc/sky130A_mr.drc -rd input=$(abspath $(call BLOCK_OUT,$(1)))/6_final_pins.gds \
	  -rd report=$$(abspath $$@).tmp -rd feol=1 -rd beol=1 -rd offgrid=1 -rd top_cell=$(1) \
	  >> $(call BLOCK_OUT,$(1))/klayout.log 2>&1
	mv $$@.tmp $$@

$(call BLOCK_OUT,$(1))/lvs.rpt: $(BLOCK_DIR)/$(1)/routed.stamp $(BLOCK_SRC)/checks/magic_extract.tcl \
                      $(BLOCK_SRC)/checks/pg_verilog.tcl $(BLOCK_SRC)/checks/lvs.tcl $(wildcard cells/*/*.spice)
	rm -rf $(call BLOCK_OUT,$(1))/ext && mkdir -p $(call BLOCK_OUT,$(1))/ext
	cd $(call BLOCK_OUT,$(1))/ext && GDS=$(abspath $(call BLOCK_RES,$(1)))/6_final.gds TOP=$(1) \
	  OUT=$(abspath $(call BLOCK_OUT,$(1)))/$(1).ext.spice \
	  $(BLOCK_MAGIC) $(abspath $(BLOCK_SRC))/checks/magic_extract.tcl > ../extract.log 2>&1
	ODB=$(call BLOCK_RES,$(1))/6_final.odb OUT=$(call BLOCK_OUT,$(1))/$(1).pg.v \
	  openroad -exit -no_init -threads 1 $(BLOCK_SRC)/checks/pg_verilog.tcl > $(call BLOCK_OUT,$(1))/pg_verilog.log 2>&1
	LAYOUT=$(call BLOCK_OUT,$(1))/$(1).ext.spice REF=$(call BLOCK_OUT,$(1))/$(1).pg.v TOP=$(1) \
	  SCHEMS="$(BLOCK_SCHEMS)" SETUP=$(KIT)/libs.tech/netgen/sky130A_setup.tcl REPORT=$$(abspath $$@).tmp \
	  netgen -batch source $(BLOCK_SRC)/checks/lvs.tcl > $(call BLOCK_OUT,$(1))/lvs.log 2>&1
	mv $$@.tmp $$@

# What the routed ODB holds: every instance with its master, and each signal pin's net and the
# access points the detailed router kept for it.
$(call BLOCK_OUT,$(1))/insts.json: $(BLOCK_DIR)/$(1)/routed.stamp $(BLOCK_SRC)/checks/insts.py
	mkdir -p $(call BLOCK_OUT,$(1))
	openroad -exit -no_init -threads 1 -python $(BLOCK_SRC)/checks/insts.py $(call BLOCK_RES,$(1))/6_final.odb $$@ \
	  > $(call BLOCK_OUT,$(1))/insts.log 2>&1 || { tail -20 $(call BLOCK_OUT,$(1))/insts.log >&2; exit 1; }

$(call BLOCK_OUT,$(1))/sta.%.rpt: $(BLOCK_DIR)/$(1)/routed.stamp $(BLOCK_SRC)/checks/rcx_sta.tcl $(BLOCK_SRC)/corners.tcl \
                        $($(1)_SDC) $(filter %__%.lib,$(BLOCK_VIEWS))
	mkdir -p $(call BLOCK_OUT,$(1))
	CORNER=$$* TOP=$(1) ODB=$(call BLOCK_RES,$(1))/6_final.odb SDC=$($(1)_SDC) OUT=$(call BLOCK_OUT,$(1)) \
	  EXTRA_LIBS="$$(filter %__$$*.lib,$(BLOCK_VIEWS))" \
	  openroad -exit -no_init -threads $(BLOCK_CORES) $(BLOCK_SRC)/checks/rcx_sta.tcl > $(call BLOCK_OUT,$(1))/sta.$$*.log 2>&1 \
	  || { tail -20 $(call BLOCK_OUT,$(1))/sta.$$*.log >&2; exit 1; }
	test -f $$@
endef
$(foreach b,$(BLOCKS),$(eval $(call BLOCK_RULES,$(b))))

block-clean:
	rm -rf $(BLOCK_DIR)
