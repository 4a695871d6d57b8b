# Per-cell sign-off gates. Each gate writes build/cells/<cell>/signoff/<gate>.txt (counts,
# PASS/FAIL) and, on PASS only, the stamp <gate>.ok that make tracks; a gate reruns when any
# file it reads changes. build/signoff/<cell>.txt collects a cell's results.
#   drc-magic    drc(full) = 0 between kit taps and in a flipped-row abutment array
#   drc-klayout  sky130A_mr.drc (feol beol offgrid) = 0 on the same layouts; 81/4 in the GDS
#   lvs          netgen vs the cell's hand schematic: match uniquely, no property errors (the
#                kit set-up's tolerances); the extracted .subckt port order equals the
#                schematic's and the definition's (netgen pairs pins by name, never by order)
#   lef-check    pins on their nets' li1 with an mcon landing
#   xor          no kit cell of the same width equals ours on diff/poly/li1/met1
#   pin-access   OpenROAD's pin_access (ORFS sky130hd tech LEF and tracks) on one R0 and one MX
#                instance of the cell's LEF macro: every signal pin keeps 3 access points apart
# `make lib-lef-update` copies the regenerated library LEF to lib/ (then commit it).
GATE        = $(PYTHON) $(SIGNOFF)/gates.py
GATE_DEPS  := $(SIGNOFF)/gates.py $(SIGNOFF)/magtext.py $(SIGNOFF)/lefcheck.py $(SIGNOFF)/drc_magic.tcl \
              $(SIGNOFF)/magic_run.sh $(SIGNOFF)/views.tcl
# the LVS gate also reads the port orders through the project's netlist and definition readers
LVS_DEPS   := scripts/sim/ngutil.py scripts/cell/celldef.py
SIGNOFF_GATES := drc-magic drc-klayout lvs lef-check xor pin-access
# gate -> result file stem (gates.py's names)
GATE_FILE_drc-magic   := drc_magic
GATE_FILE_drc-klayout := drc_klayout
GATE_FILE_lvs         := lvs
GATE_FILE_lef-check   := lef
GATE_FILE_xor         := xor
GATE_FILE_pin-access  := pin_access
# The ORFS platform whose technology LEF and tracks the pin-access gate (and the block) use.
FLOW_HOME ?= /opt/orfs/flow
export FLOW_HOME
PIN_ACCESS_DEPS := $(SIGNOFF)/pin_access.py $(wildcard $(FLOW_HOME)/platforms/sky130hd/lef/sky130_fd_sc_hd.tlef \
                   $(FLOW_HOME)/platforms/sky130hd/make_tracks.tcl)
GATE_OK = $(call CELL_DIR,$(2))/signoff/$(GATE_FILE_$(1)).ok

.PHONY: signoff $(SIGNOFF_GATES) lib-lef-check lib-lef-update
signoff: $(foreach c,$(CELLS),$(BUILD)/signoff/$(c).txt)
$(BUILD)/signoff/%.txt: $$(foreach g,$(SIGNOFF_GATES),$$(call GATE_OK,$$(g),$$*))
	@mkdir -p $(dir $@)
	cat $(foreach g,$(SIGNOFF_GATES),$(call CELL_DIR,$*)/signoff/$(GATE_FILE_$(g)).txt) > $@.part
	mv $@.part $@
	@echo "signoff $*: all gates PASS ($@)"

# gates.py exits 1 on FAIL, so the stamp is written only on PASS.
define SIGNOFF_RULES
.PHONY: drc-magic-$(1) drc-klayout-$(1) lvs-$(1) lef-check-$(1) xor-$(1) pin-access-$(1)
drc-magic-$(1) drc-klayout-$(1) lvs-$(1) lef-check-$(1) xor-$(1) pin-access-$(1): %-$(1): $$$$(call GATE_OK,%,$(1))
$(call GATE_OK,drc-magic,$(1)): $(call CELL_DIR,$(1))/$(1).mag $(GATE_DEPS)
	$(GATE) drc-magic $(1) $(call CELL_DIR,$(1))/$(1).mag $(call CELL_DIR,$(1)) && touch $$@
$(call GATE_OK,drc-klayout,$(1)): $(call CELL_DIR,$(1))/$(1).gds $(call CELL_DIR,$(1))/$(1).mag $(GATE_DEPS)
	$(GATE) drc-klayout $(1) $(call CELL_DIR,$(1))/$(1).mag $(call CELL_DIR,$(1)) && touch $$@
$(call GATE_OK,lvs,$(1)): $(call CELL_DIR,$(1))/ext/$(1).spice $$($(1)_SCHEMATIC) $$($(1)_DEF) $(GATE_DEPS) $(LVS_DEPS)
	$(GATE) lvs $(1) $(call CELL_DIR,$(1))/$(1).mag $(call CELL_DIR,$(1)) $$($(1)_SCHEMATIC) $$($(1)_DEF) && touch $$@
$(call GATE_OK,lef-check,$(1)): $(call CELL_DIR,$(1))/$(1).lef $(call CELL_DIR,$(1))/$(1).mag $(GATE_DEPS) GAPS.md
	$(GATE) lef $(1) $(call CELL_DIR,$(1))/$(1).mag $(call CELL_DIR,$(1)) && touch $$@
$(call GATE_OK,xor,$(1)): $(call CELL_DIR,$(1))/$(1).gds $(GATE_DEPS)
	$(GATE) xor $(1) $(call CELL_DIR,$(1))/$(1).mag $(call CELL_DIR,$(1)) && touch $$@
$(call GATE_OK,pin-access,$(1)): $(call CELL_DIR,$(1))/$(1).lef $(GATE_DEPS) $(PIN_ACCESS_DEPS)
	$(GATE) pin-access $(1) $(call CELL_DIR,$(1))/$(1).mag $(call CELL_DIR,$(1)) && touch $$@
endef
$(foreach c,$(CELLS),$(eval $(call SIGNOFF_RULES,$(c))))

drc-magic:   $(foreach c,$(CELLS),drc-magic-$(c))
drc-klayout: $(foreach c,$(CELLS),drc-klayout-$(c))
lvs:         $(foreach c,$(CELLS),lvs-$(c))
xor:         $(foreach c,$(CELLS),xor-$(c))
pin-access:  $(foreach c,$(CELLS),pin-access-$(c))
lef-check:   $(foreach c,$(CELLS),lef-check-$(c)) lib-lef-check

lib-lef-check: $(LIB_LEF)
	$(GATE) lib-lef-check lib/yokecells.lef $(LIB_LEF)

lib-lef-update: $(LIB_LEF)
	cp $(LIB_LEF) lib/yokecells.lef

# A cell with one of its inner nodes cut (n and p drains no longer joined), for the simulation
# gate: build/damage/<cell>/damage_inner_node/{ext/<cell>.spice, pex/<cell>.pex.spice}, for every
# cell that has such a node. tests/test_damage_layout.py makes the same files.
DAMAGE_DIR = $(BUILD)/damage/$(1)/damage_inner_node
.PHONY: damage-inner-node $(foreach c,$(CELLS),damage-inner-node-$(c))
damage-inner-node: $(foreach c,$(CELLS),damage-inner-node-$(c))
define DAMAGE_RULES
damage-inner-node-$(1): $(call CELL_DIR,$(1))/$(1).mag
	$(PYTHON) scripts/damage/damage.py inner $(1) $$< $(call DAMAGE_DIR,$(1))
	$(SIGNOFF)/view.sh ext $(1) $(call DAMAGE_DIR,$(1))/$(1).mag $(call DAMAGE_DIR,$(1))
	$(SIGNOFF)/view.sh pex $(1) $(call DAMAGE_DIR,$(1))/$(1).mag $(call DAMAGE_DIR,$(1))
endef
$(foreach c,$(CELLS),$(eval $(call DAMAGE_RULES,$(c))))
